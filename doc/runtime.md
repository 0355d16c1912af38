# Bench run times

This file is written by `doc/runtime.py` from the run folders of the sign-off run of commit 1c5a23d on a clean clone (2026-12-23), whose `make test` took 7,960 CPU-s in all and 1,206 s of wall time on 8 cores.
Each run is one single-threaded ngspice (or Python) process. The times are wall times, from
the run's netlist to its last log, taken while the sign-off run shared the machine's cores
among its runs, so they bound each run's CPU time from above. Mismatch samples and corners
are given as a range.

| bench | runs | seconds a run |
|---|---|---|
| channel | 3 (fast_hot, slow_cold, tt) | 821 to 977 |
| cmrr | 5 (tt) | 504 to 535 |
| dtpa | 6 (fast_hot, fast_hot_vdd_1.98, slow_cold, slow_cold_vdd_1.98, tt, tt_vdd_1.98) | 4 to 5 |
| meas | 1 (tt) | 1 |
| noise | 3 (fast_hot, slow_cold, tt) | 3 to 4 |
| offset | 10 (tt) | 134 to 155 |
| powerup | 3 (fast_hot, slow_cold, tt) | 246 to 296 |
| seq | 1 (tt) | 0 |
| stab | 4 (fast_hot, fast_hot_vdd_1.62, slow_cold, tt) | 20 to 30 |
| startup | 3 (fast_hot, slow_cold, tt) | 69 to 75 |

## What made the benches cheaper

The transient benches (channel, powerup, offset, cmrr and startup) set `.options klu
chgtol=1e-13`. Nearly every timepoint of a channel run sits at a clock edge, and most of the cost
was steps rejected by the truncation-error check on the driver cells' femtofarad nodes (4,877
rejected against 18,668 accepted in 2 ms). A charge floor of 0.1 fC cuts the rejections to about
350, and KLU's factorisation is about 10% faster. The maximum step, the bridges' edges and the
saved nodes made no clear difference. Each bench was run at tt with and without the options, on
the same extracted netlist and with the same seeds:

| bench | figure | without | with | a tenth of the margin |
|---|---|---|---|---|
| channel | gain_hi_db | 45.58 | 45.58 | 0.26 |
| channel | step_db | 11.91 | 11.91 | 0.06 |
| channel | flat_hi_db, flat_lo_db | -0.064, -0.034 | -0.063, -0.035 | 0.29 |
| channel | sinad_hi_db | 48.63 | 48.65 | 1.9 |
| channel | ripple_hi_mv | 0.577 | 0.583 | 0.04 |
| channel | power_uw | 4.274 | 4.273 | 0.27 |
| powerup | sinad_db (nominal, samples 1 and 2) | 48.63, 47.98, 52.82 | 48.65, 48.88, 52.83 | 1.9 |
| startup | settle_us | 366 | 366 | 63 |
| offset | vos_uv (samples 1 and 2) | 3.308, 1.996 | 3.289, 1.993 | 9.7 |
| offset | ripple_zero_mv (samples 1 and 2) | 0.466, 0.275 | 0.454, 0.280 | 0.05 |
| cmrr | cmrr_db (samples 1 and 2) | 100.5, 97.5 | 98.4, 97.7 | 2.8 |

The channel run fell from 1,940 s to 791 s and the others by the same factor of 2.4, to about
19 CPU-s per simulated ms. Two records were also shortened where the run showed the figure
settled. The offset bench steps its input every 2 ms and averages 1 ms, 1 ms after each step, in
a 6.5 ms record that was 12 ms (offset moved by under 0.01 uV and ripple by under 0.01 mV on the
two samples above). The channel fits start 1 ms after each tone change and 2 ms after the range
change, in a 38.5 ms record that was 41.5 ms (no gain moved by more than 0.002 dB). The cmrr fit
keeps its 2 ms start, because a 1 ms start moved the figure by 3.5 dB.
