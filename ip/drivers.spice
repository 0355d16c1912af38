* Switch drivers

.subckt drivers clk rst_n range settle clk_i rst_n_i range_i settle_i
+ d_chop d_shut d_trka d_trkb d_bsta d_bstb d_rda d_rdb d_rst d_rng d_pull d_fast
+ ph1 ph1b ph2 ph2b trka trkab trkb trkbb bsta bstb rda rdab rdb rdbb rst rstb rng rngb pullb fastb
+ pull joinb sph1 sph1b sph2 sph2b sht shtb
+ vdd vss

* pin input buffers
xclk_in clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_1
xrst_in rst_n vss vss vdd vdd rst_n_i sky130_fd_sc_hd__buf_1
xrange_in range vss vss vdd vdd range_i sky130_fd_sc_hd__buf_1
xsettle_in settle vss vss vdd vdd settle_i sky130_fd_sc_hd__buf_1

* chopper non-overlap latch
xchop_inv d_chop vss vss vdd vdd chop_b sky130_fd_sc_hd__inv_1
xph1_nor chop_b ph2_late vss vss vdd vdd ph1_gap sky130_fd_sc_hd__nor2_1
xph2_nor d_chop ph1_late vss vss vdd vdd ph2_gap sky130_fd_sc_hd__nor2_1

* clkdlybuf4s50 rather than dlygate4sd3, whose hvt pfet fails the BSIM4 parameter check at ss.
* The inverters between them make every delay cell switch on its slower rising input.
xph1_inv1 ph1_gap vss vss vdd vdd ph1_d1 sky130_fd_sc_hd__inv_1
xph1_delay2 ph1_d1 vss vss vdd vdd ph1_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xph1_inv3 ph1_d2 vss vss vdd vdd ph1_d3 sky130_fd_sc_hd__inv_1
xph1_delay4 ph1_d3 vss vss vdd vdd ph1_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xph1_inv5 ph1_d4 vss vss vdd vdd ph1_d5 sky130_fd_sc_hd__inv_1
xph1_delay6 ph1_d5 vss vss vdd vdd ph1_d6 sky130_fd_sc_hd__clkdlybuf4s50_1
xph1_inv7 ph1_d6 vss vss vdd vdd ph1_late sky130_fd_sc_hd__inv_1

xph2_inv1 ph2_gap vss vss vdd vdd ph2_d1 sky130_fd_sc_hd__inv_1
xph2_delay2 ph2_d1 vss vss vdd vdd ph2_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xph2_inv3 ph2_d2 vss vss vdd vdd ph2_d3 sky130_fd_sc_hd__inv_1
xph2_delay4 ph2_d3 vss vss vdd vdd ph2_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xph2_inv5 ph2_d4 vss vss vdd vdd ph2_d5 sky130_fd_sc_hd__inv_1
xph2_delay6 ph2_d5 vss vss vdd vdd ph2_d6 sky130_fd_sc_hd__clkdlybuf4s50_1
xph2_inv7 ph2_d6 vss vss vdd vdd ph2_late sky130_fd_sc_hd__inv_1

* chopper phases, all four switches on while shut
xph1_nor_out ph1_gap d_shut vss vss vdd vdd ph1b sky130_fd_sc_hd__nor2_1
xph1_inv ph1b vss vss vdd vdd ph1 sky130_fd_sc_hd__inv_1
xph2_nor_out ph2_gap d_shut vss vss vdd vdd ph2b sky130_fd_sc_hd__nor2_1
xph2_inv ph2b vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_1

* transmission gate pairs, true side one inverter behind the complement
xtrka_inv d_trka vss vss vdd vdd trkab sky130_fd_sc_hd__inv_1
xtrka_out trkab vss vss vdd vdd trka sky130_fd_sc_hd__inv_1
xtrkb_inv d_trkb vss vss vdd vdd trkbb sky130_fd_sc_hd__inv_1
xtrkb_out trkbb vss vss vdd vdd trkb sky130_fd_sc_hd__inv_1
xrda_inv d_rda vss vss vdd vdd rdab sky130_fd_sc_hd__inv_1
xrda_out rdab vss vss vdd vdd rda sky130_fd_sc_hd__inv_1
xrdb_inv d_rdb vss vss vdd vdd rdbb sky130_fd_sc_hd__inv_1
xrdb_out rdbb vss vss vdd vdd rdb sky130_fd_sc_hd__inv_1
xrst_inv d_rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
xrst_out rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
xrng_inv d_rng vss vss vdd vdd rngb sky130_fd_sc_hd__inv_1
xrng_out rngb vss vss vdd vdd rng sky130_fd_sc_hd__inv_1
xpull_inv d_pull vss vss vdd vdd pullb sky130_fd_sc_hd__inv_1
xpull_out pullb vss vss vdd vdd pull sky130_fd_sc_hd__inv_1
xfast_inv d_fast vss vss vdd vdd fastb sky130_fd_sc_hd__inv_1

* servo input switches, joined in FAST and through the power-on clear
xjoin_nor d_fast d_pull vss vss vdd vdd joinb sky130_fd_sc_hd__nor2_1

* servo chopper, open while the input chopper is shut, so it never joins the servo outputs
xsph1_inv ph1_gap vss vss vdd vdd ph1_gapb sky130_fd_sc_hd__inv_1
xsph1_nor ph1_gapb d_shut vss vss vdd vdd sph1 sky130_fd_sc_hd__nor2_1
xsph1_out sph1 vss vss vdd vdd sph1b sky130_fd_sc_hd__inv_1
xsph2_inv ph2_gap vss vss vdd vdd ph2_gapb sky130_fd_sc_hd__inv_1
xsph2_nor ph2_gapb d_shut vss vss vdd vdd sph2 sky130_fd_sc_hd__nor2_1
xsph2_out sph2 vss vss vdd vdd sph2b sky130_fd_sc_hd__inv_1

* servo capacitors parked on vcm while shut
xsht_inv d_shut vss vss vdd vdd shtb sky130_fd_sc_hd__inv_1
xsht_out shtb vss vss vdd vdd sht sky130_fd_sc_hd__inv_1

* boost lines, about 3 pF each
* buf_2 rises in 6.4 ns (10 to 90%) at tt, where buf_1 takes 16 ns
xbsta_buf d_bsta vss vss vdd vdd bsta sky130_fd_sc_hd__buf_2
xbstb_buf d_bstb vss vss vdd vdd bstb sky130_fd_sc_hd__buf_2

.ends
