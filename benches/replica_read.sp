Replica bitline of the drawn nor8t replica column: the tied cells of rows 14 and 15 read onto rbl_rep
* rwl_rep_n comes from a kit inverter loaded like a row's read wordline: the gates of 15 more
* cells and the wire of 15 more columns (1.27 fF a column, from the extracted row)

.include build/netlist/nor8t_bitcell.spice
.include spice/nor8t_replica_column.spice

* detector trip as a share of VDD: the sense timer's detector trips at 54 to 62 % of VDD over
* the five corners in a static sweep, so 0.6 sits near the top of that range
.param trip_fraction=0.6

vdd vdd 0 {vdd}
vtrip trip 0 {trip_fraction * vdd}

* pre-discharge until 2 ns, replica wordline open from 3 ns
vpd pdis_source 0 pwl 0 {vdd} 2n {vdd} 2.15n 0
vrd rd_source 0 pwl 0 0 3n 0 3.15n {vdd}
rpd pdis_source pdis 200

xrwl rd_source 0 0 vdd vdd rwl_rep_n sky130_fd_sc_hd__inv_4
cw_rwl rwl_rep_n 0 19f
xload0 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q0 load_qb0 nor8t_bitcell
xload1 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q1 load_qb1 nor8t_bitcell
xload2 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q2 load_qb2 nor8t_bitcell
xload3 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q3 load_qb3 nor8t_bitcell
xload4 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q4 load_qb4 nor8t_bitcell
xload5 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q5 load_qb5 nor8t_bitcell
xload6 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q6 load_qb6 nor8t_bitcell
xload7 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q7 load_qb7 nor8t_bitcell
xload8 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q8 load_qb8 nor8t_bitcell
xload9 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q9 load_qb9 nor8t_bitcell
xload10 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q10 load_qb10 nor8t_bitcell
xload11 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q11 load_qb11 nor8t_bitcell
xload12 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q12 load_qb12 nor8t_bitcell
xload13 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q13 load_qb13 nor8t_bitcell
xload14 0 rwl_rep_n 0 0 vdd 0 vdd 0 load_q14 load_qb14 nor8t_bitcell
.ic v(load_q0)=0 v(load_qb0)={vdd} v(load_q1)=0 v(load_qb1)={vdd} v(load_q2)=0 v(load_qb2)={vdd} v(load_q3)=0 v(load_qb3)={vdd}
.ic v(load_q4)=0 v(load_qb4)={vdd} v(load_q5)=0 v(load_qb5)={vdd} v(load_q6)=0 v(load_qb6)={vdd} v(load_q7)=0 v(load_qb7)={vdd}
.ic v(load_q8)=0 v(load_qb8)={vdd} v(load_q9)=0 v(load_qb9)={vdd} v(load_q10)=0 v(load_qb10)={vdd} v(load_q11)=0 v(load_qb11)={vdd}
.ic v(load_q12)=0 v(load_qb12)={vdd} v(load_q13)=0 v(load_qb13)={vdd} v(load_q14)=0 v(load_qb14)={vdd}

xreplica rwl_rep_n pdis rbl_rep vdd 0 nor8t_replica_column

.tran 0.1n 8n

.control
* a bitline that never reaches the trip is reported as the rest of its window
let trip = -1
let rise = -1
run
let half = @vdd[dc] / 2
let trip_level = @vtrip[dc]
meas tran rwl_fall when v(rwl_rep_n)=$&half fall=1
meas tran trip trig v(rwl_rep_n) val=$&half fall=1 targ v(rbl_rep) val=$&trip_level rise=1
meas tran rise trig v(rwl_rep_n) val=$&half fall=1 targ v(rbl_rep) val=0.3 rise=1
if trip lt 0
  let trip = 8n - rwl_fall
end
if rise lt 0
  let rise = 8n - rwl_fall
end
let trip_ns = 1e9 * trip
let rise_ns = 1e9 * rise
print trip_ns rise_ns
.endc
.end
