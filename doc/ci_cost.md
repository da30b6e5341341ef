# Simulation cost of a CI run

The tables below are the output of `make cost` (tools/run_cost.py) on the run folders of the CI run of commit 891a6ae (`.ci/run` on a fresh clone with an empty HOME, 8 cores, 25 Dec 2026 13:21 to 14:03 UTC). The simulated time is that of the deck's transient analyses, the time points and CPU are ngspice's own `rusage all` figures summed over each run's decks and analyses, and the wall time runs from the run's command file to its log. The logic and flow benches print no ngspice accounting, so their sums hold their wall time. Runs of a planted fault name it in the second column.

| Configuration | Fault | Bench | Run | Simulated (ns) | Time points | CPU (min) | Wall (min) |
|---|---|---|---|---|---|---|---|
| core | bleed_replica_ratio | gain | fast | 250 | 25009 | 2.03 | 2.05 |
| core | bleed_replica_ratio | gain | slow | 250 | 25009 | 4.07 | 6.22 |
| core | bleed_replica_ratio | gain | typical | 250 | 25009 | 2.11 | 2.13 |
| core |  | gain | fast | 250 | 25009 | 3.15 | 3.16 |
| core |  | gain | slow | 250 | 25009 | 4.79 | 4.93 |
| core |  | gain | typical | 250 | 25009 | 2.42 | 2.52 |
| mixer | bleed_replica_degeneration | model | fast | 2005 | 82694 | 5.98 | 4.78 |
| mixer | bleed_replica_degeneration | model | slow | 2005 | 82707 | 7.77 | 5.91 |
| mixer | bleed_replica_degeneration | model | typical | 2005 | 82710 | 5.06 | 4.27 |
| mixer | logic_short_one_clock | logic | typical | 0 |  |  | 0.96 |
| mixer |  | divider | fast | 30 | 36120 | 2.40 | 2.45 |
| mixer |  | divider | slow | 30 | 36122 | 3.02 | 3.06 |
| mixer |  | divider | slow_vdd_3.6 | 30 | 36120 | 3.17 | 3.22 |
| mixer |  | divider | typical | 30 | 36120 | 2.27 | 2.32 |
| mixer |  | divider | typical_vdd_3.6 | 30 | 36120 | 2.53 | 2.57 |
| mixer |  | divider_wake | fast_vdd_3.6 | 500 | 100097 | 5.17 | 5.18 |
| mixer |  | divider_wake | slow_vdd_3.6 | 500 | 100086 | 6.68 | 6.69 |
| mixer |  | divider_wake | typical_vdd_3.6 | 500 | 100086 | 5.02 | 5.03 |
| mixer |  | flow | typical | 0 |  |  | 1.48 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_1 | 250 | 25060 | 2.51 | 2.51 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_10 | 250 | 25061 | 2.55 | 2.56 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_2 | 250 | 25056 | 3.53 | 3.54 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_3 | 250 | 25059 | 2.79 | 2.80 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_4 | 250 | 25053 | 3.19 | 3.20 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_5 | 250 | 25050 | 2.67 | 2.67 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_6 | 250 | 25051 | 2.46 | 2.47 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_7 | 250 | 25064 | 2.74 | 2.74 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_8 | 250 | 25053 | 2.69 | 2.70 |
| mixer |  | gain | slow_rf_emf_0.283_vdd_3.6_sample_9 | 250 | 25053 | 2.54 | 2.55 |
| mixer |  | gain | slow_temp_125 | 250 | 25009 | 1.57 | 1.58 |
| mixer |  | headroom | fast_vdd_3.6 | 2550 | 68628 | 5.20 | 5.22 |
| mixer |  | headroom | slow_temp_125_vdd_3.6 | 2550 | 51499 | 2.63 | 2.64 |
| mixer |  | headroom | slow_vdd_3.6 | 2550 | 59622 | 5.13 | 5.14 |
| mixer |  | headroom | typical_vdd_3.6 | 2550 | 65860 | 4.80 | 4.81 |
| mixer |  | iq | fast | 150 | 30020 | 7.66 | 7.68 |
| mixer |  | iq | fast_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 7.06 | 7.07 |
| mixer |  | iq | slow | 150 | 30020 | 10.42 | 10.43 |
| mixer |  | iq | slow_lo_emf_0.564_rf_emf_0.283_temp_125_vdd_3.6 | 150 | 30020 | 4.70 | 4.71 |
| mixer |  | iq | slow_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 13.24 | 13.25 |
| mixer |  | iq | typical | 150 | 30020 | 5.09 | 5.11 |
| mixer |  | iq | typical_lo_emf_0.564_rf_emf_0.283_vdd_3.6 | 150 | 30020 | 4.06 | 4.07 |
| mixer |  | iq | typical_sample_1 | 150 | 30020 | 4.63 | 4.64 |
| mixer |  | iq | typical_sample_10 | 150 | 30020 | 4.13 | 4.14 |
| mixer |  | iq | typical_sample_2 | 150 | 30020 | 4.45 | 4.47 |
| mixer |  | iq | typical_sample_3 | 150 | 30020 | 4.51 | 4.52 |
| mixer |  | iq | typical_sample_4 | 150 | 30020 | 4.69 | 4.70 |
| mixer |  | iq | typical_sample_5 | 150 | 30020 | 4.60 | 4.61 |
| mixer |  | iq | typical_sample_6 | 150 | 30020 | 4.40 | 4.41 |
| mixer |  | iq | typical_sample_7 | 150 | 30020 | 4.35 | 4.36 |
| mixer |  | iq | typical_sample_8 | 150 | 30020 | 4.42 | 4.43 |
| mixer |  | iq | typical_sample_9 | 150 | 30020 | 4.39 | 4.40 |
| mixer |  | iq_pdcur | fast | 200 | 10105 | 2.51 | 2.54 |
| mixer |  | logic | typical | 0 |  |  | 1.06 |
| mixer |  | loop | fast | 0 | 0 | 0.51 | 0.53 |
| mixer |  | loop | slow | 0 | 0 | 0.24 | 0.25 |
| mixer |  | loop | typical | 0 | 0 | 0.33 | 0.34 |
| mixer |  | mixer | fast | 2350 | 159061 | 11.77 | 11.79 |
| mixer |  | mixer | slow | 2350 | 158189 | 13.79 | 13.82 |
| mixer |  | mixer | typical | 2350 | 158673 | 11.13 | 11.15 |
| mixer |  | model | fast | 2005 | 82709 | 7.51 | 5.49 |
| mixer |  | model | slow | 2005 | 82719 | 9.22 | 6.96 |
| mixer |  | model | typical | 2005 | 82719 | 6.75 | 5.33 |
| mixer |  | noise | fast | 0 | 0 | 0.28 | 0.29 |
| mixer |  | noise | slow | 0 | 0 | 0.19 | 0.20 |
| mixer |  | noise | typical | 0 | 0 | 0.17 | 0.18 |
| mixer |  | pdcur | fast | 200 | 10105 | 2.83 | 2.87 |
| mixer |  | supply | typical_sample_1 | 150 | 15009 | 1.72 | 1.74 |
| mixer |  | supply | typical_sample_10 | 150 | 15009 | 1.39 | 1.40 |
| mixer |  | supply | typical_sample_11 | 150 | 15009 | 1.21 | 1.22 |
| mixer |  | supply | typical_sample_12 | 150 | 15009 | 1.38 | 1.39 |
| mixer |  | supply | typical_sample_13 | 150 | 15009 | 1.25 | 1.25 |
| mixer |  | supply | typical_sample_14 | 150 | 15009 | 1.27 | 1.28 |
| mixer |  | supply | typical_sample_15 | 150 | 15009 | 1.45 | 1.46 |
| mixer |  | supply | typical_sample_16 | 150 | 15009 | 1.14 | 1.15 |
| mixer |  | supply | typical_sample_17 | 150 | 15009 | 1.23 | 1.24 |
| mixer |  | supply | typical_sample_18 | 150 | 15009 | 1.06 | 1.08 |
| mixer |  | supply | typical_sample_19 | 150 | 15009 | 1.09 | 1.10 |
| mixer |  | supply | typical_sample_2 | 150 | 15009 | 1.75 | 1.77 |
| mixer |  | supply | typical_sample_20 | 150 | 15009 | 1.12 | 1.14 |
| mixer |  | supply | typical_sample_3 | 150 | 15009 | 1.77 | 1.78 |
| mixer |  | supply | typical_sample_4 | 150 | 15009 | 1.81 | 1.82 |
| mixer |  | supply | typical_sample_5 | 150 | 15009 | 1.48 | 1.49 |
| mixer |  | supply | typical_sample_6 | 150 | 15009 | 1.35 | 1.36 |
| mixer |  | supply | typical_sample_7 | 150 | 15009 | 1.58 | 1.59 |
| mixer |  | supply | typical_sample_8 | 150 | 15009 | 1.26 | 1.27 |
| mixer |  | supply | typical_sample_9 | 150 | 15009 | 1.30 | 1.31 |

| Configuration | Bench | Runs | CPU or wall (min) |
|---|---|---|---|
| core | gain | 3 | 10.4 |
| core | gain (fault bleed_replica_ratio) | 3 | 8.2 |
| mixer | divider | 5 | 13.4 |
| mixer | divider_wake | 3 | 16.9 |
| mixer | flow | 1 | 1.5 |
| mixer | gain | 11 | 29.2 |
| mixer | headroom | 4 | 17.8 |
| mixer | iq | 17 | 96.8 |
| mixer | iq_pdcur | 1 | 2.5 |
| mixer | logic | 1 | 1.1 |
| mixer | logic (fault logic_short_one_clock) | 1 | 1.0 |
| mixer | loop | 3 | 1.1 |
| mixer | mixer | 3 | 36.7 |
| mixer | model | 3 | 23.5 |
| mixer | model (fault bleed_replica_degeneration) | 3 | 18.8 |
| mixer | noise | 3 | 0.6 |
| mixer | pdcur | 1 | 2.8 |
| mixer | supply | 20 | 27.6 |
| all | | 86 | 309.8 |
