half-select and assist margins of the nor8t column
* row: columns one and zero are in the lane not written, row 0 holding a 1 and a 0 beside 15 of
* the other value; wwl opens on the data that the write driver reads back from rbl, din opposite
* vvss: column vvss writes 1 into row 0, its only 0 is row 9
* vvdd: column vvdd writes 0 into row 0, its only 1 is row 9
* pass: a write of 1 into row 0 with its qb held high shows the level that n3 passes against n1 in
* one phase, in a column of zeros and in a lone cell on its own rails
* every margin is taken against the right inverter's trip, from a dc sweep of a spare cell

.include spice/nor8t_column.spice

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k

* phases: a 0-5 ns (rwl_n, wd_en), b 5-10 ns (wwl, wa_en), c 10-15 ns (wd_en, wa_en held),
* d 15-20 ns (pdis); pdis is low from a to c
vwd wd_source 0 pwl 0 0 0.2n 0 0.35n {vdd} 15n {vdd} 15.15n 0
vwa wa_source 0 pwl 0 0 5n 0 5.15n {vdd} 15n {vdd} 15.15n 0
vwl wl_source 0 pwl 0 0 5.2n 0 5.35n {vdd} 10n {vdd} 10.15n 0
vrwl rwl_source 0 pwl 0 {vdd} 0.2n {vdd} 0.35n 0 5n 0 5.15n {vdd}
vpd pdis_source 0 pwl 0 {vdd} 0.2n {vdd} 0.35n 0 15n 0 15.15n {vdd}
vhigh high_source 0 {vdd}
rwd wd_source wd_en 200
rwa wa_source wa_en 200
rwl wl_source wwl 300
rrwl rwl_source rwl_n 300
rpd pdis_source pdis 200
rhigh high_source high 200
rlow 0 low 200
vsae sae 0 0

