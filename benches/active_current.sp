nor8t active supply current, reads alternating with writes at 50 MHz
* one macro of all ones on its own supply, driven by an active core that writes all ones and reads
* them back, with lane 0 written beside lane 1, then both lanes, then no lane; each case is averaged
* over 12 cycles, from 70, 310 and 550 ns, and the figure is the highest of the three

.include spice/nor8t_column.spice
.include spice/nor8t_macro.spice
.include benches/core_pins.inc
.include benches/sense_steps.inc

vdd vdd 0 {vdd}
vmacro vdd_macro 0 {vdd}

adout [0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] input_bridge
acore [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d sense_window_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d] core
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/active_clocked.vvp" "+clock_lead=0.5"]
+ delay={core_delay}
xpins pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d sense_window_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d
+ pdis rd_en wr_en wd_en wa_en sae sense_window addr3 addr2
+ addr1 addr0 din15 din14 din13 din12 din11 din10
+ din9 din8 din7 din6 din5 din4 din3 din2
+ din1 din0 ben1 ben0 vdd 0 nor8t_core_pins

vref vref_source 0 0.4
rvref vref_source vref 1k
rself_timed vdd self_timed 200

xmacro addr0 addr1 addr2 addr3 din0 din1 din2 din3
+ din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 ben0 ben1
+ pdis rd_en wr_en wd_en wa_en sae sense_window self_timed vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_macro 0 nor8t_macro
xload0 dout0 0 0 vdd vdd dout_load0 sky130_fd_sc_hd__inv_1
xload1 dout1 0 0 vdd vdd dout_load1 sky130_fd_sc_hd__inv_1
xload2 dout2 0 0 vdd vdd dout_load2 sky130_fd_sc_hd__inv_1
xload3 dout3 0 0 vdd vdd dout_load3 sky130_fd_sc_hd__inv_1
xload4 dout4 0 0 vdd vdd dout_load4 sky130_fd_sc_hd__inv_1
xload5 dout5 0 0 vdd vdd dout_load5 sky130_fd_sc_hd__inv_1
xload6 dout6 0 0 vdd vdd dout_load6 sky130_fd_sc_hd__inv_1
xload7 dout7 0 0 vdd vdd dout_load7 sky130_fd_sc_hd__inv_1
xload8 dout8 0 0 vdd vdd dout_load8 sky130_fd_sc_hd__inv_1
xload9 dout9 0 0 vdd vdd dout_load9 sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 vdd vdd dout_load10 sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 vdd vdd dout_load11 sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 vdd vdd dout_load12 sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 vdd vdd dout_load13 sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 vdd vdd dout_load14 sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 vdd vdd dout_load15 sky130_fd_sc_hd__inv_1


.include spice/ic_active.spice

.option reltol=3e-3 xtrtol=7
* uic: the transient starts from the .ic lines without an operating point, whose per-iteration
* handling of every .ic node cost about a minute a run. Nodes without an .ic start at 0 V and
* settle within the first nanoseconds, well before the first clock edge.
.tran 0.5n 795n uic

.control
save vdd i(vmacro) dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12
+ dout13 dout14 dout15
run
rusage time

* every read returns ones, so a dout bit that falls below half supply after the first read is wrong
let half = v(vdd)[0] / 2
let dout_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran lowest min v(dout$bit) from=70n to=790n
  if lowest lt half
    let dout_errors = dout_errors + 1
  end
end
meas tran charge_lane0 integ i(vmacro) from=70n to=310n
meas tran charge_full integ i(vmacro) from=310n to=550n
meas tran charge_none integ i(vmacro) from=550n to=790n
let idd_lane_ua = -1e6 * charge_lane0 / 240n
let idd_full_ua = -1e6 * charge_full / 240n
let idd_nolane_ua = -1e6 * charge_none / 240n
let idd_ua = max(idd_lane_ua, max(idd_full_ua, idd_nolane_ua))
print idd_ua idd_lane_ua idd_full_ua idd_nolane_ua dout_errors
.endc
.end
