blanktrack sense-enable steps of the four TM settings
.include benches/read_path.inc
* one read a cycle at row 15 with TM stepped 00, 01, 10, 11 through the TM latches, then a write
* with the TM pins at 00, which must keep the default replica load

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* stimulus
vclk clk_src 0 pulse(0 {vdd} 3n 100p 100p 2.9n 6n)
vtm0 tm0_src 0 pwl(0 0 5.95n 0 6.05n {vdd} 11.95n {vdd} 12.05n 0 17.95n 0 18.05n {vdd} 23.95n {vdd} 24.05n 0)
vtm1 tm1_src 0 pwl(0 0 11.95n 0 12.05n {vdd} 23.95n {vdd} 24.05n 0)
vwen wen_src 0 pwl(0 {vdd} 23.95n {vdd} 24.05n 0)
* the clock comes from a clock-tree buffer, which holds its edge at the pin near the data pins' own
xdrive_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__clkbuf_8
xdrive_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 tm1_src 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_d vio 0 0 vio vio dpin sky130_fd_sc_hd__buf_2

* pins held for the whole run: enabled, row 15
xdrive_cen 0 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 vio 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2

* cycle latch clear, latches at the pins' first levels, the critical cell holding 0
.ic v(xcontrol.cyc)=0 v(xcontrol.slaveb)={vdd}
.ic v(xwen.store)={vdd} v(xtm.tm0_store)=0 v(xtm.tm1_store)=0 v(xd15.store)={vdd}
.ic v(xout15.qb)={vdd}
.ic v(xr15c15.q)=0 v(xr15c15.qb)={vdd}
.tran 10p 32n

* clock pin to sense enable, one cycle a setting
.meas tran se_tm00 trig v(clk) val={vdd/2} rise=1 targ v(se) val={vdd/2} rise=1
.meas tran se_tm01 trig v(clk) val={vdd/2} rise=2 targ v(se) val={vdd/2} rise=2
.meas tran se_tm10 trig v(clk) val={vdd/2} rise=3 targ v(se) val={vdd/2} rise=3
.meas tran se_tm11 trig v(clk) val={vdd/2} rise=4 targ v(se) val={vdd/2} rise=4
.meas tran se_ps_tm00 param='se_tm00*1e12'
.meas tran se_ps_tm01 param='se_tm01*1e12'
.meas tran se_ps_tm10 param='se_tm10*1e12'
.meas tran se_ps_tm11 param='se_tm11*1e12'
.meas tran step_min_ps param='1e12*min(min(se_tm01-se_tm00, se_tm10-se_tm01), se_tm11-se_tm10)'

* replica word line to detector, TM=01 read against a write made with the TM pins at 00
.meas tran det_read01 trig v(rwl) val={vdd/2} rise=2 targ v(det) val={vdd/2} rise=2
.meas tran det_write00 trig v(rwl) val={vdd/2} rise=5 targ v(det) val={vdd/2} rise=5
.meas tran det_ps_read_tm01 param='det_read01*1e12'
.meas tran det_ps_write_tm00 param='det_write00*1e12'

.save v(clk) v(se) v(det) v(rwl)
.end
