nor8t datasheet
===============

nor8t is a 16-word by 16-bit static RAM macro with two byte-lane write enables on SKY130,
built from 1.8 V devices. It is sized for the tightly coupled scratchpad of a small processor
core and runs one access every 20 ns (50 MHz), split into four 5 ns phases by its sequencer.

Bitcell
-------

Each bit is a seven-transistor cell. The left inverter (P1, N1) drives q and sits on the
column rails vvdd and vvss. The right inverter (P2, N2) drives qb from the supply rails, and
its trip is skewed low so that a 1 passed by the NMOS write access N3 still crosses it. Reads
go through P5, gated by qb, and the read access P4, so a read never disturbs q or qb. A stored 1
charges the read bitline.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Role
   * - P1
     - pfet_01v8_hvt
     - 0.42/0.15
     - left pull-up on vvdd; small, so a write of 0 drains little of the floating vvdd
   * - N1
     - nfet_01v8
     - 0.42/0.5
     - left pull-down on vvss; passes little charge into vvss during a write of 1
   * - P2
     - pfet_01v8_hvt
     - 0.84/0.7
     - right pull-up; long, keeps the trip near 0.49 V at ss
   * - N2
     - nfet_01v8_lvt
     - 2.0/0.35
     - right pull-down; pulls qb down from a passed 1
   * - N3
     - nfet_01v8_lvt
     - 2.0/0.35
     - write access from wbl to q, gate wwl
   * - P5, P4
     - pfet_01v8_hvt
     - 0.84/0.15
     - read stack from vdd to rbl, gates qb and rwl_n

During a write the selected lane's write drivers turn off the vvdd header and the vvss footer
of their columns, so the left inverters of the whole lane float. Cells of other rows in those
columns keep their data on the floating rails, and a 96 fF MOS capacitor on each vvss bounds
its rise. A write cycle first reads its row onto the read bitlines in phase A, and the write
driver of every column of a lane that is not written drives its wbl with that read data
(write-back), through a gate on rbl with a low trip that turns over only while wd_en is high in
a lane without ben, so reads and written lanes leave it still. The half-selected cells of that lane
then see their own value on an open N3, with their rails on. A write with no lane enabled opens
no wordline at all.

The drawn bitcell is 4.9 um wide (the column pitch) and 4.93 um high. The write wordline and the
read wordline run on metal 3, and the column lines on metal 2 in the order vss, rbl, wbl, vdd,
vvdd, vvss, so that no rbl lies beside another rbl in the array.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - vdd, vss
     - supply
     -
     - 1.6 to 1.98 V
   * - vref
     - input
     - 1
     - sense reference, 0.4 V from a source of about 1 kOhm
   * - addr
     - input
     - 4
     - word address
   * - din
     - input
     - 16
     - write data
   * - ben
     - input
     - 2
     - byte-lane write enables, lane 0 is bits 7 to 0
   * - pdis, rd_en, wr_en, wd_en, wa_en, sae
     - input
     - 1 each
     - phase controls from the sequencer
   * - sense_window
     - input
     - 1
     - from the sequencer, high in phases B and C of a read; opens the read wordline with rd_en
       and arms the self-timed sense
   * - self_timed
     - input
     - 1
     - static, tied high in the product; low turns the replica path off and leaves the
       sequencer's sae as the only sense
   * - dout
     - output
     - 16
     - read data, held until the next read's sense

The sequencer (``rtl/nor8t_sequencer.sv``) has inputs clk (200 MHz), rst_n, ce and we, and
drives the six phase controls, sense_window and a 50 MHz cycle output cyc. addr, din, ben, ce and we must be
launched together on the rising edge of cyc, which comes at 15 ns of a cycle, and held to
15 ns of the next. The sequencer samples ce and we at the start of each cycle. Reset and ce low
give the idle state (pdis high, all other controls low). Reset clears rd_en, wr_en, sae and
sense_window at once and wd_en, wa_en and pdis at the next rising clock edge, so that a write cut by reset
closes its wordline while wbl still carries its data. rst_n must therefore be held low over at
least one rising clock edge. The clock may stop only after a cycle with ce low.

Cycle
-----

