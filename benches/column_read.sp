Read bitline rise of the drawn nor8t column: a 1 in row 0 beside 15 zeros
* row 0's wordlines come from kit inverters, each loaded by the gates of 15 more
* cells and the wire of 15 more columns (1.27 fF a column, from the extracted row)

.include build/netlist/nor8t_bitcell.spice

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k

* read cycle in phases of 5 ns: pdis high, then rwl_n low with pdis low, then sae
vpd pdis_source 0 pwl 0 {vdd} 5n {vdd} 5.15n 0 15n 0 15.15n {vdd}
vsa sae_source 0 pwl 0 0 10n 0 10.15n {vdd}
vrd rd_source 0 pwl 0 0 5n 0 5.15n {vdd} 10n {vdd} 10.15n 0
vlow low_source 0 0
rpd pdis_source pdis 200
rsa sae_source sae 200
rlow low_source low 200

* wordline drivers: rwl_n0 falls while rd is high, wwl0 stays low
xrwl rd_source 0 0 vdd vdd rwl_n0 sky130_fd_sc_hd__inv_4
xwwl vdd 0 0 vdd vdd wwl0 sky130_fd_sc_hd__inv_4
cw_rwl rwl_n0 0 19f
cw_wwl wwl0 0 20f
xload0 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q0 load_qb0 nor8t_bitcell
xload1 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q1 load_qb1 nor8t_bitcell
xload2 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q2 load_qb2 nor8t_bitcell
xload3 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q3 load_qb3 nor8t_bitcell
xload4 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q4 load_qb4 nor8t_bitcell
xload5 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q5 load_qb5 nor8t_bitcell
xload6 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q6 load_qb6 nor8t_bitcell
xload7 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q7 load_qb7 nor8t_bitcell
xload8 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q8 load_qb8 nor8t_bitcell
xload9 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q9 load_qb9 nor8t_bitcell
xload10 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q10 load_qb10 nor8t_bitcell
xload11 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q11 load_qb11 nor8t_bitcell
xload12 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q12 load_qb12 nor8t_bitcell
xload13 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q13 load_qb13 nor8t_bitcell
xload14 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q14 load_qb14 nor8t_bitcell
.ic v(load_q0)=0 v(load_qb0)={vdd} v(load_q1)=0 v(load_qb1)={vdd} v(load_q2)=0 v(load_qb2)={vdd} v(load_q3)=0 v(load_qb3)={vdd}
.ic v(load_q4)=0 v(load_qb4)={vdd} v(load_q5)=0 v(load_qb5)={vdd} v(load_q6)=0 v(load_qb6)={vdd} v(load_q7)=0 v(load_qb7)={vdd}
.ic v(load_q8)=0 v(load_qb8)={vdd} v(load_q9)=0 v(load_qb9)={vdd} v(load_q10)=0 v(load_qb10)={vdd} v(load_q11)=0 v(load_qb11)={vdd}
.ic v(load_q12)=0 v(load_qb12)={vdd} v(load_q13)=0 v(load_qb13)={vdd} v(load_q14)=0 v(load_qb14)={vdd}

* the column: write path idle, other rows closed
xcol wwl0 low low low low low low low low low low low low low low low
+ rwl_n0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low low low low pdis sae vref dout vdd 0 nor8t_column
xload_dout dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1
.ic v(xcol.q0)={vdd} v(xcol.qb0)=0 v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd} v(xcol.q3)=0 v(xcol.qb3)={vdd}
.ic v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd} v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd}
.ic v(xcol.q8)=0 v(xcol.qb8)={vdd} v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
.ic v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd} v(xcol.q15)=0 v(xcol.qb15)={vdd}

.tran 0.1n 15n

.control
* a rise that never reaches 300 mV is reported as the rest of its window
let rise = -1
run
let half = @vdd[dc] / 2
meas tran rwl_fall when v(rwl_n0)=$&half fall=1
meas tran rise trig v(rwl_n0) val=$&half fall=1 targ v(xcol.rbl) val=0.3 rise=1
meas tran dout_read find v(dout) at=14.5n
if rise lt 0
  let rise = 15n - rwl_fall
end
let rise_ns = 1e9 * rise
let read_errors = dout_read lt half
print rise_ns read_errors
.endc
.end
