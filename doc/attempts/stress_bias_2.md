# stress_bias, attempt 2: hi

Change: The NOR's series PMOS MPH1 and MPH2 from 1u to 3u.

Run: signoff sim signoff/cuprix.toml stress --corner fast_cold, one run a point, extracted core.

Figure: hi holds; ton then rode 0.9 mV over avdd: bias_v 1.3209 V on MNT1.

The row's limit is 1.32 V at most.
