write margin of the nor8t column with assist
* two columns written at once: a writes 0 into row 0 with the other 15 rows at 1, b writes 1 into row 0
* with the other 15 at 0; each column has its own wwl, and the lowest level that still flips each
* cell is found by two bisections that share their runs

.include spice/nor8t_column.spice

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rvref vref_source vref 1k

* phases: a 0-5 ns, b 5-10 ns (wwl, wa_en), c 10-15 ns (wd_en, wa_en held), d 15-20 ns
vwd wd_source 0 pwl 0 0 0.2n 0 0.35n {vdd} 15n {vdd} 15.15n 0
vwa wa_source 0 pwl 0 0 5n 0 5.15n {vdd} 15n {vdd} 15.15n 0
vpd pdis_source 0 {vdd}
vben ben_source 0 {vdd}
vwl_a wl_a_source 0 pwl 0 0 5.2n 0 5.35n {vdd} 10n {vdd} 10.15n 0
vwl_b wl_b_source 0 pwl 0 0 5.2n 0 5.35n {vdd} 10n {vdd} 10.15n 0
vone one_source 0 {vdd}
rwd wd_source wd_en 200
rwa wa_source wa_en 200
rpd pdis_source pdis 200
rben ben_source ben 200
rwl_a wl_a_source wwl_a 300
rwl_b wl_b_source wwl_b 300
rone one_source one 200
vsae sae 0 0

xa wwl_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 ben wd_en wa_en pdis sae vref dout_a vdd 0 nor8t_column
xload_a dout_a 0 0 vdd vdd load_a sky130_fd_sc_hd__inv_1
.ic v(xa.q0)={vdd} v(xa.qb0)=0 v(xa.q1)={vdd} v(xa.qb1)=0 v(xa.q2)={vdd} v(xa.qb2)=0 v(xa.q3)={vdd} v(xa.qb3)=0
.ic v(xa.q4)={vdd} v(xa.qb4)=0 v(xa.q5)={vdd} v(xa.qb5)=0 v(xa.q6)={vdd} v(xa.qb6)=0 v(xa.q7)={vdd} v(xa.qb7)=0
.ic v(xa.q8)={vdd} v(xa.qb8)=0 v(xa.q9)={vdd} v(xa.qb9)=0 v(xa.q10)={vdd} v(xa.qb10)=0 v(xa.q11)={vdd} v(xa.qb11)=0
.ic v(xa.q12)={vdd} v(xa.qb12)=0 v(xa.q13)={vdd} v(xa.qb13)=0 v(xa.q14)={vdd} v(xa.qb14)=0 v(xa.q15)={vdd} v(xa.qb15)=0
xb wwl_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ one ben wd_en wa_en pdis sae vref dout_b vdd 0 nor8t_column
xload_b dout_b 0 0 vdd vdd load_b sky130_fd_sc_hd__inv_1
.ic v(xb.q0)=0 v(xb.qb0)={vdd} v(xb.q1)=0 v(xb.qb1)={vdd} v(xb.q2)=0 v(xb.qb2)={vdd} v(xb.q3)=0 v(xb.qb3)={vdd}
.ic v(xb.q4)=0 v(xb.qb4)={vdd} v(xb.q5)=0 v(xb.qb5)={vdd} v(xb.q6)=0 v(xb.qb6)={vdd} v(xb.q7)=0 v(xb.qb7)={vdd}
.ic v(xb.q8)=0 v(xb.qb8)={vdd} v(xb.q9)=0 v(xb.qb9)={vdd} v(xb.q10)=0 v(xb.qb10)={vdd} v(xb.q11)=0 v(xb.qb11)={vdd}
.ic v(xb.q12)=0 v(xb.qb12)={vdd} v(xb.q13)=0 v(xb.qb13)={vdd} v(xb.q14)=0 v(xb.qb14)={vdd} v(xb.q15)=0 v(xb.qb15)={vdd}

.tran 0.1n 20n

.control
let supply = @vdd[dc]
let half = supply / 2
let steps = 9
let low = vector(2) * 0
let high = vector(2) * 0 + supply + 0.5

* column a writes 0 (qb must rise), column b writes 1 (qb must fall)
let step = 0
while step lt steps
  let middle_a = (low[0] + high[0]) / 2
  let middle_b = (low[1] + high[1]) / 2
  * the wordline levels are altered in place, because a reset sets up every device again
  alter @vwl_a[pwl] = [ 0 0 5.2n 0 5.35n $&middle_a 10n $&middle_a 10.15n 0 ]
  alter @vwl_b[pwl] = [ 0 0 5.2n 0 5.35n $&middle_b 10n $&middle_b 10.15n 0 ]
  run
  meas tran qb_close_a find v(xa.qb0) at=10.1n
  meas tran q_end_a find v(xa.q0) at=19.9n
  meas tran qb_close_b find v(xb.qb0) at=10.1n
  meas tran q_end_b find v(xb.q0) at=19.9n
  let flipped_a = (qb_close_a gt half) and (q_end_a lt half)
  let flipped_b = (qb_close_b lt half) and (q_end_b gt half)
  set flag_a = "$&flipped_a"
  set flag_b = "$&flipped_b"
  setplot const
  if $flag_a
    let high[0] = middle_a
  else
    let low[0] = middle_a
  end
  if $flag_b
    let high[1] = middle_b
  else
    let low[1] = middle_b
  end
  let step = step + 1
end

let margin0_mv = 1000 * (supply - high[0])
let margin1_mv = 1000 * (supply - high[1])
let results = 1000 * (supply - high)
let margin_mv = vecmin(results)
print margin0_mv margin1_mv margin_mv
.endc
.end
