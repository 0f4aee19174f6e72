* digital side of the macro benches: a bench core in d_cosim drives these bridges, and every
* output reaches its macro pin through a kit buffer, as from the core's registers
* tco is the kit's dfrtp_1 CLK to Q at tt (0.33 ns rising, 0.36 ns falling for a 0.1 ns clock slew
* and 1.7 fF, sky130_fd_sc_hd__tt_025C_1v80.lib); the bridge adds half its edge

.param tco=0.35n edge=100p

.model input_bridge adc_bridge in_low={0.45*vdd} in_high={0.45*vdd} rise_delay=1p fall_delay=1p
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={edge} t_fall={edge}

.subckt nor8t_core_pins pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d
+ pdis rd_en wr_en wd_en wa_en sae addr3 addr2
+ addr1 addr0 din15 din14 din13 din12 din11 din10
+ din9 din8 din7 din6 din5 din4 din3 din2
+ din1 din0 ben1 ben0 vdd vss
aoutputs [pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d]
+ [pdis_a rd_en_a wr_en_a wd_en_a wa_en_a sae_a cyc_a addr3_a
+ addr2_a addr1_a addr0_a din15_a din14_a din13_a din12_a din11_a
+ din10_a din9_a din8_a din7_a din6_a din5_a din4_a din3_a
+ din2_a din1_a din0_a ben1_a ben0_a] output_bridge
xpin_pdis pdis_a vss vss vdd vdd pdis sky130_fd_sc_hd__buf_2
xpin_rd_en rd_en_a vss vss vdd vdd rd_en sky130_fd_sc_hd__buf_2
xpin_wr_en wr_en_a vss vss vdd vdd wr_en sky130_fd_sc_hd__buf_2
xpin_wd_en wd_en_a vss vss vdd vdd wd_en sky130_fd_sc_hd__buf_2
xpin_wa_en wa_en_a vss vss vdd vdd wa_en sky130_fd_sc_hd__buf_2
xpin_sae sae_a vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
xpin_addr3 addr3_a vss vss vdd vdd addr3 sky130_fd_sc_hd__buf_2
xpin_addr2 addr2_a vss vss vdd vdd addr2 sky130_fd_sc_hd__buf_2
xpin_addr1 addr1_a vss vss vdd vdd addr1 sky130_fd_sc_hd__buf_2
xpin_addr0 addr0_a vss vss vdd vdd addr0 sky130_fd_sc_hd__buf_2
xpin_din15 din15_a vss vss vdd vdd din15 sky130_fd_sc_hd__buf_2
xpin_din14 din14_a vss vss vdd vdd din14 sky130_fd_sc_hd__buf_2
xpin_din13 din13_a vss vss vdd vdd din13 sky130_fd_sc_hd__buf_2
xpin_din12 din12_a vss vss vdd vdd din12 sky130_fd_sc_hd__buf_2
xpin_din11 din11_a vss vss vdd vdd din11 sky130_fd_sc_hd__buf_2
xpin_din10 din10_a vss vss vdd vdd din10 sky130_fd_sc_hd__buf_2
xpin_din9 din9_a vss vss vdd vdd din9 sky130_fd_sc_hd__buf_2
xpin_din8 din8_a vss vss vdd vdd din8 sky130_fd_sc_hd__buf_2
xpin_din7 din7_a vss vss vdd vdd din7 sky130_fd_sc_hd__buf_2
xpin_din6 din6_a vss vss vdd vdd din6 sky130_fd_sc_hd__buf_2
xpin_din5 din5_a vss vss vdd vdd din5 sky130_fd_sc_hd__buf_2
xpin_din4 din4_a vss vss vdd vdd din4 sky130_fd_sc_hd__buf_2
xpin_din3 din3_a vss vss vdd vdd din3 sky130_fd_sc_hd__buf_2
xpin_din2 din2_a vss vss vdd vdd din2 sky130_fd_sc_hd__buf_2
xpin_din1 din1_a vss vss vdd vdd din1 sky130_fd_sc_hd__buf_2
xpin_din0 din0_a vss vss vdd vdd din0 sky130_fd_sc_hd__buf_2
xpin_ben1 ben1_a vss vss vdd vdd ben1 sky130_fd_sc_hd__buf_2
xpin_ben0 ben0_a vss vss vdd vdd ben0 sky130_fd_sc_hd__buf_2
.ends nor8t_core_pins
