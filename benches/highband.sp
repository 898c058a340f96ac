Cuprix highband: the high band at every code, tune 0.2 V and 1.0 V (16 points), one run
* ----------------------------------------------------------------------------
* highband.sp: the high band's 16 points in one transient
* ----------------------------------------------------------------------------
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
.param band=1 code=0 tune=0.2
Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog

* enables from dvdd-level bench drivers through 100 ohm
Vben ben_s 0 {dvdd}
Rben ben_s bias_en 100
Vcen cen_s 0 {dvdd}
Rcen cen_s core_en 100

.save v(xdut.tp) v(xdut.tn) v(outp) v(outn) i(vavdd) i(vdvdd) v(xdut.itail) v(xdut.itail_b)
+ v(xdut.la) v(xdut.xcore.sa) v(xdut.xcore.sb)

* Point times and step
* The first point runs 150 ns: at slow_hot, the slowest start, its swing moved 0.12 % and
* its frequency 0.002 % between the last two windows (design note 33).
* Each later point holds 40 ns after a step of bank bit 0 or 1, 60 ns after a tune step
* and 120 ns after bit 2's, whose point (code 0 at 1.0 V, the band's weakest) regrew its
* swing 1.8 % between the last two windows 60 ns after it at slow_hot (see the order below).
* step_cap and tran_reltol are raised only for the converged reference run.
.param tfirst=150n th_code=40n th_tune=60n th_bit2=120n step_cap=10p tran_reltol=1e-3
.csparam tfirst={tfirst} th_code={th_code} th_tune={th_tune} th_bit2={th_bit2} step_cap={step_cap} tran_reltol={tran_reltol}

* Step control at the band's bottom
* ngspice keeps one step cap for a whole run. This isolated 70 GHz source on a capacitor
* (a period longer than the 10 ps cap, so no step can skip a cycle) holds the step near
* 2 ps over the last 21 ns of the point that sets fmin (point 8, code 0 at 1.0 V), where
* trap's phase error at the cap would read the tank about 1.1 % low, the side that flatters
* an upper bound. It makes no breakpoints and shares no net with the macro. fmax (point 2,
* code 7 at 0.2 V) is read at the cap, about 1.1 % low, the side that does not flatter a
* lower bound (all five corners: design note 33).
* The window edges are whole params because numparam misreads a sum inside a B-line brace.
.param fine_span=21n
* Point 8 ends at tfirst + 6 th_code + th_tune + th_bit2.
.param fine_b0={tfirst + 6*th_code + th_tune + th_bit2 - fine_span} fine_b1={tfirst + 6*th_code + th_tune + th_bit2 + 1n}
Bfine fine 0 V = sin(4.398230e11*time) * 0.5 * (tanh((time - {fine_b0})/0.2n) - tanh((time - {fine_b1})/0.2n))
Cfine fine 0 1p

* one blocking-capacitor unit, for the corner's MIM value
XCREF cref 0 cap_cmim w=29.8u l=29.8u m=1
VCREF cref 0 0
.control
set wr_singlescale
set wr_vecnames
set numdgt=13

let tedge = 100p
let dv = @vdvdd[dc]

* The tank starts from the biased operating point on the coils' noise, and each point
* starts from the state of the one before.
* Each code at 0.2 V and 1.0 V, in an order that moves the tune only twice, because
* a tune step settles slowest (40 ns after one the frequency still moved up to 0.11 %
* between the last two windows, against 0.024 % after a step of bit 0 or 1, both bands at
* the five corners, design note 31):
* codes 4 5 7 6 at 0.2 V, 6 7 5 4 at 1.0 V, then 0 1 3 2 at 1.0 V and 2 3 1 0 at 0.2 V.
* Each step moves one bank bit or the tune, never more, and bit 2 is on first and only
* turns off: turning it on mid-run (code 2 to 6) let the high band's swing collapse to
* 45 % at slow_hot and regrow over more than 60 ns.
* A point holds th_code after a step of bit 0 or 1, th_tune after a tune step and th_bit2
* after bit 2's; band_post.py fails any point still moving over its last two windows.
* Each source holds the first point's level from time zero (a PWL ramps between entries).
compose codes values 4 5 7 6 6 7 5 4 0 1 3 2 2 3 1 0
compose tunes values 0.2 0.2 0.2 0.2 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 0.2 0.2 0.2 0.2
let tend = 0
let k = 0
while k lt 16
  let code = codes[k]
  let tune = tunes[k]
  let bit2 = floor(code/4)*dv
  let bit1 = (floor(code/2) - 2*floor(code/4))*dv
  let bit0 = (code - 2*floor(code/2))*dv
  let tstart = tend
  if k eq 0
    let tend = tfirst
    set pwl_tune = ( 0 $&tune )
    set pwl_code2 = ( 0 $&bit2 )
    set pwl_code1 = ( 0 $&bit1 )
    set pwl_code0 = ( 0 $&bit0 )
  else
    let hold = th_code
    if tune ne tune_before
      let hold = th_tune
    end
    if bit2 ne bit2_before
      let hold = th_bit2
    end
    let tend = tstart + hold
    let tstep = tstart + tedge
    set pwl_tune = ( $pwl_tune $&tstart $&tune_before $&tstep $&tune )
    set pwl_code2 = ( $pwl_code2 $&tstart $&bit2_before $&tstep $&bit2 )
    set pwl_code1 = ( $pwl_code1 $&tstart $&bit1_before $&tstep $&bit1 )
    set pwl_code0 = ( $pwl_code0 $&tstart $&bit0_before $&tstep $&bit0 )
  end
  let tune_before = tune
  let bit2_before = bit2
  let bit1_before = bit1
  let bit0_before = bit0
  echo "point $&k code $&code tune $&tune from $&tstart to $&tend" >> highband_points.txt
  let k = k + 1
end
alter @vtune[pwl] = [ $pwl_tune ]
alter @vcode2[pwl] = [ $pwl_code2 ]
alter @vcode1[pwl] = [ $pwl_code1 ]
alter @vcode0[pwl] = [ $pwl_code0 ]

op
let c_block = 9 * @c.xcref.c1[capacitance]
set c_block = $&c_block

* Trapezoidal integration with a 10 ps step cap at reltol 1e-3, for CI's time budget.
* The overlap read 122.95 MHz against 124.18 at a 7 ps cap (fast_hot), with the edges,
* swings, buffer and power unchanged in their fourth digit.
option reltol=$&tran_reltol method=trap
tran $&step_cap $&tend 0 $&step_cap
let tank = v(xdut.tp) - v(xdut.tn)
let buffer = v(outp) - v(outn)
let tail_drop = v(xdut.itail_b) - v(xdut.itail)
wrdata highband.txt tank buffer i(vavdd) i(vdvdd) tail_drop

* For review: the L2 switch's on-resistance over the last 25 ns. Its current is that of the
* 9-unit blocking capacitor CBA; the part of its voltage in phase with that current is
* taken, which leaves out the current into sa's own capacitance.
let v_switch = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let v_block = v(xdut.la) - v(xdut.xcore.sa)
linearize v_switch v_block
let i_switch = $c_block * deriv(v_block)
let n = length(v_switch)
let w_switch = v_switch[n-5000,n-1]
let w_current = i_switch[n-5000,n-1]
let review_l2_switch_ron_ohm = mean(w_switch * w_current) / mean(w_current * w_current)
print review_l2_switch_ron_ohm
.endc
