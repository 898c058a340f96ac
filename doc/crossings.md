# Cuprix at the corner crossings

The shortest bench of each block was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, on the schematic with
estimated wire loads. These runs are outside CI. The figures and verdicts are those
that `signoff sim` printed, against the specification's limits.

## 1. Runs

The file was written by `make crossings` (tools/crossings.py, at most 2 runs at once) at commit
9ff5092. This copy was rewritten from those runs' outputs by `tools/crossings.py --report`. Each run was:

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

- lowband at ff_wcs_cold: Low band reaches up to 2.4835 GHz, 2.4259 GHz against at least 2.4835.

## 3. lowband

The table below gives the lowband bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot |
|---|---|---|---|---|---|
| Low band reaches down to 2.11 GHz | at most 2.11 | 1.8914 GHz (met) | 2.0016 GHz (met) | 1.8627 GHz (met) | 2.0238 GHz (met) |
| Low band reaches up to 2.4835 GHz | at least 2.4835 | 2.4957 GHz (met) | 2.5577 GHz (met) | 2.4259 GHz (**missed**) | 2.5934 GHz (met) |
| Low band: adjacent code ranges overlap | at least 0 | 43.248 MHz (met) | 48.266 MHz (met) | 29.7 MHz (met) | 49.222 MHz (met) |
| Tank swing over the low band, edges included, V peak differential | at least 0.4 | 1.107 V (met) | 1.1119 V (met) | 1.4074 V (met) | 1.0839 V (met) |
| Buffer output on 60 fF per side over the low band, 2.11 GHz included | at least 0.3 | 0.87648 V (met) | 0.82159 V (met) | 1.1258 V (met) | 0.77941 V (met) |

Run time (s, wall clock): slow_cold 134, fast_hot_low 128, ff_wcs_cold 192, ss_bcs_hot 125.

## 4. highband

The table below gives the highband bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot |
|---|---|---|---|---|---|
| High band reaches down to 5.15 GHz | at most 5.15 | 4.5134 GHz (met) | 4.8145 GHz (met) | 4.4838 GHz (met) | 4.8574 GHz (met) |
| High band reaches up to 5.825 GHz | at least 5.825 | 6.2425 GHz (met) | 6.3796 GHz (met) | 6.1059 GHz (met) | 6.4968 GHz (met) |
| High band: adjacent code ranges overlap | at least 0 | 131.16 MHz (met) | 134.35 MHz (met) | 96.013 MHz (met) | 150.76 MHz (met) |
| Tank swing over the high band, edges included, V peak differential | at least 0.4 | 0.87102 V (met) | 0.92635 V (met) | 1.2903 V (met) | 0.79807 V (met) |
| Buffer output on 60 fF per side over the high band, 5.825 GHz included | at least 0.3 | 0.63034 V (met) | 0.6397 V (met) | 0.90452 V (met) | 0.50017 V (met) |
| Power from the supply pins in the high band | at most 15 | 4.0871 mW (met) | 4.5564 mW (met) | 7.5765 mW (met) | 3.77 mW (met) |

Run time (s, wall clock): slow_cold 302, fast_hot_low 256, ff_wcs_cold 290, ss_bcs_hot 249.

## 5. startup

The table below gives the startup bench's rows at each crossing it was run at.

| Row | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ss_bcs_hot |
|---|---|---|---|---|---|
| Start-up from rest at the least loop gain | at least 0.4 | 0.80108 V (met) | 0.91314 V (met) | 1.2821 V (met) | 0.75818 V (met) |

Run time (s, wall clock): slow_cold 100, fast_hot_low 107, ff_wcs_cold 148, ss_bcs_hot 103.

## 6. pdown

The table below gives the pdown bench's rows at each crossing it was run at.

| Row | Limit | fast_hot_low | ff_wcs_hot |
|---|---|---|---|
| Power-down current from the analog supply | at most 5 | 0.66269 uA (met) | 0.88488 uA (met) |
| Power-down current from avdd, avdd 1.32 V with dvdd 1.08 V | at most 5 | 0.66269 uA (met) | 1.0146 uA (met) |
| Power-down current from avdd, avdd 1.08 V with dvdd 1.32 V | at most 5 | 0.66034 uA (met) | 0.66035 uA (met) |

Run time (s, wall clock): fast_hot_low 117, ff_wcs_hot 128.

## 7. clockstop

The table below gives the clockstop bench's rows at each crossing it was run at.

| Row | Limit | ff_wcs_hot |
|---|---|---|
| Current from avdd after en falls with the clock stopped | at most 5 | 0.82674 uA (met) |
| en falling to ready falling, clock stopped | at most 5 | 0.31791 ns (met) |

Run time (s, wall clock): ff_wcs_hot 676.
