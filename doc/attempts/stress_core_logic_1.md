# stress_core_logic, attempt 1: drivers

Change: Gate drivers MDG0-MDG2 from 2u/1u to 8u/4u and MDB1 from 4u/2u to 16u/8u (commit 2ff2792).

Run: signoff sim signoff/cuprix.toml stress --corner fast_cold, extracted core, eight points.

Figure: core_logic_v 1.3370 V (was 1.3427 V) on MDG2N drain to bulk, band 0 code 0 tune 1.0 V; rxe, core_en's receiver output, dips 15 mV under vss (1.3347 V on MRXEP).

The row's limit is 1.32 V at most.
