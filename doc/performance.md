# Escalo performance

<!-- Written by doc/datasheet.py; edit the generator, not this table. -->

The values come from the sign-off run of commit bae96d5 on a clean clone (2026-12-25).

| row | about | limit | tt | slow_cold | fast_hot | unit | source | blocks simulated |
|---|---|---|---|---|---|---|---|---|
| gain_hi | high-range gain, 1 mV peak differential at 100 Hz | 43 to 49 | 46.32 | 46.04 | 46.51 | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| range_step | high-range minus low-range gain at 100 Hz | 11.3 to 12.7 | 11.98 | 12.05 | 11.92 | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| flat_hi | high range: gain at 150 Hz minus gain at 100 Hz | -3 to 3 | -0.1027 | -0.09536 | -0.1227 | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| flat_lo | low range: gain at 150 Hz minus gain at 100 Hz | -3 to 3 | -0.03774 | -0.03593 | -0.04236 | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| flat_model | model, high range: gain at 0.5 Hz minus gain at 100 Hz | -3 to 3 | 0.02663 | 0.02361 | -1.412 | dB | model | extracted demod, ota; schematic buffer, drivers, front, servo |
| noise | input-referred noise at 100 Hz, high range; an estimate from .noise with track-and-hold folding | <= 200 | 157.7 | 170.9 | 171.7 | nV/rtHz | estimate (.noise, folded) | extracted demod, ota; schematic front, servo |
| noise_lo | input-referred noise at 100 Hz, low range; an estimate from .noise with track-and-hold folding | <= 200 | 160.3 | 172.1 | 175.8 | nV/rtHz | estimate (.noise, folded) | extracted demod, ota; schematic front, servo |
| offset | magnitude of the untrimmed input-referred offset, zero input, high range | <= 100 | 0.1928 to 7.372 (10 samples) |  |  | uV | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| power | supply power including the bias reference, the logic and the switch drivers | <= 7 | 5.172 |  |  | uW | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| pm_hi | phase margin of the OTA differential loop, high range | >= 55 | 90.91 | 93.98 | 91.56 | deg | transistors | extracted demod, ota; schematic buffer, front, servo |
| pm_lo | phase margin of the OTA differential loop, low range | >= 55 | 90.42 | 92.72 | 90.48 | deg | transistors | extracted demod, ota; schematic buffer, front, servo |
| pm_cm | phase margin of the CMFB loop | >= 55 | 68.49 | 72.98 | 62.05 | deg | transistors | extracted demod, ota; schematic buffer, front, servo |
| boost_limit | highest voltage on any demodulator node, with the supply at 1.98 V and the OTA output at its overload level | <= 1.98 | 1.217 | 1.237 | 1.214 | V | transistors | extracted demod, ota; schematic buffer |
| function_tt | SINAD of the high-range output for 1 mV at 100 Hz, from supply ramp and reset | >= 30 | 54.35 |  |  | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| function | SINAD of the high-range output for 1 mV at 100 Hz | >= 30 | 50.34 | 51.36 | 48.66 | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| startup | from the end of a 10 us supply ramp until the bias, CMFB and input nodes stay within 2% | <= 1000 | 266.1 | 263.7 | 366 | us | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| seq_bench | mismatches of the self-checking sequencer testbench | <= 0 | 0 |  |  |  | logic testbench | no circuit |
| seq_reset | unknown output bits after reset | <= 0 | 0 |  |  |  | logic testbench | no circuit |
| flow_violations | routing and DRC violations of the sequencer's stock OpenROAD flow | <= 0 | 0 |  |  |  | flow (routed, OpenSTA) | no circuit |
| setup_slow | worst setup slack, slow corner, 5% derate | >= 0 | 99.36 |  |  | ns | flow (routed, OpenSTA) | no circuit |
| hold_slow | worst hold slack, slow corner, 5% derate | >= 0 | 0.2876 |  |  | ns | flow (routed, OpenSTA) | no circuit |
| setup_fast | worst setup slack, fast corner, 5% derate | >= 0 | 99.8 |  |  | ns | flow (routed, OpenSTA) | no circuit |
| hold_fast | worst hold slack, fast corner, 5% derate | >= 0 | 0.1269 |  |  | ns | flow (routed, OpenSTA) | no circuit |
| cmrr (stretch) | CMRR at 50 Hz under mismatch, against the differential gain at 150 Hz | >= 70 | 81.71 to 88.94 (5 samples) |  |  | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| ripple (stretch) | 5 kHz output ripple, high range, peak | <= 1 | 0.02221 | 0.02764 | 0.05894 | mV | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| model_agree (stretch) | model's high-range gain against the transistors', magnitude of the difference | <= 1 | 0.03042 | 0.008552 | 0.05174 | dB | model | extracted demod, ota; schematic buffer, drivers, front, servo |
| meas_tests (stretch) | failed tests of the measurement code | <= 0 | 0 |  |  |  | measurement tests | no circuit |
| open_loop_gain | OTA DC gain with the output at vcm and at vcm +- 50 mV, both loads | >= 80 | 85.12 | 87.89 | 76.11 | dB | transistors | extracted demod, ota; schematic buffer, front, servo |
| open_loop_gain_low_supply | OTA DC gain with the output at vcm and at vcm +- 50 mV, both loads | >= 80 |  |  | 68.68 | dB | transistors | extracted demod, ota; schematic buffer, front, servo |
| dtpa_boost | demodulator boost, differential, read charge sharing included | 5 to 8 | 6.492 | 6.166 | 6.843 | dB | transistors | extracted demod, ota; schematic buffer |
| function_powerup_corners | SINAD of the high-range output for 1 mV at 100 Hz, from supply ramp and reset | >= 30 |  | 53.41 | 53.06 | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| ripple_mismatch (stretch) | 5 kHz output ripple with zero input, high range, in every mismatch sample | <= 1 | 0.03012 to 0.5622 (10 samples) |  |  | mV | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| model_gain_hi | model's high-range gain at 100 Hz, from the block simulations alone | 43 to 49 | 46.35 | 46.03 | 46.56 | dB | model | extracted demod, ota; schematic buffer, drivers, front, servo |
| logic_power | sequencer power at 160 kHz from the flow's power report (an estimate), under the 1.83 uW that the channel's 5.17 uW with the servo leaves | <= 1.8 | 0.2518 |  |  | uW | flow (routed, OpenSTA) | no circuit |
| servo_gain | high-range gain with 300 mV of electrode offset held by the servo, minus the gain without | -0.5 to 0.5 | -1.889 | -2.725 | -1.951 | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_gain_negative | high-range gain with -300 mV of electrode offset held by the servo, minus the gain without | -0.5 to 0.5 | -1.089 |  |  | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_sinad | SINAD of the high-range output for 1 mV at 100 Hz on 300 mV of electrode offset | >= 30 | 23.14 | 19.9 | 18.8 | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_sinad_negative | SINAD of the high-range output for 1 mV at 100 Hz on -300 mV of electrode offset | >= 30 | 33.32 |  |  | dB | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_settle | from SETTLE's rise after a preset near the cancelling level, until the output's residual offset stays within 2% of the 250 mV linear range | <= 3 | 3.248 | 6.7 | 7.68 | ms | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_settle_negative | residual settling after SETTLE's rise, -300 mV of electrode offset | <= 3 | 3.252 |  |  | ms | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_rail | least distance of either servo output from either rail while 300 mV of offset is held | >= 100 | 250.9 | 267.6 | 212.5 | mV | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_rail_negative | least distance of either servo output from either rail while -300 mV of offset is held | >= 100 | 265.4 |  |  | mV | transistors | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_held_offset | output offset that the servo holds in normal mode, leakage included, referred to the input by 43 dB | <= 100 | 0.1383 to 99.15 (10 samples) |  |  | uV | transistors, servo alone with the channel's DC gain | extracted ota; schematic servo |
| servo_leakage | leakage at the integrator's inputs times the input pseudo-resistors, at the channel output | <= 10 | 0.1535 | 0.05273 | 0.01128 | mV | transistors, servo alone with the channel's DC gain | extracted ota; schematic servo |
| servo_fast_loop | output error left 3 ms after a 200 mV step in FAST, the channel stood in for by its DC gain | <= 10 | 0.4256 | 0.36 | 0.4869 | mV | transistors, servo alone with the channel's DC gain | extracted ota; schematic servo |
| servo_corner | model, the servo's high-pass corner in the high range, from its block simulations | <= 0.5 | 0.002724 | 6.377e-05 | 0.3251 | Hz | model | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_fast_crossover | model, the servo loop's crossover in FAST, high range, through the hold and the follower's pole | <= 500 | 321.2 | 319.6 | 318.1 | Hz | model | extracted demod, ota; schematic buffer, drivers, front, servo |
| servo_fast_margin | model, the servo loop's phase margin in FAST at its crossover | >= 45 | 68.87 | 69.92 | 67.6 | deg | model | extracted demod, ota; schematic buffer, drivers, front, servo |
| ota.pm_cm_ota | phase margin of the CMFB loop, OTA alone with its outputs held at vcm | >= 55 | 69.99 | 74.26 | 64.11 | deg | transistors, OTA alone | extracted ota |
| demod.boost | demodulator boost, differential, read charge sharing included, with the schematic OTA and followers around it | 5 to 8 | 6.492 | 6.166 | 6.843 | dB | transistors, demodulator alone | extracted demod; schematic buffer, ota |
