addressing and timing: control, decoder and io
.include cells/control.sp
.include cells/decoder.sp
.include cells/io.sp
.include cells/replica.sp
.include cells/se_driver.sp

vdd vdd 0 {vdd}

* pins: write row 5 at 5 ns, CEN high at 10 ns, read row 10 at 15 ns (TM 11), read row 15 at 20 ns (TM 00)
* The first edge waits 5 ns for the read cycle the macro runs from the power-up state with the cycle latch
* set: at ss it ends, and precharge clears DET, only about 3 ns after the supply is up.
vclk sclk 0 pulse(0 {vdd} 5n 100p 100p 2.4n 5n)
vcen scen 0 pwl(0 0 7.5n 0 7.6n {vdd} 12.5n {vdd} 12.6n 0)
vwen swen 0 pwl(0 0 7n 0 7.1n {vdd})
va0 sa0 0 pwl(0 {vdd} 7.5n {vdd} 7.6n 0 17.5n 0 17.6n {vdd})
va1 sa1 0 pwl(0 0 7.5n 0 7.6n {vdd})
va2 sa2 0 pwl(0 {vdd} 7.5n {vdd} 7.6n 0 17.5n 0 17.6n {vdd})
va3 sa3 0 pwl(0 0 7.5n 0 7.6n {vdd})
vtm stm 0 pwl(0 {vdd} 17.5n {vdd} 17.6n 0)

* data toggles while the WEN pin is high, which the data latches must ignore
vdeven sdeven 0 pwl(0 {vdd} 9.5n {vdd} 9.6n 0)
vdodd sdodd 0 pwl(0 0 9.5n 0 9.6n {vdd})

* sense amplifier outputs, high while idle and pulsed low: row 10 reads even bits 1, row 15 reads odd bits 1
vsfirst sfirst 0 pwl(0 {vdd} 15.9n {vdd} 16n 0 16.4n 0 16.5n {vdd})
vssecond ssecond 0 pwl(0 {vdd} 20.9n {vdd} 21n 0 21.4n 0 21.5n {vdd})

* pin drivers
xbclk sclk 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_8
xbcen scen 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2
xbwen swen 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xba0 sa0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 sa1 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 sa2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 sa3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbtm0 stm 0 0 vdd vdd tm0 sky130_fd_sc_hd__buf_2
xbtm1 stm 0 0 vdd vdd tm1 sky130_fd_sc_hd__buf_2
xbd0 sdeven 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 sdodd 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 sdeven 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 sdodd 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 sdeven 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 sdodd 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 sdeven 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 sdodd 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbd8 sdeven 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbd9 sdodd 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xbd10 sdeven 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
xbd11 sdodd 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
xbd12 sdeven 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
xbd13 sdodd 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
xbd14 sdeven 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
xbd15 sdodd 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2
xbs0 sfirst 0 0 vdd vdd sao0 sky130_fd_sc_hd__buf_2
xbs1 ssecond 0 0 vdd vdd sao1 sky130_fd_sc_hd__buf_2
xbs2 sfirst 0 0 vdd vdd sao2 sky130_fd_sc_hd__buf_2
xbs3 ssecond 0 0 vdd vdd sao3 sky130_fd_sc_hd__buf_2
xbs4 sfirst 0 0 vdd vdd sao4 sky130_fd_sc_hd__buf_2
xbs5 ssecond 0 0 vdd vdd sao5 sky130_fd_sc_hd__buf_2
xbs6 sfirst 0 0 vdd vdd sao6 sky130_fd_sc_hd__buf_2
xbs7 ssecond 0 0 vdd vdd sao7 sky130_fd_sc_hd__buf_2
xbs8 sfirst 0 0 vdd vdd sao8 sky130_fd_sc_hd__buf_2
xbs9 ssecond 0 0 vdd vdd sao9 sky130_fd_sc_hd__buf_2
xbs10 sfirst 0 0 vdd vdd sao10 sky130_fd_sc_hd__buf_2
xbs11 ssecond 0 0 vdd vdd sao11 sky130_fd_sc_hd__buf_2
xbs12 sfirst 0 0 vdd vdd sao12 sky130_fd_sc_hd__buf_2
xbs13 ssecond 0 0 vdd vdd sao13 sky130_fd_sc_hd__buf_2
xbs14 sfirst 0 0 vdd vdd sao14 sky130_fd_sc_hd__buf_2
xbs15 ssecond 0 0 vdd vdd sao15 sky130_fd_sc_hd__buf_2
xbsb0 ssecond 0 0 vdd vdd saob0 sky130_fd_sc_hd__buf_2
xbsb1 sfirst 0 0 vdd vdd saob1 sky130_fd_sc_hd__buf_2
xbsb2 ssecond 0 0 vdd vdd saob2 sky130_fd_sc_hd__buf_2
xbsb3 sfirst 0 0 vdd vdd saob3 sky130_fd_sc_hd__buf_2
xbsb4 ssecond 0 0 vdd vdd saob4 sky130_fd_sc_hd__buf_2
xbsb5 sfirst 0 0 vdd vdd saob5 sky130_fd_sc_hd__buf_2
xbsb6 ssecond 0 0 vdd vdd saob6 sky130_fd_sc_hd__buf_2
xbsb7 sfirst 0 0 vdd vdd saob7 sky130_fd_sc_hd__buf_2
xbsb8 ssecond 0 0 vdd vdd saob8 sky130_fd_sc_hd__buf_2
xbsb9 sfirst 0 0 vdd vdd saob9 sky130_fd_sc_hd__buf_2
xbsb10 ssecond 0 0 vdd vdd saob10 sky130_fd_sc_hd__buf_2
xbsb11 sfirst 0 0 vdd vdd saob11 sky130_fd_sc_hd__buf_2
xbsb12 ssecond 0 0 vdd vdd saob12 sky130_fd_sc_hd__buf_2
xbsb13 sfirst 0 0 vdd vdd saob13 sky130_fd_sc_hd__buf_2
xbsb14 ssecond 0 0 vdd vdd saob14 sky130_fd_sc_hd__buf_2
xbsb15 sfirst 0 0 vdd vdd saob15 sky130_fd_sc_hd__buf_2

