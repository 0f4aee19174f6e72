row path: address decode, wordline driver on row 10, gated buffers on rd_en and wr_en
vdd vdd 0 {vdd}

* own branches for leakage
vdec vdd vdd_decoder 0
vdrv vdd vdd_driver 0
vbuf vdd vdd_buffer 0

* address counts 0 to 15 from 15, one value every 12 ns
vs0 s0 0 pulse({vdd} 0 0.5n 0.15n 0.15n 11.85n 24n)
vs1 s1 0 pulse({vdd} 0 0.5n 0.15n 0.15n 23.85n 48n)
vs2 s2 0 pulse({vdd} 0 0.5n 0.15n 0.15n 47.85n 96n)
vs3 s3 0 pulse({vdd} 0 0.5n 0.15n 0.15n 95.85n 192n)
rs0 s0 a0 200
rs1 s1 a1 200
rs2 s2 a2 200
rs3 s3 a3 200
xa0 a0 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
xa1 a1 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
xa2 a2 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
xa3 a3 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2

* read then write enable in every cycle
vsr sr 0 pulse(0 {vdd} 4n 0.15n 0.15n 2.35n 12n)
vsw sw 0 pulse(0 {vdd} 8n 0.15n 0.15n 2.35n 12n)
rsr sr er 200
rsw sw ew 200
xer er 0 0 vdd vdd rd_in sky130_fd_sc_hd__buf_2
xew ew 0 0 vdd vdd wr_in sky130_fd_sc_hd__buf_2

xdecoder addr0 addr1 addr2 addr3 row_n0 row_n1 row_n2 row_n3 row_n4 row_n5 row_n6 row_n7
+ row_n8 row_n9 row_n10 row_n11 row_n12 row_n13 row_n14 row_n15 vdd_decoder 0 nor8t_row_decoder

* rd_en passes in a read and wr_en with a lane written; each enable carries 30 fF of wire and
* the inputs of the other 15 drivers
xrd_buffer rd_in vdd_buffer 0 rd_en vdd_buffer 0 nor8t_enable_gate
xwr_buffer wr_in vdd_buffer 0 wr_en vdd_buffer 0 nor8t_enable_gate
crd_en rd_en 0 52f
cwr_en wr_en 0 52f

xdriver row_n10 rd_en wr_en rwl_n wwl vdd_driver 0 nor8t_wordline_driver
crwl_n rwl_n 0 25f
cwwl wwl 0 55f

* other rows see one gate input
xl0 row_n0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_1
xl1 row_n1 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_1
xl2 row_n2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_1
xl3 row_n3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_1
xl4 row_n4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_1
xl5 row_n5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_1
xl6 row_n6 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_1
xl7 row_n7 0 0 vdd vdd y7 sky130_fd_sc_hd__inv_1
xl8 row_n8 0 0 vdd vdd y8 sky130_fd_sc_hd__inv_1
xl9 row_n9 0 0 vdd vdd y9 sky130_fd_sc_hd__inv_1
xl11 row_n11 0 0 vdd vdd y11 sky130_fd_sc_hd__inv_1
xl12 row_n12 0 0 vdd vdd y12 sky130_fd_sc_hd__inv_1
xl13 row_n13 0 0 vdd vdd y13 sky130_fd_sc_hd__inv_1
xl14 row_n14 0 0 vdd vdd y14 sky130_fd_sc_hd__inv_1
xl15 row_n15 0 0 vdd vdd y15 sky130_fd_sc_hd__inv_1

.tran 0.1n 192n

.control
save vdd addr0 row_n0 row_n1 row_n2 row_n3 row_n4 row_n5 row_n6 row_n7 row_n8 row_n9 row_n10
+ row_n11 row_n12 row_n13 row_n14 row_n15 rd_in wr_in rd_en wr_en rwl_n wwl vdec#branch vdrv#branch vbuf#branch
run
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let chosen = 10
let cycle = 12n

* leakage from the settled start, address 15, enables low
meas tran decoder_i avg i(vdec) from=0 to=0.4n
meas tran driver_i avg i(vdrv) from=0 to=0.4n
meas tran buffer_i avg i(vbuf) from=0 to=0.4n

* every row 2 ns after each address edge, and how long each edge takes to settle
* At ff, -40 C and 1.98 V the operating point fails and the transient starts from 0 V, so the
* buffered addr0 rises through half supply in the first picoseconds; edges are counted from 0.3 ns.
let decode_errors = 0
let wordline_errors = 0
let decode = 0
let k = 0
while k < 16
  let edge = k + 1
  let start = k*cycle
  meas tran pin when v(addr0)=$&half cross=$&edge td=0.3n
  let sample = pin + 2n
  let window = pin + 4n
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let row = $r
    meas tran level find v(row_n$r) at=$&sample
    if row = k
      if level > low
        let decode_errors = decode_errors + 1
      end
    else
      if level < high
        let decode_errors = decode_errors + 1
      end
    end
    meas tran bottom min v(row_n$r) from=$&pin to=$&window
    meas tran top max v(row_n$r) from=$&pin to=$&window
    if bottom < half & top > half
      * ngspice's cross=LAST over a window can miss a single crossing, so the crossings are
      * counted up until a measure finds none; a row that moved and shows none is an error
      let last = -1
      let count = 1
      while count < 8
        let crossing = -1
        meas tran crossing when v(row_n$r)=$&half cross=$&count from=$&pin to=$&window
        if crossing < 0
          break
        end
        let last = crossing
        let count = count + 1
      end
      if last < 0
        let decode_errors = decode_errors + 1
      end
      if last - pin > decode
        let decode = last - pin
      end
    end
  end

  * wordlines before, during rd_en and during wr_en
  let quiet = start + 3n
  let reading = start + 6n
  let writing = start + 10n
  meas tran rwl_quiet find v(rwl_n) at=$&quiet
  meas tran wwl_quiet find v(wwl) at=$&quiet
  meas tran rwl_read find v(rwl_n) at=$&reading
  meas tran wwl_write find v(wwl) at=$&writing
  if rwl_quiet < high | wwl_quiet > low
    let wordline_errors = wordline_errors + 1
  end
  if k = chosen
    if rwl_read > low | wwl_write < high
      let wordline_errors = wordline_errors + 1
    end
  else
    if rwl_read < high | wwl_write > low
      let wordline_errors = wordline_errors + 1
    end
  end
  let k = k + 1
