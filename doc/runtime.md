# Bench run times

This file is written by `doc/runtime.py` from the run folders of the sign-off run of commit 64c7d9f on a clean clone (2026-12-23).
Each run is one single-threaded ngspice (or Python) process. The times are wall times, from
the run's netlist to its last log, taken while the sign-off run shared the machine's cores
among its runs, so they bound each run's CPU time from above. Mismatch samples and corners
are given as a range.

| bench | runs | seconds a run |
|---|---|---|
| channel | 3 (fast_hot, slow_cold, tt) | 1206 to 1301 |
| cmrr | 5 (tt) | 600 to 671 |
| dtpa | 6 (fast_hot, fast_hot_vdd_1.98, slow_cold, slow_cold_vdd_1.98, tt, tt_vdd_1.98) | 2 to 3 |
| meas | 1 (tt) | 1 |
| noise | 3 (fast_hot, slow_cold, tt) | 1 |
| offset | 10 (tt) | 358 to 393 |
| powerup | 3 (fast_hot, slow_cold, tt) | 318 to 368 |
| seq | 1 (tt) | 0 |
| stab | 4 (fast_hot, fast_hot_vdd_1.62, slow_cold, tt) | 6 to 11 |
| startup | 3 (fast_hot, slow_cold, tt) | 87 to 95 |
