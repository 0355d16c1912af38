<!-- Written by doc/crossings.py from `make crossings` on the working tree of 2026-12-23 whose layout and netlists were committed as 1c5a23d; edit the generator. -->

# Crossings

The sign-off corners put slow transistors with the low supply and cold, and fast ones with the
high supply and heat. The crossings below are the other combinations that the specification's
ranges allow. Each block's shortest bench (stab for the OTA, dtpa for the demodulator, noise,
startup for the bias and front end, powerup for the whole channel) runs once at each, on the
extracted core, outside CI. Every row is judged against its own limit, and a miss is kept in
the table. The run below was made before the DC servo was added, so its noise figures leave out
the servo's share.

| crossing | corner |
|---|---|
| slow_cold_high_supply | ss, 1.98 V, 0 C, high R and C |
| fast_hot_low_supply | ff, 1.62 V, 70 C, low R and C |
| slow_low_rc | ss, 1.62 V, 0 C, low R and C |
| fast_high_rc | ff, 1.98 V, 70 C, high R and C |

The run was made on the working tree of 2026-12-23 whose layout and netlists were committed as 1c5a23d. signoff labels its netlists schematic, because
the front end, the followers and the drivers are schematics. The OTA and the demodulator are
their extractions. A miss of a row that stands in `signoff/pending` is marked so.

| row | limit | slow_cold_high_supply | fast_hot_low_supply | slow_low_rc | fast_high_rc | unit |
|---|---|---|---|---|---|---|
| boost_limit (vdd=1.98) | <= 1.98 | 1.187 | 1.15 | 1.261 | 1.075 | V |
| dtpa_boost | 5 to 8 | 5.419 | 6.027 | 6.157 | 5.328 | dB |
| function_powerup_corners | >= 30 | 52.89 | 53.48 | 53.16 | 53.96 | dB |
| function_tt | >= 30 | 52.89 | 53.48 | 53.16 | 53.96 | dB |
| noise | <= 200 | 81.98 | 98.7 | 131.1 | 92.64 | nV/rtHz |
| open_loop_gain | >= 80 | 88.97 | 68.8 (missed, pending) | 87.88 | 76.22 (missed, pending) | dB |
| open_loop_gain_low_supply (vdd=1.62) | >= 80 | 87.88 | 68.8 (missed, pending) | 87.88 | 68.8 (missed, pending) | dB |
| pm_cm | >= 55 | 73.75 | 62.28 | 68.8 | 67.78 | deg |
| pm_hi | >= 55 | 90.86 | 92.47 | 94.42 | 91.38 | deg |
| pm_lo | >= 55 | 91.89 | 91.63 | 102 | 91.32 | deg |
| startup | <= 1000 | 366 | 366 | 366 | 282 | us |

Misses: open_loop_gain at fast_hot_low_supply: 68.8 dB; open_loop_gain at fast_high_rc: 76.22 dB; open_loop_gain_low_supply (vdd=1.62) at fast_hot_low_supply: 68.8 dB; open_loop_gain_low_supply (vdd=1.62) at fast_high_rc: 68.8 dB.
