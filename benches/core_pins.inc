* digital side of the macro benches: a bench core in d_cosim drives these bridges, and every
* output reaches its macro pin through a kit buffer, as from the core's registers
* d_cosim has one delay for all its outputs and dac_bridge none, so each output passes a d_buffer
* that carries its register's clock to Q for each edge, less half the bridge's edge

.include benches/register_delays.inc

* The icarus shim sees a clock edge one time unit (100 ps) late, and with a short delay d_cosim
* then placed about a third of the outputs up to 0.1 ns late. With a delay of 0.5 ns (core_delay)
* and the clocked core's clock as much early (+clock_lead=0.5 in sim_args), every output was on
* time.
.param edge=100p core_delay=0.5n

.model input_bridge adc_bridge in_low={0.45*vdd} in_high={0.45*vdd} rise_delay=1p fall_delay=1p
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={edge} t_fall={edge}
.model reset_register d_buffer rise_delay={dfrtp_rise - edge / 2} fall_delay={dfrtp_fall - edge / 2}
+ input_load=1f
.model plain_register d_buffer rise_delay={dfxtp_rise - edge / 2} fall_delay={dfxtp_fall - edge / 2}
+ input_load=1f

.subckt nor8t_core_pins pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d sense_window_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d
+ pdis rd_en wr_en wd_en wa_en sae sense_window addr3 addr2
+ addr1 addr0 din15 din14 din13 din12 din11 din10
+ din9 din8 din7 din6 din5 din4 din3 din2
+ din1 din0 ben1 ben0 vdd vss

* register delays
adelay_pdis pdis_d pdis_q plain_register
adelay_rd_en rd_en_d rd_en_q reset_register
adelay_wr_en wr_en_d wr_en_q reset_register
adelay_wd_en wd_en_d wd_en_q plain_register
adelay_wa_en wa_en_d wa_en_q plain_register
adelay_sae sae_d sae_q reset_register
adelay_sense_window sense_window_d sense_window_q reset_register
adelay_cyc cyc_d cyc_q reset_register
adelay_addr3 addr3_d addr3_q reset_register
adelay_addr2 addr2_d addr2_q reset_register
adelay_addr1 addr1_d addr1_q reset_register
adelay_addr0 addr0_d addr0_q reset_register
adelay_din15 din15_d din15_q reset_register
adelay_din14 din14_d din14_q reset_register
adelay_din13 din13_d din13_q reset_register
adelay_din12 din12_d din12_q reset_register
adelay_din11 din11_d din11_q reset_register
adelay_din10 din10_d din10_q reset_register
adelay_din9 din9_d din9_q reset_register
adelay_din8 din8_d din8_q reset_register
adelay_din7 din7_d din7_q reset_register
adelay_din6 din6_d din6_q reset_register
adelay_din5 din5_d din5_q reset_register
adelay_din4 din4_d din4_q reset_register
adelay_din3 din3_d din3_q reset_register
adelay_din2 din2_d din2_q reset_register
adelay_din1 din1_d din1_q reset_register
adelay_din0 din0_d din0_q reset_register
adelay_ben1 ben1_d ben1_q reset_register
adelay_ben0 ben0_d ben0_q reset_register

* bridges and pin buffers
aoutputs [pdis_q rd_en_q wr_en_q wd_en_q wa_en_q sae_q sense_window_q cyc_q addr3_q
+ addr2_q addr1_q addr0_q din15_q din14_q din13_q din12_q din11_q
+ din10_q din9_q din8_q din7_q din6_q din5_q din4_q din3_q
+ din2_q din1_q din0_q ben1_q ben0_q]
+ [pdis_a rd_en_a wr_en_a wd_en_a wa_en_a sae_a sense_window_a cyc_a addr3_a
+ addr2_a addr1_a addr0_a din15_a din14_a din13_a din12_a din11_a
+ din10_a din9_a din8_a din7_a din6_a din5_a din4_a din3_a
+ din2_a din1_a din0_a ben1_a ben0_a] output_bridge
xpin_pdis pdis_a vss vss vdd vdd pdis sky130_fd_sc_hd__buf_2
xpin_rd_en rd_en_a vss vss vdd vdd rd_en sky130_fd_sc_hd__buf_2
xpin_wr_en wr_en_a vss vss vdd vdd wr_en sky130_fd_sc_hd__buf_2
xpin_wd_en wd_en_a vss vss vdd vdd wd_en sky130_fd_sc_hd__buf_2
xpin_wa_en wa_en_a vss vss vdd vdd wa_en sky130_fd_sc_hd__buf_2
xpin_sae sae_a vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
xpin_sense_window sense_window_a vss vss vdd vdd sense_window sky130_fd_sc_hd__buf_2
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
