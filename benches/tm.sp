blanktrack sense-enable steps of the four TM settings
* one read a cycle at row 15 with TM stepped 00, 01, 10, 11 through the TM latches, then a write
* with the TM pins at 00, which must keep the default replica load; the sense amplifiers sit on a
* bench bitline pair with a fixed 200 mV split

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
xdrive_cen 0 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 tm1_src 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 vio 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_d 0 0 0 vio vio dpin sky130_fd_sc_hd__buf_2

* timing path
xcontrol clk cen wenl det preb wlen we len ckb vdd 0 control
xio len clk ckb a0 a1 a2 a3 wen tm0 tm1 dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin a0l a0b a1l a1b a2l a2b a3l a3b wenl tms0 tms0b tms1 tms1b dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd 0 io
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
xdecoder a0l a0b a1l a1b a2l a2b a3l a3b wlen wloff det wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse rbl wenl preb se wloff det vdd 0 se_driver

* sense amplifiers on a bench bitline pair
rblt blt vbl 1k
rblbt blbt vblb 1k
vbl vbl 0 {vdd}
vblb vblb 0 {vdd-0.2}
xsense0 blt blbt se sao0 saob0 vdd 0 sense_amp
xsense1 blt blbt se sao1 saob1 vdd 0 sense_amp
xsense2 blt blbt se sao2 saob2 vdd 0 sense_amp
xsense3 blt blbt se sao3 saob3 vdd 0 sense_amp
xsense4 blt blbt se sao4 saob4 vdd 0 sense_amp
xsense5 blt blbt se sao5 saob5 vdd 0 sense_amp
xsense6 blt blbt se sao6 saob6 vdd 0 sense_amp
xsense7 blt blbt se sao7 saob7 vdd 0 sense_amp
xsense8 blt blbt se sao8 saob8 vdd 0 sense_amp
xsense9 blt blbt se sao9 saob9 vdd 0 sense_amp
xsense10 blt blbt se sao10 saob10 vdd 0 sense_amp
xsense11 blt blbt se sao11 saob11 vdd 0 sense_amp
xsense12 blt blbt se sao12 saob12 vdd 0 sense_amp
xsense13 blt blbt se sao13 saob13 vdd 0 sense_amp
xsense14 blt blbt se sao14 saob14 vdd 0 sense_amp
xsense15 blt blbt se sao15 saob15 vdd 0 sense_amp