.. list-table::
   :header-rows: 1

   * - Phase
     - Time
     - Read cycle
     - Write cycle
   * - A
     - 0 to 5 ns
     - pdis high, address decodes
     - pdis low, rd_en: rwl_n low on the row and every rbl takes its cell's data; wd_en: din
       reaches wbl of the enabled lanes, the read data wbl of the others
   * - B
     - 5 to 10 ns
     - pdis low, rd_en: rwl_n low on the row, rbl rises for a 1
     - wr_en, wa_en: wwl high, rails of the enabled lanes float
   * - C
     - 10 to 15 ns
     - sae: the latest sense; the self-timed sense has usually fired in phase B
     - wwl low, rbl holds, wd_en and wa_en held until wwl has closed
   * - D
     - 15 to 20 ns
     - pdis high, dout held
     - pdis high, wbl back to 0 V, rails restored

The controls at the macro pins over one cycle, one character for every 0.5 ns:

.. code-block:: text

                 A         B         C         D
               0         5         10        15        20 ns
   read cycle
   pdis        ----------____________________----------
   rd_en       __________----------____________________
   window      __________--------------------__________   sense_window
   rwl_rep_n   -----------__---------------------------   replica wordline, shut at the trip
   rbl_rep     ___________/^^^^^^^^^^^^^^^^^^^_________   replica bitline past its trip
   sae_timed   _____________------------------_________   self-timed, or sae at 10 ns
   sae         ____________________----------__________
   dout        ===============X========================   new data at the clock to dout
   write cycle
   pdis        ______________________________----------
   rd_en       ----------______________________________
   wd_en       ------------------------------__________
   wr_en       __________----------____________________
   wa_en       __________--------------------__________
   both
   addr, din,  ==============================X=========   launched on cyc at 15 ns
   ben, ce, we

The diagram shows the self-timed read at tt. dout is sampled by the system at 19 ns of a read
cycle. The clock to dout, from the start of the cycle, is at most 9.75 ns at the five corners and
11.61 ns at ss and 1.5 V with the self-timed sense, and 12.16 ns at ss with self_timed low (pattern
bench, read of word 1 after word 0, and column bench).

Self-timed sense
~~~~~~~~~~~~~~~~

A replica of the read path fires the sense amplifiers as soon as a read 1 has developed,
instead of waiting for the sequencer's sae at 10 ns. The replica column stands at the far end
of the wordlines from the decoder. It is a drawn copy of the data column whose two top cells
hold a 1 (q tied to vdd, qb to vss) on the replica read wordline, so its bitline rbl_rep carries
exactly the data bitline's wire and device loads and is charged by two read stacks. The
replica driver, a copy of a row's read wordline stage loaded like one row, opens the replica
wordline with rd_en while sense_window and self_timed are high. The sense timer's detector
trips when rbl_rep passes 54 to 62 % of VDD (its static trip over the five corners), closes the
replica wordline again and raises sae_timed, which drives the sae buffer of the 16 columns.
sae_timed is also raised by the sequencer's sae, so the sequencer's sae stays the latest sense,
and it falls with sense_window at the start of phase D, which resets the amplifiers as before.
The detection is held in a latch for the rest of the window, and the latch cuts the detector's
pull-up, so nothing draws current while rbl_rep rests above the trip.

With self_timed low the replica wordline never opens and sae_timed follows sae alone, which gives
the first release's timing. Write cycles never raise sense_window, so the replica stays idle in
writes.

Real-number model
-----------------

``model/nor8t_model.sv`` is a real-number SystemVerilog model of the macro with the ports of the
transistor macro (addr, din, ben and dout as vectors, vref, vdd and vss as reals). It is written
in the terms of the circuit:

- The read wordline rwl_n of the addressed row follows rd_en after t_rwl, in a read (with
  sense_window) and in a write with either ben high. wwl follows wr_en after t_wwl when either
  ben is high.
- A read stack conducts from the end of its wordline's edge, t_edge / 2 after rwl_n 50%, because
  the falling pdis and rwl_n couple rbl down while the access device turns on.
- While pdis is low, every read bitline charges as dV/dt = (n1 I_read + I_leak) / C_rbl, where n1
  is the number of conducting cells that hold a 1, up to vdd. It is held at vss while pdis is
  high and holds its level when no row conducts.
