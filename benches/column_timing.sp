write and read timing of the nor8t column on a loaded wordline
* cycle 1 writes row 0: column a from all ones to a 0, column b from all zeros to a 1; column c,
* a 1 beside 15 zeros, is rewritten with its own data, and column d, the same data in a lane that
* is not written, gets its 1 back on wbl from its own read
* cycle 2 reads row 0 of columns c and a; the write of 0 left a's read stack node at vdd
* cycle 3 reads row 1 (a 1 in column a, a 0 in column c) with self_timed low, on the sequencer's
* sae alone
* a second run takes the reads in the other order, row 1 in cycle 2 and row 0 in cycle 3, so that
* a read of another row's 1 charges column a's rbl while the written cell's read stack node floats;
* the node scan covers both runs (run 0 and run 1), and the timing figures come from the first
* row 0's wordlines come from a wordline driver loaded by 12 more cells and the wire of 16 columns
* sae reaches the columns from the sense timer and its replica path, as in the macro

.include spice/nor8t_column.spice

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k

* write cycle 0-20 ns, read cycles 20-40 ns and 40-60 ns, phases of 5 ns
vwd wd_source 0 pwl 0 0 0.2n 0 0.35n {vdd} 15n {vdd} 15.15n 0
vwa wa_source 0 pwl 0 0 5n 0 5.15n {vdd} 15n {vdd} 15.15n 0
vpd pdis_source 0 pwl 0 {vdd} 0.2n {vdd} 0.35n 0 15n 0 15.15n {vdd} 25n {vdd} 25.15n 0 35n 0 35.15n {vdd}
+ 45n {vdd} 45.15n 0 55n 0 55.15n {vdd}
vself self_source 0 pwl 0 {vdd} 38n {vdd} 38.15n 0
vrow0 row0_source 0 pwl 0 0 37n 0 37.15n {vdd}
vrow1 row1_source 0 pwl 0 {vdd} 37n {vdd} 37.15n 0
vhigh high_source 0 {vdd}
rwd wd_source wd_en 200
rwa wa_source wa_en 200
rpd pdis_source pdis 200
rhigh high_source high 200
rben high_source ben 200
rben_off 0 ben_off 200
rself self_source self_timed 200
rrow0 row0_source row_n0 200
rrow1 row1_source row_n1 200

* rd_en, wr_en, sense_window and sae as in the macro: each register's clock to Q at its clock
* edge, from the kit's Liberty nearest the corner, then the pin buffer
.include benches/core_pins.inc
vrd_clock rd_clock 0 pwl 0 0 0.2n 0 0.21n {vdd} 5n {vdd} 5.01n 0 25n 0 25.01n {vdd} 30n {vdd}
+ 30.01n 0 45n 0 45.01n {vdd} 50n {vdd} 50.01n 0
vwr_clock wr_clock 0 pwl 0 0 5n 0 5.01n {vdd} 10n {vdd} 10.01n 0
vwindow_clock window_clock 0 pwl 0 0 25n 0 25.01n {vdd} 35n {vdd} 35.01n 0 45n 0 45.01n {vdd}
+ 55n {vdd} 55.01n 0
vsa_clock sae_clock 0 pwl 0 0 30n 0 30.01n {vdd} 35n {vdd} 35.01n 0 50n 0 50.01n {vdd} 55n {vdd}
+ 55.01n 0
aclocks [rd_clock wr_clock window_clock sae_clock] [rd_edge wr_edge window_edge sae_edge]
+ input_bridge
ard_register rd_edge rd_q reset_register
awr_register wr_edge wr_q reset_register
awindow_register window_edge window_q reset_register
asa_register sae_edge sae_q reset_register
apins [rd_q wr_q window_q sae_q] [rd_a wr_a window_a sae_a] output_bridge
xrd_pin rd_a 0 0 vdd vdd rd_pin sky130_fd_sc_hd__buf_2
xwr_pin wr_a 0 0 vdd vdd wr_pin sky130_fd_sc_hd__buf_2
xwindow_pin window_a 0 0 vdd vdd sense_window sky130_fd_sc_hd__buf_2
xsa_pin sae_a 0 0 vdd vdd sae_pin sky130_fd_sc_hd__buf_2

* self-timed sense: replica driver, its wordline loads and the replica column, at the far end of
* the wordlines
xtimer sae_pin sense_window self_timed rbl_rep sae_timed replica_enable vdd 0 nor8t_sense_timer
xsa_buffer sae_timed sae vdd 0 nor8t_buffer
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