xone wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low low wd_en wa_en pdis sae vref dout_one vdd 0 nor8t_column
xload_one dout_one 0 0 vdd vdd load_one sky130_fd_sc_hd__inv_1
.ic v(xone.q0)={vdd} v(xone.qb0)=0 v(xone.q1)=0 v(xone.qb1)={vdd} v(xone.q2)=0 v(xone.qb2)={vdd} v(xone.q3)=0 v(xone.qb3)={vdd}
.ic v(xone.q4)=0 v(xone.qb4)={vdd} v(xone.q5)=0 v(xone.qb5)={vdd} v(xone.q6)=0 v(xone.qb6)={vdd} v(xone.q7)=0 v(xone.qb7)={vdd}
.ic v(xone.q8)=0 v(xone.qb8)={vdd} v(xone.q9)=0 v(xone.qb9)={vdd} v(xone.q10)=0 v(xone.qb10)={vdd} v(xone.q11)=0 v(xone.qb11)={vdd}
.ic v(xone.q12)=0 v(xone.qb12)={vdd} v(xone.q13)=0 v(xone.qb13)={vdd} v(xone.q14)=0 v(xone.qb14)={vdd} v(xone.q15)=0 v(xone.qb15)={vdd}
xzero wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ high low wd_en wa_en pdis sae vref dout_zero vdd 0 nor8t_column
xload_zero dout_zero 0 0 vdd vdd load_zero sky130_fd_sc_hd__inv_1
.ic v(xzero.q0)=0 v(xzero.qb0)={vdd} v(xzero.q1)={vdd} v(xzero.qb1)=0 v(xzero.q2)={vdd} v(xzero.qb2)=0 v(xzero.q3)={vdd} v(xzero.qb3)=0
.ic v(xzero.q4)={vdd} v(xzero.qb4)=0 v(xzero.q5)={vdd} v(xzero.qb5)=0 v(xzero.q6)={vdd} v(xzero.qb6)=0 v(xzero.q7)={vdd} v(xzero.qb7)=0
.ic v(xzero.q8)={vdd} v(xzero.qb8)=0 v(xzero.q9)={vdd} v(xzero.qb9)=0 v(xzero.q10)={vdd} v(xzero.qb10)=0 v(xzero.q11)={vdd} v(xzero.qb11)=0
.ic v(xzero.q12)={vdd} v(xzero.qb12)=0 v(xzero.q13)={vdd} v(xzero.qb13)=0 v(xzero.q14)={vdd} v(xzero.qb14)=0 v(xzero.q15)={vdd} v(xzero.qb15)=0
xvvss wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ high high wd_en wa_en pdis sae vref dout_vvss vdd 0 nor8t_column
xload_vvss dout_vvss 0 0 vdd vdd load_vvss sky130_fd_sc_hd__inv_1
.ic v(xvvss.q0)=0 v(xvvss.qb0)={vdd} v(xvvss.q1)={vdd} v(xvvss.qb1)=0 v(xvvss.q2)={vdd} v(xvvss.qb2)=0 v(xvvss.q3)={vdd} v(xvvss.qb3)=0
.ic v(xvvss.q4)={vdd} v(xvvss.qb4)=0 v(xvvss.q5)={vdd} v(xvvss.qb5)=0 v(xvvss.q6)={vdd} v(xvvss.qb6)=0 v(xvvss.q7)={vdd} v(xvvss.qb7)=0
.ic v(xvvss.q8)={vdd} v(xvvss.qb8)=0 v(xvvss.q9)=0 v(xvvss.qb9)={vdd} v(xvvss.q10)={vdd} v(xvvss.qb10)=0 v(xvvss.q11)={vdd} v(xvvss.qb11)=0
.ic v(xvvss.q12)={vdd} v(xvvss.qb12)=0 v(xvvss.q13)={vdd} v(xvvss.qb13)=0 v(xvvss.q14)={vdd} v(xvvss.qb14)=0 v(xvvss.q15)={vdd} v(xvvss.qb15)=0
xvvdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 high wd_en wa_en pdis sae vref dout_vvdd vdd 0 nor8t_column
xload_vvdd dout_vvdd 0 0 vdd vdd load_vvdd sky130_fd_sc_hd__inv_1
.ic v(xvvdd.q0)={vdd} v(xvvdd.qb0)=0 v(xvvdd.q1)=0 v(xvvdd.qb1)={vdd} v(xvvdd.q2)=0 v(xvvdd.qb2)={vdd} v(xvvdd.q3)=0 v(xvvdd.qb3)={vdd}
.ic v(xvvdd.q4)=0 v(xvvdd.qb4)={vdd} v(xvvdd.q5)=0 v(xvvdd.qb5)={vdd} v(xvvdd.q6)=0 v(xvvdd.qb6)={vdd} v(xvvdd.q7)=0 v(xvvdd.qb7)={vdd}
.ic v(xvvdd.q8)=0 v(xvvdd.qb8)={vdd} v(xvvdd.q9)={vdd} v(xvvdd.qb9)=0 v(xvvdd.q10)=0 v(xvvdd.qb10)={vdd} v(xvvdd.q11)=0 v(xvvdd.qb11)={vdd}
.ic v(xvvdd.q12)=0 v(xvvdd.qb12)={vdd} v(xvvdd.q13)=0 v(xvvdd.qb13)={vdd} v(xvvdd.q14)=0 v(xvvdd.qb14)={vdd} v(xvvdd.q15)=0 v(xvvdd.qb15)={vdd}

