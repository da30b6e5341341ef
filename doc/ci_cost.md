# Simulation cost of a CI run

The tables below are the output of `make cost` (tools/run_cost.py) on the run folders of the CI run of commit e014d0f (`.ci/run` on a fresh clone with an empty HOME, 8 cores, 24 Dec 2026 16:36 to 17:44 UTC, beside three niced runs of `make iq-wake`). The simulated time is that of the deck's transient analyses, the time points and CPU are ngspice's own `rusage all` figures summed over each run's decks, and the wall time runs from the run's command file to its log. The logic and flow benches print no ngspice accounting, so their sums hold their wall time. The divider deck prints the accounting of its last of six analyses alone, so its CPU reads low and its wall time is the better figure. Runs of a planted fault name it in the second column.

| Configuration | Fault | Bench | Run | Simulated (ns) | Time points | CPU (min) | Wall (min) |
|---|---|---|---|---|---|---|---|
| core | bleed_replica_ratio | gain | fast | 250 | 32136 | 3.80 | 3.83 |
| core | bleed_replica_ratio | gain | slow | 250 | 32136 | 4.92 | 4.94 |
| core | bleed_replica_ratio | gain | typical | 250 | 32136 | 3.97 | 8.92 |
| core |  | gain | fast | 250 | 32136 | 3.90 | 3.91 |
| core |  | gain | slow | 250 | 32136 | 5.77 | 6.09 |
| core |  | gain | typical | 250 | 32136 | 4.56 | 4.74 |
| mixer | bleed_replica_degeneration | model | fast | 2005 | 66576 | 6.70 | 4.58 |
| mixer | bleed_replica_degeneration | model | slow | 2005 | 66587 | 8.25 | 5.66 |
| mixer | bleed_replica_degeneration | model | typical | 2005 | 66585 | 6.91 | 4.89 |
| mixer | logic_short_one_clock | logic | typical | 0 |  |  | 1.18 |
| mixer |  | divider | fast | 30 | 6020 | 1.72 | 8.57 |
| mixer |  | divider | slow | 30 | 6020 | 1.84 | 9.04 |
| mixer |  | divider | slow_vdd_3.6 | 30 | 6020 | 1.95 | 10.28 |
| mixer |  | divider | typical | 30 | 6020 | 1.24 | 6.61 |
| mixer |  | divider | typical_vdd_3.6 | 30 | 6020 | 1.39 | 6.70 |
| mixer |  | divider_wake | fast_vdd_3.6 | 500 | 100086 | 8.83 | 8.84 |
| mixer |  | divider_wake | slow_vdd_3.6 | 500 | 100086 | 10.25 | 10.26 |
| mixer |  | divider_wake | typical_vdd_3.6 | 500 | 100086 | 7.43 | 7.44 |
| mixer |  | flow | typical | 0 |  |  | 1.54 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_1 | 250 | 32166 | 5.21 | 5.23 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_10 | 250 | 32165 | 3.99 | 4.00 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_2 | 250 | 32170 | 4.91 | 4.93 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_3 | 250 | 32159 | 4.77 | 4.78 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_4 | 250 | 32169 | 5.13 | 5.14 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_5 | 250 | 32163 | 4.72 | 4.74 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_6 | 250 | 32166 | 4.47 | 4.48 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_7 | 250 | 32162 | 4.50 | 4.51 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_8 | 250 | 32156 | 4.35 | 4.36 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_9 | 250 | 32166 | 3.72 | 3.73 |
| mixer |  | gain | slow_temp_125 | 250 | 32136 | 2.65 | 2.66 |
| mixer |  | headroom | fast_vdd_3.6 | 2550 | 60024 | 6.22 | 6.23 |
| mixer |  | headroom | slow_vdd_3.6 | 2550 | 70310 | 8.20 | 8.21 |
| mixer |  | headroom | typical_vdd_3.6 | 2550 | 65684 | 6.84 | 6.85 |
| mixer |  | iq | fast | 150 | 30020 | 9.33 | 9.35 |
| mixer |  | iq | fast_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 7.55 | 7.57 |
| mixer |  | iq | slow | 150 | 30020 | 14.26 | 14.28 |
| mixer |  | iq | slow_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 13.03 | 13.05 |
| mixer |  | iq | typical | 150 | 30020 | 10.06 | 10.08 |
| mixer |  | iq | typical_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 6.69 | 6.71 |
| mixer |  | iq | typical_sample_1 | 150 | 30020 | 8.57 | 8.59 |
| mixer |  | iq | typical_sample_10 | 150 | 30020 | 7.23 | 7.24 |
| mixer |  | iq | typical_sample_2 | 150 | 30020 | 8.22 | 8.25 |
| mixer |  | iq | typical_sample_3 | 150 | 30020 | 8.51 | 8.53 |
| mixer |  | iq | typical_sample_4 | 150 | 30020 | 8.49 | 8.51 |
| mixer |  | iq | typical_sample_5 | 150 | 30020 | 8.28 | 8.30 |
| mixer |  | iq | typical_sample_6 | 150 | 30020 | 7.41 | 7.43 |
| mixer |  | iq | typical_sample_7 | 150 | 30020 | 7.75 | 7.77 |
| mixer |  | iq | typical_sample_8 | 150 | 30020 | 6.80 | 6.82 |
| mixer |  | iq | typical_sample_9 | 150 | 30020 | 7.36 | 7.37 |
| mixer |  | iq_pdcur | fast | 200 | 10105 | 3.69 | 3.72 |
| mixer |  | logic | typical | 0 |  |  | 1.57 |
| mixer |  | loop | fast | 0 | 0 | 0.40 | 0.41 |
| mixer |  | loop | slow | 0 | 0 | 0.45 | 0.46 |
| mixer |  | loop | typical | 0 | 0 | 0.58 | 0.59 |
| mixer |  | mixer | fast | 2350 | 303361 | 26.62 | 26.65 |
| mixer |  | mixer | slow | 2350 | 303371 | 29.75 | 29.79 |
| mixer |  | mixer | typical | 2350 | 303321 | 26.53 | 26.56 |
| mixer |  | model | fast | 2005 | 66585 | 8.75 | 6.07 |
| mixer |  | model | slow | 2005 | 66598 | 10.41 | 6.93 |
| mixer |  | model | typical | 2005 | 66589 | 8.90 | 6.40 |
| mixer |  | noise | fast | 0 | 0 | 0.22 | 0.23 |
| mixer |  | noise | slow | 0 | 0 | 0.16 | 0.18 |
| mixer |  | noise | typical | 0 | 0 | 0.19 | 0.20 |
| mixer |  | pdcur | fast | 200 | 19085 | 6.66 | 6.70 |
| mixer |  | supply | typical_sample_1 | 150 | 13886 | 1.62 | 1.65 |
| mixer |  | supply | typical_sample_10 | 150 | 14276 | 1.86 | 1.87 |
| mixer |  | supply | typical_sample_11 | 150 | 13550 | 1.62 | 1.64 |
| mixer |  | supply | typical_sample_12 | 150 | 13555 | 1.74 | 1.76 |
| mixer |  | supply | typical_sample_13 | 150 | 13561 | 1.90 | 1.91 |
| mixer |  | supply | typical_sample_14 | 150 | 13533 | 1.88 | 1.90 |
| mixer |  | supply | typical_sample_15 | 150 | 13982 | 1.94 | 1.96 |
| mixer |  | supply | typical_sample_16 | 150 | 13611 | 1.74 | 1.76 |
| mixer |  | supply | typical_sample_17 | 150 | 13550 | 1.71 | 1.72 |
| mixer |  | supply | typical_sample_18 | 150 | 13549 | 1.59 | 1.60 |
| mixer |  | supply | typical_sample_19 | 150 | 13740 | 1.61 | 1.62 |
| mixer |  | supply | typical_sample_2 | 150 | 13199 | 1.97 | 1.99 |
| mixer |  | supply | typical_sample_20 | 150 | 13554 | 1.55 | 1.57 |
| mixer |  | supply | typical_sample_3 | 150 | 13245 | 1.88 | 1.90 |
| mixer |  | supply | typical_sample_4 | 150 | 13916 | 1.96 | 1.98 |
| mixer |  | supply | typical_sample_5 | 150 | 13555 | 1.78 | 1.80 |
| mixer |  | supply | typical_sample_6 | 150 | 13262 | 1.78 | 1.80 |
| mixer |  | supply | typical_sample_7 | 150 | 13553 | 2.01 | 2.02 |
| mixer |  | supply | typical_sample_8 | 150 | 13211 | 1.84 | 1.85 |
| mixer |  | supply | typical_sample_9 | 150 | 13274 | 1.90 | 1.91 |
| mixer |  | twotone | fast | 305 | 39206 | 3.81 | 3.82 |
| mixer |  | twotone | slow | 305 | 39206 | 4.36 | 4.37 |
| mixer |  | twotone | typical | 305 | 39206 | 3.50 | 3.51 |

| Configuration | Bench | Runs | CPU or wall (min) |
|---|---|---|---|
| core | gain | 3 | 14.2 |
| core | gain (fault bleed_replica_ratio) | 3 | 12.7 |
| mixer | divider | 5 | 8.1 |
| mixer | divider_wake | 3 | 26.5 |
| mixer | flow | 1 | 1.5 |
| mixer | gain | 11 | 48.4 |
| mixer | headroom | 3 | 21.2 |
| mixer | iq | 16 | 139.6 |
| mixer | iq_pdcur | 1 | 3.7 |
| mixer | logic | 1 | 1.6 |
| mixer | logic (fault logic_short_one_clock) | 1 | 1.2 |
| mixer | loop | 3 | 1.4 |
| mixer | mixer | 3 | 82.9 |
| mixer | model | 3 | 28.1 |
| mixer | model (fault bleed_replica_degeneration) | 3 | 21.9 |
| mixer | noise | 3 | 0.6 |
| mixer | pdcur | 1 | 6.7 |
| mixer | supply | 20 | 35.9 |
| mixer | twotone | 3 | 11.7 |
| all | | 87 | 467.8 |
