Write-back trip of the extracted nor8t column for the real-number model
* a lane without ben: wbl follows rbl through the low-trip inverter, swept by a source on rbl
* alone, apart from the other block runs' columns

vdd vdd 0 {vdd}
vref vref 0 0.4
vclosed closed_source 0 {vdd}
vhigh high_source 0 {vdd}
rclosed closed_source closed 200
rhigh high_source high 200

xtrip 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ closed closed closed closed closed closed closed closed closed closed closed closed closed closed closed closed
+ 0 0 high 0 0 0 vref dout_trip vdd 0 nor8t_column
vtrip xtrip.rbl 0 0

.control
set num_threads=1
dc vtrip 0 1.2 0.005
let half = v(vdd) / 2
meas dc writeback_trip_v when v(xtrip.wbl)=half rise=1
print writeback_trip_v
.endc
.end
