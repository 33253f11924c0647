blanktrack mismatch bench, critical row and column
.include benches/read_path.inc

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* at row 15: write 0, read at TM = 00, read at TM = 01, write 1, read at TM = 00, read at TM = 01
* The TM = 00 read follows each write, so Q flips on it and the output latch's set time can be taken.
* Inputs change about 0.2 ns after each clock edge at the pins.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 2.9n 6n)
vwen wen_src 0 pwl(0 0 5.55n 0 5.65n {vdd} 17.55n {vdd} 17.65n 0 23.55n 0 23.65n {vdd})
vd d_src 0 pwl(0 0 17.55n 0 17.65n {vdd})
vtm0 tm0_src 0 pwl(0 0 11.55n 0 11.65n {vdd} 23.55n {vdd} 23.65n 0 29.55n 0 29.65n {vdd})
* the clock comes from a clock-tree buffer, which holds its edge at the pin near the data pins' own
xdrive_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__clkbuf_8
xdrive_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_d d_src 0 0 vio vio dpin sky130_fd_sc_hd__buf_2

* pins held for the whole run: enabled, TM1 low, row 15
xdrive_cen 0 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_tm1 0 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 vio 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2

* offset of one more sense amplifier: its split ramps from -90 to +90 mV while SE fires every 2 ns
* SE stays low 1.5 ns between firings, so the amplifier's precharge clears its last decision.
vramp ramp 0 pwl(0 -0.09 2n -0.09 38n 0.09)
bbl_offset bl_offset_src 0 v={vdd-0.05}+v(ramp)/2
bblb_offset blb_offset_src 0 v={vdd-0.05}-v(ramp)/2
rbl_offset bl_offset_src bl_offset 1k
rblb_offset blb_offset_src blb_offset 1k
cbl_offset bl_offset 0 25f
cblb_offset blb_offset 0 25f
vse_offset se_offset_src 0 pulse(0 {vdd} 2n 50p 50p 0.45n 2n)
xdrive_se_offset se_offset_src 0 0 vio vio se_offset sky130_fd_sc_hd__buf_2
xoffset bl_offset blb_offset se_offset sao_offset saob_offset vdd 0 sense_amp
xoffset_latch sao_offset saob_offset q_offset vdd 0 out_latch
* a decision is the outputs' difference, since the losing output dips too near balance
bdecision decision 0 v=v(saob_offset)-v(sao_offset)

* power-up state: cycle latch set, input latches at the pins' first levels, the critical cell holding 1
* The first edge comes 5 ns after a settled supply, and the first write of 0 must flip the cell.
.ic v(xcontrol.cyc)={vdd} v(xcontrol.slaveb)=0
.ic v(xwen.store)=0 v(xtm.tm0_store)=0 v(xtm.tm1_store)=0 v(xd15.store)=0
.ic v(xout15.qb)=0
.ic v(xr15c15.q)={1*vdd} v(xr15c15.qb)={0*vdd}

.option klu
.tran 50p 41.2n
.save v(clk) v(se) v(wl15) v(bl15) v(blb15) v(q15) v(xr15c15.q) v(sao15) v(saob15) v(decision) v(se_offset)

* split at SE rising: BL falls when 0 is read, BLB when 1 is read
.meas tran bl_read0_tm00 find v(bl15) when v(se)={vdd/2} rise=1
.meas tran blb_read0_tm00 find v(blb15) when v(se)={vdd/2} rise=1
.meas tran bl_read0 find v(bl15) when v(se)={vdd/2} rise=2
.meas tran blb_read0 find v(blb15) when v(se)={vdd/2} rise=2
.meas tran bl_read1_tm00 find v(bl15) when v(se)={vdd/2} rise=3
.meas tran blb_read1_tm00 find v(blb15) when v(se)={vdd/2} rise=3
.meas tran bl_read1 find v(bl15) when v(se)={vdd/2} rise=4
.meas tran blb_read1 find v(blb15) when v(se)={vdd/2} rise=4
.meas tran split_mv param='1000*min(blb_read0-bl_read0, bl_read1-blb_read1)'
.meas tran split_tm00_mv param='1000*min(blb_read0_tm00-bl_read0_tm00, bl_read1_tm00-blb_read1_tm00)'

