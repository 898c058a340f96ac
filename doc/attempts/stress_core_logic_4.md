# stress_core_logic, attempt 4: regulator

Change: The replica regulator in the bias cell (design note 21) with the built drivers.

Run: signoff sim signoff/cuprix.toml stress at fast_cold and fast_hot, one run a point, extracted core.

Figure: core_logic_v 1.3379 V at fast_cold (MDG2P bulk to drain: the off bit-2 gate g2 coupled 18 mV under vss, high band code 7) and 1.3327 V at fast_hot.

The row's limit is 1.32 V at most.
