Cuprix pdown: power-down current into avdd, from one transient, band pins in every state
* ----------------------------------------------------------------------------
* pdown.sp: power-down current in every band and code state
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.param band=0 code=0 tune=0.6
* The coils' noise (cells/coil.spice) is not started: nothing here oscillates.
.param coil_noise=0
Xdut avdd dvdd 0 iref vtune band code2 code1 code0 en clk rst_n ready outp outn cuprix
* The first edge is at 3.0137 ns, off the 1 ps grid on which Icarus reports its events (as
* the d_cosim delay is). With trtol 7 a clock edge at 78.000 ns stopped a run with
* "Timestep too small" at a step of 1e-23 s.
Vclk clk_s 0 PULSE(0 {dvdd} 3.0137n 100p 100p 12.4n 25n)
Rclk clk_s clk 50
* en low throughout: the operating point is the power-down state
Ven en_s 0 0
Ren en_s en 100
Vrst rst_s 0 {dvdd}
Rrst rst_s rst_n 100
XRDYLOAD rdy_l ready dvdd 0 sg13g2_buf_1
* The 16 states: state s starts at 20 + 150 s ns (s <= 8), 1120 ns later for s > 8.
* Band 0 with codes 0-7, then band 1 with codes 0-7, each held 150 ns. The first state
* after the band's change is held 1250 ns while the L2 switch's 12 pF blocking capacitors
* recharge from avdd. All states are one transient, because the sequencer's Icarus
* simulation in d_cosim cannot be reset within a deck.
Vband band_s 0 PWL(0 {0*dvdd} 1220n {0*dvdd} 1220.1n {1*dvdd})
Rband band_s band 100
Vcode2 code2_s 0 PWL(0 {0*dvdd} 620n {0*dvdd} 620.1n {1*dvdd} 1220n {1*dvdd} 1220.1n {0*dvdd} 2920n {0*dvdd} 2920.1n {1*dvdd})
Rcode2 code2_s code2 100
Vcode1 code1_s 0 PWL(0 {0*dvdd} 320n {0*dvdd} 320.1n {1*dvdd} 620n {1*dvdd} 620.1n {0*dvdd} 920n {0*dvdd} 920.1n {1*dvdd}
+ 1220n {1*dvdd} 1220.1n {0*dvdd} 2620n {0*dvdd} 2620.1n {1*dvdd} 2920n {1*dvdd} 2920.1n {0*dvdd} 3220n {0*dvdd} 3220.1n {1*dvdd})
Rcode1 code1_s code1 100
Vcode0 code0_s 0 PWL(0 {0*dvdd} 170n {0*dvdd} 170.1n {1*dvdd} 320n {1*dvdd} 320.1n {0*dvdd} 470n {0*dvdd} 470.1n {1*dvdd}
+ 620n {1*dvdd} 620.1n {0*dvdd} 770n {0*dvdd} 770.1n {1*dvdd} 920n {1*dvdd} 920.1n {0*dvdd} 1070n {0*dvdd} 1070.1n {1*dvdd}
+ 1220n {1*dvdd} 1220.1n {0*dvdd} 2470n {0*dvdd} 2470.1n {1*dvdd} 2620n {1*dvdd} 2620.1n {0*dvdd} 2770n {0*dvdd} 2770.1n {1*dvdd}
+ 2920n {1*dvdd} 2920.1n {0*dvdd} 3070n {0*dvdd} 3070.1n {1*dvdd} 3220n {1*dvdd} 3220.1n {0*dvdd} 3370n {0*dvdd} 3370.1n {1*dvdd})
Rcode0 code0_s code0 100
.save i(vavdd) i(vdvdd) v(ready) v(band) v(code2) v(code1) v(code0)
.control
set wr_singlescale
set wr_vecnames
* Trapezoidal integration at reltol 1e-3, as the other sequencer benches
option reltol=1e-3 method=trap
tran 100p 3520n 0 1n
wrdata pdown.txt i(vavdd) i(vdvdd) v(ready) v(band) v(code2) v(code1) v(code0)
.endc
