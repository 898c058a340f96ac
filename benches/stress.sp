Cuprix stress: terminal voltages of the thin-oxide devices at the largest swings
* ----------------------------------------------------------------------------
* stress.sp: thin-oxide stress at both bands' extremes
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
.param band={stress_band} code=7 tune=0.2
Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog
Vpoint point 0 {stress_band}

* Enables
Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
Vcen cen_s 0 {dvdd}
Rcen cen_s core_en 100

* Saved nodes
* Exactly the terminals of the thin-oxide devices (stress_post.py --vectors lists them).
.save v(avdd) v(band) v(bias_en) v(code0) v(code1) v(code2) v(core_en) v(iref) v(outn) v(outp)
+ v(vtune) v(xdut.ct) v(xdut.itail) v(xdut.itail_b) v(xdut.tn) v(xdut.tp) v(xdut.vbn)
+ v(xdut.vgt) v(xdut.vlo) v(xdut.vmid) v(xdut.xbias.bandb0) v(xdut.xbias.cenb0)
+ v(xdut.xbias.dtop) v(xdut.xbias.eat) v(xdut.xbias.eatn) v(xdut.xbias.en) v(xdut.xbias.enb)
+ v(xdut.xbias.enb0) v(xdut.xbias.eon) v(xdut.xbias.fb) v(xdut.xbias.fbs) v(xdut.xbias.hg)
+ v(xdut.xbias.hi) v(xdut.xbias.hn1) v(xdut.xbias.nma) v(xdut.xbias.nmh) v(xdut.xbias.nml)
+ v(xdut.xbias.o1) v(xdut.xbias.o2) v(xdut.xbias.tn1) v(xdut.xbias.ton) v(xdut.xbias.tonb)
+ v(xdut.xbias.vbp) v(xdut.xbias.vpb) v(xdut.xbias.vref) v(xdut.xbias.xb) v(xdut.xbias.xd)
+ v(xdut.xbias.xr) v(xdut.xbias.xt) v(xdut.xbuf.gn) v(xdut.xbuf.gp) v(xdut.xcore.bl)
+ v(xdut.xcore.bs0) v(xdut.xcore.bs1) v(xdut.xcore.bs2) v(xdut.xcore.g0) v(xdut.xcore.g1)
+ v(xdut.xcore.g2) v(xdut.xcore.gb) v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.xcore.gsw)
+ v(xdut.xcore.gvn) v(xdut.xcore.gvp) v(xdut.xcore.rx0) v(xdut.xcore.rx1) v(xdut.xcore.rx2)
+ v(xdut.xcore.rxb) v(xdut.xcore.rxe) v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.sd0)
+ v(xdut.xcore.sd1) v(xdut.xcore.sd2) v(xdut.xcore.x0n) v(xdut.xcore.x0p) v(xdut.xcore.x1n)
+ v(xdut.xcore.x1p) v(xdut.xcore.x2n) v(xdut.xcore.x2p)