* rd_en and wr_en gated as in the macro, with ben on lane 0 and ben_off on lane 1; each enable
* carries 30 fF of wire and the inputs of the other 14 drivers
xlane_any ben ben_off lane_any vdd 0 nor8t_lane_any
xgate_rd_en rd_pin sense_window lane_any rd_en vdd 0 nor8t_enable_gate
xgate_wr_en wr_pin ben ben_off wr_en vdd 0 nor8t_enable_gate
cw_wr wr_en 0 50f
cw_rd rd_en 0 50f
xdriver row_n0 rd_en wr_en rwl_n0 wwl0 vdd 0 nor8t_wordline_driver
cw_wwl wwl0 0 16f
cw_rwl rwl_n0 0 16f
xdriver1 row_n1 rd_en wr_en rwl_n1 wwl1 vdd 0 nor8t_wordline_driver
cw_wwl1 wwl1 0 16f
cw_rwl1 rwl_n1 0 16f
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
.ic v(load_q0)=0 v(load_qb0)={vdd} v(load_q1)=0 v(load_qb1)={vdd} v(load_q2)=0 v(load_qb2)={vdd} v(load_q3)=0 v(load_qb3)={vdd} v(load_q4)=0 v(load_qb4)={vdd} v(load_q5)=0 v(load_qb5)={vdd}
.ic v(load_q6)=0 v(load_qb6)={vdd} v(load_q7)=0 v(load_qb7)={vdd} v(load_q8)=0 v(load_qb8)={vdd} v(load_q9)=0 v(load_qb9)={vdd} v(load_q10)=0 v(load_qb10)={vdd} v(load_q11)=0 v(load_qb11)={vdd}

xa wwl0 wwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n0 rwl_n1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 ben wd_en wa_en pdis sae vref dout_a vdd 0 nor8t_column
xload_a dout_a 0 0 vdd vdd load_a sky130_fd_sc_hd__inv_1
* output latches: c starts at 0, so that its read of a 1 shows clock to dout, and a at 1, so that
* its read of 0 drives dout down; every latch is set, because the operating point otherwise picks
* a state of its own at each corner
.ic v(xc.xsense_q)=0 v(xc.xsense_qn)={vdd}
.ic v(xa.xsense_q)={vdd} v(xa.xsense_qn)=0
.ic v(xb.xsense_q)=0 v(xb.xsense_qn)={vdd} v(xd.xsense_q)=0 v(xd.xsense_qn)={vdd}
.ic v(xreplica.xsense_q)=0 v(xreplica.xsense_qn)={vdd}
.ic v(xa.q0)={vdd} v(xa.qb0)=0 v(xa.q1)={vdd} v(xa.qb1)=0 v(xa.q2)={vdd} v(xa.qb2)=0 v(xa.q3)={vdd} v(xa.qb3)=0
.ic v(xa.q4)={vdd} v(xa.qb4)=0 v(xa.q5)={vdd} v(xa.qb5)=0 v(xa.q6)={vdd} v(xa.qb6)=0 v(xa.q7)={vdd} v(xa.qb7)=0
.ic v(xa.q8)={vdd} v(xa.qb8)=0 v(xa.q9)={vdd} v(xa.qb9)=0 v(xa.q10)={vdd} v(xa.qb10)=0 v(xa.q11)={vdd} v(xa.qb11)=0
.ic v(xa.q12)={vdd} v(xa.qb12)=0 v(xa.q13)={vdd} v(xa.qb13)=0 v(xa.q14)={vdd} v(xa.qb14)=0 v(xa.q15)={vdd} v(xa.qb15)=0
xb wwl0 wwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n0 rwl_n1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ high ben wd_en wa_en pdis sae vref dout_b vdd 0 nor8t_column
xload_b dout_b 0 0 vdd vdd load_b sky130_fd_sc_hd__inv_1
.ic v(xb.q0)=0 v(xb.qb0)={vdd} v(xb.q1)=0 v(xb.qb1)={vdd} v(xb.q2)=0 v(xb.qb2)={vdd} v(xb.q3)=0 v(xb.qb3)={vdd}
.ic v(xb.q4)=0 v(xb.qb4)={vdd} v(xb.q5)=0 v(xb.qb5)={vdd} v(xb.q6)=0 v(xb.qb6)={vdd} v(xb.q7)=0 v(xb.qb7)={vdd}
.ic v(xb.q8)=0 v(xb.qb8)={vdd} v(xb.q9)=0 v(xb.qb9)={vdd} v(xb.q10)=0 v(xb.qb10)={vdd} v(xb.q11)=0 v(xb.qb11)={vdd}
.ic v(xb.q12)=0 v(xb.qb12)={vdd} v(xb.q13)=0 v(xb.qb13)={vdd} v(xb.q14)=0 v(xb.qb14)={vdd} v(xb.q15)=0 v(xb.qb15)={vdd}
xc wwl0 wwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n0 rwl_n1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ high ben wd_en wa_en pdis sae vref dout_c vdd 0 nor8t_column
xload_c dout_c 0 0 vdd vdd load_c sky130_fd_sc_hd__inv_1
.ic v(xc.q0)={vdd} v(xc.qb0)=0 v(xc.q1)=0 v(xc.qb1)={vdd} v(xc.q2)=0 v(xc.qb2)={vdd} v(xc.q3)=0 v(xc.qb3)={vdd}
.ic v(xc.q4)=0 v(xc.qb4)={vdd} v(xc.q5)=0 v(xc.qb5)={vdd} v(xc.q6)=0 v(xc.qb6)={vdd} v(xc.q7)=0 v(xc.qb7)={vdd}
.ic v(xc.q8)=0 v(xc.qb8)={vdd} v(xc.q9)=0 v(xc.qb9)={vdd} v(xc.q10)=0 v(xc.qb10)={vdd} v(xc.q11)=0 v(xc.qb11)={vdd}
.ic v(xc.q12)=0 v(xc.qb12)={vdd} v(xc.q13)=0 v(xc.qb13)={vdd} v(xc.q14)=0 v(xc.qb14)={vdd} v(xc.q15)=0 v(xc.qb15)={vdd}
xd wwl0 wwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_n0 rwl_n1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 ben_off wd_en wa_en pdis sae vref dout_d vdd 0 nor8t_column
xload_d dout_d 0 0 vdd vdd load_d sky130_fd_sc_hd__inv_1
.ic v(xd.q0)={vdd} v(xd.qb0)=0 v(xd.q1)=0 v(xd.qb1)={vdd} v(xd.q2)=0 v(xd.qb2)={vdd} v(xd.q3)=0 v(xd.qb3)={vdd}
.ic v(xd.q4)=0 v(xd.qb4)={vdd} v(xd.q5)=0 v(xd.qb5)={vdd} v(xd.q6)=0 v(xd.qb6)={vdd} v(xd.q7)=0 v(xd.qb7)={vdd}
.ic v(xd.q8)=0 v(xd.qb8)={vdd} v(xd.q9)=0 v(xd.qb9)={vdd} v(xd.q10)=0 v(xd.qb10)={vdd} v(xd.q11)=0 v(xd.qb11)={vdd}
.ic v(xd.q12)=0 v(xd.qb12)={vdd} v(xd.q13)=0 v(xd.qb13)={vdd} v(xd.q14)=0 v(xd.qb14)={vdd} v(xd.q15)=0 v(xd.qb15)={vdd}

