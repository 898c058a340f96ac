# Cuprix

Cuprix is a dual-band LC VCO hard macro for the local oscillator of a multi-standard
receiver, on IHP SG13G2 with sg13_lv devices (avdd and dvdd 1.08-1.32 V, -40 to 105 C).
One oscillator covers 2.11-2.4835 GHz (WCDMA, WiBro, 802.11b/g) and 5.15-5.825 GHz
(802.11a) with a switchable passive network: a series inductor array whose second section
a DC-isolated switch shorts in the high band, a 1:2:4 cap_cmim bank and an AC-coupled
sg13_lv MOS varactor. A PMOS-mirror bias with power-down, a differential common-source
buffer into the mixer's switching quad and a SystemVerilog sequencer complete it. The
technique is from "Design of reconfigurable RF front-end for multi-standard receiver using
switchable passive networks" (Kim, Jang, Yoo; Analog Integrated Circuits and Signal
Processing, 2007), sections 3.2 and 5.

The core (pairs, bank, varactor, L2 switch and their drivers) is drawn in Magic and every
bench simulates its extracted netlist; the bias cell and the buffer are schematics with
estimated wire loads, and the coils are lumped models. The Verilog-A model, the
sequencer's own benches and flow, and the datasheet are still to come; signoff/pending
lists all that is open.

## Block diagram

```
 en ──►┌─────────┐ bias_en ┌──────────┐ itail (header)  ┌────────────────────────────────┐ tp/tn ┌────────┐ outp/outn
 clk ─►│  seq    │────────►│  bias    │────────────────►│ core: NMOS pair (DC-coupled),  │──────►│ buffer │──────────► mixer quad
 rst_n►│ (SV in  │ core_en │ I_REF -> │ vgt (tail gate) │  PMOS pair (AC-coupled, the    │       │ diff CS│ (60 fF a side)
ready ◄│ d_cosim)│────────►│ NMOS ->  │────────────────►│  tail's mirror), varactor,     │       └────────┘
       └─────────┘  band ─►│ PMOS     │ vbn ────────────┼─ 1:2:4 bank ◄── code[2:0]      │──── vbn ──┘
                           └──────────┘                 │  L2 switch ◄── band            │
            iref (bench sources 50 uA) ──► bias         └──┬──────────────────────┬──────┘
                     tp──L1──ta──L2──ct──L2──tb──L1──tn    coil models, Q = 12 (cells/coil.spice)
                             │                  │
                            feed               feed
                             │                  │
                             la─C─[L2 switch]─C─lb     (12 pF blocking capacitors, DC-isolated switch)
```

## Results

All figures below come from the schematic (xschem netlists with estimated wire loads; no
layout is drawn yet), from the CI run of commit ad343d1 on a clean clone (`bash .ci/run`,
whose `signoff run signoff/cuprix.toml` took 31 minutes on 8 cores). Its verdict was
**SIGNOFF OPEN**: every row was met but those of the parts not built yet, which
signoff/pending lists. "Worst" is the figure nearest its limit and "Where" the corner (with
a mismatch sample or a supply split where the row has one) that gave it; Least and
Greatest span all the runs of the row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: buffer output after wake-up, V peak differential | at least 0.3 | 1.0005 | V | typ | 1.0005 | 1.0005 | met on the schematic |
| Whole circuit: buffer output after wake-up, V peak differential | at least 0.3 | 0.83283 | V | slow_hot | 0.83283 | 1.1309 | met on the schematic |
| Low band reaches down to 2.11 GHz | at most 2.11 | 2.0253 | GHz | fast_hot | 1.9239 | 2.0253 | met on the schematic |
| Low band reaches up to 2.4835 GHz | at least 2.4835 | 2.5783 | GHz | fast_cold | 2.5783 | 2.6193 | met on the schematic |
| Low band: adjacent code ranges overlap | at least 0 | 24.372 | MHz | slow_hot | 24.372 | 38.842 | met on the schematic |
| High band reaches down to 5.15 GHz | at most 5.15 | 4.8362 | GHz | fast_hot | 4.5367 | 4.8362 | met on the schematic |
| High band reaches up to 5.825 GHz | at least 5.825 | 6.262 | GHz | slow_hot | 6.262 | 6.3801 | met on the schematic |
| High band: adjacent code ranges overlap | at least 0 | 66.93 | MHz | slow_hot | 66.93 | 97.6 | met on the schematic |
| Tank swing over the low band, edges included, V peak differential | at least 0.4 | 1.0881 | V | slow_hot | 1.0881 | 1.4222 | met on the schematic |
| Tank swing over the high band, edges included, V peak differential | at least 0.4 | 0.73867 | V | slow_hot | 0.73867 | 1.2963 | met on the schematic |
| Buffer output on 60 fF per side over the low band, 2.11 GHz included | at least 0.3 | 0.8096 | V | slow_hot | 0.8096 | 1.1189 | met on the schematic |
| Buffer output on 60 fF per side over the high band, 5.825 GHz included | at least 0.3 | 0.4597 | V | slow_hot | 0.4597 | 0.96256 | met on the schematic |
| Power from the supply pins in the high band | at most 15 | 5.5928 | mW | typ | 5.5928 | 5.5928 | met on the schematic |
| Ready after enable | at most 500 | 418.4 | ns | slow_cold | 418.31 | 418.4 | met on the schematic |
| Amplitude at ready against its settled mean | at most 10 | 0.014709 | % | slow_hot | 0.00039526 | 0.014709 | met on the schematic |
| Frequency at ready against its settled mean | at most 0.5 | 0.049443 | % | slow_cold | 0.0044344 | 0.049443 | met on the schematic |
| Power-down current from the analog supply | at most 5 | 1.1813 | uA | fast_hot | 1.1813 | 1.1813 | met on the schematic |
| Start-up from rest at the least loop gain | at least 0.4 | 0.67863 | V | slow_hot | 0.67863 | 1.2915 | met on the schematic |
| Start-up from rest at the least loop gain, 8 mismatch samples | at least 0.4 | 1.0599 | V | typ sample 2 | 1.0599 | 1.0642 | met on the schematic |
| Model frequency against the transistors | at most 2 |  | % |  |  |  | not measured |
| Sequencer self-checking bench: failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer routed: DRC and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup and hold slack, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst setup and hold slack, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Phase noise estimate (from .noise and tank Q) at 1 MHz offset from 2.4 GHz | at most -110 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Supply pushing, magnitude | at most 50 |  | MHz/V |  |  |  | not measured (stretch) |
| Power-down current from avdd, avdd 1.32 V with dvdd 1.08 V | at most 5 | 1.3129 | uA | fast_hot dvdd=1.08 | 1.3129 | 1.3129 | met on the schematic |
| Power-down current from avdd, avdd 1.08 V with dvdd 1.32 V | at most 5 | 0.94336 | uA | fast_hot dvdd=1.32 vdd=1.08 | 0.94336 | 0.94336 | met on the schematic |
| Ready after enable, avdd 1.08 V with dvdd 1.32 V | at most 500 | 418.34 | ns | slow_cold dvdd=1.32 | 418.34 | 418.34 | met on the schematic |
| Whole circuit, avdd 1.32 V with dvdd 1.08 V: buffer output after wake-up | at least 0.3 | 1.0657 | V | fast_hot dvdd=1.08 | 1.0657 | 1.0657 | met on the schematic |
| Amplitude at ready after a band change, against its settled mean | at most 10 | 0.08946 | % | slow_cold | 0.08946 | 0.08946 | met on the schematic |
| Frequency at ready after a band change, against its settled mean | at most 0.5 | 0.0072607 | % | slow_cold | 0.0072607 | 0.0072607 | met on the schematic |
| Band pin change to ready falling | at most 80 | 53.401 | ns | slow_cold | 53.401 | 53.401 | met on the schematic |
| Current from avdd after en falls with the clock stopped | at most 5 | 4.2966 | uA | fast_hot | 4.2966 | 4.2966 | met on the schematic |
| en falling to ready falling, clock stopped | at most 5 | 0.31696 | ns | fast_hot | 0.31696 | 0.31696 | met on the schematic |

