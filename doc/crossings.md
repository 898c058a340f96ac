# Cuprix at the corner crossings

The shortest bench of each block was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, on the extracted core
with the schematic bias cell and buffer and estimated wire loads outside the core.
These runs are outside CI. The figures and verdicts are those
that `signoff sim` printed, against the specification's limits.

## 1. Runs

The file was written by `make crossings` (tools/crossings.py, at most 8 runs at once) at commit
1e2249b with uncommitted changes. Each run was:

    signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/BENCH-CORNER

The crossings are listed in the table below.

| Crossing | Process, supply, temperature, passives |
|---|---|
| slow_cold | ss, 1.08 V, -40 C, wcs passives |
| fast_hot_low | ff, 1.08 V, 105 C, bcs passives |
| ff_wcs_cold | ff, 1.32 V, -40 C, wcs passives |
| ss_bcs_hot | ss, 1.08 V, 105 C, bcs passives |
| ff_wcs_hot | ff, 1.32 V, 105 C, wcs passives |

## 2. Misses

The rows missed and the runs that failed are listed below.

- stress at ff_wcs_cold: L2 switch: largest voltage across two terminals, 1.3364 V against at most 1.32.
- stress at ff_wcs_cold: Bank switches: largest voltage across two terminals, 1.326 V against at most 1.32.
- stress at ff_wcs_cold: Bias cell: largest voltage across two terminals, 1.3206 V against at most 1.32.
- stress at ff_wcs_cold: Core receivers and drivers: largest voltage across two terminals, 1.3404 V against at most 1.32.
- stress at ff_wcs_hot: L2 switch: largest voltage across two terminals, 1.3298 V against at most 1.32.
- stress at ff_wcs_hot: Bank switches: largest voltage across two terminals, 1.3249 V against at most 1.32.
- stress at ff_wcs_hot: Bias cell: largest voltage across two terminals, 1.3205 V against at most 1.32.
- stress at ff_wcs_hot: Core receivers and drivers: largest voltage across two terminals, 1.3335 V against at most 1.32.

At the 1.08 V crossings below, the regulator's loop is open, as at the slow corners, where
the locked row regulator_stability is not held: its pass device is a switch there. The
loopgain bench says so and gives no figure. The loopgain section shows each such run's
operating point and the same crossing's loop at avdd 1.32 V.

- loopgain at slow_cold (avdd 1.08 V): loopgain slow_cold: the post of bench loopgain exited with 1: loopgain: no phase margin, loopgain band 0: -41.84 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open); loopgain band 1: -34.42 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open); see build/crossings/loopgain-slow_cold/spec/loopgain/slow_cold/post.log
- loopgain at ss_bcs_hot (avdd 1.08 V): loopgain ss_bcs_hot: the post of bench loopgain exited with 1: loopgain: no phase margin, loopgain band 0: -39.86 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open); loopgain band 1: -32.03 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open); see build/crossings/loopgain-ss_bcs_hot/spec/loopgain/ss_bcs_hot/post.log

Each band edge's margin against its limit, at least 1 % at a crossing, is given in the table below.

| Bench | Crossing | Row | Figure | Margin |
|---|---|---|---|---|
| lowband | slow_cold | Low band reaches down to 2.11 GHz | 1.9068 GHz | +9.63 % |
| lowband | slow_cold | Low band reaches up to 2.4835 GHz | 2.5764 GHz | +3.74 % |
| lowband | fast_hot_low | Low band reaches down to 2.11 GHz | 1.9956 GHz | +5.42 % |
| lowband | fast_hot_low | Low band reaches up to 2.4835 GHz | 2.5728 GHz | +3.60 % |
| lowband | ff_wcs_cold | Low band reaches down to 2.11 GHz | 1.9098 GHz | +9.49 % |
| lowband | ff_wcs_cold | Low band reaches up to 2.4835 GHz | 2.5942 GHz | +4.46 % |
| lowband | ss_bcs_hot | Low band reaches down to 2.11 GHz | 2.0157 GHz | +4.47 % |
| lowband | ss_bcs_hot | Low band reaches up to 2.4835 GHz | 2.6019 GHz | +4.77 % |
| lowband | ff_wcs_hot | Low band reaches down to 2.11 GHz | 1.9145 GHz | +9.27 % |
| lowband | ff_wcs_hot | Low band reaches up to 2.4835 GHz | 2.5895 GHz | +4.27 % |
| highband | slow_cold | High band reaches down to 5.15 GHz | 4.319 GHz | +16.14 % |
| highband | slow_cold | High band reaches up to 5.825 GHz | 6.1741 GHz | +5.99 % |
| highband | fast_hot_low | High band reaches down to 5.15 GHz | 4.5934 GHz | +10.81 % |
| highband | fast_hot_low | High band reaches up to 5.825 GHz | 6.1616 GHz | +5.78 % |
| highband | ff_wcs_cold | High band reaches down to 5.15 GHz | 4.3025 GHz | +16.46 % |
| highband | ff_wcs_cold | High band reaches up to 5.825 GHz | 6.026 GHz | +3.45 % |
| highband | ss_bcs_hot | High band reaches down to 5.15 GHz | 4.6198 GHz | +10.30 % |
| highband | ss_bcs_hot | High band reaches up to 5.825 GHz | 6.271 GHz | +7.66 % |
| highband | ff_wcs_hot | High band reaches down to 5.15 GHz | 4.3136 GHz | +16.24 % |
| highband | ff_wcs_hot | High band reaches up to 5.825 GHz | 6.0209 GHz | +3.36 % |

