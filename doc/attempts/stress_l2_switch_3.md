# stress_l2_switch, attempt 3: wider driver

Change: The gsw driver four times wider than the built one (64u/32u), on a copy of the extracted netlist. Not built.

Run: as the bypass attempt, four points at fast_cold.

Figure: l2_switch_v 1.3228 V.

The row's limit is 1.32 V at most.
