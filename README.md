# nor8t

nor8t is a 16-word by 16-bit static RAM macro with byte write enables, for the tightly coupled scratchpad of a small processor core on SKY130. Every bit is a seven-transistor cell with a single-ended write and a decoupled PMOS read. A write floats both rails of the left inverters in the written byte lane, so one NMOS access on a single write bitline flips the cell through a right inverter whose trip is skewed low. A read goes through a two-PMOS stack gated by the storage node, so it cannot disturb the cell. A write cycle first reads its row, and every column of a byte lane that is not written drives its own read data back onto its write bitline, so the half-selected cells of that lane see their own value. The macro runs a 50 MHz cycle of four 5 ns phases made by a small sequencer from a 200 MHz clock.

```
 clk 200 MHz, rst_n, ce, we        addr[3:0]          din[15:0], ben[1:0]        vref
        |                              |                      |                      |
 +------v------+  pdis rd_en wr_en  +--v-----------+   +------v----------------------v------+
 |  sequencer  |--wd_en wa_en sae-->| row decoder  |   | 16 columns, each:                  |
 |   (logic)   |  via pin buffers   | 16 wordline  |==>|  16 bitcells                       |
 +-------------+                    | drivers      |   |  rbl pre-discharge                 |
                                    +--------------+   |  write driver with assist switches |
                                                       |  and write-back of its own rbl     |
                                                       |  StrongARM sense amp and latch     |
                                                       +-----------------+------------------+
                                                                         v dout[15:0]
```

## Results

Worst figure of each row over its corners, from the `signoff run` of CI on a clean clone on 25 December 2026, on the schematics with estimated wire loads. No figure comes from an extracted layout or from the model yet.

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---|---|---|---|
| main_typical: pattern at tt | 0 bits | 0 of 768 | tt | schematic | met |
| pattern, every corner | 0 bits | 384 of 768 (fs 384; tt, ff and sf 0) | ss | schematic | pending |
| read_bitline | 4.0 ns | 0.60 ns | ss | schematic | met |
| write_time | 2.5 ns | the write of 1 never completes (34.3 ns, the bench's window); sf 2.69, tt 2.11, ff 2.09 ns | fs, ss | schematic | pending |
| hold_snm at 1.6 V, mean - 3 sigma | 200 mV | 461 mV | sf | schematic, 30 samples | met |
| write_margin at 1.6 V, mean - 3 sigma | 100 mV | -135 mV (fs -123, tt 15, ff 108, sf 146) | ss | schematic, 30 samples | pending |
| standby_current | 3 uA | 0.036 uA (macro with ones 0.031, sequencer 0.006) | ff | schematic | met |
| active_current | 200 uA | 170.2 uA (full word 127.8, no lane 167.0) | tt | schematic | met |
| model_agreement | 15 % | not measured: no model yet | - | - | pending |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | - | RTL in Icarus | met |
| flow_slow_slack, flow_fast_slack | 0 ns | 0.205 ns, 0.268 ns | - | routed sequencer | met |
| flow_violations | 0 | 0 | - | routed sequencer | met |
| pattern_1v5 (stretch) | 0 bits | 384 of 768 (fs 384; tt, ff and sf 0) | ss | schematic | missed |
| hold_snm_1v0 (stretch) | 100 mV | 280 mV | tt | schematic, 30 samples | met |
| pass_margin (project) | 300 mV | 215 mV (ss 262) | fs | schematic | pending |
| row_half_select (project) | 300 mV | 259 mV | ss | schematic | pending |
| vvss_retention (project) | 200 mV | 122 mV (fs 175) | ss | schematic | pending |
| vvdd_retention (project) | 300 mV | 503 mV | ff | schematic | met |
| read1_margin (project) | 250 mV | 1169 mV | ss | schematic | met |
| read0_margin (project) | 250 mV | 329 mV | ff | schematic | met |
| sense_decision, sense_time (project) | 0 reads, 1.0 ns | 0 wrong reads, 0.71 ns | ss | schematic | met |
| row_decode, wordline_enable (project) | 0 | 0 wrong rows, 0 wrong wordlines | every corner | schematic | met |

Clock to dout from the cycle start, for the read of word 1 after word 0 in the pattern bench (same run): 11.02 ns at tt, 10.93 ns at ff and 11.22 ns at sf. At ss and fs that read returns the wrong word, because the write of 1 failed, and the bench reports the whole 20 ns cycle.

Figures come from `signoff run signoff/nor8t.toml` on the schematics with estimated wire loads (no block is drawn yet), at the five corners of the specification: tt (1.8 V, 27 C), ss and fs (1.6 V, -40 C), ff (1.98 V, 85 C) and sf (1.6 V, 85 C). The cell margins are mean minus three sigma of 30 fixed-seed mismatch samples. Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints.

## Use

Two commands do everything on a fresh machine of the project's kind, from the project root with `PDK_ROOT` set:

```
make macro      # writes and reads the whole array on transistors, typical corner
make test       # builds everything, runs the Tcl tests and the whole sign-off, prints signoff/pending
```

`make macro CORNER=ff VDD=1.98 TEMP=85` runs the pattern at another corner, and `make margins CORNER=ss VDD=1.6 TEMP=-40` sweeps the butterfly curves and the write margin there. `make mc` repeats the margins with 300 fixed-seed mismatch samples. `make column` draws the column and runs its DRC, LVS and extraction, `make crossings` runs each block's shortest bench at the corner crossings outside the sign-off corners (doc/crossings.rst), and `make plots` redraws the datasheet plots in doc/.

The project needs these tools of the machine: `signoff`, ngspice with d_cosim and Icarus Verilog, xschem, Magic, netgen, Yosys, OpenROAD-flow-scripts and Tcl, and for `make plots` and the layout picture gnuplot and the klayout Python module of `$PYTHON_EXE`. `.ci/run` installs the Debian packages that it uses and checks that the rest is there.

`signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics (the row decoder is typed out by `gen_row_decoder.tcl`) |
| spice/ | column and macro netlists and the benches' initial conditions, typed out by `gen_array.tcl` |
| layout/ | the column drawn in Magic Tcl, one block a file, and the script of its picture |
| rtl/ | the sequencer in SystemVerilog |
| synth/ | Yosys synthesis onto sky130_fd_sc_hd and the mapping of its netlist onto the kit's transistor cells |
| flow/ | the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners |
| benches/ | ngspice benches, the Verilog bench cores that d_cosim runs, and the sequencer's logic benches |
| tcl/ | the hold SNM extraction, the crossings runner and the plot script |
| tests/ | Tcl tests of the SNM extraction, with their inputs in tests/cases/ |
| signoff/ | the sign-off configurations (models for the macro, analog for the drawn column), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the crossings table |
