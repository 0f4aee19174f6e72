nor8t standby supply current with the clock stopped
* two macros on their own supplies, one holding all ones and one all zeros, share the phase
* controls of the synthesised sequencer on transistors, which has its own supply with its pin
* buffers; after reset and one idle cycle the clock stops low and the inputs rest at 0 V
* currents are averaged from 300 ns to 400 ns

.include spice/nor8t_column.spice
.include spice/nor8t_macro.spice
.include build/synth/nor8t_sequencer.spice

vdd vdd 0 {vdd}
vones vdd_ones 0 {vdd}
vzeros vdd_zeros 0 {vdd}
vseq vdd_seq 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k
rself_timed_ones vdd_ones self_timed_ones 200
rself_timed_zeros vdd_zeros self_timed_zeros 200

* clock edges at 10, 15, 20, 25 and 30 ns, then stopped low; reset released at 8 ns
vclk clk_source 0 pwl 0 0 9.9n 0 10.1n {vdd} 12.4n {vdd} 12.6n 0 14.9n 0 15.1n {vdd} 17.4n {vdd}
+ 17.6n 0 19.9n 0 20.1n {vdd} 22.4n {vdd} 22.6n 0 24.9n 0 25.1n {vdd} 27.4n {vdd} 27.6n 0
+ 29.9n 0 30.1n {vdd} 32.4n {vdd} 32.6n 0
vrst rst_source 0 pwl 0 0 8n 0 8.2n {vdd}
rclk clk_source clk 200
rrst rst_source rst_n 200
rce ce 0 200
rwe we 0 200

xsequencer clk rst_n ce we pdis_seq rd_en_seq wr_en_seq wd_en_seq wa_en_seq sae_seq sense_window_seq cyc
+ vdd_seq 0 nor8t_sequencer
xcyc_load cyc 0 0 vdd_seq vdd_seq cyc_load sky130_fd_sc_hd__inv_1
xpin_pdis pdis_seq 0 0 vdd_seq vdd_seq pdis sky130_fd_sc_hd__buf_2
xpin_rd_en rd_en_seq 0 0 vdd_seq vdd_seq rd_en sky130_fd_sc_hd__buf_2
xpin_wr_en wr_en_seq 0 0 vdd_seq vdd_seq wr_en sky130_fd_sc_hd__buf_2
xpin_wd_en wd_en_seq 0 0 vdd_seq vdd_seq wd_en sky130_fd_sc_hd__buf_2
xpin_wa_en wa_en_seq 0 0 vdd_seq vdd_seq wa_en sky130_fd_sc_hd__buf_2
xpin_sae sae_seq 0 0 vdd_seq vdd_seq sae sky130_fd_sc_hd__buf_2
xpin_sense_window sense_window_seq 0 0 vdd_seq vdd_seq sense_window sky130_fd_sc_hd__buf_2

* a stopped core holds address, data and lane enables low
raddr0 addr0 0 200
raddr1 addr1 0 200
raddr2 addr2 0 200
raddr3 addr3 0 200
rdin0 din0 0 200
rdin1 din1 0 200
rdin2 din2 0 200
rdin3 din3 0 200
rdin4 din4 0 200
rdin5 din5 0 200
rdin6 din6 0 200
rdin7 din7 0 200
rdin8 din8 0 200
rdin9 din9 0 200
rdin10 din10 0 200
rdin11 din11 0 200
rdin12 din12 0 200
rdin13 din13 0 200
rdin14 din14 0 200
rdin15 din15 0 200
rben0 ben0 0 200
rben1 ben1 0 200

xones addr0 addr1 addr2 addr3 din0 din1 din2 din3
+ din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 ben0 ben1
+ pdis rd_en wr_en wd_en wa_en sae sense_window self_timed_ones vref
+ ones_dout0 ones_dout1 ones_dout2 ones_dout3 ones_dout4 ones_dout5 ones_dout6 ones_dout7
+ ones_dout8 ones_dout9 ones_dout10 ones_dout11 ones_dout12 ones_dout13 ones_dout14 ones_dout15 vdd_ones 0 nor8t_macro
xones_load0 ones_dout0 0 0 vdd_ones vdd_ones ones_dout_load0 sky130_fd_sc_hd__inv_1
xones_load1 ones_dout1 0 0 vdd_ones vdd_ones ones_dout_load1 sky130_fd_sc_hd__inv_1
xones_load2 ones_dout2 0 0 vdd_ones vdd_ones ones_dout_load2 sky130_fd_sc_hd__inv_1
xones_load3 ones_dout3 0 0 vdd_ones vdd_ones ones_dout_load3 sky130_fd_sc_hd__inv_1
xones_load4 ones_dout4 0 0 vdd_ones vdd_ones ones_dout_load4 sky130_fd_sc_hd__inv_1
xones_load5 ones_dout5 0 0 vdd_ones vdd_ones ones_dout_load5 sky130_fd_sc_hd__inv_1
xones_load6 ones_dout6 0 0 vdd_ones vdd_ones ones_dout_load6 sky130_fd_sc_hd__inv_1
xones_load7 ones_dout7 0 0 vdd_ones vdd_ones ones_dout_load7 sky130_fd_sc_hd__inv_1
xones_load8 ones_dout8 0 0 vdd_ones vdd_ones ones_dout_load8 sky130_fd_sc_hd__inv_1
xones_load9 ones_dout9 0 0 vdd_ones vdd_ones ones_dout_load9 sky130_fd_sc_hd__inv_1
xones_load10 ones_dout10 0 0 vdd_ones vdd_ones ones_dout_load10 sky130_fd_sc_hd__inv_1
xones_load11 ones_dout11 0 0 vdd_ones vdd_ones ones_dout_load11 sky130_fd_sc_hd__inv_1
xones_load12 ones_dout12 0 0 vdd_ones vdd_ones ones_dout_load12 sky130_fd_sc_hd__inv_1
xones_load13 ones_dout13 0 0 vdd_ones vdd_ones ones_dout_load13 sky130_fd_sc_hd__inv_1
xones_load14 ones_dout14 0 0 vdd_ones vdd_ones ones_dout_load14 sky130_fd_sc_hd__inv_1
xones_load15 ones_dout15 0 0 vdd_ones vdd_ones ones_dout_load15 sky130_fd_sc_hd__inv_1

