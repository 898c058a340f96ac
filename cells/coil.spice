* Cuprix coil models: each coil section and its feed line as one lumped model.
*
* The kit has no inductor model and the coils are not drawn, so each section is
* L with a series resistance Rs (conductor loss, Q rising with f) and a parallel
* resistance Rp (substrate loss, Q falling with f), and its shunt capacitance to
* ground split between the two ends.
*
*   1/Q(w) = Rs/(w L) + w L/Rp
*
* L1 carries current in both bands, so Q = 12 at both band centres, w1 = 2 pi 2.3 GHz
* and w2 = 2 pi 5.5 GHz:  Rs = L w1 w2 / (12 (w1 + w2)),  Rp = 12 L (w1 + w2).
* (Q peaks at 13.2 near 3.6 GHz between them.)
* L2 carries current in the low band only, so Q = 12 at w0 = 2 pi 2.3 GHz, its peak:
*   Rs = L w0 / 24,  Rp = 24 L w0.
*
* Values (half circuit; the differential coil is tp-L1-la-L2-ct-L2-lb-L1-tn):
*   L1 = 1.05 nH: sized from the high band's capacitance (about 0.55-0.95 pF a side)
*        for 4.7-6.3 GHz at typical. It includes the feed from the la/lb tap to the
*        L2 switch (about 0.1 nH of its total; architecture R4), so the switch's series
*        path is inside this model, not added after it.
*   L2 = 3.78 nH: sized from the low band's capacitance together with la's own
*        capacitance (the switch's off junction through its blocking capacitor and the
*        coils' shunt capacitance), which makes L2 look like L2/(1 - w^2 L2 C_la).
*   Shunt capacitance: 15 fF at each end of L1 and 20 fF at each end of L2, estimates
*   for spirals of this size with their feed lines.
*
* Noise in transient: ngspice's devices are silent in transient, and a balanced oscillator
* with no noise would sit on its metastable point. So each coil's loss carries its own
* thermal noise, In: Gaussian white current (trrandom, which repeats for a given seed)
* across Rp with sigma = sqrt(4 k T / Rp * 1/(2 ts)) at T = 300 K and ts = 100 ps:
* 0.37 uA for L1 (Rp = 618 ohm), 0.25 uA for L2 (Rp = 1.31 kohm). Its sample-and-hold
* spectrum is 2.5 dB below flat at 5.8 GHz, which only moves start-up by a fraction of a
* cycle; each step is a breakpoint that shortens ngspice's time step, so no finer one is
* used. It sets the start-up from rest at the real noise floor (about sqrt(kT/C), some
* 60 uV on the tank). The noise starts at coil_noise_td (default 0): a bench that measures
* only a powered-down macro sets it past its run, since the ringing it excites in the tank
* holds ngspice's time step to a few ps for nothing.
.param coil_noise_td=0

.subckt coil_l1 a b vss
.param l=1.07n w1=1.4451e10 w2=3.4558e10
L1 a m {l}
R1 m b {l*w1*w2/(12*(w1+w2))}
Rp a b {12*l*(w1+w2)}
In a b dc 0 trrandom(2 100p {coil_noise_td} 0.37u 0)
Ca a vss 15f
Cb b vss 15f
.ends coil_l1

.subckt coil_feed a b vss
.param l=0.1n w2=3.4558e10
L1 a m {l}
R1 m b {l*w2/12}
Ca a vss 2.5f
Cb b vss 2.5f
.ends coil_feed

.subckt coil_l2 a b vss
.param l=3.80n w0=1.4451e10
L1 a m {l}
R1 m b {l*w0/24}
Rp a b {24*l*w0}
In a b dc 0 trrandom(2 100p {coil_noise_td} 0.25u 0)
Ca a vss 20f
Cb b vss 20f
.ends coil_l2