* blocks
xcontrol clk cen wenl det preb wlen we len ckb vdd 0 control
xio len clk ckb a0 a1 a2 a3 wen tm0 tm1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ a0l a0b a1l a1b a2l a2b a3l a3b wenl tms0 tms0b tms1 tms1b
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd 0 io
xout0 sao0 saob0 q0 vdd 0 out_latch
xout1 sao1 saob1 q1 vdd 0 out_latch
xout2 sao2 saob2 q2 vdd 0 out_latch
xout3 sao3 saob3 q3 vdd 0 out_latch
xout4 sao4 saob4 q4 vdd 0 out_latch
xout5 sao5 saob5 q5 vdd 0 out_latch
xout6 sao6 saob6 q6 vdd 0 out_latch
xout7 sao7 saob7 q7 vdd 0 out_latch
xout8 sao8 saob8 q8 vdd 0 out_latch
xout9 sao9 saob9 q9 vdd 0 out_latch
xout10 sao10 saob10 q10 vdd 0 out_latch
xout11 sao11 saob11 q11 vdd 0 out_latch
xout12 sao12 saob12 q12 vdd 0 out_latch
xout13 sao13 saob13 q13 vdd 0 out_latch
xout14 sao14 saob14 q14 vdd 0 out_latch
xout15 sao15 saob15 q15 vdd 0 out_latch
xdecoder a0l a0b a1l a1b a2l a2b a3l a3b wlen wenl det wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder

* replica column and SE driver, SE loaded as 16 sense amplifiers and their wire
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdd vdd 0 replica
xse rbl wenl preb se det vdd 0 se_driver
cse se 0 120f
cdet det 0 8f

