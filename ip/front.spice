* Escalo input chopper and capacitor network

* ten 100 fF units
.subckt mim10 top bot
* 6.92 um square with the kit's 0.15 um edge term gives 100 fF
xu0 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu1 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu2 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu3 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu4 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu5 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu6 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu7 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu8 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu9 top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends mim10

* 3 pF servo capacitor, 30 units
.subckt mim30 top bot vss
x0 top bot mim10
x1 top bot mim10
x2 top bot mim10
* metal3 bottom plate to substrate, about 4% of the MIM
cbp bot vss 120f
.ends mim30

* 10 pF input capacitor, 100 units
.subckt mim100 top bot vss
x0 top bot mim10
x1 top bot mim10
x2 top bot mim10
x3 top bot mim10
x4 top bot mim10
x5 top bot mim10
x6 top bot mim10
x7 top bot mim10
x8 top bot mim10
x9 top bot mim10
* metal3 bottom plate to substrate, about 4% of the MIM
cbp bot vss 400f
.ends mim100

* transmission gate
.subckt tgate a b on onb vdd vss
* input sits at VDD/2, where both halves conduct; Ron Cin stays under 1 us at slow_cold
xn a on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

* feedback network of one side
.subckt feedback sn on rng rngb rstb pullb vcm vdd vss
* fixed 100 fF unit
xcf sn on sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* three switched units, T switch: series to the output in the low range, shunt to vcm in the high range
xcs1 sn tee sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2 sn tee sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs3 sn tee sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* narrow switches, since their junctions sit across Cfb in the high range; L = 0.5 cuts their
* off-state leakage at fast_hot
xms tee rngb on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh tee rng vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pseudo-resistor, two diode-connected PMOS in anti-series
* about 140 TOhm at tt and 1.2 TOhm at fast_hot, over the 50 GOhm that keeps droop under 2%
xr1 sn mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 on mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset switch across Cfb, a PMOS in the pseudo-resistor's own n-well
* An NMOS here leaked 0.6 fA from its junction at tt, more than the pseudo-resistor can carry, and
* pulled the summing node out of the OTA's input range. In this well the junctions see no bias.
xmr sn rstb on mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak pull from the summing node to vcm, for the first reset period only
* At power-up the input plates charge to the electrodes' level and kick the summing nodes to 1.2 V,
* where one mismatch sample stayed with Cfb shorted alone. L = 20 makes this path 50 times weaker
* than the Cfb short, so the reset still leaves the OTA's own offset across the summing nodes.
* Its current loads vcm and the OTA outputs, so it opens a chop period before the Cfb short.
* Its n-well is tied to vcm, because its 70 fF gate would kick the floating well by 0.45 V as it opens.
xmv sn pullb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire loads
cw_tee tee vss 2f
cw_mid mid vss 1f
cbp_cf on vss 4f
cbp_cs tee vss 12f
.ends feedback

.subckt front inp inn snp snn onp onn ph1 ph1b ph2 ph2b rng rngb rstb pullb vcm vdd vss
+ vsp vsn sph1 sph1b sph2 sph2b sht shtb
* chopper
* ph1 takes INP to the snp side; ph2 swaps; both close together while the chopper is shut
x1p inp platep ph1 ph1b vdd vss tgate
x1n inn platen ph1 ph1b vdd vss tgate
x2p inp platen ph2 ph2b vdd vss tgate
x2n inn platep ph2 ph2b vdd vss tgate

* input capacitors
* summing node on the top plate, away from the substrate
xcinp snp platep vss mim100
xcinn snn platen vss mim100

* servo capacitors, 3 pF a side
* C_s = C_in x 0.3 V / 1 V, so 300 mV of electrode offset needs the servo outputs 1 V apart, the
* span that the integrator keeps 0.2 V from the rails at 1.62 V
xcsp snp splatep vss mim30
xcsn snn splaten vss mim30

* servo chopper, ahead of the servo capacitors as the input chopper is ahead of Cin
* sph1 takes vsp to the snp side; sph2 swaps; both are open while the input chopper is shut
xs1p vsp splatep sph1 sph1b vdd vss tgate
xs1n vsn splaten sph1 sph1b vdd vss tgate
xs2p vsn splatep sph2 sph2b vdd vss tgate
xs2n vsp splaten sph2 sph2b vdd vss tgate

* servo plates parked on vcm while shut, the servo outputs' common mode
* At release the plates step to vsp and vsn as the input plates step from their mean to the inputs,
* so the two charges cancel and no common-mode charge is left on the summing nodes.
xpkp splatep vcm sht shtb vdd vss tgate
xpkn splaten vcm sht shtb vdd vss tgate

* low-range load across the OTA outputs
* The low range's feedback factor is four times the high range's, and so would be its tracking
* bandwidth, over which the track-and-hold folds the OTA's white noise into the baseband. 6 pF
* across the outputs (12 pF on each side for the differential mode) brings the low range's
* bandwidth down to the high range's at every corner. The common mode does not see it, so the CMFB
* loop is as in the high range. Two halves face opposite ways to balance their bottom plates.
xldp ldp ldn vss mim30
xldn ldn ldp vss mim30
* series switches, closed in the low range; W = 4 keeps R_on C under 0.1 us at slow_cold
xmlsp onp rngb ldp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn onn rngb ldn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* park both plates on vcm in the high range, so a range change brings no stored charge
xmlhp ldp rng vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlhn ldn rng vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedback: snp side drives onn, snn side drives onp
xfbp snp onn rng rngb rstb pullb vcm vdd vss feedback
xfbn snn onp rng rngb rstb pullb vcm vdd vss feedback

* wire loads
cw_platep platep vss 20f
cw_platen platen vss 20f
cw_snp snp vss 10f
cw_snn snn vss 10f
cw_splatep splatep vss 10f
cw_splaten splaten vss 10f
cw_ldp ldp vss 10f
cw_ldn ldn vss 10f
.ends front
