nor8t sense amplifier and read-bitline pre-discharge, unit bench

vdd vdd 0 {vdd}
vss vss 0 0

.param first_level=1.0

* controls, 20 ns read cycles
vsae sae_source 0 pulse(0 {vdd} 10n 150p 150p 4.85n 20n)
rsae sae_source sae 200
vpdis pdis_source 0 pulse({vdd} 0 5n 150p 150p 9.85n 20n)
rpdis pdis_source pdis 200
vvref vref_source 0 0.4
rvref vref_source vref 1k

* read cases: 1.0 V, 0.15 V, 1.0 V, 0.15 V, vdd
* a transmission gate in place of the cell's read path sets rbl to the case level
* and opens at 9.5 ns, so rbl floats while the latch senses
vlevel level 0 pwl 0 {first_level} 25n {first_level} 25.1n 0.15 45n 0.15 45.1n 1.0 65n 1.0 65.1n 0.15 85n 0.15 85.1n {vdd}
vaccess access 0 pulse(0 {vdd} 6n 100p 100p 3.3n 20n)
vaccess_n access_n 0 pulse({vdd} 0 6n 100p 100p 3.3n 20n)
xaccess_n rbl access level vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xaccess_p rbl access_n level vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1

* bitline
crbl rbl 0 40f
xpredischarge pdis rbl vss nor8t_predischarge
xsense sae rbl vref dout vdd vss nor8t_sense_amp

* dout load
cdout dout 0 10f
xload dout vss vss vdd vdd load sky130_fd_sc_hd__inv_1

.tran 0.1n 110n

.control
run
let v = v(vdd)[0]
let half = v/2
compose expected values 1 0 1 0 1
let errors = 0
let worst = 0
let kick = 0

let k = 0
while k < 5
  let start = k*20e-9
  let quiet = start + 9.9e-9
  let sense_from = start + 10e-9
  let sense_to = start + 14.9e-9
  let sample = start + 19e-9
  let hold = start + 29.9e-9

  * dout at the system strobe and just before the next sense
  meas tran dout_sample find v(dout) at=$&sample
  meas tran dout_hold find v(dout) at=$&hold
  if (dout_sample gt half) ne expected[k]
    let errors = errors + 1
  end
  if (dout_hold gt half) ne expected[k]
    let errors = errors + 1
  end

  * floating rbl while sae is high
  meas tran rbl_start find v(rbl) at=$&quiet
  meas tran rbl_top max v(rbl) from=$&sense_from to=$&sense_to
  meas tran rbl_bottom min v(rbl) from=$&sense_from to=$&sense_to
  let kick = max(kick, max(rbl_top - rbl_start, rbl_start - rbl_bottom))

  * The first cycle starts from an unknown latch state, so only the later
  * cycles, where dout must change, give a sense time. A missing edge keeps
  * the 1 s placeholder.
  if k > 0
    let sense = 1
    meas tran sense trig v(sae) val=$&half rise=1 td=$&quiet targ v(dout) val=$&half cross=1 td=$&quiet
    let worst = max(worst, sense)
  end
  let k = k + 1
end

* discharge of the last case, rbl at vdd
let discharge = 1
meas tran discharge trig v(pdis) val=$&half rise=1 td=90n targ v(rbl) val=0.01 fall=1 td=95n

let sense_ns = worst*1e9
let read_errors = errors
let kickback_mv = kick*1e3
let discharge_ns = discharge*1e9
print sense_ns read_errors kickback_mv discharge_ns

* offset: the first case is rerun with rbl at vref plus a shift, and the
* shift that flips the decision is bisected over +-100 mV. The search
* vectors live in the const plot because every rerun makes a new plot.
let reference = v(vref_source)[0]
set half_value = "$&half"
set reference_value = "$&reference"
setplot const
let half = $half_value
let reference = $reference_value
let low = -0.1
let high = 0.1
let step = 0
while step < 8
  let middle = (low + high)/2
  let level = reference + middle
  alterparam first_level = $&level
  reset
  tran 0.1n 20n
  meas tran decision find v(dout) at=19n
  if decision gt half
    let const.high = middle
  else
    let const.low = middle
  end
  let const.step = step + 1
end
let offset_mv = (low + high)*500
print offset_mv
.endc
.end
