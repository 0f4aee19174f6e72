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
(write-back), through an inverter on rbl with a low trip. The half-selected cells of that lane
then see their own value on an open N3, with their rails on.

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
   * - dout
     - output
     - 16
     - read data, held until the next read's sense

The sequencer (``rtl/nor8t_sequencer.sv``) has inputs clk (200 MHz), rst_n, ce and we, and
drives the six phase controls and a 50 MHz cycle output cyc. addr, din, ben, ce and we must be
launched together on the rising edge of cyc, which comes at 15 ns of a cycle, and held to
15 ns of the next. The sequencer samples ce and we at the start of each cycle. Reset and ce low
give the idle state (pdis high, all other controls low). Reset clears rd_en, wr_en and sae at
once and wd_en, wa_en and pdis at the next rising clock edge, so that a write cut by reset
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
     - sae: the sense amplifiers resolve, dout updates
     - wwl low, rbl holds, wd_en and wa_en held until wwl has closed
   * - D
     - 15 to 20 ns
     - pdis high, dout held
     - pdis high, wbl back to 0 V, rails restored

dout is sampled by the system at 19 ns of a read cycle.

Characteristics
---------------

Figures at the specification's corners: tt at 1.8 V and 27 C, ss and fs at 1.6 V and -40 C, ff
at 1.98 V and 85 C, sf at 1.6 V and 85 C. The hold SNM and write margin come from a
``.ci/run`` on a clean clone on 25 December 2026, and the others from ``signoff sim`` runs of
each bench at every corner on the final benches and netlists on 25 and 26 December 2026.
"extracted" marks figures simulated on the drawn column's extracted netlist (capacitance only),
in the macro benches too; "schematic" marks leaf-cell benches. The hold SNM and write margin are
taken at 1.6 V at every corner, over 30 fixed-seed mismatch samples.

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
     - 0.28
     - 0.64
     - 0.17
     - 0.45
     - 0.36
     - extracted
     - 4.0 at most
   * - Write time, worse of the two backgrounds
     - ns
     - 0.49
     - 0.95
     - 0.35
     - 0.71
     - 1.06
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
     - 319
     - 182
     - 409
     - 449
     - 165
     - extracted
     - 100 at least
   * - Passed level minus trip, column of zeros
     - mV
     - 428
     - 295
     - 609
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
     - 54
     - extracted
     - 200 at most
   * - Single 0 below the trip beside a write of 1
     - mV
     - 468
     - 244
     - 517
     - 382
     - 264
     - extracted
     - 200 at least
   * - Single 1 above the trip beside a write of 0
     - mV
     - 915
     - 828
     - 1000
     - 892
     - 679
     - extracted
     - 300 at least
   * - Written-back wbl of a 1 at wwl 50 %
     - % of VDD
     - 100.6
     - 100.5
     - 100.7
     - 100.6
     - 100.7
     - extracted
     - 90 at least
   * - Read 1 margin over vref
     - mV
     - 1397
     - 1173
     - 1578
     - 1194
     - 1196
     - extracted
     - 250 at least
   * - Read 0 margin under vref
     - mV
     - 389
     - 400
     - 381
     - 390
     - 397
     - extracted
     - 250 at least
   * - sae 50 % to dout 50 %
     - ns
     - 0.34
     - 0.71
     - 0.29
     - 0.46
     - 0.45
     - schematic
     - 1.0 at most
   * - Clock to dout, read of word 1 after word 0
     - ns
     - 11.20
     - 12.15
     - 10.93
     - 11.64
     - 11.66
     - extracted
     - dout sampled at 19 ns

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Standby current, clock stopped, worse of all ones and all zeros, sequencer included
     - ff, 1.98 V, 85 C
     - 0.074 uA (macro holding ones 0.068 uA, sequencer 0.006 uA)
     - 3 uA at most
   * - Supply current, reads alternating with lane-0 writes beside a lane 1 of ones
     - tt, 1.8 V, 27 C
     - 193.6 uA
     - 200 uA at most
   * - The same with both lanes written
     - tt, 1.8 V, 27 C
     - 194.5 uA
     -
   * - The same with no lane enabled
     - tt, 1.8 V, 27 C
     - 170.5 uA
     -
   * - Hold SNM at 1.0 V, mean - 3 sigma (stretch)
     - tt, 27 C
     - 229 mV
     - 100 mV at least
   * - Drawn column area (nor8t_column.area_um2)
     -
     - 697.79 um2
     -

Plots
-----

.. figure:: butterfly_tt.png

   Hold butterfly curves at tt, 1.6 V (schematic, ``make plots``).

.. figure:: column_layout.png

   The drawn column, from the bitcells at the top to the sense amplifier at the bottom
   (``make doc/column_layout.png``).

.. figure:: column_tt.png

   The write-back of a stored 1 in the lane not written, a write of 0 beside 15 ones and a write
   of 1 beside 15 zeros, then a read of a 1 and a 0, at tt, 1.8 V (extracted column, the
   write_time bench, ``make plots``).
