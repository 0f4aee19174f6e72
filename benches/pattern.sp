nor8t pattern: checkerboard and inverse through both byte lanes, whole macro on transistors
* the sequencer and a core model run in icarus through d_cosim, with their own 200 MHz clock so
* that no clock edge restarts the analog time step; the core launches ce, we, addr, din and ben
* on cyc's rising edge
* cycle k of the pattern starts at 30 + 20 k ns; reads are cycles 16-31, 48-63 and 80-95

.include spice/nor8t_column.spice
.include spice/nor8t_macro.spice

.include benches/core_pins.inc
.include benches/sense_steps.inc

vdd vdd 0 {vdd}

adout [0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] input_bridge
acore [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d sense_window_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d] core
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/pattern_clocked.vvp" "+clock_lead=0.5"]
+ delay={core_delay}
xpins pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d sense_window_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d
+ pdis rd_en wr_en wd_en wa_en sae sense_window addr3 addr2
+ addr1 addr0 din15 din14 din13 din12 din11 din10
+ din9 din8 din7 din6 din5 din4 din3 din2
+ din1 din0 ben1 ben0 vdd 0 nor8t_core_pins

vref vref_source 0 0.4
rvref vref_source vref 1k
rself_timed vdd self_timed 200

xmacro addr0 addr1 addr2 addr3 din0 din1 din2 din3
+ din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 ben0 ben1
+ pdis rd_en wr_en wd_en wa_en sae sense_window self_timed vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 nor8t_macro
xload0 dout0 0 0 vdd vdd dout_load0 sky130_fd_sc_hd__inv_1
xload1 dout1 0 0 vdd vdd dout_load1 sky130_fd_sc_hd__inv_1
xload2 dout2 0 0 vdd vdd dout_load2 sky130_fd_sc_hd__inv_1
xload3 dout3 0 0 vdd vdd dout_load3 sky130_fd_sc_hd__inv_1
xload4 dout4 0 0 vdd vdd dout_load4 sky130_fd_sc_hd__inv_1
xload5 dout5 0 0 vdd vdd dout_load5 sky130_fd_sc_hd__inv_1
xload6 dout6 0 0 vdd vdd dout_load6 sky130_fd_sc_hd__inv_1
xload7 dout7 0 0 vdd vdd dout_load7 sky130_fd_sc_hd__inv_1
xload8 dout8 0 0 vdd vdd dout_load8 sky130_fd_sc_hd__inv_1
xload9 dout9 0 0 vdd vdd dout_load9 sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 vdd vdd dout_load10 sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 vdd vdd dout_load11 sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 vdd vdd dout_load12 sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 vdd vdd dout_load13 sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 vdd vdd dout_load14 sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 vdd vdd dout_load15 sky130_fd_sc_hd__inv_1

* the array starts from the inverse checkerboard, so every write flips its cell
.include spice/ic_pattern.spice

.option reltol=3e-3 xtrtol=7
* uic: the transient starts from the .ic lines without an operating point, whose per-iteration
* handling of every .ic node cost about a minute a run. Nodes without an .ic start at 0 V and
* settle within the first nanoseconds, well before the first clock edge.
.tran 0.5n 1955n uic

.control
save vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
run
rusage time
let half = v(vdd)[0] / 2
set half_value = "$&half"

* clock to dout of the read of word 1 after word 0 (cycle 17), from the cycle start; a bit
* that does not change within the cycle counts as the whole cycle
let cycle_start = 30n + 20n * 17
let latest = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let settled = -1
  meas tran settled when v(dout$bit)=$&half cross=1 td=$&cycle_start
  if settled lt 0 or settled gt cycle_start + 20n
    let latest = 20n
  else
    if settled - cycle_start gt latest
      let latest = settled - cycle_start
    end
  end
end
let clock_to_dout_ns = 1e9 * latest
set clock_to_dout_value = "$&clock_to_dout_ns"

* dout sampled at 19 ns of every read; a read that never happened leaves the previous word
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let half = $half_value
let step_time = time[1] - time[0]
let bit_errors = 0
let bits_read = 0
let k = 0
while k lt 96
  let pass = floor(k / 16)
  if pass eq 2 * floor(pass / 2) + 1
    let word = k - 16 * pass
    let sample = floor((30n + 20n * k + 19n - time[0]) / step_time + 0.5)
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let inverse = 0
      if pass ge 3 and $bit lt 8
        let inverse = 1
      end
      if pass ge 5
        let inverse = 1
      end
      let sum = word + $bit + inverse
      let expected = sum - 2 * floor(sum / 2)
      if (v(dout$bit)[sample] gt half) ne expected
        let bit_errors = bit_errors + 1
      end
      let bits_read = bits_read + 1
    end
  end
  let k = k + 1
end
let clock_to_dout_ns = $clock_to_dout_value
print bit_errors bits_read clock_to_dout_ns
.endc
.end
