* time-step guard for the macro transients
* Under reltol=3e-3 ngspice stepped 0.4 ns at a time through the sense amplifiers' decision, and
* at ff columns holding the same bitline level read different words. Every breakpoint cuts the
* step, so the rise of sense_window's register starts a breakpoint every 0.25 ns for 7.75 ns:
* eight 0.5 ns pulses, 1 ns apart, into an unconnected dac_bridge with 0.25 ns edges. That spans
* the self-timed decision from ff (about 1.5 ns after sense_window) to the sequencer's own sae at
* ss and 1.5 V (dout 2.3 ns after sae), and adds nothing to write cycles. A guard started by the
* sense timer's own output came too late at ff, because ngspice stepped over the detector, the
* sae buffer and the start of the decision at once.
.model guard_late d_inverter rise_delay=0.5n fall_delay=0.5n input_load=1f
.model guard_pulse0 d_and rise_delay={dfrtp_rise} fall_delay={dfrtp_rise} input_load=1f
.model guard_pulse1 d_and rise_delay={dfrtp_rise + 1n} fall_delay={dfrtp_rise + 1n} input_load=1f
.model guard_pulse2 d_and rise_delay={dfrtp_rise + 2n} fall_delay={dfrtp_rise + 2n} input_load=1f
.model guard_pulse3 d_and rise_delay={dfrtp_rise + 3n} fall_delay={dfrtp_rise + 3n} input_load=1f
.model guard_pulse4 d_and rise_delay={dfrtp_rise + 4n} fall_delay={dfrtp_rise + 4n} input_load=1f
.model guard_pulse5 d_and rise_delay={dfrtp_rise + 5n} fall_delay={dfrtp_rise + 5n} input_load=1f
.model guard_pulse6 d_and rise_delay={dfrtp_rise + 6n} fall_delay={dfrtp_rise + 6n} input_load=1f
.model guard_pulse7 d_and rise_delay={dfrtp_rise + 7n} fall_delay={dfrtp_rise + 7n} input_load=1f
.model guard_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=0.25n t_fall=0.25n

aguard_late sense_window_d guard_late_d guard_late
aguard_pulse0 [sense_window_d guard_late_d] guard_pulse0_d guard_pulse0
aguard_pulse1 [sense_window_d guard_late_d] guard_pulse1_d guard_pulse1
aguard_pulse2 [sense_window_d guard_late_d] guard_pulse2_d guard_pulse2
aguard_pulse3 [sense_window_d guard_late_d] guard_pulse3_d guard_pulse3
aguard_pulse4 [sense_window_d guard_late_d] guard_pulse4_d guard_pulse4
aguard_pulse5 [sense_window_d guard_late_d] guard_pulse5_d guard_pulse5
aguard_pulse6 [sense_window_d guard_late_d] guard_pulse6_d guard_pulse6
aguard_pulse7 [sense_window_d guard_late_d] guard_pulse7_d guard_pulse7
aguard_steps [guard_pulse0_d guard_pulse1_d guard_pulse2_d guard_pulse3_d guard_pulse4_d guard_pulse5_d
+ guard_pulse6_d guard_pulse7_d]
+ [guard_step0 guard_step1 guard_step2 guard_step3 guard_step4 guard_step5 guard_step6 guard_step7]
+ guard_bridge
