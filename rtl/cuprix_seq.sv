`timescale 1ns/1ps
// Cuprix wake-up and settling sequencer.
//
// Enables the bias, releases the core N_BIAS clock cycles later, and raises ready when the
// oscillator has settled: N_CORE cycles after the core, or N_BAND cycles when it wakes in
// the high band. Once the core runs, every change of band or code drops ready and reruns
// the settling count (N_BAND if band changed, N_CORE otherwise).
//
// Reset and enable
//   en low or rst_n low clears bias_en, core_en and ready asynchronously: no clock is
//   needed, so a stopped clock cannot hold the macro on. Only the release is synchronised,
//   by a two-flop synchroniser of (en & rst_n) that is itself cleared asynchronously. Its
//   output is bias_en and the asynchronous clear (asserted at once, released on a clock
//   edge) of every other flop. Every flop has an asynchronous clear: no X after reset.
//
// Timing at the 40 MHz clock (T = 25 ns), edges counted from the first rising clock edge
// E0 after en and rst_n are both high:
//   bias_en rises at E1, core_en at E(1+N_BIAS), ready at E(1+N_BIAS+N_CORE), or
//   E(1+N_BIAS+N_BAND) if band is high when core_en rises. en to ready is at most
//   (2+N_BIAS+N_CORE)*T = 425 ns with the default counts.
//
// Longest delays to ready falling
//   en or rst_n falling: asynchronous, gate delays only, no clock edge: the AND of the
//     two pins, the synchroniser flop's reset-to-Q, the reset net's buffers, then the
//     output flop's reset-to-Q. With sg13g2_dfrbpq_1 (reset-to-Q 0.22-0.31 ns typical,
//     0.35-0.5 ns slow at 1.08 V) that is about 1 ns typical and under 2 ns slow.
//   band or code pin change: ready falls on the third rising edge after the pin change,
//     so at most 3 cycles (75 ns) plus the setup window and one clock-to-Q. If the change
//     lands in the first synchroniser flop's setup window and resolves to the old value,
//     it is taken one edge later, which still falls inside that bound.
//
// band and code are asynchronous pins. Each bit passes through two flops; the change
// detector compares the synchronised value with its registered previous value. The bits
// are synchronised one by one: a code change that skews across an edge shows as two
// changes one cycle apart, which restarts the count twice and only lengthens it by one
// cycle.
module cuprix_seq #(
  // Cycle counts of the 40 MHz clock, from the settling measured at slow_cold (ss, 1.08 V,
  // -40 C; wakeup bench, schematic) with 2x margin:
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
  logic arst_n;                // both pins high: the sequencer may run
  logic rel_q1, rel_q2;        // rel_q2: synchronised release, cleared asynchronously

  assign arst_n = en & rst_n;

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