- The replica trips t_replica after rd_en and sense_window are both high, while self_timed is
  high, and holds until sense_window falls. At the earlier of that trip and a rising sae, every
  sense amplifier decides rbl > vref, and dout takes the decision t_sense later and holds it
  until the next read.
- While wd_en is high, wbl is din in a lane with ben high and rbl > V_trip in a lane with ben
  low (the write-back). Otherwise it is 0 V.
- A cell on an open wwl takes its wbl once wbl has been steady for t_write with wwl open, and in
  a written lane with wa_en high over that time. A cell that had to flip and whose wwl closes
  earlier is left unknown.
- A moving address, data or byte enable while a control is high, or an unknown control, is
  reported as an error and makes the affected data unknown. A vdd port more than 50 mV from the
  parameters' supply is reported once.

The parameters are reals with their units in their names, one include file a corner
(``model/CORNER/nor8t_model_params.svh``). ``make model`` writes them from the block runs of the
model bench (``benches/model/run.tcl``) at each corner: the read stack current of a cell holding
a 1 and the leakage of a column of zeros into the extracted column's rbl held at 150 mV (DC),
the rbl capacitance at 150 mV from its admittance at 10 MHz (AC), the write-back gate's trip
(DC sweep of rbl), and, from a transient of the extracted column behind the macro's control
buffers and a wordline driver loaded as in the array, the read and write wordline delays (means
of both edges of rwl_n and of wwl), the rwl_n fall time from 90% to 10%, the write time (worse of a write of 1 beside
zeros and a write of 0), the sense delay from the sense timer's output to dout 50% (worse of a
read of 1 and of 0), and the replica's delay from rd_en at the pin to the sense timer's output
(worse of the two reads), with the replica driver, its wordline loads and the extracted replica
column in place. The same transient reads row 0 of the extracted column on transistors, and the
model bench compares that 300 mV time with the model's own, which Icarus runs with the
sequencer. Figures from the runs of ``make model`` on 27 December 2026, with the write-back gate,
which the CI run named in the README repeated:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
   * - vdd_v (V)
     - 1.8
     - 1.6
     - 1.98
     - 1.6
     - 1.6
   * - read_current_ua
     - 52.4
     - 21.8
     - 83.4
     - 32.0
     - 40.1
   * - leak_current_ua
     - 3.7e-5
     - 2.6e-5
     - 1.5e-4
     - 3.2e-5
     - 2.7e-5
   * - rbl_capacitance_ff (of which wire 25.1)
     - 36.73
     - 37.10
     - 36.32
     - 37.39
     - 36.37
   * - read_wordline_ns
     - 0.494
     - 0.818
     - 0.397
     - 0.642
     - 0.601
   * - write_wordline_ns
     - 0.591
     - 0.963
     - 0.507
     - 0.773
     - 0.706
   * - wordline_edge_ns
     - 0.122
     - 0.175
     - 0.106
     - 0.154
     - 0.157
   * - write_time_ns
     - 0.498
     - 1.230
     - 0.359
     - 0.727
     - 1.209
   * - sense_delay_ns
     - 0.744
     - 1.440
     - 0.596
     - 0.960
     - 0.949
   * - replica_sense_ns
     - 1.370
     - 2.366
     - 1.038
     - 1.802
     - 1.650
   * - writeback_trip_v
     - 0.627
     - 0.573
     - 0.698
     - 0.507
     - 0.613
   * - Model bitline time, 300 mV after rwl_n 50% (ns)
     - 0.271
     - 0.598
     - 0.184
     - 0.427
     - 0.350
   * - The same on the extracted column (ns)
     - 0.268
     - 0.604
     - 0.165
     - 0.421
     - 0.344
   * - Model error (%)
     - 1.41
     - 0.96
     - 11.18
     - 1.36
     - 1.78

The model_agreement row holds the error to 15 % at tt, and the model's own bitline time is held
to the read bitline limit of 4.0 ns at every corner. At ff the model is 18 ps slow, because its
edge term of 53 ps is longer than the 35 ps by which the transistors' rise there exceeds
C_rbl 0.3 V / I_read. The sequencer's self-checking testbench
(``benches/logic/sequencer_tb.sv``) runs the sequencer RTL with this model at tt and checks every
dout of every read against a scoreboard.

