* time-step guard for the macro transients
* Under reltol=3e-3 ngspice stepped 0.4 ns at a time through the sense amplifiers' decision, and
* at ff columns holding the same bitline level read different words. Every breakpoint cuts the
* step, so the sense timer's output, bridged ahead of the sae buffer, starts a breakpoint every
* 0.25 ns for 2.75 ns: three 0.5 ns pulses, 1 ns apart, into an unconnected dac_bridge with
* 0.25 ns edges. That follows the self-timed decision at every corner and adds nothing to write
* cycles. The deck names its macro xmacro.
aguard_sense [xmacro.sae_timed] [guard_sense_d] input_bridge
.model guard_late d_inverter rise_delay=0.5n fall_delay=0.5n input_load=1f
.model guard_first d_and rise_delay=1p fall_delay=1p input_load=1f
.model guard_second d_and rise_delay=1n fall_delay=1n input_load=1f
.model guard_third d_and rise_delay=2n fall_delay=2n input_load=1f
.model guard_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=0.25n t_fall=0.25n

aguard_late guard_sense_d guard_late_d guard_late
aguard_first [guard_sense_d guard_late_d] guard_first_d guard_first
aguard_second [guard_sense_d guard_late_d] guard_second_d guard_second
aguard_third [guard_sense_d guard_late_d] guard_third_d guard_third
aguard_steps [guard_first_d guard_second_d guard_third_d]
+ [guard_first_step guard_second_step guard_third_step] guard_bridge
