# nor8t

nor8t is a 16-word by 16-bit static RAM macro with byte write enables, for the tightly coupled scratchpad of a small processor core on SKY130. Every bit is a seven-transistor cell with a single-ended write and a decoupled PMOS read. A write floats both rails of the left inverters in the written byte lane, so one NMOS access on a single write bitline flips the cell through a right inverter whose trip is skewed low. A read goes through a two-PMOS stack gated by the storage node, so it cannot disturb the cell. A write cycle first reads its row, and every column of a byte lane that is not written drives its own read data back onto its write bitline, so the half-selected cells of that lane see their own value. A write with no lane enabled opens no wordline. The macro runs a 50 MHz cycle of four 5 ns phases made by a small sequencer from a 200 MHz clock.

```
 clk 200 MHz, rst_n, ce, we        addr[3:0]          din[15:0], ben[1:0]        vref
        |                              |                      |                      |
 +------v------+  pdis rd_en wr_en  +--v-----------+   +------v----------------------v------+
 |  sequencer  |--wd_en wa_en sae-->| row decoder  |   | 16 columns, each:                  |
 |   (logic)   |  sense_window      | 16 wordline  |==>|  16 bitcells                       |
 +-------------+  via pin buffers   | drivers      |   |  rbl pre-discharge                 |
                        |           +--------------+   |  write driver with assist switches |
                        |    self_timed                |  and write-back of its own rbl     |
                        v          v                   |  StrongARM sense amp and latch     |
                 +------------------+  sae_timed       +-----------------+------------------+
                 |  sense timer     |-- sae buffer -->  sae of 16 columns v dout[15:0]
                 |  (detector,latch)|
                 +--^------------+--+       replica wordline, at the far end of the rows
                    | rbl_rep    | enable   +-----------------+     +--------------------+
                    |            +--------->| replica driver  |---->| replica column:    |
                    +-----------------------|                 |     | two tied cells,    |
                                            +-----------------+     | data rbl's loads   |
                                                                    +--------------------+
```

The second release fires the sense amplifiers from a replica of the read path. A replica column at the far end of the wordlines, drawn like a data column with its two top cells holding a 1, charges a bitline with exactly the data bitline's loads. Its detector fires sae as soon as the replica bitline passes a trip above VDD/2, and the sequencer's sae at 10 ns stays the latest sense.

## Results

