# Simulation cost of a CI run

The tables below are the output of `make cost` (tools/run_cost.py) on the run folders of the CI run of commit 25da812 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, 26 Dec 2026 05:32 to 06:47 UTC, with nothing else of this project running beside it). The simulated time is that of the deck's transient analyses, the time points and CPU are ngspice's own `rusage all` figures summed over each run's decks and analyses, and the wall time runs from the run's command file to its log. The logic and flow benches print no ngspice accounting, so their sums hold their wall time. Runs of a planted fault name it in the second column.

| Configuration | Fault | Bench | Run | Simulated (ns) | Time points | CPU (min) | Wall (min) |
|---|---|---|---|---|---|---|---|
| core | bleed_replica_ratio | gain | fast | 250 | 25009 | 3.57 | 3.59 |
| core | bleed_replica_ratio | gain | slow | 250 | 25009 | 3.91 | 6.30 |
| core | bleed_replica_ratio | gain | typical | 250 | 25009 | 2.36 | 2.37 |
| core |  | gain | fast | 250 | 25009 | 2.82 | 2.84 |
| core |  | gain | slow | 250 | 25009 | 3.72 | 3.91 |
| core |  | gain | typical | 250 | 25009 | 2.93 | 3.07 |
| mixer | bleed_replica_degeneration | model | fast | 2005 | 82698 | 9.03 | 7.08 |
| mixer | bleed_replica_degeneration | model | slow | 2005 | 82700 | 9.52 | 7.52 |
| mixer | bleed_replica_degeneration | model | typical | 2005 | 82703 | 6.68 | 5.57 |
| mixer | logic_short_one_clock | logic | typical | 0 |  |  | 0.96 |
| mixer |  | divider | fast | 30 | 36120 | 5.19 | 5.29 |
| mixer |  | divider | slow | 30 | 36122 | 5.64 | 5.70 |
| mixer |  | divider | slow_vdd_3.6 | 30 | 36120 | 6.23 | 6.31 |
| mixer |  | divider | typical | 30 | 36120 | 5.19 | 5.26 |
| mixer |  | divider | typical_vdd_3.6 | 30 | 36120 | 4.98 | 5.06 |
| mixer |  | divider_wake | fast_vdd_3.6 | 500 | 100086 | 7.38 | 7.40 |
| mixer |  | divider_wake | slow_vdd_3.6 | 500 | 100086 | 11.48 | 11.50 |
| mixer |  | divider_wake | typical_vdd_3.6 | 500 | 100086 | 7.27 | 7.28 |
| mixer |  | flow | typical | 0 |  |  | 1.56 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_1 | 250 | 25054 | 3.57 | 3.58 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_10 | 250 | 25056 | 3.46 | 3.48 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_2 | 250 | 25059 | 3.13 | 3.14 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_3 | 250 | 25047 | 3.81 | 3.82 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_4 | 250 | 25044 | 3.62 | 3.63 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_5 | 250 | 25056 | 4.14 | 4.15 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_6 | 250 | 25045 | 3.74 | 3.76 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_7 | 250 | 25050 | 4.20 | 4.21 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_8 | 250 | 25059 | 4.14 | 4.15 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_9 | 250 | 25059 | 3.82 | 3.82 |
| mixer |  | gain | slow_temp_125 | 250 | 25009 | 2.23 | 2.25 |
| mixer |  | headroom | fast_vdd_3.6 | 2550 | 68892 | 10.30 | 10.32 |
| mixer |  | headroom | slow_temp_125_vdd_3.6 | 2550 | 52055 | 4.66 | 4.67 |
| mixer |  | headroom | slow_vdd_3.6 | 2550 | 58901 | 9.79 | 9.80 |
| mixer |  | headroom | typical_vdd_3.6 | 2550 | 65780 | 7.04 | 7.05 |
| mixer |  | headroom_rf | slow_temp_125_vdd_3.6 | 1550 | 178664 | 13.89 | 13.91 |
| mixer |  | iq | fast | 150 | 30020 | 9.90 | 9.92 |
| mixer |  | iq | fast_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 10.37 | 10.39 |
| mixer |  | iq | slow | 150 | 30020 | 20.18 | 20.19 |
| mixer |  | iq | slow_lo_emf_0.564_rf_emf_0.283_temp_125_vdd_3.6 | 150 | 30020 | 10.92 | 10.94 |
| mixer |  | iq | slow_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 17.84 | 17.86 |
| mixer |  | iq | typical | 150 | 30020 | 9.29 | 9.31 |
| mixer |  | iq | typical_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 9.20 | 9.23 |
| mixer |  | iq | typical_sample_1 | 150 | 30020 | 7.69 | 7.70 |
| mixer |  | iq | typical_sample_10 | 150 | 30020 | 7.96 | 7.98 |
| mixer |  | iq | typical_sample_2 | 150 | 30020 | 7.87 | 7.89 |
| mixer |  | iq | typical_sample_3 | 150 | 30020 | 7.68 | 7.70 |
| mixer |  | iq | typical_sample_4 | 150 | 30020 | 7.35 | 7.37 |
| mixer |  | iq | typical_sample_5 | 150 | 30020 | 7.85 | 7.87 |
| mixer |  | iq | typical_sample_6 | 150 | 30020 | 7.46 | 7.48 |
| mixer |  | iq | typical_sample_7 | 150 | 30020 | 7.13 | 7.15 |
| mixer |  | iq | typical_sample_8 | 150 | 30020 | 7.77 | 7.79 |
| mixer |  | iq | typical_sample_9 | 150 | 30020 | 8.18 | 8.19 |
| mixer |  | iq_pdcur | fast | 200 | 10105 | 6.38 | 6.42 |
| mixer |  | logic | typical | 0 |  |  | 1.25 |
| mixer |  | loop | fast | 0 | 0 | 0.67 | 0.68 |
| mixer |  | loop | slow | 0 | 0 | 0.34 | 0.35 |
| mixer |  | loop | typical | 0 | 0 | 0.34 | 0.36 |
| mixer |  | mixer | fast | 2350 | 159089 | 20.14 | 20.16 |
| mixer |  | mixer | slow | 2350 | 158182 | 24.15 | 24.18 |
| mixer |  | mixer | typical | 2350 | 158670 | 17.06 | 17.09 |
| mixer |  | model | fast | 2005 | 82712 | 10.26 | 7.59 |
| mixer |  | model | slow | 2005 | 82710 | 11.12 | 8.43 |
| mixer |  | model | typical | 2005 | 82712 | 8.87 | 7.29 |
| mixer |  | noise | fast | 0 | 0 | 0.23 | 0.25 |
| mixer |  | noise | slow | 0 | 0 | 0.05 | 0.06 |
| mixer |  | noise | typical | 0 | 0 | 0.15 | 0.17 |
| mixer |  | pdcur | fast | 200 | 10105 | 5.04 | 5.08 |
| mixer |  | supply | typical_sample_1 | 150 | 15009 | 1.74 | 1.75 |
| mixer |  | supply | typical_sample_10 | 150 | 15009 | 1.75 | 1.76 |
| mixer |  | supply | typical_sample_11 | 150 | 15009 | 1.54 | 1.56 |
| mixer |  | supply | typical_sample_12 | 150 | 15009 | 1.58 | 1.59 |
| mixer |  | supply | typical_sample_13 | 150 | 15009 | 1.42 | 1.43 |
| mixer |  | supply | typical_sample_14 | 150 | 15009 | 1.41 | 1.43 |
| mixer |  | supply | typical_sample_15 | 150 | 15009 | 1.62 | 1.64 |
| mixer |  | supply | typical_sample_16 | 150 | 15009 | 1.38 | 1.39 |
| mixer |  | supply | typical_sample_17 | 150 | 15009 | 1.39 | 1.40 |
| mixer |  | supply | typical_sample_18 | 150 | 15009 | 1.38 | 1.39 |
| mixer |  | supply | typical_sample_19 | 150 | 15009 | 1.47 | 1.48 |
| mixer |  | supply | typical_sample_2 | 150 | 15009 | 1.54 | 1.56 |
| mixer |  | supply | typical_sample_20 | 150 | 15009 | 1.38 | 1.39 |
| mixer |  | supply | typical_sample_3 | 150 | 15009 | 1.72 | 1.74 |
| mixer |  | supply | typical_sample_4 | 150 | 15009 | 1.72 | 1.74 |
| mixer |  | supply | typical_sample_5 | 150 | 15009 | 1.84 | 1.86 |
| mixer |  | supply | typical_sample_6 | 150 | 15009 | 1.99 | 2.00 |
| mixer |  | supply | typical_sample_7 | 150 | 15009 | 1.55 | 1.56 |
| mixer |  | supply | typical_sample_8 | 150 | 15009 | 1.63 | 1.64 |
| mixer |  | supply | typical_sample_9 | 150 | 15009 | 1.77 | 1.80 |

| Configuration | Bench | Runs | CPU or wall (min) |
|---|---|---|---|
| core | gain | 3 | 9.5 |
| core | gain (fault bleed_replica_ratio) | 3 | 9.8 |
| mixer | divider | 5 | 27.2 |
| mixer | divider_wake | 3 | 26.1 |
| mixer | flow | 1 | 1.6 |
| mixer | gain | 11 | 39.9 |
| mixer | headroom | 4 | 31.8 |
| mixer | headroom_rf | 1 | 13.9 |
| mixer | iq | 17 | 164.7 |
| mixer | iq_pdcur | 1 | 6.4 |
| mixer | logic | 1 | 1.3 |
| mixer | logic (fault logic_short_one_clock) | 1 | 1.0 |
| mixer | loop | 3 | 1.3 |
| mixer | mixer | 3 | 61.4 |
| mixer | model | 3 | 30.3 |
| mixer | model (fault bleed_replica_degeneration) | 3 | 25.2 |
| mixer | noise | 3 | 0.4 |
| mixer | pdcur | 1 | 5.0 |
| mixer | supply | 20 | 31.8 |
| all | | 87 | 488.5 |
