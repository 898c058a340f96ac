Cuprix bandtoggle: band toggled while the macro runs (R11; second review, case 1), 800 ns
* ----------------------------------------------------------------------------
* bandtoggle.sp: band change while the macro runs
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
* band goes high at tband, once ready has risen (about 430 ns)
.param band=0 code=0 tune=0.6 tband=450n
Xdut avdd dvdd 0 iref vtune band code2 code1 code0 en clk rst_n ready outp outn cuprix
* 40 MHz clock
* The first edge is at 3.0137 ns, off the 1 ps grid on which Icarus reports its events (as
* the d_cosim delay is). With trtol 7 a clock edge at 78.000 ns stopped a run with
* "Timestep too small" at a step of 1e-23 s.
Vclk clk_s 0 PULSE(0 {dvdd} 3.0137n 100p 100p 12.4n 25n)
Rclk clk_s clk 50
* en rises at 10 ns
Ven en_s 0 PWL(0 0 10n 0 10.1n {dvdd})
Ren en_s en 100
Vrst rst_s 0 {dvdd}
Rrst rst_s rst_n 100
XRDYLOAD rdy_l ready dvdd 0 sg13g2_buf_1
.save v(xdut.xana.tp) v(xdut.xana.tn) v(outp) v(outn) v(band) v(ready) v(xdut.xana.xcore.sa)
.control
set wr_singlescale
set wr_vecnames
* Trapezoidal integration at reltol 1e-3 with a 12 ps cap, 18 points a period at the high
* band's 4.4 GHz. Against an 8 ps cap at slow_cold drop_ns read 53.422 ns against 53.415,
* amp_err_pct 0.305 against 0.333 and freq_err_pct 0.0284 against 0.0118 (design note 33).
option reltol=1e-3 method=trap
tran 12p 800n 0 12p
wrdata bandtoggle.txt v(xdut.xana.tp) v(xdut.xana.tn) v(outp) v(outn) v(band) v(ready) v(xdut.xana.xcore.sa)
.endc
