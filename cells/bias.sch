v {xschem version=3.4.5 file_version=1.2}
# ----------------------------------------------------------------------------
# bias.sch: reference mirrors, tail bias and divider
# ----------------------------------------------------------------------------
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -1000 0 0 {name=p1 lab=avdd}
C {iopin.sym} -1800 -960 0 0 {name=p2 lab=vss}
C {iopin.sym} -1800 -920 0 0 {name=p3 lab=iref}
C {iopin.sym} -1800 -880 0 0 {name=p4 lab=bias_en}
C {iopin.sym} -1800 -840 0 0 {name=p5 lab=core_en}
C {iopin.sym} -1800 -800 0 0 {name=p6 lab=band}
C {iopin.sym} -1800 -760 0 0 {name=p7 lab=itail}
C {iopin.sym} -1800 -720 0 0 {name=p8 lab=vbn}
C {iopin.sym} -1800 -680 0 0 {name=p9 lab=vgt}
C {iopin.sym} -1800 -640 0 0 {name=p10 lab=vmid}
C {iopin.sym} -1800 -600 0 0 {name=p11 lab=vvg}
C {iopin.sym} -1800 -560 0 0 {name=p12 lab=vlo}
T {Junction areas (as/ad/ps/pd) are left 0: the kit's sg13_lv models then compute them from w and ng.} -1400 -1640 0 0 0.30 0.30 {}
T {Bulks: every PMOS to avdd but diode B and MPVR, whose bulks are their sources (as the core pair's is itail); every NMOS to vss.} -1400 -1600 0 0 0.30 0.30 {}
T {Receivers: dvdd-level inputs into avdd-domain inverters. Worst leakage: avdd 1.32 V, dvdd 1.08 V, ff, 105 C: the PMOS sees Vsg = 0.24 V,} -1400 -1150 0 0 0.25 0.25 {}
T {so each receiver PMOS is narrow and long (about 25 nA there). Then full-swing avdd logic drives the switches.} -1400 -1120 0 0 0.25 0.25 {}
T {Reference: NMOS unit 2u/2u, 12.5 uA each at I_REF = 50 uA; long L for matching and output resistance.} 0 -1150 0 0 0.25 0.25 {}
T {Leg A: diode A (19.2u/0.3u ng=4) at 75 uA has the old diode's 3.9 uA/um, so the vbn leg (one 20u/0.3u unit) keeps 77 uA tt, 68-84 uA over corners.} 0 -1120 0 0 0.25 0.25 {}
T {Leg B: diode B (10u/0.13u ng=5: the pair's 2 um fingers, 1/4 of a pair side) carries 87.5 uA, 312.5 uA in the high band; vpb reaches vgt through a TG.} 1400 -1240 0 0 0.25 0.25 {}
T {The core pair mirrors it 8:1 (0.7 / 2.5 mA nominal). Headers: L=0.13u at Vsg = avdd, 6.25 um fingers, the same uA/um in both, so xb tracks itail.} 1400 -1210 0 0 0.25 0.25 {}
T {The pair's Vsd (0.3-0.8 V) is not the diode's (its Vsg), so channel-length effects give 0.55-0.87 mA low band, 1.76-2.60 mA high band over corners.} 1400 -1180 0 0 0.25 0.25 {}
T {After core_en the pair current settles within N_CORE: the core's 10 kohm x 1.1 pF on each gate sets that, not this cell.} 1400 -1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -1000 0 0 {name=MPRE l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 -1050 -1380 -1030 {lab=avdd}
N -1380 -970 -1380 -950 {lab=enb0}
C {lab_pin.sym} -1380 -1050 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1380 -950 0 1 {name=l2 sig_type=std_logic lab=enb0}
C {lab_pin.sym} -1420 -1000 0 0 {name=l3 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -1380 -1000 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {receiver PMOS: narrow/long, leaks ~25 nA at Vsg=0.24 V ff 105 C} -1270 -1025 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -800 0 0 {name=MNRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 -850 -1380 -830 {lab=enb0}
N -1380 -770 -1380 -750 {lab=vss}
C {lab_pin.sym} -1380 -850 0 1 {name=l5 sig_type=std_logic lab=enb0}
C {lab_pin.sym} -1380 -750 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 -800 0 0 {name=l7 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -1380 -800 0 1 {name=l8 sig_type=std_logic lab=vss}
T {receiver NMOS: strong enough to win over the weak PMOS at a low dvdd '1'} -1270 -825 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -600 0 0 {name=MPRC l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 -650 -1380 -630 {lab=avdd}
N -1380 -570 -1380 -550 {lab=cenb0}
C {lab_pin.sym} -1380 -650 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1380 -550 0 1 {name=l10 sig_type=std_logic lab=cenb0}
C {lab_pin.sym} -1420 -600 0 0 {name=l11 sig_type=std_logic lab=core_en}
C {lab_pin.sym} -1380 -600 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {receiver PMOS: narrow/long, leaks ~25 nA at Vsg=0.24 V ff 105 C} -1270 -625 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -400 0 0 {name=MNRC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 -450 -1380 -430 {lab=cenb0}
N -1380 -370 -1380 -350 {lab=vss}
C {lab_pin.sym} -1380 -450 0 1 {name=l13 sig_type=std_logic lab=cenb0}
C {lab_pin.sym} -1380 -350 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 -400 0 0 {name=l15 sig_type=std_logic lab=core_en}
C {lab_pin.sym} -1380 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {receiver NMOS: strong enough to win over the weak PMOS at a low dvdd '1'} -1270 -425 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -200 0 0 {name=MPRB l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 -250 -1380 -230 {lab=avdd}
N -1380 -170 -1380 -150 {lab=bandb0}
C {lab_pin.sym} -1380 -250 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1380 -150 0 1 {name=l18 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -1420 -200 0 0 {name=l19 sig_type=std_logic lab=band}
C {lab_pin.sym} -1380 -200 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {receiver PMOS: narrow/long, leaks ~25 nA at Vsg=0.24 V ff 105 C} -1270 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 0 0 0 {name=MNRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 -50 -1380 -30 {lab=bandb0}
N -1380 30 -1380 50 {lab=vss}
C {lab_pin.sym} -1380 -50 0 1 {name=l21 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -1380 50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 0 0 0 {name=l23 sig_type=std_logic lab=band}
C {lab_pin.sym} -1380 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {receiver NMOS: strong enough to win over the weak PMOS at a low dvdd '1'} -1270 -25 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 200 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 150 -1380 170 {lab=avdd}
N -1380 230 -1380 250 {lab=en}
C {lab_pin.sym} -1380 150 0 1 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1380 250 0 1 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} -1420 200 0 0 {name=l27 sig_type=std_logic lab=enb0}
C {lab_pin.sym} -1380 200 0 1 {name=l28 sig_type=std_logic lab=avdd}
T {en buffer (avdd full swing)} -1270 175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 400 0 0 {name=MNE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 350 -1380 370 {lab=en}
N -1380 430 -1380 450 {lab=vss}
C {lab_pin.sym} -1380 350 0 1 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} -1380 450 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 400 0 0 {name=l31 sig_type=std_logic lab=enb0}
C {lab_pin.sym} -1380 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {en buffer} -1270 375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 600 0 0 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 550 -1380 570 {lab=avdd}
N -1380 630 -1380 650 {lab=enb}
C {lab_pin.sym} -1380 550 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1380 650 0 1 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1420 600 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} -1380 600 0 1 {name=l36 sig_type=std_logic lab=avdd}
T {enb driver: the diode-leg header gates (25 + 50 um) and the pull-downs} -1270 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 800 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 750 -1380 770 {lab=enb}
N -1380 830 -1380 850 {lab=vss}
C {lab_pin.sym} -1380 750 0 1 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1380 850 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 800 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} -1380 800 0 1 {name=l40 sig_type=std_logic lab=vss}
T {enb driver} -1270 775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 1000 0 0 {name=MPT1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 950 -1380 970 {lab=avdd}
N -1380 1030 -1380 1050 {lab=tn1}
C {lab_pin.sym} -1380 950 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1380 1050 0 1 {name=l42 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -1420 1000 0 0 {name=l43 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1380 1000 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {ton = NOR(enb, cenb0) = bias_en AND core_en} -1270 975 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 1200 0 0 {name=MPT2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 1150 -1380 1170 {lab=tn1}
N -1380 1230 -1380 1250 {lab=ton}
C {lab_pin.sym} -1380 1150 0 1 {name=l45 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -1380 1250 0 1 {name=l46 sig_type=std_logic lab=ton}
C {lab_pin.sym} -1420 1200 0 0 {name=l47 sig_type=std_logic lab=cenb0}
C {lab_pin.sym} -1380 1200 0 1 {name=l48 sig_type=std_logic lab=avdd}
T {NOR series PMOS: 8u, as MPT1, holds ton at avdd against the wider tonb driver's gates (4u let it rise 1 mV, F4)} -1270 1175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 1400 0 0 {name=MNT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 1350 -1380 1370 {lab=ton}
N -1380 1430 -1380 1450 {lab=vss}
C {lab_pin.sym} -1380 1350 0 1 {name=l49 sig_type=std_logic lab=ton}
C {lab_pin.sym} -1380 1450 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 1400 0 0 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1380 1400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {NOR pull-down} -1270 1375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 1600 0 0 {name=MNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 1550 -1380 1570 {lab=ton}
N -1380 1630 -1380 1650 {lab=vss}
C {lab_pin.sym} -1380 1550 0 1 {name=l53 sig_type=std_logic lab=ton}
C {lab_pin.sym} -1380 1650 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 1600 0 0 {name=l55 sig_type=std_logic lab=cenb0}
C {lab_pin.sym} -1380 1600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {NOR pull-down} -1270 1575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 1800 0 0 {name=MPT3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 1750 -1380 1770 {lab=avdd}
N -1380 1830 -1380 1850 {lab=tonb}
C {lab_pin.sym} -1380 1750 0 1 {name=l57 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1380 1850 0 1 {name=l58 sig_type=std_logic lab=tonb}
C {lab_pin.sym} -1420 1800 0 0 {name=l59 sig_type=std_logic lab=ton}
C {lab_pin.sym} -1380 1800 0 1 {name=l60 sig_type=std_logic lab=avdd}
T {tonb driver: pair header gate (400 um) and TG} -1270 1775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 2000 0 0 {name=MNT3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 1950 -1380 1970 {lab=tonb}
N -1380 2030 -1380 2050 {lab=vss}
C {lab_pin.sym} -1380 1950 0 1 {name=l61 sig_type=std_logic lab=tonb}
C {lab_pin.sym} -1380 2050 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 2000 0 0 {name=l63 sig_type=std_logic lab=ton}
C {lab_pin.sym} -1380 2000 0 1 {name=l64 sig_type=std_logic lab=vss}
T {tonb pull-down: 12u holds the header gate at vss (4u let it dip 3.5 mV on the tail's ripple, F4)} -1270 1975 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 2200 0 0 {name=MPH1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 2150 -1380 2170 {lab=avdd}
N -1380 2230 -1380 2250 {lab=hn1}
C {lab_pin.sym} -1380 2150 0 1 {name=l65 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1380 2250 0 1 {name=l66 sig_type=std_logic lab=hn1}
C {lab_pin.sym} -1420 2200 0 0 {name=l67 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1380 2200 0 1 {name=l68 sig_type=std_logic lab=avdd}
T {hi = NOR(enb, bandb0) = bias_en AND band: gates the high-band mirror switch} -1270 2175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 2400 0 0 {name=MPH2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 2350 -1380 2370 {lab=hn1}
N -1380 2430 -1380 2450 {lab=hi}
C {lab_pin.sym} -1380 2350 0 1 {name=l69 sig_type=std_logic lab=hn1}
C {lab_pin.sym} -1380 2450 0 1 {name=l70 sig_type=std_logic lab=hi}
C {lab_pin.sym} -1420 2400 0 0 {name=l71 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -1380 2400 0 1 {name=l72 sig_type=std_logic lab=avdd}
T {NOR series PMOS: 3u holds hi at avdd against the 7 um switch's coupling (1u let it rise 2 mV, F4)} -1270 2375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 2600 0 0 {name=MNH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 2550 -1380 2570 {lab=hi}
N -1380 2630 -1380 2650 {lab=vss}
C {lab_pin.sym} -1380 2550 0 1 {name=l73 sig_type=std_logic lab=hi}
C {lab_pin.sym} -1380 2650 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 2600 0 0 {name=l75 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1380 2600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {NOR pull-down} -1270 2575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 2800 0 0 {name=MNH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 2750 -1380 2770 {lab=hi}
N -1380 2830 -1380 2850 {lab=vss}
C {lab_pin.sym} -1380 2750 0 1 {name=l77 sig_type=std_logic lab=hi}
C {lab_pin.sym} -1380 2850 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 2800 0 0 {name=l79 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -1380 2800 0 1 {name=l80 sig_type=std_logic lab=vss}
T {NOR pull-down} -1270 2775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MNREF l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 20 -1050 20 -1030 {lab=iref}
N 20 -970 20 -950 {lab=vss}
C {lab_pin.sym} 20 -1050 0 1 {name=l81 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -950 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -1000 0 0 {name=l83 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {I_REF diode: 4 units carry 50 uA (Vgs 0.50 V tt, 0.54 V ss cold)} 130 -1025 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MNMIRA l=2u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
N 20 -850 20 -830 {lab=nma}
N 20 -770 20 -750 {lab=vss}
C {lab_pin.sym} 20 -850 0 1 {name=l85 sig_type=std_logic lab=nma}
C {lab_pin.sym} 20 -750 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -800 0 0 {name=l87 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {leg A mirror x1.5: 75 uA into diode A, always with bias_en (the buffer bias must not move with band)} 130 -825 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNSWA l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -650 20 -630 {lab=vbp}
N 20 -570 20 -550 {lab=nma}
C {lab_pin.sym} 20 -650 0 1 {name=l89 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -550 0 1 {name=l90 sig_type=std_logic lab=nma}
C {lab_pin.sym} -20 -600 0 0 {name=l91 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {leg A switch (gate en), 30 uA/um as the leg B switches; off, it stacks with the off mirror} 130 -625 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPPUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -450 20 -430 {lab=avdd}
N 20 -370 20 -350 {lab=vbp}
C {lab_pin.sym} 20 -450 0 1 {name=l93 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -350 0 1 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -400 0 0 {name=l95 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -400 0 1 {name=l96 sig_type=std_logic lab=avdd}
T {power-down: vbp to avdd, so diode A and the vbn leg stack under their header} 130 -425 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNPDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -250 20 -230 {lab=iref}
N 20 -170 20 -150 {lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l97 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -150 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l99 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {power-down: holds the NMOS mirror gate at vss (bench I_REF sinks here)} 130 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPHDA l=0.13u w=25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -50 20 -30 {lab=avdd}
N 20 30 20 50 {lab=xd}
C {lab_pin.sym} 20 -50 0 1 {name=l101 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 50 0 1 {name=l102 sig_type=std_logic lab=xd}
C {lab_pin.sym} -20 0 0 0 {name=l103 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l104 sig_type=std_logic lab=avdd}
T {leg A header: 152 uA (diode A + vbn leg) at about 6 uA/um, as the pair header; cut by bias_en} 130 -25 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPDIO l=0.3u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 150 20 170 {lab=xd}
N 20 230 20 250 {lab=vbp}
C {lab_pin.sym} 20 150 0 1 {name=l105 sig_type=std_logic lab=xd}
C {lab_pin.sym} 20 250 0 1 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 200 0 0 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 200 0 1 {name=l108 sig_type=std_logic lab=avdd}
T {diode A: 75 uA in 19.2 um (4.8 um fingers), 3.9 uA/um as the 4-unit diode it replaces: vbn unchanged} 130 175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPVBN l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 350 20 370 {lab=xd}
N 20 430 20 450 {lab=vbn}
C {lab_pin.sym} 20 350 0 1 {name=l109 sig_type=std_logic lab=xd}
C {lab_pin.sym} 20 450 0 1 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l111 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 400 0 1 {name=l112 sig_type=std_logic lab=avdd}
T {vbn leg: 1 unit, 77 uA tt into the vbn reference (68-84 uA over corners: its Vsd is avdd - vbn, not the diode's)} 130 375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNVBN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 550 20 570 {lab=vbn}
N 20 630 20 650 {lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l113 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 650 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l115 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 600 0 1 {name=l116 sig_type=std_logic lab=vss}
T {vbn reference = buffer unit: one 2.5 um finger at L=0.13u, 77 uA tt (31 uA/um, vbn 0.63 V); buffer devices are m copies} 130 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNPDV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 750 20 770 {lab=vbn}
N 20 830 20 850 {lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 850 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l119 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 800 0 1 {name=l120 sig_type=std_logic lab=vss}
T {power-down: vbn to vss so the buffer draws nothing} 130 775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1000 0 0 {name=MNMIRL l=2u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
N 1420 -1050 1420 -1030 {lab=nml}
N 1420 -970 1420 -950 {lab=vss}
C {lab_pin.sym} 1420 -1050 0 1 {name=l121 sig_type=std_logic lab=nml}
C {lab_pin.sym} 1420 -950 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -1000 0 0 {name=l123 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1420 -1000 0 1 {name=l124 sig_type=std_logic lab=vss}
T {leg B base: 7 units, 87.5 uA into diode B with bias_en (low band: pair 8 x 87.5 = 0.7 mA)} 1530 -1025 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -800 0 0 {name=MNSWL l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -850 1420 -830 {lab=vpb}
N 1420 -770 1420 -750 {lab=nml}
C {lab_pin.sym} 1420 -850 0 1 {name=l125 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1420 -750 0 1 {name=l126 sig_type=std_logic lab=nml}
C {lab_pin.sym} 1380 -800 0 0 {name=l127 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -800 0 1 {name=l128 sig_type=std_logic lab=vss}
T {base switch (gate en), 29 uA/um; off, it stacks with the off mirror} 1530 -825 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MNMIRH l=2u w=2u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
N 1420 -650 1420 -630 {lab=nmh}
N 1420 -570 1420 -550 {lab=vss}
C {lab_pin.sym} 1420 -650 0 1 {name=l129 sig_type=std_logic lab=nmh}
C {lab_pin.sym} 1420 -550 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -600 0 0 {name=l131 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1420 -600 0 1 {name=l132 sig_type=std_logic lab=vss}
T {leg B high-band add: 18 units, 225 uA (diode B 312.5 uA, pair 8 x 312.5 = 2.5 mA)} 1530 -625 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MNSWH l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -450 1420 -430 {lab=vpb}
N 1420 -370 1420 -350 {lab=nmh}
C {lab_pin.sym} 1420 -450 0 1 {name=l133 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1420 -350 0 1 {name=l134 sig_type=std_logic lab=nmh}
C {lab_pin.sym} 1380 -400 0 0 {name=l135 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1420 -400 0 1 {name=l136 sig_type=std_logic lab=vss}
T {high-band switch (gate hi = bias_en AND band), 32 uA/um} 1530 -425 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPPUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -250 1420 -230 {lab=avdd}
N 1420 -170 1420 -150 {lab=vpb}
C {lab_pin.sym} 1420 -250 0 1 {name=l137 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l138 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1380 -200 0 0 {name=l139 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -200 0 1 {name=l140 sig_type=std_logic lab=avdd}
T {power-down: vpb to avdd, so diode B stacks under its header} 1530 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPHDB l=0.13u w=50u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -50 1420 -30 {lab=avdd}
N 1420 30 1420 50 {lab=xr}
C {lab_pin.sym} 1420 -50 0 1 {name=l141 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 50 0 1 {name=l142 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1380 0 0 0 {name=l143 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 0 0 1 {name=l144 sig_type=std_logic lab=avdd}
T {leg B header: 1/8 of the pair header (same fingers, same drop); cut by bias_en} 1530 -25 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPDB l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 150 1420 170 {lab=xb}
N 1420 230 1420 250 {lab=vpb}
C {lab_pin.sym} 1420 150 0 1 {name=l145 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1420 250 0 1 {name=l146 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1380 200 0 0 {name=l147 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1420 200 0 1 {name=l148 sig_type=std_logic lab=xb}
T {diode B: 2 um fingers as the pair; pair/diode = 4 a side; bulk at its source as the pair's} 1530 175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNTG l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 350 1420 370 {lab=vpb}
N 1420 430 1420 450 {lab=vgt}
C {lab_pin.sym} 1420 350 0 1 {name=l149 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1420 450 0 1 {name=l150 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1380 400 0 0 {name=l151 sig_type=std_logic lab=ton}
C {lab_pin.sym} 1420 400 0 1 {name=l152 sig_type=std_logic lab=vss}
T {TG NMOS 20u: carries vgt where it sits low (0.29 V high band ss cold), the PMOS half nearly off there} 1530 375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPTG l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 550 1420 570 {lab=vgt}
N 1420 630 1420 650 {lab=vpb}
C {lab_pin.sym} 1420 550 0 1 {name=l153 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1420 650 0 1 {name=l154 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1380 600 0 0 {name=l155 sig_type=std_logic lab=tonb}
C {lab_pin.sym} 1420 600 0 1 {name=l156 sig_type=std_logic lab=avdd}
T {TG PMOS 20u: carries vgt at tt/ff; the TG opens diode B from vgt while the pair is held off} 1530 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPPU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 750 1420 770 {lab=avdd}
N 1420 830 1420 850 {lab=vgt}
C {lab_pin.sym} 1420 750 0 1 {name=l157 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 850 0 1 {name=l158 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1380 800 0 0 {name=l159 sig_type=std_logic lab=ton}
C {lab_pin.sym} 1420 800 0 1 {name=l160 sig_type=std_logic lab=avdd}
T {pulls vgt to avdd when bias_en or core_en is low; the pair gates follow through 10 kohm (about 11 ns)} 1530 775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPHT l=0.13u w=400u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 950 1420 970 {lab=avdd}
N 1420 1030 1420 1050 {lab=xt}
C {lab_pin.sym} 1420 950 0 1 {name=l161 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 1050 0 1 {name=l162 sig_type=std_logic lab=xt}
C {lab_pin.sym} 1380 1000 0 0 {name=l163 sig_type=std_logic lab=tonb}
C {lab_pin.sym} 1420 1000 0 1 {name=l164 sig_type=std_logic lab=avdd}
T {pair header: 400 um (6.25 um fingers), 11 mV at 2.2 mA tt; off, it stacks with the pair (gates at avdd): 0.37 uA ff 105 C 1.32 V} 1530 975 0 0 0.20 0.20 {}
T {Divider for the core's references: vmid, the drain/source level of the off switches (F4), and vvg, the varactors' gate bias} 3000 -1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1000 0 0 {name=MPDV l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1030 0 1 {name=l2001 lab=avdd}
C {lab_pin.sym} 2980 -1000 0 0 {name=l2002 lab=enb}
C {lab_pin.sym} 3020 -970 0 1 {name=l2003 lab=dtop}
C {lab_pin.sym} 3020 -1000 0 1 {name=l2004 lab=avdd}
T {4u: cut by bias_en, so the divider draws nothing in power-down and vmid and vvg fall to vss} 3060 -1040 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 3000 -800 0 0 {name=RD1 w=1u l=24.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -830 0 1 {name=l2005 lab=dtop}
C {lab_pin.sym} 3000 -770 0 1 {name=l2006 lab=vmid}
T {6.5 kohm: 100 uA at 1.2 V, so vvg's source resistance (1.9 kohm) is small against the varactor bias resistors} 3040 -840 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 3000 -600 0 0 {name=RD2 w=1u l=12.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -630 0 1 {name=l2007 lab=vmid}
C {lab_pin.sym} 3000 -570 0 1 {name=l2008 lab=vvg}
T {3.1 kohm: vmid about 0.45 avdd (0.6 V at 1.32 V), the centre of the off L2 switch's 0.7 V swing at sa} 3040 -640 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 3000 -400 0 0 {name=RD3 w=1u l=6.77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -430 0 1 {name=l2009 lab=vvg}
C {lab_pin.sym} 3000 -370 0 1 {name=l2010 lab=vlo}
T {1.8 kohm: with RD4, vvg = avdd/5, which centres the varactors' C-V step in the tune range} 3040 -440 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 3000 -200 0 0 {name=RD4 w=1u l=2.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -230 0 1 {name=l2011 lab=vlo}
C {lab_pin.sym} 3000 -170 0 1 {name=l2012 lab=vss}
T {0.63 kohm: vlo = avdd/20 (54-67 mV), the on switches' drain/source level, which keeps them above vss
on the tank's ripple (about 30 mV). RD3 and RD4 are 0.27 um shorter in all than one resistor, since the second pair of heads adds 70 ohm} 3040 -240 0 0 0.20 0.20 {}
T {Replica regulator: at 1.32 V diode B's supply xb is held at vref/0.62 (1.08 V ff to 1.23 V ss), and MPRG, on the same gate, holds the tail alike, which limits the swing (thin-oxide stress).} 4600 -1240 0 0 0.25 0.25 {}
T {At 1.08 V vref sits above fb at tt and ss and hg falls to 0.08-0.14 V, so the pass devices add little drop; ff still holds xb near 1.05 V there.} 4600 -1210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -1000 0 0 {name=MPRG l=0.13u w=400u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 -1050 4620 -1030 {lab=xt}
N 4620 -970 4620 -950 {lab=itail}
C {lab_pin.sym} 4620 -1050 0 1 {name=l9001 sig_type=std_logic lab=xt}
C {lab_pin.sym} 4620 -950 0 1 {name=l9002 sig_type=std_logic lab=itail}
C {lab_pin.sym} 4580 -1000 0 0 {name=l9003 sig_type=std_logic lab=hg}
C {lab_pin.sym} 4620 -1000 0 1 {name=l9004 sig_type=std_logic lab=avdd}
T {pass device under the pair header: 400 um as MPHT, about 11 mV at 2.2 mA with hg at vss; below MPHT, so the header's gate sees avdd, not the tail's ripple} 4730 -1025 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -800 0 0 {name=MPRGB l=0.13u w=75u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 -850 4620 -830 {lab=xr}
N 4620 -770 4620 -750 {lab=xb}
C {lab_pin.sym} 4620 -850 0 1 {name=l9005 sig_type=std_logic lab=xr}
C {lab_pin.sym} 4620 -750 0 1 {name=l9006 sig_type=std_logic lab=xb}
C {lab_pin.sym} 4580 -800 0 0 {name=l9007 sig_type=std_logic lab=hg}
C {lab_pin.sym} 4620 -800 0 1 {name=l9008 sig_type=std_logic lab=avdd}
T {replica pass, MPRG's fingers: where the loop regulates, MPRG carries at most about 5x the replica's current, which caps the high band's tail near 1.4 mA at fast_cold; at 1.08 V both are fully on} 4730 -825 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4600 -600 0 0 {name=RFB1 w=0.5u l=73.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -630 0 1 {name=l9009 sig_type=std_logic lab=xb}
C {lab_pin.sym} 4600 -570 0 1 {name=l9010 sig_type=std_logic lab=fb}
T {38 kohm} 4640 -640 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4600 -500 0 0 {name=RFB2 w=0.5u l=119.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -530 0 1 {name=l9011 sig_type=std_logic lab=fb}
C {lab_pin.sym} 4600 -470 0 1 {name=l9012 sig_type=std_logic lab=fbs}
T {62 kohm: fb = 0.62 xb, so xb sits near 1.1 V at the fast corners, as with the former resistor reference; 11 uA from the replica} 4640 -540 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -350 0 0 {name=MPREF l=0.3u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 -400 4620 -380 {lab=xd}
N 4620 -320 4620 -300 {lab=vref}
C {lab_pin.sym} 4620 -400 0 1 {name=l9013 sig_type=std_logic lab=xd}
C {lab_pin.sym} 4620 -300 0 1 {name=l9014 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4580 -350 0 0 {name=l9015 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4620 -350 0 1 {name=l9016 sig_type=std_logic lab=avdd}
T {25 uA from diode A's mirror (1/3 of its 19.2 um)} 4730 -375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -200 0 0 {name=MPVR l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 -250 4620 -230 {lab=vref}
N 4620 -170 4620 -150 {lab=vss}
C {lab_pin.sym} 4620 -250 0 1 {name=l9017 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4620 -150 0 1 {name=l9018 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 -200 0 0 {name=l9019 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 -200 0 1 {name=l9020 sig_type=std_logic lab=vref}
T {reference diode, bulk at its source: 10u/2u at 25 uA is near its zero-TC current, so vref (0.64-0.75 V) tracks the transistors, lowest at ff, and not the resistors (G8)} 4730 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MEA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 -50 4620 -30 {lab=o1}
N 4620 30 4620 50 {lab=eat}
C {lab_pin.sym} 4620 -50 0 1 {name=l9021 sig_type=std_logic lab=o1}
C {lab_pin.sym} 4620 50 0 1 {name=l9022 sig_type=std_logic lab=eat}
C {lab_pin.sym} 4580 0 0 0 {name=l9023 sig_type=std_logic lab=fb}
C {lab_pin.sym} 4620 0 0 1 {name=l9024 sig_type=std_logic lab=vss}
T {error amplifier pair: long L for offset, moderate inversion at 6 uA} 4730 -25 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=MEA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 150 4620 170 {lab=o2}
N 4620 230 4620 250 {lab=eat}
C {lab_pin.sym} 4620 150 0 1 {name=l9025 sig_type=std_logic lab=o2}
C {lab_pin.sym} 4620 250 0 1 {name=l9026 sig_type=std_logic lab=eat}
C {lab_pin.sym} 4580 200 0 0 {name=l9027 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4620 200 0 1 {name=l9028 sig_type=std_logic lab=vss}
T {as MEA1} 4730 175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 2000 0 0 {name=MEA4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 1950 4620 1970 {lab=avdd}
N 4620 2030 4620 2050 {lab=o2}
C {lab_pin.sym} 4620 1950 0 1 {name=l9029 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4620 2050 0 1 {name=l9030 sig_type=std_logic lab=o2}
C {lab_pin.sym} 4580 2000 0 0 {name=l9031 sig_type=std_logic lab=o2}
C {lab_pin.sym} 4620 2000 0 1 {name=l9032 sig_type=std_logic lab=avdd}
T {as MEA3: equal drain voltages in the pair, which left 30-40 mV of offset at fb without it} 4730 1975 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 400 0 0 {name=MEA3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 350 4620 370 {lab=avdd}
N 4620 430 4620 450 {lab=o1}
C {lab_pin.sym} 4620 350 0 1 {name=l9033 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4620 450 0 1 {name=l9034 sig_type=std_logic lab=o1}
C {lab_pin.sym} 4580 400 0 0 {name=l9035 sig_type=std_logic lab=o1}
C {lab_pin.sym} 4620 400 0 1 {name=l9036 sig_type=std_logic lab=avdd}
T {diode load: low gain in the first stage, so hg is the loop's one slow node} 4730 375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 600 0 0 {name=MEAT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 550 4620 570 {lab=eatn}
N 4620 630 4620 650 {lab=vss}
C {lab_pin.sym} 4620 550 0 1 {name=l9037 sig_type=std_logic lab=eatn}
C {lab_pin.sym} 4620 650 0 1 {name=l9038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 600 0 0 {name=l9039 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4620 600 0 1 {name=l9040 sig_type=std_logic lab=vss}
T {one I_REF unit: 12.5 uA tail} 4730 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 800 0 0 {name=MEATS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 750 4620 770 {lab=eat}
N 4620 830 4620 850 {lab=eatn}
C {lab_pin.sym} 4620 750 0 1 {name=l9041 sig_type=std_logic lab=eat}
C {lab_pin.sym} 4620 850 0 1 {name=l9042 sig_type=std_logic lab=eatn}
C {lab_pin.sym} 4580 800 0 0 {name=l9043 sig_type=std_logic lab=en}
C {lab_pin.sym} 4620 800 0 1 {name=l9044 sig_type=std_logic lab=vss}
T {tail switch (en)} 4730 775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1000 0 0 {name=MEO l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 950 4620 970 {lab=avdd}
N 4620 1030 4620 1050 {lab=hg}
C {lab_pin.sym} 4620 950 0 1 {name=l9045 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4620 1050 0 1 {name=l9046 sig_type=std_logic lab=hg}
C {lab_pin.sym} 4580 1000 0 0 {name=l9047 sig_type=std_logic lab=o1}
C {lab_pin.sym} 4620 1000 0 1 {name=l9048 sig_type=std_logic lab=avdd}
T {4x MEA3: sources 25 uA into hg when fb equals vref} 4730 975 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1200 0 0 {name=MEOT l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 4620 1150 4620 1170 {lab=eon}
N 4620 1230 4620 1250 {lab=vss}
C {lab_pin.sym} 4620 1150 0 1 {name=l9049 sig_type=std_logic lab=eon}
C {lab_pin.sym} 4620 1250 0 1 {name=l9050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 1200 0 0 {name=l9051 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4620 1200 0 1 {name=l9052 sig_type=std_logic lab=vss}
T {two I_REF units: 25 uA pull-down on hg} 4730 1175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1400 0 0 {name=MEOTS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 1350 4620 1370 {lab=hg}
N 4620 1430 4620 1450 {lab=eon}
C {lab_pin.sym} 4620 1350 0 1 {name=l9053 sig_type=std_logic lab=hg}
C {lab_pin.sym} 4620 1450 0 1 {name=l9054 sig_type=std_logic lab=eon}
C {lab_pin.sym} 4580 1400 0 0 {name=l9055 sig_type=std_logic lab=en}
C {lab_pin.sym} 4620 1400 0 1 {name=l9056 sig_type=std_logic lab=vss}
T {pull-down switch (en)} 4730 1375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 2400 0 0 {name=MFBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 2350 4620 2370 {lab=fbs}
N 4620 2430 4620 2450 {lab=vss}
C {lab_pin.sym} 4620 2350 0 1 {name=l9057 sig_type=std_logic lab=fbs}
C {lab_pin.sym} 4620 2450 0 1 {name=l9058 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 2400 0 0 {name=l9059 sig_type=std_logic lab=en}
C {lab_pin.sym} 4620 2400 0 1 {name=l9060 sig_type=std_logic lab=vss}
T {divider switch (en): in power-down the divider would drain the off header MPHDB through MPRGB (6.5 uA at fast_hot)} 4730 2375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 2200 0 0 {name=MEPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 2150 4620 2170 {lab=avdd}
N 4620 2230 4620 2250 {lab=o1}
C {lab_pin.sym} 4620 2150 0 1 {name=l9061 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4620 2250 0 1 {name=l9062 sig_type=std_logic lab=o1}
C {lab_pin.sym} 4580 2200 0 0 {name=l9063 sig_type=std_logic lab=en}
C {lab_pin.sym} 4620 2200 0 1 {name=l9064 sig_type=std_logic lab=avdd}
T {power-down: o1 to avdd, so MEO is off (left floating it leaked 7.5 uA into MEPD at fast_hot)} 4730 2175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1600 0 0 {name=MEPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 1550 4620 1570 {lab=hg}
N 4620 1630 4620 1650 {lab=vss}
C {lab_pin.sym} 4620 1550 0 1 {name=l9065 sig_type=std_logic lab=hg}
C {lab_pin.sym} 4620 1650 0 1 {name=l9066 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 1600 0 0 {name=l9067 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4620 1600 0 1 {name=l9068 sig_type=std_logic lab=vss}
T {power-down: hg to vss, so MPHT and MPHDB alone block as before} 4730 1575 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 4600 1800 0 0 {name=CHG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 4600 1770 0 1 {name=l9069 sig_type=std_logic lab=hg}
C {lab_pin.sym} 4600 1830 0 1 {name=l9070 sig_type=std_logic lab=avdd}
T {1.35 pF from hg to avdd: the loop's dominant pole, and it holds hg against MPRG's drain ripple} 4640 1760 0 0 0.20 0.20 {}
