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

## 8. The band benches read each point before it settled

- Seen: each of the 16 points ran from rest for 30 ns and was read over 18-30 ns. At
  slow_hot the high band's code 7 at tune 0.2 V read 6.257 GHz early and 6.316 GHz at
  250-300 ns, and the swing of code 0 at tune 1.0 V fell from 0.735 V to 0.685 V.
- Cause: the bias nodes that the oscillation pumps settle slowly. The varactor gates
  (30 kohm with 1.1 pF, 33 ns), the L2 switch's drain and source (5 kohm with 12 pF, 60 ns)
  and, once those were cut, the bias cell's divider: vvg (19 kohm behind 3.2 pF of
  varactor gates, 60 ns) and vmid (30 kohm, loaded by the bank's gate drivers). With the
  core resistors alone cut, a tune step still drifted 0.25 % over 80 ns at slow_hot.
- Fix: RVP/RVN 10 kohm, RSA/RSB 2 kohm, RGP1/2 10 kohm and the divider at 50 uA
  (12, 7.2 and 4.8 kohm). The high band at slow_hot lost 0.9 % of swing for it and rose
  0.05-0.2 % in frequency. Each band is now one transient through its 16 points: the
  first runs 150 ns from rest and each further point 80 ns (high band) or 70 ns (low
  band) after its pin step. band_post.py compares frequency and swing over the last two
  10 ns windows of each point and fails the run if they differ by more than 0.05 % or
  1 %. At slow_hot the worst point drifted 0.036 % (low band) between its windows. The
  band change also settles faster: within 10 % in amplitude 83 ns and within 0.5 % in
  frequency 74 ns after the band pin's edge at slow_cold, so N_BAND is 7 cycles (175 ns)
  and the band-toggle bench ends at 800 ns with its means over 700-800 ns.

## 9. A bank bit turning on collapses the high band's swing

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
