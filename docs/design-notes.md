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

## 4. Bench mechanics

- `wrdata name_$&n.txt` reads `n.txt` as a vector name. The index is put in a variable and
  written `name_{$idx}.txt`.
- The startup window (250-300 ns after core_en's crossing at 10.1 ns) ended 0.1 ns past a
  310 ns run, and the measurement refused it as truncated: the run is 315 ns.