## 3. lowband

The table below gives the lowband bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot | ff_wcs_hot |
|---|---|---|---|---|---|---|
| Low band reaches down to 2.11 GHz | at most 2.11 | 1.9068 GHz (met) | 1.9956 GHz (met) | 1.9098 GHz (met) | 2.0157 GHz (met) | 1.9145 GHz (met) |
| Low band reaches up to 2.4835 GHz | at least 2.4835 | 2.5764 GHz (met) | 2.5728 GHz (met) | 2.5942 GHz (met) | 2.6019 GHz (met) | 2.5895 GHz (met) |
| Low band: adjacent code ranges overlap | at least 0 | 34.979 MHz (met) | 42.252 MHz (met) | 46.113 MHz (met) | 44.445 MHz (met) | 36.887 MHz (met) |
| Tank swing over the low band, edges included, V peak differential | at least 0.4 | 1.0681 V (met) | 1.0296 V (met) | 0.86676 V (met) | 1.0388 V (met) | 0.81285 V (met) |
| Buffer output on 60 fF per side over the low band, 2.11 GHz included | at least 0.3 | 0.83808 V (met) | 0.77744 V (met) | 0.99874 V (met) | 0.74713 V (met) | 0.8752 V (met) |

Run time (s, wall clock): slow_cold 384, fast_hot_low 351, ff_wcs_cold 410, ss_bcs_hot 350, ff_wcs_hot 377.

## 4. highband

The table below gives the highband bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot | ff_wcs_hot |
|---|---|---|---|---|---|---|
| High band reaches down to 5.15 GHz | at most 5.15 | 4.319 GHz (met) | 4.5934 GHz (met) | 4.3025 GHz (met) | 4.6198 GHz (met) | 4.3136 GHz (met) |
| High band reaches up to 5.825 GHz | at least 5.825 | 6.1741 GHz (met) | 6.1616 GHz (met) | 6.026 GHz (met) | 6.271 GHz (met) | 6.0209 GHz (met) |
| High band: adjacent code ranges overlap | at least 0 | 107.33 MHz (met) | 123.55 MHz (met) | 107.98 MHz (met) | 136.03 MHz (met) | 90.128 MHz (met) |
| Tank swing over the high band, edges included, V peak differential | at least 0.4 | 0.6797 V (met) | 0.82414 V (met) | 0.90114 V (met) | 0.61936 V (met) | 0.79514 V (met) |
| Buffer output on 60 fF per side over the high band, 5.825 GHz included | at least 0.3 | 0.53857 V (met) | 0.59829 V (met) | 0.82949 V (met) | 0.40622 V (met) | 0.66994 V (met) |
| Power from the supply pins in the high band | at most 15 | 4.0333 mW (met) | 4.4947 mW (met) | 6.2426 mW (met) | 3.757 mW (met) | 5.8735 mW (met) |

Run time (s, wall clock): slow_cold 572, fast_hot_low 565, ff_wcs_cold 534, ss_bcs_hot 529, ff_wcs_hot 528.

## 5. startup

The table below gives the startup bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot | ff_wcs_hot |
|---|---|---|---|---|---|---|
| Start-up from rest at the least loop gain | at least 0.4 | 0.67931 V (met) | 0.82347 V (met) | 0.89908 V (met) | 0.62006 V (met) | 0.79314 V (met) |

Run time (s, wall clock): slow_cold 92, fast_hot_low 99, ff_wcs_cold 111, ss_bcs_hot 78, ff_wcs_hot 102.

## 6. stress

