Cuprix clockstop: en dropped with the clock stopped (R10), 1.0 us
* ----------------------------------------------------------------------------
* clockstop.sp: en dropped with the clock stopped
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
.param band=0 code=0 tune=0.6
Xdut avdd dvdd 0 iref vtune band code2 code1 code0 en clk rst_n ready outp outn cuprix
* 19 cycles only: the last edge is at 453 ns, after ready has risen (about 430 ns)
* The first edge is at 3.0137 ns, off the 1 ps grid on which Icarus reports its events (as
* the d_cosim delay is). With trtol 7 a clock edge at 78.000 ns stopped a run with
* "Timestep too small" at a step of 1e-23 s.
Vclk clk_s 0 PULSE(0 {dvdd} 3.0137n 100p 100p 12.4n 25n 19)
Rclk clk_s clk 50
* en rises at 10 ns and falls at 500 ns, with no clock edge after it
Ven en_s 0 PWL(0 0 10n 0 10.1n {dvdd} 500n {dvdd} 500.1n 0)
Ren en_s en 100
Vrst rst_s 0 {dvdd}
Rrst rst_s rst_n 100
XRDYLOAD rdy_l ready dvdd 0 sg13g2_buf_1
.save i(vavdd) v(ready) v(en) v(clk)
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3 method=trap
tran 20p 1000n 0 20p
wrdata clockstop.txt i(vavdd) v(ready) v(en) v(clk)
.endc
