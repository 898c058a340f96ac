# stress_bank_switch, attempt 4: regulator

Change: The replica regulator in the bias cell (design note 21), with the vlo bias and the 8u/4u drivers.

Run: signoff sim signoff/cuprix.toml stress at fast_cold and fast_hot, one run a point, extracted core.

Figure: bank_switch_v 1.3270 V at fast_cold and 1.3258 V at fast_hot, on MB2 gate to bulk.

The row's limit is 1.32 V at most.
