half-select and assist margins of the nor8t column
* row: row 0 of column row is open on a grounded wbl with its rails on (lane not written)
* vvss: column vvss writes 1 into row 0, its only 0 is row 9
* vvdd: column vvdd writes 0 into row 0, its only 1 is row 9
* pass: a cell whose qb is held high shows the level that n3 passes against n1 in one phase
* every margin is taken against the right inverter's trip, from a dc sweep of a spare cell

.include spice/nor8t_column.spice

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k

* phases: a 0-5 ns, b 5-10 ns (wwl, wa_en), c 10-15 ns (wd_en, wa_en held), d 15-20 ns
vwd wd_source 0 pwl 0 0 0.2n 0 0.35n {vdd} 15n {vdd} 15.15n 0
vwa wa_source 0 pwl 0 0 5n 0 5.15n {vdd} 15n {vdd} 15.15n 0
vwl wl_source 0 pwl 0 0 5.2n 0 5.35n {vdd} 10n {vdd} 10.15n 0
vhigh high_source 0 {vdd}
rwd wd_source wd_en 200
rwa wa_source wa_en 200
rwl wl_source wwl 300
rhigh high_source high 200
rpd high_source pdis 200
vsae sae 0 0

xrow wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 wd_en wa_en pdis sae vref dout_row vdd 0 nor8t_column
xload_row dout_row 0 0 vdd vdd load_row sky130_fd_sc_hd__inv_1
.ic v(xrow.q0)={vdd} v(xrow.qb0)=0 v(xrow.q1)={vdd} v(xrow.qb1)=0 v(xrow.q2)={vdd} v(xrow.qb2)=0 v(xrow.q3)={vdd} v(xrow.qb3)=0
.ic v(xrow.q4)={vdd} v(xrow.qb4)=0 v(xrow.q5)={vdd} v(xrow.qb5)=0 v(xrow.q6)={vdd} v(xrow.qb6)=0 v(xrow.q7)={vdd} v(xrow.qb7)=0
.ic v(xrow.q8)={vdd} v(xrow.qb8)=0 v(xrow.q9)={vdd} v(xrow.qb9)=0 v(xrow.q10)={vdd} v(xrow.qb10)=0 v(xrow.q11)={vdd} v(xrow.qb11)=0
.ic v(xrow.q12)={vdd} v(xrow.qb12)=0 v(xrow.q13)={vdd} v(xrow.qb13)=0 v(xrow.q14)={vdd} v(xrow.qb14)=0 v(xrow.q15)={vdd} v(xrow.qb15)=0
xvvss wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ high high wd_en wa_en pdis sae vref dout_vvss vdd 0 nor8t_column
xload_vvss dout_vvss 0 0 vdd vdd load_vvss sky130_fd_sc_hd__inv_1
.ic v(xvvss.q0)=0 v(xvvss.qb0)={vdd} v(xvvss.q1)={vdd} v(xvvss.qb1)=0 v(xvvss.q2)={vdd} v(xvvss.qb2)=0 v(xvvss.q3)={vdd} v(xvvss.qb3)=0
.ic v(xvvss.q4)={vdd} v(xvvss.qb4)=0 v(xvvss.q5)={vdd} v(xvvss.qb5)=0 v(xvvss.q6)={vdd} v(xvvss.qb6)=0 v(xvvss.q7)={vdd} v(xvvss.qb7)=0
.ic v(xvvss.q8)={vdd} v(xvvss.qb8)=0 v(xvvss.q9)=0 v(xvvss.qb9)={vdd} v(xvvss.q10)={vdd} v(xvvss.qb10)=0 v(xvvss.q11)={vdd} v(xvvss.qb11)=0
.ic v(xvvss.q12)={vdd} v(xvvss.qb12)=0 v(xvvss.q13)={vdd} v(xvvss.qb13)=0 v(xvvss.q14)={vdd} v(xvvss.qb14)=0 v(xvvss.q15)={vdd} v(xvvss.qb15)=0
xvvdd wwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 high wd_en wa_en pdis sae vref dout_vvdd vdd 0 nor8t_column
xload_vvdd dout_vvdd 0 0 vdd vdd load_vvdd sky130_fd_sc_hd__inv_1
.ic v(xvvdd.q0)={vdd} v(xvvdd.qb0)=0 v(xvvdd.q1)=0 v(xvvdd.qb1)={vdd} v(xvvdd.q2)=0 v(xvvdd.qb2)={vdd} v(xvvdd.q3)=0 v(xvvdd.qb3)={vdd}
.ic v(xvvdd.q4)=0 v(xvvdd.qb4)={vdd} v(xvvdd.q5)=0 v(xvvdd.qb5)={vdd} v(xvvdd.q6)=0 v(xvvdd.qb6)={vdd} v(xvvdd.q7)=0 v(xvvdd.qb7)={vdd}
.ic v(xvvdd.q8)=0 v(xvvdd.qb8)={vdd} v(xvvdd.q9)={vdd} v(xvvdd.qb9)=0 v(xvvdd.q10)=0 v(xvvdd.qb10)={vdd} v(xvvdd.q11)=0 v(xvvdd.qb11)={vdd}
.ic v(xvvdd.q12)=0 v(xvvdd.qb12)={vdd} v(xvvdd.q13)=0 v(xvvdd.qb13)={vdd} v(xvvdd.q14)=0 v(xvvdd.qb14)={vdd} v(xvvdd.q15)=0 v(xvvdd.qb15)={vdd}

* passed level: the write driver of column pass, one cell with qb held at vdd
xpass_driver high high wd_en wa_en pass_wbl pass_vvdd pass_vvss vdd 0 nor8t_write_driver
xpass wwl vdd pass_wbl 0 pass_vvdd pass_vvss vdd 0 pass_q pass_qb nor8t_bitcell
vpass_qb pass_qb 0 {vdd}
cw_pass pass_wbl 0 10f
.ic v(pass_q)=0

* trip of the right inverter
xtrip 0 vdd 0 0 vdd 0 vdd 0 trip_q trip_qb nor8t_bitcell
vtrip trip_q 0 0

.control
dc vtrip 0 2 0.002
meas dc trip when v(trip_qb)=v(trip_q)
set trip_value = "$&trip"
tran 0.1n 20n
let trip_v = $trip_value
meas tran row_min min v(xrow.q0) from=5n to=11n
meas tran vvss_max max v(xvvss.q9) from=5n to=15n
meas tran vvdd_min min v(xvvdd.q9) from=5n to=15n
meas tran pass_level find v(pass_q) at=10n
let trip_mv = 1000 * trip_v
let row_margin_mv = 1000 * (row_min - trip_v)
let vvss_margin_mv = 1000 * (trip_v - vvss_max)
let vvdd_margin_mv = 1000 * (vvdd_min - trip_v)
let pass_margin_mv = 1000 * (pass_level - trip_v)
print trip_mv row_margin_mv vvss_margin_mv vvdd_margin_mv pass_margin_mv
.endc
.end