* loads: array, columns, replica switches, SE driver and wires
cwl0 wl0 0 35f
cwl1 wl1 0 35f
cwl2 wl2 0 35f
cwl3 wl3 0 35f
cwl4 wl4 0 35f
cwl5 wl5 0 35f
cwl6 wl6 0 35f
cwl7 wl7 0 35f
cwl8 wl8 0 35f
cwl9 wl9 0 35f
cwl10 wl10 0 35f
cwl11 wl11 0 35f
cwl12 wl12 0 35f
cwl13 wl13 0 35f
cwl14 wl14 0 35f
cwl15 wl15 0 35f
crwl rwl 0 15f
cpreb preb 0 120f
cwe we 0 100f
cwlen wlen 0 6f
clen len 0 10f
cwenl wenl 0 7f
ca0l a0l 0 5f
ca0b a0b 0 5f
ca1l a1l 0 5f
ca1b a1b 0 5f
ca2l a2l 0 5f
ca2b a2b 0 5f
ca3l a3l 0 5f
ca3b a3b 0 5f
ctms0 tms0 0 15f
ctms0b tms0b 0 15f
ctms1 tms1 0 15f
ctms1b tms1b 0 15f
cdl0 dl0 0 10f
cdl1 dl1 0 10f
cdl2 dl2 0 10f
cdl3 dl3 0 10f
cdl4 dl4 0 10f
cdl5 dl5 0 10f
cdl6 dl6 0 10f
cdl7 dl7 0 10f
cdl8 dl8 0 10f
cdl9 dl9 0 10f
cdl10 dl10 0 10f
cdl11 dl11 0 10f
cdl12 dl12 0 10f
cdl13 dl13 0 10f
cdl14 dl14 0 10f
cdl15 dl15 0 10f

* Q pins: one inv_1 and 5 fF each
xq0 q0 0 0 vdd vdd qo0 sky130_fd_sc_hd__inv_1
xq1 q1 0 0 vdd vdd qo1 sky130_fd_sc_hd__inv_1
xq2 q2 0 0 vdd vdd qo2 sky130_fd_sc_hd__inv_1
xq3 q3 0 0 vdd vdd qo3 sky130_fd_sc_hd__inv_1
xq4 q4 0 0 vdd vdd qo4 sky130_fd_sc_hd__inv_1
xq5 q5 0 0 vdd vdd qo5 sky130_fd_sc_hd__inv_1
xq6 q6 0 0 vdd vdd qo6 sky130_fd_sc_hd__inv_1
xq7 q7 0 0 vdd vdd qo7 sky130_fd_sc_hd__inv_1
xq8 q8 0 0 vdd vdd qo8 sky130_fd_sc_hd__inv_1
xq9 q9 0 0 vdd vdd qo9 sky130_fd_sc_hd__inv_1
xq10 q10 0 0 vdd vdd qo10 sky130_fd_sc_hd__inv_1
xq11 q11 0 0 vdd vdd qo11 sky130_fd_sc_hd__inv_1
xq12 q12 0 0 vdd vdd qo12 sky130_fd_sc_hd__inv_1
xq13 q13 0 0 vdd vdd qo13 sky130_fd_sc_hd__inv_1
xq14 q14 0 0 vdd vdd qo14 sky130_fd_sc_hd__inv_1
xq15 q15 0 0 vdd vdd qo15 sky130_fd_sc_hd__inv_1
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

* second control powered up idle, CEN held high, DET held low
xbidleclk sclk 0 0 vdd vdd idle_clk sky130_fd_sc_hd__clkbuf_8
xbidlecen vdd 0 0 vdd vdd idle_cen sky130_fd_sc_hd__buf_2
xbidlewenl vdd 0 0 vdd vdd idle_wenl sky130_fd_sc_hd__buf_2
xbidledet 0 0 0 vdd vdd idle_det sky130_fd_sc_hd__buf_2
xidle idle_clk idle_cen idle_wenl idle_det idle_preb idle_wlen idle_we idle_len idle_ckb vdd 0 control
cidlepreb idle_preb 0 120f
cidlewe idle_we 0 100f
cidlewlen idle_wlen 0 35f
cidlelen idle_len 0 60f

* power-up: the main cycle latch set with RBL still precharged, the second one clear
* The self-timed loop has no DC solution, and at ff the operating point failed and left these latches
* unsettled, so the run starts from the initial conditions; the other nodes settle in the first 0.5 ns.
.ic v(xcontrol.cyc)={vdd} v(xcontrol.slaveb)=0 v(rbl)={vdd} v(xidle.cyc)=0 v(xidle.slaveb)={vdd}

.tran 10p 25n uic

.control
run
let half = v(vdd)[0]/2

