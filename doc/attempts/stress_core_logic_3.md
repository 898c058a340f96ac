# stress_core_logic, attempt 3: bypass and rxe

Change: The bypass capacitors above plus 0.5 pF on rxe, on a copy of the extracted netlist. Not built.

Run: the stress deck at fast_cold, four of the eight points.

Figure: core_logic_v 1.3230 V.

The row's limit is 1.32 V at most.
