# Cuprix design notes

Each design failure met on the way, with its cause and its fix. Figures are from ngspice 45
on the schematic at typical (tt, 1.2 V, 27 C) unless the note says otherwise; the runs named
are scratch runs of the exploration or `signoff sim signoff/cuprix.toml BENCH --corner CORNER`.

## 1. First tank: far too much tuning range, and gaps between codes

- Seen: the first sizing (bank unit 135 fF with 30 um unit switches, varactor 40u/0.5u, no
  padding, L1 0.8 nH, L2 3.5 nH, ideal tail current) swept 1.98-3.19 GHz in the low band
  and 5.02-8.55 GHz in the high band: a capacitance ratio of 2.6-2.9 against the 1.75 that
  both bands need, and adjacent codes did not overlap (code 0 ended at 2.045 GHz, code 1
  began at 2.067 GHz).
- Cause: the switches' off capacitance was far below the plan's 0.35 of the unit, so the
  bank's off state added little to the floor; the floor (fixed + bank off + varactor
  minimum) came out near 0.43 pF, and the step (about 100 fF) was larger than the
  varactor's swing of capacitance at the real tank swing (about 84 fF, 0.8 of a step).
- Fix: the floor is set by the ratio that the bands need: with 7 steps plus a varactor of
  1.4 steps, a ratio of about 1.8 needs a floor of about 10 steps. The step was cut to
  about 60 fF (80 fF unit, 32 um unit switch), the varactor set to 48u/0.5u (1.4 steps),
  and an 85 fF differential cap_cmim pad (170 fF a side) added to the floor; L1 and L2
  were then resized to 1.05 nH and 3.78 nH to place both bands with 5 % margins.

## 2. The L2 switch: 2 ohm against la's capacitance

- Seen: a 400 um switch (Ron 2.0 ohm differential at slow_cold, the plan's budget) pulled
  the low band's top down to 2.551 GHz at typical, 2.7 % above 2.4835 GHz, against the
  5 % margin.
- Cause: the off switch's junctions (about 0.5 fF/um at a reverse bias of avdd) load la
  through the 12 pF blocking capacitor, and L2 then looks like L2/(1 - w^2 L2 C_la): the
  band compresses at its top (R2).
- Fix: 300 um. Ron is 2.65 ohm differential at slow_cold, but L1 is 1.05 nH, not the plan's
  0.8 nH, so Ron/(2 w L1) is the same 2.5 % that 2 ohm would be with 0.8 nH: the high band's
  Q loses what the budget allowed. The low band's top at typical rose to 2.62 GHz.

## 3. A balanced oscillator with no noise does not start

- Cause: ngspice's devices make no noise in transient, and the schematic is symmetric, so
  the operating point is the oscillator's metastable point and nothing moves it.
- Fix: each coil model carries the thermal noise of its own loss (cells/coil.spice):
  trrandom Gaussian current across Rp, sized 4kT/Rp over the 25 GHz bandwidth of its 20 ps
  step. Start-up then begins at the real noise floor (about 80 uV on the tank at typical,
  startup bench) instead of an arbitrary initial condition.

## 4. No headroom for a tail at slow_cold: the oscillator did not start

- Seen: the first whole-circuit run over the corners (`signoff run`, first cut) oscillated at
  typical but not at slow_cold (ss, 1.08 V, -40 C): the high band showed no oscillation at
  any of its 16 points (a tank swing of 0.3 nV after 30 ns) and the low band only at codes
  6-7, tune 0.2 V. At typical the high band's tail gave about 1.5 mA, not its 2.5 mA.
- Cause: with both pairs DC cross-coupled, the tank's common mode puts Vgs(NMOS) and
  Vsg(PMOS) in series: 0.72 + 0.70 = 1.42 V at 0.6 mA a side at ss, -40 C (1.25 V at typical;
  a diode-connected pair of each, scratch run), more than the supply, before any tail
  voltage. The plan's R7 budget (about 0.6 + 0.55 V) is too low for these devices; letting
  the tail enter triode does not help, since the stack itself has no room.
- Fix: the PMOS pair's gates are AC-coupled (1 pF from the opposite drain) and biased
  through 15 kohm from the bias cell's PMOS diode, so the pair is itself the tail's mirror
  (x4 a side of a 10u/0.13u diode whose current the band switches: 87.5 or 312.5 uA). The
  stack is then Vgs(NMOS) + the pair's Vsd + a 400 um header's 11 mV: the pair keeps about
  0.3 V at slow_cold, high band (bias cell bench). The separate L = 0.3 um tail units and the
  band-gated second header were removed; one header stays in series (power-down, R9).
  Channel-length effects leave the high band at 1.76 mA at slow_cold (2.20 mA typical).

## 5. Power-down after running: a slow recharge from avdd

- Seen: the clockstop bench (R10) read 28.6 uA into avdd over 50-150 ns after en fell with
  the clock stopped, against 5 uA (`signoff sim signoff/cuprix.toml clockstop --corner
  fast_hot`, first version); the current fell from 80 uA with a time constant of about
  120 ns.
- Cause: when the core stops, the tank's common mode falls from about 0.6 V towards 0, and
  la/lb take the L2 switch's 12 pF blocking capacitors down with them; their switch-side
  plates, held at avdd through 10 kohm in the low band, recharge from avdd (10k x 12p =
  120 ns). It is a transient, not a leakage: the macro's avdd current is under 5 uA about
  400 ns after en falls.
- Fix: the bench measures after the current has settled, as the row asks (now 400-500 ns
  after en's fall, with the 5 kohm of note 6); the datasheet must state the settling after
  power-down.

## 6. A band change took 750 ns to settle

- Seen: the bandtoggle bench at slow_cold (band low to high while ready is high) put the
  buffer output within 10 % in amplitude 348 ns and within 0.5 % in frequency 371 ns after
  the band pin's edge; with twice that margin N_BAND was 30 cycles (750 ns), and the bench
  ran 1.4 us, most of it at 5 GHz, the longest run in CI.
- Cause: the L2 switch's 12 pF blocking capacitors discharge through the 10 kohm bias
  resistors (120 ns), and the switch's Ron follows its drain and source down to vss.
- Fix: 5 kohm (RSA, RSB; the driver of their node bl widened to 8u/4u so that it adds little),
  60 ns. The low band loses a little Q (slow_hot: swing 1.093 to 1.088 V, fmax 2.606 to
  2.605 GHz) and the band change settles in 168 ns (10 % amplitude) and 186 ns (0.5 %
  frequency) at slow_cold: N_BAND is 15 cycles (375 ns).

## 7. Bench mechanics

- `wrdata name_$&n.txt` reads `n.txt` as a vector name. The index is put in a variable and
  written `name_{$idx}.txt`.
- A counter made with `let` after an `op` lives in the op's plot and is gone once a
  transient makes its own plot ("&n: no such variable"): the counter is made first, in
  the const plot.
- The sequencer's Icarus simulation in d_cosim runs once per ngspice process: after
  `reset` the next transient reports "This VVP simulation has already run and can not be
  reused" and the RTL's outputs stay 0 (found when pdown looped over its cases with the
  sequencer in the circuit). So every deck with the sequencer runs one transient: pdown
  steps the band and code pins through their 16 states in one run, and the clock-stopped
  case is its own bench (clockstop).
- The coils' noise source has a breakpoint at each of its steps and keeps the tank ringing,
  which held ngspice's step to about 3.5 ps even in power-down (43,000 steps for 150 ns);
  pdown, where nothing oscillates, starts the noise after its run (coil_noise_td), and the
  noise's step is 100 ps, not 20 ps.
- ngspice's default reltol (1e-3) would halve the long sequencer runs' steps, but with it
  the wakeup and bandtoggle runs stopped at 65.5 ns with "Timestep too small" on a supply
  branch, at an edge that the sequencer's d_cosim outputs (scratch runs of both): those
  benches keep the project's reltol of 1e-4; the band-toggle run (1.05 us then, 800 ns
  since note 8) is the last to start and set how long CI took: 1882 s on 8 cores in the
  CI run of ad343d1, over the 30 minutes aimed at (signoff/pending: ci_time).
- wrdata writes 10 significant digits by default, and ngspice's steps just after a
  breakpoint (about 1e-16 s at 1 us) then print as repeated times, which the
  measurements refuse. The band benches set numdgt to 13.
- The startup window (250-300 ns after core_en's crossing at 10.1 ns) ended 0.1 ns past a
  310 ns run, and the measurement refused it as truncated: the run is 315 ns.

## 8. Thin-oxide stress on the off switches

The thin oxide of sg13_lv is rated by the kit for 1.2 V logic with no stated maximum, so
the highest supply, 1.32 V, is taken as its limit. The stress bench reads the largest
voltage across any two terminals of every thin-oxide device over 120-150 ns of each point
(both bands, codes 0 and 7, tune 0.2 and 1.0 V) at fast_cold.

- Seen: with the switches' gates at vmid (avdd/2) when off, the off L2 switch read 2.031 V
  from source to bulk and 1.36 V from drain to gate, and the off bank switches 1.916 V from
  drain to bulk and 1.25 V from drain to gate (`signoff sim signoff/cuprix.toml stress
  --corner fast_cold`, commit 917fb15).
- Cause: the off switches' drains and sources were held at avdd, for the least junction
  capacitance, and the tank's swing rides on that level (0.71 V at sa, 0.60 V at the bank
  nodes). The gate level only sets drain to gate, so no ratio of RD1-RD3 alone brings the
  junction to the bulk under 1.32 V. This was read from the first run's per-pair figures,
  not simulated as a separate attempt.
- Fix: the off switches' drains and sources are held at vmid and their gates at vss. vmid
  was lowered from avdd/2 to about 0.45 avdd (0.595 V at 1.32 V), the centre of sa's swing,
  so sa stays between -0.04 V and 1.30 V. The bl driver's PMOS source moved to vmid, and
  each bank bit has its own bias driver (MDS0-MDS2) whose high level is vmid, since sd0-sd2
  still feed the gate drivers at full swing. The divider went from 120 to 24 kohm (RD1
  12.96k, RD2 6.24k, RD3 4.8k, vvg still avdd/5), so vmid recharges the blocking capacitors
  in about 200 ns after a change to the low band instead of several microseconds.

The table below gives the figures of the fast_cold runs before and after the fix.

| Figure (fast_cold)                       | Before      | After       |
|------------------------------------------|-------------|-------------|
| Off L2 switch, worst pair                | 2.031 V s-b | 1.332 V d-s |
| Off bank switches, worst pair            | 1.916 V d-b | 1.186 V d-b |
| On L2 switch (high band), gate to drain  | 1.345 V     | 1.345 V     |
| On bank switches, gate to bulk           | 1.352 V     | 1.350 V     |
| Low band's top frequency (lowband bench) | 2.5261 GHz  | 2.5131 GHz  |
| Low band's power (lowband bench)         | 5.31 mW     | 5.39 mW     |

