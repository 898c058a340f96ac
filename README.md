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

The table below is the `signoff run signoff/cuprix.toml` of CI on a clean clone of commit
@COMMIT@ (`bash .ci/run`), written by tools/results_table.py from its report. Every bench
simulates the extracted core (Magic's capacitance extraction of layout/core.tcl, with the
MOS fingers joined by tools/merge_fingers.py) with the schematic bias cell and buffer,
estimated wire loads outside the core, and the lumped coil models; the sequencer runs as
its RTL. So each figure is of the extracted core, with schematic bias and buffer. Its
verdict was **@VERDICT@**. Each result names the worst figure, the corner that gave it and
the spread over all the row's runs; a row marked pending is listed in signoff/pending
with its reason.

@TABLE@

Printed for review by the same run: @REVIEW@

The tuning range of each code at the five corners (doc/tuning.png, `make plots` from that
run) is shown below; each bar runs from tune 1.0 V to 0.2 V.

![Tuning range per code](doc/tuning.png)

## Core layout

The core is drawn by layout/core.tcl through Magic's IHP device generators (`make layout`)
and signed off by `signoff run signoff/core.toml`: zero DRC errors in the kit's KLayout
deck, an LVS match, extracted capacitance, and the bank's step linearity (row bank_dnl,
@DNL@). It measures @AREA@. The cross-coupled pairs are interdigitated with dummies, the bank
units and switches and the varactors are mirrored about the tank's axis, and the L2
switch sits on the axis at the east edge, next to the ports tp, tn, la and lb that face
the coils.

![Core layout](doc/core_layout.png)

The corner crossings (slow and cold; fast and hot at 1.08 V; ff transistors with wcs
passives at 1.32 V and -40 C; ss with bcs passives at 1.08 V and 105 C) are run outside CI
by `make crossings`; doc/crossings.md holds their figures.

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
with its OSDI models, xschem, Icarus Verilog, Magic, a Python with KLayout's module (named
by `$PYTHON_EXE`), Python 3 with numpy and pytest (`make check` installs both), and the
sign-off command `signoff`, a tool the project needs: it runs the benches over the corners
and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

    make          # builds the views and runs the main job: the whole circuit at typical
    make check    # the tests, then `signoff run` on every configuration in signoff/

`.ci/run` installs what it uses and calls `make check`. `make typ` runs every bench at typical.
`make crossings` runs the shortest benches at the corner crossings, outside CI, and writes
doc/crossings.md (benches/crossings.toml holds those corners).
`make plots` redraws doc/core_layout.png and doc/tuning.png (it installs matplotlib).

## Layout of the repository

| path | what |
|---|---|
| cells/core.sch, bias.sch, buffer.sch | the leaf cells (xschem); `make` netlists them into build/netlist/ |
| cells/coil.spice | the coil models (L, series and parallel loss for Q = 12, shunt C, thermal noise) |
| cells/seq.spice | the sequencer in transistor benches: RTL in d_cosim behind kit standard cells |
| cells/cuprix.spice | the top: cuprix_analog (all but the sequencer) and cuprix (the macro), with wire loads |
| rtl/cuprix_seq.sv | the sequencer |
| layout/core.tcl | the core's layout (Magic Tcl); `make layout`, then `make extract` for the benches' netlist |
| tools/ | layout post-processing, the finger merge, the crossing runs, the plots and the results table |
| benches/ | ngspice decks and their post scripts |
| python/cuprix/measure.py | the measurements (frequency, amplitude, settling, band and wake-up figures); tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/design_review.rst | the review findings, their severity and the test or run that shows each fix; doc/design-notes.md: design failures, causes and fixes |
