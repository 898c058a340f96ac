* A top level with coils, for the model bench's split
.subckt cuprix_analog avdd vss iref vtune band code2 code1 code0 bias_en core_en outp outn
Xcore avdd vss itail tp tn la lb vtune band code2 code1 code0 vgt ct core_en vmid vvg core
Xbuf avdd vss tp tn vbn outp outn buffer
XL1P tp ta vss coil_l1 side=0
XL2P ta ct vss coil_l2 side=0
XL2N ct tb vss coil_l2 side=1
XL1N tb tn vss coil_l1 side=1
XFA ta la vss coil_feed
XFB tb lb vss coil_feed
XCWTP tp vss cparasitic c=20f
.ends cuprix_analog
