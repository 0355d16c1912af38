* Escalo DC servo integrator

* pseudo-resistor element, two diode-connected PMOS in anti-series in their own n-well
.subckt servo_pr a b vss
xr1 a mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 b mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_mid mid vss 1f
.ends servo_pr

* transmission gate
.subckt servo_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends servo_switch

* 10 pF MIM, five plates of 2 pF, top plate away from the substrate
.subckt servo_mim top bot vss
xc top bot sky130_fd_pr__cap_mim_m3_1 w=30 l=33 m=5
* metal3 bottom plate to substrate, about 4% of the MIM
cbp bot vss 400f
.ends servo_mim

.subckt servo outp outn vsp vsn joinb fastb pull pullb trka trkab trkb trkbb vcm vbn ibias vdd vss

* input pseudo-resistors, three elements a side
* 3.5 TOhm at fast_hot with the 8.8 pF that low MIM leaves sets tau near 31 s, so the high range's
* corner stays near 0.33 Hz where the pseudo-resistor is lowest; elsewhere it is far lower
xrp1 outp rp1 vss servo_pr
xrp2 rp1 rp2 vss servo_pr
xrp3 rp2 xp vss servo_pr
xrn1 outn rn1 vss servo_pr
xrn2 rn1 rn2 vss servo_pr
xrn3 rn2 xn vss servo_pr

* integrating capacitors, 10 pF from each inverting output to its input
xcintp xp vsp vss servo_mim
xcintn xn vsn vss servo_mim

* integrator amplifier, input pair
* lvt PMOS of 400 um2 each at 100 nA: flicker stays under the white floor at 100 Hz
xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 y1 xp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm2 y2 xn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* first-stage load, diodes in strong inversion, four of W 4, L 20 in series a side
* A drain current's flicker noise falls with the square of L, and the loads' gm is a tenth of the
* input pair's, so the loads add little to the pair's noise. The first stage gains about 8.
xd11 y1 y1 d1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd12 d1_1 y1 d1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd13 d1_2 y1 d1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd14 d1_3 y1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd21 y2 y2 d2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd22 d2_1 y2 d2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd23 d2_2 y2 d2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd24 d2_3 y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, class A, copies of the first-stage load at about 100 nA a side, 0.1 V from either rail
xn11 vsn y1 n1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn12 n1_1 y1 n1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn13 n1_2 y1 n1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn14 n1_3 y1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn21 vsp y2 n2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn22 n2_1 y2 n2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn23 n2_2 y2 n2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn24 n2_3 y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt loads of L 40 keep VSD at saturation near 0.1 V, so an output reaches 1.4 V at 1.62 V
xp11 vsn ctrl p1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp12 p1_1 ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp21 vsp ctrl p2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp22 p2_1 ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output reservoir, 20 pF across the outputs
* Each chopper edge moves about 3 pC between the outputs. Across the outputs 20 pF acts as 40 pF a
* side, which hands over 90% of it at once and narrows the output noise that the channel samples.
* Two arrays face opposite ways, so each output carries one bottom plate.
xresp vsp vsn vss servo_mim
xresn vsn vsp vss servo_mim

* load reference for the common-mode loop, a replica of one output branch
* The replica takes the first stage's level, so vbp is the load gate that balances the output
* stage at this corner, and the outputs keep the level of the clear when it ends. The dummy gates
* keep y2's load equal to y1's.
xrn1 vbp y1 rn_1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn2 rn_1 y1 rn_2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn3 rn_2 y1 rn_3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn4 rn_3 y1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd1 vss y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd2 vss y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd3 vss y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd4 vss y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp1 vbp vbp rp_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp2 rp_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switched-capacitor common-mode loop
* The outputs swing 0.5 V apart, past the linear range of any pair that this current allows, so
* the common mode is sensed by capacitors and refreshed against vcm. The refresh runs on the track
* windows, which keep running through a reset and leave out the chopper edges, where the outputs move.
xcap vsp ctrl sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcan vsn ctrl sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcbp btp bbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcbn btn bbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xs1p btp vcm trka trkab vdd vss servo_switch
xs2p bbp vbp trka trkab vdd vss servo_switch
xs3p btp vsp trkb trkbb vdd vss servo_switch
xs4p bbp ctrl trkb trkbb vdd vss servo_switch
xs1n btn vcm trka trkab vdd vss servo_switch
xs2n bbn vbp trka trkab vdd vss servo_switch
xs3n btn vsn trkb trkbb vdd vss servo_switch
xs4n bbn ctrl trkb trkbb vdd vss servo_switch

* power-on clear: each output to vcm, common-mode control to its reference
* This leaves the common-mode loop's capacitors at its balance, so the outputs' common mode does not
* move after the clear and drag the inputs away through the integrating capacitors.
xclrp vsp vcm pull pullb vdd vss servo_switch
xclrn vsn vcm pull pullb vdd vss servo_switch
xclrc ctrl vbp pull pullb vdd vss servo_switch

* fast-settle conductance, a switched capacitor from each channel output to its input
* 66 fF moved once a chop period is 0.33 nS, which with 10 pF puts the loop's crossover near
* 300 Hz. It samples on the track windows, away from the chopper edges that kick the inputs. Unlike
* a weak-inversion pair, it stays linear while the channel output is clipped, so a 300 mV step is
* taken up in tens of milliseconds rather than slewed over a second.
xcswp cswp vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xcswn cswn vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xsap cswp outp trka trkab vdd vss servo_switch
xsbp cswp gp trkb trkbb vdd vss servo_switch
xsan cswn outn trka trkab vdd vss servo_switch
xsbn cswn gn trkb trkbb vdd vss servo_switch

* input switches, lvt PMOS each in a floating n-well of its own, so no junction on an input sees a
* bias. Outside FAST the far side is parked on its channel output, the input's own DC level.
* The power-on clear closes both switches and joins the two far sides, which sets both inputs to
* the channel outputs' mean within the reset rather than through the pseudo-resistors over hours,
* and brings no differential of the outputs into the integrator.
xjoinp xp joinb gp wellp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjoinn xn joinb gn welln sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkp gp fastb outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkn gn fastb outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xequal gp gn pull pullb vdd vss servo_switch

* wire loads
cw_xp xp vss 5f
cw_xn xn vss 5f
cw_y1 y1 vss 5f
cw_y2 y2 vss 5f
cw_vsp vsp vss 10f
cw_vsn vsn vss 10f
cw_ctrl ctrl vss 5f
cw_gp gp vss 2f
cw_gn gn vss 2f
.ends servo
