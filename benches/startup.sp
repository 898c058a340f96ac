Cuprix startup: the core released from rest at the least loop gain, 315 ns
* ----------------------------------------------------------------------------
* startup.sp: start-up from rest at the least loop gain
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
* High band, code 0, tune 1.0 V: the most capacitance on the smallest inductance, so the
* least tank resistance and the least loop gain
.param band=1 code=0 tune=1.0
Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog
Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
* core_en rises at 10 ns from an operating point with the tail off and no initial
* condition, so the coils' thermal noise alone starts the core.
Vcen cen_s 0 PWL(0 0 10n 0 10.1n {dvdd})
Rcen cen_s core_en 100
.save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(core_en)
.control
set wr_singlescale
set wr_vecnames
* Trapezoidal integration at reltol 1e-3 with a 16 ps cap: gear damps the tank, and at
* slow_hot it read the swing 0.4 % lower than trap with 5 ps (0.70043 against 0.70333 V).
* Against an 8 ps cap the swing 250-300 ns after the release reads 0.10 % lower at typ
* (0.93830 against 0.93923 V) and 0.02 % lower at slow_hot (0.53459 against 0.53470 V),
* in a run of 66,753 Newton iterations at typ against 76,945 for the 215 ns run at 8 ps that
* read 150-200 ns (design note 33).
option reltol=1e-3 method=trap
tran 16p 315n 0 16p
wrdata startup.txt v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(core_en)
.endc
