* three fingers of one NMOS (the middle one reversed), two of a PMOS, one odd length
.subckt core tp tn vss avdd
X0 tp g1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.4p as=0.2p pd=2.4u ps=1.2u
X1 vss g1 tp vss sg13_lv_nmos w=2u l=0.13u ad=0.3p as=0.5p pd=1.8u ps=2.8u
X2 tp g1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.4p as=0.2p pd=2.4u ps=1.2u
X3 tn g1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.4p as=0.2p pd=2.4u ps=1.2u
X4 tn g2 avdd avdd sg13_lv_pmos w=1.5u l=0.13u ad=0.3p as=0.3p pd=1.9u ps=1.9u
X5 tn g2 avdd avdd sg13_lv_pmos w=1.5u l=0.13u ad=0.3p as=0.3p pd=1.9u ps=1.9u
X6 tn g2 avdd avdd sg13_lv_pmos w=1.5u l=0.26u ad=0.3p as=0.3p pd=1.9u ps=1.9u
C0 tp vss 12.5f
.ends
