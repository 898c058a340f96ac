# stress_bank_switch, attempt 3: wider driver

Change: Gate drivers four times wider than the built ones (32u/16u), on a copy of the extracted netlist. Not built.

Run: the stress deck at fast_cold, four of the eight points.

Figure: bank_switch_v 1.3269 V.

The row's limit is 1.32 V at most.
