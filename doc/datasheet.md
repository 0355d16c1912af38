# Escalo datasheet

Escalo is one channel of a chopper-stabilised, capacitively coupled biopotential amplifier for
ECG and EEG patches, on SKY130. The inputs are chopped at 5 kHz ahead of two 10 pF MIM input
capacitors. A current-reuse telescopic OTA with capacitive feedback amplifies the chopped signal,
and a discrete-time parametric amplifier (DTPA) demodulates it: nfet_01v8 varactors track the OTA
output, hold it and boost it, which adds about 6 dB of gain while the OTA's offset and flicker
noise are moved to 5 kHz. A source follower on each side drives the output load through its own
first-order low-pass. A DC servo integrates the output and feeds it back through its own chopped
capacitors, so an electrode offset is taken out ahead of the OTA, and a pin selects its fast-settle
mode. A sequencer makes every phase from a 160 kHz clock. Two gain ranges are selected by a pin.

The figures on this page come from three kinds of run, and each table says which:

| kind | what is simulated |
|---|---|
| transistors | ngspice, with the OTA and the demodulator as their Magic extraction (capacitance only) and the front end, the followers and the switch drivers as schematics with the kit's devices, junction areas and estimated wire loads; the sequencer runs in Icarus through d_cosim |
| model | the real-number model `model/escalo.sv` in Icarus, whose parameters are measured at each corner by block simulations on the same netlists |
| estimate | the input noise (ngspice `.noise` of the tracking channel, folded by the track-and-hold) and the sequencer's power (OpenSTA on the routed netlist) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, chopped ahead of 10 pF MIM capacitors, common mode near VDD/2 |
| OUTP, OUTN | output | differential output, each side drives 10 pF |
| IBIAS | bias | 100 nA drawn out of the pin, so it comes from VDD |
| CLK | input | 160 kHz clock, divided by 32 into the 5 kHz chopper |
| RST_N | input | active-low reset, synchronised on chip |
| RANGE | input | 1 selects the high range (100 fF feedback), 0 the low range (400 fF, with 6 pF across the OTA outputs) |
| SETTLE | input | 1 puts the DC servo in its fast-settle mode (FAST), synchronised on chip like RANGE |

## Operation

Apply the supply and the 100 nA bias, run the clock, and release RST_N. The sequencer then holds
the channel in reset for two chop periods. During reset the feedback capacitors are shorted and all
four chopper switches are closed, so the input capacitors charge to the inputs' common mode and
store no differential sample. In the first of the two periods a weak switch also pulls each summing
node toward vcm (PULL), which brings the OTA out of the high common mode that the supply ramp can
leave, and the same phase clears the DC servo: its outputs go to vcm and its inputs to the channel
outputs' mean. The pull opens one period before the reset ends, so the OTA settles with its
feedback capacitors shorted alone and no common-mode step is stored. The chopper and the servo's
own chopper reconnect one clock after reset ends. Bias, CMFB and input nodes settle within 366 us
of the end of a 10 us supply ramp.

Then hold SETTLE high. When the clear ends, the servo's integrator passes its own input offset to
its outputs, which reads at the input as 0.3 of that offset, up to 0.3 mV in a mismatch sample,
and normal mode takes it up only over tens of seconds. With SETTLE held for 2 ms after the reset the
offset is 0.19 to 7.4 uV in the ten mismatch samples of the sign-off run named below, and the offset
and cmrr benches do the same. Where the electrodes carry an offset, hold SETTLE for the time that the DC servo section
gives. Release SETTLE while the input is quiet: FAST takes up any signal below a few hundred Hz,
and the signal's value at the release stays as an offset that normal mode removes slowly.

| RANGE | feedback | gain at 100 Hz (transistors) | linear DC input (transistors, tt) |
|---|---|---|---|
| 1 (high) | 100 fF | 46.04 to 46.51 dB | 1.32 mV |
| 0 (low) | 400 fF, 6 pF across the OTA outputs | 33.99 to 34.60 dB | 5.47 mV |

