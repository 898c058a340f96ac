// ============================================================================
// reset_tb.sv: sequencer outputs from unknown flops, Icarus alone
// ============================================================================
`timescale 1ns/1ps

// ---- One start-up case around its own sequencer ----
module reset_case #(
  parameter      NAME    = "case",
  parameter bit  EN0     = 1'b0,   // en from time zero
  parameter bit  RST0    = 1'b1,   // rst_n from time zero
  parameter real RELEASE = 60.0    // ns: both pins high from here on
) (
  input logic clk
);

  // Declaration values: the pins hold them from time zero with no event, as a
  // pin tied low at power-up does.
  logic       en    = EN0;
  logic       rst_n = RST0;
  logic       band  = 1'b0;
  logic [2:0] code  = 3'd0;
  logic       bias_en, core_en, ready;

  cuprix_seq dut (.*);

  int unsigned unknown = 0;
  int unsigned edges   = 0;
  int          bias_edge = -1, core_edge = -1, ready_edge = -1;
  int unsigned rises   = 0;
  int unsigned early   = 0;

  initial begin
    #(RELEASE);
    en    = 1'b1;
    rst_n = 1'b1;
  end

  // ---- Unknown outputs, every 100 ps from 1 ps ----
  initial begin
    #0.001;
    forever begin
      if ($isunknown(bias_en) || $isunknown(core_en) || $isunknown(ready)) begin
        unknown++;
        if (unknown <= 3)
          $display("unknown %0s %0.3f ns bias_en %b core_en %b ready %b",
                   NAME, $realtime, bias_en, core_en, ready);
      end
      if (!(en && rst_n) && (bias_en === 1'b1 || core_en === 1'b1 || ready === 1'b1)) begin
        early++;
        if (early == 1)
          $display("fail %0s output high before release at %0.3f ns", NAME, $realtime);
      end
      #0.1;
    end
  end

  // ---- Clock edges after release, and the edge of each output's rise ----
  always @(posedge clk)
    if (en && rst_n) edges++;

  always @(posedge bias_en) begin
    rises++;
    if (bias_edge < 0) bias_edge = edges;
  end
  always @(posedge core_en) begin
    rises++;
    if (core_edge < 0) core_edge = edges;
  end
  always @(posedge ready) begin
    rises++;
    if (ready_edge < 0) ready_edge = edges;
  end

  task automatic report();
    int bias_want, core_want, ready_want;
    bias_want  = 2;
    core_want  = bias_want + dut.N_BIAS;
    ready_want = core_want + dut.N_CORE;
    $display("summary %0s unknown %0d edges %0d bias_en %0d core_en %0d ready %0d",
             NAME, unknown, edges, bias_edge, core_edge, ready_edge);
    if (bias_edge != bias_want || core_edge != core_want || ready_edge != ready_want)
      $display("fail %0s rises on edges %0d %0d %0d after release, expected %0d %0d %0d",
               NAME, bias_edge, core_edge, ready_edge, bias_want, core_want, ready_want);
    if (rises != 3)
      $display("fail %0s %0d output rises, expected 3", NAME, rises);
  endtask

endmodule

// ---- Top: three cases on one 40 MHz clock ----
module reset_tb;

  // First rising edge at 12.5 ns
  logic clk = 1'b0;
  always #12.5 clk = ~clk;

  reset_case #(.NAME("en_low"),    .EN0(1'b0), .RST0(1'b1), .RELEASE(60.0)) en_low    (.clk);
  reset_case #(.NAME("rst_n_low"), .EN0(1'b1), .RST0(1'b0), .RELEASE(60.0)) rst_n_low (.clk);
  reset_case #(.NAME("en_early"),  .EN0(1'b0), .RST0(1'b1), .RELEASE(5.0))  en_early  (.clk);

  initial begin
    #700;
    en_low.report();
    rst_n_low.report();
    en_early.report();
    $finish;
  end

endmodule