The off bank switches are now under 1.32 V. The off L2 switch is limited by the
differential swing across it (sa to sb, 1.332 V at code 7, tune 0.2 V), which no bias level
changes. The lower reverse bias adds junction capacitance at la and in the bank's floor,
which costs the low band's top 13 MHz at fast_cold (margin 1.2 % against 2.4835 GHz). The
high band at slow_hot after the fix reached 6.216 GHz (the run before the fix was not
made at that corner). The on switches' gates ride 25-30 mV above avdd on the tank's
ripple, and the pairs see 1.43 V (NMOS) and 1.53 V (PMOS), so those rows stay open until
the swing is limited. Note that the low band's top already misses 2.4835 GHz at the crossing
of ff transistors with wcs passives, 1.32 V, -40 C (2.4259 GHz, doc/crossings.md), and
this fix takes about 0.5 % more from it. The low band must be re-centred for that crossing (F2).

## 9. The band benches read each point before it settled

- Seen: each of the 16 points ran from rest for 30 ns and was read over 18-30 ns. At
  slow_hot the high band's code 7 at tune 0.2 V read 6.257 GHz early and 6.316 GHz at
  250-300 ns, and the swing of code 0 at tune 1.0 V fell from 0.735 V to 0.685 V.
- Cause: the bias nodes that the oscillation pumps settle slowly. The varactor gates
  (30 kohm with 1.1 pF, 33 ns), the L2 switch's drain and source (5 kohm with 12 pF, 60 ns)
  and, once those were cut, the bias cell's divider: vvg (19 kohm behind 3.2 pF of
  varactor gates, 60 ns) and vmid (30 kohm, loaded by the bank's gate drivers). With the
  core resistors alone cut, a tune step still drifted 0.25 % over 80 ns at slow_hot.
- Fix: RVP/RVN 10 kohm, RSA/RSB 2 kohm, RGP1/2 10 kohm and the divider at 50 uA
  (12, 7.2 and 4.8 kohm; later 6.5, 3.1 and 2.4 kohm at 100 uA for the wake-up's
  frequency error at slow_cold). The high band at slow_hot lost 0.9 % of swing for it and rose
  0.05-0.2 % in frequency. Each band is now one transient through its 16 points: the
  first runs 150 ns from rest and each further point 80 ns (high band) or 70 ns (low
  band) after its pin step. band_post.py compares frequency and swing over the last two
  10 ns windows of each point and fails the run if they differ by more than 0.05 % or
  1 %. At slow_hot the worst point drifted 0.036 % (low band) between its windows. The
  band change also settles faster: within 10 % in amplitude 83 ns and within 0.5 % in
  frequency 74 ns after the band pin's edge at slow_cold, so N_BAND is 7 cycles (175 ns)
  and the band-toggle bench ends at 800 ns with its means over 700-800 ns.

## 10. A bank bit turning on collapses the high band's swing

- Seen: in the continuous highband run at slow_hot, a code step that turns bit 2 on (code 2
  to 6, or 3 to 4) dropped the tank swing to 40-45 % of its value; it had not regrown
  within 0.05 % of frequency 80 ns later. Turning bit 1 on cost 13 %, and every turn-off
  under 2 %.
- Cause: the switch's gate rises to avdd at once, while its drain and source still sit at
  avdd and fall through the 20 kohm bias resistors. Until they do, the switch is half on
  across a unit capacitor, and the high band at slow_hot has the least loop gain to
  recover with.
- Fix: none in the circuit yet. The band benches run the codes in the Gray order
  4 5 7 6 2 3 1 0, so bit 2 is on from the start and only turns off. A code change while
  running reruns the sequencer's N_CORE count (300 ns), which has not yet been checked
  against this recovery at slow_hot.

## 11. The first cut's figures were optimistic: bottom plates, the coil feed, a pad too large

- Seen: with the MIMs' bottom plates in the schematic (cparasitic, Metal5 to substrate) and
  the coil model's feed moved to where the drawn coil taps L2, the low band at typical fell
  from 1.971-2.610 GHz to 1.947-2.537 GHz (lowband bench), and scratch runs at the
  crossings left the low band's bottom 0.5 % over the 1 % margin (ss with bcs passives,
  1.08 V, 105 C) while its top kept 3.7 % (ff with wcs passives, 1.32 V, -40 C).
- Cause: the 12 pF blocking capacitors put about 86 fF of bottom plate on each switch
  node, which reaches la through them; the feed from the tap to the switch had hung L2 at
  the switch end of L1's model, where in the low band it is only a stub. The 85 fF
  differential pad, kept to hold the tuning range near the least that the bands need,
  left no room for either.
- Fix: the pad is cut to two antiparallel 3.5 um units (about 21 fF each, half at each
  plate, so the bottom plates load tp and tn equally), which widens the low band's
  frequency ratio from 1.30 to 1.34 at typical, and L1 and L2 were re-centred (1.07 nH and
  3.80 nH). Scratch runs at 40 ns, schematic: low band 1.993-2.678 GHz at typical; edges
  at the corners and crossings in the crossing runs (doc/crossings.md).

## 12. The varactor's tuning gain collapsed above 1.0 V

- Seen: at typical, code 3, the tuning gain fell from 172 MHz/V (0.2-0.6 V) to 10 MHz/V
  just above 1.0 V in the low band (26 MHz/V in the high band): a PLL's loop gain would
  vary about 20:1 over the tune range.
- Cause: the PMOS varactor's gate was biased at vss, so with its well at vtune it is
  fully inverted near 1 V: the C-V step sat low in the tune range.
- Fix: the gate is biased at vvg, avdd/5 from a divider in the bias cell (cut by
  bias_en, 10 uA), which moves the step to the middle of 0.2-1.0 V. Scratch runs at
  typical, code 3, schematic (local gain over 0.2-0.25, 0.25-0.6, 0.6-0.95, 0.95-1.0 V):
  low band 88, 140, 185, 138 MHz/V (2.1:1), high band 260, 445, 498, 292 MHz/V (1.9:1).

## 13. Power-down after running lasted microseconds

- Seen: after en fell with the clock stopped, the current into avdd fell as 1/t: 4.30 uA
  400-500 ns later at fast_hot against 1.18 uA settled (clockstop bench).
- Cause: with the tail off, the tank's common mode (about 27 pF with the blocking and
  coupling capacitors) drained only through the NMOS pair in subthreshold.
- Fix: a 4 um NMOS (MCT) from the coil's centre tap ct to vss, on while core_en is low,
  collapses the common mode in a few ns.

## 14. Less low-band current does not lower the low band's swing

- Seen: with the low band's mirror leg cut from 7 to 5 units (MNMIRL, the high band kept at
  25 units by MNMIRH 20), the low band at slow_hot still swung 0.94-1.06 V against
  1.09 V before, its tail read 1.03-1.30 mA instead of the nominal 0.5 mA, and 6 of its 16
  points no longer settled in their window (frequency still moving by up to 0.11 % between
  the last two windows; `signoff sim signoff/cuprix.toml lowband --corner slow_hot`, on a
  copy of commit bab546e with that change).
- Cause: the low band is limited by the supply, not by the tail. The PMOS pair is itself
  the tail and its gates are AC-coupled, so with a swing near the supply its average
  current is set by the swing and the gate bias, and the mirror only moves the gate's DC
  level. Less excess gain then slows the amplitude's settling.
- Fix: none; the mirror stays at 7 units. The pairs' and the off L2 switch's stress in the
  low band (design note 8) stay on the pending list with their figures, since only a swing
  limit below the supply would lower them.

## 15. On the extracted core the low band lost its range

- Seen: with every bench on the extracted core (first drawing, switch in the west, pad
  still in), the low band read 1.848-2.294 GHz at slow_hot and 1.913-2.318 GHz at
  fast_hot (lowband bench), against 1.993-2.678 GHz at typical on the schematic. Its
  frequency ratio fell from 1.34 to 1.21-1.24, less than the 1.225 that both edges need
  with 2 % margin, so no choice of L1 and L2 could have placed it.
- Cause: the extraction put 98 fF between the L2 switch's drain and source (the metal of
  its 150 fingers) and 89 fF from each of sa and sb to vss (mostly the blocking
  capacitors' bottom plates), all of which sits across la-lb in the low band. With 2 L2 =
  7.6 nH that makes L2 look 1.2 times larger at the band's bottom and 1.33 times at its
  top, so the top falls further than the bottom. The pad (38 fF across the tank) only
  added to the floor.
- Trials on the extracted netlist (lowband bench, slow_hot and fast_hot; frequencies in
  GHz):

| Change                                  | slow_hot        | fast_hot        |
|-----------------------------------------|-----------------|-----------------|
| none (first drawing)                    | 1.8477-2.2944   | 1.9131-2.3178   |
| pad removed                             | 1.9000-2.3982   | 1.9616-2.4131   |
| switch's drain-source wiring removed    | 1.9280-2.4548   | 1.9965-2.4542   |
| both                                    | 1.9878-2.5833   | 2.0513-2.5625   |
| switch at the east edge, pad removed    | 1.8963-2.3906   | 1.9568-2.4011   |
| and the switch 200 um wide              | 1.9444-2.4903   | 2.0048-2.4795   |

- Fix: the pad is removed and the switch is 200 um wide, which takes a third of its
  finger metal and junctions off la-lb (that metal is the device generator's own and
  scales with the width). Its Ron rises from 2.2 to 3.3 ohm at typical (4.8 ohm at
  slow_hot), which cost the high band at slow_hot little (swing 0.697 V, buffer 0.467 V;
  highband bench on the extracted netlist with the switch narrowed). L1 stays 1.07 nH,
  since the high band kept 6.0 % at its top (slow_hot) and 7.5 % at its bottom
  (fast_hot).
- The drawn switch came out better than the trial: with the drain and source vias on the
  halves of the fingers that face their own bars, sa-sb fell to 38 fF. On that drawing,
  with L2 at 3.57 nH, the low band read 2.101 GHz at its highest bottom (fast_hot) and
  2.612 GHz at its lowest top (fast_cold) over the five corners, and 2.140 and 2.572 GHz
  at the crossings (ss with bcs passives, 1.08 V, 105 C; ff with wcs passives, 1.32 V,
  -40 C). Moving L2 moves the top by 0.50 and the bottom by 0.45 of its relative change,
  so the two crossing edges can share at most about 0.9 % margin each: L2 = 3.76 nH puts
  them there and leaves about 2.5-2.8 % at the corners. The crossing runs
  (doc/crossings.md) give the figures.

## 16. CI time on the extracted core

- Seen: the CI run of bcbfeec took 3208 s on 8 cores and 18,320 s of CPU, against the
  30 minutes aimed at and the 3 hours of CPU that CI may use. By wall time summed over
  runs, wakeup took 33 %, highband 27 %, lowband 16 %, startup 10 %, bandtoggle 5 %,
  clockstop 4 %, stress 4 % and pdown 1 %.
- Cause: at reltol 1e-4 the oscillating tank holds ngspice's step near 2.2 ps in the wakeup
  run and 5 ps in the low band's, well under the 8 ps and 4 ps caps; before the tank starts
  the coils' noise (a breakpoint every 100 ps) holds it near 3.6 ps.
- Trials (typ, extracted core, one run each):

| Change                                            | Result                                   |
|---------------------------------------------------|------------------------------------------|
| wakeup: step cap 8 ps to 12 ps                    | no faster (the step is set by the error) |
| wakeup: reltol 5e-4                               | "Timestep too small" at 90 ns            |
| wakeup: chgtol 1e-13                              | "Timestep too small" at 103 ns           |
| highband: step cap 4 ps to 5 ps                   | no faster                                |
| highband: reltol 1e-3                             | 35 % faster; top 0.3 % lower             |
| lowband: reltol 1e-3                              | about half the time; 0.12-0.18 % lower   |
| lowband: noise off, a 100 mV kick instead         | no faster                                |
| startup: reltol 1e-3                              | 3 % faster (the noise sets its step)     |

- Fix: the band benches run at reltol 1e-3 and say so; their edges keep at least 2.5 %
  at the corners, against which 0.3 % is small. The sequencer benches stay at 1e-4
  (note 7). The CI run of 0b0a8a6 then took 2775 s on 8 cores and 14,565 s of CPU, still
  over both budgets; signoff/pending (ci_time) lists it.

  A later look at the sequencer benches' logs found the cause of their small step (note
  18). The trials of that session (typ, extracted core, one run each):

