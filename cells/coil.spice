* ============================================================================
* coil.spice: lumped models of the coil sections and feeds
* ============================================================================

* Thermal noise of each loss
* ngspice's devices are silent in transient, and a balanced oscillator with no noise sits
* on its metastable point. Each Rp therefore carries its thermal noise, sigma =
* sqrt(4kT/Rp/(2 ts)) at 300 K, as seeded Gaussian samples every 20 ps that an XSPICE
* filesource interpolates (cells/coil_noise, one file a coil, written by
* tools/coil_noise.py). Linear interpolation keeps the noise within 0.5 dB of white up to
* 6 GHz. The filesource sets no breakpoints: trrandom's did, and its chain died when a step
* landed on its grid, after which the noise held its last value.
* ngspice lowercases a string on an instance, .param or .subckt line, so a file's path
* stands quoted in a .model line, the one place where it keeps its case: each coil kind
* holds both its files' sources, and side (0 for the tp half, 1 for the tn half) sets the
* one that carries current.
* A run past 1.5 us stops on the files' closing nan. Benches where nothing oscillates, or
* where the tank is driven, set coil_noise=0, which zeroes the current.
.param coil_noise=1 coil_noise_ts=20p

* ---- L1: 1.07 nH, sized from the high band's capacitance ----
* Series resistance for conductor loss, parallel for substrate loss: 1/Q(w) = Rs/(w L) + w L/Rp.
* L1 carries current in both bands, so it has Q = 12 at both band centres (w1 = 2 pi 2.3 GHz,
* w2 = 2 pi 5.5 GHz).
.subckt coil_l1 a b vss side=0
.param l=1.07n w1=1.4451e10 w2=3.4558e10 rp={12*l*(w1+w2)}
.param sigma={coil_noise*sqrt(4*1.380649e-23*300/rp/(2*coil_noise_ts))}
L1 a m {l}
R1 m b {l*w1*w2/(12*(w1+w2))}
Rp a b {rp}
Anp %id([a b]) coil_noise_p
Ann %id([a b]) coil_noise_n
.model coil_noise_p filesource(file="$ROOT/cells/coil_noise/l1p.txt" timerelative=true timescale={coil_noise_ts}
+ timeoffset={1 - coil_noise} amploffset=[0] amplscale=[{(1 - side)*sigma}])
.model coil_noise_n filesource(file="$ROOT/cells/coil_noise/l1n.txt" timerelative=true timescale={coil_noise_ts}
+ timeoffset={1 - coil_noise} amploffset=[0] amplscale=[{side*sigma}])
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
.subckt coil_l2 a b vss side=0
.param l=3.76n w0=1.4451e10 rp={24*l*w0}
.param sigma={coil_noise*sqrt(4*1.380649e-23*300/rp/(2*coil_noise_ts))}
L1 a m {l}
R1 m b {l*w0/24}
Rp a b {rp}
Anp %id([a b]) coil_noise_p
Ann %id([a b]) coil_noise_n
.model coil_noise_p filesource(file="$ROOT/cells/coil_noise/l2p.txt" timerelative=true timescale={coil_noise_ts}
+ timeoffset={1 - coil_noise} amploffset=[0] amplscale=[{(1 - side)*sigma}])
.model coil_noise_n filesource(file="$ROOT/cells/coil_noise/l2n.txt" timerelative=true timescale={coil_noise_ts}
+ timeoffset={1 - coil_noise} amploffset=[0] amplscale=[{side*sigma}])
Ca a vss 20f
Cb b vss 20f
.ends coil_l2
