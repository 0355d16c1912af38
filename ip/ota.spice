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
* two instances of W = 4 as drawn, because the kit's nf = 2 form of W = 8, L = 1 gives a wrong
* current (1e35 A at VGS = VDS = 0.1 V at tt), with which the OTA finds no operating point
xmny_1 ycas ycas vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmny_2 ycas ycas vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16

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
* one instance per drawn finger (8 of W = 4 each), placed ABBA over two rows, so each draws its own mismatch
xmp1_1 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp1_2 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp1_3 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp1_4 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp1_5 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp1_6 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp1_7 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp1_8 xp1 snp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp2_1 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp2_2 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp2_3 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp2_4 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp2_5 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp2_6 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp2_7 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
xmp2_8 xp2 snn sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.725 pd=4.575 ps=5.725
* L = 4 on both cascodes for A0 (85 dB at tt, 76 dB at fast_hot)
* one instance per drawn finger (4 of W = 4 each)
xmpc1_1 onn ycas xp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.87 pd=4.575 ps=6.875
xmpc1_2 onn ycas xp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.87 pd=4.575 ps=6.875
xmpc1_3 onn ycas xp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.87 pd=4.575 ps=6.875
xmpc1_4 onn ycas xp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.87 pd=4.575 ps=6.875
xmpc2_1 onp ycas xp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.87 pd=4.575 ps=6.875
xmpc2_2 onp ycas xp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.87 pd=4.575 ps=6.875
xmpc2_3 onp ycas xp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.87 pd=4.575 ps=6.875
xmpc2_4 onp ycas xp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.87 pd=4.575 ps=6.875

* NMOS input pair and cascodes
* weak inversion for gm per amp; the substrate's body effect raises VGS to keep the cascode saturated
* 256 um2 each, because at 64 um2 its flicker noise was 65% of the output noise at 5 kHz
* one instance per drawn finger (16 of W = 4 each), placed ABBA over two rows, so each draws its own mismatch
xmn1_1 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_2 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_3 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_4 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_5 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_6 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_7 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_8 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_9 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_10 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_11 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_12 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_13 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_14 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_15 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn1_16 xn1 snp sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_1 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_2 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_3 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_4 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_5 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_6 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_7 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_8 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_9 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_10 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_11 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_12 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_13 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_14 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_15 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
xmn2_16 xn2 snn sn vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.65 pd=4.575 ps=5.14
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
* 1.4 pF holds the common-mode margin over 55 degrees at fast_hot when no varactor is attached.
* 1 pF gave 53 degrees once the drawn CMFB nodes (cs, cr, vcmfb) carried about 60 fF each.
xcop onp vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
xcon onn vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

.ends ota
