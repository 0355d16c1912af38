<!-- Written by doc/datasheet.py from the values of the sign-off run of commit b67bf42 on a clean clone (2026-12-23); edit the generator, not this table. -->

| row | about | limit | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|---|---|
| gain_hi | high-range gain, 1 mV peak differential at 100 Hz | 43 to 49 | 45.74 | 45.44 | 45.96 | dB |
| range_step | high-range minus low-range gain at 100 Hz | 11.3 to 12.7 | 11.93 | 11.95 | 11.85 | dB |
| flat_hi | high range: gain at 150 Hz minus gain at 100 Hz | -3 to 3 | -0.06391 | -0.05651 | -0.07136 | dB |
| flat_lo | low range: gain at 150 Hz minus gain at 100 Hz | -3 to 3 | -0.03435 | -0.0298 | -0.04083 | dB |
| flat_model | model, high range: gain at 0.5 Hz minus gain at 100 Hz | -3 to 3 | no value |  |  | dB |
| noise | input-referred noise at 100 Hz, high range; an estimate from .noise with track-and-hold folding | <= 200 | 113.2 | 126.7 | 121.9 | nV/rtHz |
| offset | magnitude of the untrimmed input-referred offset, zero input, high range | <= 100 | 0.348 to 10.07 (10 samples) |  |  | uV |
| power | supply power including the bias reference, the logic and the switch drivers | <= 7 | 4.268 |  |  | uW |
| pm_hi | phase margin of the OTA differential loop, high range | >= 55 | 90.99 | 97.71 | 91.33 | deg |
| pm_lo | phase margin of the OTA differential loop, low range | >= 55 | 92.1 | 111.4 | 91.31 | deg |
| pm_cm | phase margin of the CMFB loop | >= 55 | 74.74 | 78.03 | 70.04 | deg |
| boost_limit | highest voltage on any demodulator node, with the supply at 1.98 V and the OTA output at its overload level | <= 1.98 | 1.168 | 1.194 | 1.161 | V |
| function_tt | SINAD of the high-range output for 1 mV at 100 Hz, from supply ramp and reset | >= 30 | 53.5 |  |  | dB |
| function | SINAD of the high-range output for 1 mV at 100 Hz | >= 30 | 53.48 | 53.15 | 54.17 | dB |
| startup | from the end of a 10 us supply ramp until the bias, CMFB and input nodes stay within 2% | <= 1000 | 366 | 366 | 261.4 | us |
| seq_bench | mismatches of the self-checking sequencer testbench | <= 0 | 0 |  |  |  |
| seq_reset | unknown output bits after reset | <= 0 | 0 |  |  |  |
| flow_violations | routing and DRC violations of the sequencer's stock OpenROAD flow | <= 0 | no value |  |  |  |
| setup_slow | worst setup slack, slow corner, 5% derate | >= 0 | no value |  |  | ns |
| hold_slow | worst hold slack, slow corner, 5% derate | >= 0 | no value |  |  | ns |
| setup_fast | worst setup slack, fast corner, 5% derate | >= 0 | no value |  |  | ns |
| hold_fast | worst hold slack, fast corner, 5% derate | >= 0 | no value |  |  | ns |
| cmrr (stretch) | CMRR at 50 Hz under mismatch, against the differential gain at 150 Hz | >= 70 | 90.74 to 99.52 (5 samples) |  |  | dB |
| ripple (stretch) | 5 kHz output ripple, high range, peak | <= 1 | 0.007206 | 0.003945 | 0.007683 | mV |
| model_agree (stretch) | model's high-range gain against the transistors', magnitude of the difference | <= 1 | no value |  |  | dB |
| meas_tests (stretch) | failed tests of the measurement code | <= 0 | 0 |  |  |  |
| open_loop_gain | OTA DC gain with the output at vcm and at vcm +- 50 mV, both loads | >= 80 | 85.07 | 87.9 | 76.35 | dB |
| open_loop_gain_low_supply | OTA DC gain with the output at vcm and at vcm +- 50 mV, both loads | >= 80 |  |  | 68.98 | dB |
| dtpa_boost | demodulator boost, differential, read charge sharing included | 5 to 8 | 5.909 | 5.56 | 6.293 | dB |
| function_powerup_corners | SINAD of the high-range output for 1 mV at 100 Hz, from supply ramp and reset | >= 30 |  | 53.15 | 54.16 | dB |
| ripple_mismatch (stretch) | 5 kHz output ripple with zero input, high range, in every mismatch sample | <= 1 | 0.04177 to 0.6823 (10 samples) |  |  | mV |
