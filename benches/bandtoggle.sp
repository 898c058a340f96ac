Cuprix bandtoggle: band toggled while the macro runs (R11; second review, case 1), 800 ns
* The whole circuit with the sequencer. en rises at 10 ns in the low band, code 0, tune
* 0.6 V; at 450 ns, with ready high (it rises at about 430 ns), band goes high. bandtoggle_post.py prints drop_ns (band's
* edge to ready falling), ready_ns (band's edge to ready rising again), amp_err_pct and
* freq_err_pct (the buffer output at that moment against its means over 700-800 ns), and
* for review the time the tank takes to settle after the band's edge.
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
.param band=0 code=0 tune=0.6 tband=450n
Xdut avdd dvdd 0 iref vtune band code2 code1 code0 en clk rst_n ready outp outn cuprix
Vclk clk_s 0 PULSE(0 {dvdd} 3n 100p 100p 12.4n 25n)
Rclk clk_s clk 50
Ven en_s 0 PWL(0 0 10n 0 10.1n {dvdd})
Ren en_s en 100
Vrst rst_s 0 {dvdd}
Rrst rst_s rst_n 100
XRDYLOAD rdy_l ready dvdd 0 sg13g2_buf_1
.save v(xdut.xana.tp) v(xdut.xana.tn) v(outp) v(outn) v(band) v(ready) v(xdut.xana.xcore.sa)
.control
set wr_singlescale
set wr_vecnames
tran 8p 800n 0 8p
wrdata bandtoggle.txt v(xdut.xana.tp) v(xdut.xana.tn) v(outp) v(outn) v(band) v(ready) v(xdut.xana.xcore.sa)
.endc
