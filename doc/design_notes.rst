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
same pull-down.

Three sizings were tried against it. An N1 of L = 4 to 8 um stalled q at 0.60 to 0.65 V. An N1
of L = 3 um with an lvt N2 of 2.0/0.5 um lowered the trip to 0.54 V at ss and let the write
finish at ss in 5.3 ns, after the wordline had closed, but it still failed at fs, and the
larger N2 gate on q slowed the write of 0 beside 15 ones to 2.88 ns at tt, over the 2.5 ns limit,
so it was not kept. Every one of these cells had to keep row half-select, where P1 holds a 1
against an open N3 on a grounded wbl, and that ratio kept N3 weak. The write-back of the lane
not written removes it, and the cell was re-sized without it (next note).

Cell sizing for the write-back
------------------------------

With the write-back in place, a half-selected cell sees its own value on wbl, so N3 can be as
strong as the write of 1 needs. The cell was re-sized by a sweep of 22 sizings. Each sizing
was a copy of the bitcell netlist (and of the write driver, for the vvss capacitor) named in a
scratch sign-off configuration, and every bench ran through ``signoff sim`` at one corner at a
time: ``write_margin`` and ``hold_snm`` at 1.6 V, ``column_timing`` and ``half_select`` at the
corner's supply, and a passed-level case in a column of zeros. The first sizing took N3 and N2
as wide lvt devices and P1 and N1 small, as the plan's sizing rules suggest. The sweep then
varied N1's length, N3's and N2's width and length, P2's length and the vvss capacitor. The
table gives the main steps, with nominal figures (no mismatch) and N1 of 0.42 um and P1 an
hvt device of 0.42/0.15 um throughout.

.. list-table::
   :header-rows: 1

   * - N1 L
     - P2 L
     - N2 W/L
     - N3 W/L
     - vvss cap
     - write margin, fs
     - write time, ss
     - pass level minus trip, zeros, fs
     - vvss margin, ss
     - hold SNM, sf
   * - 0.15
     - 0.35
     - 1.0/0.35
     - 1.0/0.15
     - 32 fF
     - 214 mV
     - 0.92 ns
     - not run
     - 97 mV
     - 483 mV
   * - 0.5
     - 0.35
     - 1.0/0.35
     - 1.0/0.15
     - 32 fF
     - 164 mV
     - 1.20 ns
     - not run
     - 135 mV
     - 482 mV
   * - 0.5
     - 0.35
     - 1.5/0.35
     - 2.0/0.15
     - 64 fF
     - 230 mV
     - 0.50 ns
     - 218 mV
     - 361 mV
     - 464 mV
   * - 0.5
     - 0.35
     - 1.5/0.35
     - 2.0/0.35
     - 64 fF
     - 222 mV
     - 0.68 ns
     - 215 mV
     - 315 mV
     - 464 mV
   * - 0.5
     - 1.0
     - 2.0/0.35
     - 2.0/0.35
     - 64 fF
     - 230 mV
     - 1.48 ns
     - 260 mV
     - 208 mV
     - 407 mV
   * - 0.5
     - 1.0
     - 3.0/0.35
     - 2.0/0.35
     - 64 fF
     - 242 mV
     - 1.75 ns
     - 265 mV
     - 234 mV
     - 391 mV
   * - 0.5
     - 1.5
     - 3.0/0.35
     - 2.5/0.35
     - 64 fF
     - 246 mV
     - 2.26 ns
     - 282 mV
     - 239 mV
     - 379 mV
   * - 0.5
     - 2.0
     - 3.0/0.35
     - 2.0/0.35
     - 64 fF
     - 218 mV
     - 3.34 ns
     - 270 mV
     - 172 mV
     - 368 mV
   * - 0.5
     - 0.7
     - 3.0/0.35
     - 2.0/0.35
     - 96 fF
     - 238 mV
     - 1.33 ns
     - 250 mV
     - 294 mV
     - 406 mV
   * - 0.5
     - 0.7
     - 2.0/0.35
     - 2.0/0.35
     - 96 fF
     - 226 mV
     - 1.11 ns
     - 245 mV
     - 274 mV
     - 421 mV

The last row was kept, with P2 and the read stack widened later for the drawn bitline (see
"Write-back too slow on the drawn bitline at ss and 1.5 V"). A short N1 passes more of N3's current into the floating vvss, so a
single 0 in a written column rises with vvss toward the trip. A longer N1 cures that, and a
wider N2 and N3 end the write sooner, which bounds the same charge. N3 and N2 at L = 0.35 um
carry more current near threshold than at 0.15 um and leak far less at ff, 85 C. A longer P2
lowers the trip and so raises the pass margin, but it slows the write of 0 (qb rises through
P2 alone), and beyond L = 1.0 um the write time at ss nears its limit. Before that widening, the kept cell's
write margin under 30 mismatch samples was 190 mV at fs and 211 mV at ss (mean minus 3 sigma),
and its hold SNM at sf 407 mV.

The passed level in a column of zeros stays short of the 300 mV that the plan budgets at fs,
-40 C. At that corner N3 passes about 0.78 V whatever its width, because it ends the phase as
a source follower near its own threshold, and the right inverter's trip is pinned near 0.5 V by
the sum of its thresholds. The best sizing of the sweep reached 282 mV at the cost of a 2.26 ns
write time. The row stays in ``signoff/pending`` with the kept cell's figure.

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

On the drawn column the operating point took most of the run again. In the CI run of
26 December 2026 the standby bench took 1853 s, and its log shows dynamic gmin stepping starting
only after about 14 minutes of failed direct Newton iterations. With ``noopiter`` ngspice goes
straight to gmin stepping: a copy of that run folder took 1011 s and gave the same currents to
every printed digit (0.0738 uA in all). A copy started from the initial conditions alone
(``uic``, 117 s) gave 0.0784 uA, and its current was still falling at 800 ns, because latches
without an initial condition start between their states. That was not kept.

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
6887 at ff) and 523 s on one core at ss. The guard was later started by sae instead (see "Pattern
bench cost on the drawn column").

Negative sequencer current in the standby bench
-----------------------------------------------

The standby bench gave the sequencer's supply a current of -3 nA, which lowered the figure. Its
supply currents, saved step by step, alternated in sign at every 1 ns step: by about 0.3 uA on
the macro holding ones and 1.3 uA on the sequencer, around true leakages of tens of nA. That is
the ringing of the trapezoidal rule on a circuit at rest, and the 100 ns averages kept part of
it. The bench now integrates with Gear's method. ``signoff sim`` at ff then gives 5.5 nA for the
sequencer, near the 5.2 nA of the operating point, 30.5 nA for the macro holding ones and
27.3 nA for the one holding zeros.

Write-back too slow on the drawn bitline at ss and 1.5 V
--------------------------------------------------------

The extracted column's rbl carries 23.5 fF of wiring (10.7 fF to vss and the substrate, 5.8 fF to
its own wbl), where the schematic had estimated 10 fF. With the read stack of two hvt devices of
0.42/0.15 um, the read 1 of a half-selected cell then reached the write-back inverter's trip so
late at ss, 1.5 V, -40 C that its wbl stood at 31 % of VDD when wwl crossed 50 %
(``write_time``, writeback_pct). Three fixes were tried on copies of the extracted netlist and of
the layout:

- A lower and faster write-back inverter (its NMOS 1.5 and 3.0 um wide, or its PMOS at L = 0.5
  or 2 um) raised the level only to 39 to 44 %, because the bitline itself rises too slowly.
- A read stack of svt devices drew the current, but the svt devices share their diffusion with
  the hvt P2, and the layout broke the spacing between a pFET and the hvt implant (hvtp.4).
- A read stack of hvt devices of 0.84/0.15 um gave 100 %, but P2 beside it in the same
  diffusion stayed 0.42 um wide, and its gate poly ran past the wider diffusion (poly.4).

The kept fix widens P4, P5 and P2 to 0.84 um, so that the p row of the bitcell is one diffusion
height (the cell grows from 4.51 to 4.93 um). P2 keeps L = 0.7 um. At ss and 1.5 V the
written-back wbl now stands at 99.7 % of VDD at wwl 50 %, and the read bitline rises 300 mV in
0.63 ns at ss. The wider P2 costs about 30 mV of nominal write margin at fs (197 mV) and 10 mV of
pass margin at ss (295 mV).

Pattern bench cost on the drawn column
--------------------------------------

A pattern run on the extracted column cost far more than the 12 core-minutes budgeted for it:
1343 s of analysis at ss in CI, against 523 s at ss in the first sign-off. The cost is in the
transient, not in reading the deck. Under signoff's start-up file ``rusage`` reports 11 s of
subcircuit and parameter expansion for the 507,726-line deck of the final netlists. The 284 s of
expansion noted earlier were not seen again.

