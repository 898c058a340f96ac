# stress_bias, attempt 3: ton

Change: The NOR's series PMOS MPT1 and MPT2 from 4u to 8u.

Run: signoff sim signoff/cuprix.toml stress at fast_cold and fast_hot, one run a point, extracted core.

Figure: bias_v 1.3207 V at fast_cold and 1.3205 V at fast_hot, on MNT1 (ton 0.7 mV over avdd). Each node held at a rail by a small driver rides over it on the tail's ripple; widening one moves the excess to the next.

The row's limit is 1.32 V at most.
