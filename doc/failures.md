# Design failures

Each entry is a failure met while the first cut was simulated, with its cause and the fix. The
bench or run that showed it is named.

## Mirror ratios 35% off (OTA operating point, tt)
The PMOS tail, drawn as one W = 18 device against a W = 1 reference, gave 1.16 uA instead of
1.8 uA, and the NMOS tail gave 1.67 uA instead of 1.4 uA. The CMFB ran out of range and the outputs
sat 0.2 V below vcm. Cause: the kit's models scale threshold with total width and finger count, so
a wide device is not a multiple of a narrow one. Fix: every mirror multiple is a copy of its unit
(kit device with `m=`), and the PMOS unit is W = 2, L = 2.

## Kit model bins that fail (nfet_01v8)
W = 0.42, L = 20 stops ngspice at ss with "Pclm is not positive", and a finger of W = 0.5 at
L = 1 stops it at every corner with a negative Dsub. Cause: broken bins in the kit's models. Fix:
the vcm replica is two W = 0.5, L = 12 devices in series, and no finger is under 1 um where a bin
fails.

## Summing nodes left the input range (stab, tt)
With an NMOS reset switch across Cfb, the operating point put both summing nodes at 0.58 V and the
outputs at 1.58 V. Cause: the switch's drain junction leaked 0.6 fA to the substrate, more than the
pseudo-resistor (140 TOhm at tt, about 1e-17 A of leakage) can supply, so leakage and not the
pseudo-resistor set the DC level. Fix: the reset switch is a pfet_01v8_lvt in the pseudo-resistor's
own n-well, so no junction on the summing node is biased.

## CMFB loop not measured (stab)
The first common-mode loop gain read under 0.02 at every frequency. Cause: the CMFB sensed the OTA
outputs on the driver side of the break, so the bench broke only the weak common-mode path through
Cfb. Fix: the OTA has sense ports (sensep, sensen), joined to the outputs at the top level, so a
bench can break the loop ahead of them.