| Change                                            | Result                                   |
|---------------------------------------------------|------------------------------------------|
| wakeup, 150 ns: KLU in place of the sparse solver | 5 % faster                               |
| wakeup, 150 ns: xtrtol 3                          | twice as fast                            |
| wakeup, 150 ns: xtrtol 4, 5 or 7                  | "Timestep too small" at 78 ns or 90 ns   |
| wakeup, 150 ns: xtrtol 7, clock off the ps grid   | 3.2 times as fast                        |
| wakeup, 700 ns, five corners, as above            | every figure within 0.05 % of CI's       |
| startup: reltol 1e-3, step cap 4 ps               | 16 % faster; swing 0.04 % lower          |
| startup: reltol 1e-3, step cap 8 ps               | 2.7 times as fast; frequency 1.3 % lower |

- Fix: the sequencer benches run at trtol 7 (note 18) and startup at reltol 1e-3 with its
  4 ps cap. The 8 ps cap was not taken: at 27 points a period, gear's own error lowered
  the frequency by 1.3 %.

## 17. Icarus left the sequencer's outputs unknown after a reset from time zero

- Seen: seqtest's reset test counted 7,250 unknown output samples. With en low from time
  zero, bias_en, core_en and ready stayed X until the first clock edge, and when en rose
  before that edge, core_en and ready stayed X for the whole run.
- Cause: the flops clear on `negedge arst_n`, and `arst_n` came from a continuous
  assignment that Icarus settles before the flops' processes wait on it. A clear that is
  low from time zero therefore gives no edge, and the flops keep their X.
- Fix: `arst_n` is driven from `always_comb`, which runs once at time zero after the flops
  wait, so they see the edge. Yosys maps both versions to the same 21 flops and 15 gates.
  seqtest then counts no unknown sample.

## 18. XSPICE cut the time step of every bench with the sequencer

- Seen: the wakeup run took about three times the CPU of a band bench of the same length,
  and its log said "Reducing trtol to 1 for xspice 'A' devices".
- Cause: ngspice sets trtol to 1 in any deck with an XSPICE device (the sequencer's
  d_cosim and bridges), which makes its truncation-error control seven times stricter.
  The control variable xtrtol overrides it. At trtol 7 a run then stopped with "Timestep
  too small" (a step of 1e-23 s) on the clock edge at 78.000 ns.
- Fix: `set xtrtol=7` in the [spice] init of signoff/cuprix.toml, and every bench clock
  starts at 3.0137 ns, off the 1 ps grid on which Icarus reports its events, as the
  d_cosim delay already is. wakeup, bandtoggle, clockstop and pdown kept their figures
  (within 0.05 % at five corners for wakeup) at a third to a half of the CPU.

## 19. The band benches: gear's phase error, and the coils' noise stops refreshing

- Seen: against converged runs (trap, reltol 1e-4, a 1-2 ps cap, first points at typ and
  fast_cold), the band benches at gear and reltol 1e-3 read 0.15-0.33 % low in the low
  band and 0.46-0.65 % low in the high band; gear at 1e-4 still read up to 0.40 % low.
  The first point's code pins also ramped from 0 V to their level over the first 200-300
  ns, because each PWL began at (0 0).
- Cause: gear's numerical damping lowers an LC tank's frequency at a few ps a step; trap's
  phase error is about a quarter of it at the same step.
- Fix: both decks run trap at reltol 1e-3 (12 ps cap low, 5 ps high). They read 0.08-0.17 %
  and 0.18-0.26 % low against the converged runs, settle at all five corners, and take
  15-25 % less CPU. Each PWL now starts at the first point's level.
- Open: the coils' trrandom noise refreshes only while its chain of breakpoints survives.
  With a delay it holds zero until a breakpoint lands on its 100 ps grid, and with an
  8 ps cap the chain dies when steps land exactly on the grid, so the noise then holds
  its last value. The oscillator still starts from it and the figures do not depend on
  it, but the noise is not the white noise that cells/coil.spice describes
  (signoff/pending, coil_noise). Closed by note 24.

## 20. Supply pushing misses 50 MHz/V at three corners

- Seen: the pushing bench (low band, code 7, tune 1.0 V, avdd stepped from 1.08 V to
  1.32 V) in the CI run of bf6f63f read 2.1 MHz/V at slow_hot, 16.6 at slow_cold, 50.3 at
  typ, 67.6 at fast_hot and 113.9 at fast_cold, the frequency falling as avdd rises.
- Cause: in the low band the swing follows the supply (note 14), and the varactor's and
  the pairs' capacitance averaged over a larger swing grows; the effect is largest where
  the fast corner gives the most swing.
- Fix: none yet. The row is a stretch row that gates nothing; a swing limit, which F4's
  pair stress also asks for, is the likely remedy.
- Later: the replica regulator (note 21) did not help. Across the bench's step it is open
  at 1.08 V and regulates at 1.32 V, so the swing, and with it the averaged capacitance,
  now changes between the two ends at every corner. The CI run of 36bcd9a read 68-124
  MHz/V, the most at typ.


## 21. A replica regulator limits the swing at the highest supply (F4)

- Seen: at fast_cold (1.32 V) the pairs carried the tank's whole swing. The stress bench
  in the CI run of dc178f0 read 1.398 V from gate to drain on the NMOS pair and 1.514 V on
  the PMOS pair (low band, code 0, tune 1.0 V, extracted core), and 1.326 V from drain to
  bulk on the buffer. In the low band the swing follows the supply (note 14).
- Trials (one point a run, extracted core, band 0 code 0 tune 1.0 V at fast_cold and
  band 1 code 0 tune 1.0 V at slow_hot unless stated):

| Change                                                    | Result                                                   |
|-----------------------------------------------------------|----------------------------------------------------------|
| header as a current source (1:32 mirror of a limit)       | low band 0.85 V at 0.7 mA; the high band at slow_hot needs its 2.2 mA, and at 2.0 mA gave 0.44 V of swing and 0.298 V at the buffer |
| ideal regulator on itail (behavioural, for sizing)        | the low band stopped: the PMOS pair's gate line comes from diode B, referenced to avdd |
| ideal regulator on diode B's own header (a replica)       | at 1.15 V: low band 1.07 V, PMOS pair 1.18 V; high band 1.19 V, PMOS pair 1.25 V |
| two-stage Miller amplifier, 0.5 to 3.8 pF                 | a 100 MHz limit cycle on the replica                     |
| diode-loaded first stage, 1.35 pF on hg                   | stable; with fb = 0.8 xb the reference leg left saturation and the slow corners half regulated |
| fb = 0.6 xb, reference from rppd                          | slow corners open (hg 30-50 mV); 30-40 mV of offset from the pair's unequal drains; PMOS pair 1.41 V at fast_hot, where rppd raises the target |
| matched loads, 12 % rhigh in the reference                | fast_hot 1.29 V; at fast_cold the high band's code 7 read 1.37-1.40 V on the PMOS pair (drain to gate) |
| replica pass 1/5 of MPRG instead of 1/8                   | high band code 7 at fast_cold: swing 1.15 V, PMOS pair 1.23 V |

- Cause of the last step: in the high band the PMOS pair's worst case is its gate at the
  bottom of its swing, so lowering the supply lowers its gate line with it and gains
  nothing. Only less swing helps there. Where the loop regulates, MPRG is a current
  source of about five times the replica's current, which caps the high band's tail at
  fast_cold near 1.4 mA. At 1.08 V fb stays under vref, hg sits near 0.1 V and both pass
  devices are switches, so the slow corners keep their current.
- Fix: the bias cell's replica regulator. MPRG (400 um) sits under the pair header MPHT
  and MPRGB under diode B's header. The amplifier (MEA1-MEA4, MEO) holds 0.6 of diode B's
  supply at vref, made by 25 uA from diode A's mirror in 22 kohm of rppd and 4 kohm of
  rhigh, whose negative TC lowers the target hot. CHG (1.35 pF on hg) is the loop's one
  slow node. The pass devices sit below the headers, because a header whose source rode
  on the regulated node coupled its ripple into tonb. The buffer's loads hang from a 28
  ohm common-mode resistor (RCM), so that a drain overshooting at cut-off stays under
  avdd. Stress bench on the merged tree (extracted core): NMOS pair 1.163 V and PMOS pair
  1.263 V at fast_cold, 1.108 V and 1.155 V at fast_hot; buffer 1.265 V. The stress rows
  now run at fast_hot too, since the regulator's target and the PMOS pair's gate offset
  are highest there.
- Found in the CI run of the first version (f8c1009): in power-down the feedback divider
  drained the off header MPHDB through MPRGB (8.3 uA at fast_hot against 0.86 uA), and
  MEO's gate floated. A switch (MFBS) now opens the divider and a pull-up (MEPU) holds o1
  at avdd; pdown then read 1.10 uA. The pushing bench's step from 1.08 V to 1.32 V now
  hands the core to the regulator, which at slow_cold settled only 250 ns after the step,
  so the bench runs to 560 ns.
