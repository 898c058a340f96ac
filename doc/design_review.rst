Cuprix design review
====================

The table below lists every finding of the three design reviews of Cuprix and one finding
on its datasheet, with the fix made for it or the reason there is none, and the test or
run that shows the fix. R1-R13 come from the review of the frequency plan, cases 1-4 from
the second review, F1-F9 from the review of the first cut, G1-G8 from the review of the
drawn core, the model and the flow, and D1 from the datasheet's statement of the
extraction. Figures come from ngspice runs of the schematic or of the extracted core, as
each row says. A row of signoff/cuprix.toml is judged at the five corners unless a corner
is named, and signoff/pending lists what is not built or not met yet.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The L2 switch sat at the tank's common mode. With source and drain near 0.5-0.6 V
       and the gate at avdd it had 0.1-0.2 V of overdrive at typical and none at
       slow_cold, so the high band would not form there.
     - high
     - The switch is DC-isolated between two 12 pF blocking capacitors (CBA, CBB). Its
       drain and source are held through 2 kohm (RSA, RSB) at vss when it is on and at
       vmid when it is off.
     - The highband rows at slow_cold. The highband bench prints
       review_l2_switch_ron_ohm from the switch's voltage and its blocking capacitor's
       current: 3.92 ohm at slow_cold and 4.82 ohm at slow_hot on the extracted core,
       over the plan's 2 ohm because the switch was narrowed to 200 um to spare the low
       band (design notes 2 and 15).
   * - R2
     - The capacitance at la and lb was missing from the frequency plan. With 0.3 pF at
       la, L2 looked like 3.9-4.4 nH and the low band shrank to about 1.90-2.41 GHz, 3 %
       short of 2.4835 GHz at typical.
     - high
     - L2 is sized with la's capacitance through the term L2/(1 - w^2 L2 C_la) and is now
       3.76 nH (design notes 2, 11 and 15).
     - lowband_fmax on the extracted core, and model_agreement at the five corners: the
       model carries la's capacitance across L2 and is compared with the transistors at
       codes 0, 3, 4 and 7 of both bands.
   * - R3
     - The capacitance floor did not close. Fixed capacitance, bank off and varactor
       minimum came to 1.10-1.16 pF against the 1.0 pF used, which put the low band's top
       at 2.46-2.53 GHz.
     - high
     - The floor is set from the ratio that both bands need, and the pad is now two
       3.5 um units (design notes 1 and 11).
     - lowband_fmax and highband_fmax on the extracted core.
   * - R4
     - The wiring from la and lb to the switch is in series with L1 in the high band. Each
       0.1 nH of unmodelled feed adds 16 % to a 0.63 nH L1 and lowers the high band by
       about 7 %.
     - high
     - The switch, its blocking capacitors and bias resistors are drawn at the core's
       edge that faces the coils, so la and lb leave the core on a few micrometres of
       TopMetal2. The coil model carries a 0.1 nH feed from each tap to la or lb, in
       series with the 1.07 nH L1 (cells/coil.spice, cells/cuprix.spice).
     - highband_fmin and highband_fmax at the five corners on the extracted core. The
       extraction holds capacitance only, so the in-core wiring's own inductance is not
       simulated; the short la and lb leads keep it small.
   * - R5
     - The code overlap was budgeted on the small-signal C-V curve. At the real swing the
       varactor gives 70-85 % of its small-signal change, so a 30 % overlap could become
       a gap of 10 % of a step.
     - medium
     - The varactor (48u/0.5u) is sized from transients at the real swing to about 1.4
       bank steps (design note 1).
     - lowband_overlap and highband_overlap.
   * - R6
     - One tail current could not serve both bands. The high band needs 2.5-4 mA for a
       loop gain of 2.5, and at that current the low band is hard voltage-limited.
     - high
     - The tail current is switched by band. Diode B of the bias cell carries 87.5 uA in
       the low band and 312.5 uA in the high band, and the PMOS pair mirrors it 8:1.
     - swing_lowband and swing_highband, and the power row at typical.
   * - R7
     - There was no headroom budget at slow_cold. Vgs of the NMOS pair and Vsg of the PMOS
       pair left nothing for a tail, and the first whole-circuit run did not oscillate in
       the high band there.
     - high
     - The PMOS pair is AC-coupled and is itself the tail's mirror, under one 400 um
       header (design note 4).
     - startup and the band rows at slow_cold. The wakeup bench prints
       review_header_drop_v and review_pair_vsd_v.
   * - R8
     - The reference could not slew the tail's gate in 100 ns. With 6-26 pF of gate and
       50 uA the gate took 85-340 ns to move 0.6 V, so a fixed count released the core
       onto a moving bias.
     - high
     - A two-stage mirror drives the gate line from a PMOS diode of a quarter of a pair
       side. N_BIAS and N_CORE come from the settling measured at slow_cold, with 2x
       margin (rtl/cuprix_seq.sv).
     - wake_ready, wake_amplitude and wake_frequency at slow_cold. The wakeup bench
       prints review_bias_settle_ns and review_tail_settle_ns.
   * - R9
     - A long tail device does not cut the power-down leakage. About 5,000 squares at
       fast_hot leak about 1.7 uA, the whole budget of the core.
     - medium
     - A 400 um PMOS header is stacked in series with the pair.
     - powerdown at fast_hot.
   * - R10
     - Power-down needed a running clock. With clk stopped, or with en falling before the
       clock starts, the macro kept about 8 mA and ready stayed high.
     - high
     - en low or rst_n low clears bias_en, core_en and ready asynchronously, and only the
       release is synchronised (rtl/cuprix_seq.sv).
     - clockstop_powerdown and clockstop_ready at fast_hot, and seqtest's cases with en
       and rst_n falling while the clock is stopped (row logic_bench).
   * - R11
     - Ready ignored band and code changes. A band flip while ready was high left it high
       while the tank restarted, and a code step moves the frequency about 2 %.
     - high
     - The sequencer synchronises band and code, and every change drops ready and reruns
       the count (N_BAND after a band change, N_CORE otherwise).
     - bandtoggle_drop, bandtoggle_amplitude and bandtoggle_frequency at slow_cold, and
       seqtest's cases (row logic_bench): band and code changes while ready, and band
       toggled twice within 100 ns, around the model.
   * - R12
     - Split supplies were never tested. With avdd at 1.32 V and dvdd at 1.08 V a logic 1
       leaves 0.24 V of Vsg on avdd-domain PMOS gates, and the power-down row would fail.
     - medium
     - Every logic input is received by a narrow, long avdd-domain inverter in the bias
       cell and the core, and dvdd is a corner parameter.
     - powerdown_split_low_dvdd, powerdown_split_high_dvdd and main_split at fast_hot,
       and wake_ready_split at slow_cold.
   * - R13
     - No mode jump was found. The tank's second resonance sits at 9-10 GHz, where its
       impedance is low.
     - low
     - None is needed while C_la stays within its budget.
     - The lowband and highband benches print each point's period spread, which shows one
       frequency per point.
   * - Case 1
     - After a band change ready could rise while the L2 switch's 12 pF blocking
       capacitors were still settling through their bias resistors (120 ns with 10 kohm).
     - high
     - The sequencer waits N_BAND after a band change and after a wake-up in the high
       band. With 2 kohm bias resistors the output is within 10 % in amplitude 83 ns and
       within 0.5 % in frequency 74 ns after the band's edge at slow_cold, and N_BAND is
       7 cycles (175 ns).
     - bandtoggle_amplitude and bandtoggle_frequency at slow_cold.
   * - Case 2
     - A change of band or code during the settling count did not restart it, so ready
       could rise less than a full count after the last change.
     - medium
     - The RTL restarts the full count on every change once core_en is high, whether or
       not ready is high, and a change of band takes N_BAND.
     - seqtest's cases with a code change during the count and one on the edge at which
       ready would rise (row logic_bench).
   * - Case 3
     - band and code had no stated timing from a pin change to ready falling.
     - low
     - Both pins are asynchronous and each bit passes two flops. Ready falls at most
       3 clock cycles (75 ns) plus setup and clock-to-Q after a change, as the README's
       port table states.
     - bandtoggle_drop (at most 80 ns) at slow_cold.
   * - Case 4
     - The direction of iref in the port table was opposite to the bias block's.
     - medium
     - The README's port table states that 50 uA is sourced into iref and flows into the
       bias cell's NMOS diode.
     - Every bench, through the PMOS mirror in benches/common.spice.
   * - F1
     - The band benches read each point before it had settled. At slow_hot the high
       band's code 7 at tune 0.2 V read 6.257 GHz at 18-30 ns and 6.316 GHz at
       250-300 ns (-0.93 %).
     - high
     - The bias time constants were cut (RVP/RVN 10 kohm, RSA/RSB 2 kohm, RGP1/2
       10 kohm, a stiffer divider). Each band bench runs one transient through its 16
       points and fails a point whose frequency moves more than 0.05 % or whose swing
       moves more than 1 % between its last two 10 ns windows (design note 9).
     - The lowband and highband benches print each point's settling. measure.settling
       and measure.is_settled are tested by test_steady_sine_is_settled,
       test_frequency_drift_is_not_settled, test_amplitude_drift_is_not_settled,
       test_settled_bounds_are_inclusive_and_two_sided and
       test_settling_needs_a_whole_span.
   * - F2
     - The low band's top had no margin at a crossing. With ff transistors, wcs
       passives, 1.32 V and -40 C it reached 2.504 GHz on the schematic, 0.8 % above
       2.4835 GHz, and with ss, bcs, 1.08 V and 105 C the bottom was 2.059 GHz, 2.4 %
       under 2.11 GHz.
     - high
     - The band was re-centred on the extracted core: pad capacitors removed, the L2
       switch narrowed to 200 um with less finger metal, L2 at 3.76 nH (design notes 11
       and 15). At the crossings both edges keep 0.82-0.83 %, short of the 1 % aimed at,
       which signoff/pending lists (crossing_lowband_margin).
     - lowband_fmin and lowband_fmax at the five corners on the extracted core, and
       ``make crossings`` into doc/crossings.md (the low band at ss_bcs_hot 2.0926 GHz
       bottom, at ff_wcs_cold 2.504 GHz top).
   * - F3
     - The MIMs' bottom plates were in no netlist. About 69 fF on each switch node and
       19 fF a side at the tank took the low band's top at fast_cold from 2.578 GHz to
       about 2.48 GHz, and the coil model hung L2 at the switch end of L1's feed.
     - high
     - The plates were first put in the schematic as cparasitic; the core's extraction
       now carries them, with all in-core wiring, and every bench simulates it. The
       extraction also showed 98 fF between the switch's drain and source, which
       compressed the low band: the pad capacitors were removed, the switch narrowed to
       200 um and drawn with less finger metal (38 fF), and L2 re-centred to 3.76 nH
       (design note 15). The coil model taps L2 where the drawn coil will.
     - lowband_fmin and lowband_fmax at the five corners on the extracted core, and
       ``signoff run signoff/core.toml`` (drc, lvs, pex).
   * - F4
     - Thin-oxide devices saw more than the highest supply. At fast_cold the off L2
       switch had 2.02 V from drain to gate and the off bank switches 1.93 V.
     - high
     - The off switches' drain and source are held at vmid (about 0.45 avdd) and their
       gates at vss (design note 8). A replica regulator in the bias cell holds the
       core's supply near 1.1 V at 1.32 V and caps the high band's tail there, which
       limits the swing (design note 21). The on switches' drain and source sit at vlo
       (avdd/20), the gate drivers are wider, and the buffer's loads hang from a 28 ohm
       common-mode resistor (design notes 21 and 22).
     - The stress bench's rows stress_* at fast_cold and fast_hot on the extracted core,
       one run a point. The pairs, the varactors and the buffer are now under 1.32 V.
       Four rows stay on signoff/pending as out of reach, each with its recorded attempts
       (out_of_reach in signoff/cuprix.toml): gate lines held at a rail (the on switches'
       gates and the bias cell's drivers) carry the tank's ripple through the gates' own
       capacitance, 1-18 mV past the rating, so F4 stays open for them.
   * - F5
     - Power-down after running lasted microseconds. The tank's common mode (about 27 pF)
       drained only through the NMOS pair in subthreshold, and clockstop read 5.91 uA at
       ff, wcs passives, 1.32 V and 105 C, over the 5 uA limit.
     - high
     - A 4 um NMOS (MCT in cells/core.sch) pulls the coil's centre tap to vss while
       core_en is low (design note 13).
     - clockstop_powerdown at fast_hot, and the clockstop crossing run at ff_wcs_hot in
       doc/crossings.md (0.85 uA on the extracted core).
   * - F6
     - The review table was not where the specification puts it. It named an issue and
       a path outside the project and had no severity column.
     - low
     - This file replaces it.
     - Reading this file.
   * - F7
     - An RTL reset case left the outputs unknown. In Icarus, with en low from time zero
       and rising before the first clock edge, en & rst_n never falls, so core_en and
       ready stay X for the whole run.
     - medium
     - The clear en & rst_n is driven from always_comb rather than a continuous
       assignment, so it is evaluated once at time zero after the flops wait on it
       (design note 17). Synthesis gives the same cells.
     - seqtest's reset test in Icarus (row logic_reset, seqtest.x_outputs): it counted
       7,250 unknown output samples before the change and none after, with en low and
       rst_n low from time zero and en rising before the first clock edge.
   * - F8
     - The high band's wake-up time was not stated. A wake-up in the high band waits
       N_BAND, and ready came 500-526 ns after en when N_BAND was 15 cycles.
     - low
     - N_BAND is now 7 cycles, so a high-band wake-up is shorter than a low-band one. The
       datasheet states both (section 6).
     - doc/datasheet.md section 6: the low band's ready time from the wakeup bench
       (transistors) and the high band's from seqtest's high-band wake-up (RTL around the
       model).
   * - F9
     - The tuning gain collapsed at the top of the tune range. At typical, code 3, the low
       band gave 172 MHz/V over 0.2-0.6 V and 10 MHz/V above 1.0 V, so a PLL's loop gain
       would vary about 20:1.
     - medium
     - The varactor's gate is biased at vvg (about 0.2 avdd) from the bias cell's
       divider, which moves its C-V step into the tune range.
     - Design note 12 gives the tuning gain at typical, code 3, from 0.2 to 1.0 V
       (2.1:1 in the low band, 1.9:1 in the high band). The model's tuning map
       (doc/tuning_map.png, ``make tuning-map``) shows the gain over every code and tune
       at the five corners. No bench row holds it.
   * - G1
     - The replica regulator is a feedback amplifier whose stability nothing showed.
     - medium
     - The loopgain bench cuts the loop at MEA1's gate, closes it at DC through 1 MH and
       injects AC, in both bands. It prints each band's operating point and fails where
       the loop never reaches 0 dB. No change of compensation was needed (least margin
       59.7 deg, ff_wcs_cold, design note 28).
     - Row regulator_stability at typ, fast_cold and fast_hot, and the project row
       regulator_stability_slow at slow_cold and slow_hot with avdd 1.32 V;
       tests/test_loopgain.py.
   * - G2
     - The low band sat too high and its bottom was read 0.18 % low: 0.28 % of margin at
       fast_hot and about none at ss_bcs_hot.
     - high
     - The band benches hold a 2-3 ps step over the fmin point's last 21 ns (fmax is read
       at the step cap, low, the side that does not flatter it: note 33), and the bank's
       unit went from 7.3 to 8.0 um, which widens the low band's ratio from 1.234 to 1.276
       (design note 29). The model bench's transistors are read at a fine step too (note 33).
     - Rows lowband_fmin and lowband_fmax (4.2 % and 3.3 % of margin in the CI of 1e2249b),
       and tools/converged.py at fast_hot, whose edge errors of -0.010 % to -0.060 % are in
       design note 29; fmax's error at the cap, -0.43 % and -1.00 % at slow_hot, in note 33.
   * - G3
     - The crossings predated the regulator and vlo, and the low band did not settle at
       ff_wcs_cold.
     - medium
     - `make crossings` runs lowband, highband, startup, stress and loopgain at every
       crossing of benches/crossings.toml and lists each band edge's margin; at the 1.08 V
       crossings loopgain also runs with avdd at 1.32 V. Its run at 6a53d14 found the
       stress bench unsettled at slow_cold after a tune step, which now holds 100 ns
       (design note 31).
     - doc/crossings.md of 1e2249b's decks (rerun after note 33's changes): every band
       edge keeps at least 3.4 % (highband fmax at ff_wcs_hot, read at the step cap), the
       regulator closes at every crossing at 1.32 V (least margin
       59.7 deg, ff_wcs_cold) and at fast_hot_low, and is open at slow_cold and ss_bcs_hot at
       1.08 V; the stress rows missed there are the four out of reach, at the 1.32 V
       crossings. The crossing rows are gone from signoff/pending.
   * - G4
     - The high band's wake-up was read on no transistors.
     - low
     - The wakeup_high bench, sharing benches/wakeup.spice with wakeup (design note 25).
     - Rows wake_high_ready, wake_high_amplitude and wake_high_frequency at slow_cold.
   * - G5
     - CI's CPU was 92 % spent before the second phase.
     - medium
     - pdown at trap, the stress bench's high band at 5 ps, the band benches at 16 and
       10 ps with fine edge windows (design notes 26 and 29); then one stress run a band,
       pushing by levels from their own operating points, and the band benches' points in
       an order with two tune steps (design note 31); then start-up read over the lock's
       250-300 ns at a 16 ps cap, fmin's fine window alone, the high band's first point at
       150 ns, pnoise, pushing, wakeup_high and bandtoggle at cheaper steps, the layout's
       dummies dropped, and the model bench's transistors read at a known step (note 33).
     - .ci/run's printed CPU time and the tables in design notes 30, 31 and 33. Open: the
       CI of 922d776 took 1972 s and 12,421 s of CPU, that of 6a53d14 2199 s and 14,651 s,
       that of 1e2249b 2322 s and 14,935 s and that of aa52b36 2127 s and 14,122 s, over
       the budget; the unchanged benches
       took 4-36 % more in each run than in the one before, and about a third less work
       is needed (note 33).
   * - G6
     - The coils' noise held its last value once trrandom's breakpoint chain died.
     - medium
     - Seeded Gaussian samples (tools/coil_noise.py, fixed seed) read through XSPICE
       filesources, with no breakpoints (design note 24).
     - tests/test_coil_noise.py (whiteness of each file and of ngspice's current, planted
       coloured sequences fail); coil_noise is gone from signoff/pending.
   * - G7
     - Supply pushing rose with the regulator, and only the 1.08-1.32 V slope was given.
     - low
     - None required for the stretch row. The pushing bench runs each supply level (1.08 V,
       1.32 V and 60 mV inside each corner's own supply) from its own operating point,
       because after a step the frequency drifts for microseconds; it prints
       review_local_mhz_per_v. The steep slope at typ is the header passing from a switch
       to a current source near 1.2 V (design note 32).
     - pushing, printed; doc/datasheet.md's pushing table.
   * - G8
     - With slow resistors the regulator's target rose above avdd, the loop opened and the
       pairs saw 1.40 V and 1.53 V at ff_wcs_cold.
     - high
     - vref is the Vsg of a PMOS diode (MPVR) instead of 25 uA in rppd and rhigh, and the
       divider is 0.62 (design note 27).
     - loopgain's operating points at every corner and crossing at 1.32 V (hg 0.66-1.00 V);
       the stress rows, and the stress bench at the crossings in doc/crossings.md.
   * - D1
     - The datasheet did not say that its band edges assume joined MOS fingers (ng); on a
       per-finger netlist both bands' highest frequencies can fall short.
     - low
     - Section 4 states it; tools/datasheet.py writes it.
     - doc/datasheet.md section 4.
