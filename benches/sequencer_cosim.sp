nor8t sequencer in d_cosim with the pattern core, outputs through kit buffers

* tco is the kit's dfrtp_1 CLK to Q at tt, 0.33 ns rising and 0.36 ns falling for a 0.1 ns
* clock slew and a 1.7 fF load (sky130_fd_sc_hd__tt_025C_1v80.lib). dac_bridge has no delay of
* its own, so d_cosim carries it, less half the bridge's output edge.
.param tco=0.35n edge=50p

vdd vdd 0 {vdd}

* clock rising through VDD/2 at 5 ns and every 5 ns after, 150 ps edges; reset released at 8 ns.
* The middle of each edge is a breakpoint, and the bridge switches just below it, so that the
* digital edge is not left to the next time point.
vclk clk_source 0 pwl(0 0 4.925n 0 5n {vdd/2} 5.075n {vdd} 7.425n {vdd} 7.5n {vdd/2} 7.575n 0
+ 9.925n 0 10n {vdd/2}) r=5n
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 8n 0 8.15n {vdd})
rrst rst_source rst_n 100

ainputs [clk rst_n] [clk_d rst_n_d] input_bridge
adout [0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] input_bridge
.model input_bridge adc_bridge in_low={0.45*vdd} in_high={0.45*vdd} rise_delay=1p fall_delay=1p

* ports in declaration order, vectors most significant bit first
acore [clk_d rst_n_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d sense_window_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d] core
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/pattern_core.vvp"]
+ delay={tco - edge / 2}

