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
| R1 | L2 switch at the tank's common mode | The switch is DC-isolated (cells/core.sch: CBA, CBB 12 pF; RSA, RSB 5 kohm to bl, which is vss when on and avdd when off; gate gsw at avdd). highband rows at slow_cold in `signoff run`; the highband bench prints review_l2_switch_ron_ohm (1/gds at the operating point): 2.61 ohm at slow_cold, 2.20 at typ, 3.20 at slow_hot (`signoff sim ... highband --corner C`). That is over the plan's 2 ohm budget, by the choice in design note 2 (L1 is 1.05 nH, not 0.8). | shown; Ron over the plan's budget by design (note 2) |
| R2 | la's capacitance missing from the plan | L2 sized with the switch's off junction on la (docs/design-notes.md 2): lowband_fmax at every corner in `signoff run`. model_agreement: the model is not built. | lowband_fmax shown; model part pending |
| R3 | the capacitance floor did not close | The floor set from the ratio the bands need (design note 1); lowband_fmax and highband_fmax at every corner. | shown |
| R4 | wiring in series with L1 | L1's model includes the feed to the switch (cells/coil.spice); highband rows. After extraction: the core is not drawn. | schematic only; extraction pending (drawn_core) |
| R5 | overlap budgeted on the small-signal C-V | The varactor is sized from transients at the real swing; lowband_overlap and highband_overlap at every corner. | shown |
| R6 | one tail current for both bands | The tail's ratio is switched by band (cells/bias.sch: the diode's mirror current 87.5 uA low, 312.5 uA high, x8 in the pair); swing rows; power row at typ. | shown |
| R7 | no headroom budget at slow_cold | The plan's budget did not close with these devices (design note 4): the PMOS pair is now AC-coupled and is itself the tail's mirror, so the stack is Vgs(NMOS) + the pair's Vsd + a header's drop. The startup row at slow_cold; wakeup prints review_header_drop_v and review_pair_vsd_v. | shown by the startup and band rows at slow_cold; headroom printed by wakeup |
| R8 | the reference cannot slew the tail's gate | Two-stage mirror: the NMOS mirror (x7, x25 in the high band) into a PMOS diode of 1/4 of a pair side drives the gate line, which now only feeds the pair's 15 kohm bias resistors. wake_* at slow_cold; wakeup prints review_bias_settle_ns (15 ns at slow_cold) and review_tail_settle_ns; N_BIAS and N_CORE come from these with 2x margin (rtl/cuprix_seq.sv). | shown |
| R9 | long L does not cut the tail's leakage | Stacked PMOS headers in series with each tail segment; powerdown row at fast_hot. | shown |
| R10 | power-down needed a running clock | rtl/cuprix_seq.sv clears bias_en, core_en and ready from (en & rst_n) asynchronously. The clockstop bench wakes the whole circuit, stops the clock after its edge at 453 ns and drops en at 500 ns; the project's rows clockstop_powerdown (avdd current after it, at most 5 uA) and clockstop_ready (ready falls within 5 ns) at fast_hot; its post script fails unless ready was high before en fell. The Icarus case in seqtest: not built. | transistor bench shown; seqtest pending |
| R11 | ready ignored band and code changes | The RTL restarts the count on every change once core_en is high. The bandtoggle bench (whole circuit) changes band while ready is high at slow_cold: the project's rows bandtoggle_drop (ready falls within 80 ns), bandtoggle_amplitude (10 %) and bandtoggle_frequency (0.5 %) at the next ready. seqtest toggle cases: not built. | transistor bench shown; seqtest pending |
| R12 | split supplies never tested | Receivers in the avdd domain with narrow, long PMOS (core, bias); the project's rows powerdown_split_low_dvdd, powerdown_split_high_dvdd (fast_hot), wake_ready_split (slow_cold, dvdd 1.32 V) and main_split (fast_hot, dvdd 1.08 V). | shown by the project's rows |
| R13 | no mode jump | band_post.py prints each point's period spread (one frequency per point). | printed for review at each point |

## The second review (issue 4)

| case | what was found | what was done | status |
|---|---|---|---|
| 1 | After a band change ready can rise before the L2 switch's blocking capacitors have settled | The sequencer has its own count, N_BAND, for a band change and for a wake-up in the high band. The bandtoggle bench measured, at slow_cold, the buffer output within 10 % in amplitude 168 ns and within 0.5 % in frequency 186 ns after the band pin's edge, blocking capacitors included (their bias resistors cut to 5 kohm, design note 6); N_BAND = 15 cycles (375 ns) is twice the latter. The project's rows bandtoggle_amplitude and bandtoggle_frequency hold ready to the 10 % and 0.5 % limits there. | fixed |
| 2 | A change during the settling count did not restart it | The RTL restarts the full count on every change of band or code once core_en is high, whether or not ready is high; a change involving band takes N_BAND. Checked by a scratch Icarus bench when the RTL was written; the committed seqtest is not built. | fixed in the RTL; its seqtest case pending |
| 3 | band and code had no stated timing | band and code are asynchronous pins: each bit passes two flops before the change detector. The longest delay from a pin change to ready falling is 3 clock cycles (75 ns) plus setup and clock-to-Q (rtl/cuprix_seq.sv, README ports). | fixed |
| 4 | iref's direction was opposite in the port table and the bias block | The bench sources 50 uA into iref through a PMOS mirror on its own supply (benches/common.spice), into the bias cell's NMOS diode; the README's port table says so. | fixed |