## Common-mode margin 34 to 39 degrees in the gap (stab)
Between track windows the outputs carry only parasitics, and the common-mode crossover rose to
2.8 MHz. Fix: the CMFB drove 4 rather than 8 units of the tail, and each output got 0.5 pF of MIM.
The margin rose to 77 to 86 degrees. A later fix changed both (see "Common mode settled low with
the tail in triode").

## A0 of 62 to 73 dB (stab)
Cause: L = 0.5 cascodes, and the PMOS cascode gate on vbn, which left the PMOS pair 0.12 V of VDS.
Fix: cascodes and input pairs at L = 4, and the PMOS cascode gate on ycas, which gives the PMOS
pair 0.25 V. A0 reaches 85 dB at tt and 88 dB at slow_cold but 76 to 77 dB at fast_hot with the
outputs at vcm +- 50 mV. Attempts recorded: cascode L from 2 to 4 (73.5 to 73.3 dB at fast_hot,
at that point limited by the PMOS pair), PMOS pair to W = 16, L = 4 (79.4 dB), NMOS pair to L = 4
(77.4 dB, after the output clamp was added). The row stays pending.

## Varactor gate at 2.6 V in overload (dtpa, all corners)
Driven open loop into overload, the OTA's high output reached 1.5 V, and the boosted gate 2.6 V
against the 1.98 V limit. An nfet clamp across the outputs alone brought it only to 1.36 V. Cause:
the CMFB's two sense pairs each saturated, one fully on and one fully off, which reads as a
balanced common mode, so nothing held the outputs near vcm. Fix: the two sense pairs share one
tail, which in weak inversion follows the higher output, and lvt diodes across the outputs let the
NMOS side pull the high output down. The high output now stays within 50 mV of vcm in overload,
and the boosted gate peaks at 1.16 V.

## Noise estimate of 250 nV/rtHz (noise, tt)
Cause: flicker noise of the NMOS input pair (64 um2 each) was 65% of the OTA's output noise at
5 kHz, so the flicker corner lay above the chopping frequency. Fix: NMOS pair of 256 um2 and PMOS
pair of 128 um2 each. The first estimate also applied the track-and-hold transfer at the chopping
rate with the tracking duty and then added 3 dB for two banks. The buffer sees only held values,
and the two banks are read in turn, so the transfer is taken at twice the chopping rate with zero
tracking duty.

## Supply power read as 47 uW (channel post-processing)
Cause: a plain mean of the supply-current samples. The transient crowds its points around the
switching spikes, so they were weighted far above their share of time. Fix: `sine.time_mean`
integrates the record over time. The supply draws 2.38 uA (4.3 uW) at tt.

## d_cosim could not find the sequencer under signoff
The sequencer's path was given relative to a working folder set by `cd $PWD`, but `PWD` is not set
in the sign-off runs. Fix: each bench links build/rtl/seq_cosim.vvp into its own run folder with
`shell ln -sf` before the first analysis.

## Second analysis ran without the sequencer (channel, every corner)
The channel deck first ran four transients in one ngspice run, with `reset` between them. From the
second on, d_cosim printed "mismatched XSPICE/co-simulator input counts: 3/0" and every phase sat
at zero. Cause: d_cosim cannot load the Icarus sequencer a second time in one ngspice process. Fix:
each bench is one transient. The channel runs its four cases as segments of one record, with the
range change in the middle, and the offset bench steps its DC input within one record.

## "Time reversal" errors from the Icarus shim (offset, cmrr, some mismatch samples)
Three of ten offset samples and two of five cmrr samples printed "Error: time reversal ... in
Icarus Shim VPI!" and were void. Cause: ngspice retracts a rejected timestep by up to 0.4 ns after
the sequencer has advanced to it, and the shim reports any retraction over one tick, which was the
1 ps precision. Fix: the sequencer is compiled with a 1 ns precision. Its outputs move only on
clock edges 6.25 us apart.

## Output transient in the first fit window (channel, fast_hot)
At fast_hot the high range gave 16.6 dB of SINAD and 0.9 mV of ripple. Cause: the bench started
from an operating point in which the demodulator's read nodes float, and ngspice put them near
1.7 V. The followers' 3 nA sinks then slewed the outputs down for about 2 ms, into the first fit
window. Fix: the transient benches start from a 10 us supply ramp with every node at zero, as the
chip does at power-up.

## OTA held at a 1.2 V common mode after power-up (offset, mismatch sample 10)
One mismatch sample gave 131 uV of offset, because its gain had fallen to 34.6 dB and both outputs
sat at 1.6 V. Cause: during the supply ramp the input plates charge to the electrodes' 0.9 V and
kick the summing nodes to about 1.2 V. The reset shorted each Cfb, so the OTA in unity feedback had
to pull its own input common mode down, and in this sample it stayed at 1.2 V. Attempts: a reset
switch from each summing node to vcm of W = 1, L = 0.35 cleared the state but dragged vcm 0.1 V
low, because the OTA's common-mode imbalance took more than the 100 nA replica, and it zeroed the
summing nodes' differential, so at release the OTA's offset reached the output times 101 (45 mV).
Tripling the replica current held vcm but kept the second fault. Fix: the path to vcm is a
pfet_01v8_lvt of W = 0.42, L = 20, fifty times weaker than the Cfb short. It pulls a node at 1.2 V
down, leaves vcm alone and leaves the OTA's offset across the summing nodes.

## Common mode settled low with the tail in triode (offset, mismatch sample 6)
A later sample's outputs fell to 0 V after reset. During reset its OTA held the summing nodes at
0.6 V, 0.1 V under vcm, with the fixed NMOS tail in triode, and at release the outputs collapsed.
Cause: the CMFB controlled only 0.2 uA of the 1.8 uA NMOS tail (11%), while the chain of mirrors
from IBIAS to the PMOS and NMOS tails (single-unit references, and multiples that share one mismatch
draw) can be off by about that much in one sigma. Fix: 12 fixed units and 0.6 uA under CMFB control.
With that share the common-mode margin fell to 49 degrees at fast_hot, so the sense pairs are now
W = 0.5, L = 12 (moderate inversion, lower gm per amp) and each output carries 1 pF of MIM. The
margin is 70 to 78 degrees.

## Inverted CMFB no longer caught (planted fault, stab)
After the CMFB took a third of the tail, the planted fault (CMFB sense inverted) latched the OTA's
operating point, with 405 mV of negative headroom, and the margin measured about that latched
point read 99 degrees. Cause: the bench judged a small-signal loop without checking that the loop
held its operating point. Fix: stab reports no common-mode margin where the output common mode sits
more than 50 mV from vcm. The clean circuit still reads 70 to 78 degrees, and the fault reads 0.

## 5 kHz ripple of 3.4 mV with zero input (offset, one mismatch sample)
One of ten mismatch samples gave 3.36 mV of ripple against the ripple limit of 1 mV, while its OTA
offset was only 0.5 mV. Cause: the weak pull from each summing node to vcm stayed on for the whole
reset, and its current loaded vcm (the CMFB's reference) and the OTA outputs. When the reset opened,
the output common mode stepped by up to 35 mV, and the OTA's mismatch turned the step into 5.4 mV
of differential output in the chopped domain, which the demodulator turns into ripple. A run
without the pull stepped by under 0.6 mV but left one sample latched at a 1.24 V common mode.
Fix: the pull is a phase of its own (PULL), on only in the first chop period of a power-on reset,
so the Cfb short alone settles the OTA for the last period. The pull's own n-well sits on vcm,
because its 70 fF gate would otherwise kick the pseudo-resistor's floating well by about 0.45 V as
it opens. The release step is now under 0.3 mV, and the worst ripple of the ten samples is 0.68 mV
(offset at tt, ten samples, run with `signoff sim` on 2026-12-23).

## Boost 0.5 dB low after extraction (demodulator's boost bench)
The first extraction of the drawn demodulator gave 5.41 dB of boost at tt and 5.12 dB at slow_cold,
against 5.93 and 5.56 dB on the schematic, which left 0.12 dB to the 5 dB limit. Cause: the
extraction adds 70 to 77 fF from each held node to vss, mostly from the held tracks that run
under the vss plate of the Cgp capacitors, where the schematic had estimated 5 fF. That charge
does not boost, so it acts as a larger Cgp. Fix: each Cgp MIM is drawn at 19.5 um rather than
20.4 um (0.77 pF rather than 0.84 pF), so the held node again sees about 0.84 pF to vss. The
extracted boost is now 5.65 dB at tt, 5.36 dB at slow_cold and 5.97 dB at fast_hot (`signoff run
signoff/demod.toml` on 2026-12-23, before the OTA was drawn). The rest of the loss comes from the
coupling between held nodes and to the other bank's boost line.

## CMFB margin of 53 degrees after extraction (stab, fast_hot)
With the drawn OTA, pm_cm fell from 70 to 53.1 degrees at fast_hot and from 75 to 61 degrees at
tt, under the 55 degree limit. Cause: the CMFB's inner nodes (cs, cr and vcmfb) carry 57 to 62 fF of
wiring each in the extraction, where the schematic had estimated 3 fF, which moves the
non-dominant poles of the common-mode loop down. Fix: the output MIMs grow from 1 pF to 1.4 pF
(26.3 um square), which lowers the common-mode crossover. pm_cm now reads 62.2 degrees at
fast_hot, 68.6 at tt and 73.1 at slow_cold in the stab bench, and the OTA's own CMFB bench reads
64.1 to 74.3 degrees (`signoff sim` at the three corners on 2026-12-23). The differential
margins did not move by more than 2 degrees.

## No operating point with the two-finger cascode bias (OTA alone)
The drawn OTA's first operating-point deck found no solution at tt, ss or ff. Cause: the kit's
model of nfet_01v8 written as one W = 8, L = 1 device with nf = 2 (xmny) gives a wrong current
(1e35 A at VGS = VDS = 0.1 V at tt). Fix: xmny is two W = 4, L = 1 instances, as drawn. The
channel's own benches had found operating points with the old form, and why they did was not
looked into.

## SINAD of 39 to 43 dB under mismatch at slow_cold (powerup, three samples)
Three fixed-seed mismatch samples of the powerup bench at slow_cold gave 43.0, 41.7 and 39.3 dB of
SINAD, against 53.0 dB without mismatch (schematic, `signoff sim` on 2026-12-23). In each, most of
the residual is a 5 kHz tone at the output of 1.21, 1.47 and 1.98 mV peak, next to about 0.26 mV
at 9.9 and 10.1 kHz. The deck of sample 1 was rerun with the OTA's and the demodulator's nodes
saved, and once more with the tone set to zero. The OTA's output offset is 0.57 mV through the
reset and does not step at its release. With zero input the 5 kHz tone at the demodulator's output
is 0.6 to 1.4 mV, and with the 1 mV tone it is 4.5 to 5.5 mV, of the opposite sign. Cause: an error
of the OTA that grows with the signal and has the same sign in both chopper phases. The CMFB's
shared tail follows the higher output (finding 17 of the design review), so the output common mode
falls with the magnitude of the chopped signal, here by 15 to 33 mV, and the sample's mismatch
turns part of that fall into a differential error. The demodulator moves an error that does not
change sign with the chopper to 5 kHz, and the follower's low-pass passes about a quarter of it.
The 10 kHz pair is a 0.4% difference in gain between banks A and B. Not mended in this round: the
function row (30 dB) holds with 9 dB to spare, and the shared tail is what keeps the overload
level under the boost limit (finding 8). The ripple row (1 mV, a stretch row) is missed in these
samples while a tone is applied. It is entry 24 of the design review.

## 5 kHz ripple of 0.58 mV without mismatch (channel, tt, extracted core)
The first channel run on the extracted core gave 0.58 mV of 5 kHz ripple and 0.23 mV at 9.9 and
10.1 kHz, where the schematic gives 0.008 mV, and its SINAD fell from 53.4 to 48.6 dB. Cause: the
four held nodes of the drawn demodulator differed by up to 6 fF in their wiring to vss (67.9 to
74.0 fF), and bank A's plus-minus difference had the opposite sign of bank B's. Each unit boosts
the common mode by a slightly different amount, so the differential output stepped between the
banks every half period. Fix: the held nodes are routed alike. Every held track in the grid has
the same length, each Cgp plate drops straight to its own track, the held trunks run in shielded
pairs of bank mates, and the level-shift feeds have one shape. The held nodes now agree within
0.08 fF to vss and within 0.22 fF in every paired coupling (extraction of 2026-12-23), and the
channel at tt gives 0.039 mV of ripple and 52.0 dB of SINAD (`signoff sim`, 2026-12-23).

## Read sharing of 1.003 from one demodulator run (model bench, tt)
The first model bench took G_b and k_rd from one 600 us run of the demodulator in which the
tracked level changed sign halfway. It read k_rd as 1.003, above one, which a passive charge
share can't give. Cause: the follower's 10 pF output and the read nodes still carried the first
half's level when the second half was read. Fix: two runs, one at each sign of the tracked level,
each settled for two chop periods, and the slopes between them give G_b and k_rd (1.9374 and 0.9992
at tt, `signoff sim` on 2026-12-23). The two runs cost about 1.5 CPU-s more.

## DC steps read 2 dB low (dc_range, tt)
The first linear-range run held each DC input for 0.5 ms and gave a small-signal gain of 43.4 dB,
2 dB under the channel bench, with the output still moving by 65 mV over the last chop period of
each step. Cause: the follower's pole into 10 pF is at about 1.3 kHz, and a 90 mV step of one output
slews on the follower's 3 nA sink, so half a millisecond is too short. Fix: each step is held for
1.2 ms and the steps are 0.5 mV (high range) and 2 mV (low range). The output then moves by under
0.27 mV over the last chop period, and the small-signal gain is 45.63 dB at tt (`make dcrange` on
2026-12-23).

## Servo outputs past both rails (servo bench, slow_cold and fast_hot)
The first FAST run of the servo bench left 38 V and 127 V of output error at slow_cold and fast_hot,
and the servo outputs read -0.36 V and 2.03 V. Cause: the bench stood in for the channel by its
DC gain alone, unclipped and present through the clear, so the servo's start-up transient came back
57 times larger, and the stand-in's sign was that of an inverting channel. Fix: the stand-in has
the channel's polarity, clips at 0.6 V differential as the channel's output does, and carries
nothing until the reset would end. The bench then leaves 0.25 to 0.40 mV at the three corners
(`signoff sim`, 2026-12-24).

## Integrator inputs dragged 0.35 V after the clear (servo bench, fast_hot)
After a clear that joined the two servo outputs, the integrator's inputs fell from 0.50 to 0.15 V
within 2 ms at fast_hot. Cause: the clear left the outputs' common mode where the two output
currents balanced (1.04 V), the common-mode loop then took it to vcm (0.71 V), and the 10 pF
integrating capacitors carried the step onto the inputs, whose own DC path is the pseudo-resistors
(hours). Fix: the clear ties each output to vcm and the common-mode control to a replica of the
output branch, which leaves the switched-capacitor loop at its balance, and it joins each input to
its channel output through the FAST switches. The inputs then stay within 20 mV of the outputs'
level.

## FAST held the servo still (channel, tt)
With the first switched-capacitor FAST path the servo output moved by 0.5 mV in 1.5 ms while the
channel output sat 170 mV off. Cause: the capacitor sampled the channel output and dumped into the
integrator on the chopper phases, the instants at which each chopper edge kicks the integrator's
inputs by 60 to 100 mV through its capacitors. Fix: the switched capacitor and the common-mode loop
run on the track windows, which leave out the chopper edges and keep running through a reset.

## Servo noise of 472 nV/rtHz at the input (noise, tt)
The first servo's own noise, referred to the input as the channel samples it, was 472 nV/rtHz and
took the noise estimate to 483 nV/rtHz. Cause: flicker noise of the first stage's load diodes and
the output devices, NMOS of 4 um2 each in weak inversion, which gave the servo's output 1.3 uV/rtHz
at 100 Hz, 14 times the input pair's own. ngspice's noise contributions at 100 Hz named the loads,
each about 200 nV/rtHz at the output. Fix: the loads and output devices are four W 4, L 20 devices
in series a side, in strong inversion. A drain current's flicker noise falls with the square of
the length, and the loads' gm is a tenth of the pair's. The servo's noise is 112 to 133 nV/rtHz at
the three corners, and the estimate 158 to 172 nV/rtHz (`signoff sim`, 2026-12-24).

## 300 mV of electrode offset against the servo's noise (powerup, tt)
Each chopper edge moves C_s times the servo's differential output, about 3 pC at 300 mV, and the
summing nodes see whatever part of it the servo outputs do not deliver at once. The OTA is then
clamped until the servo outputs recover, and its common mode falls with the differential swing
(the CMFB's shared tail, entry 24 of the design review). The servo's own noise, sampled by the
channel, needs a low output bandwidth. Four designs were simulated at tt with the same offset step
and preset (the first three with a FAST window that ended before the residual settled):
1. Class-A output of 100 nA a side and 20 pF across the outputs: the gain with the offset fell by
   3.4 dB, and the OTA's output swung 1.2 V peak to peak at each edge.
2. The same with 60 pF across the outputs: the gain fell by 1.3 dB, with 1.0 V peak to peak.
3. Class-A output of 300 nA a side and 20 pF: the outputs recovered within 12 us of each edge and
   the gain moved by +0.13 dB, but the servo's noise was 312 nV/rtHz at the input, which breaks the
   specification's noise row.
4. As built, with the low-noise loads, 100 nA a side and 20 pF: in the powerup bench's servo
   segment at tt the gain moved by 0.001 dB, but the residual was still 107 mV off after 3 ms of
   SETTLE, and the SINAD was 27.1 dB with the output near its linear limit.
The servo rows stay in the pending list with these figures. A coarse capacitive DAC driven from the
rails, with the analog servo taking up only its last step, delivers the charge from stiff sources
and leaves a small C_s for the analog part; it changes the plan.

## Offset of 287 uV after power-up (offset, three mismatch samples)
With the servo in place, three fixed-seed samples of the offset bench read 12 to 287 uV, two over
the specification's 100 uV. Cause: as the power-on clear ends, the servo's integrator restores its
virtual ground and its outputs move by its own input offset, which enters the summing nodes as 0.3
of it and stays for tens of seconds in normal mode; the clear also brought the channel outputs'
differential during reset into the integrator. Fix: the clear joins both integrator inputs to the
outputs' mean, and the datasheet's power-up holds SETTLE for 2 ms after the reset, which the offset
and cmrr benches follow. The three samples then read 0.6 to 2.4 uV (`signoff sim`, 2026-12-24).

## Output 200 mV off after SETTLE (cmrr, two mismatch samples)
With SETTLE held after power-up and the 150 Hz tone running, the output sat 200 mV off in both
samples and the CMRR read 75 dB. Cause: FAST takes up any signal below a few hundred Hz, so the
servo kept the tone's value at the release as an offset. Fix: the cmrr bench starts its
differential tone as SETTLE falls, and the powerup bench pauses its tone while SETTLE is high. The
CMRR is then 81 to 89 dB, and the datasheet tells the user to release SETTLE while the input is
quiet.

## False operating points of the pseudo-resistor chain (model bench)
The model's first block simulation of the servo's input chain used `.dc` and `.op`, which put the
floating wells and the middle node on false solutions: at tt the middle sat at 29% of the drive
where symmetry puts it at half, and at slow_cold 0.3 V drove picoamperes. At gmin 1e-15 S, gmin
also carried two thirds of the chain's current at slow_cold. Fix: a transient at gmin 1e-18 S that
holds each drive for 80 s with the middle node on ground, its level by symmetry, and checks each
reading for settling and symmetry.

## Testbench hang on a missing edge (seq)
A trial change that swapped FAST and PULL left the sequencer testbench waiting for an edge that
never came, for ten minutes. Fix: a limit of 3000 clocks that counts as an error and still prints
the two figures.

## Boost lines coupled unequally (demodulator extraction, tt)
After bank B's lines were mirrored, partial-length boost tracks still coupled the held nodes
unequally to their own bank's line (240 to 290 aF) and left -0.19 mV of offset. Fix: every boost
track runs the grid's full width. A held_ap that took both corner fingers of the old grid was
1.15 fF heavier to vss than held_an, and the outer Cgp plates lacked an outer shield; the grid is
mirrored and the shield added. The output offset is -0.011 mV at tt.

## Low range's noise of 217 to 251 nV/rtHz (noise, every corner)
The noise row binds in both ranges, and the low range read 217.3 (tt), 250.6 (slow_cold) and
236.0 (fast_hot) nV/rtHz. Cause: the low range's feedback factor is four times the high range's,
so while a bank tracked, the OTA's closed-loop bandwidth was 35.5 kHz at tt against 10.0 kHz, and
the track-and-hold folded the OTA's white noise over all of it. Fix: 6 pF across the OTA outputs,
switched in with the low range in the front end, which brings the low range's tracking bandwidth to
the high range's (10.0 kHz at tt, 8.9 kHz at slow_cold) and the estimate to 160.3 to 175.8 nV/rtHz.
Smaller loads fell short: 2 pF left 207.4 nV/rtHz at slow_cold, because the series switches of
W = 1 isolated the load above 1 MHz (200.5 with W = 4), and 4 pF left 183 to 185 at the corners
and 204.8 at the crossing of ss, 1.62 V and 0 C with low R and C.

## Gain with -300 mV read from the input pins (powerup, tt)
The row servo_gain_negative read +0.05 dB, and -3.81 dB once the low range's load was added, while
the output's tone moved by 0.2%. Cause: the bench fitted the input tone at the pins, behind the
10 kOhm, where the chopper's charge kicks on 300 mV of offset alias into a half-period fit, so the
1 mV tone read 0.874 mV and then 1.366 mV as the timepoints moved. Fix: the tone is read at its
source. Against it the gain moves -1.09 dB at tt, and the row stands open with the other rows of
300 mV held.