* timing of the read of row 10
meas tran clk_to_wlen trig v(clk) val=$&half rise=1 td=14.5n targ v(wlen) val=$&half rise=1 td=14.5n
meas tran wlen_to_wl trig v(wlen) val=$&half rise=1 td=14.5n targ v(wl10) val=$&half rise=1 td=14.5n
meas tran t_rwl when v(rwl)=$&half rise=1 td=14.5n
meas tran t_wl when v(wl10)=$&half rise=1 td=14.5n
meas tran preb_to_wlen trig v(preb) val=$&half rise=1 td=14.5n targ v(wlen) val=$&half rise=1 td=14.5n
meas tran det_to_se trig v(det) val=$&half rise=1 td=14.5n targ v(se) val=$&half rise=1 td=14.5n
meas tran det_to_wl_fall trig v(det) val=$&half rise=1 td=14.5n targ v(wl10) val=$&half fall=1 td=14.5n
meas tran det_to_wlen trig v(det) val=$&half rise=1 td=14.5n targ v(wlen) val=$&half fall=1 td=14.5n
meas tran read_cycle trig v(clk) val=$&half rise=1 td=14.5n targ v(xcontrol.clear) val=$&half fall=1 td=15.05n

* write extension and cycle of the write of row 5
meas tran det_to_we trig v(det) val=$&half rise=1 td=4.5n targ v(we) val=$&half fall=1 td=4.5n
meas tran write_cycle trig v(clk) val=$&half rise=1 td=4.5n targ v(xcontrol.clear) val=$&half fall=1 td=5.05n

* power-up from a set cycle latch
meas tran powerup_clear when v(xcontrol.cyc)=$&half fall=1

let clk_to_wlen_ps = clk_to_wlen*1e12
let wlen_to_wl_ps = wlen_to_wl*1e12
let rwl_lead_ps = (t_wl - t_rwl)*1e12
let preb_to_wlen_ps = preb_to_wlen*1e12
let det_to_se_ps = det_to_se*1e12
let det_to_wl_fall_ps = det_to_wl_fall*1e12
let det_to_wlen_ps = det_to_wlen*1e12
let det_to_we_ps = det_to_we*1e12
let read_cycle_ns = read_cycle*1e9
let write_cycle_ns = write_cycle*1e9
let cycle_ns = vecmax(read_cycle_ns)
if write_cycle_ns > read_cycle_ns
  let cycle_ns = vecmax(write_cycle_ns)
end
let powerup_clear_ps = powerup_clear*1e12
echo "clk_to_wlen_ps = $&clk_to_wlen_ps"
echo "wlen_to_wl_ps = $&wlen_to_wl_ps"
echo "rwl_lead_ps = $&rwl_lead_ps"
echo "preb_to_wlen_ps = $&preb_to_wlen_ps"
echo "det_to_wlen_ps = $&det_to_wlen_ps"
echo "det_to_se_ps = $&det_to_se_ps"
echo "det_to_wl_fall_ps = $&det_to_wl_fall_ps"
echo "det_to_we_ps = $&det_to_we_ps"
echo "read_cycle_ns = $&read_cycle_ns"
echo "write_cycle_ns = $&write_cycle_ns"
echo "cycle_ns = $&cycle_ns"
echo "powerup_clear_ps = $&powerup_clear_ps"