* loads and wires, as in the macro's top level
cload_wl0 wl0 0 35f
cload_wl1 wl1 0 35f
cload_wl2 wl2 0 35f
cload_wl3 wl3 0 35f
cload_wl4 wl4 0 35f
cload_wl5 wl5 0 35f
cload_wl6 wl6 0 35f
cload_wl7 wl7 0 35f
cload_wl8 wl8 0 35f
cload_wl9 wl9 0 35f
cload_wl10 wl10 0 35f
cload_wl11 wl11 0 35f
cload_wl12 wl12 0 35f
cload_wl13 wl13 0 35f
cload_wl14 wl14 0 35f
cload_wl15 wl15 0 35f
cload_q0 q0 0 5f
cload_q1 q1 0 5f
cload_q2 q2 0 5f
cload_q3 q3 0 5f
cload_q4 q4 0 5f
cload_q5 q5 0 5f
cload_q6 q6 0 5f
cload_q7 q7 0 5f
cload_q8 q8 0 5f
cload_q9 q9 0 5f
cload_q10 q10 0 5f
cload_q11 q11 0 5f
cload_q12 q12 0 5f
cload_q13 q13 0 5f
cload_q14 q14 0 5f
cload_q15 q15 0 5f
cload_dl0 dl0 0 1.5f
cload_dl1 dl1 0 1.5f
cload_dl2 dl2 0 1.5f
cload_dl3 dl3 0 1.5f
cload_dl4 dl4 0 1.5f
cload_dl5 dl5 0 1.5f
cload_dl6 dl6 0 1.5f
cload_dl7 dl7 0 1.5f
cload_dl8 dl8 0 1.5f
cload_dl9 dl9 0 1.5f
cload_dl10 dl10 0 1.5f
cload_dl11 dl11 0 1.5f
cload_dl12 dl12 0 1.5f
cload_dl13 dl13 0 1.5f
cload_dl14 dl14 0 1.5f
cload_dl15 dl15 0 1.5f
cw_sao0 sao0 0 1.5f
cw_saob0 saob0 0 1.5f
cw_sao1 sao1 0 1.5f
cw_saob1 saob1 0 1.5f
cw_sao2 sao2 0 1.5f
cw_saob2 saob2 0 1.5f
cw_sao3 sao3 0 1.5f
cw_saob3 saob3 0 1.5f
cw_sao4 sao4 0 1.5f
cw_saob4 saob4 0 1.5f
cw_sao5 sao5 0 1.5f
cw_saob5 saob5 0 1.5f
cw_sao6 sao6 0 1.5f
cw_saob6 saob6 0 1.5f
cw_sao7 sao7 0 1.5f
cw_saob7 saob7 0 1.5f
cw_sao8 sao8 0 1.5f
cw_saob8 saob8 0 1.5f
cw_sao9 sao9 0 1.5f
cw_saob9 saob9 0 1.5f
cw_sao10 sao10 0 1.5f
cw_saob10 saob10 0 1.5f
cw_sao11 sao11 0 1.5f
cw_saob11 saob11 0 1.5f
cw_sao12 sao12 0 1.5f
cw_saob12 saob12 0 1.5f
cw_sao13 sao13 0 1.5f
cw_saob13 saob13 0 1.5f
cw_sao14 sao14 0 1.5f
cw_saob14 saob14 0 1.5f
cw_sao15 sao15 0 1.5f
cw_saob15 saob15 0 1.5f
cw_se se 0 10.2f
cw_preb preb 0 10.2f
cw_we we 0 10.2f
cw_wlen wlen 0 6f
cw_rbl rbl 0 1.5f
cw_rwl rwl 0 3f
cw_det det 0 4.5f
cw_wloff wloff 0 6f
cw_ckb ckb 0 15f
cw_clk clk 0 15f
cw_len len 0 15f
cw_wenl wenl 0 4.5f
cw_tms0 tms0 0 4.5f
cw_tms0b tms0b 0 4.5f
cw_tms1 tms1 0 4.5f
cw_tms1b tms1b 0 4.5f

.ic v(xcontrol.cyc)=0 v(xcontrol.slaveb)={vdd}
.ic v(xio.a0_store)={vdd} v(xio.a1_store)={vdd} v(xio.a2_store)={vdd} v(xio.a3_store)={vdd}
.ic v(xio.wen_store)={vdd} v(xio.tm0_store)=0 v(xio.tm1_store)=0
.ic v(xio.d0_store)=0 v(xio.d1_store)=0 v(xio.d2_store)=0 v(xio.d3_store)=0 v(xio.d4_store)=0 v(xio.d5_store)=0 v(xio.d6_store)=0 v(xio.d7_store)=0 v(xio.d8_store)=0 v(xio.d9_store)=0 v(xio.d10_store)=0 v(xio.d11_store)=0 v(xio.d12_store)=0 v(xio.d13_store)=0 v(xio.d14_store)=0 v(xio.d15_store)=0
.ic v(xout0.qb)={vdd} v(xout1.qb)={vdd} v(xout2.qb)={vdd} v(xout3.qb)={vdd} v(xout4.qb)={vdd} v(xout5.qb)={vdd} v(xout6.qb)={vdd} v(xout7.qb)={vdd} v(xout8.qb)={vdd} v(xout9.qb)={vdd} v(xout10.qb)={vdd} v(xout11.qb)={vdd} v(xout12.qb)={vdd} v(xout13.qb)={vdd} v(xout14.qb)={vdd} v(xout15.qb)={vdd}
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
