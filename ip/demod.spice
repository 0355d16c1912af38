* DTPA demodulator

.subckt demod onp onn dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd vss

* unit A+, tracks onp, read onto dp
* varactor of 200 um2 for the offset budget, tracked near 1.5 pF in strong inversion
* four fingers of W 5, one in each row and column of the common-centroid grid
xvar_ap1 bsta held_ap bsta vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_ap2 bsta held_ap bsta vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_ap3 bsta held_ap bsta vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_ap4 bsta held_ap bsta vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Cgp of 0.58 pF, two plates of 8 x 17.5 um in the common centroid over the grid. The drawn
* wiring adds about 125 fF (111 fF to vss, 8 fF to the boost lines, 4 fF to the other held
* nodes), so the held node carries about 0.70 pF beside its varactor and the boost sits at
* 6.2 to 6.8 dB over the corners.
xcgp_ap1 held_ap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=17.5
xcgp_ap2 held_ap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=17.5
* level shift of 76 fF to the other bank's boost line, in two plates
* That line falls as this unit boosts and lowers the boosted gate by about 0.17 V, so an
* overload level stays under 1.98 V with slow transistors and low MIM. It costs 0.4 dB of boost.
xshift_ap1 held_ap bstb sky130_fd_pr__cap_mim_m3_1 w=7.5 l=2.3
xshift_ap2 held_ap bstb sky130_fd_pr__cap_mim_m3_1 w=7.5 l=2.3
* minimum switches, charge injection under 0.1 mV on the held node
xtrkn_ap onp trka held_ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkp_ap onp trkab held_ap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn_ap held_ap rda dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp_ap held_ap rdab dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit B+, tracks onn, read onto dp
* four fingers, as drawn in the grid
xvar_bp1 bstb held_bp bstb vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_bp2 bstb held_bp bstb vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_bp3 bstb held_bp bstb vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_bp4 bstb held_bp bstb vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcgp_bp1 held_bp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=17.5
xcgp_bp2 held_bp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=17.5
xshift_bp1 held_bp bsta sky130_fd_pr__cap_mim_m3_1 w=7.5 l=2.3
xshift_bp2 held_bp bsta sky130_fd_pr__cap_mim_m3_1 w=7.5 l=2.3
xtrkn_bp onn trkb held_bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkp_bp onn trkbb held_bp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn_bp held_bp rdb dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp_bp held_bp rdbb dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit A-, tracks onn, read onto dn
* four fingers, as drawn in the grid
xvar_an1 bsta held_an bsta vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_an2 bsta held_an bsta vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_an3 bsta held_an bsta vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_an4 bsta held_an bsta vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcgp_an1 held_an vss sky130_fd_pr__cap_mim_m3_1 w=8 l=17.5
xcgp_an2 held_an vss sky130_fd_pr__cap_mim_m3_1 w=8 l=17.5
xshift_an1 held_an bstb sky130_fd_pr__cap_mim_m3_1 w=7.5 l=2.3
xshift_an2 held_an bstb sky130_fd_pr__cap_mim_m3_1 w=7.5 l=2.3
xtrkn_an onn trka held_an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkp_an onn trkab held_an vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn_an held_an rda dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp_an held_an rdab dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit B-, tracks onp, read onto dn
* four fingers, as drawn in the grid
xvar_bn1 bstb held_bn bstb vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_bn2 bstb held_bn bstb vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_bn3 bstb held_bn bstb vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvar_bn4 bstb held_bn bstb vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcgp_bn1 held_bn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=17.5
xcgp_bn2 held_bn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=17.5
xshift_bn1 held_bn bsta sky130_fd_pr__cap_mim_m3_1 w=7.5 l=2.3
xshift_bn2 held_bn bsta sky130_fd_pr__cap_mim_m3_1 w=7.5 l=2.3
xtrkn_bn onp trkb held_bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkp_bn onp trkbb held_bn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn_bn held_bn rdb dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp_bn held_bn rdbb dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends demod
