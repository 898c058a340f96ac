Cuprix wakeup: the whole circuit with the sequencer, from rest, 700 ns
* ----------------------------------------------------------------------------
* wakeup.sp: wake-up of the whole circuit from rest, low band
* ----------------------------------------------------------------------------
* Low band, code 0 (the lowest-frequency code), tune 0.6 V
.param band=0 code=0 tune=0.6
.include wakeup.spice
.control
set wr_singlescale
set wr_vecnames
* Trapezoidal integration at reltol 1e-3 with a 16 ps cap: at typ a 12 ps cap read within
* 0.03 % of gear at reltol 1e-4 with 8 ps (vbuf_v 0.99305 against 0.99319 V, ready_ns the
* same) at half its CPU, and 16 ps reads vbuf_v within 0.1 % of 12 ps.
option reltol=1e-3 method=trap
tran 16p 700n 0 16p
wrdata wakeup.txt v(xdut.xana.tp) v(xdut.xana.tn) v(outp) v(outn) v(en) v(ready) v(xdut.bias_en) v(xdut.core_en) v(xdut.xana.itail) v(xdut.xana.itail_b) v(xdut.xana.xbias.vpb) v(xdut.xana.vgt) i(vavdd) i(vdvdd)
.endc
