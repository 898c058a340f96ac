Cuprix pushing: frequency against avdd at the low band's 2.4 GHz point
* ----------------------------------------------------------------------------
* pushing.sp: supply pushing at the low band's 2.4 GHz point
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
* Code 7, tune 1.0 V: 2.41 GHz at typ (lowband bench)
.param band=0 code=7 tune=1.0
* The macro's own supply, one level a transient: 1.08 V and 1.32 V for the slope across the
* range, and 60 mV inside the corner's own supply for the slope around it: 1.14 V, 1.26 V,
* or at typ 1.17 V and 1.23 V.
* Each level starts from its own operating point. After a supply step the frequency
* drifts for microseconds: at typ, 500 ns after a step from 1.32 V down to 1.17 V it still
* stood 0.06 % above that level's own run and fell (design note 32). From the operating
* point it moved 0.015 % from 100 to 250 ns (typ, 1.08 V), so a step would read the drift
* and not the pushing. Each level holds thold, and pushing_post.py fails a level whose
* frequency still moves over its last two 10 ns windows. At 90 ns against 120 ns the slope
* read 134.0 against 135.3 MHz/V at typ (design note 33), a stretch row missed either way.
.param vlocal_c={vdd > 1.26 ? vdd - 0.06 : (vdd < 1.14 ? vdd + 0.06 : vdd - 0.03)}
* vlocal_d is 0 outside typ: the control loop below skips a level of 0 V.
.param vlocal_d={vdd > 1.26 || vdd < 1.14 ? 0 : vdd + 0.03}
.param thold=90n
.csparam vlocal_c={vlocal_c} vlocal_d={vlocal_d} thold={thold}
Vpush avdd_push 0 1.08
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

* Trapezoidal integration at reltol 1e-3 with a 12 ps cap.
option reltol=1e-3 method=trap
let k = 0
foreach level 1.08 1.32 $&vlocal_c $&vlocal_d
  if $level gt 0
    alter vpush dc = $level
    tran 12p $&thold 0 12p
    let tank = v(xdut.tp) - v(xdut.tn)
    wrdata pushing_{$&k}.txt tank v(avdd_push)
    echo "level $&k avdd $level" >> pushing_levels.txt
    let k = k + 1
  end
end
.endc
