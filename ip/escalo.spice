* Escalo channel top level

.subckt escalo vdd vss inp inn outp outn ibias clk rst_n range settle

* pins, sequencer bits and switch drivers
xdrivers clk rst_n range settle clk_i rst_n_i range_i settle_i
+ d_chop d_shut d_trka d_trkb d_bsta d_bstb d_rda d_rdb d_rst d_rng d_pull d_fast
+ ph1 ph1b ph2 ph2b trka trkab trkb trkbb bsta bstb rda rdab rdb rdbb rst rstb rng rngb pullb fastb
+ pull joinb sph1 sph1b sph2 sph2b sht shtb vdd vss drivers

* sequencer in Icarus through d_cosim
* The parser lowercases the vvp path, so the model gives a bare name and each bench links
* build/rtl/seq_cosim.vvp into its run folder before the first analysis.
.model seq_logic d_cosim simulation="ivlng" sim_args=["seq_cosim.vvp"] delay=1n

* Equal thresholds keep the bridge from passing x, which the flops would count as a clock edge.
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n

* pins to logic
aseq_in [clk_i rst_n_i range_i settle_i] [seq_clk seq_rst_n seq_range seq_settle] seq_adc

* sequencer; d_cosim maps the first node of a list to the top bit of the vector
aseq [seq_settle seq_range seq_rst_n seq_clk]
+ [seq_fast seq_pull seq_rng seq_rst seq_rdb seq_rda seq_bstb seq_bsta seq_trkb seq_trka seq_shut seq_chop] seq_logic

* logic to drivers
aseq_out [seq_chop seq_shut seq_trka seq_trkb seq_bsta seq_bstb seq_rda seq_rdb seq_rst seq_rng seq_pull seq_fast]
+ [d_chop d_shut d_trka d_trkb d_bsta d_bstb d_rda d_rdb d_rst d_rng d_pull d_fast] seq_dac

* analog path
xfront inp inn snp snn onp onn ph1 ph1b ph2 ph2b rng rngb rstb pullb vcm vdd vss
+ vsp vsn sph1 sph1b sph2 sph2b sht shtb front
xota snp snn onp onn onp onn vcm vbn ibias vdd vss ota
xdemod onp onn dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd vss demod
xbufp dp outp vbn vdd vss buffer
xbufn dn outn vbn vdd vss buffer
xservo outp outn vsp vsn joinb fastb pull pullb trka trkab trkb trkbb vcm vbn ibias vdd vss servo

* wire loads between blocks
cw_onp onp vss 15f
cw_onn onn vss 15f
cw_dp dp vss 10f
cw_dn dn vss 10f
cw_vcm vcm vss 20f
cw_vbn vbn vss 20f
cw_vsp vsp vss 20f
cw_vsn vsn vss 20f
cw_outp outp vss 10f
cw_outn outn vss 10f

.ends escalo
