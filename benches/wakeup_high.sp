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
* A 12 ps cap, as in bandtoggle, which runs the high band too: 18 points a period at
* 4.4 GHz. Against an 8 ps cap at slow_cold ready_ns read 293.41 ns against 293.408,
* amp_err_pct 5.796 against 5.755 and freq_err_pct 0.0378 against 0.0307 (design note 33).
option reltol=1e-3 method=trap
tran 12p 700n 0 12p
wrdata wakeup.txt v(xdut.xana.tp) v(xdut.xana.tn) v(outp) v(outn) v(en) v(ready) v(xdut.bias_en) v(xdut.core_en) v(xdut.xana.itail) v(xdut.xana.itail_b) v(xdut.xana.xbias.vpb) v(xdut.xana.vgt) i(vavdd) i(vdvdd)
.endc
