# stress_bank_switch, attempt 2: bypass

Change: Bypass capacitors from g0, g1 and g2 to avdd (0.25, 0.5 and 1 pF), on top of the vlo bias, on a copy of the extracted netlist with ideal capacitors. Not built.

Run: the stress deck at fast_cold, four of the eight points.

Figure: bank_switch_v 1.3230 V.

The row's limit is 1.32 V at most.
