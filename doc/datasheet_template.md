# Cuprix dual-band LC VCO datasheet

## 1. Description and block diagram

Cuprix is a dual-band LC VCO hard macro for the local oscillator of a multi-standard
receiver, built in IHP SG13G2 on sg13_lv devices. One oscillator covers 2.11 to
2.4835 GHz (WCDMA, WiBro, 802.11b/g) and 5.15 to 5.825 GHz (802.11a). Its tank is a
switchable passive network after "Design of reconfigurable RF front-end for multi-standard
receiver using switchable passive networks" (Kim, Jang, Yoo; Analog Integrated Circuits and
Signal Processing, 2007), sections 3.2 and 5. The tank contains a series inductor array
whose second section (L2) is shorted by a DC-isolated switch in the high band, a binary
cap_cmim bank with 1:2:4 switch widths, and an AC-coupled sg13_lv MOS varactor.

The core is a complementary cross-coupled pair. The PMOS pair is AC-coupled and is itself
the tail's mirror, under a header that cuts the supply in power-down. A PMOS-mirror bias
cell sets the tail current from an external reference. Its replica regulator, referenced
to a PMOS diode, holds the core's supply at 1.08-1.23 V (ff to ss) when avdd is high,
which keeps the thin oxide within the highest supply, and is nearly fully on at 1.08 V.
A differential common-source buffer drives the mixer's switching quad. A SystemVerilog
sequencer enables the bias, releases the core and then asserts ready. The coils are placed
outside the drawn core and are represented by lumped models with a Q of 12.

The blocks and the coil's taps are shown in the diagram below.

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

## 2. Pins

The macro's pins are listed in the table below. Logic inputs are driven at dvdd level and
are received in the avdd domain by narrow inverters in the bias cell and the core.

| Pin        | Direction | Domain | Description                                                                  |
| ---------- | --------- | ------ | ---------------------------------------------------------------------------- |
| avdd       | supply    | avdd   | Analog supply for the bias cell, the core and the buffer                     |
| dvdd       | supply    | dvdd   | Logic supply for the sequencer, independent of avdd                          |
| vss        | supply    | ground | Common ground of both supplies                                               |
| iref       | input     | avdd   | Bias reference. I_REF is sourced into the pin and sinks in an NMOS diode     |
| vtune      | input     | avdd   | Tune voltage. A higher voltage gives a lower frequency                       |
| band       | input     | dvdd   | Band select, asynchronous. 0 is the low band, 1 the high band (L2 shorted)   |
| code[2:0]  | input     | dvdd   | Bank code, asynchronous. Code 0 turns every unit on (lowest frequency)       |
| en         | input     | dvdd   | Enable, asynchronous, active high                                            |
| rst_n      | input     | dvdd   | Reset, asynchronous, active low                                              |
| clk        | input     | dvdd   | Sequencer clock                                                              |
| ready      | output    | dvdd   | Asserted when the oscillator has settled after a wake-up, band or code change |
| outp, outn | output    | avdd   | Buffer output to the mixer's switching quad. outp is in phase with tp        |

## 3. Operating conditions

The macro is specified over the conditions in the table below. avdd and dvdd are
independent of each other within their range. Every figure assumes I_REF = 50 uA, sourced into iref by
a PMOS mirror from the supply as in the testbenches.

{{conditions}}

## 4. Electrical characteristics

The five corners at which the figures are simulated are defined below. Slow corners take
the PDK's slow passives (wcs) and fast corners its fast ones (bcs).

{{corners}}

Every figure in this section comes from the CI sign-off run of commit {{commit}}
({{report}}, verdict {{verdict}}).
{{extraction}}
"Extracted core" marks a figure of a transistor testbench that simulates the drawn core's
extraction with the schematic bias cell and buffer, estimated wire loads and the lumped
coil models. "Model" marks a figure of the Verilog-A model. Each cell gives the worst
value of the row at that corner. An empty cell means that the row is not judged there, and
"not in this run" means that the run had no testbench for the row.

