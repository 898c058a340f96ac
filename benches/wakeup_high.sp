Cuprix wakeup_high: the whole circuit with the sequencer, from rest, high band, 700 ns
* ----------------------------------------------------------------------------
* wakeup_high.sp: wake-up of the whole circuit from rest, high band
* ----------------------------------------------------------------------------
* High band, code 0, tune 0.6 V: ready after N_BAND, the longer count
.param band=1 code=0 tune=0.6
.include wakeup.spice
.control
set wr_singlescale
set wr_vecnames
* An 8 ps cap, as in bandtoggle, which runs the high band too: at 5 GHz the low band's
* 16 ps would leave 12 points a period.
option reltol=1e-3 method=trap
tran 8p 700n 0 8p
wrdata wakeup.txt v(xdut.xana.tp) v(xdut.xana.tn) v(outp) v(outn) v(en) v(ready) v(xdut.bias_en) v(xdut.core_en) v(xdut.xana.itail) v(xdut.xana.itail_b) v(xdut.xana.xbias.vpb) v(xdut.xana.vgt) i(vavdd) i(vdvdd)
.endc
