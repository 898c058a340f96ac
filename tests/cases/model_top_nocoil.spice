* A top level whose tank has lost its coils
.subckt cuprix_analog avdd vss iref vtune band code2 code1 code0 bias_en core_en outp outn
Xcore avdd vss itail tp tn la lb vtune band code2 code1 code0 vgt ct core_en vmid vvg core
Xbuf avdd vss tp tn vbn outp outn buffer
XCWTP tp vss cparasitic c=20f
.ends cuprix_analog
