* coil test case: two sections as cells/coil.spice writes them
.subckt coil_l1 a b vss
.param l=1.07n w1=1.4451e10 w2=3.4558e10
L1 a m {l}
R1 m b 1
.ends coil_l1

