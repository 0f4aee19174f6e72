nor8t active supply current, reads alternating with byte-lane writes at 50 MHz
* three macros on their own supplies, driven by three active cores in one d_cosim instance:
* lane 0 writes beside a lane 1 of all ones (the figure), full-word writes, and writes with no
* lane enabled
* the current is averaged over 12 cycles from 70 ns, after the first read and write

.include spice/nor8t_column.spice
.include spice/nor8t_macro.spice
.include benches/core_pins.inc

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k

adout [0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] input_bridge
acore [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [lane0_pdis_d lane0_rd_en_d lane0_wr_en_d lane0_wd_en_d lane0_wa_en_d lane0_sae_d lane0_cyc_d lane0_addr3_d
+ lane0_addr2_d lane0_addr1_d lane0_addr0_d lane0_din15_d lane0_din14_d lane0_din13_d lane0_din12_d lane0_din11_d
+ lane0_din10_d lane0_din9_d lane0_din8_d lane0_din7_d lane0_din6_d lane0_din5_d lane0_din4_d lane0_din3_d
+ lane0_din2_d lane0_din1_d lane0_din0_d lane0_ben1_d lane0_ben0_d full_pdis_d full_rd_en_d full_wr_en_d
+ full_wd_en_d full_wa_en_d full_sae_d full_cyc_d full_addr3_d full_addr2_d full_addr1_d full_addr0_d
+ full_din15_d full_din14_d full_din13_d full_din12_d full_din11_d full_din10_d full_din9_d full_din8_d
+ full_din7_d full_din6_d full_din5_d full_din4_d full_din3_d full_din2_d full_din1_d full_din0_d
+ full_ben1_d full_ben0_d none_pdis_d none_rd_en_d none_wr_en_d none_wd_en_d none_wa_en_d none_sae_d
+ none_cyc_d none_addr3_d none_addr2_d none_addr1_d none_addr0_d none_din15_d none_din14_d none_din13_d
+ none_din12_d none_din11_d none_din10_d none_din9_d none_din8_d none_din7_d none_din6_d none_din5_d
+ none_din4_d none_din3_d none_din2_d none_din1_d none_din0_d none_ben1_d none_ben0_d] core
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/active_bench.vvp"]
+ delay={tco - edge / 2}

xlane0_pins lane0_pdis_d lane0_rd_en_d lane0_wr_en_d lane0_wd_en_d lane0_wa_en_d lane0_sae_d lane0_cyc_d lane0_addr3_d
+ lane0_addr2_d lane0_addr1_d lane0_addr0_d lane0_din15_d lane0_din14_d lane0_din13_d lane0_din12_d lane0_din11_d
+ lane0_din10_d lane0_din9_d lane0_din8_d lane0_din7_d lane0_din6_d lane0_din5_d lane0_din4_d lane0_din3_d
+ lane0_din2_d lane0_din1_d lane0_din0_d lane0_ben1_d lane0_ben0_d
+ lane0_pdis lane0_rd_en lane0_wr_en lane0_wd_en lane0_wa_en lane0_sae lane0_addr3 lane0_addr2
+ lane0_addr1 lane0_addr0 lane0_din15 lane0_din14 lane0_din13 lane0_din12 lane0_din11 lane0_din10
+ lane0_din9 lane0_din8 lane0_din7 lane0_din6 lane0_din5 lane0_din4 lane0_din3 lane0_din2
+ lane0_din1 lane0_din0 lane0_ben1 lane0_ben0 vdd 0 nor8t_core_pins
vlane0 vdd_lane0 0 {vdd}
xlane0 lane0_addr0 lane0_addr1 lane0_addr2 lane0_addr3 lane0_din0 lane0_din1 lane0_din2 lane0_din3
+ lane0_din4 lane0_din5 lane0_din6 lane0_din7 lane0_din8 lane0_din9 lane0_din10 lane0_din11
+ lane0_din12 lane0_din13 lane0_din14 lane0_din15 lane0_ben0 lane0_ben1
+ lane0_pdis lane0_rd_en lane0_wr_en lane0_wd_en lane0_wa_en lane0_sae vref
+ lane0_dout0 lane0_dout1 lane0_dout2 lane0_dout3 lane0_dout4 lane0_dout5 lane0_dout6 lane0_dout7
+ lane0_dout8 lane0_dout9 lane0_dout10 lane0_dout11 lane0_dout12 lane0_dout13 lane0_dout14 lane0_dout15 vdd_lane0 0 nor8t_macro
xlane0_load0 lane0_dout0 0 0 vdd vdd lane0_dout_load0 sky130_fd_sc_hd__inv_1
xlane0_load1 lane0_dout1 0 0 vdd vdd lane0_dout_load1 sky130_fd_sc_hd__inv_1
xlane0_load2 lane0_dout2 0 0 vdd vdd lane0_dout_load2 sky130_fd_sc_hd__inv_1
xlane0_load3 lane0_dout3 0 0 vdd vdd lane0_dout_load3 sky130_fd_sc_hd__inv_1
xlane0_load4 lane0_dout4 0 0 vdd vdd lane0_dout_load4 sky130_fd_sc_hd__inv_1
xlane0_load5 lane0_dout5 0 0 vdd vdd lane0_dout_load5 sky130_fd_sc_hd__inv_1
xlane0_load6 lane0_dout6 0 0 vdd vdd lane0_dout_load6 sky130_fd_sc_hd__inv_1
xlane0_load7 lane0_dout7 0 0 vdd vdd lane0_dout_load7 sky130_fd_sc_hd__inv_1
xlane0_load8 lane0_dout8 0 0 vdd vdd lane0_dout_load8 sky130_fd_sc_hd__inv_1
xlane0_load9 lane0_dout9 0 0 vdd vdd lane0_dout_load9 sky130_fd_sc_hd__inv_1
xlane0_load10 lane0_dout10 0 0 vdd vdd lane0_dout_load10 sky130_fd_sc_hd__inv_1
xlane0_load11 lane0_dout11 0 0 vdd vdd lane0_dout_load11 sky130_fd_sc_hd__inv_1
xlane0_load12 lane0_dout12 0 0 vdd vdd lane0_dout_load12 sky130_fd_sc_hd__inv_1
xlane0_load13 lane0_dout13 0 0 vdd vdd lane0_dout_load13 sky130_fd_sc_hd__inv_1
xlane0_load14 lane0_dout14 0 0 vdd vdd lane0_dout_load14 sky130_fd_sc_hd__inv_1
xlane0_load15 lane0_dout15 0 0 vdd vdd lane0_dout_load15 sky130_fd_sc_hd__inv_1

xfull_pins full_pdis_d full_rd_en_d full_wr_en_d full_wd_en_d full_wa_en_d full_sae_d full_cyc_d full_addr3_d
+ full_addr2_d full_addr1_d full_addr0_d full_din15_d full_din14_d full_din13_d full_din12_d full_din11_d
+ full_din10_d full_din9_d full_din8_d full_din7_d full_din6_d full_din5_d full_din4_d full_din3_d
+ full_din2_d full_din1_d full_din0_d full_ben1_d full_ben0_d
+ full_pdis full_rd_en full_wr_en full_wd_en full_wa_en full_sae full_addr3 full_addr2
+ full_addr1 full_addr0 full_din15 full_din14 full_din13 full_din12 full_din11 full_din10
+ full_din9 full_din8 full_din7 full_din6 full_din5 full_din4 full_din3 full_din2
+ full_din1 full_din0 full_ben1 full_ben0 vdd 0 nor8t_core_pins
vfull vdd_full 0 {vdd}
xfull full_addr0 full_addr1 full_addr2 full_addr3 full_din0 full_din1 full_din2 full_din3
+ full_din4 full_din5 full_din6 full_din7 full_din8 full_din9 full_din10 full_din11
+ full_din12 full_din13 full_din14 full_din15 full_ben0 full_ben1
+ full_pdis full_rd_en full_wr_en full_wd_en full_wa_en full_sae vref
+ full_dout0 full_dout1 full_dout2 full_dout3 full_dout4 full_dout5 full_dout6 full_dout7
+ full_dout8 full_dout9 full_dout10 full_dout11 full_dout12 full_dout13 full_dout14 full_dout15 vdd_full 0 nor8t_macro
xfull_load0 full_dout0 0 0 vdd vdd full_dout_load0 sky130_fd_sc_hd__inv_1
xfull_load1 full_dout1 0 0 vdd vdd full_dout_load1 sky130_fd_sc_hd__inv_1
xfull_load2 full_dout2 0 0 vdd vdd full_dout_load2 sky130_fd_sc_hd__inv_1
xfull_load3 full_dout3 0 0 vdd vdd full_dout_load3 sky130_fd_sc_hd__inv_1
xfull_load4 full_dout4 0 0 vdd vdd full_dout_load4 sky130_fd_sc_hd__inv_1
xfull_load5 full_dout5 0 0 vdd vdd full_dout_load5 sky130_fd_sc_hd__inv_1
xfull_load6 full_dout6 0 0 vdd vdd full_dout_load6 sky130_fd_sc_hd__inv_1
xfull_load7 full_dout7 0 0 vdd vdd full_dout_load7 sky130_fd_sc_hd__inv_1
xfull_load8 full_dout8 0 0 vdd vdd full_dout_load8 sky130_fd_sc_hd__inv_1
xfull_load9 full_dout9 0 0 vdd vdd full_dout_load9 sky130_fd_sc_hd__inv_1
xfull_load10 full_dout10 0 0 vdd vdd full_dout_load10 sky130_fd_sc_hd__inv_1
xfull_load11 full_dout11 0 0 vdd vdd full_dout_load11 sky130_fd_sc_hd__inv_1
xfull_load12 full_dout12 0 0 vdd vdd full_dout_load12 sky130_fd_sc_hd__inv_1
xfull_load13 full_dout13 0 0 vdd vdd full_dout_load13 sky130_fd_sc_hd__inv_1
xfull_load14 full_dout14 0 0 vdd vdd full_dout_load14 sky130_fd_sc_hd__inv_1
xfull_load15 full_dout15 0 0 vdd vdd full_dout_load15 sky130_fd_sc_hd__inv_1

xnone_pins none_pdis_d none_rd_en_d none_wr_en_d none_wd_en_d none_wa_en_d none_sae_d none_cyc_d none_addr3_d
+ none_addr2_d none_addr1_d none_addr0_d none_din15_d none_din14_d none_din13_d none_din12_d none_din11_d
+ none_din10_d none_din9_d none_din8_d none_din7_d none_din6_d none_din5_d none_din4_d none_din3_d
+ none_din2_d none_din1_d none_din0_d none_ben1_d none_ben0_d
+ none_pdis none_rd_en none_wr_en none_wd_en none_wa_en none_sae none_addr3 none_addr2
+ none_addr1 none_addr0 none_din15 none_din14 none_din13 none_din12 none_din11 none_din10
+ none_din9 none_din8 none_din7 none_din6 none_din5 none_din4 none_din3 none_din2
+ none_din1 none_din0 none_ben1 none_ben0 vdd 0 nor8t_core_pins
vnone vdd_none 0 {vdd}
xnone none_addr0 none_addr1 none_addr2 none_addr3 none_din0 none_din1 none_din2 none_din3
+ none_din4 none_din5 none_din6 none_din7 none_din8 none_din9 none_din10 none_din11
+ none_din12 none_din13 none_din14 none_din15 none_ben0 none_ben1
+ none_pdis none_rd_en none_wr_en none_wd_en none_wa_en none_sae vref
+ none_dout0 none_dout1 none_dout2 none_dout3 none_dout4 none_dout5 none_dout6 none_dout7
+ none_dout8 none_dout9 none_dout10 none_dout11 none_dout12 none_dout13 none_dout14 none_dout15 vdd_none 0 nor8t_macro
xnone_load0 none_dout0 0 0 vdd vdd none_dout_load0 sky130_fd_sc_hd__inv_1
xnone_load1 none_dout1 0 0 vdd vdd none_dout_load1 sky130_fd_sc_hd__inv_1
xnone_load2 none_dout2 0 0 vdd vdd none_dout_load2 sky130_fd_sc_hd__inv_1
xnone_load3 none_dout3 0 0 vdd vdd none_dout_load3 sky130_fd_sc_hd__inv_1
xnone_load4 none_dout4 0 0 vdd vdd none_dout_load4 sky130_fd_sc_hd__inv_1
xnone_load5 none_dout5 0 0 vdd vdd none_dout_load5 sky130_fd_sc_hd__inv_1
xnone_load6 none_dout6 0 0 vdd vdd none_dout_load6 sky130_fd_sc_hd__inv_1
xnone_load7 none_dout7 0 0 vdd vdd none_dout_load7 sky130_fd_sc_hd__inv_1
xnone_load8 none_dout8 0 0 vdd vdd none_dout_load8 sky130_fd_sc_hd__inv_1
xnone_load9 none_dout9 0 0 vdd vdd none_dout_load9 sky130_fd_sc_hd__inv_1
xnone_load10 none_dout10 0 0 vdd vdd none_dout_load10 sky130_fd_sc_hd__inv_1
xnone_load11 none_dout11 0 0 vdd vdd none_dout_load11 sky130_fd_sc_hd__inv_1
xnone_load12 none_dout12 0 0 vdd vdd none_dout_load12 sky130_fd_sc_hd__inv_1
xnone_load13 none_dout13 0 0 vdd vdd none_dout_load13 sky130_fd_sc_hd__inv_1
xnone_load14 none_dout14 0 0 vdd vdd none_dout_load14 sky130_fd_sc_hd__inv_1
xnone_load15 none_dout15 0 0 vdd vdd none_dout_load15 sky130_fd_sc_hd__inv_1

.include spice/ic_active.spice

.option reltol=3e-3 xtrtol=7
.tran 0.5n 315n

.control
save vdd i(vlane0) i(vfull) i(vnone)
run
meas tran charge_lane0 integ i(vlane0) from=70n to=310n
meas tran charge_full integ i(vfull) from=70n to=310n
meas tran charge_none integ i(vnone) from=70n to=310n
let idd_ua = -1e6 * charge_lane0 / 240n
let idd_full_ua = -1e6 * charge_full / 240n
let idd_nolane_ua = -1e6 * charge_none / 240n
print idd_ua idd_full_ua idd_nolane_ua
.endc
.end