* Points
* One band a run, chosen by stress_band (signoff's 'at'), and its four extremes in turn:
* code 7 (every bank switch off) at tune 0.2 and 1.0 V, then code 0 (every one on) at 1.0
* and 0.2 V, so that each step moves the tune or clears the bank bits, and no bit is set
* mid-run (setting one let the high band's swing collapse and regrow, note 15).
* The first point runs 150 ns from its operating point, because sa and the varactor gates
* drift for about 100 ns after start-up (sa's peak falls 30 mV from 30 to 230 ns at
* fast_cold). A later point holds th_code after the bank step and th_tune after a tune
* step, which settles slower: at 60 ns the varactors still moved 12.5 mV between the
* window's halves at slow_cold (make crossings). stress_post.py reads the last 30 ns of each
* point and fails where a group moves more than 10 mV between the window's halves.
* Step cap 8 ps in the low band and 5 ps in the high band. Against 4 ps the high band's
* points read within 0.42 mV of it at fast_cold and fast_hot, at 16-19 % less CPU.
.param tfirst=150n th_code=60n th_tune=100n
.csparam tfirst={tfirst} th_code={th_code} th_tune={th_tune}
.control
set wr_singlescale
set wr_vecnames
set numdgt=7
let b = @vpoint[dc]
let dv = @vdvdd[dc]
let tedge = 100p
let step = 8e-12 - 3e-12*b
let k = 0
let tend = 0
foreach c 7 7 0 0
  let tune = 0.2 + 0.8*((k gt 0.5) and (k lt 2.5))
  let code = $c
  let bit = floor(code/4)*dv
  let tstart = tend
  if k eq 0
    let tend = tfirst
    set pwl_tune = ( 0 $&tune )
    set pwl_bit = ( 0 $&bit )
  end
  if k gt 0
    let tend = tstart + th_code
    if tune ne tune_before
      let tend = tstart + th_tune
    end
    let tstep = tstart + tedge
    set pwl_tune = ( $pwl_tune $&tstart $&tune_before $&tstep $&tune )
    set pwl_bit = ( $pwl_bit $&tstart $&bit_before $&tstep $&bit )
  end
  let tune_before = tune
  let bit_before = bit
  echo "point $&k band $&b code $&code tune $&tune from $&tstart to $&tend" >> stress_points.txt
  let k = k + 1
end
alter @vtune[pwl] = [ $pwl_tune ]
alter @vcode2[pwl] = [ $pwl_bit ]
alter @vcode1[pwl] = [ $pwl_bit ]
alter @vcode0[pwl] = [ $pwl_bit ]
let tsave = tfirst - 35n
option reltol=1e-3 method=trap
tran $&step $&tend $&tsave $&step
wrdata stress.txt v(avdd) v(band) v(bias_en) v(code0) v(code1) v(code2) v(core_en)
+ v(iref) v(outn) v(outp) v(vtune) v(xdut.ct) v(xdut.itail) v(xdut.itail_b) v(xdut.tn)
+ v(xdut.tp) v(xdut.vbn) v(xdut.vgt) v(xdut.vlo) v(xdut.vmid) v(xdut.xbias.bandb0)
+ v(xdut.xbias.cenb0) v(xdut.xbias.dtop) v(xdut.xbias.eat) v(xdut.xbias.eatn) v(xdut.xbias.en)
+ v(xdut.xbias.enb) v(xdut.xbias.enb0) v(xdut.xbias.eon) v(xdut.xbias.fb) v(xdut.xbias.fbs)
+ v(xdut.xbias.hg) v(xdut.xbias.hi) v(xdut.xbias.hn1) v(xdut.xbias.nma) v(xdut.xbias.nmh)
+ v(xdut.xbias.nml) v(xdut.xbias.o1) v(xdut.xbias.o2) v(xdut.xbias.tn1) v(xdut.xbias.ton)
+ v(xdut.xbias.tonb) v(xdut.xbias.vbp) v(xdut.xbias.vpb) v(xdut.xbias.vref) v(xdut.xbias.xb)
+ v(xdut.xbias.xd) v(xdut.xbias.xr) v(xdut.xbias.xt) v(xdut.xbuf.gn) v(xdut.xbuf.gp)
+ v(xdut.xcore.bl) v(xdut.xcore.bs0) v(xdut.xcore.bs1) v(xdut.xcore.bs2) v(xdut.xcore.g0)
+ v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.gb) v(xdut.xcore.gp1) v(xdut.xcore.gp2)
+ v(xdut.xcore.gsw) v(xdut.xcore.gvn) v(xdut.xcore.gvp) v(xdut.xcore.rx0) v(xdut.xcore.rx1)
+ v(xdut.xcore.rx2) v(xdut.xcore.rxb) v(xdut.xcore.rxe) v(xdut.xcore.sa) v(xdut.xcore.sb)
+ v(xdut.xcore.sd0) v(xdut.xcore.sd1) v(xdut.xcore.sd2) v(xdut.xcore.x0n) v(xdut.xcore.x0p)
+ v(xdut.xcore.x1n) v(xdut.xcore.x1p) v(xdut.xcore.x2n) v(xdut.xcore.x2p)
.endc
