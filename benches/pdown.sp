Cuprix pdown: power-down current into avdd, from transients, band pins in every state
* The whole circuit with the sequencer. Two kinds of case, each a transient whose avdd current
* is averaged over its last 100 ns, after it has settled:
*   case 0-15: en low from the start (the operating point is the power-down state), the clock
*              running, band 0 and 1 with every code 0-7;
*   case 16:   the macro woken and running in the low band, ready high, then the clock
*              stopped at 475 ns and en dropped at 500 ns with no clock edge after it (R10).
* The reference current comes from the bench's own supply (common.spice), so the figure
* excludes it. pdown_post.py prints iavdd_ua, the most over the cases, and each case.
.include ../cells/cuprix.spice
.include common.spice
.param band=0 code=0 tune=0.6 en_on=1 ncycles=1000
* The coils' noise (cells/coil.spice) starts only in the case that wakes the macro.
.param coil_noise_td=1
Xdut avdd dvdd 0 iref vtune band code2 code1 code0 en clk rst_n ready outp outn cuprix
* 40 MHz clock through 50 ohm, 100 ps edges; it stops after ncycles cycles
Vclk clk_s 0 PULSE(0 {dvdd} 3n 100p 100p 12.4n 25n {ncycles})
Rclk clk_s clk 50
* en: low throughout (en_on = 0), or high from 10 ns to 500 ns (en_on = 1)
Ven en_s 0 PWL(0 0 10n 0 10.1n {en_on*dvdd} 500n {en_on*dvdd} 500.1n 0)
Ren en_s en 100
Vrst rst_s 0 {dvdd}
Rrst rst_s rst_n 100
XRDYLOAD rdy_l ready dvdd 0 sg13g2_buf_1
.save i(vavdd) i(vdvdd) v(ready) v(en)
.control
set wr_singlescale
set wr_vecnames
let n = 0
foreach b 0 1
  foreach c 0 1 2 3 4 5 6 7
    alterparam band = $b
    alterparam code = $c
    alterparam en_on = 0
    alterparam ncycles = 1000
    reset
    tran 100p 150n 0 1n
    set idx = "$&n"
    wrdata pdown_{$idx}.txt i(vavdd) i(vdvdd) v(ready) v(en)
    echo "case $&n band $b code $c en 0 clock running" >> pdown_cases.txt
    let n = n + 1
  end
end
alterparam band = 0
alterparam code = 0
alterparam coil_noise_td = 0
alterparam en_on = 1
alterparam ncycles = 19
reset
tran 20p 650n 0 20p
set idx = "$&n"
wrdata pdown_{$idx}.txt i(vavdd) i(vdvdd) v(ready) v(en)
echo "case $&n band 0 code 0 en dropped at 500 ns, clock stopped at 475 ns, ready high before" >> pdown_cases.txt
.endc
