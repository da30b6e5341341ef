# Simulation cost of a CI run

The tables below are the output of `make cost` (tools/run_cost.py) on the run folders of the CI run of commit 2eb1c45 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, 26 Dec 2026 00:30 to 01:27 UTC, with `make sweeps` beside its first 15 minutes). The simulated time is that of the deck's transient analyses, the time points and CPU are ngspice's own `rusage all` figures summed over each run's decks and analyses, and the wall time runs from the run's command file to its log. The logic and flow benches print no ngspice accounting, so their sums hold their wall time. Runs of a planted fault name it in the second column.

| Configuration | Fault | Bench | Run | Simulated (ns) | Time points | CPU (min) | Wall (min) |
|---|---|---|---|---|---|---|---|
| core | bleed_replica_ratio | gain | fast | 250 | 25009 | 3.06 | 3.09 |
| core | bleed_replica_ratio | gain | slow | 250 | 25009 | 3.31 | 5.64 |
| core | bleed_replica_ratio | gain | typical | 250 | 25009 | 2.31 | 2.32 |
| core |  | gain | fast | 250 | 25009 | 2.66 | 2.67 |
| core |  | gain | slow | 250 | 25009 | 3.61 | 3.74 |
| core |  | gain | typical | 250 | 25009 | 1.93 | 2.03 |
| mixer | bleed_replica_degeneration | model | fast | 2005 | 82693 | 7.18 | 5.27 |
| mixer | bleed_replica_degeneration | model | slow | 2005 | 82699 | 8.78 | 6.70 |
| mixer | bleed_replica_degeneration | model | typical | 2005 | 82704 | 5.71 | 4.48 |
| mixer | logic_short_one_clock | logic | typical | 0 |  |  | 1.16 |
| mixer |  | divider | fast | 30 | 36120 | 2.99 | 3.07 |
| mixer |  | divider | slow | 30 | 36122 | 3.96 | 4.02 |
| mixer |  | divider | slow_vdd_3.6 | 30 | 36120 | 3.90 | 3.95 |
| mixer |  | divider | typical | 30 | 36120 | 3.26 | 3.33 |
| mixer |  | divider | typical_vdd_3.6 | 30 | 36120 | 3.01 | 3.05 |
| mixer |  | divider_wake | fast_vdd_3.6 | 500 | 100086 | 6.21 | 6.22 |
| mixer |  | divider_wake | slow_vdd_3.6 | 500 | 100086 | 9.58 | 9.59 |
| mixer |  | divider_wake | typical_vdd_3.6 | 500 | 100086 | 6.45 | 6.46 |
| mixer |  | flow | typical | 0 |  |  | 1.87 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_1 | 250 | 25049 | 4.00 | 4.01 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_10 | 250 | 25057 | 3.39 | 3.41 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_2 | 250 | 25049 | 3.26 | 3.27 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_3 | 250 | 25050 | 3.32 | 3.34 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_4 | 250 | 25054 | 3.32 | 3.34 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_5 | 250 | 25059 | 2.78 | 2.79 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_6 | 250 | 25051 | 2.90 | 2.91 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_7 | 250 | 25051 | 2.82 | 2.83 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_8 | 250 | 25055 | 2.77 | 2.78 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_9 | 250 | 25056 | 3.01 | 3.02 |
| mixer |  | gain | slow_temp_125 | 250 | 25009 | 1.47 | 1.48 |
| mixer |  | headroom | fast_vdd_3.6 | 2550 | 68884 | 4.89 | 4.90 |
| mixer |  | headroom | slow_temp_125_vdd_3.6 | 2550 | 52025 | 2.84 | 2.84 |
| mixer |  | headroom | slow_vdd_3.6 | 2550 | 58842 | 4.96 | 4.98 |
| mixer |  | headroom | typical_vdd_3.6 | 2550 | 65763 | 4.43 | 4.46 |
| mixer |  | headroom_rf | slow_temp_125_vdd_3.6 | 1550 | 178858 | 10.28 | 10.29 |
| mixer |  | iq | fast | 150 | 30020 | 7.45 | 7.46 |
| mixer |  | iq | fast_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 7.19 | 7.21 |
| mixer |  | iq | slow | 150 | 30020 | 13.29 | 13.31 |
| mixer |  | iq | slow_lo_emf_0.564_rf_emf_0.283_temp_125_vdd_3.6 | 150 | 30020 | 7.94 | 7.96 |
| mixer |  | iq | slow_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 13.94 | 13.95 |
| mixer |  | iq | typical | 150 | 30020 | 6.10 | 6.12 |
| mixer |  | iq | typical_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 6.19 | 6.20 |
| mixer |  | iq | typical_sample_1 | 150 | 30020 | 5.77 | 5.79 |
| mixer |  | iq | typical_sample_10 | 150 | 30020 | 5.82 | 5.83 |
| mixer |  | iq | typical_sample_2 | 150 | 30020 | 6.39 | 6.41 |
| mixer |  | iq | typical_sample_3 | 150 | 30020 | 5.09 | 5.10 |
| mixer |  | iq | typical_sample_4 | 150 | 30020 | 5.11 | 5.12 |
| mixer |  | iq | typical_sample_5 | 150 | 30020 | 5.43 | 5.44 |
| mixer |  | iq | typical_sample_6 | 150 | 30020 | 5.79 | 5.80 |
| mixer |  | iq | typical_sample_7 | 150 | 30020 | 5.69 | 5.71 |
| mixer |  | iq | typical_sample_8 | 150 | 30020 | 6.39 | 6.41 |
| mixer |  | iq | typical_sample_9 | 150 | 30020 | 5.26 | 5.28 |
| mixer |  | iq_pdcur | fast | 200 | 10105 | 3.96 | 3.99 |
| mixer |  | logic | typical | 0 |  |  | 1.34 |
| mixer |  | loop | fast | 0 | 0 | 0.49 | 0.50 |
| mixer |  | loop | slow | 0 | 0 | 0.44 | 0.46 |
| mixer |  | loop | typical | 0 | 0 | 0.18 | 0.19 |
| mixer |  | mixer | fast | 2350 | 159085 | 13.04 | 13.06 |
| mixer |  | mixer | slow | 2350 | 158186 | 14.95 | 14.98 |
| mixer |  | mixer | typical | 2350 | 158678 | 11.76 | 11.79 |
| mixer |  | model | fast | 2005 | 82707 | 9.31 | 6.62 |
| mixer |  | model | slow | 2005 | 82709 | 10.68 | 7.68 |
| mixer |  | model | typical | 2005 | 82713 | 7.58 | 6.82 |
| mixer |  | noise | fast | 0 | 0 | 0.31 | 0.32 |
| mixer |  | noise | slow | 0 | 0 | 0.07 | 0.09 |
| mixer |  | noise | typical | 0 | 0 | 0.15 | 0.17 |
| mixer |  | pdcur | fast | 200 | 10105 | 3.60 | 3.64 |
| mixer |  | supply | typical_sample_1 | 150 | 15009 | 1.18 | 1.19 |
| mixer |  | supply | typical_sample_10 | 150 | 15009 | 1.46 | 1.47 |
| mixer |  | supply | typical_sample_11 | 150 | 15009 | 1.40 | 1.41 |
| mixer |  | supply | typical_sample_12 | 150 | 15009 | 1.59 | 1.60 |
| mixer |  | supply | typical_sample_13 | 150 | 15009 | 1.45 | 1.46 |
| mixer |  | supply | typical_sample_14 | 150 | 15009 | 1.47 | 1.48 |
| mixer |  | supply | typical_sample_15 | 150 | 15009 | 1.33 | 1.34 |
| mixer |  | supply | typical_sample_16 | 150 | 15009 | 1.33 | 1.34 |
| mixer |  | supply | typical_sample_17 | 150 | 15009 | 1.23 | 1.24 |
| mixer |  | supply | typical_sample_18 | 150 | 15009 | 1.24 | 1.26 |
| mixer |  | supply | typical_sample_19 | 150 | 15009 | 1.21 | 1.22 |
| mixer |  | supply | typical_sample_2 | 150 | 15009 | 1.35 | 1.37 |
| mixer |  | supply | typical_sample_20 | 150 | 15009 | 1.44 | 1.45 |
| mixer |  | supply | typical_sample_3 | 150 | 15009 | 1.33 | 1.35 |
| mixer |  | supply | typical_sample_4 | 150 | 15009 | 1.49 | 1.50 |
| mixer |  | supply | typical_sample_5 | 150 | 15009 | 1.21 | 1.22 |
| mixer |  | supply | typical_sample_6 | 150 | 15009 | 1.25 | 1.26 |
| mixer |  | supply | typical_sample_7 | 150 | 15009 | 1.33 | 1.34 |
| mixer |  | supply | typical_sample_8 | 150 | 15009 | 1.42 | 1.44 |
| mixer |  | supply | typical_sample_9 | 150 | 15009 | 1.63 | 1.63 |

| Configuration | Bench | Runs | CPU or wall (min) |
|---|---|---|---|
| core | gain | 3 | 8.2 |
| core | gain (fault bleed_replica_ratio) | 3 | 8.7 |
| mixer | divider | 5 | 17.1 |
| mixer | divider_wake | 3 | 22.2 |
| mixer | flow | 1 | 1.9 |
| mixer | gain | 11 | 33.1 |
| mixer | headroom | 4 | 17.1 |
| mixer | headroom_rf | 1 | 10.3 |
| mixer | iq | 17 | 118.9 |
| mixer | iq_pdcur | 1 | 4.0 |
| mixer | logic | 1 | 1.3 |
| mixer | logic (fault logic_short_one_clock) | 1 | 1.2 |
| mixer | loop | 3 | 1.1 |
| mixer | mixer | 3 | 39.8 |
| mixer | model | 3 | 27.6 |
| mixer | model (fault bleed_replica_degeneration) | 3 | 21.7 |
| mixer | noise | 3 | 0.5 |
| mixer | pdcur | 1 | 3.6 |
| mixer | supply | 20 | 27.3 |
| all | | 87 | 365.4 |
