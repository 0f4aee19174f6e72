Design notes
============

Each note records a failure met while designing the first cut, its cause and the fix taken, or
why it is still open. The runs named are ``signoff sim`` runs of the project's benches.

Row half-select flipped the cell at ss
--------------------------------------

The first cell had an hvt P1 of 1.0/0.25 um and an lvt N3 of 0.55/0.5 um. With the rails on and
an open wordline on a grounded wbl, N3 carried about 100 uA at ss, 1.6 V, -40 C against 45 uA
for P1, so q fell through the trip and the cell flipped. N3 is now 0.42/0.7 um and P1 a
pfet_01v8 of 2.5/0.25 um, which holds q near 0.82 V at ss (``half_select``, row_margin_mv).
An hvt P1 wide enough to do the same would have doubled the cell's width.

Write of 1 stalls at the cold slow corners
------------------------------------------

At ss and fs, 1.6 V, -40 C, N3 passes a 1 onto q against N1, which still conducts into the
floating vvss. With the other 15 cells of the column at 0, their q nodes hang on vvss through
their own N1 devices, so vvss barely rises and N1 takes all of N3's current once q reaches
about 0.65 V. That is above the right inverter's static trip (0.57 V), but N2 then has under
0.1 V of overdrive and cannot pull qb down within the phase, so the write does not complete.
A longer N1 (L = 3 to 8 um) did not help, because its gate capacitance loads qb and slows the
same pull-down. This case stays open in ``signoff/pending`` (write_time, write_margin and the
pattern at ss and fs).

Three sizings were tried against it. An N1 of L = 4 to 8 um stalled q at 0.60 to 0.65 V. An N1
of L = 3 um with an lvt N2 of 2.0/0.5 um lowered the trip to 0.54 V at ss and let the write
finish at ss in 5.3 ns, after the wordline had closed, but it still failed at fs, and the
larger N2 gate on q slowed the write of 0 beside 15 ones to 2.88 ns at tt, over the 2.5 ns limit,
so it was not kept. What is left to try is a vvss capacitor sized against the single-0 column
rather than as large as it is now, and an N3 wide enough to pass more current near the trip
with a P1 widened to match.

Pattern bench time
------------------

The first pattern bench took about 38 minutes at tt. XSPICE devices make ngspice force the
truncation tolerance to 1, and the sequencer's analog clock restarted the time step at every
edge. The bench now generates the clock inside the Verilog bench core and sets ``xtrtol=7`` and
``reltol=3e-3``, which cut the time points of a 110 ns window from 2234 to 445.

Time reversal reported by the Icarus shim
-----------------------------------------

With the clock inside the Verilog, ngspice's Icarus shim printed "time reversal" errors when a
rejected analog step ended on a Verilog event, and a run with any ngspice error is void. The
shim only reports a back-up of more than one Verilog time unit, so the co-simulated Verilog
uses a 100 ps precision.

Active current over the limit
-----------------------------

The first control buffers tapered to a 50 um output PMOS, sized for 250 fF. The column controls
carry 50 to 130 fF, so most of the buffers' switched charge was their own. The active_current
bench gave 212.7 uA at tt against 200 uA. With the buffers scaled down by about three (16 um
output PMOS) it gives 173.3 uA, and the full-word figure fell from 172.3 to 129.9 uA.

Standby operating point
-----------------------

With two macros and the transistor-level sequencer, the operating point did not converge within
several minutes with ngspice's default sparse solver. The sign-off configuration runs every
bench with KLU, with which it converges at once.

Wrong reads at ff in the pattern bench
--------------------------------------

The whole sign-off run of CI gave 4 bit errors in the pattern at ff, 1.98 V, 85 C, where every
bench of the column and the sense amplifier had passed. A rerun that saved the inner nodes gave 5:
in the read of word 14 in the last pass, five columns read 1 over a read bitline at 0 V against
a vref of 0.4 V, while the other columns with the same bitline level read 0. The run had taken
steps of 0.4 to 0.45 ns straight through the sense amplifiers' decision, so both StrongARM outputs
rose together to 0.85 V and fell to whichever side the rounding gave. The bench runs with
``reltol=3e-3`` and ``trtol=7`` for its run time (see "Pattern bench time"); a rerun without
device bypass gave 8 errors, so bypass was not the cause. The pattern and active benches now
include ``benches/sense_steps.inc``: two unconnected pulse sources whose corners, every 0.25 ns
from 10.25 to 12 ns of each cycle, make ngspice shorten its step while sae rises and the sense
amplifiers resolve. With them ``signoff sim`` of the pattern reads all 768 bits at ff and at tt,
at the corner's supply and at 1.5 V, and a run takes about 43 % more time points (9863 against
6887 at ff) and 523 s on one core at ss.

Negative sequencer current in the standby bench
-----------------------------------------------

The standby bench gave the sequencer's supply a current of -3 nA, which lowered the figure. Its
supply currents, saved step by step, alternated in sign at every 1 ns step: by about 0.3 uA on
the macro holding ones and 1.3 uA on the sequencer, around true leakages of tens of nA. That is
the ringing of the trapezoidal rule on a circuit at rest, and the 100 ns averages kept part of
it. The bench now integrates with Gear's method. ``signoff sim`` at ff then gives 5.5 nA for the
sequencer, near the 5.2 nA of the operating point, 30.5 nA for the macro holding ones and
27.3 nA for the one holding zeros.
