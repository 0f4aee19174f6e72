* clock to Q of the registers behind the bench cores' outputs, rising and falling, from the kit's
* Liberty (sky130_fd_sc_hd, libs.ref/sky130_fd_sc_hd/lib), read from the CLK rising_edge tables of
* pin Q at a 0.1 ns clock slew with the file's own buf_2 A capacitance as load
* rd_en, wr_en, sae, sense_window, cyc and the cores' addr, din and ben leave reset flops (dfrtp_1), and pdis,
* wd_en and wa_en leave flops reset on the clock (dfxtp_1)

* sky130_fd_sc_hd__ss_n40C_1v44.lib, load 1.46 fF
.param ss_n40c_1v44_dfrtp_rise=0.987n ss_n40c_1v44_dfrtp_fall=1.130n
+ ss_n40c_1v44_dfxtp_rise=1.048n ss_n40c_1v44_dfxtp_fall=0.859n

* sky130_fd_sc_hd__ss_n40C_1v60.lib, load 1.56 fF
.param ss_n40c_1v60_dfrtp_rise=0.659n ss_n40c_1v60_dfrtp_fall=0.754n
+ ss_n40c_1v60_dfxtp_rise=0.674n ss_n40c_1v60_dfxtp_fall=0.594n

* sky130_fd_sc_hd__tt_025C_1v80.lib, load 1.73 fF
.param tt_025c_1v80_dfrtp_rise=0.326n tt_025c_1v80_dfrtp_fall=0.365n
+ tt_025c_1v80_dfxtp_rise=0.312n tt_025c_1v80_dfxtp_fall=0.306n

* sky130_fd_sc_hd__ss_100C_1v40.lib, load 1.63 fF
.param ss_100c_1v40_dfrtp_rise=0.905n ss_100c_1v40_dfrtp_fall=1.043n
+ ss_100c_1v40_dfxtp_rise=0.906n ss_100c_1v40_dfxtp_fall=0.805n

* sky130_fd_sc_hd__ss_100C_1v60.lib, load 1.69 fF
.param ss_100c_1v60_dfrtp_rise=0.634n ss_100c_1v60_dfrtp_fall=0.729n
+ ss_100c_1v60_dfxtp_rise=0.624n ss_100c_1v60_dfxtp_fall=0.577n

* sky130_fd_sc_hd__ff_100C_1v95.lib, load 1.86 fF
.param ff_100c_1v95_dfrtp_rise=0.221n ff_100c_1v95_dfrtp_fall=0.244n
+ ff_100c_1v95_dfxtp_rise=0.203n ff_100c_1v95_dfxtp_fall=0.208n

* The file nearest the run's temperature, then its supply, and the slower of two equally near.
* A deck sees only vdd and temper, so ss and fs take the same file, and at 1.5 V and 85 C ff and
* sf both take ss_100C_1v40. The typical corner has no file below 1.8 V and keeps
* tt_025C_1v80 at 1.5 V. temper is known only where a model reads the expression, so each figure
* below chooses its file itself rather than through a parameter of its own.
.param dfrtp_rise={temper < -10 ? (vdd < 1.52 ? ss_n40c_1v44_dfrtp_rise : ss_n40c_1v60_dfrtp_rise)
+ : (temper < 60 ? tt_025c_1v80_dfrtp_rise
+ : (vdd < 1.55 ? ss_100c_1v40_dfrtp_rise
+ : (vdd < 1.78 ? ss_100c_1v60_dfrtp_rise : ff_100c_1v95_dfrtp_rise)))}
.param dfrtp_fall={temper < -10 ? (vdd < 1.52 ? ss_n40c_1v44_dfrtp_fall : ss_n40c_1v60_dfrtp_fall)
+ : (temper < 60 ? tt_025c_1v80_dfrtp_fall
+ : (vdd < 1.55 ? ss_100c_1v40_dfrtp_fall
+ : (vdd < 1.78 ? ss_100c_1v60_dfrtp_fall : ff_100c_1v95_dfrtp_fall)))}
.param dfxtp_rise={temper < -10 ? (vdd < 1.52 ? ss_n40c_1v44_dfxtp_rise : ss_n40c_1v60_dfxtp_rise)
+ : (temper < 60 ? tt_025c_1v80_dfxtp_rise
+ : (vdd < 1.55 ? ss_100c_1v40_dfxtp_rise
+ : (vdd < 1.78 ? ss_100c_1v60_dfxtp_rise : ff_100c_1v95_dfxtp_rise)))}
.param dfxtp_fall={temper < -10 ? (vdd < 1.52 ? ss_n40c_1v44_dfxtp_fall : ss_n40c_1v60_dfxtp_fall)
+ : (temper < 60 ? tt_025c_1v80_dfxtp_fall
+ : (vdd < 1.55 ? ss_100c_1v40_dfxtp_fall
+ : (vdd < 1.78 ? ss_100c_1v60_dfxtp_fall : ff_100c_1v95_dfxtp_fall)))}
