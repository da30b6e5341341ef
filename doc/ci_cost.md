# Simulation cost of a CI run

The tables below are the output of `make cost` (tools/run_cost.py) on the run folders of the CI run of commit d100f50 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, 24 Dec 2026 08:42 UTC). The simulated time is that of the deck's transient analyses, the time points and CPU are ngspice's own `rusage all` figures summed over each run's decks, and the wall time runs from the run's command file to its log. The logic and flow benches print no ngspice accounting, so their sums hold their wall time. Runs of a planted fault name it in the second column.

| Configuration | Fault | Bench | Run | Simulated (ns) | Time points | CPU (min) | Wall (min) |
|---|---|---|---|---|---|---|---|
| core | bleed_replica_ratio | gain | fast | 250 | 32136 | 2.88 | 2.90 |
| core | bleed_replica_ratio | gain | slow | 250 | 32136 | 4.13 | 7.15 |
| core | bleed_replica_ratio | gain | typical | 250 | 32136 | 2.99 | 3.01 |
| core |  | gain | fast | 250 | 32136 | 2.60 | 2.62 |
| core |  | gain | slow | 250 | 32136 | 3.40 | 3.51 |
| core |  | gain | typical | 250 | 32136 | 2.92 | 3.23 |
| mixer | bleed_replica_degeneration | model | fast | 2005 | 66576 | 4.84 | 3.24 |
| mixer | bleed_replica_degeneration | model | slow | 2005 | 66587 | 6.08 | 4.07 |
| mixer | bleed_replica_degeneration | model | typical | 2005 | 66585 | 4.87 | 3.41 |
| mixer | logic_short_one_clock | logic | typical | 0 |  |  | 0.78 |
| mixer |  | flow | typical | 0 |  |  | 1.53 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_1 | 250 | 32166 | 4.09 | 4.11 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_10 | 250 | 32165 | 3.21 | 3.23 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_2 | 250 | 32170 | 3.79 | 3.81 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_3 | 250 | 32159 | 3.80 | 3.82 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_4 | 250 | 32169 | 3.99 | 4.00 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_5 | 250 | 32163 | 3.81 | 3.83 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_6 | 250 | 32166 | 3.38 | 3.40 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_7 | 250 | 32162 | 3.51 | 3.52 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_8 | 250 | 32156 | 3.39 | 3.41 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_9 | 250 | 32166 | 3.16 | 3.17 |
| mixer |  | gain | slow_temp_125 | 250 | 32136 | 2.23 | 2.24 |
| mixer |  | headroom | fast_vdd_3.6 | 2550 | 60024 | 4.73 | 4.73 |
| mixer |  | headroom | slow_vdd_3.6 | 2550 | 70310 | 5.96 | 5.97 |
| mixer |  | headroom | typical_vdd_3.6 | 2550 | 65684 | 4.65 | 4.66 |
| mixer |  | logic | typical | 0 |  |  | 1.05 |
| mixer |  | loop | fast | 0 | 0 | 0.27 | 0.28 |
| mixer |  | loop | slow | 0 | 0 | 0.35 | 0.36 |
| mixer |  | loop | typical | 0 | 0 | 0.41 | 0.42 |
| mixer |  | mixer | fast | 2350 | 303361 | 19.15 | 19.18 |
| mixer |  | mixer | slow | 2350 | 303371 | 21.68 | 21.70 |
| mixer |  | mixer | typical | 2350 | 303321 | 19.77 | 19.80 |
| mixer |  | model | fast | 2005 | 66585 | 7.27 | 4.75 |
| mixer |  | model | slow | 2005 | 66598 | 8.46 | 5.47 |
| mixer |  | model | typical | 2005 | 66589 | 6.65 | 4.49 |
| mixer |  | noise | fast | 0 | 0 | 0.16 | 0.17 |
| mixer |  | noise | slow | 0 | 0 | 0.15 | 0.16 |
| mixer |  | noise | typical | 0 | 0 | 0.16 | 0.17 |
| mixer |  | pdcur | fast | 200 | 19085 | 4.92 | 4.95 |
| mixer |  | supply | typical_sample_1 | 150 | 13886 | 1.08 | 1.10 |
| mixer |  | supply | typical_sample_10 | 150 | 14276 | 1.27 | 1.28 |
| mixer |  | supply | typical_sample_11 | 150 | 13550 | 1.20 | 1.21 |
| mixer |  | supply | typical_sample_12 | 150 | 13555 | 1.24 | 1.25 |
| mixer |  | supply | typical_sample_13 | 150 | 13561 | 1.30 | 1.32 |
| mixer |  | supply | typical_sample_14 | 150 | 13533 | 1.25 | 1.26 |
| mixer |  | supply | typical_sample_15 | 150 | 13982 | 1.27 | 1.28 |
| mixer |  | supply | typical_sample_16 | 150 | 13611 | 1.07 | 1.08 |
| mixer |  | supply | typical_sample_17 | 150 | 13550 | 1.11 | 1.13 |
| mixer |  | supply | typical_sample_18 | 150 | 13549 | 1.03 | 1.03 |
| mixer |  | supply | typical_sample_19 | 150 | 13740 | 1.03 | 1.04 |
| mixer |  | supply | typical_sample_2 | 150 | 13199 | 1.38 | 1.39 |
| mixer |  | supply | typical_sample_20 | 150 | 13554 | 1.02 | 1.02 |
| mixer |  | supply | typical_sample_3 | 150 | 13245 | 1.07 | 1.08 |
| mixer |  | supply | typical_sample_4 | 150 | 13916 | 1.27 | 1.28 |
| mixer |  | supply | typical_sample_5 | 150 | 13555 | 1.27 | 1.29 |
| mixer |  | supply | typical_sample_6 | 150 | 13262 | 1.12 | 1.14 |
| mixer |  | supply | typical_sample_7 | 150 | 13553 | 1.17 | 1.18 |
| mixer |  | supply | typical_sample_8 | 150 | 13211 | 1.39 | 1.40 |
| mixer |  | supply | typical_sample_9 | 150 | 13274 | 1.31 | 1.33 |
| mixer |  | twotone | fast | 305 | 39206 | 2.71 | 2.72 |
| mixer |  | twotone | slow | 305 | 39206 | 3.38 | 3.39 |
| mixer |  | twotone | typical | 305 | 39206 | 2.74 | 2.74 |

| Configuration | Bench | Runs | CPU or wall (min) |
|---|---|---|---|
| core | gain | 3 | 8.9 |
| core | gain (fault bleed_replica_ratio) | 3 | 10.0 |
| mixer | flow | 1 | 1.5 |
| mixer | gain | 11 | 38.4 |
| mixer | headroom | 3 | 15.3 |
| mixer | logic | 1 | 1.0 |
| mixer | logic (fault logic_short_one_clock) | 1 | 0.8 |
| mixer | loop | 3 | 1.0 |
| mixer | mixer | 3 | 60.6 |
| mixer | model | 3 | 22.4 |
| mixer | model (fault bleed_replica_degeneration) | 3 | 15.8 |
| mixer | noise | 3 | 0.5 |
| mixer | pdcur | 1 | 4.9 |
| mixer | supply | 20 | 23.8 |
| mixer | twotone | 3 | 8.8 |
| all | | 62 | 213.8 |