* word line's fall beside SE: positive where the word line falls after SE
.meas tran se_tm00_0 when v(se)={vdd/2} rise=1 td=11n
.meas tran se_tm01_0 when v(se)={vdd/2} rise=1 td=17n
.meas tran se_tm00_1 when v(se)={vdd/2} rise=1 td=29n
.meas tran se_tm01_1 when v(se)={vdd/2} rise=1 td=35n
.meas tran wl_tm00_0 when v(wl15)={vdd/2} fall=1 td=11n
.meas tran wl_tm01_0 when v(wl15)={vdd/2} fall=1 td=17n
.meas tran wl_tm00_1 when v(wl15)={vdd/2} fall=1 td=29n
.meas tran wl_tm01_1 when v(wl15)={vdd/2} fall=1 td=35n
.meas tran wl_after_se_tm00_ps param='1e12*max(wl_tm00_0-se_tm00_0, wl_tm00_1-se_tm00_1)'
.meas tran wl_after_se_tm01_ps param='1e12*max(wl_tm01_0-se_tm01_0, wl_tm01_1-se_tm01_1)'

* word line's peak on the TM = 00 reads, and the lowest bitline on the TM = 01 reads
.meas tran wl_peak_tm00_0 max v(wl15) from=11n to=17n
.meas tran wl_peak_tm00_1 max v(wl15) from=29n to=35n
.meas tran wl_peak_tm00_v param='min(wl_peak_tm00_0, wl_peak_tm00_1)'
.meas tran bl_low_tm01 min v(bl15) from=17n to=23n
.meas tran blb_low_tm01 min v(blb15) from=35n to=41n
.meas tran bitline_min_tm01_v param='min(bl_low_tm01, blb_low_tm01)'

* SE width and sense time of each read, and the output latch's set time on the TM = 00 reads
.meas tran se_width_tm00_0 trig v(se) val={vdd/2} rise=1 targ v(se) val={vdd/2} fall=1
.meas tran se_width_tm01_0 trig v(se) val={vdd/2} rise=2 targ v(se) val={vdd/2} fall=2
.meas tran se_width_tm00_1 trig v(se) val={vdd/2} rise=3 targ v(se) val={vdd/2} fall=3
.meas tran se_width_tm01_1 trig v(se) val={vdd/2} rise=4 targ v(se) val={vdd/2} fall=4
.meas tran se_width_tm00_ps param='1e12*min(se_width_tm00_0, se_width_tm00_1)'
.meas tran se_width_tm01_ps param='1e12*min(se_width_tm01_0, se_width_tm01_1)'
.meas tran sense_tm00_0 trig v(se) val={vdd/2} rise=1 targ v(saob15) val={vdd/2} fall=1
.meas tran sense_tm01_0 trig v(se) val={vdd/2} rise=2 targ v(saob15) val={vdd/2} fall=2
.meas tran sense_tm00_1 trig v(se) val={vdd/2} rise=3 targ v(sao15) val={vdd/2} fall=1
.meas tran sense_tm01_1 trig v(se) val={vdd/2} rise=4 targ v(sao15) val={vdd/2} fall=2
.meas tran sense_tm00_ps param='1e12*max(sense_tm00_0, sense_tm00_1)'
.meas tran sense_tm01_ps param='1e12*max(sense_tm01_0, sense_tm01_1)'
.meas tran latch_tm00_0 trig v(se) val={vdd/2} rise=1 targ v(q15) val={vdd/2} fall=1
.meas tran latch_tm00_1 trig v(se) val={vdd/2} rise=3 targ v(q15) val={vdd/2} rise=1
.meas tran latch_set_tm00_ps param='1e12*max(latch_tm00_0, latch_tm00_1)'

* cell after each write, Q after each read
.meas tran cell_write0 find v(xr15c15.q) at=11n
.meas tran q_read0_tm00 find v(q15) at=17n
.meas tran q_read0 find v(q15) at=23n
.meas tran cell_write1 find v(xr15c15.q) at=29n
.meas tran q_read1_tm00 find v(q15) at=35n
.meas tran q_read1 find v(q15) at=41n
.meas tran failures param='(cell_write0 > 0.2*vdd ? 1 : 0) + (q_read0 > 0.2*vdd ? 1 : 0) + (cell_write1 < 0.8*vdd ? 1 : 0) + (q_read1 < 0.8*vdd ? 1 : 0)'
.meas tran failures_tm00 param='(q_read0_tm00 > 0.2*vdd ? 1 : 0) + (q_read1_tm00 < 0.8*vdd ? 1 : 0)'

* offset: the first firing must read 0 and some later one 1; the split at the firing that first reads 1.
* An offset beyond the ramp leaves these four unmeasured and the rest of the run stands.
.meas tran first_zero when v(decision)={-vdd/2} fall=1 from=2n to=2.9n
.meas tran first_one when v(decision)={vdd/2} rise=1 td=2n
.meas tran firing param='floor((first_one-2n)/2n)'
.meas tran sa_offset_mv param='1000*(-0.09 + 0.18*firing*2n/36n) + 0*first_zero'
.end
