Cuprix pnoise: phase-noise estimate at 1 MHz from the low band's 2.4 GHz point
* ----------------------------------------------------------------------------
* pnoise.sp: tank swing, input-referred noise and tank Q at 2.4 GHz
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
* Code 7, tune 1.0 V: 2.41 GHz at typ (lowband bench)
.param band=0 code=7 tune=1.0
Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog

Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
Vcen cen_s 0 {dvdd}
Rcen cen_s core_en 100

* test current into tp and out of tn, for .noise's input referral and the Q's impedance
Itest xdut.tn xdut.tp dc 0 ac 1

* One gate-bias rppd alone, to show that the kit's poly resistors make noise
XRTEST rtest 0 0 rppd w=0.5u l=19.14u m=1 b=0
Irtest rtest 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=13

* swing and frequency of the running oscillator
save v(xdut.tp) v(xdut.tn)
* Trapezoidal integration with a 12 ps cap, read over 100-120 ns. At typ it gave -116.51
* dBc/Hz against -116.50 from gear with an 8 ps cap over 130-150 ns; in the same trap run the
* swing moved 0.02 % and the frequency 0.009 % from 100-120 ns to 130-150 ns (design note 33).
option reltol=1e-3 method=trap
tran 12p 120n 0 12p
let tank = v(xdut.tp) - v(xdut.tn)
wrdata pnoise_tran.txt tank
option reltol=1e-4

* .noise runs only with every vector saved once a save list is given
save all

* rppd's own noise: inoise * onoise = 4kT/R * R (plots noise1 and noise2; the tank's
* noise below makes noise3 and noise4)
noise v(rtest) irtest lin 2 2.3g 2.5g
setplot noise1
wrdata pnoise_rppd.txt inoise_spectrum onoise_spectrum
setplot tran1

* Noise of every source referred to the tank's test current, at the operating point with
* the core enabled. The default sparse solver: KLU breaks .noise.
noise v(xdut.tp, xdut.tn) itest lin 11 2.0g 2.8g
setplot noise3
wrdata pnoise_noise.txt inoise_spectrum onoise_spectrum
setplot tran1

* Tank impedance with the core disabled: its loss alone
alter vcen dc = 0
ac lin 801 1.5g 3.5g
let zmag = mag(v(xdut.tp, xdut.tn))
let zphase = ph(v(xdut.tp, xdut.tn))
wrdata pnoise_ac.txt zmag zphase
.endc