A change of RANGE is applied at the start of a chop period. It runs the reset for one chop period
without the pull, and the servo keeps its state through it, since the charge that cancels an
electrode offset does not depend on the range. The output's 100 Hz tone is back within 2% of its
settled amplitude and phase 0.74 to 0.80 ms after the change at the three corners (range_settle_ms
of the channel bench in the sign-off run named below).

### Phases

One chop period is 32 clocks (200 us). Bank A samples during PH1 and is read during PH2, and bank B
is the same, shifted by 16 counts.

| signal | bank A high for count | note |
|---|---|---|
| PH1 | 0..15 | PH2 is 16..31, with about 1 ns of dead time from the drivers |
| TRK_A | 3..14 | starts 18.75 us after the chopper edge |
| BST_A | 16..31 | varactor source and drain to VDD |
| RD_A | 17..30 | opens one clock before the boost falls |
| SPH1 | 0..15 | the servo's chopper, as PH1 but open while the input chopper is shut; SPH2 is 16..31 |

The servo's switched capacitors (its common-mode loop and its FAST conductance) run on TRK_A and
TRK_B, which keep running through a reset and leave out the chopper edges.

The reset signals are counted in clocks from the rise of RST_N, including its two-flop
synchroniser.

| signal | high for | note |
|---|---|---|
| RST | 66 clocks | feedback capacitors shorted, chopper shut until one clock later |
| PULL | 34 clocks | power-on reset only, not a range change; also clears the DC servo |
| FAST | while SETTLE is high | follows SETTLE two clocks late; low while RST_N is low, and never set by a reset or a range change |

### Input range and electrode offset

The chopper sits ahead of the input capacitors, so a differential DC input is amplified like the
signal until the DC servo takes it out. Over milliseconds, before the servo has moved, the output
stays within 1% of its straight line up to the DC inputs below, beyond which it compresses quickly
(12% under the line at 3.5 mV in the high range). A slow electrode drift inside these limits is
taken up by the servo in normal mode, and a step larger than them needs FAST.

| range | tt | slow_cold | fast_hot |
|---|---|---|---|
| high | 1.32 mV | 1.46 mV | 1.30 mV |
| low | 5.47 mV | 5.58 mV | 5.25 mV |

The limits come from `make dcrange` (benches/dc_range.sp at the three corners, outside CI), run on
2026-12-23 with the deck and netlists of commit 72dc2b8, before the servo was added. The deck steps
the DC input every 1.2 ms and reads each output level over the last chop period of its step, where
it moves by under 0.27 mV.

## DC servo

A fully differential integrator senses OUTP - OUTN and drives two 3 pF servo capacitors into the
summing nodes through a chopper of its own, so its output enters the chopped domain as an input
would. An electrode offset V_eo is cancelled when the servo's differential output is
-(C_in / C_s) V_eo, which is -1 V for 300 mV, and its outputs then sit 0.5 V either side of vcm.

| mode | what sets the integrator's rate |
|---|---|
| normal | three pseudo-resistor elements a side into 10 pF, a time constant of tens of seconds at fast_hot and far longer at the other corners |
| FAST (SETTLE high) | a 66 fF switched capacitor a side, moved once a chop period: 0.33 nS, set by a capacitor and the clock |

| figure (model) | tt | slow_cold | fast_hot |
|---|---|---|---|
| servo's high-pass corner, high range | 2.7 mHz | 0.064 mHz | 0.33 Hz |
| the same, low range | 0.69 mHz | 0.016 mHz | 0.083 Hz |
| FAST loop's crossover, high range | 321 Hz | 320 Hz | 318 Hz |
| FAST loop's phase margin | 68.9 deg | 69.9 deg | 67.6 deg |
| 300 mV step taken up within 1% of the linear range, FAST | 23.7 ms | 22.8 ms | 25.3 ms |
| the same without FAST (extrapolated, at least) | 8,700 s | 345,000 s | 66 s |

