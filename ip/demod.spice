* DTPA demodulator

.subckt demod onp onn dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd vss

* unit A+, tracks onp, read onto dp
* varactor of 200 um2 for the offset budget, tracked near 1.5 pF in strong inversion
xvar_ap bsta held_ap bsta vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Cgp 0.84 pF, 0.51 of the varactor oxide, keeps the boost at 5.5 to 6.5 dB over corners
xcgp_ap held_ap vss sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
* level shift of 76 fF to the other bank's boost line
* That line falls as this unit boosts and lowers the boosted gate by about 0.17 V, so an
* overload level stays under 1.98 V with slow transistors and low MIM. It costs 0.4 dB of boost.
xshift_ap held_ap bstb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* minimum switches, charge injection under 0.1 mV on the held node
xtrkn_ap onp trka held_ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkp_ap onp trkab held_ap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn_ap held_ap rda dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp_ap held_ap rdab dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit B+, tracks onn, read onto dp
xvar_bp bstb held_bp bstb vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgp_bp held_bp vss sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
xshift_bp held_bp bsta sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xtrkn_bp onn trkb held_bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkp_bp onn trkbb held_bp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn_bp held_bp rdb dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp_bp held_bp rdbb dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit A-, tracks onn, read onto dn
xvar_an bsta held_an bsta vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgp_an held_an vss sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
xshift_an held_an bstb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xtrkn_an onn trka held_an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkp_an onn trkab held_an vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn_an held_an rda dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp_an held_an rdab dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit B-, tracks onp, read onto dn
xvar_bn bstb held_bn bstb vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgp_bn held_bn vss sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
xshift_bn held_bn bsta sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xtrkn_bn onp trkb held_bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkp_bn onp trkbb held_bn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn_bn held_bn rdb dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp_bn held_bn rdbb dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_held_ap held_ap vss 5f
cw_held_bp held_bp vss 5f
cw_held_an held_an vss 5f
cw_held_bn held_bn vss 5f
cw_onp onp vss 5f
cw_onn onn vss 5f
cw_dp dp vss 5f
cw_dn dn vss 5f
cw_bsta bsta vss 5f
cw_bstb bstb vss 5f
cw_trka trka vss 3f
cw_trkab trkab vss 3f
cw_trkb trkb vss 3f
cw_trkbb trkbb vss 3f
cw_rda rda vss 3f
cw_rdab rdab vss 3f
cw_rdb rdb vss 3f
cw_rdbb rdbb vss 3f

.ends demod
