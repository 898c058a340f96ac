Cuprix startup: the core released from rest at the least loop gain, 315 ns
* Whole circuit but the sequencer, in the high band at code 0 and tune 1.0 V (the most
* capacitance on the smallest inductance: the least tank resistance, the least loop gain).
* bias_en is high from the start; the operating point has core_en low (tail off, no initial
* condition); core_en rises at 10 ns and the coils' thermal noise is all that starts it.
* startup_post.py: swing_v, the tank swing averaged over 250-300 ns after the release.
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
.param band=1 code=0 tune=1.0
Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog
Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
Vcen cen_s 0 PWL(0 0 10n 0 10.1n {dvdd})
Rcen cen_s core_en 100
.save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(core_en)
.control
set wr_singlescale
set wr_vecnames
tran 4p 315n 0 4p
wrdata startup.txt v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(core_en)
.endc
