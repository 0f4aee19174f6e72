Timing block runs of the extracted nor8t column for the real-number model
* Four 20 ns cycles from 2 ns write a 1 into row 0 of a column of zeros, read it, write the 0
* back and read it. Each control reaches its macro pin through a kit buffer and the column
* through its own buffer or gate, as in the macro, and row 0 carries the wordline load of 16
* columns. sae reaches the column from the sense timer and its replica path, as in the macro.

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k

* phase controls as the sequencer makes them
vpdis pdis_d 0 pwl 0 {vdd} 2n {vdd} 2.15n 0 17n 0 17.15n {vdd} 27n {vdd} 27.15n 0 37n 0 37.15n {vdd}
+ 42n {vdd} 42.15n 0 57n 0 57.15n {vdd} 67n {vdd} 67.15n 0 77n 0 77.15n {vdd}
vrd rd_en_d 0 pwl 0 0 2n 0 2.15n {vdd} 7n {vdd} 7.15n 0 27n 0 27.15n {vdd} 32n {vdd} 32.15n 0
+ 42n 0 42.15n {vdd} 47n {vdd} 47.15n 0 67n 0 67.15n {vdd} 72n {vdd} 72.15n 0
vwr wr_en_d 0 pwl 0 0 7n 0 7.15n {vdd} 12n {vdd} 12.15n 0 47n 0 47.15n {vdd} 52n {vdd} 52.15n 0
vwd wd_en_d 0 pwl 0 0 2n 0 2.15n {vdd} 17n {vdd} 17.15n 0 42n 0 42.15n {vdd} 57n {vdd} 57.15n 0
vwa wa_en_d 0 pwl 0 0 7n 0 7.15n {vdd} 17n {vdd} 17.15n 0 47n 0 47.15n {vdd} 57n {vdd} 57.15n 0
vsae sae_d 0 pwl 0 0 32n 0 32.15n {vdd} 37n {vdd} 37.15n 0 72n 0 72.15n {vdd} 77n {vdd} 77.15n 0
vwindow sense_window_d 0 pwl 0 0 27n 0 27.15n {vdd} 37n {vdd} 37.15n 0 67n 0 67.15n {vdd} 77n {vdd}
+ 77.15n 0
vdin din_d 0 pwl 0 {vdd} 37n {vdd} 37.15n 0
vben ben_d 0 {vdd}

* macro pins, driven as from the core's registers
xpdis_pin pdis_d 0 0 vdd vdd pdis_pin sky130_fd_sc_hd__buf_2
xrd_pin rd_en_d 0 0 vdd vdd rd_en_pin sky130_fd_sc_hd__buf_2
xwr_pin wr_en_d 0 0 vdd vdd wr_en_pin sky130_fd_sc_hd__buf_2
xwd_pin wd_en_d 0 0 vdd vdd wd_en_pin sky130_fd_sc_hd__buf_2
xwa_pin wa_en_d 0 0 vdd vdd wa_en_pin sky130_fd_sc_hd__buf_2
xsae_pin sae_d 0 0 vdd vdd sae_pin sky130_fd_sc_hd__buf_2
xwindow_pin sense_window_d 0 0 vdd vdd sense_window sky130_fd_sc_hd__buf_2
rself_timed vdd self_timed 200
xdin_pin din_d 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xben_pin ben_d 0 0 vdd vdd ben_pin sky130_fd_sc_hd__buf_2