The corners, FAST's crossover and margin and the recovery times come from the real-number model,
whose servo parameters are measured at each corner by block simulations of the integrator, in the
sign-off run named below. The corner spreads with the pseudo-resistors and is set at fast_hot,
where they are lowest; the 0.5 Hz gain there is 1.41 dB under the 100 Hz gain. The FAST margin
leaves out the switched capacitor's own sampling, about 15 degrees at 320 Hz.

How long to hold SETTLE for a 300 mV step, from the servo at vcm: the model's output comes within 1%
of its 250 mV linear range after the times above. A transistor run at tt (`make acquire`,
benches/acquire.sp, outside CI, run on 2026-12-24 with the netlists of commit d593537) took longer:
the servo's output moved at about 25 V/s while the channel's output was clipped near 0.8 V, reached
its final level after about 40 ms, and the output's mean was within 20 mV of zero after 55 ms and
still 14 mV off at 80 ms. The model clips the output at the OTA's clamp, about 1.3 V, where the
channel clips lower, so it is about two times optimistic. Hold SETTLE for at least 100 ms after a
step of 300 mV. Without SETTLE the same step takes the far longer times of the table, because each
pseudo-resistor element saturates at 0.57 fA at tt.

The servo does not yet hold 300 mV with the channel's gain and distortion intact. Each chopper edge
takes about 3 pC from its outputs, which a servo quiet enough for the noise row gives back over
tens of microseconds, and the OTA sits in its clamp meanwhile. With 300 mV held the gain moves by
-1.9 to -2.7 dB and the SINAD is 18.8 to 23.1 dB over the corners (the powerup bench's servo
segment), and these rows stay open. With -300 mV at tt the gain moves by -1.09 dB and the SINAD is
33.3 dB. The gain is read against the input tone at its source, ahead of the 10 kOhm, which the
chopper's charge kicks on the offset do not reach. Keep the electrode offset well under 300 mV
where the gain matters.

In normal mode the servo holds the output at its own offset plus the leakage at its inputs times
its pseudo-resistors, which is 0.14 to 99 uV referred to the input by the high range's lowest
gain of 43 dB in ten fixed-seed mismatch samples at tt (0.1 to 67 uV by the 46.3 dB that the
channel has there). The leakage term alone is at most 0.15 mV at the output at the three
corners, where at slow_cold the simulator's gmin reads it low by up to three times.

## Performance

