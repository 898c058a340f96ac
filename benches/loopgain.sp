Cuprix loopgain: the replica regulator's loop gain, cut at the amplifier's input, both bands
* ----------------------------------------------------------------------------
* loopgain.sp: the regulator's loop gain in both bands
* ----------------------------------------------------------------------------
* The loop is cut inside the bias cell, so the deck places cuprix_analog_loopgain, which
* tools/loop_break.py writes from the bias cell's own netlist. There the divider's tap is
* fb_drive and MEA1's gate alone is fb. The 1 MH inductor closes the loop at DC, so the
* operating point is the macro's own, and the AC source drives the gate side through 10 F.
.include ../cells/cuprix.spice
.include ../build/netlist/loopgain.spice
.include common.spice
.include pins.spice
.param band=0 code=0 tune=0.6
Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog_loopgain

* Enables
Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
Vcen cen_s 0 {dvdd}
Rcen cen_s core_en 100

* Loop cut
Lcut xdut.xbias.fb_drive xdut.xbias.fb 1e6
Cinj inj xdut.xbias.fb 10
Vinj inj 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set fstart = 1
set fstop = 10e9
save v(xdut.xbias.fb) v(xdut.xbias.fb_drive) v(xdut.xbias.hg) v(xdut.xbias.xb) v(xdut.xbias.vref)
+ v(xdut.itail)

* Sweep limits first
* The file is started afresh, so a value left by an earlier run in the folder can never
* stand in for this one's.
echo "ac_start_hz = $fstart" > loopgain_op.txt
echo "ac_stop_hz = $fstop" >> loopgain_op.txt

* Bands 0 and 1
* band 1 by its pin's source: a reset frees the coils' filesources and crashes ngspice
let dv = @vdvdd[dc]
let b = 0
while b < 2
  if b > 0
    alter @vband[pwl] = [ 0 $&dv 1 $&dv ]
  end
  set idx = "$&b"
  op
  let hg = v(xdut.xbias.hg)
  let xb = v(xdut.xbias.xb)
  let fb = v(xdut.xbias.fb)
  let fbd = v(xdut.xbias.fb_drive)
  let vref = v(xdut.xbias.vref)
  let itl = v(xdut.itail)
  echo "hg_b$&b = $&hg" >> loopgain_op.txt
  echo "xb_b$&b = $&xb" >> loopgain_op.txt
  echo "fb_b$&b = $&fb" >> loopgain_op.txt
  echo "fb_drive_b$&b = $&fbd" >> loopgain_op.txt
  echo "vref_b$&b = $&vref" >> loopgain_op.txt
  echo "itail_b$&b = $&itl" >> loopgain_op.txt
  ac dec 40 $fstart $fstop
  let t = -v(xdut.xbias.fb_drive) / v(xdut.xbias.fb)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loopgain_ac_{$idx}.txt t_re t_im
  let b = b + 1
end
echo "bands = 2" >> loopgain_op.txt
.endc
