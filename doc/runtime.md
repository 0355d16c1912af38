# Bench run times

This file is written by `doc/runtime.py` from the run folders of the sign-off run of commit b67bf42 on a clean clone (2026-12-23).
Each run is one single-threaded ngspice (or Python) process. The times are wall times, from
the run's netlist to its last log, taken while the sign-off run shared the machine's cores
among its runs, so they bound each run's CPU time from above. Mismatch samples and corners
are given as a range.

| bench | runs | seconds a run |
|---|---|---|
| channel | 3 (fast_hot, slow_cold, tt) | 1126 to 1258 |
| cmrr | 5 (tt) | 596 to 668 |
| dtpa | 6 (fast_hot, fast_hot_vdd_1.98, slow_cold, slow_cold_vdd_1.98, tt, tt_vdd_1.98) | 2 |
| meas | 1 (tt) | 1 |
| noise | 3 (fast_hot, slow_cold, tt) | 1 |
| offset | 10 (tt) | 327 to 365 |
| powerup | 3 (fast_hot, slow_cold, tt) | 330 to 360 |
| seq | 1 (tt) | 0 |
| stab | 4 (fast_hot, fast_hot_vdd_1.62, slow_cold, tt) | 7 to 9 |
| startup | 3 (fast_hot, slow_cold, tt) | 82 to 92 |
