Cuprix lowband: the low band at every code, tune 0.2 V and 1.0 V (16 points)
* Whole circuit but the sequencer: bias_en and core_en are held high by bench drivers, so
* each point starts from the biased operating point (the tank at rest on its metastable
* point) and the coils' noise starts it. Each point runs 30 ns; band_post.py measures
* 18-30 ns of each: frequency and swing of tp-tn, the buffer's output on its load, and the
* power from avdd and dvdd.
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
.param band=0 code=0 tune=0.2
Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog
* the enables, from dvdd-level bench drivers through 100 ohm
Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
Vcen cen_s 0 {dvdd}
Rcen cen_s core_en 100
.save v(xdut.tp) v(xdut.tn) v(outp) v(outn) i(vavdd) i(vdvdd) v(xdut.itail) v(xdut.itail_b)
.control
set wr_singlescale
set wr_vecnames
let n = 0
foreach c 0 1 2 3 4 5 6 7
  foreach t 0.2 1.0
    alterparam code = $c
    alterparam tune = $t
    reset
    tran 8p 30n 0 8p
    set idx = "$&n"
    wrdata lowband_{$idx}.txt v(xdut.tp) v(xdut.tn) v(outp) v(outn) i(vavdd) i(vdvdd) v(xdut.itail) v(xdut.itail_b)
    echo "point $&n code $c tune $t" >> lowband_points.txt
    let n = n + 1
  end
end
.endc
