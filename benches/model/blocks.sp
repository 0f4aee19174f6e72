Block runs of the extracted nor8t column for the real-number model
* each column's rbl is held by a source on the column's own net, so the read stack current
* and the rbl capacitance are read off that source

vdd vdd 0 {vdd}
vref vref 0 0.4
vopen open_source 0 0
vclosed closed_source 0 {vdd}
vhigh high_source 0 {vdd}
ropen open_source open 200
rclosed closed_source closed 200
rhigh high_source high 200

* row 0 open on a 1 above 15 zeros
xone 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ open closed closed closed closed closed closed closed closed closed closed closed closed closed closed closed
+ 0 0 0 0 0 0 vref dout_one vdd 0 nor8t_column
vone xone.rbl 0 dc 0.15 ac 1

* row 0 open on a column of zeros
xzero 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ open closed closed closed closed closed closed closed closed closed closed closed closed closed closed closed
+ 0 0 0 0 0 0 vref dout_zero vdd 0 nor8t_column
vzero xzero.rbl 0 0.15

.nodeset v(xone.q0)={vdd} v(xone.qb0)=0
.nodeset v(xone.q1)=0 v(xone.qb1)={vdd} v(xone.q2)=0 v(xone.qb2)={vdd} v(xone.q3)=0 v(xone.qb3)={vdd}
.nodeset v(xone.q4)=0 v(xone.qb4)={vdd} v(xone.q5)=0 v(xone.qb5)={vdd} v(xone.q6)=0 v(xone.qb6)={vdd}
.nodeset v(xone.q7)=0 v(xone.qb7)={vdd} v(xone.q8)=0 v(xone.qb8)={vdd} v(xone.q9)=0 v(xone.qb9)={vdd}
.nodeset v(xone.q10)=0 v(xone.qb10)={vdd} v(xone.q11)=0 v(xone.qb11)={vdd} v(xone.q12)=0 v(xone.qb12)={vdd}
.nodeset v(xone.q13)=0 v(xone.qb13)={vdd} v(xone.q14)=0 v(xone.qb14)={vdd} v(xone.q15)=0 v(xone.qb15)={vdd}
.nodeset v(xzero.q0)=0 v(xzero.qb0)={vdd}
.nodeset v(xzero.q1)=0 v(xzero.qb1)={vdd} v(xzero.q2)=0 v(xzero.qb2)={vdd} v(xzero.q3)=0 v(xzero.qb3)={vdd}
.nodeset v(xzero.q4)=0 v(xzero.qb4)={vdd} v(xzero.q5)=0 v(xzero.qb5)={vdd} v(xzero.q6)=0 v(xzero.qb6)={vdd}
.nodeset v(xzero.q7)=0 v(xzero.qb7)={vdd} v(xzero.q8)=0 v(xzero.qb8)={vdd} v(xzero.q9)=0 v(xzero.qb9)={vdd}
.nodeset v(xzero.q10)=0 v(xzero.qb10)={vdd} v(xzero.q11)=0 v(xzero.qb11)={vdd} v(xzero.q12)=0 v(xzero.qb12)={vdd}
.nodeset v(xzero.q13)=0 v(xzero.qb13)={vdd} v(xzero.q14)=0 v(xzero.qb14)={vdd} v(xzero.q15)=0 v(xzero.qb15)={vdd}

.control
set num_threads=1
op

let state_one = v(xone.q0) - v(xone.qb0)
let state_zero = v(xzero.qb0) - v(xzero.q0)

* a source takes the current that leaves rbl, with the opposite sign
let leak_current_ua = 1e6 * i(vzero)
let read_current_ua = 1e6 * (i(vone) - i(vzero))
print read_current_ua leak_current_ua state_one state_zero

* capacitance from the imaginary part of the admittance at 10 MHz
ac lin 1 10meg 10meg
let rbl_capacitance_ff = 1e15 * abs(imag(i(vone))) / (2 * pi * 10e6)
print rbl_capacitance_ff

.endc
.end