The table below gives the stress bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot | ff_wcs_hot |
|---|---|---|---|---|---|---|
| NMOS pair: largest voltage across two terminals | at most 1.32 | 1.1037 V (met) | 1.0585 V (met) | 1.1372 V (met) | 1.0762 V (met) | 1.1051 V (met) |
| PMOS pair: largest voltage across two terminals | at most 1.32 | 1.2993 V (met) | 1.1318 V (met) | 1.2689 V (met) | 1.2108 V (met) | 1.1564 V (met) |
| L2 switch: largest voltage across two terminals | at most 1.32 | 1.1098 V (met) | 1.096 V (met) | 1.3364 V (**missed**) | 1.1019 V (met) | 1.3298 V (**missed**) |
| Bank switches: largest voltage across two terminals | at most 1.32 | 1.0903 V (met) | 1.0884 V (met) | 1.326 V (**missed**) | 1.0884 V (met) | 1.3249 V (**missed**) |
| Varactors: largest voltage across two terminals | at most 1.32 | 1.2019 V (met) | 1.1859 V (met) | 1.1593 V (met) | 1.1983 V (met) | 1.152 V (met) |
| Buffer: largest voltage across two terminals | at most 1.32 | 1.2252 V (met) | 1.0491 V (met) | 1.2585 V (met) | 1.1527 V (met) | 1.2604 V (met) |
| Bias cell: largest voltage across two terminals | at most 1.32 | 1.0824 V (met) | 1.0813 V (met) | 1.3206 V (**missed**) | 1.0819 V (met) | 1.3205 V (**missed**) |
| Core receivers and drivers: largest voltage across two terminals | at most 1.32 | 1.1098 V (met) | 1.096 V (met) | 1.3404 V (**missed**) | 1.1019 V (met) | 1.3335 V (**missed**) |

Run time (s, wall clock): slow_cold 631, fast_hot_low 642, ff_wcs_cold 624, ss_bcs_hot 597, ff_wcs_hot 590.

## 7. loopgain

The table below gives the loopgain bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot | ff_wcs_hot | slow_cold_vdd_1.32 | fast_hot_low_vdd_1.32 | ss_bcs_hot_vdd_1.32 |
|---|---|---|---|---|---|---|---|---|---|
| Replica regulator: loop phase margin, worse band | at least 45 | not measured | 101.66 deg (met) | 59.738 deg (met) | not measured | 67.255 deg (met) | 68.101 deg (met) | 66.883 deg (met) | 79.77 deg (met) |
| Replica regulator at the slow corners, avdd 1.32 V: loop phase margin, worse band | at least 45 | 68.101 deg (met) | 66.883 deg (met) | 59.738 deg (met) | 79.77 deg (met) | 67.255 deg (met) | 68.101 deg (met) | 66.883 deg (met) | 79.77 deg (met) |

Failed runs: slow_cold: loopgain slow_cold: the post of bench loopgain exited with 1: loopgain: no phase margin, loopgain band 0: -41.84 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open); loopgain band 1: -34.42 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open); see build/crossings/loopgain-slow_cold/spec/loopgain/slow_cold/post.log; ss_bcs_hot: loopgain ss_bcs_hot: the post of bench loopgain exited with 1: loopgain: no phase margin, loopgain band 0: -39.86 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open); loopgain band 1: -32.03 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open); see build/crossings/loopgain-ss_bcs_hot/spec/loopgain/ss_bcs_hot/post.log.

Run time (s, wall clock): slow_cold 13, fast_hot_low 13, ff_wcs_cold 15, ss_bcs_hot 12, ff_wcs_hot 14, slow_cold_vdd_1.32 9, fast_hot_low_vdd_1.32 6, ss_bcs_hot_vdd_1.32 8.

The regulator's operating point and loop in each of its runs are given below (V).

