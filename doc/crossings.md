# Cuprix at the corner crossings

The shortest bench of each block was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, on the extracted core
with the schematic bias cell and buffer and estimated wire loads outside the core.
These runs are outside CI. The figures and verdicts are those
that `signoff sim` printed, against the specification's limits.

## 1. Runs

The file was written by `make crossings` (tools/crossings.py, at most 3 runs at once) at commit
ae12ef8. This copy was rewritten from those runs' outputs by `tools/crossings.py --report`. Each run was:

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

- highband at ff_wcs_cold: the run failed (highband ff_wcs_cold: the post of bench highband exited with 1: highband: 1 of 16 points not settled: their frequency or swing still moves between the last two 10 ns windows by more than 0.05 % or 1.0 %: point8_code2_tune02 (f +0.0536 %, swing +0.025 %); see build/crossings/highband-ff_wcs_cold/spec/highband/ff_wcs_cold/post.log).

## 3. lowband

The table below gives the lowband bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot |
|---|---|---|---|---|---|
| Low band reaches down to 2.11 GHz | at most 2.11 | 1.9869 GHz (met) | 2.0665 GHz (met) | 1.9369 GHz (met) | 2.0926 GHz (met) |
| Low band reaches up to 2.4835 GHz | at least 2.4835 | 2.5866 GHz (met) | 2.5902 GHz (met) | 2.504 GHz (met) | 2.6196 GHz (met) |
| Low band: adjacent code ranges overlap | at least 0 | 52.076 MHz (met) | 56.663 MHz (met) | 38.157 MHz (met) | 60.316 MHz (met) |
| Tank swing over the low band, edges included, V peak differential | at least 0.4 | 1.0714 V (met) | 1.0984 V (met) | 1.402 V (met) | 1.0485 V (met) |
| Buffer output on 60 fF per side over the low band, 2.11 GHz included | at least 0.3 | 0.87214 V (met) | 0.81668 V (met) | 1.1202 V (met) | 0.76583 V (met) |

Run time (s, wall clock): slow_cold 323, fast_hot_low 325, ff_wcs_cold 363, ss_bcs_hot 292.

## 4. highband

The table below gives the highband bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot |
|---|---|---|---|---|---|
| High band reaches down to 5.15 GHz | at most 5.15 | 4.53 GHz (met) | 4.786 GHz (met) | not measured | 4.8248 GHz (met) |
| High band reaches up to 5.825 GHz | at least 5.825 | 6.2426 GHz (met) | 6.2651 GHz (met) | not measured | 6.3536 GHz (met) |
| High band: adjacent code ranges overlap | at least 0 | 158.27 MHz (met) | 166.39 MHz (met) | not measured | 183.97 MHz (met) |
| Tank swing over the high band, edges included, V peak differential | at least 0.4 | 0.82081 V (met) | 0.91512 V (met) | not measured | 0.75685 V (met) |
| Buffer output on 60 fF per side over the high band, 5.825 GHz included | at least 0.3 | 0.61523 V (met) | 0.64117 V (met) | not measured | 0.48754 V (met) |
| Power from the supply pins in the high band | at most 15 | 4.065 mW (met) | 4.5776 mW (met) | not measured | 3.7757 mW (met) |

Failed runs: ff_wcs_cold: highband ff_wcs_cold: the post of bench highband exited with 1: highband: 1 of 16 points not settled: their frequency or swing still moves between the last two 10 ns windows by more than 0.05 % or 1.0 %: point8_code2_tune02 (f +0.0536 %, swing +0.025 %); see build/crossings/highband-ff_wcs_cold/spec/highband/ff_wcs_cold/post.log.

Run time (s, wall clock): slow_cold 741, fast_hot_low 766, ff_wcs_cold 808, ss_bcs_hot 740.

## 5. startup

The table below gives the startup bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot |
|---|---|---|---|---|---|
| Start-up from rest at the least loop gain | at least 0.4 | 0.82136 V (met) | 0.91533 V (met) | 1.2943 V (met) | 0.75742 V (met) |

Run time (s, wall clock): slow_cold 151, fast_hot_low 172, ff_wcs_cold 228, ss_bcs_hot 166.

## 6. pdown

The table below gives the pdown bench's rows at each crossing it was run at.

| Row | Limit | fast_hot_low | ff_wcs_hot |
|---|---|---|---|
| Power-down current from the analog supply | at most 5 | 0.67998 uA (met) | 0.85892 uA (met) |
| Power-down current from avdd, avdd 1.32 V with dvdd 1.08 V | at most 5 | 0.67998 uA (met) | 1.0013 uA (met) |
| Power-down current from avdd, avdd 1.08 V with dvdd 1.32 V | at most 5 | 0.67875 uA (met) | 0.67852 uA (met) |

Run time (s, wall clock): fast_hot_low 225, ff_wcs_hot 241.

## 7. clockstop

The table below gives the clockstop bench's rows at each crossing it was run at.

| Row | Limit | ff_wcs_hot |
|---|---|---|
| Current from avdd after en falls with the clock stopped | at most 5 | 0.84557 uA (met) |
| en falling to ready falling, clock stopped | at most 5 | 0.31598 ns (met) |

Run time (s, wall clock): ff_wcs_hot 968.
