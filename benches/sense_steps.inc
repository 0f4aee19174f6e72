* time-step guard for the macro transients
* The pattern and active benches run with loose tolerances (reltol=3e-3, trtol=7). Under them
* ngspice stepped 0.4 ns at a time through the sense amplifiers' decision, and at ff columns
* holding the same bitline levels resolved to different words. ngspice lands on every corner of a
* source and shortens its step there, so these two unconnected sources put a corner every 0.25 ns
* from 10.25 to 12 ns of each 20 ns cycle (the cycles start at 30 ns), where sae rises and the
* sense amplifiers resolve at every corner.
vsense_steps0 sense_steps0 0 pulse(0 1 40.25n 0.25n 0.25n 0.25n 20n)
vsense_steps1 sense_steps1 0 pulse(0 1 41.25n 0.25n 0.25n 0.25n 20n)