The transient was measured on copies of an ss run folder cut to the first 675 ns (32 cycles),
with ``rusage all``. Every load evaluates about 3,500 kit transistors (13.7 ms), and ngspice
takes close to five Newton iterations a time point. Device bypass saves a fifth of the load
time. The time points come from three places in each cycle: the breakpoints of the bridged
register outputs at each clock edge (each register's rise and fall land at their own times),
the truncation-error steps while the bitlines and the write-back move, and the step guard.

.. list-table::
   :header-rows: 1

   * - Deck change (ss, first 675 ns)
     - Time points
     - Analysis, s
   * - as in CI, fixed guard every 0.25 ns over 10.25 to 14 ns of every cycle
     - 5239
     - 399
   * - no guard
     - 3058
     - 276
   * - no guard, no device bypass
     - 3058
     - 324
   * - fixed guard, vntol 0.1 mV and abstol 0.1 nA
     - 5215
     - 379
   * - fixed guard, Gear integration
     - 6422
     - 460
   * - no guard, reltol 5e-3
     - 2713
     - 253
   * - no guard, trtol 15 without xtrtol (ngspice sets 1)
     - 6879
     - 513
   * - no guard, 300 ps bridge edges
     - 2936
     - 281
   * - no guard, one register delay for every output and edge
     - 2223
     - 219
   * - guard started by sae
     - 3310
     - 290
   * - guard started by sae, step cap 1 ns
     - 3138
     - 285

A first attempt ran the fixed guard in read cycles only. It saved about a fifth of the time but
moved clock to dout by up to 98 ps, and was not kept.

The second attempt starts the guard from the core's own sae (``benches/sense_steps.inc``): three
XSPICE pulses into an unconnected dac_bridge put a breakpoint every 0.25 ns for 2.75 ns after the
sae register's clock to Q, in read cycles only. It was kept. Clock to dout of the read of word 1
after word 0 at ss moved from 12.127 ns (fixed guard) to 12.174 ns (sae guard, 1 ns step cap). A
copy of the first 400 ns at reltol 1e-4, trtol 1 and a 0.05 ns step cap gave 12.202 ns, so the new
guard is the nearer of the two. Looser tolerances and a single register delay were not kept,
because they trade the accuracy of the figures or the per-output delays of the review for time. A
copy at ff without any guard read its first 256 bits right, but the wrong reads of "Wrong reads at
ff in the pattern bench" came later in the run, so the guard stays.

With a 1 ns step cap as well, ``signoff sim`` of the whole pattern at ss took 764 s of analysis
(12.9 core-minutes with four runs at once), but the runs at sf and at ff, fs and sf at 1.5 V were
void: the Icarus shim reported time reversals of 0.15 to 0.34 ns at the bench core's clock edges,
where a rejected 1 ns step had backed up over a Verilog event. The cap went back to 0.5 ns, under
which no run has reported one. The whole pattern at ss then took 942 s of analysis (15.9
core-minutes with four runs at once) and 959 s at 1.5 V, and all ten corners read their 768 bits
right.

A third attempt gave each register output the slower of its register's two edges for both, which
halves the distinct edge times. It took 758 s at ss (1 ns cap) against 764 s and moved clock to
dout 0.21 ns later, so it was not kept.

Model bitline time short by a fifth
-----------------------------------

The first model started the read stack's current at the read wordline's 50% point. At tt its
300 mV time was 0.224 ns against 0.275 ns on the extracted column (18.7 %), 13.7 % at ss and
16.8 % at fs, so the model_agreement limit of 15 % was missed. The slope of rbl in the
transistor run was 1.34 V/ns, exactly the block run's 52.4 uA into 39.1 fF, but rbl started
about 45 ps after rwl_n crossed 50%, from 22 mV below ground. The falling pdis and rwl_n couple
rbl down while the hvt access device turns on, and these cancel the stack's first charge until
the wordline edge has ended. The model now starts the current at the end of the edge, half the
rwl_n 90% to 10% fall time (0.115 ns at tt) after its 50% point, and the timing block run
measures that fall time. ``make model`` then gave 0.282 ns at tt (2.34 %), 0.618 ns against
0.627 ns at ss, 0.445 ns against 0.439 ns at sf and 0.356 ns against 0.348 ns at fs. At ff it
gave 0.193 ns against 0.172 ns (12.0 %), because the transistors' rise there exceeds
C_rbl 0.3 V / I_read by 33 ps and the edge term is 53 ps.

Sense amplifier bench void under a stuck latch
----------------------------------------------

With a reset device of the sense amplifier's outputs gated by sae (a planted fault), the
sense_amp bench at ss, ff, sf and fs gave no value, because its sense measure found no dout edge
and signoff voids a run whose failed measure other lines use. The bench already keeps a 1 s
placeholder for a missing edge, so the measure is now listed in the bench's may_fail, and such a
run reports its wrong reads and a sense time of 1e9 ns.

The model bench (77 to 133 s a corner) and the planted faults (378 s of wall time for the three
of the macro's configuration) came after these attempts. The ``.ci/run`` of commit c436f08 on a
clean clone took 54 minutes of wall time and about 330 core-minutes with seven sign-off jobs,
and its pattern run at ss took 1201 s of analysis.

Rail excursions in the column
-----------------------------

The kit's documentation of its 1.8 V devices (SkyWater SKY130 PDK documentation, Device Details,
"1.8V NMOS FET" and "1.8V PMOS FET") gives the range in which the models hold as 0 to 1.95 V for
Vds and Vgs, with at most 0.1 V of forward bias on a PMOS body. The project therefore keeps every
node of the column within 100 mV above vdd (``node_above_vdd``) and 300 mV below vss
(``node_below_vss``) at every corner.

The column bench measures both over its write and read cycles. After the run it asks ngspice for
its list of saved vectors (``display``) and takes the highest and lowest level of every node of
the four column instances and of row 0's two wordlines, so the list follows the names of the
extraction down to the inner nets of the write driver and the sense amplifier. The internal body
nodes of the kit's models (``m.*#body``, ``#dbody`` and ``#sbody``) are not nets of the design
and are left out. The four columns must give the same nonzero count of nodes, and the scan must
cover them all and both wordlines, or the two figures are not printed and their rows fail. A node
that ngspice cannot evaluate stops the deck with an error, which voids the run.

With the first driver the highest node at every corner was the qb of the cell written with 1. In a
write of 1, q rises from 0 through N3 while P2 is still on with qb at its drain. P2 is long
(0.84/0.7 um), and while it conducts its gate capacitance is shared between source and drain, so it
couples q into qb. Until q reaches N2's threshold only the weak P2 pulls qb back. The write
wordline rose in 0.12 ns (10 to 90 %) at ff, q rose 0.6 V in about 0.1 ns, and qb reached 2.24 V. A
write of 0 pulls qb below vss in the same way as q falls. The wiring of the drawn cell plays a
small part. In copies of the extracted netlist at ss, removing the 0.30 fF between q0 and qb0
lowered the peak only from 228 to 220 mV, and removing both wordlines' wiring to qb0 lowered it to
222 mV. A P2 of L = 0.35 um, with the new driver, lowered it from 170 to 115 mV, but that raises
the right inverter's trip.

The write wordline's output PMOS (MPW4) is now 4 um wide instead of 14 um, so wwl rises in 0.46 ns
at ff and 0.65 ns at ss (10 to 90 %), and q rises slowly enough for P2 and N2 to hold qb nearer its
rail. Its 50 % point comes 0.15 ns later at ss, and ``wordline_open`` grows from 0.724 to 0.871 ns
against its 1.0 ns limit. The write time at fs grows from 1.055 to 1.197 ns against 2.5 ns. The
other rows of the column timing, row path and model benches stay met at every corner. The sweep
below was run on copies of the extracted column bench. The ``wordline_open`` figures other than
those at 14 and 4 um are the model bench's 0.724 ns plus the shift of the 50 % point in the column
bench.

.. list-table::
   :header-rows: 1

   * - MPW4 W
     - wordline_open, ss
     - qb above vdd, ss
     - qb above vdd, ff
     - write time, ss
   * - 14 um
     - 0.724 ns
     - 228 mV
     - 256 mV
     - 0.95 ns
   * - 6 um
     - 0.79 ns
     - 192 mV
     - not run
     - 1.07 ns
   * - 4 um (kept)
     - 0.871 ns
     - 170 mV
     - 139 mV
     - 1.22 ns
   * - 3 um
     - 0.95 ns
     - 157 mV
     - 132 mV
     - 1.37 ns
   * - 2 um
     - 1.13 ns
     - 138 mV
     - 102 mV
     - 1.68 ns

Largest excursions of ``write_time`` at each corner's supply, with the node, before and after the
change (``signoff sim`` of the bench, ff at -40 C with ``--at temp=-40``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Above vdd, before
     - Above vdd, after
     - Below vss, before
     - Below vss, after
     - Write time, before and after
   * - tt
     - 248 mV, xb.qb0
     - 183 mV, xa.xcell0_rs
     - 250 mV, xa.qb0
     - 240 mV, xa.xsense_drain_rbl
     - 0.487, 0.517 ns
   * - ss
     - 228 mV, xb.qb0
     - 170 mV, xb.qb0
     - 296 mV, xa.qb0
     - 255 mV, xa.qb0
     - 0.954, 1.219 ns
   * - ff
     - 256 mV, xb.qb0
     - 176 mV, xa.xsense_dout_up
     - 248 mV, xa.xsense_drain_rbl
     - 248 mV, xa.xsense_drain_rbl
     - 0.345, 0.374 ns
   * - ff, -40 C
     - 253 mV, xb.qb0
     - 214 mV, xa.xcell0_rs
     - 264 mV, xa.qb0
     - 241 mV, xa.xsense_drain_rbl
     - 0.317, 0.383 ns
   * - sf
     - 227 mV, xb.qb0
     - 151 mV, xa.xcell0_rs
     - 230 mV, xa.qb0
     - 203 mV, xa.xsense_drain_rbl
     - 0.714, 0.750 ns
   * - fs
     - 213 mV, xb.qb0
     - 183 mV, xa.xsense_dout_up
     - 291 mV, xa.qb0
     - 256 mV, xa.qb0
     - 1.055, 1.197 ns

``node_below_vss`` was met before and still is, at 256 mV at fs at worst (255 mV at ss against 296
mV before). ``node_above_vdd`` is still missed, by 151 to 183 mV at the five corners (183 mV at tt
and fs) and 214 mV at ff, -40 C, and stands in ``signoff/pending``. The nodes left over lie in
drawn blocks, and the wordline edge does not move them:

- The read stack node of a cell written with 0 (xa.xcell0_rs). P5 turns off while qb rises with
  rs at vdd, and the rest of qb's rise and P5's channel charge lift the floating rs, which nothing
  discharges until the next read. It gave 172 mV at tt with the first driver and 183 mV with the
  new one. In a copy with 2 fF added on every rs node it stayed within 86 mV at tt and 97 mV at
  ff, -40 C, but the read-0 margin at tt fell from 389 to 339 mV, because the selected rs shares
  its charge with rbl.
- The read stack nodes of cells that hold 0 on a bitline that reads 1. rbl's rise couples through
  P4 and 68 aF of wiring into rs, which rests at vdd, and lifts it by 130 mV at tt. With 1 fF
  added on rs it stayed within 64 mV.
- The write-back inverter's output (xwrite_rbl_n). As rbl rises, 0.30 fF of wiring and the gate
  overlaps of P11 and N11 lift rbl_n before N11 conducts, and P11 (0.42/1 um) is too weak to hold
  it: 140 mV at tt and 163 mV at ss, and 145 mV at ss without the wiring. A P11 of L = 0.5 um
  held it to 83 mV at ss in a copy, but that raises the write-back inverter's trip, which was not
  checked.
- The sense amplifier's dout_up. When rst rises after a read of 0, the rst-gated pull-up turns
  off with dout_up at vdd and both dout pull-ups off, and the edge lifts the floating node by
  176 mV at ff, 183 mV at fs and 200 mV at ff, -40 C.
- vvdd. The gate of the write driver's header (P8) lifts the floated vvdd by 67 mV at ff as a
  write starts, and the rise of vvss in a write of 1 adds to it (103 mV at ff and 118 mV at ss
  with the new driver, against 93 mV at ff with the first).

Three attempts on the wordline driver did not meet the row:

- The read wordline's rise slowed (MPR3 of 1 um instead of 6.5 um). rwl_n rises with wwl, and at
  ff qb still reached 249 mV against 256 mV, while the read stack node of the cell written with 0
  rose to 176 mV against 159 mV. It was not kept. rwl_n's rising edge lifts that node by about
  40 mV while P5 is still on and P5 pulls it back, so the lasting excursion comes from qb. In a
  cell that holds 0, rs stays near P4's threshold above the low rbl while it is read (0.55 V at
  ff), and rwl_n's rise lifts the floating node to 0.87 V (xb.xcell0_rs), inside the rails.
- MPW4 of 2 um. qb stayed within 138 mV at ss and 102 mV at ff, but ``wordline_open`` at ss would
  be about 1.13 ns against 1.0 ns. It was not kept.
- MPW4 of 3 um. qb reached 157 mV at ss, and ``wordline_open`` at ss would be about 0.95 ns,
  50 ps under its limit, with a write time of 1.37 ns at ss. It was not kept.

The slowest wwl tried (2 um, qb within 102 mV at ff) still leaves these nodes at 109 to 176 mV
at ff, so the row needs changes to the bitcell, the write driver and the sense amplifier, which
all need their layout redrawn. A copy of the extracted column with the new driver and three such
changes together (2 fF on every rs node, P2 of L = 0.35 um, P11 of L = 0.5 um) still gave 88 mV
at sf, 107 mV at tt and 156 to 200 mV at ss, ff, fs and ff, -40 C. What remained was the sense
amplifier's dout_up (up to 200 mV) and qn (107 mV at tt), vvdd (up to 118 mV), qb at ss (113 mV)
and the rs node at ff (115 mV).

Sense amplifier
~~~~~~~~~~~~~~~

The first output stage pulled dout up through MPD1 (gate rst, 4 um) in series with MPD2 (setn)
and MPD3 (qn) in parallel, and dout_up was the node between them. It rose above vdd in two ways,
both when rst rose at the start of a read of 0. With the latch already at 0, MPD2 and MPD3 were
off, and MPD1's channel charge and gate overlap were left on the floating dout_up, which stayed
there until rst fell at the end of the read. With the latch at 1, MPD3 joined dout_up to dout, and
the rising rst lifted both before MND1 conducted (101 mV at tt). Which of the two a run shows
depends on the state in which the operating point leaves the latch of column xa, so the figures
of single runs differ from those of CI (183 mV at fs and 200 mV at ff, -40 C).

qn rose above vdd in a read of 1 with the latch at 0. q rises as soon as setn falls, and qn is then
held only by MPL4, whose gate is q, until MNL3 and MNL4 pull it down. The extraction of the block
alone gives 0.36 fF of wiring between q and qn where the two outputs cross between the NAND gates.
That wiring and dout's rise through MPD3's overlap lifted qn by 100 mV at tt and 121 mV at fs. In a
copy of the extracted tt run with MPD1 already removed, qn reached 87 mV, 61 mV with half of that
wiring capacitance and 42 mV without it. q rises above vdd in the same way in a read of 0 with the
latch at 1.

Three fixes were tried on copies of the ``write_time`` run folders and not kept:

- Capacitance on dout_up. An ideal 5 fF or 10 fF from dout_up to vss left the floating node at 144
  or 118 mV at ff, -40 C, so the node already carries about 18 fF, and 100 mV would take about
  15 fF more. Every read of 0 after a 1 would charge and discharge it, and the active current has
  2.5 uA of headroom.
- The stack reordered, with MPD1 next to dout and MPD2 and MPD3 at vdd. dout_up then floats at vdd
  once qn has risen in a read of 0 after a 1, and reached 135 mV at tt, with dout itself at 139 mV.
  With MPD3 also narrowed to 0.84 um, all of MPD1's channel charge landed on dout_up and dout, which
  reached 231 mV at ff, -40 C.
- Charge compensation was not simulated. The only edge opposite to rst is rstn, which falls before
  rst rises, so a dummy device on rstn would take its charge while MPD1 still holds dout_up at vdd.

The kept stage has no series pull-up. MPD1 is removed, and MPD2 (setn, 4 um hvt) and MPD3 (qn)
pull dout up straight from vdd, so no node of the stage can float above vdd. rst now only pulls
dout down through MND1. In a read of 0 after a 1, MND1 must overcome MPD3 until qn has risen, so
MPD3 becomes a keeper of 0.84 um, which also couples dout's rise far less into qn. The latch
pull-downs MNL1 to MNL4 are widened from 0.42 to 0.84 um, so that q and qn fall sooner after their
inputs rise.

Without MPD1's gate, rst is lighter, and the rise of rstn at the end of a read of 0 lifted it by
109 mV at ss. MNB is widened to 0.84 um, and MCR, a pfet of 1/0.45 um with its gate on vss, puts
about 4 fF back on rst while rst is high. In copies of the ss run, MNB at 0.42 um gave 117 mV on
rst, and an svt MPB 83 mV on rst but 95 mV on q. An nfet capacitor would have suited rst as well,
but the n rows have no room, while the p row above the latch is mostly empty.

In the layout, MPD3 takes MPD1's place over MND1 with its gate on the qn line, and MCR sits in
the p row above the latch. The block keeps its width, height and ports. DRC and LVS of the drawn
columns pass.

Largest excursions of ``signoff sim`` of ``write_time`` at each corner's supply before (commit 6a72fce) and
after the change, with the largest excursion above vdd of a sense amplifier node beside them.
The sense amplifier figures come from copies of the same run folders with a scan of the sense
amplifier's nodes added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Above vdd, before
     - Sense amplifier, before
     - Above vdd, after
     - Sense amplifier, after
     - Below vss, before
     - Below vss, after
   * - tt
     - 182 mV, xa.xcell0_rs
     - 101 mV, xa.xsense_dout_up
     - 182 mV, xa.xcell0_rs
     - 76 mV, xa.xsense_reset
     - 240 mV, xa.xsense_drain_rbl
     - 239 mV, xa.xsense_drain_rbl
   * - ss
     - 172 mV, xa.xsense_dout_up
     - 172 mV, xa.xsense_dout_up
     - 172 mV, xb.qb0
     - 90 mV, xa.xsense_reset
     - 255 mV, xa.qb0
     - 255 mV, xa.qb0
   * - ff
     - 176 mV, xa.xsense_dout_up
     - 176 mV, xa.xsense_dout_up
     - 176 mV, xa.xcell0_rs
     - 67 mV, xa.xsense_qn
     - 255 mV, xc.xsense_drain_rbl
     - 255 mV, xd.xsense_drain_rbl
   * - ff, -40 C
     - 200 mV, xa.xcell0_rs
     - 102 mV, xa.xsense_dout_up
     - 200 mV, xa.xcell0_rs
     - 75 mV, xa.xsense_qn
     - 254 mV, xc.xsense_drain_rbl
     - 254 mV, xc.xsense_drain_rbl
   * - sf
     - 151 mV, xa.xcell0_rs
     - 151 mV, xa.xsense_dout_up
     - 151 mV, xa.xcell0_rs
     - 70 mV, xa.xsense_reset
     - 217 mV, xd.xsense_drain_rbl
     - 217 mV, xd.xsense_drain_rbl
   * - fs
     - 177 mV, xa.xcell0_rs
     - 131 mV, xb.xsense_dout_up
     - 177 mV, xa.xcell0_rs
     - 95 mV, xb.xsense_reset
     - 251 mV, xa.qb0
     - 251 mV, xa.qb0

Every node of the sense amplifier now stays within 100 mV of vdd at every corner. qn and q reach
89 mV at most (q at ss), against 121 mV (qn at fs) before. The highest, reset at fs (95 mV, the
same before), is the inverted sae, lifted through MP1 and MN1 by the bench's sae edge, which
itself overshoots by about 100 mV. ``node_above_vdd`` stays missed, by the read stack node and qb
of the bitcell. The lowest node of the sense amplifier, drain_rbl, is unchanged and within the
300 mV of ``node_below_vss``.

The table gives the other rows of the block before (commit 6a72fce, or the CI of commit 63e0991 where marked)
and after the change. The ``write_time`` figures are from ``signoff sim`` of the bench at each corner, the
``sense_amp`` figures from ``signoff sim`` after and from the same run folders with the earlier
netlist of the amplifier before. Both ``sense_amp`` runs read every case right, and so did all 30
mismatch samples at each of the five corners after the change.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
   * - read0_margin (``write_time``)
     - tt, ss, ff, sf, fs, ff -40 C
     - 388.6, 400.0, 379.1, 390.0, 397.0, 388.8 mV
     - 388.4, 399.9, 378.8, 389.7, 396.8, 389.0 mV
   * - read1_margin (``write_time``)
     - same
     - 911.9, 622.5, 1124, 701.1, 826.7, 974.7 mV
     - unchanged to 0.2 mV
   * - clock to dout (``write_time``)
     - same
     - 7.352, 9.359, 6.780, 8.312, 8.203, 7.146 ns
     - 7.342, 9.345, 6.774, 8.299, 8.188, 7.139 ns
   * - fixed_read_errors
     - ss
     - 0
     - 0
   * - sense_time
     - tt, ss, ff, sf, fs
     - 0.341, 0.711, 0.292, 0.461, 0.449 ns
     - 0.331, 0.655, 0.255, 0.423, 0.412 ns
   * - replica_read1_margin, mean minus 3 sigma of 30 samples
     - ss
     - 542.5 mV
     - 542.3 mV
   * - standby_current
     - ff
     - 0.074 uA (CI)
     - 0.075 uA
   * - active_current
     - tt
     - 197.5 uA (CI)
     - 198.0 uA

Write time, write-back level and bitline rise did not move. Two rows got worse within their limits.
The active current rose by 0.5 uA, with MCR and the wider latch devices switching in reads, and
2.0 uA of headroom remain (the full-word figure fell from 196.9 to 196.0 uA).
The standby current rose from 0.074 to 0.075 uA (the macro holding ones from 0.068 to 0.069 uA),
most likely through the wider latch pull-downs, half of which are off in standby.

The replica margin before is from copies of the sample runs with the extracted columns of commit 6a72fce. A run
of the stage without MCR gave 525.4 mV, with the same nominal margin (685.12 mV) as before. The
samples draw their mismatch in the order of the extracted devices, which each layout change moves,
so single samples moved by up to 45 mV while the nominal figure stayed the same.

``pass_margin`` stays at 240.5 mV at fs (``signoff sim`` of ``half_select`` at fs, and a copy of
that run with the extracted column and amplifier of commit 6a72fce). Not run after the change: the pattern,
reset_write, write_margin and model benches, ``half_select`` at the other corners and
``write_time`` with mismatch.

Bitcell
~~~~~~~

Three nodes of the cell went above vdd, each a node that only a weak or switched-off device holds
when a neighbour moves:

- qb in a write of 1 (xb.qb0). As q rises, its charge reaches qb through P2's gate, N2's overlap
  and N1's channel, which rides up with q and vvss. P2 alone pulls qb back, and it must stay weak
  to keep the right inverter's trip low. At the slow corners q rises over about 0.8 ns, so qb
  settles near where the coupled current meets P2's current, and load on qb helps less than a
  charge share would suggest. In a copy at ss with a P2 of 0.42/0.35 um, a qb load
  of 2.0/0.15 um instead of 1.0/0.15 um lowered qb only from 108 to 100 mV.
- The read stack node of a cell written with 0 (xa.xcell0_rs). P5 turns off while qb is still
  rising, and its channel charge and overlap lift rs, which then floats until the next read.
- The read stack nodes of cells that hold 0 on a bitline that reads 1. rbl's rise couples into
  rs through P4 and the wiring.

A drawn attempt (commit c5e68ba) loaded each node with gate capacitance drawn in the cell and made
P2 smaller:

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Connection and reason
   * - P2
     - pfet_01v8_hvt
     - 0.42/0.65, was 0.84/0.7
     - about half the gate area, so less of q reaches qb; the length keeps the trip at 543 mV at fs
   * - N4
     - nfet_01v8_lvt
     - 2.0/0.27
     - gate qb (P5's gate poly run on down), source and drain vss, shares N2's vss contact
   * - N5
     - nfet_01v8
     - 1.32/0.35
     - gate qb (N1's gate poly run on down), source and drain vss, under N1
   * - P6
     - pfet_01v8_hvt
     - 0.84/0.15
     - gate vss, source and drain rs, between P4 and P5; always on, so it loads rs by its full
       gate capacitance while rs is near vdd

N4 and N5 are inverted only while qb is above their thresholds, which is where the excursion
happens. In a copy of the extracted column at ss with a P2 of 0.42/0.35 um, a P6 of 0.84/0.3 um
and a qb load of 2.0/0.45 um held rs to 59 mV and qb to 78 mV, but the cell's width leaves room
for no more than the sizes above.

That cell kept its 4.9 by 4.93 um outline and its ports. P2's gate started 0.1 um right of N2's,
clear of the full-height vdd diffusion that P5 shares with it, which was the poly.4 error that
had kept P2 at 0.84 um. vdd left the shared source on metal 1, and q ran up to the right
inverter's gate on metal 1, so that qb's li could pass under it to a poly contact on P1's gate,
beyond N3 and clear of P2's longer gate. P6's gate ran under P4's end cap to a contact on the
vss line, and N5's vss arrived on metal 1 across the n row from the vss line, because the
wordline stacks of N3 in two mirrored rows leave no room on the shared bottom edge.

Largest excursions of ``write_time`` at each corner's supply before (commit 6a72fce) and after,
with the node, from ``signoff sim`` of the bench (ff, -40 C with ``--at temp=-40``). The cell's
own highest node comes from copies of the same run folders run by hand with a line that prints
every node's peak. Those copies give the bench's figures too, except for the floating dout_up
at ff (138 mV by hand, 175 mV in ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Above vdd, before
     - Above vdd, after
     - Cell's highest after
     - Below vss, before
     - Below vss, after
   * - tt
     - 182 mV, xa.xcell0_rs
     - 184 mV, xa.xsense_dout_up
     - 92 mV, xb.qb0
     - 240 mV, xa.xsense_drain_rbl
     - 230 mV, xd.xsense_drain_rbl
   * - ss
     - 172 mV, xa.xsense_dout_up
     - 160 mV, xa.xsense_dout_up
     - 94 mV, xb.qb0
     - 255 mV, xa.qb0
     - 245 mV, xd.xsense_drain_rbl
   * - ff
     - 176 mV, xa.xsense_dout_up
     - 175 mV, xa.xsense_dout_up
     - 87 mV, xc.q0
     - 255 mV, xc.xsense_drain_rbl
     - 259 mV, xd.xsense_drain_rbl
   * - ff, -40 C
     - 200 mV, xa.xcell0_rs
     - 129 mV, xb.vvdd
     - 83 mV, xc.q0 and xb.qb0
     - 254 mV, xc.xsense_drain_rbl
     - 251 mV, xd.xsense_drain_rbl
   * - sf
     - 151 mV, xa.xcell0_rs
     - 151 mV, xa.xsense_dout_up
     - 83 mV, xb.qb0
     - 217 mV, xd.xsense_drain_rbl
     - 216 mV, xd.xsense_drain_rbl
   * - fs
     - 177 mV, xa.xcell0_rs
     - 183 mV, xa.xsense_dout_up
     - 92 mV, xb.qb0
     - 251 mV, xa.qb0
     - 229 mV, xa.xsense_drain_rbl

Every node of that cell stayed within 100 mV above vdd at every corner, with the read stack
nodes at 43 to 62 mV. xc.q0 is the 1 of column c rewritten with its own data, which wwl's rise
lifts through N3 (up to 87 mV at ff). The lowest node of the cell is qb in a write of 0, at most
174 mV below vss (ss). ``node_above_vdd`` is still missed, by the sense amplifier's dout_up, the
write-back inverter's output and vvdd, which rose from 117 to 129 mV at ff, -40 C (hand runs) as
qb now falls more slowly in a write of 1.

The rows that moved, from ``signoff sim`` of each bench. The before figures of write_time and
half_select come from runs of commit 6a72fce, the others from the CI of commit 63e0991, whose
cell is the same. Hold SNM and write margin are taken over 30 samples at every corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - After
   * - write_time
     - 2.5 ns
     - 1.22 ns at ss
     - 2.19 ns at ss (1.74 at sf, 1.51 at fs, 1.12 at tt)
   * - read0_margin
     - 250 mV
     - 379 mV at ff (389 at tt)
     - 308 mV at ff (335 at tt)
   * - read1_margin
     - 250 mV
     - 622 mV at ss
     - 603 mV at ss
   * - writeback_level_1v5
     - 90 %
     - 100.0 % at ss
     - 99.7 % at ss
   * - pass_margin (pending)
     - 300 mV
     - 240.5 mV at fs, 295 at ss
     - 242.5 mV at fs, 303 at ss
   * - vvss_retention
     - 200 mV
     - 244 mV at ss
     - 256 mV at ss
   * - vvdd_retention
     - 300 mV
     - 679 mV at fs
     - 613 mV at fs
   * - row_half_select
     - 200 mV
     - 75 mV at sf
     - 76 mV at sf
   * - hold_snm
     - 200 mV
     - 427 mV at sf
     - 408 mV at sf
   * - hold_snm_1v0 (stretch)
     - 100 mV
     - 229 mV at tt
     - 232 mV at tt
   * - write_margin
     - 100 mV
     - 165 mV at fs
     - 138 mV at fs (157 at ss)
   * - replica_bitline
     - 1.5 ns
     - 0.97 ns at ss
     - 0.99 ns at ss
   * - read_bitline, column alone
     - 4.0 ns
     - 0.60 ns at ss
     - 0.61 ns at ss

The write time grew most, because P2 charges the qb load in a write of 0. The read-0
margin fell because P6's charge on rs reaches rbl when a cell holding 0 is read. The write
margin at fs fell because in a write of 1 qb must drop below half of VDD with its load before
wwl closes. The model bench and ``wordline_open`` were not run, as the wordline driver is
unchanged. The pattern, active current and standby benches of the macro were not run. The
drawn columns give DRC 0 and an LVS match, and the column stays at 697.79 um2 (``signoff run``
of the drawn columns' configuration).

Steps toward that cell, on copies of the extracted column unless noted:

- P2 of 0.42/0.35 um with P6 and N4 (drawn, commit 276d300). The cell's nodes stayed within
  88 mV at tt, ss and fs, but the right inverter's trip rose from 536 to 578 mV at fs, and
  ``pass_margin`` fell from 240.5 to 211 mV (``signoff sim`` of half_select at fs).
- P2 of 0.42/0.5 and 0.42/0.6 um gave ``pass_margin`` of 231 and 240.0 mV at fs. At 0.42/0.65 um
  it gave 242.4 mV, and at 0.42/0.7 um 244.5 mV.
- P2 of 0.42/0.65 um with N4 alone left qb at 117 mV at tt and 120 mV at ss. A qb load of
  2.0/0.72 um brought it to 81 and 82 mV, but the write time at ss grew to 2.38 ns against
  2.5 ns, because P2 must charge the load in a write of 0. The drawn N4 and N5 are close to a
  2.0/0.57 um load, which gave 92 mV at ss and 2.19 ns.
- P6 of 0.84/0.15 um, the most that fits between P4 and P5, held rs to 80 mV at tt and 94 mV at
  ff, -40 C in copies, against 77 and 86 mV with 0.84/0.3 um. The drawn cell, with its longer P2
  and both qb loads, gives 52 and 62 mV.

The drawn attempt was not kept, and the cell is the seven-transistor cell of commit 6a72fce.
N4, N5 and P6 are transistors, so the cell would hold ten devices against the seven of the
specification's cell, and the loads nearly double the write time at ss (2.19 ns against
1.22 ns, with 2.5 ns the limit) and take 27 mV off the write margin at fs. With the new sense amplifier, ``signoff sim`` of
``active_current`` at tt gave 200.47 uA with that cell, over the 200 uA limit, against 188.46 uA
with the seven-transistor cell and the new write driver. ``node_above_vdd``
therefore stays missed by the cell's qb in a write of 1 (about 170 mV at ss) and its read stack
node (up to 200 mV at ff, -40 C), with this attempt and the three on the wordline driver on
record.

Write driver
~~~~~~~~~~~~

Three nets of the write driver went more than 100 mV beyond the rails in the column bench, and
each now stays within that at every corner. The nets, their causes and their fixes:

- The write-back inverter's output (rbl_n). P11 (0.42/1 um hvt) is on while rbl is low, so its
  channel, about 3.5 fF, couples rbl to rbl_n, and the same long channel is all that holds rbl_n
  at vdd until N11 conducts. A read of 1 lifted rbl_n by 168 mV at fs, and the predischarge of rbl
  pulled it 228 mV below vss at ss. P11 is now 0.42/0.35 um, with a third of the gate area and
  nearly three times the drive. The inverter's trip rises from 0.45 to 0.50 V at sf and from 0.58
  to 0.67 V at ff (a dc sweep of the inverter alone), still well above a read 0 of 0.1 V, and the
  write-back at ss, 1.5 V reaches 100.1 % of VDD at the wordline's rise against 99.997 % before.
- vvdd. With every cell of the column at 0, vvdd carries little more than the source junctions
  of the 16 P1 devices, and header_off's rise lifted it through the overlap of the 2 um header
  (50 mV at fs). In a write of 1, vvss then rises by 183 mV at fs, and 7.2 fF of wiring between
  the vvdd and vvss lines of the array lifts vvdd by a further 80 mV, to 131 mV in all. The
  header (P8) is now 1 um wide, and MC2, an nfet of 1/1.15 um with its gate on vvdd (9.3 fF in
  inversion), sits beside the footer and shares its source. vvdd stays within 72 mV at fs.
- header_off. When footer_en rises at the end of a write, its edge couples through P7's channel
  into header_off before N7 conducts: 95 mV at fs, and 105 mV with the 1 um header, whose gate
  is a smaller load. N7 is now an lvt device, which conducts earlier in the edge, and P7 is
  0.42 um instead of 0.84 um: 65 mV at fs.

The header's smaller width slows the recovery of vvdd after a write. In column a at fs, whose
other 15 cells hold 1, vvdd is back within 30 mV of vdd 1 ns after the header turns on, against 11
mV before, and well within the 5 ns of phase D. The p row of the header is 1 um lower, so the
write driver and the column (132.69 um) are 1 um shorter. MC2 is as long as fits between the
footer and N12, which shares its drain, and it is only as wide as the footer, because a wider shared diffusion comes too
close to the end of the footer's gate.

The figures of the write driver's nets come from copies of the ``signoff sim`` run folders of
``write_time`` that list every node's excursion. Before and after, with the net of the write
driver that went furthest:

.. list-table::
   :header-rows: 1

   * - Corner
     - Above vdd, before
     - Above vdd, after
     - Below vss, before
     - Below vss, after
   * - tt
     - 136 mV, xb.xwrite_rbl_n
     - 72 mV, xc.xwrite_stack5
     - 170 mV, xd.xwrite_rbl_n
     - 134 mV, xb.xwrite_stack4
   * - ss
     - 153 mV, xb.xwrite_rbl_n
     - 66 mV, xb.vvdd
     - 228 mV, xc.xwrite_rbl_n
     - 139 mV, xb.xwrite_stack4
   * - ff
     - 141 mV, xd.xwrite_rbl_n
     - 89 mV, xc.xwrite_stack5
     - 119 mV, xd.xwrite_rbl_n
     - 95 mV, xa.xwrite_stack2
   * - ff, -40 C
     - 130 mV, xc.xwrite_rbl_n
     - 89 mV, xa.xwrite_wbl_n
     - 200 mV, xb.xwrite_stack4
     - 87 mV, xa.xwrite_stack1
   * - sf
     - 114 mV, xd.xwrite_rbl_n
     - 55 mV, xc.xwrite_stack5
     - 156 mV, xc.xwrite_rbl_n
     - 86 mV, xa.xwrite_stack1
   * - fs
     - 168 mV, xa.xwrite_rbl_n
     - 72 mV, xb.vvdd
     - 222 mV, xc.xwrite_rbl_n
     - 131 mV, xb.xwrite_stack4

The highest net left is stack5, between the pull-ups of the wbl_n gate (89 mV at ff). In a read
of 1 with ben and din high, rd's rise turns P10 off and lifts stack5, which only P9 and P3 in
series hold to vdd. It is inside the limit and was left as it is.

The rows of the whole column, from ``signoff sim`` of ``write_time`` at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - node_above_vdd, before
     - node_above_vdd, after
     - node_below_vss, before
     - node_below_vss, after
   * - tt
     - 182.1 mV, xa.xcell0_rs
     - 181.6 mV, xa.xcell0_rs
     - 239.6 mV, xa.xsense_drain_rbl
     - 223.5 mV, xc.xsense_drain_rbl
   * - ss
     - 172.1 mV, xa.xsense_dout_up
     - 171.6 mV, xb.qb0
     - 254.6 mV, xa.qb0
     - 254.4 mV, xa.qb0
   * - ff
     - 176.1 mV, xa.xsense_dout_up
     - 176.1 mV, xa.xsense_dout_up
     - 255.2 mV, xc.xsense_drain_rbl
     - 255.4 mV, xd.xsense_drain_rbl
   * - ff, -40 C
     - 200.0 mV, xa.xcell0_rs
     - 198.5 mV, xa.xcell0_rs
     - 254.4 mV, xc.xsense_drain_rbl
     - 266.8 mV, xa.xsense_drain_rbl
   * - sf
     - 151.5 mV, xa.xcell0_rs
     - 153.3 mV, xa.xsense_dout_up
     - 217.0 mV, xd.xsense_drain_rbl
     - 217.1 mV, xc.xsense_drain_rbl
   * - fs
     - 177.5 mV, xa.xcell0_rs
     - 183.8 mV, xa.xsense_dout_up
     - 251.5 mV, xa.qb0
     - 251.4 mV, xa.qb0

``node_above_vdd`` stays missed, on nodes of the cell and the sense amplifier. Two figures moved
for reasons outside the write driver:

- At fs, column a's output latch now starts at 0 instead of 1. The bench gives that latch no
  initial state, so the operating point decides it, and a small change anywhere in the column can
  turn it. Its read of 0 then leaves dout_up floating above vdd (183.8 mV, the case described
  above for the sense amplifier), where it had been 124 mV.
- At ff, -40 C the operating point no longer converges with dynamic gmin stepping. True gmin
  stepping starts the transient with rwl_n0 near 1 V and column d's rbl near 1.8 V. The write-back
  time is then measured from the start of the run (2.08 ns), column c's dout is already high
  before its read, so clock to dout is counted as the whole cycle (20 ns), and column a's sense
  amplifier goes to 266.8 mV below vss. Every read still returns the right data. At commit 6a72fce the same
  happens at ff, -40 C, 1.5 V. In a copy of the run with ``gminsteps=0``, which reaches the
  operating point by source stepping, the figures were 198.5 and 254.6 mV, the write-back took
  0.90 ns, clock to dout 7.13 ns, and stack5 was the write driver's highest net (87 mV) with
  stack4 its lowest (200 mV, as before). The bench's operating point needs a fix of its own.

The rows that the write driver bears on, from ``signoff sim`` before and after the change. The
write margin is the mean less three sigma of 30 samples at 1.6 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
     - Limit
   * - write_time
     - tt, ss, ff, sf, fs, ff at -40 C
     - 0.518, 1.217, 0.375, 0.749, 1.199, 0.383 ns
     - 0.518, 1.219, 0.375, 0.748, 1.202, 0.383 ns
     - at most 2.5 ns
   * - writeback_level
     - same six
     - 100.3 to 100.5 %
     - 100.3 to 100.5 %
     - at least 90 %
   * - writeback_level_1v5
     - ss
     - 99.997 %
     - 100.10 %
     - at least 90 %
   * - write_margin
     - fs, ss
     - 165.1, 181.7 mV
     - 167.9, 187.4 mV
     - at least 100 mV
   * - write_margin
     - tt, ff, sf
     - not run
     - 322.1, 412.0, 451.5 mV
     - at least 100 mV
   * - pass_margin
     - tt, ss, ff, sf, fs
     - 427.5, 294.7, 609.0, 416.2, 240.5 mV
     - 427.5, 294.7, 607.9, 416.2, 240.5 mV
     - at least 300 mV
   * - row_half_select
     - tt, ss, ff, sf, fs
     - 67.8, 57.4, 73.3, 74.6, 54.5 mV
     - 68.0, 57.4, 73.3, 74.6, 54.7 mV
     - at most 200 mV
   * - vvss_retention
     - tt, ss, ff, sf, fs
     - 467.7, 244.6, 517.2, 382.0, 263.7 mV
     - 468.1, 244.6, 517.3, 382.0, 263.7 mV
     - at least 200 mV
   * - vvdd_retention
     - tt, ss, ff, sf, fs
     - 914.4, 827.8, 1000.0, 892.0, 678.6 mV
     - 950.8, 852.5, 1048.6, 918.1, 713.2 mV
     - at least 300 mV
   * - reset_in_write, reset_order
     - fs
     - 0 bits, 0.994 ns
     - 0 bits, 0.996 ns
     - 0 bits, at least 0.5 ns

The trades are small: pass_margin at ff lost 1.1 mV, row_half_select at fs gained 0.2 mV, and the
write at fs takes 3 ps longer. pass_margin stays missed at ss and fs by the same amounts as
before. vvdd_retention gained 25 to 49 mV, because the capacitor holds vvdd up during a write. The
read margins of the same bench stayed above 360 mV, and the read bitline rises about 4 % faster,
because P11's smaller gate loads rbl less. DRC and LVS of both drawn columns pass. Not run after
the change: the standby and active current, the pattern, the model, the replica and the macro
benches, and ``make datasheet``, whose column area is now 4.9 um2 smaller.

Attempts not kept, all in copies of the extracted bench with ideal capacitors:

- 5 fF on rbl_n with P11 unchanged held it to 90 mV at tt, but the write-back at tt slowed from
  1.33 to 1.48 ns. P11 of L = 0.5 um with 3 fF on rbl_n gave 69 mV at fs. That size was not
  kept, because in the column at ss, -40 C its model bin gives a negative Dsub and Pclm, which
  ngspice's parameter check rejects (the signoff start-up file turns the check off). The sizes
  now drawn pass the check at every corner.
- The vvdd capacitor without the header's change. With a 2 um header and 10 fF, vvdd reached
  89 mV at fs. With the 1 um header, vvdd reached 109 mV with no capacitor, 88 mV with 5 fF, 73
  mV with 10 fF and 63 mV with 15 fF. The drawn 9.3 fF gave 72 mV.
- P7 at 0.42 um alone, with N7 still svt, left header_off at 93 mV at fs.

Replica column layout
---------------------

The replica column is the data column's own drawing (``col_column``) with ties added in its
top cell. Every wwl is tied to the vss line and rows 0 to 13's rwl_n to the vdd line, each
through a via2 where the metal 3 wordline crosses the metal 2 supply. The write driver's
controls and the sense amplifier's sae and vref are tied to vss the same way, and din through a
via3 onto the tied wd_en line. Rows 14 and 15 are the replica cells, both on rwl_rep_n. In each,
an li bridge joins q to the vdd source beside the right inverter's gate contact, and an li strap
below the n row joins qb to N2's vss source. Row 14 is upright and row 15 mirrored, and the same
straps fit both rows unchanged, because they stay inside the cell and row 13 carries no tie at
the shared edge. A metal 3 jumper, 0.3 um wide at the column's left edge, joins the two rows'
read wordlines. It crosses only the vss line, to avoid adding wire to rbl_rep.

rbl_rep is labelled on the array's metal 2 line, so the bitline gets no added wire. The extracted
rbl_rep carries 25.22 fF of wire, against 25.14 fF on the data column's rbl (the sum of the
extracted capacitors on each net, at commit 17419ca). With one cell, its 300 mV rise in ``replica_read`` matched the data rbl's in
``read_bitline`` within 0.4 % at every corner.

Replica bitline budget
~~~~~~~~~~~~~~~~~~~~~~

The first drawing tied row 15 alone. With the detector's trip at 0.55 of VDD, rbl_rep reached
the trip 1.73 ns after rwl_rep_n 50 % at ss, 1.6 V, -40 C, against the 1.5 ns budget
(``replica_read``). The stack's current falls as the bitline nears VDD, so the time to 0.55 of
VDD was almost three times the 300 mV rise (0.60 ns). A 200 ohm, 150 ps source in place of the
loaded inverter on rwl_rep_n gave 1.73 ns as well. Without its wiring (``--schematic``) the
replica reached the trip in 0.66 ns, so a trip sized on the schematic replica column would fire
far too early. Nothing in the drawing could shorten the time without leaving the data rbl's
loads. The same bench with the trip set by ``--at trip_fraction`` gave 1.39 ns at 0.45 and
1.56 ns at 0.5, so one cell holds the budget at ss only for a trip below about 0.48 of VDD.

The sense timer's detector trips at 54 to 62 % of VDD over the five corners in a static sweep,
and ``replica_read`` now sets the trip at 0.6 of VDD. Two read stacks on the same bitline meet
the budget at every corner. The table gives the time from rwl_rep_n 50 % to the trip on the
extracted replica column (``signoff sim signoff/nor8t_column.toml replica_read --corner C``).
The row 15 column is the first drawing, simulated with the same bench and trip.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rows 14 and 15 tied
     - Row 15 tied
     - 300 mV rise, two cells
   * - tt
     - 0.469 ns
     - 0.904 ns
     - 0.141 ns
   * - ss
     - 0.968 ns
     - 1.884 ns
     - 0.325 ns
   * - ff
     - 0.329 ns
     - 0.630 ns
     - 0.087 ns
   * - sf
     - 0.684 ns
     - 1.310 ns
     - 0.225 ns
   * - fs
     - 0.531 ns
     - 1.032 ns
     - 0.183 ns

The second stack cuts the time by 48 to 49 % at every corner and leaves 0.53 ns of the budget
at ss. Note that the rise is now about half the data rbl's, so the replica tracks a read at twice
its rate rather than matching it.

Replica column beside a data column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wordlines and the periphery's control lines run on metal 3 across the whole column width
in both columns, so a replica column abutted to a data column would tie that row's wordlines,
ben, wd_en, wa_en, sae and vref to the replica's supplies. The replica's tie pads also reach
0.09 um past its left edge on metal 3. The macro must break the metal 3 lines between the two
columns and bridge the supply rails and n-wells across the break.

The extracted replica's q and qb nets of rows 0 to 13 keep Magic's names, because netgen
matches these rows only up to symmetry, so a bench cannot set their states with ``.ic``. Their
access devices are off, and ``replica_read`` leaves them to the operating point.

Macro transients started without an operating point
---------------------------------------------------

The pattern, active, reset and standby transients start with ``uic`` from their ``.ic`` lines,
which set every cell and, since this change, every column's output latch (q at 0 V, qn at VDD).
Without the operating point ngspice no longer clears the row of each ``.ic`` node at every
Newton iteration. Every other node starts at 0 V and settles within the first nanoseconds,
before the first clock edge. The change was measured on the first release's circuit, with
``signoff sim`` at one corner, against the same benches in the CI run of commit 03c2114 on the
same machine:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - With the operating point
     - With uic
   * - pattern, tt
     - 0 bits, clock to dout 11.2008 ns, 1083 s
     - 0 bits, 11.2007 ns, 942 s
   * - pattern, tt, 1.5 V
     - 0 bits, 11.6829 ns, 1227 s
     - 0 bits, 11.7126 ns, 907 s
   * - active_current, tt
     - 193.65 uA, 479 s
     - 193.73 uA, 377 s
   * - reset_write, fs
     - 0 bits, wbl 0.93755 ns after wwl, 122 s of wall time
     - 0 bits, 0.93814 ns, 64 s
   * - standby, ff
     - 0.0738 uA from 300 to 400 ns, 1212 s of wall time
     - 0.0784 uA from 300 to 400 ns, 114 s

The times are analysis times, or wall times where the log gives none, with seven to ten runs
sharing eight cores, so they compare only roughly. The standby figure moved by 6 %, because the
floating read-stack nodes and rails start away from their leakage balance and still drift at
400 ns. With the operating point they start at a balance that the reset and the idle cycle then
disturb, so neither figure had settled. The standby bench therefore runs to 2 us and takes the
current from 1.9 to 2 us, where the same uic run gave 0.0688 uA in 282 s, and it prints the total
over 0.9 to 1 us beside it to show the drift.

Replica bitline sense timer
---------------------------

The sense timer (``nor8t_sense_timer``) fires sae from the replica column's bitline, and the
replica driver (``nor8t_replica_driver``) is the row's read wordline stage with enable in place of
the row select. While sense_window and self_timed are both high, enable holds the replica
wordline open with rd_en. A ratioed detector, an lvt pull-up of 1/0.35 um against an nfet of
0.42/0.5 um, pulls detect_n low once rbl_rep passes its trip. detect sets a latch that only the
fall of sense_window clears, and the latch's output cuts the detector's pull-up, so the detector
draws no current while rbl_rep rests above its trip. enable falls on detect, which closes the
replica wordline. sae_timed is the sequencer's sae or the detection gated by sense_window and
self_timed, made by one complex gate and an inverter from detect, two stages ahead of the
latch, and the latch holds it for the rest of the window.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - sae
     - in
     - the sequencer's sae at the macro pin, phase C of a read
   * - sense_window
     - in
     - high in phases B and C of a read, never in a write
   * - self_timed
     - in
     - static, 1 in the product; at 0 the replica wordline stays shut and sae_timed is sae
   * - rbl_rep
     - in
     - the replica column's bitline
   * - sae_timed
     - out
     - to the sae buffer, falls with sense_window at the start of phase D
   * - enable
     - out
     - to the replica driver, high from the window's start until the detection
   * - vdd, vss
     - supply
     -

Every PMOS that is off in standby is hvt. The NMOS devices that are off in standby are
nfet_01v8, the kit's highest-threshold 1.8 V NMOS.

Testbench
~~~~~~~~~

``benches/replica_margin.sp`` reads a 1 from row 15 of the extracted data column over zeros in
the other rows. Row 15's wordline comes from a wordline driver loaded by 15 bitcells and 19 fF
of wire, and rd_en passes the macro's rd_en gate (with sense_window) into 52 fF for its wire and
the other 15 drivers. The replica driver drives 15 bitcells and 20 fF as the macro's replica
wordline does, then the extracted replica column, the timer and the sae buffer, which drives the
data column's sense amplifier and 94 fF for the other 15 columns. The inputs come through 200
ohm with 150 ps edges. The deck prints the figures
below. The static trip comes from a dc sweep of a second timer's detector input after the
transient, in runs without mismatch only, because its row is nominal and the sweep doubles the
time of a run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - read1_margin_mv
     - data rbl minus vref when sae at the data column crosses 50 %
   * - sae_ns
     - rd_en at the bench pin 50 % to sae at the column 50 %
   * - trip_ns
     - rwl_rep_n 50 % to the detector's output (detect_n) 50 %
   * - trip_pct
     - static trip of the detector, share of VDD
   * - replica_trip_pct
     - rbl_rep when the detector's output crosses 50 % in the read, share of VDD
   * - replica_peak_pct
     - highest rbl_rep in the window, share of VDD
   * - dout_ns
     - rd_en at the bench pin 50 % to dout 50 %
   * - read_errors
     - dout wrong at 19 ns
   * - replica_current_ua
     - supply charge of the replica driver, replica column and timer in the cycle, over 40 ns

Sizing sweep
~~~~~~~~~~~~

The detector's trip and the replica's load were swept at ss, fs and ff, one corner at a time,
on the bench with the replica column as a schematic and 25.4 fF on rbl_rep for its wiring
(the data rbl's extracted wiring), before the drawn replica column replaced both. The wordline
wires were 16 fF. The detectors were T1 (lvt pull-up 1/0.35 um against an nfet of 0.84/0.25 um),
T2 (1/0.35 against 0.42/0.5) and T3 (2/0.35 against 0.42/1). The second replica cell was a
bitcell with q at vdd and qb at vss on rwl_rep_n and rbl_rep beside the column, and the extra
load 12.7 fF, half the data rbl's wiring. Each entry gives ss / fs / ff, nominal.

.. list-table::
   :header-rows: 1

   * - Detector
     - Replica load
     - Static trip, % of VDD
     - rwl_rep_n to detection, ns
     - rd_en to sae, ns
     - rd_en to dout, ns
     - Read-1 margin, mV
   * - T1
     - one cell
     - 52 / 57.9 / 49.4
     - 2.17 / 1.35 / 0.71
     - 3.68 / 2.52 / 1.49
     - 4.62 / 3.10 / 1.79
     - 1031 / 1102 / 1356
   * - T1
     - one cell, 12.7 fF
     - 52 / 57.9 / 49.4
     - 2.74 / 1.70 / 0.89
     - 4.27 / 2.91 / 1.68
     - 5.22 / 3.49 / 1.99
     - 1133 / 1161 / 1456
   * - T1
     - two cells
     - 52 / 57.9 / 49.4
     - 1.17 / 0.75 / 0.40
     - 2.67 / 1.92 / 1.18
     - 3.62 / 2.50 / 1.49
     - 611 / 842 / 1064
   * - T1
     - two cells, 12.7 fF
     - 52 / 57.9 / 49.4
     - 1.47 / 0.92 / 0.50
     - 2.97 / 2.11 / 1.28
     - 3.92 / 2.70 / 1.59
     - 777 / 959 / 1180
   * - T2
     - one cell
     - 54.6 / 62.2 / 59.5
     - 2.38 / 1.51 / 0.91
     - 3.92 / 2.72 / 1.69
     - 4.88 / 3.31 / 1.98
     - 1083 / 1139 / 1459
   * - T2
     - one cell, 12.7 fF
     - 54.6 / 62.2 / 59.5
     - 2.99 / 1.90 / 1.13
     - 4.56 / 3.12 / 1.94
     - 5.50 / 3.70 / 2.26
     - 1157 / 1177 / 1525
   * - T2
     - two cells
     - 54.6 / 62.2 / 59.5
     - 1.32 / 0.86 / 0.52
     - 2.83 / 2.03 / 1.29
     - 3.78 / 2.63 / 1.58
     - 704 / 913 / 1192
   * - T2
     - two cells, 12.7 fF
     - 54.6 / 62.2 / 59.5
     - 1.63 / 1.05 / 0.63
     - 3.17 / 2.25 / 1.41
     - 4.12 / 2.85 / 1.70
     - 865 / 1017 / 1300
   * - T3
     - one cell
     - 57.8 / 67.7 / 70.5
     - 2.70 / 1.78 / 1.22
     - 4.30 / 3.02 / 2.03
     - 5.25 / 3.60 / 2.35
     - 1135 / 1170 / 1537
   * - T3
     - one cell, 12.7 fF
     - 57.8 / 67.7 / 70.5
     - 3.33 / 2.21 / 1.49
     - 4.94 / 3.48 / 2.30
     - 5.89 / 4.06 / 2.59
     - 1177 / 1192 / 1565
   * - T3
     - two cells
     - 57.8 / 67.7 / 70.5
     - 1.51 / 1.00 / 0.70
     - 3.07 / 2.22 / 1.49
     - 4.02 / 2.81 / 1.78
     - 820 / 1008 / 1358
   * - T3
     - two cells, 12.7 fF
     - 57.8 / 67.7 / 70.5
     - 1.83 / 1.22 / 0.84
     - 3.42 / 2.46 / 1.64
     - 4.37 / 3.05 / 1.94
     - 955 / 1084 / 1437

Every point meets the read-1 rule by far: the smallest nominal margin is 611 mV, and the
mismatch sigma of the margin is under 30 mV (next table). The margin therefore sets nothing, and
the trip and the load were chosen for speed within the other constraints. T1 is the fastest, but
its static trip is 49.4 % of VDD at ff, and 48.5 % at sf in a dc sweep of the detector alone,
below VDD/2. T2 keeps the static trip at 54 % or more at every corner and costs 0.25 ns at ss
against T1. Added capacitance only slows the sense. A second replica cell halves the bitline
time and brings rd_en to dout at ss to 3.78 ns, which puts clock to dout at the 9.6 ns budget
(0.83 + 5 + 3.78 = 9.61 ns). T2 was first kept with one cell, because the replica column was
drawn with one, and clock to dout at ss then missed its 10 ns row. The replica column now has
two cells on rwl_rep_n (rows 14 and 15), so the kept design is T2 with two cells.

Results
~~~~~~~

T2 with one cell on the drawn replica column, from ``signoff sim signoff/nor8t.toml
replica_margin`` at each corner, nominal, and the read-1 margin under 30 mismatch samples
(``--samples 30``) at ss, fs and ff:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - fs
     - ff
     - sf
   * - read1_margin_mv, nominal
     - 1267
     - 1063
     - 1123
     - 1445
     - 1047
   * - read1_margin_mv, mean / sigma / mean - 3 sigma
     - not run
     - 1061 / 27.9 / 977
     - 1124 / 9.9 / 1095
     - 1441 / 10.2 / 1411
     - not run
   * - trip_pct (static)
     - 57.3
     - 54.6
     - 62.2
     - 59.5
     - 54.3
   * - replica_trip_pct
     - 68.6
     - 66.7
     - 73.6
     - 70.2
     - 66.2
   * - replica_peak_pct
     - 88.9
     - 86.3
     - 91.9
     - 89.3
     - 85.8
   * - trip_ns
     - 1.15
     - 2.27
     - 1.41
     - 0.84
     - 1.60
   * - sae_ns
     - 2.17
     - 3.83
     - 2.64
     - 1.66
     - 2.85
   * - dout_ns
     - 2.59
     - 4.79
     - 3.22
     - 1.96
     - 3.43
   * - replica_current_ua
     - 6.79
     - 5.60
     - 5.91
     - 8.06
     - 5.74
   * - read_errors
     - 0
     - 0
     - 0
     - 0
     - 0

Clock to dout at ss follows as 0.83 ns to the rd_en pin, then 5 ns to phase B and 4.79 ns, 10.62
ns in all, against the row of 10 ns and the budget of 9.6 ns. The replica bitline takes 2.27 ns
to its detection at ss against the 1.5 ns budget, because the bitline slows as it nears VDD and
the detection falls at 67 % of VDD with a static trip of 55 %. The rd_en pin to rwl_rep_n 50 %
takes 0.70 ns, within its 0.8 ns. From the detector's output to sae at the column takes 0.86 ns,
of which the sae buffer takes about 0.4 ns, against 0.15 ns for the detector and gate. The
budget needs a second replica cell on rwl_rep_n (sweep above), which changes the replica column.
The replica path costs 6.8 uA at tt in the alternating pattern (2.2 uA for the driver and its
wordline, 2.2 uA for the bitline, which swings to 89 % of VDD before the closed wordline stops
it, and 2.3 uA for the timer, which now also drives the sae buffer's input), against the 6.4 uA
that the first release left under the active current limit.

With two cells (CI of commit 63e0991) the read-1 margin at the self-timed sae, mean minus 3 sigma
of 30 samples, is 930, 542, 1141, 674 and 844 mV at tt, ss, ff, sf and fs, and the pattern's clock
to dout at ss is 9.63 ns. The whole macro's active current at tt is 197.5 uA against 200 uA, 3.9 uA
more than the first release's 193.6 uA and less than the replica path's own 6.8 uA. The slower
write wordline changed the other terms too, and the difference was not traced further.

One 30-sample run at ss (``signoff sim signoff/nor8t.toml replica_margin --corner ss
--samples 30``, with its nominal run) took 148 s of CPU time, user plus system, on this
machine; fs took 149 s and ff 142 s.

Detector that tripped late
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first timer used one weak skewed gate, an lvt pull-up of 2/0.35 um against an nfet of
0.42/1 um, as both the detector and the latch's set input, with sae fired through the latch. Its
static trip was 58 % of VDD at ss, but the weak nfet discharged the latch node so slowly that
the detection fell at 72 % of VDD, 0.86 ns after rbl_rep passed VDD/2, and sae came 4.36 ns
after rd_en. The detector is now a small gate of its own that drives one inverter, and sae
fires from that inverter's output, two stages ahead of the latch.

Enable late and sae_timed slow to fall
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With minimum devices, enable rose at ss 14 ps after rd_en reached the replica driver, and
sae_timed fell 0.65 ns after sense_window, through a NAND and an inverter of the arming before
the sense gate. The arming stack is now 0.84 um wide, the enable stack 1.2 um, and the sense
gate takes sense_window and self_timed directly. enable now leads rd_en at the driver by 150 ps at ss,
and sae_timed falls 0.25 ns after sense_window.

Static trip below VDD/2
~~~~~~~~~~~~~~~~~~~~~~~

A detector with an nfet of 0.84/0.25 um (T1) detected at 55 to 65 % of VDD in the read, but a dc
sweep put its static trip at 49.4 % at ff and 48.5 % at sf. The detection in the read sits above
the static trip by the bitline's slope times the detector's delay, which does not hold for a
slower bitline. The nfet is now 0.42/0.5 um (T2), and the static trip is a row.

Trip row blind to a wrong pull-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trip was first measured on a second timer driven by a ramp ten times slower than the
replica bitline. With the lvt pull-up drawn as an svt device it still read 54 % of VDD at ss,
against 41 % in a dc sweep, because near its threshold the detector's output moves too slowly
to follow the ramp. The row now takes the trip from a dc sweep of that second timer's input, in
which the same slip reads 41 %. This slip is the planted fault ``detector_pullup_svt``, caught
by ``replica_trip``.

Inner stack nodes above vdd and stalled transients at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the drawn replica column the run at ff stopped at 6.6 ns with a time step of 1.25e-22 s, in
28 of 30 samples as well. The inner nodes of the enable stack and of the sense gate's pull-up
stood at 2.15 V, 0.17 V above vdd, floating between two PMOS devices that had both turned off
while their gates rose. The detect device now sits at the supply end of each stack, so that it
opens first and the inner nodes follow the output down before the latch's device opens.
The run at ff then stalled after 9 ns, and an ss sample took 105 s with 37 Newton iterations a
time point. Both came from KLU: the same decks ran in 4 to 6 s with Sparse 1.3, at 3.6
iterations a point, and gave the margin within 2 mV. The bench selects Sparse 1.3 in the deck.
The node between sae's PMOS and the sense gate's parallel PMOS devices (sense_up) rose to
2.11 V at ff, 0.13 V above vdd, when the sequencer's sae rose after the detection had opened
every device beside it. sae's device now sits at the output end, so sense_up follows
sae_timed_n down, and every node of the timer now stays within 56 mV above vdd and 190 mV below vss at ff
(the replica driver, a copy of the row's stage, within 64 mV above vdd).

Replica cells between their states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the mismatch runs the operating point left the replica column's cells of rows 0 to 14 between
their states (q near 0.49 V and qb near 0.64 V at ss), where they draw current until they
settle. On the drawn column these nets have no names for an initial condition, so they only
move ``replica_current_ua`` between samples (5.6 to 10.0 uA at fs). The replica column's idle
output latch is set by an initial condition for the same reason.

Time-step guard too late at ff
------------------------------

The first guard of the second release started its breakpoints from the sense timer's output,
bridged ahead of the sae buffer. In the pattern at ff, 1.98 V (``signoff sim`` of the pattern on
the integrated macro), 380 of 768 bits were wrong: ngspice took one 0.36 ns step across the
detector, the sae buffer and the start of the decision, and every column then latched a 1, the
reads of 0 included, as in the first release before its guard. An analog crossing reaches an
XSPICE bridge only at the next accepted point, so a guard started by the decision cannot shorten
the step that crosses it. The guard now starts from sense_window's register edge, which the
bench core schedules in advance, and places a breakpoint every 0.25 ns for 7.75 ns, which spans
the self-timed decision at ff and the sequencer's sae at ss and 1.5 V. Write cycles get none.

Clock to dout at ss with one replica cell
-----------------------------------------

With one tied cell on the replica wordline, the replica bitline reached the detector's trip
2.27 ns after its wordline at ss (``replica_margin``), and clock to dout came to 10.39 ns in the
column bench and 10.50 ns in the pattern at ss, against the 10 ns row. The gates and the sae
buffer take 0.86 ns of it. A trip below VDD/2 would have been faster but breaks the detector's
rule, and extra load on rbl_rep only slows it. Two tied cells, rows 14 and 15, now charge the
replica bitline, which reaches the trip at 0.6 of VDD in 0.97 ns at ss instead of 1.88 ns
(``replica_read``). The read-1 margin at the self-timed sae then falls from 977 to 542 mV at
mean minus 3 sigma at ss, against 250 mV, and the column bench's clock to dout to 9.36 ns.

CPU time of the second release
------------------------------

The whole ``.ci/run`` on a clean clone, measured with ``/usr/bin/time`` on one 8-core machine:

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - User and system time
     - Sum of the pattern runs' wall times
   * - 03c2114, first release
     - 46.6 minutes
     - 15,792 s
     - 11,489 s
   * - 63e0991, second release
     - 56.2 minutes
     - 19,945 s
     - 13,344 s

The first release's run shared the machine with up to three other simulations, and the second
release's ran alone, so the comparison if anything favours the first. The second release costs
about 4,150 s more, against the aim of no more than the first. Summed over the runs of each bench
(wall time from the deck's start to its log's end, which is close to CPU time for one-thread
runs), the start with ``uic`` took 898 s out of the standby bench and 242 s out of the reset
benches, while the pattern runs grew by 1,855 s, the new replica margin runs (155) cost 810 s
and the column bench, now with the replica path and a third cycle, grew by 518 s. The planted
faults took 584 s against 287 s. In a pattern run at ff the guard over the self-timed decision
costs about 17 % (1194 s of analysis against 1020 s with the first guard, which was too late,
on the same circuit and load), and the replica path and its wordline loads add about 250
transistors to about 3,500. Shortening the guard to six pulses, or moving the third cycle of the
column bench into a bench of its own at ss, would take out well under 1,000 s, so the aim stays
missed and is recorded in ``signoff/pending`` (ci-time).

Cheaper block benches
~~~~~~~~~~~~~~~~~~~~~

Three block benches spent most of their time on work that did not bear on their figures. Each
change below gave the same figures to every printed digit at the corner it was run at.

- The model bench swept the write-back trip with all three block columns in one deck, so each of
  its 241 dc points solved three columns. The sweep now has its own deck with the one column it
  reads (``benches/model/trip.sp``). ``signoff sim`` of the model bench at tt took 51.9 s of CPU
  time against 104.5 s. It runs ten times in CI, five of them under the planted wordline fault.
- The half-select bench found the right inverter's trip with a 5 mV dc sweep from 0 to 2 V, and
  each of its 401 points solved the whole deck at about 39 Newton iterations (50 of the run's
  64 s at fs). A 50 mV sweep now finds the crossing and a 5 mV sweep over 0.1 V around it, on
  the same grid, resolves it: 23.5 s at fs.
- The write-margin bisection set each wordline level with ``alterparam`` and ``reset``, which
  sets up every device again. It now alters the two wordline sources in place: 8.1 s of CPU time
  a sample at fs against 11.0 s, and the same 165.1 mV at mean minus 3 sigma over 30 samples.

Pattern bench cost, second release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pattern runs are two thirds of the CI's CPU time. Copies of the pattern run at ff, 1.98 V,
cut to its first 675 ns (32 cycles, 16 of them reads) and run with ``rusage``, measured what
each candidate would save. A run whose time step crosses the self-timed decision too coarsely
reads wrong words, so every copy also reports its wrong bits.

.. list-table::
   :header-rows: 1

   * - Deck change (ff, first 675 ns)
     - Time points
     - Newton iterations
     - Bits wrong
     - Clock to dout
   * - as in CI, guard of eight pulses from sense_window
     - 4326
     - 17,592
     - 0
     - 6.980 ns
   * - no guard
     - 3408
     - 15,062
     - 24
     - word read wrong
   * - guard breakpoints every 0.5 ns instead of 0.25 ns
     - 3806
     - 16,228
     - 8
     - word read wrong
   * - no guard, 0.2 ns step cap
     - 4989
     - 20,014
     - 16
     - word read wrong
   * - no guard, trapezoidal damping (xmu 0.45 and 0.4)
     - 3333, 3210
     - 15,018, 13,978
     - 8, 8
     - word read wrong
   * - no guard, Gear integration
     - 4638
     - 19,327
     - 0
     - 6.761 ns
   * - guard of three pulses from rbl_rep at 0.3 of VDD
     - 3877
     - 16,483
     - 0
     - 6.756 ns
   * - as in CI, 1 ns and 2 ns step caps
     - 4107, 3962
     - 17,568, 16,906
     - 0
     - 6.972, 6.948 ns
   * - bench core replaced by a d_source vector file from the same Verilog
     - 4355
     - 17,789
     - 0
     - 6.972 ns
   * - vector file and 2 ns step cap
     - 3853
     - 16,843
     - 0
     - 6.939 ns

Without the guard, the wrong bits are every bit of one value in one word, for example the eight
zeros of word 0 in the first read. With steps of 0.2 ns through the sense, the trapezoidal rule
rings on the shared sense controls (sae_timed, sae, rwl_rep_n and sense_window move by 0.1 to
0.2 V from one step to the next) and every amplifier reading 0 then resolves the wrong way. The
guard's steps of 25 to 100 ps avoid it, and a 0.2 ns cap does not. Gear integration reads right
without a guard but takes more points, and together with the guard started from the replica
bitline it moves clock to dout by 0.22 ns at ff, far more than the guard placements differ in
cost. The co-simulated core costs nothing measurable: the same stimulus from a vector file took
as many iterations. A larger step cap saves 4 % of the iterations, but with the co-simulated
core a rejected step can back up past a Verilog event, as it did at four corners with a 1 ns
cap in the first release. None of these was kept, so the pattern bench is unchanged.

CPU time after the block changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole ``.ci/run`` was measured again on the same 8-core machine, each on a clean clone with
nothing else running, the first release last:

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - User and system time
     - Sum of the pattern runs' wall times
   * - 03c2114, first release
     - 48.3 minutes
     - 18,412 s
     - 12,021 s
   * - d475086, second release with the new sense amplifier and write driver
     - 56.3 minutes
     - 21,945 s
     - 15,192 s

The first release took 17 % more than in its earlier measurement (15,792 s), so the machine was
slower that day, and the two rows above are the fair comparison. The second release costs 3,533 s
(19 %) more. The start with ``uic`` took 727 s out of the standby bench and the cheaper half-select
trip 134 s, and the planted faults took 196 s against 320 s. The pattern runs grew by 3,171 s and
the new replica margin runs cost 1,182 s. A pattern run took 1360 to 1642 s of analysis against
1274 to 1362 s in the CI of commit 63e0991, the runs at 1.5 V most, and the replica margin runs
grew by 46 %, so the new sense amplifier's output stage itself costs time steps. Where they go was
not measured, because it was found after the last CI.

Active current with all ones
----------------------------

The specification names no data for its 200 uA, so the limit holds for any words that a core
reads and writes. The supply current grows with the number of ones. Every 1 that is read charges
its rbl of about 37 fF to VDD, a write cycle reads its whole row in phase A and charges the same
bitlines again, and every 1 on a wbl, written or written back, charges about 40 fF. The
active_current bench therefore starts from an array of ones, writes ffff and reads it back, with
lane 0 written beside lane 1, with both lanes and with no lane, and its figure is the highest of
the three cases, with a count of dout bits that were not read as 1.

Three parts of the circuit keep that current under the limit:

- The write-back read in each write driver is a gate rather than an inverter. The low-trip NMOS
  on rbl (N11) pulls rbl_n down only through two series NMOS gated by ben_n and wd_en, and two
  PMOS gated by the same nets hold rbl_n at vdd otherwise. rbl_n and rd therefore turn over only
  in a write of a lane without ben, where the write-back needs them, and a read of a 1 or the
  written lane's phase-A read draws no crowbar current through the gate as rbl rises. The four
  devices sit left of the header inverter in the write driver's W2 rows, and wd_en comes up from
  its metal 3 line on metal 4 at the cell edge, so the column keeps its height and area. The
  series pair raises the write-back trip by 5 mV at tt and 20 mV at ff. The wbl gate already has
  a ben_n and wd_en stack (N10, N3), and N11's source on its node drew 203.0 against 204.0 uA
  with a separate 0.84 um pair (copies of the extracted netlist with estimated wiring), but that node
  lies in W1, about 10 um below N11, so the gate keeps a pair of its own beside its pull-ups.
- The enable gates of rd_en and wr_en end in 8 um PMOS instead of 14 um. A write wordline opens
  0.92 ns after wr_en at ss (row wordline_open, 1.0 ns) and a read wordline 0.72 ns after rd_en.
- The sae buffer tapers to an 8 um PMOS instead of 16 um, so the model's sense delay at ss grows
  from 1.35 to 1.44 ns.

The three cases at tt (``signoff sim`` of active_current at tt on 27 December 2026, and the same in
the CI of commit 17419ca):

.. list-table::
   :header-rows: 1

   * - Case
     - Supply current
   * - Ones, lane 0 written beside lane 1
     - 197.8 uA
   * - Ones, both lanes written
     - 198.0 uA
   * - Ones, no lane enabled
     - 100.8 uA

A read of 0 after a read of 1 turns dout and its latch over, which costs a little less than the
rbl of a 1, so reads that alternate between ones and zeros draw slightly less than reads of ones
(193.6 against 194.4 uA in the lane-gated circuit of the failure notes).

Failure notes
~~~~~~~~~~~~~

- The bench wrote 5555 and aaaa into lane 0 beside a lane 1 of ones and gave 188.5 uA at tt, so
  the row's worst data were never run. With ones, at commit 66def70, the same deck gave 208.7 uA
  with lane 0 written, 215.6 uA with both lanes and 208.1 uA with no lane enabled. The supply
  split by block in that run with both lanes written (0 V sources on each block's supply, the
  column's devices sorted by the nets they drive):

  .. list-table::
     :header-rows: 1

     * - Block
       - Current
     * - Read stacks of the cells (rbl charge)
       - 50.4 uA
     * - Write drivers: wbl stage 33.3, write-back inverter 13.1, logic 11.5, rail switches 7.4
       - 65.3 uA
     * - Sense amplifiers: sae inverters 20.0, latch and tail 15.3, output 8.3
       - 42.5 uA
     * - Control buffers: pdis 9.3, rd_en 6.3, wr_en 3.5, wd_en 5.0, wa_en 5.1, ben 5.1 each, sae 8.9
       - 48.1 uA
     * - Wordline drivers
       - 8.9 uA
     * - Replica driver, column and sense timer
       - 6.7 uA
     * - Decoder
       - 0.3 uA
     * - PMOS bodies and wire capacitors to vdd in the columns
       - -6.6 uA

- Lane-gated reads (commit a31b1be). Each row had a read wordline for each lane, and a write read
  only the lane that it wrote back, so a write of both lanes read nothing. Together with the two
  changes above and lane gates of 6 um, the three cases gave 194.4, 182.1 and 113.4 uA. The fault:
  a cell written with 0 kicks its read-stack node above vdd when its storage-gated device turns
  off, and with the read access device off the node floats there. Before, the phase-A read had
  charged rbl to vdd, and its discharge in phase D pulled the floating node down by about 110 mV
  through the access device's capacitance; without that read, the next read of another row's 1
  on the same rbl pushed it 110 mV further up. The write_time bench read the written row first,
  which empties the node, and gave 185 mV at tt; with the reads in the other order it gave
  296.2 mV (``signoff sim`` of write_time at tt, 27 December 2026), against 183.9 mV in the same
  order once a write read its row again (CI of commit 4ad14bb). The bench now runs both orders. Undone: a write reads its row again before it writes.
- The control buffers alone, all but sae at two stages, before the lane gates: 201.6, 206.4 and
  193.8 uA in the three cases of ones. The buffers' own share fell from 48.1 to 26.7 uA, but the
  columns drew 11 uA more, because the large buffers' fast edges had pushed column nodes above
  vdd, whose charge the n-well returned to the supply (the -6.6 uA above became +0.2 uA). rd_en
  and wr_en then passed 14 um enable gates instead.
- The same buffers scaled to four stages of 6 um output: 206.6, 213.7 and 197.5 uA.
- With the lane-gated reads: read wordlines closed at the replica's trip, from the sense timer's
  latch through a third input on the lane gates, 1.8 uA less, for a third series device on the
  read path (the wordlines close eight stages after the trip, late in the rise of a read 1);
  gates of 10 um output PMOS on both lanes and on wr_en, 197.8 uA with lane 0 written, for a read
  wordline 0.04 ns faster at ss.
- A write with no lane enabled opens no wordline since commit a31b1be, and pdis, wd_en, wa_en and
  the two ben pass two-stage buffers of 1 and 3 um output PMOS instead of the four-stage buffer
  of 16 um. With these, 14 um enable gates and the write-back read still an inverter, the three
  cases gave 210.8, 215.4 and 111.9 uA (CI of commit 4ad14bb).
- The write-back gate, first on a copy of the extracted netlist with series NMOS of 0.84 um:
  201.2, 199.5 and 104.8 uA, and 199.8 uA at best with the wbl driver at 1.2 um as well. With
  the drawn gate's 0.64 um series devices, estimated wiring, the wbl driver at 1.2 um and an
  8 um sae buffer, but the 14 um enable gates, a copy of the extracted netlist gave 200.6 and
  199.2 uA with lane 0 and with both lanes written, so the enable gates were made smaller as
  well. The drawn circuit meets the row with the wbl driver at its 1.5 um, which it keeps.

