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
  benches keep the project's reltol of 1e-4; the band-toggle run (now 1.05 us) is the
  last to start and sets how long CI takes: 1882 s on 8 cores in the CI run of ad343d1,
  over the 30 minutes aimed at (signoff/pending: ci_time).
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
