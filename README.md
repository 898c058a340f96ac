# Cuprix

Cuprix is a dual-band LC VCO hard macro for the local oscillator of a multi-standard
receiver, on IHP SG13G2 with sg13_lv devices (avdd and dvdd 1.08-1.32 V, -40 to 105 C).
One oscillator covers 2.11-2.4835 GHz (WCDMA, WiBro, 802.11b/g) and 5.15-5.825 GHz
(802.11a) with a switchable passive network: a series inductor array whose second section
a DC-isolated switch shorts in the high band, a 1:2:4 cap_cmim bank and an AC-coupled
sg13_lv MOS varactor. A PMOS-mirror bias with power-down and a replica regulator that
holds the core's supply at 1.08-1.23 V at the highest supply, a differential common-source
buffer into the mixer's switching quad and a SystemVerilog sequencer complete it. The
technique is from "Design of reconfigurable RF front-end for multi-standard receiver using
switchable passive networks" (Kim, Jang, Yoo; Analog Integrated Circuits and Signal
Processing, 2007), sections 3.2 and 5.

The core (pairs, bank, varactor, L2 switch and their drivers) is drawn in Magic and every
bench simulates its extracted netlist; the bias cell and the buffer are schematics with
estimated wire loads, and the coils are lumped models. A Verilog-A model
(model/cuprix_vco.va) takes its parameters from block runs at each corner and stands in
for the analog part in the sequencer's testbench and the tuning map. The sequencer goes
through the kit's OpenROAD flow. doc/datasheet.md is the datasheet, and signoff/pending
lists all that is open.

## Block diagram

