# Simulation cost of a CI run

The tables below are the output of `make cost` (tools/run_cost.py) on the run folders of the CI run of commit 8c294bc (`.ci/run` on a fresh clone with an empty HOME, 8 cores, 24 Dec 2026 22:49 to 23:26 UTC, no other simulation on the machine). The simulated time is that of the deck's transient analyses, the time points and CPU are ngspice's own `rusage all` figures summed over each run's decks and analyses, and the wall time runs from the run's command file to its log. The logic and flow benches print no ngspice accounting, so their sums hold their wall time. Runs of a planted fault name it in the second column.

| Configuration | Fault | Bench | Run | Simulated (ns) | Time points | CPU (min) | Wall (min) |
|---|---|---|---|---|---|---|---|
| core | bleed_replica_ratio | gain | fast | 250 | 25009 | 1.78 | 1.80 |
| core | bleed_replica_ratio | gain | slow | 250 | 25009 | 3.10 | 4.85 |
| core | bleed_replica_ratio | gain | typical | 250 | 25009 | 1.71 | 1.73 |
| core |  | gain | fast | 250 | 25009 | 2.14 | 2.14 |
| core |  | gain | slow | 250 | 25009 | 3.15 | 3.25 |
| core |  | gain | typical | 250 | 25009 | 2.58 | 2.69 |
| mixer | bleed_replica_degeneration | model | fast | 2005 | 82692 | 4.93 | 4.28 |
| mixer | bleed_replica_degeneration | model | slow | 2005 | 82701 | 6.06 | 5.02 |
| mixer | bleed_replica_degeneration | model | typical | 2005 | 82699 | 4.40 | 3.82 |
| mixer | logic_short_one_clock | logic | typical | 0 |  |  | 0.95 |
| mixer |  | divider | fast | 30 | 36120 | 2.46 | 2.52 |
| mixer |  | divider | slow | 30 | 36122 | 3.01 | 3.05 |
| mixer |  | divider | slow_vdd_3.6 | 30 | 36120 | 3.18 | 3.23 |
| mixer |  | divider | typical | 30 | 36120 | 2.40 | 2.45 |
| mixer |  | divider | typical_vdd_3.6 | 30 | 36120 | 2.46 | 2.51 |
| mixer |  | divider_wake | fast_vdd_3.6 | 500 | 100086 | 5.25 | 5.26 |
| mixer |  | divider_wake | slow_vdd_3.6 | 500 | 100086 | 6.29 | 6.30 |
| mixer |  | divider_wake | typical_vdd_3.6 | 500 | 100086 | 4.72 | 4.73 |
| mixer |  | flow | typical | 0 |  |  | 1.15 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_1 | 250 | 25055 | 2.65 | 2.66 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_10 | 250 | 25050 | 2.15 | 2.16 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_2 | 250 | 25052 | 2.28 | 2.29 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_3 | 250 | 25049 | 2.37 | 2.38 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_4 | 250 | 25049 | 2.35 | 2.35 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_5 | 250 | 25054 | 2.39 | 2.40 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_6 | 250 | 25057 | 2.39 | 2.40 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_7 | 250 | 25059 | 2.81 | 2.82 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_8 | 250 | 25057 | 2.29 | 2.30 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_9 | 250 | 25056 | 2.35 | 2.36 |
| mixer |  | gain | slow_temp_125 | 250 | 25009 | 1.52 | 1.53 |
| mixer |  | headroom | fast_vdd_3.6 | 2550 | 69621 | 4.83 | 4.84 |
| mixer |  | headroom | slow_vdd_3.6 | 2550 | 59791 | 4.67 | 4.68 |
| mixer |  | headroom | typical_vdd_3.6 | 2550 | 66395 | 4.34 | 4.35 |
| mixer |  | iq | fast | 150 | 30020 | 5.96 | 5.97 |
| mixer |  | iq | fast_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 5.83 | 5.84 |
| mixer |  | iq | slow | 150 | 30020 | 8.33 | 8.35 |
| mixer |  | iq | slow_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 10.50 | 10.51 |
| mixer |  | iq | typical | 150 | 30020 | 4.51 | 4.52 |
| mixer |  | iq | typical_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 4.93 | 4.94 |
| mixer |  | iq | typical_sample_1 | 150 | 30020 | 4.22 | 4.24 |
| mixer |  | iq | typical_sample_10 | 150 | 30020 | 4.36 | 4.37 |
| mixer |  | iq | typical_sample_2 | 150 | 30020 | 4.10 | 4.12 |
| mixer |  | iq | typical_sample_3 | 150 | 30020 | 4.00 | 4.01 |
| mixer |  | iq | typical_sample_4 | 150 | 30020 | 4.44 | 4.45 |
| mixer |  | iq | typical_sample_5 | 150 | 30020 | 4.30 | 4.31 |
| mixer |  | iq | typical_sample_6 | 150 | 30020 | 4.37 | 4.38 |
| mixer |  | iq | typical_sample_7 | 150 | 30020 | 4.12 | 4.13 |
| mixer |  | iq | typical_sample_8 | 150 | 30020 | 4.04 | 4.05 |
| mixer |  | iq | typical_sample_9 | 150 | 30020 | 4.42 | 4.43 |
| mixer |  | iq_pdcur | fast | 200 | 10105 | 2.39 | 2.41 |
| mixer |  | logic | typical | 0 |  |  | 1.24 |
| mixer |  | loop | fast | 0 | 0 | 0.42 | 0.43 |
| mixer |  | loop | slow | 0 | 0 | 0.27 | 0.28 |
| mixer |  | loop | typical | 0 | 0 | 0.26 | 0.27 |
| mixer |  | mixer | fast | 2350 | 159045 | 10.84 | 10.86 |
| mixer |  | mixer | slow | 2350 | 158184 | 12.07 | 12.09 |
| mixer |  | mixer | typical | 2350 | 158687 | 10.26 | 10.28 |
| mixer |  | model | fast | 2005 | 82703 | 6.16 | 4.71 |
| mixer |  | model | slow | 2005 | 82712 | 7.83 | 6.21 |
| mixer |  | model | typical | 2005 | 82710 | 6.00 | 5.33 |
| mixer |  | noise | fast | 0 | 0 | 0.21 | 0.22 |
| mixer |  | noise | slow | 0 | 0 | 0.07 | 0.08 |
| mixer |  | noise | typical | 0 | 0 | 0.09 | 0.10 |
| mixer |  | pdcur | fast | 200 | 10105 | 2.59 | 2.62 |
| mixer |  | supply | typical_sample_1 | 150 | 15009 | 1.22 | 1.23 |
| mixer |  | supply | typical_sample_10 | 150 | 15009 | 1.28 | 1.30 |
| mixer |  | supply | typical_sample_11 | 150 | 15009 | 1.31 | 1.32 |
| mixer |  | supply | typical_sample_12 | 150 | 15009 | 1.37 | 1.38 |
| mixer |  | supply | typical_sample_13 | 150 | 15009 | 1.09 | 1.10 |
| mixer |  | supply | typical_sample_14 | 150 | 15009 | 1.14 | 1.15 |
| mixer |  | supply | typical_sample_15 | 150 | 15009 | 1.18 | 1.19 |
| mixer |  | supply | typical_sample_16 | 150 | 15009 | 1.07 | 1.08 |
| mixer |  | supply | typical_sample_17 | 150 | 15009 | 1.09 | 1.10 |
| mixer |  | supply | typical_sample_18 | 150 | 15009 | 1.12 | 1.13 |
| mixer |  | supply | typical_sample_19 | 150 | 15009 | 1.09 | 1.10 |
| mixer |  | supply | typical_sample_2 | 150 | 15009 | 1.42 | 1.44 |
| mixer |  | supply | typical_sample_20 | 150 | 15009 | 1.09 | 1.10 |
| mixer |  | supply | typical_sample_3 | 150 | 15009 | 1.23 | 1.24 |
| mixer |  | supply | typical_sample_4 | 150 | 15009 | 1.26 | 1.28 |
| mixer |  | supply | typical_sample_5 | 150 | 15009 | 1.23 | 1.24 |
| mixer |  | supply | typical_sample_6 | 150 | 15009 | 1.15 | 1.16 |
| mixer |  | supply | typical_sample_7 | 150 | 15009 | 1.33 | 1.34 |
| mixer |  | supply | typical_sample_8 | 150 | 15009 | 1.36 | 1.37 |
| mixer |  | supply | typical_sample_9 | 150 | 15009 | 1.13 | 1.14 |

| Configuration | Bench | Runs | CPU or wall (min) |
|---|---|---|---|
| core | gain | 3 | 7.9 |
| core | gain (fault bleed_replica_ratio) | 3 | 6.6 |
| mixer | divider | 5 | 13.5 |
| mixer | divider_wake | 3 | 16.3 |
| mixer | flow | 1 | 1.1 |
| mixer | gain | 11 | 25.6 |
| mixer | headroom | 3 | 13.8 |
| mixer | iq | 16 | 82.4 |
| mixer | iq_pdcur | 1 | 2.4 |
| mixer | logic | 1 | 1.2 |
| mixer | logic (fault logic_short_one_clock) | 1 | 0.9 |
| mixer | loop | 3 | 1.0 |
| mixer | mixer | 3 | 33.2 |
| mixer | model | 3 | 20.0 |
| mixer | model (fault bleed_replica_degeneration) | 3 | 15.4 |
| mixer | noise | 3 | 0.4 |
| mixer | pdcur | 1 | 2.6 |
| mixer | supply | 20 | 24.2 |
| all | | 84 | 268.4 |
