* Escalo current-reuse OTA

.subckt ota snp snn onp onn sensep sensen vcm vbn ibias vdd vss

* bias reference
* 100 nA units (PMOS W = 2 L = 2, NMOS W = 1 L = 4), so every ratio is a count of copies
* the wide PMOS unit runs near weak inversion, which keeps the tail saturated at 0.15 V (slow_cold)
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbn also sets the output buffers' sinks
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias
* ycas sits 0.2 to 0.3 V above the NMOS pair's tail node at every corner, so the pair keeps its VDS;
* it also holds the PMOS cascode gates, which leaves the PMOS pair 0.25 V of VDS
xmpy vbcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same current density as the cascodes (0.9 uA in W = 4, L = 4)
xmncb vbcn vbcn ycas vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.13 as=0.13 pd=1.48 ps=1.48
xmny ycas ycas vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* common-mode level
* diode replica of the varactor, 0.2 to 0.3 V over threshold, so the varactors track in strong inversion
xmpv vcm ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two in series, because the kit's models stop at L = 20 and fail at ss near it
xmnv1 vcm vcm vmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmnv2 vmid vcm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PMOS tail, 18 units
* copies of the unit, because the kit's width and finger scaling put a W = 18 device 35% off the ratio
xmpt sp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18

* PMOS input pair and cascodes
* lvt: a standard pfet_01v8 would need its source above VDD at slow_cold
* body on VDD, whose body effect keeps VSG at 0.44 V or more at fast_hot for the cascode's headroom
* 128 um2 each keeps its flicker noise under the thermal floor at 5 kHz
xmp1 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=36.6 ps=45.8
xmp2 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=36.6 ps=45.8
* L = 4 on both cascodes for A0 (85 dB at tt, 76 dB at fast_hot)
xmpc1 onn ycas xp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
xmpc2 onp ycas xp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5

* NMOS input pair and cascodes
* weak inversion for gm per amp; the substrate's body effect raises VGS to keep the cascode saturated
* 256 um2 each, because at 64 um2 its flicker noise was 65% of the output noise at 5 kHz
xmn1 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.4 pd=73.2 ps=82.3
xmn2 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.4 pd=73.2 ps=82.3
xmnc1 onn vbcn xn1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc2 onp vbcn xn2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS tail: 12 units fixed, about 0.6 uA from the CMFB
* With only 0.2 uA under CMFB control, mirror mismatch between the PMOS and NMOS tails left one
* sample with its common mode low and the fixed tail in triode. A third of the tail covers it.
xmnt1 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
xmnt2 sn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12

* CMFB sense, differential-difference pairs on one shared tail
* With separate tails the pairs saturated in overload and lost the common mode, which let the
* high output drift to 1.4 V. On one weak-inversion tail the sense follows the higher output.
* half-unit tails keep the CMFB within its 0.2 uA budget
xmct1 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmct2 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* sense inputs are joined to the outputs one level up, so a bench can break the loop there
* W = 0.5, L = 12 runs in moderate inversion, whose lower gm per amp offsets the larger tail share
xmc1 cs sensep tc vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmc2 cr vcm tc vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmc3 cs sensen tc vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmc4 cr vcm tc vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpcs cs cs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcr cr cr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMFB output mirror
* ratio 12 into the tail; short L keeps the pole at vcmfb near 4 MHz
xmpcm vcmfb cs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncf vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output clamp, anti-parallel diodes across the outputs
* In overload the PMOS side would reach 1.4 V, which the varactors boost past 2.5 V. The clamp lets
* the NMOS side pull the high output down, and leaks a few pA at the normal 100 mV.
xmcl1 onp onp onn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcl2 onn onn onp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output load for the gap between track windows
* 1 pF holds the common-mode crossover under 0.5 MHz when no varactor is attached
xcop onp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcon onn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads
cw_sp sp vss 8f
cw_sn sn vss 8f
cw_xp1 xp1 vss 3f
cw_xp2 xp2 vss 3f
cw_xn1 xn1 vss 3f
cw_xn2 xn2 vss 3f
cw_onp onp vss 10f
cw_onn onn vss 10f
cw_snp snp vss 5f
cw_snn snn vss 5f
cw_cs cs vss 3f
cw_cr cr vss 3f
cw_vcmfb vcmfb vss 3f
cw_vbn vbn vss 10f
cw_vbcn vbcn vss 5f

.ends ota