* function: every word line, strobe, TM select, data and Q bit against its expected level
linearize v(vdd) v(clk) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(rwl) v(preb) v(wlen) v(we) v(se) v(len) v(xcontrol.cyc) v(xidle.cyc) v(idle_preb) v(idle_wlen) v(tms0) v(tms1)
+ v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(dl9) v(dl10) v(dl11) v(dl12) v(dl13) v(dl14) v(dl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let vhigh = 0.9*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let vmid = 0.5*v(vdd)[0]
let errors = 0
if length(time) < 2501
  let errors = errors + 1000
end

* A read at TM = 00 closes its word line from DET before the far end reaches full swing, so that
* row need only pass VDD/2.
let wl_tm00_peak = vecmax(v(wl15)[1990,2490])
echo "wl_tm00_peak_v = $&wl_tm00_peak"

* windows of the four edges, each from 0.1 ns before the edge to 0.1 ns before the next
let start = 490
let stop = 990
let window = 0
while window < 4
  if window = 0
    let selected = 5
  end
  if window = 1
    let selected = -1
  end
  if window = 2
    let selected = 10
  end
  if window = 3
    let selected = 15
  end
  let row = 0
  while row < 16
    let peak = 1e3
    let peak = vecmax(v(wl{$&row})[start,stop])
    if peak > 100
      let errors = errors + 1
    end
    if row = selected
      if (peak < vhigh) & (window < 3)
        let errors = errors + 1
      end
      if (peak < vmid) & (window = 3)
        let errors = errors + 1
      end
    else
      if peak > vlow
        let errors = errors + 1
      end
    end
    let row = row + 1
  end
  let peak = 1e3
  let peak = vecmax(v(rwl)[start,stop])
  if (selected < 0) & (peak > vlow)
    let errors = errors + 1
  end
  if (selected >= 0) & ((peak < vhigh) | (peak > 100))
    let errors = errors + 1
  end
  let peak = 1e3
  let peak = vecmax(v(we)[start,stop])
  if (window = 0) & ((peak < vhigh) | (peak > 100))
    let errors = errors + 1
  end
  if (window > 0) & (peak > vlow)
    let errors = errors + 1
  end
  let peak = 1e3
  let peak = vecmax(v(se)[start,stop])
  if (window >= 2) & ((peak < vhigh) | (peak > 100))
    let errors = errors + 1
  end
  if (window < 2) & (peak > vlow)
    let errors = errors + 1
  end
  let peak = 1e3
  let peak = vecmax(v(preb)[start,stop])
  if (window = 1) & (peak > vlow)
    let errors = errors + 1
  end
  if (window <> 1) & ((peak < vhigh) | (peak > 100))
    let errors = errors + 1
  end
  let peak = 1e3
  let peak = vecmax(v(xcontrol.cyc)[start,stop])
  if (window = 1) & (peak > vlow)
    let errors = errors + 1
  end
  let start = start + 500
  let stop = stop + 500
  let window = window + 1
end

* power-up: the set latch is clear and idle before the first edge
let level = 1e3
let level = v(xcontrol.cyc)[480]
if level > vlow
  let errors = errors + 1
end
let level = 1e3
let level = v(len)[480]
if (level < vhigh) | (level > 100)
  let errors = errors + 1
end

* the latch powered up clear never leaves idle once the initial conditions have settled
let peak = 1e3
let peak = vecmax(v(xidle.cyc)[50,2499])
if peak > vlow
  let errors = errors + 1
end
let peak = 1e3
let peak = vecmax(v(idle_preb)[50,2499])
if peak > vlow
  let errors = errors + 1
end
let peak = 1e3
let peak = vecmax(v(idle_wlen)[50,2499])
if peak > vlow
  let errors = errors + 1
end

* TM select: 01 forced on the write, 11 and 00 on the reads
let level = 1e3
let level = v(tms0)[600]
if (level < vhigh) | (level > 100)
  let errors = errors + 1
end
let level = 1e3
let level = v(tms1)[600]
if level > vlow
  let errors = errors + 1
end
let level = 1e3
let level = v(tms0)[1600]
if (level < vhigh) | (level > 100)
  let errors = errors + 1
end
let level = 1e3
let level = v(tms1)[1600]
if (level < vhigh) | (level > 100)
  let errors = errors + 1
end
let level = 1e3
let level = v(tms0)[2100]
if level > vlow
  let errors = errors + 1
end
let level = 1e3
let level = v(tms1)[2100]
if level > vlow
  let errors = errors + 1
end

* data latches hold the written word after D toggled with the WEN pin high, and Q follows each read
let bit = 0
while bit < 16
  let even = 1
  if bit % 2 = 1
    let even = 0
  end
  let level = 1e3
  let level = v(dl{$&bit})[690]
  let late = 1e3
  let late = v(dl{$&bit})[1450]
  let first = 1e3
  let first = v(q{$&bit})[1950]
  let second = 1e3
  let second = v(q{$&bit})[2450]
  if (level > 100) | (late > 100) | (first > 100) | (second > 100)
    let errors = errors + 1
  end
  if even = 1
    if (level < vhigh) | (late < vhigh) | (first < vhigh) | (second > vlow)
      let errors = errors + 1
    end
  else
    if (level > vlow) | (late > vlow) | (first > vlow) | (second < vhigh)
      let errors = errors + 1
    end
  end
  let bit = bit + 1
end

echo "addressing_errors = $&errors"
.endc
.end