The characteristics at the five corners are given in the table below. Frequencies are
measured over every code at tune 0.2 V and 1.0 V. Swings and buffer outputs are peak
differential, the buffer being loaded with 60 fF per side. Ready and its errors are taken
in the low band's code 0 at tune 0.6 V, the errors against the means over 600 to 700 ns.
The power-down current excludes the reference current. The start-up swing is averaged over
250 to 300 ns after the core's release, from rest, in the high band's code 0 at tune 1.0 V.

Each frequency carries the benches' numerical error, on a known side. The lowest
frequency of each band is read at a fine step, within 0.02 % of a converged run (design
note 29). The highest is read at the benches' step caps (16 ps in the low band, 10 ps in
the high band), which put it about 0.5 % and 1.1 % below the converged figure,
the side that does not flatter the row (design note 33). The model's agreement is
against transistor runs that read within 0.02 % of runs at a 3 ps and 1.5 ps step.

{{electrical}}

## 5. Tuning map

{{tuning_map}}

{{tuning_table}}

The range of each code at all five corners is plotted below. Each bar runs from tune
1.0 V to 0.2 V, and the dashed lines are the band edges that must be covered.

![Tuning range per code](tuning.png)

## 6. Wake-up and power-down timing

A wake-up starts when en and rst_n are both high. The release passes a two-flop
synchroniser, and bias_en is asserted on the second clock edge. core_en follows
N_BIAS = {{n_bias}} cycles later, and ready N_CORE = {{n_core}} cycles after core_en.
When band is high at core_en the last count is N_BAND = {{n_band}} cycles instead. A
change of band drops ready and reruns the count with N_BAND, and a change of code reruns
it with N_CORE. Each interval is given below in rising edges of clk after its event.

{{sequence}}

Because the pins are asynchronous to clk, an interval that starts at a pin lies between one
cycle less than the time shown and that time, plus a flop's clock-to-Q.
{{high_band_wake}}

Ready falls at once, through gates only, when en or rst_n falls, whether or not the clock
runs. After a band or code change it falls on the third rising edge of clk, so the bound is
the time in the table above plus setup and clock-to-Q. The measured timing is given below
with the worst value over the corners at which each row is judged.

{{timing}}

In power-down (en low) bias_en, core_en and ready are low and the header and the bias
divider are off. The current into avdd, without the reference current, is given below.

{{powerdown}}

The sequencer's own checks are listed below. "RTL" marks the sequencer's RTL run in Icarus
around the Verilog-A model, and "routed layout" the sequencer after the PDK's OpenROAD
flow.

{{sequencer}}

## 7. Phase noise and supply pushing

Both figures are estimates and gate nothing. ngspice has no periodic noise analysis, so
the phase noise at 1 MHz offset from 2.4 GHz is estimated from a .noise analysis at the
operating point and the tank's Q. Pushing is the magnitude of the frequency change per
volt of avdd at the same point. Their values at the five corners are given below.

{{stretch}}

Because the regulator is open at 1.08 V and closed at 1.32 V, the slope across the range
differs from the slope near a given supply. The pushing bench runs each supply level from
its own operating point: 1.08 V, 1.32 V, and 60 mV inside each corner's own supply. The
signed slope there is given below with the magnitude across the range. At typ the slope
near 1.2 V is the steepest, because there the core's header passes from a switch to a
current source as the regulator takes over, and the swing that falls with it raises the
frequency through the varactors' amplitude dependence (design note 32).

{{pushing}}

## 8. Area

{{core_size}}

The coils are not drawn yet. For the macro's estimate one symmetric octagonal coil with a
centre tap is sized for the whole differential inductance, with the modified Wheeler
formula of Mohan et al. ("Simple accurate expressions for planar spiral inductances",
IEEE Journal of Solid-State Circuits, 1999). The positions of the taps ta and tb and the
mutual coupling between the sections are not sized here. The assumptions are listed below.

{{coil_assumptions}}

The coil comes out at {{coil_outer}} um outer and {{coil_inner}} um inner diameter.
It is placed east of the core, next to the ports tp, tn, la and lb, and the core abuts
its keep-out. The resulting sizes are given below.

{{area_table}}

## 9. Layout

The core's layout is shown below (doc/core_layout.png, `make plots`).

![Core layout](core_layout.png)

## 10. What is not yet met

Every open item of signoff/pending is listed below with its reason, and each open sign-off
row with its worst figure in this run.

{{pending}}
