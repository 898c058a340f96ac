// ============================================================================
// cuprix_seq.sv: wake-up and settling sequencer
// ============================================================================
`timescale 1ns/1ps

module cuprix_seq #(
  // Counts of the 40 MHz clock: settling measured at slow_cold (wakeup and bandtoggle
  // benches, schematic) with 2x margin.
  //   N_BIAS: the tail's mirror diode settles within 1 % 15 ns after bias_en; 2x is 30 ns,
  //           so the floor of 3 cycles (75 ns) set by the band synchroniser governs.
  //   N_CORE: the output amplitude is within 1 % 143 ns after core_en (frequency within
  //           0.5 % at 151 ns; errors_at on a 1 ns grid against the 600-700 ns means);
  //           2x is 286 ns: 12 cycles (300 ns).
  parameter int unsigned N_BIAS = 3,   // bias_en -> core_en: bias mirror settling (>= 3)
  parameter int unsigned N_CORE = 12,  // core_en or code change -> ready: oscillation
  //   N_BAND: after a band change the buffer output is within 10 % in amplitude 83 ns and
  //           within 0.5 % in frequency 74 ns after the band pin's edge (bandtoggle bench,
  //           errors_at on a 1 ns grid against the 700-800 ns means; the L2 switch's 12 pF
  //           blocking capacitors discharge through 2 kohm); 2x the later is 166 ns:
  //           7 cycles (175 ns). A wake-up in the high band takes it too.
  parameter int unsigned N_BAND = 7    // high-band wake-up or band change -> ready
) (
  input  logic       clk,      // 40 MHz
  input  logic       en,       // asynchronous enable, active high
  input  logic       rst_n,    // asynchronous reset, active low
  input  logic       band,     // asynchronous: 0 low band, 1 high band
  input  logic [2:0] code,     // asynchronous: bank code
  output logic       bias_en,
  output logic       core_en,
  output logic       ready
);

  // N_BIAS >= 3: the band synchroniser (released with the sequencer) holds the pin's value
  // by the edge at which core_en rises and the core's count is chosen.
  if (N_BIAS < 3 || N_CORE < 1 || N_BAND < 1) begin : g_bad_counts
    $error("cuprix_seq: N_BIAS must be >= 3, N_CORE and N_BAND >= 1");
  end

  localparam int unsigned NMAX = (N_BIAS > N_CORE)
                                   ? ((N_BIAS > N_BAND) ? N_BIAS : N_BAND)
                                   : ((N_CORE > N_BAND) ? N_CORE : N_BAND);
  localparam int unsigned CW   = $clog2(NMAX + 1);

  // ---- Reset-release synchroniser ----------------------------------------------------
  // en or rst_n low clears every flop at once, with no clock, so a stopped clock cannot
  // hold the macro on; only the release is synchronised.
  logic arst_n;                // both pins high: the sequencer may run
  logic rel_q1, rel_q2;        // rel_q2: synchronised release, cleared asynchronously

  // Drive the clear from always_comb, not assign. always_comb runs once at time zero,
  // after the flops wait on it, so a pin held low from time zero still clears them. With
  // assign, Icarus gave them no edge: the outputs stayed unknown until a clock edge, and
  // core_en and ready for ever if en rose before the first one.
  always_comb arst_n = en & rst_n;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      rel_q1 <= 1'b0;
      rel_q2 <= 1'b0;
    end else begin
      rel_q1 <= 1'b1;
      rel_q2 <= rel_q1;
    end
  end

  logic run_n;                 // clear of all other flops: asserted at once, released on clk
  assign run_n = rel_q2;

  // ---- band and code: two-flop synchronisers and change detector ----------------------
  // A pin change drops ready on the third rising edge after it: at most 75 ns plus setup
  // and clock-to-Q. Bits are synchronised one by one, so a skewed code change restarts the
  // count twice, one cycle apart.
  logic [3:0] pin_q1, pin_q2, pin_prev;   // {band, code[2:0]}
  logic       band_chg, code_chg;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      pin_q1   <= '0;
      pin_q2   <= '0;
      pin_prev <= '0;
    end else begin
      pin_q1   <= {band, code};
      pin_q2   <= pin_q1;
      pin_prev <= pin_q2;
    end
  end

  assign band_chg = pin_q2[3] ^ pin_prev[3];
  assign code_chg = |(pin_q2[2:0] ^ pin_prev[2:0]);

  // ---- Counts ----------------------------------------------------------------------
  // Phase 1 (core_q low): count N_BIAS cycles from bias_en, then raise core_en and choose
  //   the core's count from the synchronised band.
  // Phase 2 (core_q high): count N_CORE or N_BAND (long_q) cycles, then raise ready.
  //   A band or code change drops ready and restarts the count. long_q is set by a band
  //   change and kept by any change during a running long count, so a later code change
  //   never shortens a band count.
  logic [CW-1:0] cnt;
  logic          core_q, ready_q, long_q;
  logic [CW-1:0] settle_last;

  assign settle_last = long_q ? CW'(N_BAND - 1) : CW'(N_CORE - 1);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      cnt     <= '0;
      core_q  <= 1'b0;
      ready_q <= 1'b0;
      long_q  <= 1'b0;
    end else if (!core_q) begin
      if (cnt == CW'(N_BIAS - 1)) begin
        core_q <= 1'b1;
        long_q <= pin_q2[3];
        cnt    <= '0;
      end else begin
        cnt    <= cnt + 1'b1;
      end
    end else if (band_chg || code_chg) begin
      ready_q <= 1'b0;
      long_q  <= band_chg || (long_q && !ready_q);
      cnt     <= '0;
    end else if (!ready_q) begin
      if (cnt == settle_last) begin
        ready_q <= 1'b1;
      end else begin
        cnt     <= cnt + 1'b1;
      end
    end
  end

  assign bias_en = rel_q2;
  assign core_en = core_q;
  assign ready   = ready_q;

endmodule