Printed for review by the same run, at typical: tail current in the low band
1.09 mA, header drop 5.5 mV and the PMOS pair's
Vsd 0.61 V (wakeup); the tail's mirror settles 16 ns after bias_en
(wakeup); the L2 switch's Ron 2.20 ohm (highband; 2.61 ohm at slow_cold).
The tuning map at typical, from the same run: doc/tuning_typ.png (made by tools/plot_tuning.py).

## Ports

| port | dir | meaning |
|---|---|---|
| avdd, dvdd, vss | supply | analog and logic supplies, each 1.08-1.32 V and independent; one ground (vss = 0 V) |
| iref | in | bias reference: the bench or the chip **sources** I_REF = 50 uA **into** iref (a transistor current source); it flows into the bias cell's NMOS diode to vss |
| vtune | in | tune voltage 0.2-1.0 V (higher vtune: more varactor capacitance, lower frequency) |
| band | in | asynchronous; 0 low band (L1+L2), 1 high band (L2 shorted) |
| code[2:0] | in | asynchronous; bank code; code 0 = all bank capacitors on = lowest frequency of the band |
| en, rst_n | in | asynchronous enable and reset (active low): either low clears bias_en, core_en and ready at once, with no clock |
| clk | in | 40 MHz clock for the sequencer |
| ready | out | high when the LO is settled; falls at once when en or rst_n falls, and at most 3 clock cycles (75 ns) plus a flop's setup and clock-to-Q after a change of band or code, which reruns the settling count |
| outp, outn | out | buffer output to the mixer switching quad; outp is in phase with the tank's tp |

Logic inputs are dvdd-level; the macro receives each in the avdd domain.

## Set-up and the two commands

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45
with its OSDI models, xschem, Icarus Verilog, Python 3 with numpy and pytest, and the
sign-off command `signoff`, a tool the project needs: it runs the benches over the corners
and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

    make          # builds the views and runs the main job: the whole circuit at typical
    make check    # the tests, then `signoff run` on every configuration in signoff/

`.ci/run` installs what it uses and calls `make check`. `make typ` runs every bench at typical.
`make crossings` runs the shortest benches at the corner crossings, outside CI, and writes
doc/crossings.md (benches/crossings.toml holds those corners).

## Layout of the repository

| path | what |
|---|---|
| cells/core.sch, bias.sch, buffer.sch | the leaf cells (xschem); `make` netlists them into build/netlist/ |
| cells/coil.spice | the coil models (L, series and parallel loss for Q = 12, shunt C, thermal noise) |
| cells/seq.spice | the sequencer in transistor benches: RTL in d_cosim behind kit standard cells |
| cells/cuprix.spice | the top: cuprix_analog (all but the sequencer) and cuprix (the macro), with wire loads |
| rtl/cuprix_seq.sv | the sequencer |
| benches/ | ngspice decks and their post scripts |
| python/cuprix/measure.py | the measurements (frequency, amplitude, settling, band and wake-up figures); tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/design_review.rst | the review findings, their severity and the test or run that shows each fix; doc/design-notes.md: design failures, causes and fixes |
