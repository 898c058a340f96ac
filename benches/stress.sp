Cuprix stress: terminal voltages of the thin-oxide devices at the largest swings
* ----------------------------------------------------------------------------
* stress.sp: thin-oxide stress at both bands' extremes
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
.param band=0 code=7 tune=0.2
Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog

* Enables
Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
Vcen cen_s 0 {dvdd}
Rcen cen_s core_en 100

* Saved nodes
* Exactly the terminals of the thin-oxide devices (stress_post.py --vectors lists them).
.save v(avdd) v(band) v(bias_en) v(code0) v(code1) v(code2) v(core_en) v(iref) v(outn) v(outp)
+ v(vtune) v(xdut.ct) v(xdut.itail) v(xdut.itail_b) v(xdut.tn) v(xdut.tp) v(xdut.vbn)
+ v(xdut.vgt) v(xdut.vlo) v(xdut.vmid) v(xdut.xbias.bandb0) v(xdut.xbias.cenb0) v(xdut.xbias.dtop)
+ v(xdut.xbias.en) v(xdut.xbias.enb) v(xdut.xbias.enb0) v(xdut.xbias.hi) v(xdut.xbias.hn1)
+ v(xdut.xbias.nma) v(xdut.xbias.nmh) v(xdut.xbias.nml) v(xdut.xbias.tn1) v(xdut.xbias.ton)
+ v(xdut.xbias.tonb) v(xdut.xbias.vbp) v(xdut.xbias.vpb) v(xdut.xbias.xb) v(xdut.xbias.xd)
+ v(xdut.xbuf.gn) v(xdut.xbuf.gp) v(xdut.xcore.bl) v(xdut.xcore.bs0) v(xdut.xcore.bs1)
+ v(xdut.xcore.bs2) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.gb)
+ v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.xcore.gsw) v(xdut.xcore.gvn) v(xdut.xcore.gvp)
+ v(xdut.xcore.rx0) v(xdut.xcore.rx1) v(xdut.xcore.rx2) v(xdut.xcore.rxb) v(xdut.xcore.rxe)
+ v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.sd0) v(xdut.xcore.sd1) v(xdut.xcore.sd2)
+ v(xdut.xcore.x0n) v(xdut.xcore.x0p) v(xdut.xcore.x1n) v(xdut.xcore.x1p) v(xdut.xcore.x2n)
+ v(xdut.xcore.x2p)

* Points
* Code 7 has every bank switch off and code 0 every one on; each at both tune ends. Every
* point runs 150 ns from its operating point and keeps 115-150 ns, because sa and the
* varactor gates drift for about 100 ns after start-up (sa's peak falls 30 mV from 30 to
* 230 ns at fast_cold). stress_post.py reads 120-150 ns.
.control
set wr_singlescale
set wr_vecnames
let n = 0

* Low band
foreach c 7 0
  foreach t 0.2 1.0
    alterparam band = 0
    alterparam code = $c
    alterparam tune = $t
    reset
    tran 8p 150n 115n 8p
    set idx = "$&n"
    wrdata stress_{$idx}.txt v(avdd) v(band) v(bias_en) v(code0) v(code1) v(code2) v(core_en) v(iref) v(outn)
+ v(outp) v(vtune) v(xdut.ct) v(xdut.itail) v(xdut.itail_b) v(xdut.tn) v(xdut.tp)
+ v(xdut.vbn) v(xdut.vgt) v(xdut.vlo) v(xdut.vmid) v(xdut.xbias.bandb0) v(xdut.xbias.cenb0)
+ v(xdut.xbias.dtop) v(xdut.xbias.en) v(xdut.xbias.enb) v(xdut.xbias.enb0)
+ v(xdut.xbias.hi) v(xdut.xbias.hn1) v(xdut.xbias.nma) v(xdut.xbias.nmh)
+ v(xdut.xbias.nml) v(xdut.xbias.tn1) v(xdut.xbias.ton) v(xdut.xbias.tonb)
+ v(xdut.xbias.vbp) v(xdut.xbias.vpb) v(xdut.xbias.xb) v(xdut.xbias.xd) v(xdut.xbuf.gn)
+ v(xdut.xbuf.gp) v(xdut.xcore.bl) v(xdut.xcore.bs0) v(xdut.xcore.bs1) v(xdut.xcore.bs2)
+ v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.gb) v(xdut.xcore.gp1)
+ v(xdut.xcore.gp2) v(xdut.xcore.gsw) v(xdut.xcore.gvn) v(xdut.xcore.gvp)
+ v(xdut.xcore.rx0) v(xdut.xcore.rx1) v(xdut.xcore.rx2) v(xdut.xcore.rxb)
+ v(xdut.xcore.rxe) v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.sd0)
+ v(xdut.xcore.sd1) v(xdut.xcore.sd2) v(xdut.xcore.x0n) v(xdut.xcore.x0p)
+ v(xdut.xcore.x1n) v(xdut.xcore.x1p) v(xdut.xcore.x2n) v(xdut.xcore.x2p)
    echo "point $&n band 0 code $c tune $t" >> stress_points.txt
    let n = n + 1
  end
end

* High band
foreach c 7 0
  foreach t 0.2 1.0
    alterparam band = 1
    alterparam code = $c
    alterparam tune = $t
    reset
    tran 4p 150n 115n 4p
    set idx = "$&n"
    wrdata stress_{$idx}.txt v(avdd) v(band) v(bias_en) v(code0) v(code1) v(code2) v(core_en) v(iref) v(outn)
+ v(outp) v(vtune) v(xdut.ct) v(xdut.itail) v(xdut.itail_b) v(xdut.tn) v(xdut.tp)
+ v(xdut.vbn) v(xdut.vgt) v(xdut.vlo) v(xdut.vmid) v(xdut.xbias.bandb0) v(xdut.xbias.cenb0)
+ v(xdut.xbias.dtop) v(xdut.xbias.en) v(xdut.xbias.enb) v(xdut.xbias.enb0)
+ v(xdut.xbias.hi) v(xdut.xbias.hn1) v(xdut.xbias.nma) v(xdut.xbias.nmh)
+ v(xdut.xbias.nml) v(xdut.xbias.tn1) v(xdut.xbias.ton) v(xdut.xbias.tonb)
+ v(xdut.xbias.vbp) v(xdut.xbias.vpb) v(xdut.xbias.xb) v(xdut.xbias.xd) v(xdut.xbuf.gn)
+ v(xdut.xbuf.gp) v(xdut.xcore.bl) v(xdut.xcore.bs0) v(xdut.xcore.bs1) v(xdut.xcore.bs2)
+ v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.gb) v(xdut.xcore.gp1)
+ v(xdut.xcore.gp2) v(xdut.xcore.gsw) v(xdut.xcore.gvn) v(xdut.xcore.gvp)
+ v(xdut.xcore.rx0) v(xdut.xcore.rx1) v(xdut.xcore.rx2) v(xdut.xcore.rxb)
+ v(xdut.xcore.rxe) v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.sd0)
+ v(xdut.xcore.sd1) v(xdut.xcore.sd2) v(xdut.xcore.x0n) v(xdut.xcore.x0p)
+ v(xdut.xcore.x1n) v(xdut.xcore.x1p) v(xdut.xcore.x2n) v(xdut.xcore.x2p)
    echo "point $&n band 1 code $c tune $t" >> stress_points.txt
    let n = n + 1
  end
end
rusage time
.endc
