v {xschem version=3.4.5 file_version=1.2}
# ----------------------------------------------------------------------------
# buffer.sch: differential buffer into the mixer quad
# ----------------------------------------------------------------------------
G {}
K {}
V {}
S {}
E {}
T {Gates AC-coupled from the tank by cap_cmim and biased from
the bias cell's vbn through rppd, so the stage's current follows the mirror, not the tank's
common mode. outp is driven from tn, so outp is in phase with tp (and outn with tn).
vbn at vss (bias_en low) turns the stage off. Junction areas: the kit's defaults (as/ad = 0).} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=tp}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=tn}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=outp}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gp}
T {300 fF coupling: 90 % of the tank swing reaches the gate (about 30 fF);
the tank sees about 27 fF a side} 40 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=tn}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=gn}
T {mirror of CCP} 40 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RGP w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=vbn}
T {20 kohm gate bias from vbn: 20k x 0.33 pF = 7 ns, a corner far below 2 GHz} 440 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RGN w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l7 lab=gn}
C {lab_pin.sym} 400 230 0 1 {name=l8 lab=vbn}
T {mirror of RGP} 440 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MBP l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {10u/0.13u: 4 vbn units (0.31 mA at rest, typ); driven by the tank's swing it averages about
1 mA (output common mode 0.8 V, typ), gain above 1 at 5.825 GHz on 60 fF plus its own drain;
gate about 30 fF (budget 40 fF)} 960 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MBN l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 920 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vss}
T {mirror of MBP} 960 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RLN w=2u l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l17 lab=vl}
C {lab_pin.sym} 1400 30 0 1 {name=l18 lab=outn}
T {400 ohm load: pole with 60 fF + 10 fF near 5.7 GHz; drops 0.4 V at 1 mA,
output common mode about 0.8 V} 1440 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RLP w=2u l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l19 lab=vl}
C {lab_pin.sym} 1400 230 0 1 {name=l20 lab=outp}
T {mirror of RLN} 1440 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=RCM w=10u l=0.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 1400 -270 0 1 {name=l22 lab=vl}
T {common-mode drop, 28 ohm: the loads' top sits 30-60 mV under avdd, so a drain
that overshoots when its device cuts off stays under avdd (F4); to first order the differential gain is unchanged} 1440 -340 0 0 0.18 0.18 {}