Worst figure of each row over its corners, from `.ci/run` on a clean clone of commit 17419ca on 27 December 2026, with a copy of the locked limits beside the clone, which exited 0 in 66 minutes on an 8-core machine. The extracted data and replica columns (capacitance only) stand in every bench that instantiates them, in the macro too, so every figure of the pattern, the columns, the margins and the model comes from the drawn columns. The leaf-cell benches (hold SNM, sense amplifier, row path, standby sequencer) and the replica driver and sense timer run on schematics. Every locked row is taken with self_timed high.

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---|---|---|---|
| main_typical: pattern at tt | 0 bits | 0 of 768 | tt | extracted columns | met |
| pattern, every corner | 0 bits | 0 of 768 at every corner | - | extracted columns | met |
| read_bitline | 4.0 ns | 0.61 ns | ss | extracted column | met |
| read_bitline, column alone (drawn columns' configuration) | 4.0 ns | 0.58 ns | ss | extracted column | met |
| write_time | 2.5 ns | 1.22 ns | ss | extracted column | met |
| hold_snm at 1.6 V, mean - 3 sigma | 200 mV | 427 mV | sf | schematic, 30 samples | met |
| write_margin at 1.6 V, mean - 3 sigma | 100 mV | 173 mV | fs | extracted column, 30 samples | met |
| standby_current | 3 uA | 0.073 uA (macro with ones 0.067, sequencer 0.006) | ff | schematic sequencer, extracted columns | met |
| active_current | 200 uA | 198.0 uA: an array of ones, reads of ones alternating with writes of ones into both lanes (lane 0 written beside lane 1 197.8, no lane enabled 100.8) | tt | extracted columns | met |
| model_agreement | 15 % | 1.41 % | tt | model against extracted column | met |
| model_bitline (project) | 4.0 ns | 0.598 ns | ss | model, parameters from the extracted column | met |
| wordline_open (project) | 1.0 ns | 0.922 ns | ss | schematic driver and enable gates | met |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | - | sequencer RTL with the model, in Icarus | met |
| flow_slow_slack, flow_fast_slack | 0 ns | 0.198 ns, 0.283 ns | - | routed sequencer | met |
| flow_violations | 0 | 0 | - | routed sequencer | met |
| pattern_1v5 (stretch) | 0 bits | 0 of 768 at every corner | - | extracted columns | met |
| hold_snm_1v0 (stretch) | 100 mV | 229 mV | tt | schematic, 30 samples | met |
| clock_to_dout (project) | 10 ns | 9.75 ns | ss | extracted columns, pattern | met |
| fixed_sense_read (project) | 0 reads | 0 wrong reads with self_timed low | ss | extracted column | met |
| replica_read1_margin (project), mean - 3 sigma | 250 mV | 563 mV | ss | extracted columns, 30 samples | met |
| replica_read, replica_trip (project) | 0 reads, 50 % | 0 wrong reads, static trip 54.3 % of VDD | sf | schematic timer, extracted columns | met |
| replica_bitline (project, drawn columns' configuration) | 1.5 ns | 0.91 ns | ss | extracted replica column | met |
| node_above_vdd (project) | 100 mV | 184 mV, worse of two read orders after the write | tt | extracted column | pending, missed |
| node_below_vss (project) | 300 mV | 256 mV | fs | extracted column | met |
| pass_margin (project) | 300 mV | 241 mV (ss 295) | fs | schematic cells in a column of zeros | pending, missed |
| row_half_select (project) | 200 mV | 75 mV from its rail | sf | extracted column | met |
| vvss_retention (project) | 200 mV | 245 mV | ss | extracted column | met |
| vvdd_retention (project) | 300 mV | 713 mV | fs | extracted column | met |
| read1_margin, read0_margin (project) | 250 mV | 642 mV (ss), 377 mV (ff) | - | extracted column | met |
| writeback_level, writeback_level_1v5 (project) | 90 % | 100.2 % (ss), 99.7 % at 1.5 V (ss) | ss | extracted column | met |
| reset_in_write, reset_order (project) | 0 bits, 0.5 ns | 0 lane-1 bits changed; wbl fell 1.10 ns (ff) to 1.26 ns (tt) after wwl closed | - | extracted columns | met |
| sense_decision, sense_decision_mismatch, sense_time (project) | 0 reads, 1.0 ns | 0 wrong reads, 0 under 30 samples at every corner, 0.65 ns (ss) | - | schematic, 30 samples | met |
| row_decode, wordline_enable, row_decode_fast_cold (project) | 0 | 0 wrong rows, 0 wrong wordlines, 0 at ff, -40 C | every corner | schematic | met |

Clock to dout from the cycle start, with the self-timed sense, in the same CI run:

| Bench | tt | ss | ff | sf | fs | ss, 1.5 V |
|---|---|---|---|---|---|---|
| pattern, read of word 1 after word 0 | 7.60 ns | 9.75 ns | 7.01 ns | 8.58 ns | 8.51 ns | 11.61 ns |
| column bench, read that does not follow a write | 7.32 ns | 9.34 ns | 6.75 ns | 8.28 ns | 8.18 ns | 11.08 ns |
| column bench, self_timed low | 11.14 ns | 12.16 ns | 10.86 ns | 11.65 ns | 11.69 ns | 13.25 ns |
| column bench, sae at the columns from rd_en at the pin | 1.52 ns | 2.63 ns | 1.18 ns | 2.01 ns | 1.86 ns | 3.38 ns |

The first release gave 11.20, 12.15, 10.93, 11.64 and 11.66 ns in the pattern at tt, ss, ff, sf and fs, and the second release (commit d475086) 7.44, 9.54, 6.96, 8.47 and 8.35 ns.

The drawn column has a pitch of 4.9 um and a bounding box of 5.2 by 133.2 um, 692.59 um2 (nor8t_column.area_um2), which is 43.3 um2 a bit with its periphery. The bitcell is 4.9 by 4.93 um (24.2 um2), over the plan's target of 10 um2, and the 16 columns alone take about 11,080 um2, over the macro target of 10,000 um2. The column pitch meets its target of 5 um. The replica column, which times the self-timed sense, is the same drawing with its wordlines, its write driver's and sense amplifier's controls and the q and qb of rows 14 and 15 tied off, so it has the same size and a bitline wire of 25.22 fF against the data rbl's 25.14 fF (the extracted capacitors on each net). It is signed off beside the data column, and its row in `signoff/nor8t_column.toml` holds its bitline time from rwl_rep_n 50% to 0.6 of VDD, inside the detector's trip range.

The model's parameters in model/ come from the runs of `make model` on the same day, at the circuits that CI ran. Figures come from `signoff run signoff/nor8t.toml` at the five corners of the specification: tt (1.8 V, 27 C), ss and fs (1.6 V, -40 C), ff (1.98 V, 85 C) and sf (1.6 V, 85 C). The cell margins are mean minus three sigma of 30 fixed-seed mismatch samples. The drawn columns are signed off on their own by `signoff run signoff/nor8t_column.toml`, which ends SIGNOFF PASS. Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints. The corner crossings outside the five corners are in doc/crossings.rst, from `make crossings` on the same day at the circuits that CI ran. There the replica detector's static trip falls below half of VDD at sf, -40 C, 1.6 V (49.7 %). At ff, -40 C, 1.98 V and at tt, -40 C, 1.8 V the bench's dc sweep gives 37.5 % and no trip, while the same static timer swept alone gives 55.3 % and 55.1 %. The self-timed reads stay right at all three, and these misses stand in `signoff/pending`.

The highest node of the column during a write stands 152 to 184 mV above vdd at the five corners, in the worse of two orders of the reads that follow it, against the 100 mV of the kit's documented range, and every such node is now in the bitcell: the read-stack node of a cell written with 0, and the written cell's qb at ss and sf. The sense amplifier's output stage no longer has a stacked pull-up, and the write driver's write-back read and vvdd header were resized, so their nodes stay within 100 mV (`signoff sim` of write_time at each corner). A cell with drawn gate loads on qb and on the read-stack node met the row but was not kept, because it adds three devices to the seven-transistor cell and nearly doubles the write time at ss (design notes, "Rail excursions in the column").

Five planted faults are `[[fault]]` entries that signoff applies to a copy of the project, each a patch in tests/faults/ whose first line says that it is a deliberate test bug. The read wordline's pull-down device drawn at 1.5 um for 0.15 um moves the model's read wordline delay and bitline time and is caught by wordline_open. A reset device of the sense amplifier's outputs gated by sae is caught by sense_decision. A via left out between the pre-discharge device's drain and rbl in the layout script is caught by the drawn column's LVS. A wa_en that covers phase B alone is caught by logic_bench. The replica detector's pull-up drawn as an svt device puts its trip below VDD/2 and is caught by replica_trip.

## Use

Two commands do everything on a fresh machine of the project's kind, from the project root with `PDK_ROOT` set:

```
make macro      # writes and reads the whole array on transistors, typical corner
make test       # builds everything, runs the Tcl tests and the whole sign-off, prints signoff/pending
```

`make macro CORNER=ff VDD=1.98 TEMP=85` runs the pattern at another corner, and `make margins CORNER=ss VDD=1.6 TEMP=-40` sweeps the butterfly curves and the write margin there. `make mc` repeats the margins with 300 fixed-seed mismatch samples. `make column` draws the data and replica columns and runs their DRC, LVS and extraction, and `make crossings` runs each block's shortest bench at the corner crossings outside the sign-off corners (doc/crossings.rst). `make model` runs the model bench at the five corners and writes the real-number model's parameters into model/CORNER/, `make rtl` synthesises the sequencer, `make flow` takes it through the stock OpenROAD flow, and `make datasheet` redraws the datasheet's figures in doc/ from fresh runs and lists those runs in doc/figures.rst.

The project needs these tools of the machine: `signoff`, ngspice with d_cosim and Icarus Verilog, xschem, Magic, netgen, Yosys, OpenROAD-flow-scripts and Tcl, and for `make datasheet` and the layout picture gnuplot (Debian's gnuplot-nox, which `.ci/run` does not install) and the klayout Python module of `$PYTHON_EXE`. `.ci/run` installs the Debian packages that it uses and checks that the rest is there.

`signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics (the row decoder is typed out by `gen_row_decoder.tcl`) |
| spice/ | column and macro netlists and the benches' initial conditions, typed out by `gen_array.tcl` |
| layout/ | the data and replica columns drawn in Magic Tcl, one block a file, and the script of their pictures |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number SystemVerilog model of the macro, and its parameters at each corner, written by `make model` |
| synth/ | Yosys synthesis onto sky130_fd_sc_hd and the mapping of its netlist onto the kit's transistor cells |
| flow/ | the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners |
| benches/ | ngspice benches, the Verilog bench cores that d_cosim runs, the model bench and the sequencer's logic benches |
| tcl/ | the hold SNM extraction, the crossings runner and the datasheet's figure script |
| tests/ | Tcl tests of the SNM extraction, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (models for the macro, analog for the drawn columns), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the crossings table |
