v {xschem version=3.4.5 file_version=1.2}
# ----------------------------------------------------------------------------
# core.sch: oscillator core with the switchable tank
# ----------------------------------------------------------------------------
G {}
K {}
V {}
S {}
E {}
T {Coils are outside (cells/coil.spice).
Junction areas: as/ad/ps/pd are left 0, so the kit's sg13_lv models compute them from w and ng.
Fingers are 2 um wide throughout (w/ng = 2u).} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -450 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -390 0 0 {name=p3 lab=itail}
C {iopin.sym} -600 -360 0 0 {name=p4 lab=tp}
C {iopin.sym} -600 -330 0 0 {name=p5 lab=tn}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=la}
C {iopin.sym} -600 -270 0 0 {name=p7 lab=lb}
C {iopin.sym} -600 -240 0 0 {name=p8 lab=vtune}
C {iopin.sym} -600 -210 0 0 {name=p9 lab=band}
C {iopin.sym} -600 -180 0 0 {name=p10 lab=code2}
C {iopin.sym} -600 -150 0 0 {name=p11 lab=code1}
C {iopin.sym} -600 -120 0 0 {name=p12 lab=code0}
C {iopin.sym} -600 -90 0 0 {name=p13 lab=vgp}
C {iopin.sym} -600 -60 0 0 {name=p14 lab=ct}
C {iopin.sym} -600 -30 0 0 {name=p15 lab=core_en}
C {iopin.sym} -600 0 0 0 {name=p16 lab=vmid}
C {iopin.sym} -600 30 0 0 {name=p17 lab=vvg}
C {iopin.sym} -600 60 0 0 {name=p18 lab=vlo}
T {--- Cross-coupled pairs ---} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {NMOS pair: 20u/0.13u gives gm about 12 mS at 1.25 mA a side (high band),
loop gain >= 2.5 at the least-gain point; no wider, to hold fixed C near 0.4 pF} 60 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {mirror of MN1} 60 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=itail}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=gp1}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=tp}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=itail}
T {PMOS pair: 2x the NMOS width for a similar gm; it is also the tail: its gates are AC-coupled
from the opposite drain and DC-biased from the bias cell's PMOS diode (vgp), so it mirrors that
diode (x4 a side). Its source sits a header's drop below avdd and its drain at Vgs(NMOS), which
leaves it about 0.3 V of Vsd at slow_cold (a tail in series had none, R7).
Well tied to its source (itail): no body effect} 560 -100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=itail}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=gp2}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=tn}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=itail}
T {mirror of MP1} 560 150 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CCP1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l131 lab=tn}
C {lab_pin.sym} 800 -170 0 1 {name=l132 lab=gp1}
T {1 pF cross-coupling to MP1's gate (about 0.1 pF): 90 % of the swing reaches it} 840 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CCP2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l133 lab=tp}
C {lab_pin.sym} 800 330 0 1 {name=l134 lab=gp2}
T {mirror of CCP1} 840 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RGP1 w=0.5u l=19.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l135 lab=gp1}
C {lab_pin.sym} 1000 -170 0 1 {name=l136 lab=vgp}
T {10 kohm gate bias from vgp: an estimated 7 % of the tank's loss a side; 10k x 1.1 pF = 11 ns.
Cut from 15 kohm together with RVP/RVN and RSA/RSB: the high band at slow_hot lost 0.9 % of swing
(0.699 to 0.693 V) and rose 0.05-0.2 % in frequency (highband bench, 100 ns a point)} 1040 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RGP2 w=0.5u l=19.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 1 {name=l137 lab=gp2}
C {lab_pin.sym} 1000 330 0 1 {name=l138 lab=vgp}
T {mirror of RGP1} 1040 260 0 0 0.18 0.18 {}
T {--- L2 switch, DC-isolated (R1): la - CBA - sa - MSW - sb - CBB - lb ---} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CBA model=cap_cmim w=29.8u l=29.8u m=9 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l19 lab=la}
C {lab_pin.sym} 0 530 0 1 {name=l20 lab=sa}
T {12 pF blocking as 9 units (the generator stops at 30 um): 2.7 ohm at 4.9 GHz, under 10 % of w L1;
top plate on la, so the bottom plate's substrate capacitance sits on the switch side} 40 440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CBB model=cap_cmim w=29.8u l=29.8u m=9 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l21 lab=lb}
C {lab_pin.sym} 0 730 0 1 {name=l22 lab=sb}
T {mirror of CBA} 40 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MSW l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l23 lab=sa}
C {lab_pin.sym} 480 600 0 0 {name=l24 lab=gsw}
C {lab_pin.sym} 520 630 0 1 {name=l25 lab=sb}
C {lab_pin.sym} 520 600 0 1 {name=l26 lab=vss}
T {200u: Ron 3.33 ohm typ, 3.92 slow_cold, 4.82 slow_hot with drain and source at vss (highband bench, CI of 0b0a8a6), 5.32 slow_hot at vlo, in series with 2 w L1 = 74 ohm in the high band. Off, its drain-source
wiring and junctions sit across la-lb and compress the low band (design note 15), so it is no wider;
gate at avdd, drain and source at vlo when on} 560 540 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RSA w=0.5u l=3.72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 1 {name=l27 lab=sa}
C {lab_pin.sym} 900 630 0 1 {name=l28 lab=bl}
T {2 kohm: holds sa at vlo (on) or vmid (off: at avdd the swing took sa to 2.03 V above the bulk, F4);
loads la with an estimated 20 % of the low band's loss (slow_hot low-band swing 1.05 V, lowband bench);
12 pF x 2k = 24 ns: a band change settles within 10 % in 83 ns at slow_cold (bandtoggle bench)} 940 560 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RSB w=0.5u l=3.72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 1 {name=l29 lab=sb}
C {lab_pin.sym} 900 830 0 1 {name=l30 lab=bl}
T {mirror of RSA} 940 780 0 0 0.18 0.18 {}
T {--- Bank: 1:2:4 cap_cmim with 1:2:4 switches; bit k on (code bit 0) shorts xkp-xkn ---} 0 930 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=CB0P model=cap_cmim w=8.0u l=8.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 1 {name=l31 lab=tp}
C {lab_pin.sym} 0 1080 0 1 {name=l32 lab=x0p}
T {unit 97 fF: step of about 72 fF on-off, the LSB that the varactor overlaps about 1.2 times;
8.0 um rather than 7.3 widens the low band's ratio about 3 %, room for the quadrature coupler's load} 40 990 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=CB0N model=cap_cmim w=8.0u l=8.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 1 {name=l33 lab=tn}
C {lab_pin.sym} 0 1280 0 1 {name=l34 lab=x0n}
T {mirror of CB0P} 40 1190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1150 0 0 {name=MB0 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1120 0 1 {name=l35 lab=x0p}
C {lab_pin.sym} 480 1150 0 0 {name=l36 lab=g0}
C {lab_pin.sym} 520 1180 0 1 {name=l37 lab=x0n}
C {lab_pin.sym} 520 1150 0 1 {name=l38 lab=vss}
T {32u: Ron about 21 ohm, Q of the unit about 30 at 5.8 GHz when on;
off, its junctions (about 30 fF) leave the unit an off/on ratio of about 0.27} 560 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 1150 0 0 {name=RB0P w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1120 0 1 {name=l39 lab=x0p}
C {lab_pin.sym} 900 1180 0 1 {name=l40 lab=bs0}
T {20 kohm: bias at vlo (on) or vmid (off, about avdd x 0.45, so drain plus swing stays under avdd); light on the tank} 940 1110 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 1350 0 0 {name=RB0N w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1320 0 1 {name=l41 lab=x0n}
C {lab_pin.sym} 900 1380 0 1 {name=l42 lab=bs0}
T {mirror of RB0P} 940 1310 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1550 0 0 {name=CB1P model=cap_cmim w=8.0u l=8.0u m=2 spiceprefix=X}
C {lab_pin.sym} 0 1520 0 1 {name=l43 lab=tp}
C {lab_pin.sym} 0 1580 0 1 {name=l44 lab=x1p}
T {2 units} 40 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=CB1N model=cap_cmim w=8.0u l=8.0u m=2 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 1 {name=l45 lab=tn}
C {lab_pin.sym} 0 1780 0 1 {name=l46 lab=x1n}
T {2 units} 40 1690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1650 0 0 {name=MB1 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1620 0 1 {name=l47 lab=x1p}
C {lab_pin.sym} 480 1650 0 0 {name=l48 lab=g1}
C {lab_pin.sym} 520 1680 0 1 {name=l49 lab=x1n}
C {lab_pin.sym} 520 1650 0 1 {name=l50 lab=vss}
T {2x MB0: same Q and off/on ratio as the unit} 560 1590 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 1650 0 0 {name=RB1P w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1620 0 1 {name=l51 lab=x1p}
C {lab_pin.sym} 900 1680 0 1 {name=l52 lab=bs1}
T {as RB0P} 940 1610 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 1850 0 0 {name=RB1N w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1820 0 1 {name=l53 lab=x1n}
C {lab_pin.sym} 900 1880 0 1 {name=l54 lab=bs1}
T {as RB0P} 940 1810 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2050 0 0 {name=CB2P model=cap_cmim w=8.0u l=8.0u m=4 spiceprefix=X}
C {lab_pin.sym} 0 2020 0 1 {name=l55 lab=tp}
C {lab_pin.sym} 0 2080 0 1 {name=l56 lab=x2p}
T {4 units} 40 1990 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2250 0 0 {name=CB2N model=cap_cmim w=8.0u l=8.0u m=4 spiceprefix=X}
C {lab_pin.sym} 0 2220 0 1 {name=l57 lab=tn}
C {lab_pin.sym} 0 2280 0 1 {name=l58 lab=x2n}
T {4 units} 40 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2150 0 0 {name=MB2 l=0.13u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2120 0 1 {name=l59 lab=x2p}
C {lab_pin.sym} 480 2150 0 0 {name=l60 lab=g2}
C {lab_pin.sym} 520 2180 0 1 {name=l61 lab=x2n}
C {lab_pin.sym} 520 2150 0 1 {name=l62 lab=vss}
T {4x MB0} 560 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 2150 0 0 {name=RB2P w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2120 0 1 {name=l63 lab=x2p}
C {lab_pin.sym} 900 2180 0 1 {name=l64 lab=bs2}
T {as RB0P} 940 2110 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 2350 0 0 {name=RB2N w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2320 0 1 {name=l65 lab=x2n}
C {lab_pin.sym} 900 2380 0 1 {name=l66 lab=bs2}
T {as RB0P} 940 2310 0 0 0.18 0.18 {}
T {--- Varactors: tank - CV - gate; gate biased at vvg by RV; drain, source and well at vtune ---} 0 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CVP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l67 lab=tp}
C {lab_pin.sym} 0 2630 0 1 {name=l68 lab=gvp}
T {1 pF coupling: passes about 85 % of the varactor's swing of C;
it decouples the C-V curve from the tank's common mode} 40 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CVN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l69 lab=tn}
C {lab_pin.sym} 0 2830 0 1 {name=l70 lab=gvn}
T {mirror of CVP} 40 2740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2700 0 0 {name=MVP l=0.5u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l71 lab=vtune}
C {lab_pin.sym} 480 2700 0 0 {name=l72 lab=gvp}
C {lab_pin.sym} 520 2730 0 1 {name=l73 lab=vtune}
C {lab_pin.sym} 520 2700 0 1 {name=l74 lab=vtune}
T {Inversion-mode PMOS varactor, 48u/0.5u: about 1.2 bank steps of C averaged over the
real swing (from a transient, R5); transition (Vsg about |Vth|) inside 0.2-1.0 V; L = 0.5u for Q} 560 2640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2900 0 0 {name=MVN l=0.5u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2870 0 1 {name=l75 lab=vtune}
C {lab_pin.sym} 480 2900 0 0 {name=l76 lab=gvn}
C {lab_pin.sym} 520 2930 0 1 {name=l77 lab=vtune}
C {lab_pin.sym} 520 2900 0 1 {name=l78 lab=vtune}
T {mirror of MVP} 560 2850 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 2700 0 0 {name=RVP w=0.5u l=19.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2670 0 1 {name=l79 lab=gvp}
C {lab_pin.sym} 900 2730 0 1 {name=l80 lab=vvg}
T {10 kohm gate bias to vvg: about 9 % of the low band's tank loss; 10k x 1.1 pF = 11 ns} 940 2660 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 2900 0 0 {name=RVN w=0.5u l=19.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2870 0 1 {name=l81 lab=gvn}
C {lab_pin.sym} 900 2930 0 1 {name=l82 lab=vvg}
T {mirror of RVP} 940 2860 0 0 0.18 0.18 {}
T {--- Receivers and drivers (avdd domain). Logic pins are dvdd-level; each is received by an
inverter whose PMOS is narrow and long, since at avdd 1.32 V with dvdd 1.08 V a '1' leaves it
Vsg = 0.24 V (R12); the drivers after it see full avdd swings. ---} 1600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MRXBP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l83 lab=avdd}
C {lab_pin.sym} 1580 0 0 0 {name=l84 lab=band}
C {lab_pin.sym} 1620 30 0 1 {name=l85 lab=rxb}
C {lab_pin.sym} 1620 0 0 1 {name=l86 lab=avdd}
T {receiver PMOS 0.3u/1u: about 40 nA at Vsg 0.24 V, ff 105 C} 1660 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MRXBN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l87 lab=rxb}
C {lab_pin.sym} 1580 100 0 0 {name=l88 lab=band}
C {lab_pin.sym} 1620 130 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l90 lab=vss}
T {receiver NMOS 0.3u/0.5u: twice the PMOS's W/L, so it trips well below a 1.08 V '1'} 1660 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MDB1P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} 2280 0 0 0 {name=l92 lab=rxb}
C {lab_pin.sym} 2320 30 0 1 {name=l93 lab=gsw}
C {lab_pin.sym} 2320 0 0 1 {name=l94 lab=avdd}
T {L2 switch gate driver (gsw = band): 16u/8u, for a gate 2.3 times the bank's largest, as MDG0P. At fast_cold the off switch's
ripple takes gsw 10 mV below vss in the low band (18 mV at 4u/2u); the 7 mV above avdd in the high band does not depend on the width} 2360 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MDB1N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l95 lab=gsw}
C {lab_pin.sym} 2280 100 0 0 {name=l96 lab=rxb}
C {lab_pin.sym} 2320 130 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MDB2P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l99 lab=vmid}
C {lab_pin.sym} 2980 0 0 0 {name=l100 lab=gb}
C {lab_pin.sym} 3020 30 0 1 {name=l101 lab=bl}
C {lab_pin.sym} 3020 0 0 1 {name=l102 lab=avdd}
T {L2 switch drain/source bias driver (bl = not band, vmid or vlo): 8u/4u. Into the high band the capacitors discharge
into vlo (0.63 kohm and CDL), and the tank's amplitude settles to 1 % in 172 ns at slow_cold (bandtoggle bench);
into the low band they charge from vmid (about 6 kohm), about 200 ns} 3060 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MDB2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l103 lab=bl}
C {lab_pin.sym} 2980 100 0 0 {name=l104 lab=gb}
C {lab_pin.sym} 3020 130 0 1 {name=l105 lab=vlo}
C {lab_pin.sym} 3020 100 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MRX0P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l107 lab=avdd}
C {lab_pin.sym} 1580 300 0 0 {name=l108 lab=code0}
C {lab_pin.sym} 1620 330 0 1 {name=l109 lab=rx0}
C {lab_pin.sym} 1620 300 0 1 {name=l110 lab=avdd}
T {receiver, as MRXBP} 1660 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MRX0N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l111 lab=rx0}
C {lab_pin.sym} 1580 400 0 0 {name=l112 lab=code0}
C {lab_pin.sym} 1620 430 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MDC0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l115 lab=avdd}
C {lab_pin.sym} 2280 300 0 0 {name=l116 lab=rx0}
C {lab_pin.sym} 2320 330 0 1 {name=l117 lab=sd0}
C {lab_pin.sym} 2320 300 0 1 {name=l118 lab=avdd}
T {bit 0 logic copy (sd0 = code0): feeds the gate driver} 2360 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MDC0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l119 lab=sd0}
C {lab_pin.sym} 2280 400 0 0 {name=l120 lab=rx0}
C {lab_pin.sym} 2320 430 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2320 400 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MDG0P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l123 lab=avdd}
C {lab_pin.sym} 2980 300 0 0 {name=l124 lab=sd0}
C {lab_pin.sym} 3020 330 0 1 {name=l125 lab=g0}
C {lab_pin.sym} 3020 300 0 1 {name=l126 lab=avdd}
T {bit 0 gate driver (g0 = not code0, on at code bit 0): 8u/4u, NMOS half as wide for balanced edges. An on switch's channel
couples the tank's ripple into its gate, and at twice the oscillation frequency the gate's reactance is near the driver's
resistance, so width helps slowly: at fast_cold g2 still rides 17 mV above avdd (23 mV at 2u/1u)} 3060 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MDG0N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l127 lab=g0}
C {lab_pin.sym} 2980 400 0 0 {name=l128 lab=sd0}
C {lab_pin.sym} 3020 430 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 3020 400 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MRX1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l131 lab=avdd}
C {lab_pin.sym} 1580 600 0 0 {name=l132 lab=code1}
C {lab_pin.sym} 1620 630 0 1 {name=l133 lab=rx1}
C {lab_pin.sym} 1620 600 0 1 {name=l134 lab=avdd}
T {receiver, as MRXBP} 1660 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MRX1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l135 lab=rx1}
C {lab_pin.sym} 1580 700 0 0 {name=l136 lab=code1}
C {lab_pin.sym} 1620 730 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MDC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l139 lab=avdd}
C {lab_pin.sym} 2280 600 0 0 {name=l140 lab=rx1}
C {lab_pin.sym} 2320 630 0 1 {name=l141 lab=sd1}
C {lab_pin.sym} 2320 600 0 1 {name=l142 lab=avdd}
T {bit 1 logic copy, as MDC0P} 2360 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=MDC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l143 lab=sd1}
C {lab_pin.sym} 2280 700 0 0 {name=l144 lab=rx1}
C {lab_pin.sym} 2320 730 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2320 700 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MDG1P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l147 lab=avdd}
C {lab_pin.sym} 2980 600 0 0 {name=l148 lab=sd1}
C {lab_pin.sym} 3020 630 0 1 {name=l149 lab=g1}
C {lab_pin.sym} 3020 600 0 1 {name=l150 lab=avdd}
T {bit 1 gate driver, as MDG0P} 3060 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MDG1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l151 lab=g1}
C {lab_pin.sym} 2980 700 0 0 {name=l152 lab=sd1}
C {lab_pin.sym} 3020 730 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3020 700 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MRX2P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l155 lab=avdd}
C {lab_pin.sym} 1580 900 0 0 {name=l156 lab=code2}
C {lab_pin.sym} 1620 930 0 1 {name=l157 lab=rx2}
C {lab_pin.sym} 1620 900 0 1 {name=l158 lab=avdd}
T {receiver, as MRXBP} 1660 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MRX2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l159 lab=rx2}
C {lab_pin.sym} 1580 1000 0 0 {name=l160 lab=code2}
C {lab_pin.sym} 1620 1030 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=MDC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l163 lab=avdd}
C {lab_pin.sym} 2280 900 0 0 {name=l164 lab=rx2}
C {lab_pin.sym} 2320 930 0 1 {name=l165 lab=sd2}
C {lab_pin.sym} 2320 900 0 1 {name=l166 lab=avdd}
T {bit 2 logic copy, as MDC0P} 2360 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MDC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l167 lab=sd2}
C {lab_pin.sym} 2280 1000 0 0 {name=l168 lab=rx2}
C {lab_pin.sym} 2320 1030 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2320 1000 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MDG2P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l171 lab=avdd}
C {lab_pin.sym} 2980 900 0 0 {name=l172 lab=sd2}
C {lab_pin.sym} 3020 930 0 1 {name=l173 lab=g2}
C {lab_pin.sym} 3020 900 0 1 {name=l174 lab=avdd}
T {bit 2 gate driver, as MDG0P} 3060 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=MDG2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l175 lab=g2}
C {lab_pin.sym} 2980 1000 0 0 {name=l176 lab=sd2}
C {lab_pin.sym} 3020 1030 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 3020 1000 0 1 {name=l178 lab=vss}
T {--- band: full-swing copy for the bl driver ---} 2300 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1300 0 0 {name=MDB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l1001 lab=avdd}
C {lab_pin.sym} 2280 1300 0 0 {name=l1002 lab=rxb}
C {lab_pin.sym} 2320 1330 0 1 {name=l1003 lab=gb}
C {lab_pin.sym} 2320 1300 0 1 {name=l1004 lab=avdd}
T {gb = band, 0 to avdd} 2360 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MDB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l1005 lab=gb}
C {lab_pin.sym} 2280 1400 0 0 {name=l1006 lab=rxb}
C {lab_pin.sym} 2320 1430 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 2320 1400 0 1 {name=l1008 lab=vss}
T {--- Power-down: the centre tap to vss while core_en is low, so the tank's common mode collapses at once ---} 4000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MRXEP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l1009 lab=avdd}
C {lab_pin.sym} 3980 0 0 0 {name=l1010 lab=core_en}
C {lab_pin.sym} 4020 30 0 1 {name=l1011 lab=rxe}
C {lab_pin.sym} 4020 0 0 1 {name=l1012 lab=avdd}
T {receiver, as MRXBP} 4060 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 100 0 0 {name=MRXEN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 70 0 1 {name=l1013 lab=rxe}
C {lab_pin.sym} 3980 100 0 0 {name=l1014 lab=core_en}
C {lab_pin.sym} 4020 130 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} 4020 100 0 1 {name=l1016 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=MCT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=l1017 lab=ct}
C {lab_pin.sym} 3980 300 0 0 {name=l1018 lab=rxe}
C {lab_pin.sym} 4020 330 0 1 {name=l1019 lab=vss}
C {lab_pin.sym} 4020 300 0 1 {name=l1020 lab=vss}
T {4u: about 0.3 kohm, drains the common mode's 27 pF in under 10 ns; off, its junction sits on ct, an AC ground} 4060 260 0 0 0.18 0.18 {}
T {--- Decoupling of the switches' off and on levels and the varactor-gate reference (divider in the bias cell) ---} 4000 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4000 650 0 0 {name=CDM model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 620 0 1 {name=l1021 lab=vmid}
C {lab_pin.sym} 4000 680 0 1 {name=l1022 lab=vss}
T {1 pF: holds vmid, the off switches' drain/source level, against the bias drivers' edges} 4040 590 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4000 850 0 0 {name=CDV model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 820 0 1 {name=l1023 lab=vvg}
C {lab_pin.sym} 4000 880 0 1 {name=l1024 lab=vss}
T {1 pF: AC ground for the varactor gates' bias resistors} 4040 790 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4000 1050 0 0 {name=CDL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1020 0 1 {name=l1025 lab=vlo}
C {lab_pin.sym} 4000 1080 0 1 {name=l1026 lab=vss}
T {1 pF: holds vlo, the on switches' drain/source level, against the bias drivers' edges} 4040 990 0 0 0.18 0.18 {}
C {lab_pin.sym} 5200 1330 0 1 {name=l1052 lab=vss}
T {bit 0 drain/source bias driver (bs0 = code0, vmid or vlo): 1u/0.5u, loads only 20 kohm resistors. NMOS source on vlo, bulk on vss} 3760 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 300 0 0 {name=MDS0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 270 0 1 {name=l3000 lab=vmid}
C {lab_pin.sym} 3680 300 0 0 {name=l3001 lab=rx0}
C {lab_pin.sym} 3720 330 0 1 {name=l3002 lab=bs0}
C {lab_pin.sym} 3720 300 0 1 {name=l3003 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 400 0 0 {name=MDS0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 370 0 1 {name=l3004 lab=bs0}
C {lab_pin.sym} 3680 400 0 0 {name=l3005 lab=rx0}
C {lab_pin.sym} 3720 430 0 1 {name=l3006 lab=vlo}
C {lab_pin.sym} 3720 400 0 1 {name=l3007 lab=vss}
T {bit 1 drain/source bias driver, as MDS0P} 3760 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 600 0 0 {name=MDS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 570 0 1 {name=l3010 lab=vmid}
C {lab_pin.sym} 3680 600 0 0 {name=l3011 lab=rx1}
C {lab_pin.sym} 3720 630 0 1 {name=l3012 lab=bs1}
C {lab_pin.sym} 3720 600 0 1 {name=l3013 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 700 0 0 {name=MDS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 670 0 1 {name=l3014 lab=bs1}
C {lab_pin.sym} 3680 700 0 0 {name=l3015 lab=rx1}
C {lab_pin.sym} 3720 730 0 1 {name=l3016 lab=vlo}
C {lab_pin.sym} 3720 700 0 1 {name=l3017 lab=vss}
T {bit 2 drain/source bias driver, as MDS0P} 3760 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 900 0 0 {name=MDS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 870 0 1 {name=l3020 lab=vmid}
C {lab_pin.sym} 3680 900 0 0 {name=l3021 lab=rx2}
C {lab_pin.sym} 3720 930 0 1 {name=l3022 lab=bs2}
C {lab_pin.sym} 3720 900 0 1 {name=l3023 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1000 0 0 {name=MDS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 1 {name=l3024 lab=bs2}
C {lab_pin.sym} 3680 1000 0 0 {name=l3025 lab=rx2}
C {lab_pin.sym} 3720 1030 0 1 {name=l3026 lab=vlo}
C {lab_pin.sym} 3720 1000 0 1 {name=l3027 lab=vss}
