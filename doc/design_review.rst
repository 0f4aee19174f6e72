Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again, by
reading, after the first cut was planned in detail. Its second version, with the write-back of
the lane not written, was reviewed the same way after the first circuit landed (R13 to R18).
Each finding below names its failing case, the fix taken, and the bench or run that covers it
in this project. Results of R1 to R12 that name "CI of 25 December 2026" are those of the first
circuit on the schematics. Results marked "second version" are those of the whole
``signoff run`` of a CI run on a clean clone on 25 December 2026 on the drawn column, or of the
``signoff sim`` runs that a row names, and the rows still open stand in ``signoff/pending``.
The third version, the second release's plan with the self-timed sense, was reviewed by reading
after the first release landed, with a probe of the extracted column's node voltages (R19 to
R24). Results marked "second release" are those of the CI run named in the README. After the
second release, the active current was found to depend on the data (R25).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and result
   * - R1
     - high
     - CI time. Ten pattern runs and 330 mismatch samples, with a transistor-level
       sequencer whose 200 MHz clock restarts the time step at every edge, cost about
       26 core-minutes a pattern run.
     - The sequencer's RTL runs in Icarus through d_cosim behind kit pin buffers. Its clock
       is generated inside the Verilog, so no analog clock edge restarts the step, and the
       pattern and active benches run with ``xtrtol=7`` and ``reltol=3e-3`` (XSPICE otherwise
       forces ``trtol`` to 1).
     - ``signoff sim`` of the pattern at ss and at 1.5 V, timed. CI of 25 December 2026: the pattern at ss took 499 s of analysis on one core (8.3 core-minutes) and at ss and 1.5 V 509 s (8.5 core-minutes), with six runs at once; the whole CI took 29 minutes of wall time and about 154 core-minutes (the sum of its runs' times, single-threaded, and the flow on two cores). Met. Second version: on the extracted column a pattern run took 1252 to 1508 s of analysis in a CI run of 25 December 2026 that shared the machine with other simulations (1343 s at ss, 1418 s at ss and 1.5 V), so about 23 core-minutes at ss against 12. With the step guard started by sae, ``signoff sim`` of 26 December 2026 took 942 s of analysis at ss (15.9 core-minutes in all, four runs at once) and 959 s at ss and 1.5 V, with 0 bit errors at all ten corners; a 1 ns step cap took 764 s at ss but voided four runs with time reversals in the Icarus shim (design notes, "Pattern bench cost on the drawn column"). The 12 core-minutes and the 180 of the whole CI are still missed, after three recorded attempts. Open.
   * - R2
     - high
     - Write of 1 at ss and fs, 1.6 V, -40 C. The passed level of N3 barely clears the trip.
     - Long lvt N3, lvt N2 with the trip near 0.56 V at ss, weak long N1, and a row for the
       passed level minus the trip.
     - ``half_select`` (pass_margin), ``write_margin`` and ``write_time`` at every corner.
       CI of 25 December 2026: passed level minus trip 262 mV at ss and 215 mV at fs against 300 mV, and the write of 1 beside 15 zeros does not complete at ss and fs (design notes, "Write of 1 stalls at the cold slow corners"). Pending. Second version: see R13 and R14.
   * - R3
     - high
     - Column half-select with a single 0: vvss rises further when fewer zeros load it.
     - N1 sized against a column holding a single 0, and a 32 fF MOS capacitor on each vvss
       in the write driver.
     - ``half_select`` (vvss_retention) with a single victim at every corner. CI of 25 December 2026: a single 0 stays 122 mV below the trip at ss and 175 mV at fs against 200 mV; 346 mV or more at tt, ff and sf. Pending. Second version, 96 fF capacitor: a single 0 stays 244 mV below the trip (ss). Met.
   * - R4
     - high
     - Read 0 at ff: coupling from neighbouring read bitlines, charge of the read-stack node
       and kickback against a low vref.
     - vref at 0.4 V, and the read-0 budget counts the read-stack node (left at VDD by the
       bench) and the sense amplifier's kickback. Kickback cancelling devices and a 30 fF
       vref capacitor sit in each sense amplifier.
     - ``read_bitline`` prints the read-0 bitline at sae and both sense margins, which are
       rows. The three-column extracted strip waits for the column layout. CI of 25 December 2026: read-0 margin 329 mV at ff, the least; read-1 margin 1169 mV at ss, the least; both met at every corner. Second version: a strip of three abutted columns, drawn by the column script with NOR8T_STRIP=1 and extracted once at ff while the read stack was still 0.42 um wide, gave a read-0 margin of 372 mV for the middle column with both neighbours reading 1 (381 mV with them reading 0). The extracted coupling between neighbouring rbl lines is 0.096 fF of the 23.6 fF on an rbl. Over 250 mV, so no row was added. The strip's bench was not kept in the project.
   * - R5
     - medium
     - A strobe at 11 ns reads the previous word at the slow corners.
     - dout is sampled at 19 ns, and the pattern bench prints clock to dout from the cycle
       start for the read of word 1 after word 0.
     - ``pattern`` (clock_to_dout_ns) at every corner. CI of 25 December 2026: 11.02 ns at tt, 10.93 ns at ff, 11.22 ns at sf. At ss and fs the read returns the word that the failed write of 1 left, so the bench reports the whole cycle; pending with the pattern. Second version: see R15.
   * - R6
     - medium
     - Active current: half-selected q = 1 cells of the unwritten lane conduct through N3
       for the whole wordline pulse.
     - Long N3 (about 60 uA at tt with the rails on), and the active bench writes lane 0
       beside a lane 1 of all ones.
     - ``active_current`` prints the lane-0 figure, the full-word figure and a write with no
       lane enabled. CI of 25 December 2026: 170.2 uA with lane 0 written against 200 uA, 127.8 uA for the full word, 167.0 uA with no lane enabled. Met. Second version, with the write-back and the extracted column: 193.6 uA against 200 uA (full word 194.5 uA, no lane 170.5 uA; ``signoff sim`` of 25 December 2026 with the guard started by sae, 195.5 uA with the fixed guard). Met, with 6.4 uA to spare.
   * - R7
     - medium
     - The extracted rows could never leave the pending list while the column layout was
       deferred.
     - The column is drawn in this release.
     - Not built yet: the column layout stands in ``signoff/pending`` and the extracted
       items of read_bitline, write_time and pattern with it. Second version: the column is drawn (layout/) and signed off in its own configuration (SIGNOFF PASS: zero DRC errors, an LVS match, and read_bitline at most 0.60 ns (ss) on the column alone), and its extracted netlist stands in every bench that instantiates the column, in the macro too. Met.
   * - R8
     - medium
     - Standby at ff, 1.98 V, 85 C counted only minimum-length devices.
     - Every off device counts. Cell PMOS devices are long or hvt, and periphery PMOS
       devices that are off in standby are hvt.
     - ``standby`` with all ones and all zeros stored, the worse taken, sequencer included.
       CI of 25 December 2026: 0.036 uA against 3 uA, the macro holding ones (0.031 uA) and the sequencer (0.006 uA). Met.
   * - R9
     - medium
     - Corner names: in the kit sf is fast nfet and slow pfet.
     - fs at 1.6 V and -40 C, sf at 1.6 V and 85 C.
     - Every row at five corners.
   * - R10
     - medium
     - Write of 0 at fs, -40 C: the floating vvdd droops and q = 1 cells of the other rows
       follow it.
     - Wide P1, and a row for the droop with a single 1 in the column.
     - ``half_select`` (vvdd_retention) at every corner. CI of 25 December 2026: a single 1 stays at least 503 mV above the trip (ff). Met at every corner. Second version, small hvt P1: a single 1 stays 679 mV above the trip (fs). Met.
   * - R11
     - high
     - Writing a 0 into a column of ones is the slowest write: every q = 1 cell hangs on
       the floating vvdd through its P1. No bench named its background.
     - write_time and write_margin take the worse of a 0 written beside 15 ones and a 1
       written beside 15 zeros, and the cell is sized against both.
     - ``write_time`` and ``write_margin`` at every corner. CI of 25 December 2026: the write of 0 beside 15 ones takes 2.11 ns at tt and 2.69 ns at sf against 2.5 ns; the write of 1 beside 15 zeros never completes at ss and fs. Pending. Second version: the worse write takes at most 1.06 ns (fs) on the extracted column (``signoff sim`` of write_time at every corner). Met.
   * - R12
     - medium
     - A core that launches its whole request on the cycle edge pairs ce and we with the next
       request's address when the cycle output rises at 0 ns.
     - cyc rises at the start of phase D (15 ns). A core launches ce, we, addr, din and ben
       together on that edge, and they hold to 15 ns of the next cycle.
     - ``logic`` bench (a write to address 3 followed by a read of address 7), and the pattern
       and active cores, which launch on cyc. CI of 25 December 2026: the logic bench found 0 failed checks; the pattern read all 768 bits at tt, ff and sf with cores that launch on cyc. Met.
   * - R13
     - high
     - Write of 1 at ss and fs, 1.6 V, -40 C, beside 15 zeros. The trip is pinned near the
       sum of its thresholds, and with the unselected lane's wbl at 0 V, P1 had to overpower
       an open N3, which kept N3 too weak to pass a 1 over it.
     - Write-back: a write cycle reads its row in phase A, and the write driver of every column
       of a lane that is not written drives its wbl with its own rbl's data. The cell was
       re-sized without the half-select ratio (design notes, "Cell sizing for the write-back").
     - ``write_margin`` (30 samples) and ``write_time`` at five corners, the pattern at five
       corners and at 1.5 V. Second version: write margin, mean minus 3 sigma, 165 mV at fs and 182 mV at ss (at least 100 mV); write time at most 1.06 ns (fs); the pattern read all 768 bits at every corner. Met.
   * - R14
     - high
     - The passed-level bench held one cell on its own vvss, which floats up, while in a column
       of zeros the other q nodes pin vvss.
     - ``half_select`` takes the passed level in a column of zeros built cell by cell, with qb
       of the written cell held high, and keeps the lone cell as a second case. The row judges
       the lower.
     - ``half_select`` (pass_margin) at five corners. Second version: the column of zeros gives 241 mV at fs and 295 mV at ss, the lone cell 329 and 391 mV, against 300 mV. Out of reach after the sizing study of the design notes; pending.
   * - R15
     - medium
     - The co-simulated benches used the typical clock-to-output for every output at every
       corner, and the step guard was placed from ff timing.
     - Each output passes an XSPICE buffer with its own register's rising and falling
       clock-to-Q, from the kit's Liberty nearest the corner (chosen by supply and temperature,
       so ss and fs share one). The bench core runs its clock 0.5 ns early and d_cosim delays
       every output by the same 0.5 ns, so that the shim places each edge exactly. The guard
       starts from the sae register's own edge and covers the 2.75 ns after it at every
       corner.
     - clock_to_dout_ns from the pattern bench at every corner. Second version, guard started by sae (``signoff sim`` of 26 December 2026): clock to dout 11.20 ns at tt, 12.15 at ss, 10.93 at ff, 11.64 at sf and 11.66 at fs in the pattern bench, and 11.68, 13.27, 11.87, 12.08 and 12.36 ns at 1.5 V, with 0 bit errors at every corner, and 10.99, 11.99, 10.73, 11.51 and 11.56 ns in the column bench (``signoff sim``). Met.
   * - R16
     - medium
     - The sense amplifier was never run under mismatch.
     - A row on its decisions under 30 samples at every corner, for bitlines from 0.15 V to
       VDD against the 0.4 V reference, which span the read levels that ``read_bitline``
       reports at sae.
     - ``sense_amp`` with 30 samples (sense_decision_mismatch). Second version: 0 wrong decisions in 30 mismatch samples at each of the five corners (``signoff sim`` of sense_amp with 30 samples). Met.
   * - R17
     - medium
     - Reset in phase B of a write dropped wbl with wwl still open, and a half-selected cell of
       the second version holds only through the write-back.
     - Reset clears rd_en and wr_en at once, and wd_en, wa_en and pdis at the next clock edge.
     - The logic bench checks the order with reset in phases A, B and C of a write. The
       transistor case ``reset_write`` asserts reset 9 ns into a lane-0 write beside a lane 1
       of ones and counts the lane-1 bits that change (reset_in_write), and the time from wwl
       closing to the written-back wbl falling (reset_order), because with the old order no
       bit flipped either, although wbl fell 28 to 123 ps before wwl closed. Second version: no lane-1 bit changed at any corner, and the written-back wbl fell 0.94 ns (fs) to 1.12 ns (tt) after wwl closed (``signoff sim`` of reset_write at every corner). Met.
   * - R18
     - medium
     - The write-back rests on a read 1 passing the write-back inverter's trip before wwl opens.
     - An inverter with a low trip (0.45 V at sf to 0.59 V at ff) on rbl, and a read stack of
       0.84 um, because the drawn rbl carries 23.5 fF of wiring (design notes, "Write-back too
       slow on the drawn bitline at ss and 1.5 V").
     - ``write_time`` (writeback_pct) at five corners and at 1.5 V. Second version: the written-back wbl stands at 100.5 % of VDD at wwl 50 % at ss, the lowest, and at 99.8 % at ss and 1.5 V (``signoff sim`` of write_time at every corner and at 1.5 V). Met.
   * - R19
     - medium
     - Every write drives the written cell's qb and the read-stack node above vdd (qb at
       2.05 V at tt and 2.23 V at ff), past the 1.95 V range of the kit's 1.8 V device models
       and with the PMOS junctions forward biased by about 0.2 V.
     - The write wordline's last PMOS goes from 14 to 4 um, so wwl rises in 0.46 ns at ff
       instead of 0.12 ns and the written q couples less into qb. The write time grew from
       1.06 to 1.20 ns at fs and wordline_open from 0.72 to 0.87 ns at ss. The nodes still
       over the limit sit in the drawn cell, write driver and sense amplifier (design notes,
       "Rail excursions in the column"). The sense amplifier's output stage then lost its
       series pull-up on rst, so dout is pulled up straight from vdd with a narrow qn
       keeper, and the write driver's write-back inverter (P11 of 0.42/0.35 um), a narrower
       vvdd header and a 9.3 fF capacitor on vvdd keep those blocks' nodes within 100 mV. A
       bitcell with drawn gate loads on qb and on the read-stack node met the row but was not
       kept: it holds ten devices against seven, writes in 2.19 ns at ss and raised the active
       current to 200.5 uA.
     - Rows node_above_vdd (100 mV) and node_below_vss (300 mV) on every node of the
       column bench at every corner. Second release: the highest node stands 151 mV (sf) to 182 mV (tt) above vdd, against 213 to 256 mV before the wordline change, all in the bitcell (the read-stack node of a cell written with 0, and qb at ss); the limit of 100 mV is missed after four recorded attempts (pending). The lowest stands 217 to 255 mV below vss, met (CI of commit d475086).
   * - R20
     - high
     - A replica wordline that followed rd_en would charge the replica bitline to VDD in
       every read and write, about 6 uA at tt against the 6.4 uA left under the active
       current limit.
     - The replica wordline opens with rd_en while sense_window and self_timed are high and
       closes when the detector trips. sense_window is never raised in a write.
     - active_current at tt with the replica in place, and the logic bench on the order of
       sense_window. Second release: active_current 188.5 uA at tt against 200 uA in the CI of commit d475086 (193.7 uA in the first release), of which the replica path draws 6.8 uA in ``replica_margin``; the logic bench passed its 3684 checks with sense_window checked in every phase and a reset in phase B of a read. Met.
   * - R21
     - high
     - A drawn macro listed in the models configuration would hide the columns' own
       layout, so every bench would run the column without its rbl wiring.
     - The data column and the replica column are the listed drawn cells of the models
       configuration, and the replica column is signed off beside the data column in the
       column's own analog configuration.
     - ``signoff run signoff/nor8t_column.toml`` (DRC, LVS, extraction, replica_bitline) and
       the extracted netlists in every models bench. Second release: ``nor8t_column`` SIGNOFF PASS with both columns (DRC, LVS, extraction), replica_bitline 0.93 ns at ss against 1.5 ns, and the extracted data and replica columns in every models bench that includes them. Met.
   * - R22
     - high
     - CI time on a machine with 2 cores. The new runs need something taken out, and each
       macro transient spent about a minute of its operating point on the 512 ``.ic`` lines.
     - The pattern, active, reset and standby transients start with ``uic`` from the cell
       and output-latch states. The fallback to the sequencer's sae is one read in the column
       bench, and the read-1 margin under mismatch runs on a short bench of one stack, the
       replica and one sense amplifier.
     - The whole CI's CPU time before and after on one machine (design notes, "Macro
       transients started without an operating point"). Second release: the CI of commit d475086 took 21,945 s of user and system time (56 minutes of wall time) against 18,412 s (48 minutes) for commit 03c2114 of the first release, both on clean clones on the same 8-core machine on 26 December 2026. The start with ``uic`` and cheaper block benches took out about 1,400 s, but the pattern runs grew by 3,171 s (guard, replica path and the new sense amplifier) and the replica margin runs added 1,182 s, so the budget is missed (pending row ci-time).
   * - R23
     - medium
     - The pattern's time-step guard started from the sae register, after the self-timed
       decision, which ngspice would step over.
     - The guard starts from sense_window's register edge and spans 7.75 ns. A first guard
       started by the sense timer's output, as the plan had it, came after a 0.36 ns step over
       the decision at ff and 380 bits were wrong (design notes, "Time-step guard too late
       at ff").
     - The pattern at every corner and at 1.5 V. Second release: 0 bits wrong at every corner and at 1.5 V, 1360 to 1642 s of analysis a pattern run in the CI of commit d475086. Met.
   * - R24
     - medium
     - The first clock-to-dout budget added up to more than its own 10 ns row.
     - The budget is built from measured parts, and two tied replica cells charge the
       replica bitline, because with one the replica reached its trip 2.27 ns after its
       wordline at ss and clock to dout came to 10.5 ns (design notes, "Clock to dout at ss
       with one replica cell").
     - clock_to_dout at ss in the pattern (a row, 10 ns) and in the column bench. Second
       release: clock to dout 9.54 ns at ss in the pattern (row met) and 9.30 ns in the column bench; 7.44, 6.96, 8.47 and 8.35 ns at tt, ff, sf and fs in the pattern (CI of commit d475086). Met.
   * - R25
     - medium
     - Ones in every word: 215.6 uA at tt against 200 uA.
     - Write-back read gated to written-back lanes; 8 um enable gates and sae buffer; no
       wordline without a lane.
     - active_current, worst of three data cases: 198.0 uA. Met.
