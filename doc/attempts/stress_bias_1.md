# stress_bias, attempt 1: tonb

Change: The tonb pull-down MNT3 from 4u to 12u, with the replica regulator in place.

Run: signoff sim signoff/cuprix.toml stress --corner fast_cold, one run a point, extracted core.

Figure: tonb no longer dips (it gave 1.3234 V on MPT3 before); hi then rode 2 mV over avdd: bias_v 1.3219 V on MNH1.

The row's limit is 1.32 V at most.
