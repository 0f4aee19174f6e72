read 1 of the nor8t column's far row, sensed at the replica bitline's self-timed sae

.include spice/nor8t_column.spice
.include spice/nor8t_replica_column.spice

* KLU took about 40 Newton iterations a time point on this deck and stalled at ff, where
* Sparse 1.3 takes 3.6 and gives the same margin within 2 mV, so this deck overrides the solver
.option sparse

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k

* one read cycle, phases of 5 ns
vrd rd_source 0 pwl 0 0 5n 0 5.15n {vdd} 10n {vdd} 10.15n 0
vpd pdis_source 0 pwl 0 {vdd} 5n {vdd} 5.15n 0 15n 0 15.15n {vdd}
vwindow window_source 0 pwl 0 0 5n 0 5.15n {vdd} 15n {vdd} 15.15n 0
vsae sae_source 0 pwl 0 0 10n 0 10.15n {vdd} 15n {vdd} 15.15n 0
vhigh high_source 0 {vdd}
rrd rd_source rd_pin 200
rpd pdis_source pdis 200
rwindow window_source sense_window 200
rsae sae_source sae_pin 200
rself high_source self_timed 200
rrow 0 row_n 200

* rd_en as in the macro, gated by sense_window, with 30 fF of wire and the inputs of the other 15
* drivers
xgate_rd_en rd_pin sense_window 0 rd_en vdd 0 nor8t_enable_gate
cw_rd rd_en 0 52f

* data row 15, on the wire and cells of the other 15 columns, 1.27 fF each as in the drawn column
xdriver row_n rd_en 0 rwl_n wwl vdd 0 nor8t_wordline_driver
cw_wwl wwl 0 19f
cw_rwl rwl_n 0 19f
xrow_load0 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load1 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load2 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load3 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load4 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load5 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load6 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load7 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load8 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load9 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load10 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load11 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load12 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load13 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrow_load14 wwl rwl_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell

* data column: a 1 in row 15 over 0 in the other rows, so no other stack helps rbl up
xdata 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rwl_n
+ 0 0 0 0 pdis sae vref dout vdd 0 nor8t_column
xdout_load dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1
.ic v(xdata.q15)={vdd} v(xdata.q0)=0 v(xdata.q1)=0 v(xdata.q2)=0 v(xdata.q3)=0 v(xdata.q4)=0 v(xdata.q5)=0
.ic v(xdata.q6)=0 v(xdata.q7)=0 v(xdata.q8)=0 v(xdata.q9)=0 v(xdata.q10)=0 v(xdata.q11)=0 v(xdata.q12)=0
.ic v(xdata.q13)=0 v(xdata.q14)=0
* the output latch starts at 0, so that the read of a 1 shows its dout edge
.ic v(xdata.xsense_q)=0 v(xdata.xsense_qn)={vdd}

* replica wordline across the 16 columns to the replica column, loaded as in the macro
xreplica_driver rd_en enable rwl_rep_n driver_vdd 0 nor8t_replica_driver
cw_rwl_rep rwl_rep_n 0 20f
xrep_load0 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load1 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load2 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load3 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load4 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load5 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load6 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load7 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load8 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load9 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load10 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load11 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load12 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load13 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell
xrep_load14 0 rwl_rep_n 0 0 vdd 0 vdd 0 0 vdd nor8t_bitcell

* replica column and sense timer
xreplica rwl_rep_n pdis rbl_rep replica_vdd 0 nor8t_replica_column
* the replica's idle output latch would otherwise start between its states and draw current
.ic v(xreplica.xsense_q)=0 v(xreplica.xsense_qn)={vdd}
xtimer sae_pin sense_window self_timed rbl_rep sae_timed enable timer_vdd 0 nor8t_sense_timer

* supplies of the replica path, apart for its share of the active current
vdriver_supply vdd driver_vdd 0
vreplica_supply vdd replica_vdd 0
vtimer_supply vdd timer_vdd 0

* sae buffer into the data column and the other 15 columns' inputs
xsae_buffer sae_timed sae vdd 0 nor8t_buffer
cw_sae sae 0 94f

* static trip: a second timer whose detector input is swept in a dc analysis after the read,
* in runs without mismatch only, because its row is nominal and the sweep doubles a sample's time
vmismatch mismatch_switch 0 {MC_MM_SWITCH}
vstatic static_source 0 0
rstatic static_source static 200
xstatic_timer 0 sense_window self_timed static static_sae static_enable vdd 0 nor8t_sense_timer
xstatic_load static_sae 0 0 vdd vdd static_load sky130_fd_sc_hd__inv_1

.tran 0.1n 20n

.control
* a detector that never trips keeps these, and shows as the rest of the cycle
let trip = 15n
let trip_level = 0
run
let supply = @vdd[dc]
let half = supply / 2
meas tran sae_delay trig v(rd_pin) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran rbl_sae find v(xdata.rbl) when v(sae)=$&half rise=1
meas tran vref_sae find v(vref) when v(sae)=$&half rise=1
meas tran trip trig v(rwl_rep_n) val=$&half fall=1 targ v(xtimer.detect_n) val=$&half fall=1
meas tran trip_level find v(rbl_rep) when v(xtimer.detect_n)=$&half fall=1
meas tran replica_peak max v(rbl_rep) from=5n to=15n
meas tran dout_delay trig v(rd_pin) val=$&half rise=1 targ v(dout) val=$&half rise=1
meas tran dout_end find v(dout) at=19n
meas tran driver_charge integ i(vdriver_supply) from=0 to=20n
meas tran replica_charge integ i(vreplica_supply) from=0 to=20n
meas tran timer_charge integ i(vtimer_supply) from=0 to=20n
let read1_margin_mv = 1000 * (rbl_sae - vref_sae)
let sae_ns = 1e9 * sae_delay
let trip_ns = 1e9 * trip
let replica_trip_pct = 100 * trip_level / supply
let replica_peak_pct = 100 * replica_peak / supply
let dout_ns = 1e9 * dout_delay
let read_errors = dout_end lt half
* one read in every two 20 ns cycles, as in the active current's alternating pattern
let replica_current_ua = 1e6 * (driver_charge + replica_charge + timer_charge) / 40n
print read1_margin_mv sae_ns trip_ns replica_trip_pct replica_peak_pct dout_ns read_errors replica_current_ua

* The dc sweep makes a new plot, so its bounds and the half level go over as strings.
let mismatch = v(mismatch_switch)[0]
if mismatch lt 0.5
  let low = 0.35 * supply
  let high = 0.75 * supply
  set half_value = "$&half"
  set supply_value = "$&supply"
  set low_value = "$&low"
  set high_value = "$&high"
  dc vstatic $low_value $high_value 10m
  let static_level = 0
  meas dc static_level when v(xstatic_timer.detect_n)=$half_value fall=1
  let trip_pct = 100 * static_level / $supply_value
  print trip_pct
end
.endc
.end
