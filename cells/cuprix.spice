* ============================================================================
* cuprix.spice: top level with coils and wire loads
* ============================================================================

.include coil.spice
.include seq.spice

* ---- cuprix_analog: all but the sequencer ----
.subckt cuprix_analog avdd vss iref vtune band code2 code1 code0 bias_en core_en outp outn
Xbias avdd vss iref bias_en core_en band itail_b vbn vgt vmid vvg vlo bias
Xcore avdd vss itail tp tn la lb vtune band code2 code1 code0 vgt ct core_en vmid vvg vlo core
Xbuf avdd vss tp tn vbn outp outn buffer
* The series inductor array: tp - L1 - ta - L2 - ct - L2 - tb - L1 - tn, and the feeds
* from the taps ta, tb to the L2 switch's blocking capacitors at la, lb. Each coil reads
* its own noise samples.
XL1P tp ta vss coil_l1 side=0
XL2P ta ct vss coil_l2 side=0
XL2N ct tb vss coil_l2 side=1
XL1N tb tn vss coil_l1 side=1
XFA ta la vss coil_feed
XFB tb lb vss coil_feed
* Wire loads are the kit's cparasitic and Rparasitic, so they follow the corner. They are
* estimates for the routes outside the drawn core.
* Tail route from the bias cell's header to the PMOS pair's common source: 60 um of wide metal.
XRWTAIL itail_b itail Rparasitic r=0.3
XCWTAIL itail vss cparasitic c=30f
* The tail's gate line from the bias cell's PMOS diode to the pair's bias resistors: 80 um.
XCWVGT vgt vss cparasitic c=15f
* vlo from the bias cell's divider to the core's west edge: 100 um.
XCWVLO vlo vss cparasitic c=15f
* Tank routes from the core to the coils and the buffer.
XCWTP tp vss cparasitic c=20f
XCWTN tn vss cparasitic c=20f
* Buffer output routes to the mixer quad.
XCWOP outp vss cparasitic c=15f
XCWON outn vss cparasitic c=15f
.ends cuprix_analog

* ---- cuprix: the macro ----
.subckt cuprix avdd dvdd vss iref vtune band code2 code1 code0 en clk rst_n ready outp outn
Xseq dvdd vss clk en rst_n band code2 code1 code0 bias_en core_en ready cuprix_seq_tx
Xana avdd vss iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog
* bias_en and core_en routes from the sequencer to the bias cell.
XCWBE bias_en vss cparasitic c=10f
XCWCE core_en vss cparasitic c=10f
.ends cuprix
