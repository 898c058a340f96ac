# stress_l2_switch, attempt 4: regulator

Change: The replica regulator in the bias cell (design note 21), with the vlo bias, limits the tank's swing at 1.32 V.

Run: signoff sim signoff/cuprix.toml stress at fast_cold and fast_hot, one run a point (stress_point 0-7), extracted core.

Figure: l2_switch_v 1.3341 V at fast_cold and 1.3292 V at fast_hot, on MSW gate to bulk in the high band: the gate held at avdd carries the ripple that its own capacitance couples in.

The row's limit is 1.32 V at most.
