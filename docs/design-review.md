# Cuprix design review table

One row for each finding of the plan's review (../shared/design-review.md, R1-R13) and for
each case of the second review (issue 4, cases 1-4): what closes it, or plainly that it is
not shown yet and why. "Schematic" means ngspice on the xschem netlists with estimated wire
loads; the core is not drawn yet, so nothing here comes from an extracted layout. Bench
figures name the run: `signoff sim signoff/cuprix.toml BENCH --corner CORNER` or the
whole `signoff run signoff/cuprix.toml` (build/signoff/cuprix/report.json).

## The plan's review

| ID | finding | shown by | status |
|---|---|---|---|
| R1 | L2 switch at the tank's common mode | The switch is DC-isolated (cells/core.sch: CBA, CBB 12 pF; RSA, RSB 10 kohm to bl, which is vss when on and avdd when off; gate gsw at avdd). highband rows at slow_cold in `signoff run`. Ron printed: not yet (see "not yet shown"). | shown at every corner by the highband rows; Ron figure not yet printed |
| R2 | la's capacitance missing from the plan | L2 sized with the switch's off junction on la (docs/design-notes.md 2): lowband_fmax at every corner in `signoff run`. model_agreement: the model is not built. | lowband_fmax shown; model part pending |
| R3 | the capacitance floor did not close | The floor set from the ratio the bands need (design note 1); lowband_fmax and highband_fmax at every corner. | shown |
| R4 | wiring in series with L1 | L1's model includes the feed to the switch (cells/coil.spice); highband rows. After extraction: the core is not drawn. | schematic only; extraction pending (drawn_core) |
| R5 | overlap budgeted on the small-signal C-V | The varactor is sized from transients at the real swing; lowband_overlap and highband_overlap at every corner. | shown |
| R6 | one tail current for both bands | The tail's ratio is switched by band (cells/bias.sch: 10 units low, 24 more high); swing rows; power row at typ. | shown |
| R7 | no headroom budget at slow_cold | The PMOS pair's well is tied to itail (no body effect); the tail may enter triode; startup row at slow_cold; wakeup prints review_headroom_v (avdd less the tail node). | shown by the startup row; headroom printed by wakeup |
| R8 | the reference cannot slew the tail's gate | Two-stage mirror (PMOS diode at 1/8 of the high-band tail drives the gate line); wake_* at slow_cold; wakeup prints review_bias_settle_ns and review_tail_settle_ns. | shown |
| R9 | long L does not cut the tail's leakage | Stacked PMOS headers in series with each tail segment; powerdown row at fast_hot. | shown |
| R10 | power-down needed a running clock | rtl/cuprix_seq.sv clears bias_en, core_en and ready from (en & rst_n) asynchronously; pdown cases 16-17 stop the clock at 500 ns and drop en at 550 ns, and the post script fails if ready is still high. Icarus case in seqtest: not built. | transistor bench shown; seqtest pending |
| R11 | ready ignored band and code changes | The RTL restarts the count on every change once core_en is high. seqtest toggle cases and a transistor bench toggling band: not built. | not yet shown (seqtest, bandtoggle pending) |
| R12 | split supplies never tested | Receivers in the avdd domain with narrow, long PMOS (core, bias); the project's rows powerdown_split_low_dvdd, powerdown_split_high_dvdd (fast_hot), wake_ready_split (slow_cold, dvdd 1.32 V) and main_split (fast_hot, dvdd 1.08 V). | shown by the project's rows |
| R13 | no mode jump | band_post.py prints each point's period spread (one frequency per point). | printed for review at each point |

## The second review (issue 4)

| case | what was found | what was done | status |
|---|---|---|---|
| 1 | After a band change ready can rise before the L2 switch's blocking capacitors have settled | The sequencer has its own count, N_BAND, for a band change and for a wake-up in the high band. Its value (16 cycles) is a placeholder: the settling after a band change, blocking capacitors included, has not been measured, and the band-toggle bench that would hold ready to the 10 % and 0.5 % limits is not built. | still open, listed (bandtoggle) |
| 2 | A change during the settling count did not restart it | The RTL restarts the full count on every change of band or code once core_en is high, whether or not ready is high; a change involving band takes N_BAND. Checked by a scratch Icarus bench when the RTL was written; the committed seqtest is not built. | fixed in the RTL; its seqtest case pending |
| 3 | band and code had no stated timing | band and code are asynchronous pins: each bit passes two flops before the change detector. The longest delay from a pin change to ready falling is 3 clock cycles (75 ns) plus setup and clock-to-Q (rtl/cuprix_seq.sv, README ports). | fixed |
| 4 | iref's direction was opposite in the port table and the bias block | The bench sources 50 uA into iref through a PMOS mirror on its own supply (benches/common.spice), into the bias cell's NMOS diode; the README's port table says so. | fixed |