The table gives every row of the specification and of the project's own configuration at the
three corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high R and C) and fast_hot (ff,
1.98 V, 70 C, low R and C). Mismatch rows run ten (offset, the servo's held offset) or five (cmrr)
fixed-seed samples at tt. The source column says whether a figure comes from transistors, the
model, an estimate or the sequencer's flow, and the last column names the blocks simulated, which
are extracted (the OTA and the demodulator) and which are schematics.

The table is written by `doc/datasheet.py` from the values of the sign-off run named in the
sentence above it, which is also the run that the plots below name and that gives the figures in the text. The
logic testbench, the measurement tests and the flow have no process corner, and signoff files their
figures under tt. The OTA's DC gain stays under the project's 80 dB row at fast_hot after three
recorded attempts (`doc/failures.md`, "A0 of 62 to 73 dB"), and the servo's rows at 300 mV of
electrode offset stay open after four (`doc/failures.md`, "300 mV of electrode offset against the
servo's noise"). The corner crossings are in `doc/crossings.md`, run before the servo was added.

<!-- performance table -->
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
<!-- end of performance table -->

## Supply power

The channel's figure is VDD times the mean supply current of a transistor run at tt, over one period of a
1 mV tone at 100 Hz in the high range. It covers the bias reference, the OTA, the followers, the DC
servo and the switch drivers. The sequencer runs in Icarus there, so its flip-flops are added as
the flow's estimate.

| part | power at tt | source |
|---|---|---|
| channel without the sequencer | 5.172 uW | transistors |
| sequencer at 160 kHz | 0.252 uW | estimate: OpenSTA's report_power on the routed netlist with the flow's parasitics, tt Liberty, inputs toggling 0.1 times a clock period |
| total | 5.424 uW | sum of the two, against 7 uW |

The servo takes about 0.5 uA of the channel's current: 200 nA in its input pair, about 100 nA in
each output branch and 100 nA in the replica that biases its common-mode loop.

## Gain against frequency

![Gain against frequency, both ranges, three corners, model](gain_model.png)

The curves come from the real-number model, run at each tone from 0.5 Hz to 2 kHz in both ranges
at the three corners. The lower edge is the DC servo's high-pass, whose corner is highest at
fast_hot (0.33 Hz), where the 0.5 Hz gain is 1.4 dB down; at tt and slow_cold the passband is flat
from 0.5 Hz. The upper edge is set by the followers' low-pass and the hold:
the gain is about 2 dB down at 1 kHz and 6 dB down at 2 kHz. The model agrees with the transistor
run at 100 Hz to within 0.052 dB.

## Noise

![Input-referred noise, estimate](noise.png)

The flat lines are the estimate of the chopped channel, which is white in the signal band because
the OTA's flicker noise is moved to 5 kHz and cancelled. The curves are the OTA's own
input-referred noise while it tracks, without chopping, for comparison. The estimate is `.noise` of
the tracking channel, with C_s on the summing nodes, summed over every alias of the demodulated
10 kHz samples and referred by the settled gain, with the varactors' kT/C, because ngspice has no
periodic noise analysis. The DC servo's own output noise is not chopped, so it is summed over the
multiples of 10 kHz and referred to the input by C_s / C_in. The specification's 200 nV/rtHz
binds in both ranges.

| estimate | tt | slow_cold | fast_hot |
|---|---|---|---|
| high range | 157.7 nV/rtHz | 170.9 nV/rtHz | 171.7 nV/rtHz |
| of which the servo | 120.8 nV/rtHz | 112.2 nV/rtHz | 132.8 nV/rtHz |
| low range | 160.3 nV/rtHz | 172.1 nV/rtHz | 175.8 nV/rtHz |

The servo's share is set by the flicker noise of its first stage and by how much of its output
noise the track-and-hold folds. The OTA's share is set by its tracking bandwidth, since the
track-and-hold folds the OTA's white noise over all of it into the signal band. The low range's
feedback factor is four times the high range's, so RANGE = 0 also switches 6 pF across the OTA
outputs, which holds the low range's tracking bandwidth to the high range's: 10.0 kHz at tt,
8.9 kHz at slow_cold and 10.0 kHz at fast_hot in both ranges (the noise bench's log). Both ranges
then fold the same share of the OTA's noise.

## Output

![Output for 1 mV at 100 Hz in both ranges, tt, transistors](output_tt.png)

Both records come from the channel bench at tt (transistors). The high range runs first, then
RANGE falls and the low range runs after its reset, which shows at the start of its record. The
input trace is the voltage at the pins, behind 10 kOhm a side, so it carries the chopper's charge
kicks.

## Model

`model/escalo.sv` is a real-number SystemVerilog model of the channel for long records, run in
Icarus. For an input v(t) sampled at the end of each track window (f_s = 10 kHz), the held
differential level is

    y[k] = clip(G_b * k_rd * (A_cl * d * (v(t_k) + (C_s / C_in) * v_s[k]) + (-1)^k * v_os), y_clip) + n[k]
    A_cl = (C_in / C_fb) / (1 + 1 / (A_0 * beta)),   beta = C_fb / (C_in + C_fb + C_p)
    v_s[k + 1] = v_s[k] - dt * (2 * i_pr(y_f / 2) + FAST * G_f * y_f) / C_int
    i_pr(v) = I_sat * tanh(v / (R_in * I_sat))

where v_s is the servo's differential output, y_f the follower's output at the sample and d the
periodic droop of the feedback pseudo-resistor (about T / (4 R_ps C_fb) a half period). y is held
for one sample, filtered by the follower's pole f_lp and scaled by the follower's gain. n[k] is a
seeded Gaussian whose density, referred to the input, is the noise estimate with the servo's share.
The model holds no figure of the circuit. The model bench measures each parameter at its corner and
writes them to a file that the model reads when it starts:

| parameter | meaning | measured by | tt |
|---|---|---|---|
| a_0 | OTA DC gain | .ac of the front end and OTA, chopper static, at 0.5 Hz | 19,310 (85.7 dB) |
| c_in, c_s | input and servo capacitor | admittance at 5 kHz | 9.98 pF, 2.99 pF |
| c_fb_hi, c_fb_lo | feedback capacitor of each range | admittance at 5 kHz | 100.1 fF, 400.0 fF |
| c_p_hi, c_p_lo | summing-node capacitance | charge balance at the summing node at 5 kHz | 4.93 pF, 4.63 pF |
| r_ps | feedback pseudo-resistor | feedback conductance at 0.5 Hz | 0.99 TOhm |
| g_b, k_rd | boost and read sharing | two runs of the demodulator with its followers, driven by the sequencer in d_cosim, at +-50 mV | 2.118, 0.9988 |
| t_track_end, t_read | end of bank A's track window, delay to its read | edges of the same runs | 93.85 us, 12.50 us |
| g_follower, f_lp | follower gain and pole into 10 pF | .ac of the follower at the read level | 0.9955, 1.297 kHz |
| c_int | servo's integrating capacitor | admittance | 9.98 pF |
| r_in, i_sat | servo's input pseudo-resistor chain, small-signal and saturation | transient of two elements held until they settle, gmin 1e-18 S, scaled to the chain | 366 TOhm, 0.57 fA |
| g_f | FAST conductance | rate of the servo's output in FAST for a small input | 0.333 nS |
| y_clip | held level at the OTA's clamp | OTA with a large input, times g_b k_rd | 1.37 V |
| v_n_hi, v_n_lo | input noise density | the noise estimate, the servo's share included | 157.7, 160.3 nV/rtHz |
| v_os | OTA offset at its output | .op of one fixed-seed mismatch sample of the OTA | 0.385 mV |

At a corner without mismatch the bench still takes v_os from one fixed-seed sample, so the model's
5 kHz ripple (ripple_mv in the model bench) is that of one mismatched OTA. Run the model at one
corner with

    signoff sim signoff/escalo.toml model --corner tt

The run folder then holds `model_parameters.txt` and `model_gain.csv`.

## Sequencer

The sequencer (rtl/seq.sv) goes through the stock OpenROAD flow for sky130_fd_sc_hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 6.25 us clock and a 60 um square die.
`make flow` runs it and times the routed design in OpenSTA at each corner with a 5% derate.

| figure | result |
|---|---|
| routing DRC and unrouted nets | 0 |
| setup slack, slow and fast | 99.36 ns, 99.80 ns |
| hold slack, slow and fast | 0.288 ns, 0.127 ns |

The setup slacks are those of the 100 ns bound on the asynchronous inputs RST_N, RANGE and SETTLE
into their synchronisers. The derate in force is the SDC's own, 0.95 early and 1.05 late, which the
timing script checks. Paths between registers have about 6.2 us of slack.

## Layout of the core

The OTA and the demodulator are drawn by `layout/core.py` (`make layout`) and simulated from
Magic's extraction, capacitance only, in every bench of the channel. The other blocks, the DC
servo among them, are schematics. The layout script places each row from the one before and stops
without writing any GDS where two rows or devices overlap. Both cells are DRC clean in the kit's KLayout deck and in Magic, and match their
schematics in netgen.

| cell | size | content |
|---|---|---|
| ota | 104.5 x 110.8 um | both input pairs in common centroid (ABBA, two rows crossed, a dummy at each row end), the PMOS tail copies above and below the PMOS pair, the NMOS tail copies around the NMOS pair, the bias and CMFB devices in their own ring under the three MIMs |
| demod | 86.0 x 84.5 um | the 16 varactor fingers in a 4 x 4 common centroid of the four units, the Cgp and level-shift MIMs in common centroids of their own, and the 16 switches in two mirrored halves, bank B's lines the mirror of bank A's, with vss shields between the held tracks and past dp and dn |

![OTA](layout_ota.png)

![Demodulator](layout_demod.png)
