set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set top nor8t_sequencer

# power-gating and probe cells are kept out, as in the stock flow
set avoid {-dont_use *lpflow* -dont_use *probe*}

yosys read_liberty -lib $liberty
yosys read_slang rtl/$top.sv
yosys hierarchy -check -top $top
yosys synth -flatten -top $top

# kit cells
yosys dfflibmap {*}$avoid -liberty $liberty
yosys abc {*}$avoid -liberty $liberty
yosys opt -purge
yosys opt_clean -purge
yosys check -assert -mapped

file mkdir build/synth
yosys tee -q -o build/synth/$top.stat stat -liberty $liberty
yosys write_verilog -noattr build/synth/$top.v
