* ----------------------------------------------------------------------------
* wakeup.spice: circuit and sources of the wake-up benches
* ----------------------------------------------------------------------------
* The including deck sets band, code and tune and runs the transient. This file sets no
* .param of them, because in ngspice the last .param wins and a row's `at` comes first.
.include ../cells/cuprix.spice
.include common.spice
.include pins.spice
Xdut avdd dvdd 0 iref vtune band code2 code1 code0 en clk rst_n ready outp outn cuprix

* 40 MHz clock from a bench generator through 50 ohm, 100 ps edges
* The first edge is at 3.0137 ns, off the 1 ps grid on which Icarus reports its events (as
* the d_cosim delay is). With trtol 7 a clock edge at 78.000 ns stopped a run with
* "Timestep too small" at a step of 1e-23 s.
Vclk clk_s 0 PULSE(0 {dvdd} 3.0137n 100p 100p 12.4n 25n)
Rclk clk_s clk 50

* en rises at 10 ns from the power-down operating point; rst_n stays high
Ven en_s 0 PWL(0 0 10n 0 10.1n {dvdd})
Ren en_s en 100
Vrst rst_s 0 {dvdd}
Rrst rst_s rst_n 100

* ready's load: the radio's logic input, a kit buffer
XRDYLOAD rdy_l ready dvdd 0 sg13g2_buf_1

.save v(xdut.xana.tp) v(xdut.xana.tn) v(outp) v(outn) v(en) v(ready) v(xdut.bias_en) v(xdut.core_en)
+ v(xdut.xana.itail) v(xdut.xana.itail_b) v(xdut.xana.xbias.vpb) v(xdut.xana.vgt) i(vavdd) i(vdvdd)
