* time-step guard for the macro transients
* The pattern and active benches run with loose tolerances (reltol=3e-3, trtol=7). Under them
* ngspice stepped 0.4 ns at a time through the sense amplifiers' decision, and at ff columns
* holding the same bitline levels resolved to different words. ngspice lands on every corner of a
* source and shortens its step there, so these two unconnected sources put a corner every 0.25 ns
* from 10.25 to 12 ns of each 20 ns cycle (the cycles start at 30 ns). At ff the buffered sae
* crosses half supply near 10.6 ns; the window leaves 1.4 ns after that for the slower corners,
* whose sense time (sae to dout) is at most 0.71 ns.
vsense_steps0 sense_steps0 0 pulse(0 1 40.25n 0.25n 0.25n 0.25n 20n)
vsense_steps1 sense_steps1 0 pulse(0 1 41.25n 0.25n 0.25n 0.25n 20n)
