# nor8t

nor8t is a 16-word by 16-bit static RAM macro with byte write enables, for the tightly coupled scratchpad of a small processor core on SKY130. Every bit is a seven-transistor cell with a single-ended write and a decoupled PMOS read. A write floats both rails of the left inverters in the written byte lane, so one NMOS access on a single write bitline flips the cell through a right inverter whose trip is skewed low. A read goes through a two-PMOS stack gated by the storage node, so it cannot disturb the cell. The macro runs a 50 MHz cycle of four 5 ns phases made by a small sequencer from a 200 MHz clock.

```
 clk 200 MHz, rst_n, ce, we        addr[3:0]          din[15:0], ben[1:0]        vref
        |                              |                      |                      |
 +------v------+  pdis rd_en wr_en  +--v-----------+   +------v----------------------v------+
 |  sequencer  |--wd_en wa_en sae-->| row decoder  |   | 16 columns, each:                  |
 |   (logic)   |  via pin buffers   | 16 wordline  |==>|  16 bitcells                       |
 +-------------+                    | drivers      |   |  rbl pre-discharge                 |
                                    +--------------+   |  write driver with assist switches |
                                                       |  StrongARM sense amp and latch     |
                                                       +-----------------+------------------+
                                                                         v dout[15:0]
```

## Results

RESULTS_TABLE

Figures come from `signoff run signoff/nor8t.toml` on the schematics with estimated wire loads (no block is drawn yet), at the five corners of the specification: tt (1.8 V, 27 C), ss and fs (1.6 V, -40 C), ff (1.98 V, 85 C) and sf (1.6 V, 85 C). The cell margins are mean minus three sigma of 30 fixed-seed mismatch samples. Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints.

## Use

Two commands do everything on a fresh machine of the project's kind, from the project root with `PDK_ROOT` set:

```
make macro      # writes and reads the whole array on transistors, typical corner
make test       # builds everything, runs the Tcl tests and the whole sign-off, prints signoff/pending
```

`make macro CORNER=ff VDD=1.98 TEMP=85` runs the pattern at another corner, and `make margins CORNER=ss VDD=1.6 TEMP=-40` sweeps the butterfly curves and the write margin there. `make mc` repeats the margins with 300 fixed-seed mismatch samples. `make plots` redraws the datasheet plots in doc/.

The project needs these tools of the machine: `signoff`, ngspice with d_cosim and Icarus Verilog, xschem, Yosys, OpenROAD-flow-scripts, and Tcl. `.ci/run` installs the Debian packages that it uses and checks that the rest is there.

`signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics (the row decoder is typed out by `gen_row_decoder.tcl`) |
| spice/ | column and macro netlists and the benches' initial conditions, typed out by `gen_array.tcl` |
| rtl/ | the sequencer in SystemVerilog |
| synth/ | Yosys synthesis onto sky130_fd_sc_hd and the mapping of its netlist onto the kit's transistor cells |
| flow/ | the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners |
| benches/ | ngspice benches, the Verilog bench cores that d_cosim runs, and the sequencer's logic benches |
| tcl/ | the hold SNM extraction and the plot script |
| tests/ | Tcl tests of the SNM extraction, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