Characteristics
---------------

Figures at the specification's corners: tt at 1.8 V and 27 C, ss and fs at 1.6 V and -40 C, ff
at 1.98 V and 85 C, sf at 1.6 V and 85 C, from the ``signoff run`` of ``.ci/run`` named in the
README. "extracted" marks figures simulated on the drawn columns' extracted netlists (capacitance
only), in the macro benches too, "schematic" marks leaf-cell benches, and "model" marks figures of
the real-number model. The hold SNM and write margin are taken at 1.6 V at every corner, over 30
fixed-seed mismatch samples. The passed level minus the trip misses its limit of 300 mV at ss and
fs, and stands in the pending list after the cell sizing study of the design notes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
     - Limit
   * - Pattern bit errors, 768 bits read
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - 0 at most
   * - Pattern bit errors at 1.5 V (stretch)
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - 0 at most
   * - Read bitline rise of 300 mV from rwl_n 50 %
     - ns
     - 0.27
     - 0.61
     - 0.17
     - 0.43
     - 0.34
     - extracted
     - 4.0 at most
   * - Model bitline rise of 300 mV from rwl_n 50 %
     - ns
     - 0.27
     - 0.60
     - 0.18
     - 0.43
     - 0.35
     - model
     - 4.0 at most
   * - Enable at the pin to wordline 50 %, opening edge
     - ns
     - 0.56
     - 0.92
     - 0.50
     - 0.74
     - 0.68
     - schematic
     - 1.0 at most
   * - Write time, worse of the two backgrounds
     - ns
     - 0.52
     - 1.22
     - 0.37
     - 0.75
     - 1.20
     - extracted
     - 2.5 at most
   * - Hold SNM at 1.6 V, mean - 3 sigma
     - mV
     - 470
     - 470
     - 444
     - 427
     - 512
     - schematic
     - 200 at least
   * - Write margin at 1.6 V, mean - 3 sigma
     - mV
     - 327
     - 191
     - 417
     - 456
     - 173
     - extracted
     - 100 at least
   * - Passed level minus trip, column of zeros
     - mV
     - 428
     - 295
     - 608
     - 416
     - 241
     - schematic cells
     - 300 at least
   * - Row half-select with write-back: q from its rail
     - mV
     - 68
     - 57
     - 73
     - 75
     - 55
     - extracted
     - 200 at most
   * - Single 0 below the trip beside a write of 1
     - mV
     - 468
     - 245
     - 517
     - 382
     - 264
     - extracted
     - 200 at least
   * - Single 1 above the trip beside a write of 0
     - mV
     - 951
     - 853
     - 1049
     - 918
     - 713
     - extracted
     - 300 at least
   * - Written-back wbl of a 1 at wwl 50 %
     - % of VDD
     - 100.3
     - 100.2
     - 100.5
     - 100.3
     - 100.3
     - extracted
     - 90 at least
   * - Read 1 margin over vref
     - mV
     - 921
     - 642
     - 1131
     - 706
     - 845
     - extracted
     - 250 at least
   * - Read 0 margin under vref
     - mV
     - 387
     - 400
     - 377
     - 388
     - 396
     - extracted
     - 250 at least
   * - sae 50 % to dout 50 %
     - ns
     - 0.33
     - 0.65
     - 0.26
     - 0.42
     - 0.41
     - schematic
     - 1.0 at most
   * - Model against the extracted column, the same rise
     - %
     - 1.4
     - 1.0
     - 11.2
     - 1.4
     - 1.8
     - model
     - 15 at most at tt
   * - Clock to dout, read of word 1 after word 0, self-timed sense
     - ns
     - 7.60
     - 9.75
     - 7.01
     - 8.58
     - 8.51
     - extracted
     - 10 at most at ss
   * - Clock to dout with self_timed low, column bench
     - ns
     - 11.14
     - 12.16
     - 10.86
     - 11.65
     - 11.69
     - extracted
     - dout sampled at 19 ns
   * - rd_en at the pin to sae at the columns, self-timed, column bench
     - ns
     - 1.52
     - 2.63
     - 1.18
     - 2.01
     - 1.86
     - extracted
     -
   * - Read 1 margin at the self-timed sae, far row, mean - 3 sigma
     - mV
     - 930
     - 563
     - 1137
     - 688
     - 831
     - extracted, 30 samples
     - 250 at least
   * - Replica detector's static trip
     - % of VDD
     - 57.3
     - 54.6
     - 59.5
     - 54.3
     - 62.2
     - schematic
     - 50 at least
   * - Replica bitline from rwl_rep_n 50 % to 0.6 of VDD
     - ns
     - 0.44
     - 0.91
     - 0.30
     - 0.64
     - 0.50
     - extracted
     - 1.5 at most
   * - Highest node of the column above vdd in a write, worse of two read orders after it
     - mV
     - 184
     - 174
     - 175
     - 152
     - 182
     - extracted
     - 100 at most (missed)
   * - Lowest node of the column below vss
     - mV
     - 243
     - 254
     - 242
     - 206
     - 256
     - extracted
     - 300 at most

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Standby current, clock stopped, worse of all ones and all zeros, sequencer included
     - ff, 1.98 V, 85 C
     - 0.073 uA (macro holding ones 0.067 uA, sequencer 0.006 uA)
     - 3 uA at most
   * - Supply current, an array of ones, reads of ones alternating with writes of ones into
       both lanes (the worst data and lanes found)
     - tt, 1.8 V, 27 C
     - 198.0 uA
     - 200 uA at most
   * - The same with lane 0 written beside lane 1
     - tt, 1.8 V, 27 C
     - 197.8 uA
     -
   * - The same with no lane enabled
     - tt, 1.8 V, 27 C
     - 100.8 uA
     -
   * - Hold SNM at 1.0 V, mean - 3 sigma (stretch)
     - tt, 27 C
     - 229 mV
     - 100 mV at least
   * - Drawn column area (nor8t_column.area_um2)
     -
     - 692.59 um2
     -
   * - Drawn replica column area (nor8t_replica_column.area_um2)
     -
     - 692.59 um2
     -