```
 en ──►┌─────────┐ bias_en ┌──────────┐ itail (header,  ┌────────────────────────────────┐ tp/tn ┌────────┐ outp/outn
 clk ─►│  seq    │────────►│  bias    │─ regulated) ───►│ core: NMOS pair (DC-coupled),  │──────►│ buffer │──────────► mixer quad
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
1e2249b (`bash .ci/run` in /tmp/CI_Run.2243, 2322 s on 8 cores, 14,935 s of CPU, over the
30-minute and 3-hour budget: design note 33), written by tools/results_table.py from its report. Every
transistor bench simulates the extracted core (Magic's capacitance extraction of
layout/core.tcl, with the MOS fingers joined and its two all-shorted dummies dropped by
tools/merge_fingers.py) with the schematic
bias cell and buffer, estimated wire loads outside the core, and the lumped coil models;
the sequencer runs as its RTL. signoff's own table calls these runs "schematic", because
the bias cell and the buffer are. model_agreement compares the Verilog-A model with those
transistors, logic_bench and logic_reset come from the RTL in Icarus, and the flow rows
from the routed sequencer. The verdict was **SIGNOFF OPEN: every row that failed is on
signoff/pending, each as out of reach with its recorded attempts (signoff/core.toml:
SIGNOFF PASS)**. Each result names the worst figure,
the corner that gave it and the spread over all the row's runs; a row marked pending is
listed in signoff/pending with its reason.

| Row | Limit | Result | Status |
|---|---|---|---|
| Whole circuit at typical: buffer output after wake-up, V peak differential (main_typ) | at least 0.3 V | 0.907752 V (at least 0.3) at typ | met |
| Whole circuit: buffer output after wake-up, V peak differential (main) | at least 0.3 V | 0.794446 V (at least 0.3) at slow_hot; 5 values from 0.79445 to 0.95354 | met |
| Low band reaches down to 2.11 GHz (lowband_fmin) | at most 2.11 GHz | 2.02146 GHz (at most 2.11) at fast_hot; 5 values from 1.9068 to 2.0215 | met |
| Low band reaches up to 2.4835 GHz (lowband_fmax) | at least 2.4835 GHz | 2.5663 GHz (at least 2.4835) at slow_hot; 5 values from 2.5663 to 2.6307 | met |
| Low band: adjacent code ranges overlap (lowband_overlap) | at least 0 MHz | 27.8825 MHz (at least 0) at slow_hot; 5 values from 27.883 to 61.675 | met |
| High band reaches down to 5.15 GHz (highband_fmin) | at most 5.15 GHz | 4.60622 GHz (at most 5.15) at fast_hot; 5 values from 4.3177 to 4.6062 | met |
| High band reaches up to 5.825 GHz (highband_fmax) | at least 5.825 GHz | 6.14212 GHz (at least 5.825) at slow_hot; 5 values from 6.1421 to 6.1741 | met |
| High band: adjacent code ranges overlap (highband_overlap) | at least 0 MHz | 96.5107 MHz (at least 0) at slow_hot; 5 values from 96.511 to 145.35 | met |
| Tank swing over the low band, edges included, V peak differential (swing_lowband) | at least 0.4 V | 0.83126 V (at least 0.4) at fast_hot; 5 values from 0.83126 to 1.0681 | met |
| Tank swing over the high band, edges included, V peak differential (swing_highband) | at least 0.4 V | 0.535107 V (at least 0.4) at slow_hot; 5 values from 0.53511 to 0.94533 | met |
| Buffer output on 60 fF per side over the low band, 2.11 GHz included (buffer_lowband) | at least 0.3 V | 0.777864 V (at least 0.3) at slow_hot; 5 values from 0.77786 to 0.94997 | met |
| Buffer output on 60 fF per side over the high band, 5.825 GHz included (buffer_highband) | at least 0.3 V | 0.366803 V (at least 0.3) at slow_hot; 5 values from 0.3668 to 0.87514 | met |
| Power from the supply pins in the high band (power) | at most 15 mW | 5.32029 mW (at most 15) at typ | met |
| Ready after enable (wake_ready) | at most 500 ns | 418.412 ns (at most 500) at slow_cold; 5 values from 418.33 to 418.41 | met |
| Amplitude at ready against its settled mean (wake_amplitude) | at most 10 % | 0.0597797 % (at most 10) at fast_cold; 5 values from 0.020164 to 0.05978 | met |
| Frequency at ready against its settled mean (wake_frequency) | at most 0.5 % | 0.0533924 % (at most 0.5) at slow_hot; 5 values from 0.0023579 to 0.053392 | met |
| Power-down current from the analog supply (powerdown) | at most 5 uA | 1.10434 uA (at most 5) at fast_hot | met |
| Start-up from rest at the least loop gain (startup) | at least 0.4 V | 0.53459 V (at least 0.4) at slow_hot; 5 values from 0.53459 to 0.94411 | met |
| Start-up from rest at the least loop gain, 8 mismatch samples (startup_mismatch) | at least 0.4 V | 0.8983 V (at least 0.4) at typ sample 2; 8 values from 0.8983 to 0.96451 | met |
| Replica regulator: loop phase margin, worse band (regulator_stability) | at least 45 deg | 60.366 deg (at least 45) at fast_cold; 3 values from 60.366 to 85.494 | met |
| Model frequency against the transistors (model_agreement) | at most 2 % | 1.274 % (at most 2) at slow_hot; 5 values from 1.008 to 1.274 | met |
| Sequencer self-checking bench: failures (logic_bench) | at most 0 | 0 (at most 0) at typ | met |
| Sequencer outputs unknown after reset (logic_reset) | at most 0 | 0 (at most 0) at typ | met |
| Sequencer routed: DRC and antenna violations (flow_violations) | at most 0 | 0 (at most 0) at typ | met |
| Sequencer worst setup and hold slack, slow corner, 5 % derate (flow_slack_slow) | at least 0 ns | 0.284 ns (at least 0) at typ | met |
| Sequencer worst setup and hold slack, fast corner, 5 % derate (flow_slack_fast) | at least 0 ns | 0.12 ns (at least 0) at typ | met |
| Phase noise estimate (from .noise and tank Q) at 1 MHz offset from 2.4 GHz (phase_noise) | at most -110 dBc/Hz | -114.29 dBc/Hz (at most -110) at fast_hot; 5 values from -117.94 to -114.29 | met (stretch) |
| Supply pushing, magnitude (pushing) | at most 50 MHz/V | 149.206 MHz/V (at most 50) at fast_hot; 5 values from 105.03 to 149.21, 5 outside | missed (stretch, printed only) |
| Power-down current from avdd, avdd 1.32 V with dvdd 1.08 V (powerdown_split_low_dvdd) | at most 5 uA | 1.24113 uA (at most 5) at fast_hot dvdd=1.08 | met |
| Power-down current from avdd, avdd 1.08 V with dvdd 1.32 V (powerdown_split_high_dvdd) | at most 5 uA | 0.925362 uA (at most 5) at fast_hot dvdd=1.32 vdd=1.08 | met |
| Ready after enable, avdd 1.08 V with dvdd 1.32 V (wake_ready_split) | at most 500 ns | 418.356 ns (at most 500) at slow_cold dvdd=1.32 | met |
| Whole circuit, avdd 1.32 V with dvdd 1.08 V: buffer output after wake-up (main_split) | at least 0.3 V | 0.812554 V (at least 0.3) at fast_hot dvdd=1.08 | met |
| Ready after enable, high band (wake_high_ready) | at most 500 ns | 293.414 ns (at most 500) at slow_cold | met |
| Amplitude at ready against its settled mean, high band (wake_high_amplitude) | at most 10 % | 5.79627 % (at most 10) at slow_cold | met |
| Frequency at ready against its settled mean, high band (wake_high_frequency) | at most 0.5 % | 0.0378381 % (at most 0.5) at slow_cold | met |
| Amplitude at ready after a band change, against its settled mean (bandtoggle_amplitude) | at most 10 % | 0.305009 % (at most 10) at slow_cold | met |
| Frequency at ready after a band change, against its settled mean (bandtoggle_frequency) | at most 0.5 % | 0.0284011 % (at most 0.5) at slow_cold | met |
| Band pin change to ready falling (bandtoggle_drop) | at most 80 ns | 53.4216 ns (at most 80) at slow_cold | met |
| Current from avdd after en falls with the clock stopped (clockstop_powerdown) | at most 5 uA | 1.37483 uA (at most 5) at fast_hot | met |
| en falling to ready falling, clock stopped (clockstop_ready) | at most 5 ns | 0.319888 ns (at most 5) at fast_hot | met |
| NMOS pair: largest voltage across two terminals (stress_pair_n) | at most 1.32 V | 1.13515 V (at most 1.32) at fast_cold stress_band=1; 4 values from 0.90206 to 1.1352 | met |
| PMOS pair: largest voltage across two terminals (stress_pair_p) | at most 1.32 V | 1.26159 V (at most 1.32) at fast_cold stress_band=1; 4 values from 0.99653 to 1.2616 | met |
| L2 switch: largest voltage across two terminals (stress_l2_switch) | at most 1.32 V | 1.33644 V (at most 1.32) at fast_cold stress_band=1; 4 values from 0.96814 to 1.3364, 2 outside | missed (out of reach, pending) |
| Bank switches: largest voltage across two terminals (stress_bank_switch) | at most 1.32 V | 1.32651 V (at most 1.32) at fast_cold stress_band=1; 4 values from 1.3229 to 1.3265, 4 outside | missed (out of reach, pending) |
| Varactors: largest voltage across two terminals (stress_varactor) | at most 1.32 V | 1.14489 V (at most 1.32) at fast_cold stress_band=1; 4 values from 1.0791 to 1.1449 | met |
| Buffer: largest voltage across two terminals (stress_buffer) | at most 1.32 V | 1.26944 V (at most 1.32) at fast_hot stress_band=0; 4 values from 1.2427 to 1.2694 | met |
| Bias cell: largest voltage across two terminals (stress_bias) | at most 1.32 V | 1.32065 V (at most 1.32) at fast_cold stress_band=1; 4 values from 1.3203 to 1.3207, 4 outside | missed (out of reach, pending) |
| Core receivers and drivers: largest voltage across two terminals (stress_core_logic) | at most 1.32 V | 1.33981 V (at most 1.32) at fast_cold stress_band=1; 4 values from 1.3274 to 1.3398, 4 outside | missed (out of reach, pending) |
| Model frequency against the transistors at typical (model_agreement_typ) | at most 2 % | 1.008 % (at most 2) at typ | met |
| Replica regulator at the slow corners, avdd 1.32 V: loop phase margin, worse band (regulator_stability_slow) | at least 45 deg | 68.101 deg (at least 45) at slow_cold vdd=1.32; 2 values from 68.101 to 80.844 | met |

The same run printed for review: at typical the low band's tail current, the header's
drop and the stack's headroom (wakeup), and the L2 switch's on-resistance from its voltage
and its blocking capacitor's current (highband, 3.71 ohm at typical). The phase-noise
figure is an estimate from .noise at the operating point and the tank's Q (about 7.5 with
the core off), not a periodic noise analysis. Supply pushing, a stretch row that gates
nothing, misses 50 MHz/V at every corner across 1.08-1.32 V, because the regulator is
open at 1.08 V and holds the swing at 1.32 V (design note 20). The slope near each
corner's own supply is in the datasheet's section 7. All three planted faults of this configuration were
caught: the bias divider left on in power-down (powerdown), bank bit 2 built with bit 1's
unit count (model_agreement_typ), and a band change that leaves ready high (logic_bench); the
missing via at a bank plate is caught by lvs in signoff/core.toml.

The tuning range of each code at the five corners (doc/tuning.png, `make plots` from that
run, transistors) is shown below; each bar runs from tune 1.0 V to 0.2 V. The model's
tuning map over every code and tune (doc/tuning_map.png, `make tuning-map` from the same
run's model parameters) follows it.

![Tuning range per code](doc/tuning.png)

![Tuning map of the model](doc/tuning_map.png)

## Core layout

The core is drawn by layout/core.tcl through Magic's IHP device generators (`make layout`)
and signed off by `signoff run signoff/core.toml`: zero DRC errors in the kit's KLayout
deck, an LVS match, extracted capacitance, and the bank's step linearity (row bank_dnl,
0.0656 LSB at fast_hot against 0.5). It measures 302.0 um by 231.8 um (70,004 um2), with 1129 fF of extracted wiring capacitance. The cross-coupled pairs are interdigitated with dummies, the bank
units and switches and the varactors are mirrored about the tank's axis, and the L2
switch sits on the axis at the east edge, next to the ports tp, tn, la and lb that face
the coils.

![Core layout](doc/core_layout.png)

The corner crossings (slow and cold; fast and hot at 1.08 V; ff transistors with wcs
passives at 1.32 V, at -40 C and at 105 C; ss with bcs passives at 1.08 V and 105 C) are
run outside CI by `make crossings`; doc/crossings.md holds their figures, from the decks and
circuit of commit 1e2249b. There every band edge keeps at least 3.4 % of margin (the high
band's top at ff_wcs_hot, read at the bench's step cap, design note 33), the regulator closes its
loop wherever avdd is 1.32 V, and the stress rows missed are the four that are out of
reach, at the 1.32 V crossings.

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
`make model` compiles the model with OpenVAF, `make tuning-map` draws doc/tuning_map.png
from the model bench's parameters of the last sign-off run, and `make model-params`
writes model/cuprix_typ.params (the typical set that seqtest uses) from it. `make seqtest`
and `make flow` run the sequencer's testbench and its OpenROAD flow by hand, and
`make datasheet` writes doc/datasheet.md from its template and the last sign-off run.

## Layout of the repository

| path | what |
|---|---|
| cells/core.sch, bias.sch, buffer.sch | the leaf cells (xschem); `make` netlists them into build/netlist/ |
| cells/coil.spice | the coil models (L, series and parallel loss for Q = 12, shunt C, thermal noise) |
| cells/seq.spice | the sequencer in transistor benches: RTL in d_cosim behind kit standard cells |
| cells/cuprix.spice | the top: cuprix_analog (all but the sequencer) and cuprix (the macro), with wire loads |
| rtl/cuprix_seq.sv | the sequencer |
| model/cuprix_vco.va | the Verilog-A model of the analog part (OpenVAF); model/cuprix_typ.params is generated |
| flow/ | the sequencer's ORFS configuration, constraints and flow script (build/flow/ holds its results) |
| layout/core.tcl | the core's layout (Magic Tcl); `make layout`, then `make extract` for the benches' netlist |
| tools/ | layout post-processing, the finger merge, the crossing runs, the plots, the tuning map, the results table and the datasheet generator |
| benches/ | ngspice decks and their post scripts; benches/model (the model bench) and benches/seqtest (the sequencer's testbench and reset test) are command benches |
| python/cuprix/measure.py | the measurements (frequency, amplitude, settling, band and wake-up figures); tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/attempts/ | the recorded attempts at the rows that stay out of reach (out_of_reach in signoff/cuprix.toml) |
| doc/design_review.rst | the review findings, their severity and the test or run that shows each fix; doc/design-notes.md: design failures, causes and fixes |
