* ----------------------------------------------------------------------------
* pins.spice: band and code pins held at their .params
* ----------------------------------------------------------------------------

* Band and code pins: dvdd-level bench drivers through 100 ohm, with 100 ps edges where they move.
* band toggles at tband (default 1 s: never, within a run).
.param tband=1
Vband band_s 0 PWL(0 {band*dvdd} {tband} {band*dvdd} {tband+100p} {(1-band)*dvdd})
Rband band_s band 100
Vcode2 code2_s 0 {floor(code/4)*dvdd}
Rcode2 code2_s code2 100
Vcode1 code1_s 0 {(floor(code/2)-2*floor(code/4))*dvdd}
Rcode1 code1_s code1 100
Vcode0 code0_s 0 {(code-2*floor(code/2))*dvdd}
Rcode0 code0_s code0 100