* control buffers and gates of the macro; rd_en and wr_en carry 30 fF of wire and the inputs of
* the other 15 drivers, and the other 15 columns load sae
xpdis_buffer pdis_pin pdis vdd 0 nor8t_control_buffer
xlane_any ben_pin 0 lane_any vdd 0 nor8t_lane_any
xrd_buffer rd_en_pin sense_window lane_any rd_en vdd 0 nor8t_enable_gate
xwr_buffer wr_en_pin ben_pin 0 wr_en vdd 0 nor8t_enable_gate
xwd_buffer wd_en_pin wd_en vdd 0 nor8t_control_buffer
xwa_buffer wa_en_pin wa_en vdd 0 nor8t_control_buffer
xtimer sae_pin sense_window self_timed rbl_rep sae_timed replica_enable vdd 0 nor8t_sense_timer
xsae_buffer sae_timed sae vdd 0 nor8t_buffer
xben_buffer ben_pin ben vdd 0 nor8t_control_buffer
cw_rd rd_en 0 52f
cw_wr wr_en 0 52f
xsense_load0 sae 0 vref sense_load0 vdd 0 nor8t_sense_amp
xsense_load1 sae 0 vref sense_load1 vdd 0 nor8t_sense_amp
xsense_load2 sae 0 vref sense_load2 vdd 0 nor8t_sense_amp
xsense_load3 sae 0 vref sense_load3 vdd 0 nor8t_sense_amp
xsense_load4 sae 0 vref sense_load4 vdd 0 nor8t_sense_amp
xsense_load5 sae 0 vref sense_load5 vdd 0 nor8t_sense_amp
xsense_load6 sae 0 vref sense_load6 vdd 0 nor8t_sense_amp
xsense_load7 sae 0 vref sense_load7 vdd 0 nor8t_sense_amp
xsense_load8 sae 0 vref sense_load8 vdd 0 nor8t_sense_amp
xsense_load9 sae 0 vref sense_load9 vdd 0 nor8t_sense_amp
xsense_load10 sae 0 vref sense_load10 vdd 0 nor8t_sense_amp
xsense_load11 sae 0 vref sense_load11 vdd 0 nor8t_sense_amp
xsense_load12 sae 0 vref sense_load12 vdd 0 nor8t_sense_amp
xsense_load13 sae 0 vref sense_load13 vdd 0 nor8t_sense_amp
xsense_load14 sae 0 vref sense_load14 vdd 0 nor8t_sense_amp

* replica driver, its wordline loads and the replica column
xreplica_driver rd_en replica_enable rwl_rep_n vdd 0 nor8t_replica_driver
cw_rwl_rep rwl_rep_n 0 20f
xreplica_load0 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load1 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load2 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load3 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load4 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load5 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load6 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load7 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load8 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load9 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load10 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load11 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load12 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load13 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica_load14 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xreplica rwl_rep_n pdis rbl_rep vdd 0 nor8t_replica_column

* row 0, selected, with the cells of 15 more columns on its wordlines
rrow 0 row_n0 200
xdriver row_n0 rd_en wr_en rwl_n0 wwl0 vdd 0 nor8t_wordline_driver
cw_wwl wwl0 0 16f
cw_rwl rwl_n0 0 16f
xwl_load0 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q0 load_qb0 nor8t_bitcell
xwl_load1 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q1 load_qb1 nor8t_bitcell
xwl_load2 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q2 load_qb2 nor8t_bitcell
xwl_load3 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q3 load_qb3 nor8t_bitcell
xwl_load4 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q4 load_qb4 nor8t_bitcell
xwl_load5 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q5 load_qb5 nor8t_bitcell
xwl_load6 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q6 load_qb6 nor8t_bitcell
xwl_load7 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q7 load_qb7 nor8t_bitcell
xwl_load8 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q8 load_qb8 nor8t_bitcell
xwl_load9 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q9 load_qb9 nor8t_bitcell
xwl_load10 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q10 load_qb10 nor8t_bitcell
xwl_load11 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q11 load_qb11 nor8t_bitcell
xwl_load12 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q12 load_qb12 nor8t_bitcell
xwl_load13 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q13 load_qb13 nor8t_bitcell
xwl_load14 wwl0 rwl_n0 0 0 vdd 0 vdd 0 load_q14 load_qb14 nor8t_bitcell
.ic v(load_q0)=0 v(load_qb0)={vdd} v(load_q1)=0 v(load_qb1)={vdd} v(load_q2)=0 v(load_qb2)={vdd} v(load_q3)=0 v(load_qb3)={vdd} v(load_q4)=0 v(load_qb4)={vdd}
.ic v(load_q5)=0 v(load_qb5)={vdd} v(load_q6)=0 v(load_qb6)={vdd} v(load_q7)=0 v(load_qb7)={vdd} v(load_q8)=0 v(load_qb8)={vdd} v(load_q9)=0 v(load_qb9)={vdd}
.ic v(load_q10)=0 v(load_qb10)={vdd} v(load_q11)=0 v(load_qb11)={vdd} v(load_q12)=0 v(load_qb12)={vdd} v(load_q13)=0 v(load_qb13)={vdd} v(load_q14)=0 v(load_qb14)={vdd}

xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ din ben wd_en wa_en pdis sae vref dout vdd 0 nor8t_column
xdout_load dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd} v(xcol.q3)=0 v(xcol.qb3)={vdd}
.ic v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd} v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd}
.ic v(xcol.q8)=0 v(xcol.qb8)={vdd} v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
.ic v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd} v(xcol.q15)=0 v(xcol.qb15)={vdd}
.ic v(xcol.xsense_q)=0 v(xcol.xsense_qn)={vdd}

.tran 0.1n 80n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran rwl_open trig v(rd_en_pin) val=half rise=2 targ v(rwl_n0) val=half fall=2
meas tran rwl_close trig v(rd_en_pin) val=half fall=2 targ v(rwl_n0) val=half rise=2
meas tran wwl_open trig v(wr_en_pin) val=half rise=1 targ v(wwl0) val=half rise=1
meas tran wwl_close trig v(wr_en_pin) val=half fall=1 targ v(wwl0) val=half fall=1
meas tran write1 trig v(wwl0) val=half rise=1 targ v(xcol.qb0) val=half fall=1
meas tran write0 trig v(wwl0) val=half rise=2 targ v(xcol.qb0) val=half rise=1
let edge_high = 0.9 * v(vdd)[0]
let edge_low = 0.1 * v(vdd)[0]
meas tran edge_start when v(rwl_n0)=edge_high fall=2
meas tran edge_end when v(rwl_n0)=edge_low fall=2
meas tran bitline trig v(rwl_n0) val=half fall=2 targ v(xcol.rbl) val=0.3 rise=1 td=22n
meas tran sense1 trig v(sae_timed) val=half rise=1 targ v(dout) val=half rise=1 td=22n
meas tran sense0 trig v(sae_timed) val=half rise=2 targ v(dout) val=half fall=1 td=62n
meas tran replica1 trig v(rd_en_pin) val=half rise=2 targ v(sae_timed) val=half rise=1
meas tran replica0 trig v(rd_en_pin) val=half rise=4 targ v(sae_timed) val=half rise=2
let read_wordline_ns = 1e9 * (rwl_open + rwl_close) / 2
let write_wordline_ns = 1e9 * (wwl_open + wwl_close) / 2
let write_time_ns = 1e9 * write0
if write1 gt write0
  let write_time_ns = 1e9 * write1
end
let sense_delay_ns = 1e9 * sense0
if sense1 gt sense0
  let sense_delay_ns = 1e9 * sense1
end
let wordline_open_ns = 1e9 * rwl_open
if wwl_open gt rwl_open
  let wordline_open_ns = 1e9 * wwl_open
end
let transistor_bitline_ns = 1e9 * bitline
let replica_sense_ns = 1e9 * replica0
if replica1 gt replica0
  let replica_sense_ns = 1e9 * replica1
end
let wordline_edge_ns = 1e9 * (edge_end - edge_start)
let write0_ns = 1e9 * write0
let write1_ns = 1e9 * write1
let sense0_ns = 1e9 * sense0
let sense1_ns = 1e9 * sense1
print read_wordline_ns write_wordline_ns wordline_open_ns wordline_edge_ns write_time_ns sense_delay_ns transistor_bitline_ns replica_sense_ns write0_ns write1_ns sense0_ns sense1_ns
.endc
.end
