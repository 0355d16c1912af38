<!-- Written by doc/datasheet.py from the values of the sign-off run of commit 72dc2b8 on a clean clone (2026-12-23); edit the generator, not this table. -->

| row | about | limit | tt | slow_cold | fast_hot | unit | source | netlist (signoff's label) |
|---|---|---|---|---|---|---|---|---|
| gain_hi | high-range gain, 1 mV peak differential at 100 Hz | 43 to 49 | 45.56 | 45.31 | 45.72 | dB | transistors | schematic |
| range_step | high-range minus low-range gain at 100 Hz | 11.3 to 12.7 | 11.91 | 11.93 | 11.83 | dB | transistors | schematic |
| flat_hi | high range: gain at 150 Hz minus gain at 100 Hz | -3 to 3 | -0.06035 | -0.0573 | -0.06901 | dB | transistors | schematic |
| flat_lo | low range: gain at 150 Hz minus gain at 100 Hz | -3 to 3 | -0.02958 | -0.03176 | -0.0414 | dB | transistors | schematic |
| flat_model | model, high range: gain at 0.5 Hz minus gain at 100 Hz | -3 to 3 | 0.02716 | 0.02362 | 0.03317 | dB | model | schematic |
| noise | input-referred noise at 100 Hz, high range; an estimate from .noise with track-and-hold folding | <= 200 | 89 | 127.7 | 96.08 | nV/rtHz | estimate (.noise, folded) | schematic |
| offset | magnitude of the untrimmed input-referred offset, zero input, high range | <= 100 | 1.719 to 12.41 (10 samples) |  |  | uV | transistors | schematic |
| power | supply power including the bias reference, the logic and the switch drivers | <= 7 | 4.273 |  |  | uW | transistors | schematic |
| pm_hi | phase margin of the OTA differential loop, high range | >= 55 | 90.95 | 95.12 | 91.41 | deg | transistors | schematic |
| pm_lo | phase margin of the OTA differential loop, low range | >= 55 | 91.66 | 104.4 | 91.05 | deg | transistors | schematic |
| pm_cm | phase margin of the CMFB loop | >= 55 | 68.57 | 73.12 | 62.24 | deg | transistors | schematic |
| boost_limit | highest voltage on any demodulator node, with the supply at 1.98 V and the OTA output at its overload level | <= 1.98 | 1.16 | 1.187 | 1.15 | V | transistors | schematic |
| function_tt | SINAD of the high-range output for 1 mV at 100 Hz, from supply ramp and reset | >= 30 | 53.79 |  |  | dB | transistors | schematic |
| function | SINAD of the high-range output for 1 mV at 100 Hz | >= 30 | 52 | 52.18 | 51.78 | dB | transistors | schematic |
| startup | from the end of a 10 us supply ramp until the bias, CMFB and input nodes stay within 2% | <= 1000 | 366 | 366 | 366 | us | transistors | schematic |
| seq_bench | mismatches of the self-checking sequencer testbench | <= 0 | 0 |  |  |  | logic testbench | configured |
| seq_reset | unknown output bits after reset | <= 0 | 0 |  |  |  | logic testbench | configured |
| flow_violations | routing and DRC violations of the sequencer's stock OpenROAD flow | <= 0 | 0 |  |  |  | flow (routed, OpenSTA) | configured |
| setup_slow | worst setup slack, slow corner, 5% derate | >= 0 | 99.51 |  |  | ns | flow (routed, OpenSTA) | configured |
| hold_slow | worst hold slack, slow corner, 5% derate | >= 0 | 0.4388 |  |  | ns | flow (routed, OpenSTA) | configured |
| setup_fast | worst setup slack, fast corner, 5% derate | >= 0 | 99.83 |  |  | ns | flow (routed, OpenSTA) | configured |
| hold_fast | worst hold slack, fast corner, 5% derate | >= 0 | 0.1174 |  |  | ns | flow (routed, OpenSTA) | configured |
| cmrr (stretch) | CMRR at 50 Hz under mismatch, against the differential gain at 150 Hz | >= 70 | 93.98 to 102.1 (5 samples) |  |  | dB | transistors | schematic |
| ripple (stretch) | 5 kHz output ripple, high range, peak | <= 1 | 0.03919 | 0.0383 | 0.04509 | mV | transistors | schematic |
| model_agree (stretch) | model's high-range gain against the transistors', magnitude of the difference | <= 1 | 0.02231 | 0.01016 | 0.09869 | dB | model | schematic |
| meas_tests (stretch) | failed tests of the measurement code | <= 0 | 0 |  |  |  | measurement tests | configured |
| open_loop_gain | OTA DC gain with the output at vcm and at vcm +- 50 mV, both loads | >= 80 | 85.06 | 87.88 | 76.22 | dB | transistors | schematic |
| open_loop_gain_low_supply | OTA DC gain with the output at vcm and at vcm +- 50 mV, both loads | >= 80 |  |  | 68.8 | dB | transistors | schematic |
| dtpa_boost | demodulator boost, differential, read charge sharing included | 5 to 8 | 5.708 | 5.41 | 6.041 | dB | transistors | schematic |
| function_powerup_corners | SINAD of the high-range output for 1 mV at 100 Hz, from supply ramp and reset | >= 30 |  | 53.28 | 54.15 | dB | transistors | schematic |
| ripple_mismatch (stretch) | 5 kHz output ripple with zero input, high range, in every mismatch sample | <= 1 | 0.03898 to 0.6988 (10 samples) |  |  | mV | transistors | schematic |
| model_gain_hi | model's high-range gain at 100 Hz, from the block simulations alone | 43 to 49 | 45.6 | 45.32 | 45.84 | dB | model | schematic |
| logic_power | sequencer power at 160 kHz from the flow's power report (an estimate), under the 2.73 uW that the channel's 4.27 uW leaves | <= 2.7 | 0.232 |  |  | uW | flow (routed, OpenSTA) | configured |
| ota.pm_cm_ota | phase margin of the CMFB loop, OTA alone with its outputs held at vcm | >= 55 | 69.99 | 74.26 | 64.11 | deg | transistors, OTA alone | layout |
| demod.boost | demodulator boost, differential, read charge sharing included, with the schematic OTA and followers around it | 5 to 8 | 5.708 | 5.41 | 6.041 | dB | transistors, demodulator alone | layout |
