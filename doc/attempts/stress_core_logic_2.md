# stress_core_logic, attempt 2: bypass

Change: Bypass capacitors on g0-g2 and gsw (0.25-1.6 pF) on a copy of the extracted netlist. Not built.

Run: the stress deck at fast_cold, four of the eight points.

Figure: core_logic_v 1.3347 V, now on MRXEP (rxe).

The row's limit is 1.32 V at most.
