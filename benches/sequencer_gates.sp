nor8t sequencer, synthesised netlist against the cycle table
.include build/synth/nor8t_sequencer.spice

vdd vdd 0 {vdd}

* clock edges at 5 ns and every 5 ns after, 150 ps transitions
vclk clk_source 0 pulse(0 {vdd} 4.925n 0.15n 0.15n 2.35n 5n)
rclk clk_source clk 100

* reset released at 8 ns, so the edge at 10 ns starts the first phase A, and
* asserted again at 157 ns, in phase B of a read
vrst rst_source 0 pwl(0 0 8n 0 8.15n {vdd} 157n {vdd} 157.15n 0 163n 0 163.15n {vdd})
rrst rst_source rst_n 100

* ce and we move 0.5 ns after each cyc rise, as a core launches them
* cycles: idle, write, read, read, write, write, idle, read
vce ce_source 0 pwl(0 0 25.5n 0 25.65n {vdd} 125.5n {vdd} 125.65n 0 145.5n 0 145.65n {vdd} 157n {vdd} 157.15n 0)
rce ce_source ce 100
vwe we_source 0 pwl(0 0 25.5n 0 25.65n {vdd} 45.5n {vdd} 45.65n 0 85.5n 0 85.65n {vdd} 145.5n {vdd} 145.65n 0)
rwe we_source we 100

xdut clk rst_n ce we pdis rd_en wr_en wd_en wa_en sae sense_window cyc vdd 0 nor8t_sequencer

* each output drives one kit inverter
xload_pdis pdis 0 0 vdd vdd pdis_load sky130_fd_sc_hd__inv_1
xload_rd_en rd_en 0 0 vdd vdd rd_en_load sky130_fd_sc_hd__inv_1
xload_wr_en wr_en 0 0 vdd vdd wr_en_load sky130_fd_sc_hd__inv_1
xload_wd_en wd_en 0 0 vdd vdd wd_en_load sky130_fd_sc_hd__inv_1
xload_wa_en wa_en 0 0 vdd vdd wa_en_load sky130_fd_sc_hd__inv_1
xload_sae sae 0 0 vdd vdd sae_load sky130_fd_sc_hd__inv_1
xload_sense_window sense_window 0 0 vdd vdd sense_window_load sky130_fd_sc_hd__inv_1
xload_cyc cyc 0 0 vdd vdd cyc_load sky130_fd_sc_hd__inv_1

.tran 0.1n 175n

.control
save clk vdd pdis rd_en wr_en wd_en wa_en sae cyc
run
let half = v(vdd)[0] / 2
meas tran clk_to_sae_s trig v(clk) val=$&half rise=1 td=59n targ v(sae) val=$&half rise=1 td=59n
meas tran clk_to_pdis_s trig v(clk) val=$&half rise=1 td=64n targ v(pdis) val=$&half rise=1 td=64n
let clk_to_sae_ns = clk_to_sae_s * 1e9
let clk_to_pdis_ns = clk_to_pdis_s * 1e9
print clk_to_sae_ns clk_to_pdis_ns

* outputs on a 0.1 ns grid for sampling
linearize vdd pdis rd_en wr_en wd_en wa_en sae cyc
let half = v(vdd)[0] / 2

* expected level by cycle kind (idle 0, read 1, write 2) and phase
compose kind values 0 2 1 1 2 2 0 1
compose expect_pdis values 1 1 1 1 1 0 0 1 1 1 1 1
compose expect_rd_en values 0 0 0 0 0 1 0 0 0 0 0 0
compose expect_sae values 0 0 0 0 0 0 1 0 0 0 0 0
compose expect_wr_en values 0 0 0 0 0 0 0 0 0 1 0 0
compose expect_wd_en values 0 0 0 0 0 0 0 0 1 1 1 0
compose expect_wa_en values 0 0 0 0 0 0 0 0 0 1 1 0
compose expect_cyc values 1 0 0 1 1 0 0 1 1 0 0 1

* first phase A after reset, and in reset
foreach output rd_en wr_en wd_en wa_en sae cyc
  let first_{$output} = 0
  let reset_{$output} = 0
end
let first_pdis = 1
let reset_pdis = 1

* sample 2.5 ns into each phase; the last cycle is cut by reset after phase A
let gate_errors = 0
let gate_checks = 0
let cycle = 0
while cycle lt 8
  let phase = 0
  let phases = 4
  if cycle eq 7
    let phases = 1
  end
  while phase lt phases
    let sample_time = 12.5e-9 + 20e-9 * cycle + 5e-9 * phase
    let index = kind[cycle] * 4 + phase
    foreach output pdis rd_en wr_en wd_en wa_en sae cyc
      let level = v($output)[floor(sample_time / 0.1n + 0.5)]
      let expected = expect_{$output}[index]
      if cycle eq 0 & phase eq 0
        let expected = first_{$output}
      end
      if (level gt half) ne expected
        let gate_errors = gate_errors + 1
        echo mismatch $output cycle $&cycle phase $&phase
      end
      let gate_checks = gate_checks + 1
    end
    let phase = phase + 1
  end
  let cycle = cycle + 1
end

* in reset at 160 ns: pdis high, all else low
foreach output pdis rd_en wr_en wd_en wa_en sae cyc
  let level = v($output)[1600]
  let expected = reset_{$output}
  if (level gt half) ne expected
    let gate_errors = gate_errors + 1
    echo mismatch $output in reset
  end
  let gate_checks = gate_checks + 1
end
print gate_errors gate_checks
.endc
.end