* passed level in a column of zeros: the column netlist cell by cell, with its wire loads, so that
* qb0 can be held
xpc_driver high high wd_en wa_en pc_rbl pc_wbl pc_vvdd pc_vvss vdd 0 nor8t_write_driver
xpc_predischarge pdis pc_rbl 0 nor8t_predischarge
xpc_sense sae pc_rbl vref pc_dout vdd 0 nor8t_sense_amp
xload_pc pc_dout 0 0 vdd vdd load_pc sky130_fd_sc_hd__inv_1
xpc0 wwl rwl_n pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q0 pc_qb0 nor8t_bitcell
xpc1 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q1 pc_qb1 nor8t_bitcell
xpc2 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q2 pc_qb2 nor8t_bitcell
xpc3 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q3 pc_qb3 nor8t_bitcell
xpc4 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q4 pc_qb4 nor8t_bitcell
xpc5 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q5 pc_qb5 nor8t_bitcell
xpc6 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q6 pc_qb6 nor8t_bitcell
xpc7 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q7 pc_qb7 nor8t_bitcell
xpc8 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q8 pc_qb8 nor8t_bitcell
xpc9 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q9 pc_qb9 nor8t_bitcell
xpc10 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q10 pc_qb10 nor8t_bitcell
xpc11 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q11 pc_qb11 nor8t_bitcell
xpc12 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q12 pc_qb12 nor8t_bitcell
xpc13 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q13 pc_qb13 nor8t_bitcell
xpc14 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q14 pc_qb14 nor8t_bitcell
xpc15 0 vdd pc_wbl pc_rbl pc_vvdd pc_vvss vdd 0 pc_q15 pc_qb15 nor8t_bitcell
cw_pc_wbl pc_wbl 0 10f
cw_pc_rbl pc_rbl 0 10f
cw_pc_vvdd pc_vvdd 0 8f
cw_pc_vvss pc_vvss 0 8f
vpc_qb pc_qb0 0 {vdd}
.ic v(pc_q0)=0
.ic v(pc_q1)=0 v(pc_qb1)={vdd} v(pc_q2)=0 v(pc_qb2)={vdd} v(pc_q3)=0 v(pc_qb3)={vdd} v(pc_q4)=0 v(pc_qb4)={vdd} v(pc_q5)=0 v(pc_qb5)={vdd}
.ic v(pc_q6)=0 v(pc_qb6)={vdd} v(pc_q7)=0 v(pc_qb7)={vdd} v(pc_q8)=0 v(pc_qb8)={vdd} v(pc_q9)=0 v(pc_qb9)={vdd} v(pc_q10)=0 v(pc_qb10)={vdd}
.ic v(pc_q11)=0 v(pc_qb11)={vdd} v(pc_q12)=0 v(pc_qb12)={vdd} v(pc_q13)=0 v(pc_qb13)={vdd} v(pc_q14)=0 v(pc_qb14)={vdd} v(pc_q15)=0 v(pc_qb15)={vdd}

* passed level in a lone cell: its own write driver, qb held at vdd
xpass_driver high high wd_en wa_en 0 pass_wbl pass_vvdd pass_vvss vdd 0 nor8t_write_driver
xpass wwl vdd pass_wbl 0 pass_vvdd pass_vvss vdd 0 pass_q pass_qb nor8t_bitcell
vpass_qb pass_qb 0 {vdd}
cw_pass pass_wbl 0 10f
.ic v(pass_q)=0

* trip of the right inverter
xtrip 0 vdd 0 0 vdd 0 vdd 0 trip_q trip_qb nor8t_bitcell
vtrip trip_q 0 0

.control
* every point of a dc sweep solves the whole deck, so a coarse sweep finds the trip and a 5 mV
* sweep on the same grid resolves it
dc vtrip 0 2 0.05
meas dc coarse_trip when v(trip_qb)=v(trip_q)
let fine_start = 0.005 * floor((coarse_trip - 0.05) / 0.005 + 0.5)
let fine_stop = fine_start + 0.1
dc vtrip $&fine_start $&fine_stop 0.005
meas dc trip when v(trip_qb)=v(trip_q)
set trip_value = "$&trip"
tran 0.1n 20n
let trip_v = $trip_value
let supply = @vdd[dc]
meas tran one_min min v(xone.q0) from=5n to=11n
meas tran zero_max max v(xzero.q0) from=5n to=11n
meas tran vvss_max max v(xvvss.q9) from=5n to=15n
meas tran vvdd_min min v(xvvdd.q9) from=5n to=15n
meas tran pass_column find v(pc_q0) at=10n
meas tran pass_cell find v(pass_q) at=10n
let trip_mv = 1000 * trip_v
let row1_disturb_mv = 1000 * (supply - one_min)
let row0_disturb_mv = 1000 * zero_max
let row_disturb_mv = row1_disturb_mv
if row0_disturb_mv gt row_disturb_mv
  let row_disturb_mv = row0_disturb_mv
end
let vvss_margin_mv = 1000 * (trip_v - vvss_max)
let vvdd_margin_mv = 1000 * (vvdd_min - trip_v)
let pass_column_margin_mv = 1000 * (pass_column - trip_v)
let pass_cell_margin_mv = 1000 * (pass_cell - trip_v)
let pass_margin_mv = pass_column_margin_mv
if pass_cell_margin_mv lt pass_margin_mv
  let pass_margin_mv = pass_cell_margin_mv
end
print trip_mv row_disturb_mv row1_disturb_mv row0_disturb_mv vvss_margin_mv vvdd_margin_mv
print pass_margin_mv pass_column_margin_mv pass_cell_margin_mv
.endc
.end