xzeros addr0 addr1 addr2 addr3 din0 din1 din2 din3
+ din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 ben0 ben1
+ pdis rd_en wr_en wd_en wa_en sae sense_window self_timed_zeros vref
+ zeros_dout0 zeros_dout1 zeros_dout2 zeros_dout3 zeros_dout4 zeros_dout5 zeros_dout6 zeros_dout7
+ zeros_dout8 zeros_dout9 zeros_dout10 zeros_dout11 zeros_dout12 zeros_dout13 zeros_dout14 zeros_dout15 vdd_zeros 0 nor8t_macro
xzeros_load0 zeros_dout0 0 0 vdd_zeros vdd_zeros zeros_dout_load0 sky130_fd_sc_hd__inv_1
xzeros_load1 zeros_dout1 0 0 vdd_zeros vdd_zeros zeros_dout_load1 sky130_fd_sc_hd__inv_1
xzeros_load2 zeros_dout2 0 0 vdd_zeros vdd_zeros zeros_dout_load2 sky130_fd_sc_hd__inv_1
xzeros_load3 zeros_dout3 0 0 vdd_zeros vdd_zeros zeros_dout_load3 sky130_fd_sc_hd__inv_1
xzeros_load4 zeros_dout4 0 0 vdd_zeros vdd_zeros zeros_dout_load4 sky130_fd_sc_hd__inv_1
xzeros_load5 zeros_dout5 0 0 vdd_zeros vdd_zeros zeros_dout_load5 sky130_fd_sc_hd__inv_1
xzeros_load6 zeros_dout6 0 0 vdd_zeros vdd_zeros zeros_dout_load6 sky130_fd_sc_hd__inv_1
xzeros_load7 zeros_dout7 0 0 vdd_zeros vdd_zeros zeros_dout_load7 sky130_fd_sc_hd__inv_1
xzeros_load8 zeros_dout8 0 0 vdd_zeros vdd_zeros zeros_dout_load8 sky130_fd_sc_hd__inv_1
xzeros_load9 zeros_dout9 0 0 vdd_zeros vdd_zeros zeros_dout_load9 sky130_fd_sc_hd__inv_1
xzeros_load10 zeros_dout10 0 0 vdd_zeros vdd_zeros zeros_dout_load10 sky130_fd_sc_hd__inv_1
xzeros_load11 zeros_dout11 0 0 vdd_zeros vdd_zeros zeros_dout_load11 sky130_fd_sc_hd__inv_1
xzeros_load12 zeros_dout12 0 0 vdd_zeros vdd_zeros zeros_dout_load12 sky130_fd_sc_hd__inv_1
xzeros_load13 zeros_dout13 0 0 vdd_zeros vdd_zeros zeros_dout_load13 sky130_fd_sc_hd__inv_1
xzeros_load14 zeros_dout14 0 0 vdd_zeros vdd_zeros zeros_dout_load14 sky130_fd_sc_hd__inv_1
xzeros_load15 zeros_dout15 0 0 vdd_zeros vdd_zeros zeros_dout_load15 sky130_fd_sc_hd__inv_1

.include spice/ic_standby_ones.spice
.include spice/ic_standby_zeros.spice

* Gear integration: under the trapezoidal rule the supply currents rang from step to step, by
* +-0.3 uA on a macro and +-1.3 uA on the sequencer around a leakage of tens of nA, and the
* sequencer's average came out negative
* uic: the transient starts from the .ic lines without an operating point, which took about a
* quarter of an hour of gmin stepping with two macros. Nodes without an .ic start at 0 V, and the
* reset and idle cycle settle them long before the current is taken.
.option method=gear
.tran 1n 400n uic

.control
save vdd i(vones) i(vzeros) i(vseq)
run
meas tran charge_ones integ i(vones) from=300n to=400n
meas tran charge_zeros integ i(vzeros) from=300n to=400n
meas tran charge_sequencer integ i(vseq) from=300n to=400n
let ones_ua = -1e6 * charge_ones / 100n
let zeros_ua = -1e6 * charge_zeros / 100n
let sequencer_ua = -1e6 * charge_sequencer / 100n
let macro_ua = ones_ua
if zeros_ua gt macro_ua
  let macro_ua = zeros_ua
end
let idd_ua = macro_ua + sequencer_ua
print idd_ua macro_ua ones_ua zeros_ua sequencer_ua
.endc
.end
