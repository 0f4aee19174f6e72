nor8t reset in a write: a lane-0 write beside a lane 1 of all ones, cut by reset at 9 ns
* the sequencer and a bench core run in icarus through d_cosim, as in the pattern bench; the core
* launches one write of word 0 with ben = 01 and din = 00ff, then asserts reset 9 ns after that
* cycle starts (30 ns), in phase b with wwl open, and releases it at 47 ns

.include spice/nor8t_column.spice
.include spice/nor8t_macro.spice

.include benches/core_pins.inc

vdd vdd 0 {vdd}

adout [0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] input_bridge
acore [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d sense_window_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d] core
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/reset_clocked.vvp" "+clock_lead=0.5"]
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
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 nor8t_macro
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

* lane 1 all ones, lane 0 all zeros
.include spice/ic_active.spice

* uic: the transient starts from the .ic lines without an operating point, whose per-iteration
* handling of every .ic node cost about a minute a run. Nodes without an .ic start at 0 V and
* settle within the first nanoseconds, well before the first clock edge.
.tran 0.5n 75n uic

.control
save xmacro.xcol8.q0 xmacro.xcol8.q1 xmacro.xcol8.q2 xmacro.xcol8.q3 xmacro.xcol8.q4 xmacro.xcol8.q5
save xmacro.xcol8.q6 xmacro.xcol8.q7 xmacro.xcol8.q8 xmacro.xcol8.q9 xmacro.xcol8.q10
save xmacro.xcol8.q11 xmacro.xcol8.q12 xmacro.xcol8.q13 xmacro.xcol8.q14 xmacro.xcol8.q15
save xmacro.xcol9.q0 xmacro.xcol9.q1 xmacro.xcol9.q2 xmacro.xcol9.q3 xmacro.xcol9.q4 xmacro.xcol9.q5
save xmacro.xcol9.q6 xmacro.xcol9.q7 xmacro.xcol9.q8 xmacro.xcol9.q9 xmacro.xcol9.q10
save xmacro.xcol9.q11 xmacro.xcol9.q12 xmacro.xcol9.q13 xmacro.xcol9.q14 xmacro.xcol9.q15
save xmacro.xcol10.q0 xmacro.xcol10.q1 xmacro.xcol10.q2 xmacro.xcol10.q3 xmacro.xcol10.q4
save xmacro.xcol10.q5 xmacro.xcol10.q6 xmacro.xcol10.q7 xmacro.xcol10.q8 xmacro.xcol10.q9
save xmacro.xcol10.q10 xmacro.xcol10.q11 xmacro.xcol10.q12 xmacro.xcol10.q13 xmacro.xcol10.q14
save xmacro.xcol10.q15 xmacro.xcol11.q0 xmacro.xcol11.q1 xmacro.xcol11.q2 xmacro.xcol11.q3
save xmacro.xcol11.q4 xmacro.xcol11.q5 xmacro.xcol11.q6 xmacro.xcol11.q7 xmacro.xcol11.q8
save xmacro.xcol11.q9 xmacro.xcol11.q10 xmacro.xcol11.q11 xmacro.xcol11.q12 xmacro.xcol11.q13
save xmacro.xcol11.q14 xmacro.xcol11.q15 xmacro.xcol12.q0 xmacro.xcol12.q1 xmacro.xcol12.q2
save xmacro.xcol12.q3 xmacro.xcol12.q4 xmacro.xcol12.q5 xmacro.xcol12.q6 xmacro.xcol12.q7
save xmacro.xcol12.q8 xmacro.xcol12.q9 xmacro.xcol12.q10 xmacro.xcol12.q11 xmacro.xcol12.q12
save xmacro.xcol12.q13 xmacro.xcol12.q14 xmacro.xcol12.q15 xmacro.xcol13.q0 xmacro.xcol13.q1
save xmacro.xcol13.q2 xmacro.xcol13.q3 xmacro.xcol13.q4 xmacro.xcol13.q5 xmacro.xcol13.q6
save xmacro.xcol13.q7 xmacro.xcol13.q8 xmacro.xcol13.q9 xmacro.xcol13.q10 xmacro.xcol13.q11
save xmacro.xcol13.q12 xmacro.xcol13.q13 xmacro.xcol13.q14 xmacro.xcol13.q15 xmacro.xcol14.q0
save xmacro.xcol14.q1 xmacro.xcol14.q2 xmacro.xcol14.q3 xmacro.xcol14.q4 xmacro.xcol14.q5
save xmacro.xcol14.q6 xmacro.xcol14.q7 xmacro.xcol14.q8 xmacro.xcol14.q9 xmacro.xcol14.q10
save xmacro.xcol14.q11 xmacro.xcol14.q12 xmacro.xcol14.q13 xmacro.xcol14.q14 xmacro.xcol14.q15
save xmacro.xcol15.q0 xmacro.xcol15.q1 xmacro.xcol15.q2 xmacro.xcol15.q3 xmacro.xcol15.q4
save xmacro.xcol15.q5 xmacro.xcol15.q6 xmacro.xcol15.q7 xmacro.xcol15.q8 xmacro.xcol15.q9
save xmacro.xcol15.q10 xmacro.xcol15.q11 xmacro.xcol15.q12 xmacro.xcol15.q13 xmacro.xcol15.q14
save xmacro.xcol15.q15
save xmacro.xcol0.q0 xmacro.xcol1.q0 xmacro.xcol2.q0 xmacro.xcol3.q0 xmacro.xcol4.q0 xmacro.xcol5.q0
save xmacro.xcol6.q0 xmacro.xcol7.q0 vdd xmacro.wwl0 xmacro.xcol8.wbl
run
let half = v(vdd)[0] / 2
let lane1_flips = 0
let lane0_written = 0
foreach column 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q_end find v(xmacro.xcol{$column}.q{$row}) at=74n
    if q_end lt half
      let lane1_flips = lane1_flips + 1
    end
  end
end
foreach column 0 1 2 3 4 5 6 7
  meas tran q_end find v(xmacro.xcol{$column}.q0) at=74n
  if q_end gt half
    let lane0_written = lane0_written + 1
  end
end
let lane1_low = v(vdd)[0]
foreach column 8 9 10 11 12 13 14 15
  meas tran q_min min v(xmacro.xcol{$column}.q0) from=30n to=74n
  if q_min lt lane1_low
    let lane1_low = q_min
  end
end
let lane1_dip_mv = 1000 * (v(vdd)[0] - lane1_low)
meas tran wwl_close when v(xmacro.wwl0)=$&half fall=1
meas tran wbl_fall when v(xmacro.xcol8.wbl)=$&half fall=1
let wbl_after_wwl_ns = 1e9 * (wbl_fall - wwl_close)
print lane1_flips lane0_written lane1_dip_mv wbl_after_wwl_ns
.endc
.end