- Waveforms (wakeup at fast_cold and slow_cold, the deck of a93cfcc with hg, xb, fb and
  vref saved): at fast_cold hg slews from vss for about 100 ns after bias_en and settles
  near 150 ns, some 20 ns after core_en, with no ringing; the core's start-up takes that
  up within N_CORE (wake_amplitude 0.045 % there). At slow_cold fb stays 25 mV under vref
  and hg rests at 0.11 V, not at vss, because the diode-loaded first stage has little
  gain; MPRG then sees 0.97 V of gate drive instead of 1.08 V.
- The bias row: widening each driver that rode past a rail moved the excess to the next
  one. tonb's pull-down (MNT3, 4u to 12u) fixed MPT3 (1.3234 V), and then hi rode 2 mV
  over avdd (MNH1, 1.3219 V); the NOR's series PMOS MPH1/MPH2 (1u to 3u) fixed hi, and
  then ton rode 0.9 mV over (MNT1, 1.3209 V); MPT1/MPT2 (4u to 8u) left 1.3207 V. The row
  stays pending with these three attempts (out_of_reach in signoff/cuprix.toml).

## 22. The on switches' gates ride over avdd on the tank's ripple (F4)

- Seen: an on switch had its gate at avdd and its drain and source at vss through the
  bias resistors. The switch's own drop took one terminal about 30 mV under vss each
  cycle (bank switch 1.3468 V, L2 switch 1.3487 V at fast_cold), and the gate drivers'
  outputs rode 23 mV over avdd (core logic 1.3427 V).
- Fix: the on-state drain and source bias comes from vlo, a new tap at avdd/20 in the
  bias divider (RD3 split into RD3 and RD4, vmid and vvg unchanged), decoupled in the core
  by CDL. The bank gate drivers grew to 8u/4u and the L2 switch's to 16u/8u.
