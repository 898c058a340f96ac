* ----------------------------------------------------------------------------
* common.spice: bench supplies, reference current and output load
* ----------------------------------------------------------------------------

* Supplies from the corner
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
*
* I_REF: the bench sources 50 uA into iref through a PMOS mirror (a transistor source with
* its own output resistance and compliance) on the bench's own supply vbench, so the
* reference current is not part of the macro's avdd current.
Vbench vbench 0 {vdd}
Iset nset 0 50u
XMIREFD nset nset vbench vbench sg13_lv_pmos w=4u l=1u ng=2 m=1
XMIREFO iref nset vbench vbench sg13_lv_pmos w=4u l=1u ng=2 m=1
*
* The mixer switching quad: 60 fF of gate capacitance a side, as the plan models it.
XCMIXP outp 0 cap_cmim w=6.32u l=6.32u m=1
XCMIXN outn 0 cap_cmim w=6.32u l=6.32u m=1
*
* Tune voltage from the loop filter: a bench source through 1 kohm.
Vtune vtune_s 0 {tune}
Rtune vtune_s vtune 1k
*
* Every operating point starts with gmin stepping: a plain Newton pass from zero can settle
* on a false root of the rppd model (amperes through the core's gate-bias resistors).
.options noopiter