Stability, start-up and noise
-----------------------------

The macro contains no feedback amplifier and no self-biased block. The sense amplifier is a
StrongARM latch that is reset in every cycle, and vref comes from outside the macro. No stability
or start-up rows apply. The design has no analog noise row, so no noise figures are given. The
sense margins of at least 250 mV are held instead against the sense amplifier's decisions under
30 mismatch samples at every corner.

Figures
-------

The figures are drawn by ``make datasheet`` from fresh runs, which doc/figures.rst lists with the
command, corner, samples and commit of each.
The figures below were drawn at the commit that doc/figures.rst names, before the sense
amplifier's output stage and the write driver were changed, and have not been redrawn since.

.. figure:: butterfly.png

   Hold butterfly curves at the five corners, 1.6 V (schematic cell).

.. figure:: write_ss.png

   A write of 1 into row 0 of a column of zeros at ss, 1.6 V, -40 C, with the floated rails of
   the column (extracted column).

.. figure:: read.png

   The read of a 1 and a 0 in row 0 at tt and ss: rwl_n, both read bitlines, vref, sae and dout
   (extracted column).

.. figure:: replica_ss.png

   The self-timed sense at ss: the replica bitline, the sense timer's output, sae at the columns
   and a read 1 with its dout (extracted data and replica columns). The detector answers about
   0.8 ns after the replica bitline passes its static trip, so the bitline ends near VDD.

.. figure:: hold_snm_samples.png

   Hold SNM at 1.6 V of the 30 mismatch samples at each corner, with mean minus three sigma and
   the limit (schematic cell).

.. figure:: write_margin_samples.png

   Write margin at 1.6 V of the 30 mismatch samples at each corner, with mean minus three sigma
   and the limit (extracted column).

.. figure:: column_layout.png

   The drawn column, from the bitcells at the top to the sense amplifier at the bottom.

.. figure:: replica_layout.png

   The replica column's two top rows. Rows 14 and 15 have q tied to vdd and qb to vss, their
   read wordlines joined at the left, and both write wordlines tied to vss.

.. include:: figures.rst
