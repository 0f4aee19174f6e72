* time-step guard for the macro transients
* The pattern and active benches run with loose tolerances (reltol=3e-3, trtol=7). Under them
* ngspice stepped 0.4 ns at a time through the sense amplifiers' decision, and at ff columns
* holding the same bitline levels resolved to different words. ngspice lands on every corner of a
* source and shortens its step there, so these unconnected sources put a corner every 0.25 ns
* through the decision of each 20 ns cycle (the cycles start at 30 ns). At ff sae rises at its
* register 0.22 ns after the clock and its buffer takes 0.26 ns, so the buffered sae reaches the
* columns near 10.5 ns. The corners start at 10.25 ns and run to 12 ns, which covers tt and ff.
vsense_steps0 sense_steps0 0 pulse(0 1 40.25n 0.25n 0.25n 0.25n 20n)
vsense_steps1 sense_steps1 0 pulse(0 1 41.25n 0.25n 0.25n 0.25n 20n)

* Below 1.7 V (ss, fs and sf, and every corner at 1.5 V) the decision comes later. At ss and
* 1.5 V sae rises at its register 0.99 ns after the clock, its buffer takes 0.49 ns already at
* 1.6 V, and the sense amplifier takes 1.11 ns, so dout settles near 13 ns. Two more sources
* carry the corners on to 14 ns there, and above 1.7 V they start after the run.
vsense_steps2 sense_steps2 0 pulse(0 1 {vdd < 1.7 ? 42.25n : 1} 0.25n 0.25n 0.25n 20n)
vsense_steps3 sense_steps3 0 pulse(0 1 {vdd < 1.7 ? 43.25n : 1} 0.25n 0.25n 0.25n 20n)