.tran 0.1n 60n

.control
* a write or read that never completes keeps these, and is reported as the rest of its window
let write0 = -1
let write1 = -1
let rise = -1
let writeback = -1
let dout_settle = -1
let fixed_rise = -1
let fixed_fall = -1
let sae_delay = -1
run
let supply = @vdd[dc]
let half = supply / 2
meas tran wwl_rise when v(wwl0)=$&half rise=1
meas tran rwl_fall when v(rwl_n0)=$&half fall=1 td=20n
meas tran write0 trig v(wwl0) val=$&half rise=1 targ v(xa.qb0) val=$&half rise=1
meas tran write1 trig v(wwl0) val=$&half rise=1 targ v(xb.qb0) val=$&half fall=1
meas tran writeback trig v(rwl_n0) val=$&half fall=1 targ v(xd.wbl) val=$&half rise=1
meas tran writeback_level find v(xd.wbl) when v(wwl0)=$&half rise=1
meas tran rise trig v(rwl_n0) val=$&half fall=1 td=20n targ v(xc.rbl) val=0.3 rise=1 td=20n
meas tran sae_rise when v(sae)=$&half rise=1 td=20n
meas tran sae_delay trig v(rd_pin) val=$&half rise=1 td=20n targ v(sae) val=$&half rise=1 td=20n
meas tran rbl1_min min v(xc.rbl) from=$&sae_rise to=35n
meas tran rbl0_max max v(xa.rbl) from=$&sae_rise to=35n
meas tran rbl1_sae find v(xc.rbl) when v(sae)=$&half rise=1
meas tran rbl0_sae find v(xa.rbl) when v(sae)=$&half rise=1
meas tran vref_sae find v(vref) when v(sae)=$&half rise=1
meas tran dout_a_end find v(dout_a) at=39n
meas tran dout_settle when v(dout_c)=$&half rise=1 td=20n
meas tran dout_c_end find v(dout_c) at=39n
meas tran fixed_rise when v(dout_a)=$&half rise=1 td=40n
meas tran fixed_fall when v(dout_c)=$&half fall=1 td=40n
meas tran dout_a_fixed find v(dout_a) at=59n
meas tran dout_c_fixed find v(dout_c) at=59n
if write0 lt 0
  let write0 = 40n - wwl_rise
end
if write1 lt 0
  let write1 = 40n - wwl_rise
end
if rise lt 0
  let rise = 40n - rwl_fall
