# stress_l2_switch, attempt 1: vlo

Change: The on L2 switch's drain and source were biased from vlo (avdd/20, a new tap of the bias divider) instead of vss, and its gate driver MDB1 grew from 4u/2u to 16u/8u (commit 2ff2792).

Run: signoff sim signoff/cuprix.toml stress --corner fast_cold, extracted core, eight points.

Figure: l2_switch_v 1.3266 V (was 1.3487 V) on MSW gate to bulk, band 1 code 0 tune 1.0 V. sa and sb no longer dip under vss; gsw rides 6.6 mV over avdd.

The row's limit is 1.32 V at most.