aoutputs [pdis_d rd_en_d wr_en_d wd_en_d wa_en_d sae_d sense_window_d cyc_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d
+ din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d ben1_d ben0_d]
+ [pdis_a rd_en_a wr_en_a wd_en_a wa_en_a sae_a sense_window_a cyc_a addr3_a
+ addr2_a addr1_a addr0_a din15_a din14_a din13_a din12_a din11_a
+ din10_a din9_a din8_a din7_a din6_a din5_a din4_a din3_a
+ din2_a din1_a din0_a ben1_a ben0_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={edge} t_fall={edge}

* pin buffers and a load of 100 fF each
xbuffer_pdis pdis_a 0 0 vdd vdd pdis sky130_fd_sc_hd__buf_2
cload_pdis pdis 0 100f
xbuffer_rd_en rd_en_a 0 0 vdd vdd rd_en sky130_fd_sc_hd__buf_2
cload_rd_en rd_en 0 100f
xbuffer_wr_en wr_en_a 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2
cload_wr_en wr_en 0 100f
xbuffer_wd_en wd_en_a 0 0 vdd vdd wd_en sky130_fd_sc_hd__buf_2
cload_wd_en wd_en 0 100f
xbuffer_wa_en wa_en_a 0 0 vdd vdd wa_en sky130_fd_sc_hd__buf_2
cload_wa_en wa_en 0 100f
xbuffer_sae sae_a 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
cload_sae sae 0 100f
xbuffer_sense_window sense_window_a 0 0 vdd vdd sense_window sky130_fd_sc_hd__buf_2
cload_sense_window sense_window 0 100f
xbuffer_cyc cyc_a 0 0 vdd vdd cyc sky130_fd_sc_hd__buf_2
cload_cyc cyc 0 100f
xbuffer_addr3 addr3_a 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
cload_addr3 addr3 0 100f
xbuffer_addr2 addr2_a 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
cload_addr2 addr2 0 100f
xbuffer_addr1 addr1_a 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
cload_addr1 addr1 0 100f
xbuffer_addr0 addr0_a 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
cload_addr0 addr0 0 100f
xbuffer_din15 din15_a 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2
cload_din15 din15 0 100f
xbuffer_din14 din14_a 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
cload_din14 din14 0 100f
xbuffer_din13 din13_a 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
cload_din13 din13 0 100f
xbuffer_din12 din12_a 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
cload_din12 din12 0 100f
xbuffer_din11 din11_a 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
cload_din11 din11 0 100f
xbuffer_din10 din10_a 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
cload_din10 din10 0 100f
xbuffer_din9 din9_a 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
cload_din9 din9 0 100f
xbuffer_din8 din8_a 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
cload_din8 din8 0 100f
xbuffer_din7 din7_a 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
cload_din7 din7 0 100f
xbuffer_din6 din6_a 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
cload_din6 din6 0 100f
xbuffer_din5 din5_a 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
cload_din5 din5 0 100f
xbuffer_din4 din4_a 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
cload_din4 din4 0 100f
xbuffer_din3 din3_a 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
cload_din3 din3 0 100f
xbuffer_din2 din2_a 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
cload_din2 din2 0 100f
xbuffer_din1 din1_a 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
cload_din1 din1 0 100f
xbuffer_din0 din0_a 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
cload_din0 din0 0 100f
xbuffer_ben1 ben1_a 0 0 vdd vdd ben1 sky130_fd_sc_hd__buf_2
cload_ben1 ben1 0 100f
xbuffer_ben0 ben0_a 0 0 vdd vdd ben0 sky130_fd_sc_hd__buf_2
cload_ben0 ben0 0 100f

* 100 cycles: reset, the first idle cycle, 96 of the pattern and 3 idle
.tran 0.1n 2010n

.control
save clk vdd pdis rd_en wr_en wd_en wa_en sae cyc addr3 addr2 addr1 addr0
run
let half = v(vdd)[0] / 2

* the first read is cycle 17: pdis falls at 355 ns, sae rises at 360 ns, pdis rises at 365 ns
let pdis_fall_s = -1
let pdis_rise_s = -1
let sae_rise_s = -1
meas tran pdis_fall_s trig v(clk) val=$&half rise=1 td=354n targ v(pdis) val=$&half fall=1 td=354n
meas tran sae_rise_s trig v(clk) val=$&half rise=1 td=359n targ v(sae) val=$&half rise=1 td=359n
meas tran pdis_rise_s trig v(clk) val=$&half rise=1 td=364n targ v(pdis) val=$&half rise=1 td=364n
let clk_to_pdis_ns = pdis_fall_s * 1e9
if pdis_rise_s gt pdis_fall_s
  let clk_to_pdis_ns = pdis_rise_s * 1e9
end
if pdis_fall_s lt 0
  let clk_to_pdis_ns = -1
end
let clk_to_sae_ns = sae_rise_s * 1e9
print clk_to_pdis_ns clk_to_sae_ns

* outputs on a 0.1 ns grid for sampling
linearize vdd pdis rd_en wr_en wd_en wa_en sae cyc addr3 addr2 addr1 addr0
let half = v(vdd)[0] / 2

* expected level by cycle kind (idle 0, read 1, write 2) and phase
compose expect_pdis values 1 1 1 1 1 0 0 1 1 1 1 1
compose expect_rd_en values 0 0 0 0 0 1 0 0 0 0 0 0
compose expect_sae values 0 0 0 0 0 0 1 0 0 0 0 0
compose expect_wr_en values 0 0 0 0 0 0 0 0 0 1 0 0
compose expect_wd_en values 0 0 0 0 0 0 0 0 1 1 1 0
compose expect_wa_en values 0 0 0 0 0 0 0 0 0 1 1 0
compose expect_cyc values 1 0 0 1 1 0 0 1 1 0 0 1
foreach output rd_en wr_en wd_en wa_en sae cyc
  let first_{$output} = 0
end
let first_pdis = 1

* sample 2.5 ns into each phase; cycles 1 to 96 alternate 16 writes and 16 reads,
* and phase B carries the word address
let phase_errors = 0
let phase_checks = 0
let cycle = 0
while cycle lt 100
  let kind = 0
  let word = 0
  if cycle ge 1 & cycle le 96
    let group = floor((cycle - 1) / 16)
    let kind = 1 + (group eq 2 * floor(group / 2))
    let word = cycle - 1 - 16 * group
  end
  let phase = 0
  while phase lt 4
    let sample = floor((12.5e-9 + 20e-9 * cycle + 5e-9 * phase) / 0.1n + 0.5)
    let index = kind * 4 + phase
    foreach output pdis rd_en wr_en wd_en wa_en sae cyc
      let expected = expect_{$output}[index]
      if cycle eq 0 & phase eq 0
        let expected = first_{$output}
      end
      if (v($output)[sample] gt half) ne expected
        let phase_errors = phase_errors + 1
      end
      let phase_checks = phase_checks + 1
    end
    if phase eq 1
      let address = 8 * (v(addr3)[sample] gt half) + 4 * (v(addr2)[sample] gt half)
      let address = address + 2 * (v(addr1)[sample] gt half) + (v(addr0)[sample] gt half)
      if address ne word
        let phase_errors = phase_errors + 1
      end
      let phase_checks = phase_checks + 1
    end
    let phase = phase + 1
  end
  let cycle = cycle + 1
end
print phase_errors phase_checks
.endc
.end