end

* timing in the chosen row's cycle; a failed measure leaves the 99 ns sentinel
let from = chosen*cycle
let read_on = 99n
let read_off = 99n
let write_on = 99n
let write_off = 99n
let driver_read_on = 99n
let driver_read_off = 99n
let driver_write_on = 99n
let driver_write_off = 99n
let rd_buffer_rise = 99n
let rd_buffer_fall = 99n
let wr_buffer_rise = 99n
let wr_buffer_fall = 99n
let rwl_fall = 99n
let rwl_rise = 99n
let wwl_rise = 99n
let wwl_fall = 99n
let rd_en_rise = 99n
let rd_en_fall = 99n
let wr_en_rise = 99n
let wr_en_fall = 99n
meas tran read_on trig v(rd_in) val=$&half rise=1 td=$&from targ v(rwl_n) val=$&half fall=1 td=$&from
meas tran read_off trig v(rd_in) val=$&half fall=1 td=$&from targ v(rwl_n) val=$&half rise=1 td=$&from
meas tran write_on trig v(wr_in) val=$&half rise=1 td=$&from targ v(wwl) val=$&half rise=1 td=$&from
meas tran write_off trig v(wr_in) val=$&half fall=1 td=$&from targ v(wwl) val=$&half fall=1 td=$&from
meas tran driver_read_on trig v(rd_en) val=$&half rise=1 td=$&from targ v(rwl_n) val=$&half fall=1 td=$&from
meas tran driver_read_off trig v(rd_en) val=$&half fall=1 td=$&from targ v(rwl_n) val=$&half rise=1 td=$&from
meas tran driver_write_on trig v(wr_en) val=$&half rise=1 td=$&from targ v(wwl) val=$&half rise=1 td=$&from
meas tran driver_write_off trig v(wr_en) val=$&half fall=1 td=$&from targ v(wwl) val=$&half fall=1 td=$&from
meas tran rd_buffer_rise trig v(rd_in) val=$&half rise=1 td=$&from targ v(rd_en) val=$&half rise=1 td=$&from
meas tran rd_buffer_fall trig v(rd_in) val=$&half fall=1 td=$&from targ v(rd_en) val=$&half fall=1 td=$&from
meas tran wr_buffer_rise trig v(wr_in) val=$&half rise=1 td=$&from targ v(wr_en) val=$&half rise=1 td=$&from
meas tran wr_buffer_fall trig v(wr_in) val=$&half fall=1 td=$&from targ v(wr_en) val=$&half fall=1 td=$&from

* edges, 10% to 90%
meas tran rwl_fall trig v(rwl_n) val=$&high fall=1 td=$&from targ v(rwl_n) val=$&low fall=1 td=$&from
meas tran rwl_rise trig v(rwl_n) val=$&low rise=1 td=$&from targ v(rwl_n) val=$&high rise=1 td=$&from
meas tran wwl_rise trig v(wwl) val=$&low rise=1 td=$&from targ v(wwl) val=$&high rise=1 td=$&from
meas tran wwl_fall trig v(wwl) val=$&high fall=1 td=$&from targ v(wwl) val=$&low fall=1 td=$&from
meas tran rd_en_rise trig v(rd_en) val=$&low rise=1 td=$&from targ v(rd_en) val=$&high rise=1 td=$&from
meas tran rd_en_fall trig v(rd_en) val=$&high fall=1 td=$&from targ v(rd_en) val=$&low fall=1 td=$&from
meas tran wr_en_rise trig v(wr_en) val=$&low rise=1 td=$&from targ v(wr_en) val=$&high rise=1 td=$&from
meas tran wr_en_fall trig v(wr_en) val=$&high fall=1 td=$&from targ v(wr_en) val=$&low fall=1 td=$&from

let wl_read_ns = 1e9*max(read_on, read_off)
let wl_write_ns = 1e9*max(write_on, write_off)
let driver_read_ns = 1e9*max(driver_read_on, driver_read_off)
let driver_write_ns = 1e9*max(driver_write_on, driver_write_off)
let buffer_ns = 1e9*max(max(rd_buffer_rise, rd_buffer_fall), max(wr_buffer_rise, wr_buffer_fall))
let decode_ns = 1e9*decode
let rwl_edge_ps = 1e12*max(rwl_fall, rwl_rise)
let wwl_edge_ps = 1e12*max(wwl_rise, wwl_fall)
let buffer_edge_ps = 1e12*max(max(rd_en_rise, rd_en_fall), max(wr_en_rise, wr_en_fall))
let decoder_leak_pa = 1e12*decoder_i
let driver_leak_pa = 1e12*driver_i
let buffer_leak_pa = 1e12*buffer_i/2
print decode_errors wordline_errors decode_ns wl_read_ns wl_write_ns driver_read_ns driver_write_ns
print buffer_ns rwl_edge_ps wwl_edge_ps buffer_edge_ps decoder_leak_pa driver_leak_pa buffer_leak_pa
.endc
.end
