# Bench run times

This file is written by `doc/runtime.py` from the run folders of the sign-off run of commit 72dc2b8 on a clean clone (2026-12-23), whose `make test` took 7,618 CPU-s in all and 1,132 s of wall time on 8 cores.
Each run is one single-threaded ngspice process, or a script that runs ngspice, Icarus or the
OpenROAD flow's tools one at a time on one thread. The times are wall times, from
the run's netlist to its last log, taken while the sign-off run shared the machine's cores
among its runs, so they bound each run's CPU time from above. Mismatch samples and corners
are given as a range.

| bench | runs | seconds a run |
|---|---|---|
| channel | 3 (fast_hot, slow_cold, tt) | 729 to 852 |
| cmrr | 5 (tt) | 422 to 452 |
| dtpa | 6 (fast_hot, fast_hot_vdd_1.98, slow_cold, slow_cold_vdd_1.98, tt, tt_vdd_1.98) | 4 to 6 |
| flow | 1 (tt) | 89 |
| meas | 1 (tt) | 1 |
| model | 3 (fast_hot, slow_cold, tt) | 129 to 147 |
| model_gain | 3 (fast_hot, slow_cold, tt) | 7 to 8 |
| noise | 3 (fast_hot, slow_cold, tt) | 3 |
| offset | 10 (tt) | 124 to 142 |
| powerup | 3 (fast_hot, slow_cold, tt) | 238 to 285 |
| seq | 1 (tt) | 0 |
| stab | 4 (fast_hot, fast_hot_vdd_1.62, slow_cold, tt) | 15 to 31 |
| startup | 3 (fast_hot, slow_cold, tt) | 62 to 70 |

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

The model bench prints its own CPU time. In the sign-off run of commit 72dc2b8 its block
simulations took 7.9 to 8.4 CPU-s, the model's runs 2.2 to 2.3 CPU-s and the transistor run 118 to
136 CPU-s a corner. The transistor run fits half a period of its 100 Hz tone from 1 ms, in a 6 ms
record, where a whole period needs 11 ms (222 to 258 CPU-s at tt). On one 11 ms run at tt the
half-period fit read 45.569 dB against 45.556 dB over the whole period, against the 1 dB that the
model's agreement allows. The flow bench runs every tool on one thread (NUM_CORES = 1).