| Run | Band | avdd | hg | xb | fb | vref | Phase margin |
|---|---|---|---|---|---|---|---|
| slow_cold | 0 | 1.08 | 0.0756 | 1.0719 | 0.6675 | 0.7129 | loopgain band 0: -41.84 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open) |
| slow_cold | 1 | 1.08 | 0.0594 | 1.0540 | 0.6563 | 0.7129 | loopgain band 1: -34.42 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open) |
| slow_cold_vdd_1.32 | 0 | 1.32 | 0.7428 | 1.2007 | 0.7465 | 0.7341 | 68.10 deg |
| slow_cold_vdd_1.32 | 1 | 1.32 | 0.6624 | 1.1985 | 0.7451 | 0.7341 | 78.14 deg |
| fast_hot_low | 0 | 1.08 | 0.6650 | 1.0530 | 0.6565 | 0.6394 | 101.66 deg |
| fast_hot_low | 1 | 1.08 | 0.4771 | 1.0433 | 0.6505 | 0.6394 | 121.92 deg |
| fast_hot_low_vdd_1.32 | 0 | 1.32 | 0.9997 | 1.0981 | 0.6838 | 0.6590 | 66.88 deg |
| fast_hot_low_vdd_1.32 | 1 | 1.32 | 0.9057 | 1.0923 | 0.6802 | 0.6590 | 69.65 deg |
| ff_wcs_cold | 0 | 1.32 | 0.8890 | 1.0782 | 0.6702 | 0.6526 | 59.74 deg |
| ff_wcs_cold | 1 | 1.32 | 0.8162 | 1.0756 | 0.6686 | 0.6526 | 62.10 deg |
| ff_wcs_cold_vdd_1.32 | 0 | 1.32 | 0.8890 | 1.0782 | 0.6702 | 0.6526 | 59.74 deg |
| ff_wcs_cold_vdd_1.32 | 1 | 1.32 | 0.8162 | 1.0756 | 0.6686 | 0.6526 | 62.10 deg |
| ss_bcs_hot | 0 | 1.08 | 0.1360 | 1.0701 | 0.6678 | 0.7230 | loopgain band 0: -39.86 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open) |
| ss_bcs_hot | 1 | 1.08 | 0.1145 | 1.0495 | 0.6549 | 0.7230 | loopgain band 1: -32.03 dB at 1 Hz, so the loop gain never reaches 0 dB (the loop is open) |
| ss_bcs_hot_vdd_1.32 | 0 | 1.32 | 0.8336 | 1.2281 | 0.7649 | 0.7483 | 79.77 deg |
| ss_bcs_hot_vdd_1.32 | 1 | 1.32 | 0.7173 | 1.2238 | 0.7622 | 0.7483 | 87.41 deg |
| ff_wcs_hot | 0 | 1.32 | 1.0011 | 1.0991 | 0.6839 | 0.6590 | 67.26 deg |
| ff_wcs_hot | 1 | 1.32 | 0.9063 | 1.0932 | 0.6802 | 0.6590 | 69.81 deg |
| ff_wcs_hot_vdd_1.32 | 0 | 1.32 | 1.0011 | 1.0991 | 0.6839 | 0.6590 | 67.26 deg |
| ff_wcs_hot_vdd_1.32 | 1 | 1.32 | 0.9063 | 1.0932 | 0.6802 | 0.6590 | 69.81 deg |
| slow_cold_vdd_1.32 | 0 | 1.32 | 0.7428 | 1.2007 | 0.7465 | 0.7341 | 68.10 deg |
| slow_cold_vdd_1.32 | 1 | 1.32 | 0.6624 | 1.1985 | 0.7451 | 0.7341 | 78.14 deg |
| fast_hot_low_vdd_1.32 | 0 | 1.32 | 0.9997 | 1.0981 | 0.6838 | 0.6590 | 66.88 deg |
| fast_hot_low_vdd_1.32 | 1 | 1.32 | 0.9057 | 1.0923 | 0.6802 | 0.6590 | 69.65 deg |
| ss_bcs_hot_vdd_1.32 | 0 | 1.32 | 0.8336 | 1.2281 | 0.7649 | 0.7483 | 79.77 deg |
| ss_bcs_hot_vdd_1.32 | 1 | 1.32 | 0.7173 | 1.2238 | 0.7622 | 0.7483 | 87.41 deg |

## 8. pdown

The table below gives the pdown bench's rows at each crossing it was run at.

| Row | Limit | fast_hot_low | ff_wcs_hot |
|---|---|---|---|
| Power-down current from the analog supply | at most 5 | 0.92653 uA (met) | 1.1041 uA (met) |
| Power-down current from avdd, avdd 1.32 V with dvdd 1.08 V | at most 5 | 0.92653 uA (met) | 1.241 uA (met) |
| Power-down current from avdd, avdd 1.08 V with dvdd 1.32 V | at most 5 | 0.92536 uA (met) | 0.92513 uA (met) |

Run time (s, wall clock): fast_hot_low 205, ff_wcs_hot 198.

## 9. clockstop

The table below gives the clockstop bench's rows at each crossing it was run at.

| Row | Limit | ff_wcs_hot |
|---|---|---|
| Current from avdd after en falls with the clock stopped | at most 5 | 1.3862 uA (met) |
| en falling to ready falling, clock stopped | at most 5 | 0.31989 ns (met) |

Run time (s, wall clock): ff_wcs_hot 293.
