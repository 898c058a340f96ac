* ============================================================================
* coil.spice: lumped models of the coil sections and feeds
* ============================================================================

* Thermal noise of each loss
* ngspice's devices are silent in transient, and a balanced oscillator with no noise sits
* on its metastable point. Each loss therefore carries its thermal noise as a seeded
* Gaussian current (trrandom, 100 ps steps) across Rp, sigma = sqrt(4kT/Rp/(2 ts)).
* Benches that only power the macro down start it after their run (coil_noise_td), since
* each step is a breakpoint that holds the time step to a few ps.
.param coil_noise_td=0

* ---- L1: 1.07 nH, sized from the high band's capacitance ----
* Series resistance for conductor loss, parallel for substrate loss: 1/Q(w) = Rs/(w L) + w L/Rp.
* L1 carries current in both bands, so it has Q = 12 at both band centres (w1 = 2 pi 2.3 GHz,
* w2 = 2 pi 5.5 GHz).
.subckt coil_l1 a b vss
.param l=1.07n w1=1.4451e10 w2=3.4558e10
L1 a m {l}
R1 m b {l*w1*w2/(12*(w1+w2))}
Rp a b {12*l*(w1+w2)}
In a b dc 0 trrandom(2 100p {coil_noise_td} 0.36u 0)
Ca a vss 15f
Cb b vss 15f
.ends coil_l1

* ---- Feed from a tap to the L2 switch: in series with L1 in the high band, a stub in the low ----
.subckt coil_feed a b vss
.param l=0.1n w2=3.4558e10
L1 a m {l}
R1 m b {l*w2/12}
Ca a vss 2.5f
Cb b vss 2.5f
.ends coil_feed

* ---- L2: 3.76 nH, sized from the low band's capacitance with la's term L2/(1 - w^2 L2 C_la) ----
* L2 carries current only in the low band, so Q = 12 at w0 = 2 pi 2.3 GHz is its peak.
.subckt coil_l2 a b vss
.param l=3.76n w0=1.4451e10
L1 a m {l}
R1 m b {l*w0/24}
Rp a b {24*l*w0}
In a b dc 0 trrandom(2 100p {coil_noise_td} 0.25u 0)
Ca a vss 20f
Cb b vss 20f
.ends coil_l2
