Cuprix pushing: frequency against avdd at the low band's 2.4 GHz point
* ----------------------------------------------------------------------------
* pushing.sp: supply pushing at the low band's 2.4 GHz point
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
* Code 7, tune 1.0 V: 2.41 GHz at typ (lowband bench)
.param band=0 code=7 tune=1.0
* The macro's own supply steps from 1.08 V to 1.32 V at 250 ns; the blocking capacitors of
* the L2 switch take about 200 ns to settle to 0.05 % from the start. After the step the
* regulator, open at 1.08 V, takes over and settles in about 250 ns at slow_cold.
* Then 150 ns at 60 mV inside the corner's own supply, and at typ a second 150 ns, so that
* the slope is also read around that supply: 1.08-1.14 V, 1.26-1.32 V or 1.17-1.23 V.
.param vlocal_c={vdd > 1.26 ? vdd - 0.06 : (vdd < 1.14 ? vdd + 0.06 : vdd - 0.03)}
.param vlocal_d={vdd + 0.03} tend={vdd > 1.26 || vdd < 1.14 ? 710n : 860n}
.csparam tend={tend}
Vpush avdd_push 0 PWL(0 1.08 250n 1.08 251n 1.32 560n 1.32 561n {vlocal_c} 710n {vlocal_c} 711n {vlocal_d})
Xdut avdd_push 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog

Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
Vcen cen_s 0 {dvdd}
Rcen cen_s core_en 100

.save v(xdut.tp) v(xdut.tn) v(avdd_push)
.control
set wr_singlescale
set wr_vecnames
set numdgt=13

option reltol=1e-3 method=trap
tran 12p $&tend 0 12p
let tank = v(xdut.tp) - v(xdut.tn)
wrdata pushing.txt tank v(avdd_push)
.endc
