Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again, by
reading, after the first cut was planned in detail. Each finding below names its failing case,
the fix taken, and the bench or run that covers it in this project. Results are those of the
last whole ``signoff run`` on the schematics unless a row says otherwise, and the rows still
open stand in ``signoff/pending``.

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
     - ``signoff sim`` of the pattern at ss and at 1.5 V, timed. CI of 25 December 2026: the pattern at ss took 499 s of analysis on one core (8.3 core-minutes) and at ss and 1.5 V 509 s (8.5 core-minutes), with six runs at once; the whole CI took 29 minutes of wall time and about 154 core-minutes (the sum of its runs' times, single-threaded, and the flow on two cores). Met.
   * - R2
     - high
     - Write of 1 at ss and fs, 1.6 V, -40 C. The passed level of N3 barely clears the trip.
     - Long lvt N3, lvt N2 with the trip near 0.56 V at ss, weak long N1, and a row for the
       passed level minus the trip.
     - ``half_select`` (pass_margin), ``write_margin`` and ``write_time`` at every corner.
       CI of 25 December 2026: passed level minus trip 262 mV at ss and 215 mV at fs against 300 mV, and the write of 1 beside 15 zeros does not complete at ss and fs (design notes, "Write of 1 stalls at the cold slow corners"). Pending.
   * - R3
     - high
     - Column half-select with a single 0: vvss rises further when fewer zeros load it.
     - N1 sized against a column holding a single 0, and a 32 fF MOS capacitor on each vvss
       in the write driver.
     - ``half_select`` (vvss_retention) with a single victim at every corner. CI of 25 December 2026: a single 0 stays 122 mV below the trip at ss and 175 mV at fs against 200 mV; 346 mV or more at tt, ff and sf. Pending.
   * - R4
     - high
     - Read 0 at ff: coupling from neighbouring read bitlines, charge of the read-stack node
       and kickback against a low vref.
     - vref at 0.4 V, and the read-0 budget counts the read-stack node (left at VDD by the
       bench) and the sense amplifier's kickback. Kickback cancelling devices and a 30 fF
       vref capacitor sit in each sense amplifier.
     - ``read_bitline`` prints the read-0 bitline at sae and both sense margins, which are
       rows. The three-column extracted strip waits for the column layout. CI of 25 December 2026: read-0 margin 329 mV at ff, the least; read-1 margin 1169 mV at ss, the least; both met at every corner.
   * - R5
     - medium
     - A strobe at 11 ns reads the previous word at the slow corners.
     - dout is sampled at 19 ns, and the pattern bench prints clock to dout from the cycle
       start for the read of word 1 after word 0.
     - ``pattern`` (clock_to_dout_ns) at every corner. CI of 25 December 2026: 11.02 ns at tt, 10.93 ns at ff, 11.22 ns at sf. At ss and fs the read returns the word that the failed write of 1 left, so the bench reports the whole cycle; pending with the pattern.
   * - R6
     - medium
     - Active current: half-selected q = 1 cells of the unwritten lane conduct through N3
       for the whole wordline pulse.
     - Long N3 (about 60 uA at tt with the rails on), and the active bench writes lane 0
       beside a lane 1 of all ones.
     - ``active_current`` prints the lane-0 figure, the full-word figure and a write with no
       lane enabled. CI of 25 December 2026: 170.2 uA with lane 0 written against 200 uA, 127.8 uA for the full word, 167.0 uA with no lane enabled. Met.
   * - R7
     - medium
     - The extracted rows could never leave the pending list while the column layout was
       deferred.
     - The column is drawn in this release.
     - Not built yet: the column layout stands in ``signoff/pending`` and the extracted
       items of read_bitline, write_time and pattern with it.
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
     - ``half_select`` (vvdd_retention) at every corner. CI of 25 December 2026: a single 1 stays at least 503 mV above the trip (ff). Met at every corner.
   * - R11
     - high
     - Writing a 0 into a column of ones is the slowest write: every q = 1 cell hangs on
       the floating vvdd through its P1. No bench named its background.
     - write_time and write_margin take the worse of a 0 written beside 15 ones and a 1
       written beside 15 zeros, and the cell is sized against both.
     - ``write_time`` and ``write_margin`` at every corner. CI of 25 December 2026: the write of 0 beside 15 ones takes 2.11 ns at tt and 2.69 ns at sf against 2.5 ns; the write of 1 beside 15 zeros never completes at ss and fs. Pending.
   * - R12
     - medium
     - A core that launches its whole request on the cycle edge pairs ce and we with the next
       request's address when the cycle output rises at 0 ns.
     - cyc rises at the start of phase D (15 ns). A core launches ce, we, addr, din and ben
       together on that edge, and they hold to 15 ns of the next cycle.
     - ``logic`` bench (a write to address 3 followed by a read of address 7), and the pattern
       and active cores, which launch on cyc. CI of 25 December 2026: the logic bench found 0 failed checks; the pattern read all 768 bits at tt, ff and sf with cores that launch on cyc. Met.
