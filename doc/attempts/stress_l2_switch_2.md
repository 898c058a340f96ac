# stress_l2_switch, attempt 2: bypass

Change: A 1.6 pF bypass capacitor from gsw to avdd, on top of the vlo bias, tried on a copy of the extracted netlist with an ideal capacitor. Not built.

Run: the stress deck at fast_cold, four of the eight points (band 0 code 0 tune 1.0 V, band 1 code 7 tune 1.0 V, band 0 code 7 tune 0.2 V, band 1 code 0 tune 1.0 V).

Figure: l2_switch_v 1.3211 V.

The row's limit is 1.32 V at most.