- What is left: the terminals no longer dip, but the gates themselves carry the tank's
  common-mode ripple through their own capacitance, and any ripple left on a gate held at
  avdd reads over the rating, which equals avdd. At twice the oscillation frequency that
  capacitance's reactance is close to the driver's resistance, so a wider driver helps
  slowly. Attempts, besides the fix (four of the eight points, on a copy of the extracted
  netlist, not built): bypass capacitors from g0-g2 and gsw to avdd (0.25-1.6 pF) left
  1.3211-1.3230 V, then rxe (core_en's receiver) at 1.3347 V; gate drivers four times
  wider left 1.3228-1.3269 V; bypasses plus 0.5 pF on rxe left 1.3211-1.3230 V. With the
  regulator (note 21) the full bench reads 1.3341 V (L2 switch), 1.3270 V (bank) and
  1.3379 V (core logic, an off bank gate 18 mV under vss) at fast_cold. The rows stay
  pending with these records.
- Cost, in runs before the regulator: at slow_hot the high band's least swing fell from 0.703 V to 0.658 V and its
  buffer from 0.469 V to 0.439 V (the bank switches' gate drive is vlo lower); bandtoggle's
  blocking capacitors now settle into vlo's 0.63 kohm (172 ns instead of 105 ns; ready
  still comes at 228 ns).

## 23. CI time: the sequencer benches at trap, and the stress bench one point a run

- Seen: the CI run of dc178f0 took 2303 s on 8 cores and 12,489 s of CPU. The stress
  bench ran its eight points in one 747 s run that started last, and the bank-unit fault
  re-ran the model bench at all five corners (687 s).
- Trials (one run each, extracted core):

| Change                                                    | Result                                                   |
|-----------------------------------------------------------|----------------------------------------------------------|
| wakeup at typ: trap, reltol 1e-3, 12 ps cap               | 171 s against 354 s; vbuf_v 0.99305 V against 0.99319 V, ready_ns the same |
| startup at slow_hot: trap, 5 ps cap                       | 99 s; swing 0.70333 V against gear's 0.70043 V           |
| clockstop at fast_hot: trap, reltol 1e-3                  | iavdd_ua 0.84559 against 0.845599; ready_fall_ns 0.322 against 0.318 |
| highband at typ: 6 ps and 7 ps caps against 5 ps          | 8 % and 20 % less CPU; fmax 0.12 % and 0.26 % lower       |
| wakeup at typ: 16 ps cap                                  | vbuf_v 0.89612 V against 0.89556 V with 12 ps             |
| startup at slow_hot: 6 ps cap                             | swing 0.62379 V against 0.62391 V with 5 ps               |
| startup: 8 ps cap                                         | 30 % less CPU; swing 0.62578 V at slow_hot, 0.96101 V at typ |
| highband: 60 ns a point in place of 80 ns, five corners   | every point settles; 25 % less CPU; fmax within 0.05 %    |
| lowband: 55 ns a point in place of 70 ns, five corners    | every point settles; figures within 0.1 % (overlap 1.3 %) |

- Fix: wakeup, startup, bandtoggle, clockstop and pushing run trap at reltol 1e-3, and
  highband, wakeup and startup take the coarser caps above (the low band keeps 12 ps,
  because reading low would flatter its bottom, 0.45 % inside its limit at fast_hot); the
  band benches hold each point 60 ns (high) and 55 ns (low). The
  stress bench takes one point a run (stress_point, signoff's `at`), so its runs go side
  by side. The bank-unit fault judges a typ-only copy of the model row
  (model_agreement_typ), since it failed the row at every corner (3.5-4.7 % in the CI run
  of dc178f0).
- The CI runs of the regulator's first versions, f8c1009 and 36bcd9a, took 1392 s and
  1584 s on 8 cores and 9,872 s and 11,219 s of CPU, and that of 1baf28a (7 ps, 16 ps,
  6 ps) 1556 s and 10,928 s. The same decks ran 5-35 % longer from one run to the next on
  this machine, so the shorter points and the 8 ps start-up were taken to keep a margin
  under 10,800 s. The CI run of a079e90 then took 1256 s on 8 cores and 8,648 s of CPU.

## 24. The coils' noise held its last value (G6)

- Seen: the trrandom sources of note 3 refreshed only while their chain of breakpoints
  lived (note 19), so after the first steps that landed on their grid the coils carried a
  constant current, not the thermal noise that cells/coil.spice describes.
- Cause: trrandom draws its next value at a breakpoint that it sets itself. A step that
  lands on that time exactly (an 8 ps cap on a 100 ps grid) ended the chain.
- Fix: each coil reads its own file of Gaussian samples (cells/coil_noise, one file for
  each of XL1P, XL1N, XL2P, XL2N) through an XSPICE filesource, which interpolates them
  linearly and sets no breakpoints. tools/coil_noise.py writes the files from a fixed seed
  (7351 plus the instance's index): 75,001 samples at 20 ps (1.5 us) to three decimals,
  in units of sigma, closed by a nan so that a longer run stops. The current's sigma is
  sqrt(4kT/Rp/(2 ts)) at 300 K and ts = 20 ps, 0.81 uA for L1 and 0.56 uA for L2, and
  linear interpolation keeps its density within 0.5 dB of 4kT/Rp up to 6 GHz. pdown and
  the model bench's block and idle decks set coil_noise=0, which zeroes the current, in
  place of the old start delay (coil_noise_td).
- Test: `measure.require_white` holds a sequence of n samples to the bounds below, with
  z = 4.5, and tests/test_coil_noise.py applies it to each committed file, to the
  samples that an ngspice run through two shorted coils covers (its current follows
  them within 0.1 % of sigma at every time point over 1.4 us at an 8 ps cap), and to
  planted sequences that must fail. The committed files gave the figures below.

| Check                                | Bound (n = 75,001)     | l1p    | l1n    | l2p    | l2n    |
|--------------------------------------|------------------------|--------|--------|--------|--------|
| Autocorrelation, lags 1-20, largest  | z / sqrt(n) = 0.0164   | 0.0072 | 0.0059 | 0.0070 | 0.0072 |
| Ljung-Box Q over lags 1-20           | 45.4 (99.9 %)          | 26.1   | 16.9   | 18.6   | 15.5   |
| Band power, 16 bands, largest offset | z / sqrt(2343) = 0.093 | 0.031  | 0.047  | 0.037  | 0.059  |
| Mean, in sigma                       | z / sqrt(n) = 0.0164   | 0.0045 | 0.0004 | 0.0061 | 0.0038 |
| Longest run of one value             | 3                      | 2      | 2      | 2      | 2      |

  The planted sequences that fail are: trrandom's failure (50 values, then one held), a
  hold over five samples, a one-pole low-pass at a fifth of the sample rate, a 5 % lag-1
  correlation at the files' length, a correlation of 1 % at each of lags 1-20 (which only
  Ljung-Box sees), a spectrum with one band of 16 removed (which the band check
  sees where lag 1 does not) and a slow sine on white noise.
- The noise benches' figures at typ and slow_cold, the committed circuit (a69eb38) or its
  last CI run against the new noise, one run each, are given below.

| Bench and figure                                         | trrandom                                 | Samples                               |
|----------------------------------------------------------|------------------------------------------|---------------------------------------|
| startup swing_v (V)                                      | 0.96101                                  | 0.960903                              |
| startup, time to 90 % of the swing (ns)                  | 76.75                                    | 76.78                                 |
| startup, frequency (GHz)                                 | 4.64918                                  | 4.64919                               |
| startup swing_v, mismatch samples 1, 2, 3, 5 (V)         | 1.00306, 0.94992, 0.956644, 0.925845     | 1.00297, 0.949798, 0.956534, 0.925726 |
| pnoise dbc_hz (dBc/Hz)                                   | -116.12                                  | -116.12                               |
| wakeup vbuf_v (V)                                        | 0.8961 (CI of a079e90)                   | 0.89709                               |
| wakeup ready_ns, amp_err_pct, freq_err_pct               | 418.4, 0.05553, 0.001919 (CI of a079e90) | 418.36, 0.067295, 0.0027568           |
| wakeup vbuf_v at slow_cold (V)                           | 0.8527 (CI of a079e90)                   | 0.85306                               |
| pushing mhz_per_v, typ (MHz/V)                           | 124.0 (CI of a079e90)                    | 123.15                                |
| bandtoggle drop_ns, amp_err_pct, freq_err_pct, slow_cold | 53.42, 0.1777, 0.01004 (CI of a079e90)   | 53.415, 0.2986, 0.012646              |

  The errors at ready and the pushing are differences of two readings, so the small
  shifts (0.1 % or less) that a different start gives each reading show in them. startup
  at typ took 102.8 s of CPU against 103.1 s with trrandom (note 26), so the breakpoints
  of the old chain cost no measurable time.

## 25. The high band's wake-up was shown on no transistors (G4)

- Seen: with N_BAND at 7 cycles a wake-up in the high band asserts ready 275-300 ns
  after en, but only the model's seqtest ran that case. The wakeup bench runs the low
  band, and bandtoggle justifies N_BAND for a band change while running.
- Cause of the first attempt's trap: wakeup.sp sets `.param band=0`, and a row's `at`
  comes first in the deck's header, so in ngspice, where the last .param wins, `at =
  {band = 1}` would have run the low band again.
- Fix: the wakeup circuit and sources are in benches/wakeup.spice, which sets no band,
  code or tune. wakeup.sp (band 0, 16 ps cap) and wakeup_high.sp (band 1, 8 ps cap, as in
  bandtoggle) set their own and include it. The run's deck holds `.param band=1 code=0
  tune=0.6` as its only band parameter, and the run reads 4.69 GHz. The project rows
  wake_high_ready, wake_high_amplitude and wake_high_frequency hold the same figures as
  the specification's wake rows (errors at ready against the means over 600-700 ns) at
  slow_cold.

The run at slow_cold gave the figures below.

| Figure                          | Value  | Limit       |
|---------------------------------|--------|-------------|
| ready_ns                        | 293.41 | at most 500 |
| amp_err_pct                     | 3.9833 | at most 10  |
| freq_err_pct                    | 0.0573 | at most 0.5 |
| vbuf_v (V)                      | 0.5902 |             |
| Frequency over 600-700 ns (GHz) | 4.6917 |             |

- A 12 ps cap took 241 s of CPU against 353 s, but read amp_err_pct 4.029, freq_err_pct
  0.0652 and 4.6698 GHz, so the bench keeps 8 ps. Means over 500-600 ns instead of
  600-700 ns read 3.968 % and 0.0568 %; the specification fixes the window, so the run
  keeps its 700 ns.

## 26. CI's CPU: per-bench figures and the savings found (G5)

- Seen: CI spends about 9,000-9,900 s of CPU against 10,800 s, and a later quadrature
  macro needs 2,000-3,000 s more. PSP's device evaluation sets the cost of a step, so only
  fewer steps save time, and the KLU solver gives nothing (note 16).
- Taken: pdown runs trap at reltol 1e-3, as the other sequencer benches do, and the stress
  bench's high-band points run at a 5 ps cap instead of 4 ps.
- Tried and not taken: a 40 ps cap in clockstop saved 2 % and moved ready_fall_ns from
  0.349 to 0.359 ns at typ; a 12 ps cap in wakeup_high (note 25). The startup swing still
  grows by 0.2 % from 200-250 ns to 250-300 ns after release, and the wake rows' window
  (600-700 ns) is the specification's, so neither run can be shortened.
- Not run here: the model bench (its decks run four at a time) and the band benches.

CPU time (user plus system) of `signoff sim signoff/cuprix.toml BENCH --corner CORNER
--samples 0` under /usr/bin/time, one invocation at a time with at most one other beside
it, is given below. A corner's runs include the `at` values that its rows name. The machine was shared with
other jobs, and on it the same deck's CPU varies by several percent from run to run.

| Bench       | Corner and runs       | CPU before (s) | CPU after (s) | What changed                                 |
|-------------|-----------------------|----------------|---------------|----------------------------------------------|
| startup     | typ, 1                | 103.1          | 102.8         | coil noise from sample files (note 24)       |
| pnoise      | typ, 1                | 56.8           | 55.7          | coil noise from sample files (note 24)       |
| pdown       | typ, 3                | 158.3          | 104.9         | trap at reltol 1e-3 in place of gear at 1e-4 |
| pdown       | fast_hot, 3           | 194.6          | 110.9         | trap at reltol 1e-3 in place of gear at 1e-4 |
| stress      | typ, point 4          | 108.5          | 91.0          | 5 ps cap in the high band in place of 4 ps   |
| stress      | fast_cold, points 4-7 | 444.4          | 359.1         | 5 ps cap in the high band in place of 4 ps   |
| stress      | fast_hot, points 4-7  | 418.9          | 351.6         | 5 ps cap in the high band in place of 4 ps   |
| clockstop   | typ, 1                | 148.2          | 145.6         | 40 ps cap in place of 20 ps (not taken)      |
| wakeup      | typ, 3                | 615.1          |               | none                                         |
| wakeup      | slow_cold, 3          | 579.0          |               | none                                         |
| pushing     | typ, 1                | 157.8          |               | none                                         |
| bandtoggle  | slow_cold, 1          | 403.5          |               | none                                         |
| wakeup_high | slow_cold, 1          |                | 353.4         | new bench (note 25)                          |

In CI pdown runs four times at fast_hot (its three rows and the divider fault) and the
stress bench eight high-band points, so the two changes save about 110 s and 150 s, while
wakeup_high adds about 350 s.

The figures before and after each change taken are given below.

| Bench and run                                             | Before                       | After                        |
|-----------------------------------------------------------|------------------------------|------------------------------|
| pdown iavdd_ua, fast_hot                                  | 1.1045                       | 1.1043                       |
| pdown iavdd_ua, fast_hot, dvdd 1.08 V                     | 1.2411                       | 1.2411                       |
| pdown iavdd_ua, fast_hot, avdd 1.08 V                     | 0.9258                       | 0.92536                      |
| pdown iavdd_ua, typ (three runs)                          | 0.029653, 0.030965, 0.020362 | 0.029454, 0.031223, 0.023137 |
| stress bank_switch_v, fast_cold, point 5 (largest change) | 0.96176                      | 0.96134                      |
| stress varactor_v, fast_hot, point 4 (largest change)     | 0.57322                      | 0.57355                      |
| stress varactor_v, typ, point 4 (largest change)          | 0.56515                      | 0.56551                      |

  At typ each power-down state draws only 20-30 nA from avdd, and the states' currents
  moved by 0.4-2.8 nA between the two integrations. At fast_hot, the rows' corner, they
  agree within 0.05 %. Of the stress figures near the rating (l2_switch_v, bank_switch_v,
  bias_v, core_logic_v) none moved by more than 0.2 mV.

## 27. The regulator's target followed the resistors' corner (G8)

- Seen: the regulator's reference was 25 uA from diode A's mirror in 22 kohm of rppd and
  4 kohm of rhigh. The bench's I_REF is fixed, so vref followed the resistors' absolute
  value. With ff transistors and wcs passives at 1.32 V and -40 C (the crossing
  ff_wcs_cold) vref read 0.804 V against 0.648 V with bcs passives, and the target
  vref/0.6 lay above avdd. hg rested at 0.16 V, the loop was open, and the pairs carried
  the low band's whole 1.40 V swing (NMOS pair 1.40 V, PMOS pair 1.53 V). The stress rows
  run with bcs passives only, where the target is lowest, so they did not see it.
- The loopgain bench (note 28) on the old cell at 1.32 V found the loop open at ff with wcs
  passives at -40, 27 and 105 C, and in the high band at tt with wcs passives at -40 C.
  Those runs used a scratch configuration that adds the missing pairs of process and
  passives as corners, with `--at vdd=1.32 --at dvdd=1.32 --at temp=-40,27,105`.
- Fix: vref is the Vsg of a PMOS diode (MPVR, 10u/2u, bulk at its source) at the same
  25 uA, so it follows the transistors and not the resistors. It is lowest at ff, where the
  stress is highest, and moves at most 14 mV from -40 to 105 C. The divider ratio goes from
  0.6 to 0.62 (RFB1 38 kohm, RFB2 62 kohm), which keeps xb near 1.1 V at the fast corners.
  A ratio of two rppd resistors does not move with their corner.

The regulator at avdd 1.32 V over every combination of process and passives is given
below at -40 and 105 C, before and after the fix (the 27 C runs lie between them). vref and xb are the low band's, hg is the lower
of the two bands' and the phase margin the worse band's.

| Process | Passives | Temp (C) | vref before (V) | hg before (V) | vref (V) | xb (V) | hg (V) | Phase margin (deg) |
|---------|----------|---------:|----------------:|--------------:|---------:|-------:|-------:|-------------------:|
| ss      | bcs      |      -40 |           0.607 |         0.687 |    0.734 |  1.200 |  0.662 |               67.8 |
| ss      | bcs      |      105 |           0.597 |         0.769 |    0.748 |  1.228 |  0.717 |               79.8 |
| ss      | wcs      |      -40 |           0.755 |         0.589 |    0.734 |  1.201 |  0.662 |               68.1 |
| ss      | wcs      |      105 |           0.740 |         0.682 |    0.748 |  1.229 |  0.718 |               80.8 |
| tt      | bcs      |      -40 |           0.625 |         0.752 |    0.695 |  1.140 |  0.743 |               62.5 |
| tt      | bcs      |      105 |           0.614 |         0.840 |    0.705 |  1.164 |  0.824 |               70.3 |
| tt      | typical  |       27 |           0.694 |         0.769 |    0.705 |  1.161 |  0.774 |               67.0 |
| tt      | wcs      |      -40 |           0.778 |   0.399, open |    0.695 |  1.141 |  0.744 |               62.3 |
| tt      | wcs      |      105 |           0.761 |         0.635 |    0.705 |  1.165 |  0.824 |               71.2 |
| ff      | bcs      |      -40 |           0.648 |         0.813 |    0.653 |  1.078 |  0.816 |               60.4 |
| ff      | bcs      |      105 |           0.634 |         0.906 |    0.659 |  1.098 |  0.906 |               66.9 |
| ff      | wcs      |      -40 |           0.804 |   0.159, open |    0.653 |  1.078 |  0.816 |               59.7 |
| ff      | wcs      |       27 |           0.792 |   0.319, open |    0.662 |  1.097 |  0.852 |               63.6 |
| ff      | wcs      |      105 |           0.784 |   0.530, open |    0.659 |  1.099 |  0.906 |               67.3 |

- At 1.08 V the loop stays open at the slow corners, as intended: hg 0.076 V at slow_cold
  (0.112 V before) and 0.136 V at ss_bcs_hot, so the pass devices are switches. At
  fast_hot_low (ff, 1.08 V, 105 C) it still regulates, with xb at 1.053 V in the low band.
- Stress bench (`signoff sim ... stress --corner CORNER --samples 0 -j 1`, extracted core):
  the pairs are back inside the rating at the crossings. The rows still pending (L2 and
  bank switches, bias cell, core logic) read within about 2 mV of their figures in
  signoff/pending, at the crossings too.

The stress figures of the pairs and the buffer, largest over the eight points, are given
below in volts.

| Corner      | NMOS pair | PMOS pair | Buffer | Varactors | Pairs before                    |
|-------------|----------:|----------:|-------:|----------:|---------------------------------|
| fast_cold   |     1.139 |     1.265 |  1.265 |     1.148 | 1.160 and 1.263 (CI of a079e90) |
| fast_hot    |     1.107 |     1.155 |  1.269 |     1.139 | 1.108 and 1.155 (note 21)       |
| ff_wcs_cold |     1.140 |     1.272 |  1.258 |     1.169 | 1.40 and 1.53 (design review)   |
| ff_wcs_hot  |     1.108 |     1.160 |  1.259 |     1.157 | not run                         |

- Cost: the fast corners' xb moved by -27 mV (fast_cold) and +5 mV (fast_hot), and typ's
  by +14 mV (1.141 V at 1.2 V), which lowers typ's low band by about 0.2-0.3 %. The slow
  corners are open at 1.08 V and do not move. The band benches at three corners against
  the CI run of a079e90 are given below (GHz and V).

| Figure                   | typ before | typ    | slow_cold before | slow_cold | fast_hot before | fast_hot |
|--------------------------|-----------:|-------:|-----------------:|----------:|----------------:|---------:|
| Low band fmin            |     2.0452 | 2.0412 |           1.9905 |    1.9904 |          2.1004 |   2.1005 |
| Low band fmax            |     2.6281 | 2.6196 |           2.6014 |    2.6012 |          2.6529 |   2.6529 |
| High band fmin           |      4.655 |  4.656 |            4.523 |     4.524 |           4.793 |    4.794 |
| High band fmax           |      6.254 |  6.255 |            6.264 |     6.264 |           6.240 |    6.240 |
| Low band swing, least    |     0.9688 | 1.0146 |            1.075 |    1.0755 |          0.8486 |   0.8512 |
| High band swing, least   |     0.9608 | 0.9838 |           0.7513 |    0.7529 |          0.8967 |   0.9004 |
| Low band buffer, least   |     0.8948 | 0.9066 |           0.8358 |    0.8359 |          0.8189 |   0.8210 |
| High band buffer, least  |     0.7309 | 0.7358 |           0.5793 |    0.5804 |          0.7148 |   0.7175 |
| Wake-up buffer (main)    |     0.8961 | 0.9102 |           0.8527 |    0.8528 |          0.8211 |   0.8231 |
| Start-up swing           |     0.9610 | 0.9839 |           0.7551 |    0.7568 |          0.8971 |   0.9009 |

## 28. The regulator's loop gain (G1)

- The regulator is a feedback amplifier, and nothing showed its stability. The loopgain
  bench cuts the loop at MEA1's gate. tools/loop_break.py writes a copy of the bias
  cell's netlist (bias_loopgain, `make netlists`) in which the divider's tap is fb_drive,
  so the copy differs from the simulated cell in that one net. A 1 MH inductor from
  fb_drive to fb closes the loop at DC, 10 F from the AC source drives fb, and the loop
  gain is -v(fb_drive)/v(fb) from 1 Hz to 10 GHz at 40 points a decade, in both bands
  (code 0, tune 0.6 V, core enabled). The post script gives the worse band's phase margin
  and prints each band's hg, xb, fb and vref.
- A band whose loop gain is under 0 dB at 1 Hz (the loop is open), that has no 0 dB
  crossing inside the sweep, or whose record does not run from 1 Hz to 10 GHz gives no
  figure, and the post exits non-zero. The operating point file is written afresh in each
  run. tests/test_loopgain.py holds these cases and two- and three-pole loops with
  analytic margins.
- At 1.08 V the slow corners' loop is open (-42 to -32 dB at 1 Hz), so the locked row
  regulator_stability stands at typ and the fast corners, and the project row
  regulator_stability_slow holds slow_cold and slow_hot at `at = {vdd = 1.32}`. The run's
  header deck then reads `.param vdd=1.32`, which feeds avdd and the bench's I_REF
  mirror, while dvdd keeps the corner's 1.08 V.
- No change of compensation was needed. The least phase margin is 59.7 deg (ff_wcs_cold,
  low band), with CHG (1.35 pF on hg) as the dominant pole.
- CPU: 5.6 s for one run at typ (two operating points and two AC sweeps), so the five
  runs of the two rows add about 30 s to CI.
- The first CI run after the coils' noise moved to filesources (06914e7) gave no figure:
  ngspice aborted (malloc_consolidate) on the `reset` after `alterparam band = 1`. Band 1
  is now set by altering the band pin's PWL source, with no reset, and the run at typ reads
  85.49 and 92.22 deg as before.

The loop at each corner, from `signoff sim CONFIG loopgain --corner CORNER --samples 0 -j 1`
(CONFIG signoff/cuprix.toml, or benches/crossings.toml for the crossings), is given below.

| Corner        | avdd (V) | Band | hg (V) | xb (V) | DC gain (dB) | Crossover (MHz) | Phase margin (deg) | Gain margin (dB) |
|---------------|---------:|-----:|-------:|-------:|-------------:|----------------:|-------------------:|-----------------:|
| typ           |     1.20 |    0 |  0.718 |  1.141 |         31.4 |            10.9 |               85.5 |             32.1 |
| typ           |     1.20 |    1 |  0.594 |  1.137 |         22.5 |             4.3 |               92.2 |             41.8 |
| fast_cold     |     1.32 |    0 |  0.888 |  1.078 |         50.5 |            60.4 |               60.4 |             15.1 |
| fast_cold     |     1.32 |    1 |  0.816 |  1.075 |         48.9 |            60.4 |               62.4 |             16.8 |
| fast_hot      |     1.32 |    0 |  1.000 |  1.098 |         43.5 |            36.6 |               66.9 |             18.4 |
| fast_hot      |     1.32 |    1 |  0.906 |  1.092 |         44.1 |            37.1 |               69.7 |             20.0 |
| slow_cold     |     1.32 |    0 |  0.743 |  1.201 |         48.5 |            44.3 |               68.1 |             17.8 |
| slow_cold     |     1.32 |    1 |  0.662 |  1.199 |         41.1 |            27.1 |               78.1 |             24.7 |
| slow_hot      |     1.32 |    0 |  0.835 |  1.229 |         37.1 |            15.4 |               80.8 |             27.2 |
| slow_hot      |     1.32 |    1 |  0.718 |  1.225 |         29.7 |             7.1 |               87.9 |             36.2 |
| ff_wcs_cold   |     1.32 |    0 |  0.889 |  1.078 |         50.6 |            57.8 |               59.7 |             14.6 |
| ff_wcs_cold   |     1.32 |    1 |  0.816 |  1.076 |         48.9 |            56.9 |               62.1 |             16.6 |
| ff_wcs_hot    |     1.32 |    0 |  1.001 |  1.099 |         43.6 |            34.7 |               67.3 |             18.0 |
| ff_wcs_hot    |     1.32 |    1 |  0.906 |  1.093 |         44.1 |            34.8 |               69.8 |             19.8 |
| ss_bcs_hot    |     1.32 |    0 |  0.834 |  1.228 |         37.2 |            17.2 |               79.8 |             27.1 |
| ss_bcs_hot    |     1.32 |    1 |  0.717 |  1.224 |         29.8 |             8.2 |               87.4 |             35.8 |
| fast_hot_low  |     1.08 |    0 |  0.665 |  1.053 |         13.2 |             1.8 |              101.7 |             47.9 |
| fast_hot_low  |     1.08 |    1 |  0.477 |  1.043 |          5.4 |             0.8 |              121.9 |             54.6 |
| slow_cold     |     1.08 |    0 |  0.076 |  1.072 |        -41.8 |            none |          no figure |                  |
| slow_cold     |     1.08 |    1 |  0.059 |  1.054 |        -34.4 |            none |          no figure |                  |
| ss_bcs_hot    |     1.08 |    0 |  0.136 |  1.070 |        -39.9 |            none |          no figure |                  |
| ss_bcs_hot    |     1.08 |    1 |  0.115 |  1.050 |        -32.0 |            none |          no figure |                  |

## 29. The band edges at a known numerical error, and a wider low band (G2)

- Seen: the band benches read the low band's bottom 0.18 % low at their 12 ps cap (the
  review's 2.1002 GHz against 2.1040 GHz at 1 ps and reltol 1e-5), which flattered
  lowband_fmin and left it 0.28 % of margin at fast_hot. Re-centring alone could not help,
  because the ratio was short. The crossings asked for 1.2008 (2.5083 over 2.0889 GHz)
  where ss with bcs passives gave 2.1062 GHz at the bottom.
- Fix, numerical error: each band bench holds a step near 2-3 ps over the last 25 ns of
  the two points that set fmin and fmax (an isolated 40 or 70 GHz source, see the decks).
  A first cut put the window 23 ns late, because numparam misread a sum inside a B-line
  brace, so the window's edges are now whole params. tools/converged.py runs the same deck
  held at each edge point from rest at 1 ps and reltol 1e-5. Holding the point avoids the
  code and tune edges, on which the 16-point run's step collapsed at reltol 1e-5 and 3e-5
  (at 355 ns with 100 ps edges, at 520 ns with 1 ns edges).
- With the edge points refined, the other points' step could rise (16 ps low, 10 ps high),
  which left the edges unchanged in their fourth digit at fast_hot and moved the overlap
  0.4 % (low) and 1.0 % (high).

The edge points at fast_hot, bench against reference (the circuit of this note, 12 and 7 ps
caps; the 16 and 10 ps runs read the same edge figures), are given below.

| Band | Point | Bench (GHz) | Reference (GHz) | Error |
|------|-------|------------:|----------------:|------:|
| low  | code 7, 0.2 V (fmax) | 2.6394 | 2.6404 | -0.038 % |
| low  | code 0, 1.0 V (fmin) | 2.0215 | 2.0217 | -0.010 % |
| high | code 7, 0.2 V (fmax) | 6.2118 | 6.2155 | -0.060 % |
| high | code 0, 1.0 V (fmin) | 4.6062 | 4.6071 | -0.020 % |

  Every edge reads low. That is conservative for fmax, and for fmin it flatters the row by
  at most 0.020 %, inside the 0.05 % that the review allows.
- Fix, ratio: the bank's unit went from 7.3 to 8.0 um (80 to 97 fF). Trial runs at fast_hot
  on the regulator's circuit gave fmin 2.1039, 2.0683 and 2.0215 GHz and fmax 2.6590,
  2.6502 and 2.6394 GHz for 7.3, 7.6 and 8.0 um, so the ratio fmax(slow_hot) over
  fmin(fast_hot) rose from 1.234 to 1.276 against the 1.225 that 2 % margins at both ends
  need. With 8.0 um the two edges were already balanced (4.2 % at the bottom, 3.8 % at the
  top in CI), so L2 stays at 3.76 nH. The overlap at slow_hot fell from 44.5 to 27.8 MHz.
  The high band's least swing fell from 0.62 to 0.53 V and its buffer from 0.41 to 0.36 V
  at slow_hot, both still met.
- Room for the quadrature coupler: the low band's tank is about 0.38 pF differential at
  its top and 0.66 pF at its bottom (typ, from 9.7 nH). A fixed differential load C_q
  narrows the ratio to sqrt((0.66 + C_q)/(0.38 + C_q)), so 50 fF costs about 2.3 % and
  30 fF about 1.4 %. The 4.1 % spare at the corners therefore leaves room for the
  coupler's 30-50 fF, with 1.8-2.7 % to spare, once the quadrature macro re-closes its
  coils.

## 30. CI's time and CPU after the repair (G5): over budget

- Seen: the clean-clone CI run of d0ea99c passed (SIGNOFF OPEN, only the four stress rows
  recorded as out of reach) but took 1913 s on 8 cores and 12,673 s of CPU, against 1800 s
  and 10,800 s. The run of 06914e7 took 1772 s and 11,940 s. The CI of a079e90 took 1256 s
  and 8,648 s.
- Against the review's figures for the CI of a079e90, highband fell by about 500 s, while
  the model bench (+500 s), stress (+390 s), pushing's local segments (+440 s), wakeup
  (+220 s) and the new wakeup_high (390 s) rose. The cause of the model and stress growth
  was not found in this session. The saving stays open, and the quadrature macro cannot
  land before it is closed.

The wall-clock time of each bench's runs, summed over its runs (from the run folders'
file times, 8 runs at once), in the two CI runs is given below.

| Bench       | Runs | 06914e7 (s) | d0ea99c (s) |
|-------------|-----:|------------:|------------:|
| highband    |    5 |        2298 |        2189 |
| model       |    5 |        1571 |        1517 |
| stress      |   16 |        1056 |        1444 |
| startup     |   13 |        1442 |        1345 |
| wakeup      |    7 |        1244 |        1345 |
| lowband     |    5 |        1357 |        1302 |
| pushing     |    5 |         878 |        1137 |
| bandtoggle  |    1 |         326 |         446 |
| wakeup_high |    1 |         292 |         388 |
| pnoise      |    5 |         362 |         343 |
| clockstop   |    1 |         153 |         217 |
| flow        |    1 |         206 |         178 |
| pdown       |    3 |          99 |         119 |
| seqtest     |    1 |         106 |         108 |
| loopgain    |    5 |           5 |          15 |

## 31. CI's CPU brought back under budget (G5)

- Seen: the CI of d0ea99c took 12,673 s of CPU (note 30). ngspice's time goes to the
  PSP devices: a profile of a lowband run (perf, typ) gave 51 % to psp103.osdi's eval
  and 18 % to libm under it, and the run takes 3.5 Newton iterations a time point at
  its 16 ps cap. A wider cap does not pay: at 24 ps and 32 ps the lowband run took 258 s
  and 264 s against 270 s (its points fell from 83,000 to 57,000 and 53,000, but each took
  more iterations). abstol 1e-10 with vntol 1e-5 moved power_mw 0.28 % and took no less.
  CPU is therefore spent by simulated time, and only less of it saves.
- Fix, each against the CI of d0ea99c:
  - stress: one run a band (stress_band 0 or 1) walks that band's four extremes, 150 ns
    from the operating point and 60 ns each after, and reads the last 30 ns of each;
    the drift check (10 mV between the window's halves) holds every point. Four runs
    took 907 s of CPU against 1444 s for the sixteen (785 s in the CI of 922d776). At the
    slow_cold crossing the varactors still moved 12.5 mV 60 ns after the high band's
    second tune step, so a tune step now holds 100 ns (390 ns a run in place of 330 ns);
    there the largest drift is then 9.5 mV (core_logic), and at fast_cold every figure
    stayed within 1.8 mV. Every row's figure is the same to
    0.1 mV, except varactor (1.1431 V against 1.1477 V at fast_cold; its limit is
    1.32 V) and the low band's l2_switch (+9.9 mV, below its high-band figure).
  - startup: the swing is read 150-200 ns after the release in a 215 ns run, in place of
    250-300 ns in 315 ns (84.8 s against 135.9 s of CPU at typ, run alone). slow_hot
    reaches 90 % of its swing 154 ns after the release, so it reads 0.4782 V against
    0.5347 V: the row holds a swing within 200 ns, a stricter statement.
  - pushing: each supply level is a transient from its own operating point, 120 ns
    long (note 32), in place of steps in one run of 710-860 ns: 509 s of CPU for the five
    corners against 1137 s. Against 150 ns levels every frequency read within 0.012 %
    (typ, slow_cold, fast_hot).
  - lowband and highband: the sixteen points run in an order that moves the tune twice
    (codes 4 5 7 6 at 0.2 V, 6 7 5 4 and 0 1 3 2 at 1.0 V, 2 3 1 0 at 0.2 V), because a
    tune step settles slowest. With every later point held 40 ns, the tune steps still
    moved the frequency up to 0.11 % between the last two windows at the five corners,
    and a step of bit 0 or 1 at most 0.024 %. A point now holds 40 ns after a step of bit
    0 or 1, 60 ns after a tune step, and after bit 2's 60 ns in the low band and 120 ns in
    the high band, whose code 0 point at 1.0 V regrew its swing 1.8 % between the last
    windows 60 ns after it at slow_hot. The runs are 960 ns and 920 ns long against 1125
    ns and 1100 ns. At the five corners every edge moved by 0.055 % or less, all of it in
    fmax, downward (the unflattering side of a lower bound); the fmin points moved by at
    most 0.02 %. Against note 29's converged runs at fast_hot the edge errors are then
    -0.055 % and -0.012 % in the low band and -0.090 % and -0.020 % in the high band.
- Result: the clean-clone CI of 922d776 passed (SIGNOFF OPEN, the same four stress rows
  out of reach; core.toml PASS) but took 1972 s on 8 cores and 12,421 s of CPU, still over
  1800 s and 10,800 s. The benches that did not change took 6-22 % more than in the CI of
  d0ea99c (wakeup +17 %, model +20 %, pnoise +14 %, clockstop +20 %, the flow +22 %), so
  this run met a slower machine, and the savings (stress -46 %, pushing -46 %, startup
  -19 %) were partly eaten by it. lowband wrote 12 % fewer time points (72,600 against
  82,900) and still took 19 % more; highband wrote 14 % fewer and took 4 % more. Why
  lowband's time a point rose beyond the machine's share was not found.
- The clean-clone CI of 6a53d14 (stress tune steps at 100 ns, the final decks) passed the
  same way but took 2199 s and 14,651 s of CPU. Its first minutes overlapped the end of
  `make crossings`, and every bench took more than in the CI of 922d776, the unchanged
  ones too (model 2,697 s against 2,166 s, pnoise 499 s against 390 s, startup 1,531 s
  against 1,083 s for the same deck), so the machine's speed moved again by about 20 %.
- Eight copies of the startup deck run at once took 70-90 s of CPU each, against 68.5 s
  for one alone: CI's own eight runs at once cost about 20 % of its CPU, and the rest of
  the spread between runs comes from the machine.
- Open (G5): CI is over both budgets in this run. The savings still to take are in the
  model bench (2,166 s of CPU over the five corners, plus 440 s for the bank fault's typ
  copy), the band benches' fine edge windows (by their step, about a quarter of each run's
  time points) and the wake-up benches (1,980 s); none of them was tried in this session.

The wall-clock time of each bench's runs, summed over its runs (from the run folders'
file times, 8 runs at once; for the model bench the CPU that it prints), in the CI runs
of d0ea99c and 922d776 is given below.

| Bench       | Runs (d0ea99c, 922d776) | d0ea99c (s) | 922d776 (s) |
|-------------|------------------------:|------------:|------------:|
| highband    |                    5, 5 |        2189 |        2283 |
| model       |                    5, 5 |        1810 |        2166 |
| wakeup      |                    7, 7 |        1345 |        1568 |
| lowband     |                    5, 5 |        1302 |        1548 |
| startup     |                  13, 13 |        1345 |        1083 |
| stress      |                   16, 4 |        1444 |         785 |
| pushing     |                    5, 5 |        1137 |         610 |
| bandtoggle  |                    1, 1 |         446 |         477 |
| wakeup_high |                    1, 1 |         388 |         412 |
| pnoise      |                    5, 5 |         343 |         390 |
| clockstop   |                    1, 1 |         217 |         260 |
| flow        |                    1, 1 |         178 |         217 |
| pdown       |                    3, 3 |         119 |         143 |
| seqtest     |                    1, 1 |         108 |         122 |
| loopgain    |                    5, 5 |          15 |          18 |

## 32. Pushing read a drift after each supply step, and its knee at typ (G7)

- Seen: the pushing bench stepped avdd within one run (1.08 V, then 1.32 V at
  250 ns, then the local levels for 150 ns each). At typ it gave 312 MHz/V between 1.17 V
  and 1.23 V. A 1.9 us run of the same deck at typ (held 650 ns at 1.32 V and 500 ns at
  1.17 V) showed the frequency still moving after each step: at 1.32 V it rose from
  2.43464 GHz 100 ns after the step to 2.44052 GHz 650 ns after it, and at 1.17 V it fell
  from 2.41512 GHz to 2.41109 GHz between 100 ns and 500 ns after the step down. Each
  10 ns window moved less than the 0.05 % settling check, so the bench passed while it
  read a transient. From its own operating point the frequency moves 0.015 % from 100 to
  250 ns (1.08 V). The r3_cmc resistors carry a thermal node (dt) in the kit's model, and
  a drift over microseconds fits self-heating, but no run isolated it.
- Fix: each level is its own transient from its operating point (benches/pushing.sp).
- The steep slope at typ is the circuit's. Levels run from their own operating points at
  typ (a diagnostic deck of the new bench with hg, xb and the core's itail saved) gave:

| avdd (V) | f (GHz) | tank swing (V) | hg (V) | xb (V) | itail (V) | avdd current (mA) |
|---------:|--------:|---------------:|-------:|-------:|----------:|------------------:|
| 1.14     | 2.40660 | 1.162          | 0.499  | 1.126  | 1.115     | 3.07              |
| 1.17     | 2.40971 | 1.135          | 0.655  | 1.136  | 1.098     | 3.03              |
| 1.20     | 2.42089 | 1.063          | 0.718  | 1.142  | 1.057     | 2.90              |
| 1.23     | 2.43014 | 1.016          | 0.760  | 1.146  | 1.032     | 2.82              |

  Between 1.14 V and 1.17 V the core's header is a switch (itail 25-72 mV under avdd)
  and the swing follows the supply. Between 1.17 V and 1.23 V the regulator takes over
  (hg rises by 0.1 V) and the header becomes a current source: itail falls to 0.2 V
  under avdd, the swing falls by 0.12 V, and the varactors' amplitude dependence raises
  the frequency by 20 MHz, 340 MHz/V. At the slow corners the levels 1.08-1.14 V lie in
  the switch region and at the fast corners 1.26-1.32 V in the current-source region.
  The knee sits at the typical supply; the stretch row is not met in either region, and
  moving the knee out of the range (a header that is a current source at 1.08 V) is left
  to a later revision.

## 33. CI's CPU (G5): the specification's start-up window, and each bench's step

- Seen: the CI of 6a53d14 took 14,651 s of CPU. The start-up bench read its swing
  150-200 ns after the release (note 31), while the locked row defines it over 250-300 ns,
  so the bench printed another figure under the row's name. The model bench's transistor
  runs (gear with 8 ps and 4 ps caps) read the tank 0.3-0.7 % slow: at typ, against the
  same runs at trap with 3 ps and 1.5 ps caps, code 0 at 0.2 V read 2.0470 GHz against
  2.0539 GHz and 4.6761 GHz against 4.6965 GHz, and code 7 at 0.2 V in the high band
  6.1743 GHz against 6.2174 GHz. The model reads low as well, so model_agreement was
  flattered: 0.71 % against 1.03 % at typ.
- Measured before each change: ngspice's time a Newton iteration is the same in every
  bench here (about 1.7 ms with eight runs at once, 85 % of it in loading the devices),
  so a bench's CPU follows its Newton iterations. Device bypass (option bypass=1) gave
  the same iterations and time. The machine's speed varies: one startup run alone took
  19.9, 22.9, 29.6 and 19.9 s of CPU in turn, and 31-37 s each with eight at once.
- Changes, each measured at one corner against the deck it replaces:
  - startup: the swing is read over 250-300 ns after the release, as the lock defines it,
    in a 315 ns run at a 16 ps cap (trap). At typ it took 66,753 Newton iterations against
    76,945 for the 215 ns run at 8 ps; against 8 ps over the same window the swing reads
    0.10 % lower at typ (0.93830 against 0.93923 V) and 0.02 % lower at slow_hot (0.53459
    against 0.53470 V).
  - model: the transistor runs are trapezoidal at the band benches' caps (16 ps, 10 ps),
    with a fine step over each point's window (an isolated 40 GHz or 70 GHz sine on a
    capacitor, enveloped by a PWL source), and the window is 5 ns. At typ every compared
    frequency then reads within 0.02 % of the 3 ps and 1.5 ps runs (4.6959 against 4.6965
    GHz, 2.0537 against 2.0539 GHz), and freq_err_pct is 1.008 % against 0.71 % before.
    This is an accuracy fix at about the same cost: the high band's run took 184,031
    iterations against 186,889, the low band's 105,625 against 95,816.
  - highband: the first point runs 150 ns in place of 200 ns; at slow_hot its swing
    moved 0.12 % and its frequency 0.002 % between its last two windows (fast_hot: 0.007 %
    and 0.0005 %).
  - lowband and highband: only the point that sets fmin keeps its fine window, now 21 ns
    (the two 10 ns windows and 1 ns before them). fmax is read at the step cap, low, the
    side that does not flatter a lower bound: at slow_hot 2.5663 GHz against 2.5775 GHz
    with the window (-0.43 %) and 6.1421 GHz against 6.2043 GHz (-1.00 %). fmin, overlap,
    swing, buffer and power read the same to four digits (slow_hot: 1.90905 GHz, 4.31765
    GHz). G2's rule, refine where the bench flatters, is kept: fmin's window stays. In the
    CI of 1e2249b against that of 6a53d14, fmax read 0.39-0.50 % lower in the low band and
    0.98-1.12 % lower in the high band at the five corners, and fmin the same to 0.001 GHz.
  - pnoise: trapezoidal at a 12 ps cap, read over 100-120 ns of a 120 ns run, in place of
    gear at 8 ps over 130-150 ns: -116.51 against -116.50 dBc/Hz at typ.
  - pushing: 90 ns a level in place of 120 ns; every level passes the post's settling
    check at typ, slow_cold and fast_hot, and the slope reads 134.0 against 135.3 MHz/V
    at typ (149.2 against 150.3 MHz/V at fast_hot in the CI of 6a53d14).
  - wakeup_high and bandtoggle: a 12 ps cap in place of 8 ps (18 points a period at
    4.4 GHz); at slow_cold ready_ns, drop_ns and the errors at ready moved by at most
    0.04 points of a percent (wakeup_high 293.41 ns, 5.796 % and 0.038 %; bandtoggle
    53.42 ns, 0.305 % and 0.028 %).
  - tools/merge_fingers.py drops a device whose four terminals are one net (two dummies in
    the core, 8 fingers): it carries no current and no charge, and every PSP instance
    costs the same a step.
- Tried and not taken:
  - every bit-0 or bit-1 step held 30 ns in place of 40 ns (both band benches at the five
    corners): lowband at typ then left point 2 (code 7 at 0.2 V) unsettled, its swing
    moving 1.06 % between the last two windows.
  - the high band's bit-2 step moved to the 0.2 V half (the order 4 5 7 6 at 1.0 V first)
    with a 60 ns hold: at slow_hot code 0 at 0.2 V still regrew its swing 1.34 %.
  - wakeup at a 20 ps cap: 10.5 % fewer iterations, but vbuf_v 0.14 % higher (0.90898
    against 0.90775 V at typ), the side that flatters a lower bound.
  - the band benches at reltol 2e-3: 12.7 % fewer iterations (lowband at slow_hot,
    201,923 against 231,393), but the fine window's steps grew with the tolerance and fmin
    read 0.28 % lower in the low band (1.9036 against 1.9090 GHz) and 0.58 % in the high
    band (4.2924 against 4.3177 GHz), the side that flatters an upper bound.
  - the high band at a 12 ps cap: at slow_hot fmin read 4.2810 against 4.3177 GHz, the
    fine window no longer holding the step.
  - the stress bench's step caps were left: its peaks are read from the
    samples, and a coarser step would read them low, the side that flatters an upper bound.
- Result: the clean-clone CI of 1e2249b (in /tmp/CI_Run.2243, a path with capitals, note
  34) passed as before, SIGNOFF OPEN with 44 of 48 items (the four stress rows out of
  reach), core.toml PASS and the three faults caught, but took 2322 s on 8 cores and
  14,935 s of CPU, over 1800 s and 10,800 s. The decks that did not change took 4-36 %
  more than in the CI of 6a53d14 (wakeup +22 %, clockstop +17 %, pdown +15 %, stress
  +4 %, the flow +36 % against 922d776), so this run met a machine about a fifth slower
  again. Weighed by those benches, the changes cut the work by about 15 %; on the machine's
  seconds they show as 2 %. model_agreement now reads 1.274 % at slow_hot (1.008 % at
  typ) against transistors at a known step, where the gear runs had read 0.87 %. The
  clean-clone CI of aa52b36 (documents, crossings and model/cuprix_typ.params changed
  since) passed the same way in 2127 s and 14,122 s of CPU: the same decks took 5 % less
  on the same machine an hour later.
- Open (G5): at this machine's speed the budget needs about a third less work than this
  run's. Nothing left in the benches' steps and holds gives that without reading a row
  on its flattering side or leaving a point unsettled (the attempts above). What remains
  is the circuit's cost a step: 105 PSP and 23 r3_cmc instances, 58 of the PSP in the bias
  cell, most of them enables, power-down switches and the regulator, which every step of
  every bench evaluates; and the model bench's transistor runs, which repeat band-bench
  points that signoff gives one bench no way to share with another. Not tried: the model
  bench's fine windows at 2.5 ns in place of 5 ns (about a tenth of its runs' steps).

Each bench's time in the CI of 6a53d14 (note 31's method, from the summed run times) and
in that of 1e2249b (`python3 tools/cpu_table.py build/signoff/cuprix`, the same method;
the model bench's own printed CPU) is given below. The planted faults' runs took 448 s
(bank units, the model bench at typ), 45 s (divider, pdown) and 89 s (band ready,
seqtest) in the CI of 1e2249b, and core.toml's core_bank 91 s.

| Bench       | Runs | 6a53d14 (s) | 1e2249b (s) | What changed                                        |
|-------------|-----:|------------:|------------:|-----------------------------------------------------|
| model       |    5 |        2697 |        2805 | transistor runs at trap with fine windows            |
| highband    |    5 |        2876 |        2781 | first point 150 ns; fmin's fine window alone         |
| wakeup      |    7 |        1678 |        2048 | none                                                 |
| lowband     |    5 |        1683 |        1833 | fmin's fine window alone                             |
| startup     |   13 |        1531 |        1493 | 250-300 ns window in 315 ns at 16 ps                 |
| stress      |    4 |        1058 |        1097 | none                                                 |
| pushing     |    5 |         759 |         654 | 90 ns a level                                        |
| bandtoggle  |    1 |         457 |         368 | 12 ps cap                                            |
| wakeup_high |    1 |         414 |         323 | 12 ps cap                                            |
| pnoise      |    5 |         499 |         321 | trap at 12 ps, 120 ns                                |
| flow        |    1 |           - |         295 | none                                                 |
| clockstop   |    1 |         225 |         263 | none                                                 |
| pdown       |    3 |         158 |         181 | none                                                 |
| seqtest     |    1 |           - |         124 | none                                                 |
| loopgain    |    5 |          18 |          21 | none                                                 |

## 34. The coils' noise files were not found under a path with capitals

- Seen: .ci/run in a clone at /tmp/ci.6M1D failed three tests of tests/test_coil_noise.py:
  ngspice reported "cannot open file /tmp/ci.6m1d/cells/coil_noise/l2n.txt". Every coil
  instance of cells/cuprix.spice named its file by an instance parameter
  (noise_file="$ROOT/..."), and ngspice lowercases the strings on instance lines, on
  .param lines and in a .subckt line's defaults (each was tried in a short deck under
  /tmp/CaseTest). A clone under any path with a capital would have lost its coils' noise
  in every bench.
- Cause: only a quoted string in a .model line keeps its case.
- Fix: each coil kind in cells/coil.spice holds two filesources, one a file, with the
  path quoted in its .model line, and the instance parameter side (0 for the tp half,
  1 for the tn half) scales the one that carries current; the other's scale is 0. The
  tests and the start-up bench at typ pass in a copy under /tmp/CaseTest/Repo, where
  startup read swing_v 0.9383 V, the same figure as under /work.