end
if writeback lt 0
  let writeback = 20n
end
let write0_ns = 1e9 * write0
let write1_ns = 1e9 * write1
let write_ns = write0_ns
if write1_ns gt write_ns
  let write_ns = write1_ns
end
let rise_ns = 1e9 * rise
* clock to dout from the read cycle's start; a dout that never rises counts as the whole cycle
let clock_to_dout = 20n
if dout_settle gt 0
  let clock_to_dout = dout_settle - 20n
end
let clock_to_dout_ns = 1e9 * clock_to_dout

* the read with self_timed low, from its cycle's start at 40 ns
let fixed_clock_to_dout = 20n
if fixed_rise gt 0 and fixed_fall gt 0
  let fixed_clock_to_dout = max(fixed_rise, fixed_fall) - 40n
end
let fixed_clock_to_dout_ns = 1e9 * fixed_clock_to_dout
let fixed_read_errors = (dout_a_fixed lt half) + (dout_c_fixed gt half)
let sae_ns = 20
if sae_delay gt 0
  let sae_ns = 1e9 * sae_delay
end
let writeback_ns = 1e9 * writeback
let writeback_pct = 100 * writeback_level / supply
let read1_margin_mv = 1000 * (rbl1_min - vref_sae)
let read0_margin_mv = 1000 * (vref_sae - rbl0_max)
let read0_rbl_mv = 1000 * rbl0_sae
let read_errors = (dout_a_end gt half) + (dout_c_end lt half)
wrdata column_waves.txt v(wwl0) v(xa.qb0) v(xb.qb0) v(rwl_n0) v(xc.rbl) v(xa.rbl) v(xd.rbl) v(xd.wbl) v(sae) v(dout_c) v(xb.q0) v(xb.vvss) v(xb.vvdd) v(vref) v(load_c) v(load_a) v(dout_a) v(rbl_rep) v(sae_timed)
print write_ns write0_ns write1_ns rise_ns clock_to_dout_ns writeback_ns writeback_pct read1_margin_mv read0_margin_mv read0_rbl_mv read_errors
print sae_ns fixed_clock_to_dout_ns fixed_read_errors

* excursions beyond the rails, every node of the four columns and row 0's wordlines, in both runs
* The nodes come from ngspice's own vector list, so the scan follows the extraction, less the kit
* models' internal body nodes. A short or uneven count in either run leaves both figures
* unprinted, and their rows fail.
let above = -supply
let below = -supply
set above_node = none
set below_node = none
let above_order = -1
let below_order = -1
let complete = 1
let order = 0
set first_plot = $curplot
while order lt 2
  if order eq 1
    * the other order: row 1 is read in cycle 2 and row 0 in cycle 3
    alter @vrow0[pwl] = [ 0 0 17n 0 17.15n $&supply 37n $&supply 37.15n 0 ]
    alter @vrow1[pwl] = [ 0 $&supply 17n $&supply 17.15n 0 37n 0 37.15n $&supply ]
    run
    * the second run's plot takes the scan's figures so far from the first
    foreach name supply above below above_order below_order complete order
      let $name = {$first_plot}.$name
    end
  end
  display > vectors.txt
  let column_nodes = vector(4) * 0
  let column_nodes[0] = `grep -c '^ *xa[.].*: voltage' vectors.txt`
  let column_nodes[1] = `grep -c '^ *xb[.].*: voltage' vectors.txt`
  let column_nodes[2] = `grep -c '^ *xc[.].*: voltage' vectors.txt`
  let column_nodes[3] = `grep -c '^ *xd[.].*: voltage' vectors.txt`
  let scanned_nodes = 0
  foreach node `sed -n -e '/: voltage/!d' -e 's/:.*//' -e '/^ *x[abcd][.]/p' -e '/^ *wwl0 /p' -e '/^ *rwl_n0 /p' vectors.txt`
    let top = vecmax(v($node)) - supply
    let bottom = -vecmin(v($node))
    let scanned_nodes = scanned_nodes + 1
    if top gt above
      let above = top
      set above_node = $node
      let above_order = order
    end
    if bottom gt below
      let below = bottom
      set below_node = $node
      let below_order = order
    end
  end
  let complete = complete and (vecmin(column_nodes) gt 0) and (vecmax(column_nodes) eq vecmin(column_nodes))
  let complete = complete and (scanned_nodes eq 4 * column_nodes[0] + 2)
  let order = order + 1
end
if complete
  echo highest node above vdd: $above_node in run $&above_order
  echo lowest node below vss: $below_node in run $&below_order
  let node_above_vdd_mv = 1000 * above
  let node_below_vss_mv = 1000 * below
  print scanned_nodes node_above_vdd_mv node_below_vss_mv
else
  echo node scan incomplete: $&scanned_nodes nodes, columns $&column_nodes
end
.endc
.end
