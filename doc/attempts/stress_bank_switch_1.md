# stress_bank_switch, attempt 1: vlo

Change: The on bank switches' drains and sources were biased from vlo (avdd/20) instead of vss, and the gate drivers MDG0-MDG2 grew from 2u/1u to 8u/4u (commit 2ff2792).

Run: signoff sim signoff/cuprix.toml stress --corner fast_cold, extracted core, eight points.

Figure: bank_switch_v 1.3370 V (was 1.3468 V) on MB2 gate to bulk, band 0 code 0 tune 1.0 V. The drains no longer dip under vss; g2 rides 17 mV over avdd.

The row's limit is 1.32 V at most.
