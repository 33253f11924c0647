blanktrack mismatch bench, critical row and column
* Column 15 and row 15 are the critical pair. The schematic carries wire capacitance but no wire
* resistance, so no column is electrically farther than another in it; column 15 sits at the far end
* of the word line and the SE line from their drivers, and row 15 at the far end of the predecode
* lines, which makes them the latest once resistance is extracted. The rest of the array is a load.

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* at row 15: write 0, read at TM = 00, read at TM = 01, write 1, read at TM = 00, read at TM = 01
* The TM = 00 read follows each write, so Q flips on it and the output latch's set time can be taken.
* Inputs change about 0.2 ns after each clock edge at the pins.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 2.9n 6n)
vwen wen_src 0 pwl(0 0 2.55n 0 2.65n {vdd} 14.55n {vdd} 14.65n 0 20.55n 0 20.65n {vdd})
vd d_src 0 pwl(0 0 14.55n 0 14.65n {vdd})
vtm0 tm0_src 0 pwl(0 0 8.55n 0 8.65n {vdd} 20.55n {vdd} 20.65n 0 26.55n 0 26.65n {vdd})
* the clock comes from a clock-tree buffer, which holds its edge at the pin near the data pins' own
xdrive_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__clkbuf_8
xdrive_cen 0 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 0 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 vio 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_d d_src 0 0 vio vio dpin sky130_fd_sc_hd__buf_2

* timing and addressing
xcontrol clk cen wenl det preb wlen we len ckb vdd 0 control
xio len clk ckb a0 a1 a2 a3 wen tm0 tm1 dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin a0l a0b a1l a1b a2l a2b a3l a3b wenl tms0 tms0b tms1 tms1b dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd 0 io
xdecoder a0l a0b a1l a1b a2l a2b a3l a3b wlen wloff det wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse rbl wenl preb se wloff det vdd 0 se_driver

* critical cell
xr15c15 bl15 blb15 wl15 vdda 0 bitcell

* critical column
xr0c15 bl15 blb15 wl0 vdda 0 bitcell
xr1c15 bl15 blb15 wl1 vdda 0 bitcell
xr2c15 bl15 blb15 wl2 vdda 0 bitcell
xr3c15 bl15 blb15 wl3 vdda 0 bitcell
xr4c15 bl15 blb15 wl4 vdda 0 bitcell
xr5c15 bl15 blb15 wl5 vdda 0 bitcell
xr6c15 bl15 blb15 wl6 vdda 0 bitcell
xr7c15 bl15 blb15 wl7 vdda 0 bitcell
xr8c15 bl15 blb15 wl8 vdda 0 bitcell
xr9c15 bl15 blb15 wl9 vdda 0 bitcell
xr10c15 bl15 blb15 wl10 vdda 0 bitcell
xr11c15 bl15 blb15 wl11 vdda 0 bitcell
xr12c15 bl15 blb15 wl12 vdda 0 bitcell
xr13c15 bl15 blb15 wl13 vdda 0 bitcell
xr14c15 bl15 blb15 wl14 vdda 0 bitcell

* critical column's precharge and write driver; the other 15 sense amplifiers load SE from a
* bench bitline pair with a fixed 200 mV split
rbl_idle bl_idle vbl_idle 1k
rblb_idle blb_idle vblb_idle 1k
vbl_idle vbl_idle 0 {vdd}
vblb_idle vblb_idle 0 {vdd-0.2}
xcolumn15 bl15 blb15 preb we dl15 vdd 0 column
xsense0 bl_idle blb_idle se sao0 saob0 vdd 0 sense_amp
xsense1 bl_idle blb_idle se sao1 saob1 vdd 0 sense_amp
xsense2 bl_idle blb_idle se sao2 saob2 vdd 0 sense_amp
xsense3 bl_idle blb_idle se sao3 saob3 vdd 0 sense_amp
xsense4 bl_idle blb_idle se sao4 saob4 vdd 0 sense_amp
xsense5 bl_idle blb_idle se sao5 saob5 vdd 0 sense_amp
xsense6 bl_idle blb_idle se sao6 saob6 vdd 0 sense_amp
xsense7 bl_idle blb_idle se sao7 saob7 vdd 0 sense_amp
xsense8 bl_idle blb_idle se sao8 saob8 vdd 0 sense_amp
xsense9 bl_idle blb_idle se sao9 saob9 vdd 0 sense_amp
xsense10 bl_idle blb_idle se sao10 saob10 vdd 0 sense_amp
xsense11 bl_idle blb_idle se sao11 saob11 vdd 0 sense_amp
xsense12 bl_idle blb_idle se sao12 saob12 vdd 0 sense_amp
xsense13 bl_idle blb_idle se sao13 saob13 vdd 0 sense_amp
xsense14 bl_idle blb_idle se sao14 saob14 vdd 0 sense_amp
xsense15 bl15 blb15 se sao15 saob15 vdd 0 sense_amp
xout15 sao15 saob15 q15 vdd 0 out_latch
xload_q15 q15 0 0 vio vio qn15 sky130_fd_sc_hd__inv_1
cload_q15 q15 0 5f

* the rest of the array: 15 cells of gate and wire on each idle word line and on the critical row

cload_wl0 wl0 0 31f
cload_wl1 wl1 0 31f
cload_wl2 wl2 0 31f
cload_wl3 wl3 0 31f
cload_wl4 wl4 0 31f
cload_wl5 wl5 0 31f
cload_wl6 wl6 0 31f
cload_wl7 wl7 0 31f
cload_wl8 wl8 0 31f
cload_wl9 wl9 0 31f
cload_wl10 wl10 0 31f
cload_wl11 wl11 0 31f
cload_wl12 wl12 0 31f
cload_wl13 wl13 0 31f
cload_wl14 wl14 0 31f
cload_wl15 wl15 0 31f
cw_bl15 bl15 0 9.6f
cw_blb15 blb15 0 9.6f
cw_sao0 sao0 0 1.5f
cw_saob0 saob0 0 1.5f
cw_dl0 dl0 0 1.5f
cw_sao1 sao1 0 1.5f
cw_saob1 saob1 0 1.5f
cw_dl1 dl1 0 1.5f
cw_sao2 sao2 0 1.5f
cw_saob2 saob2 0 1.5f
cw_dl2 dl2 0 1.5f
cw_sao3 sao3 0 1.5f
cw_saob3 saob3 0 1.5f
cw_dl3 dl3 0 1.5f
cw_sao4 sao4 0 1.5f
cw_saob4 saob4 0 1.5f
cw_dl4 dl4 0 1.5f
cw_sao5 sao5 0 1.5f
cw_saob5 saob5 0 1.5f
cw_dl5 dl5 0 1.5f
cw_sao6 sao6 0 1.5f
cw_saob6 saob6 0 1.5f
cw_dl6 dl6 0 1.5f
cw_sao7 sao7 0 1.5f
cw_saob7 saob7 0 1.5f
cw_dl7 dl7 0 1.5f
cw_sao8 sao8 0 1.5f
cw_saob8 saob8 0 1.5f
cw_dl8 dl8 0 1.5f
cw_sao9 sao9 0 1.5f
cw_saob9 saob9 0 1.5f
cw_dl9 dl9 0 1.5f
cw_sao10 sao10 0 1.5f
cw_saob10 saob10 0 1.5f
cw_dl10 dl10 0 1.5f
cw_sao11 sao11 0 1.5f
cw_saob11 saob11 0 1.5f
cw_dl11 dl11 0 1.5f
cw_sao12 sao12 0 1.5f
cw_saob12 saob12 0 1.5f
cw_dl12 dl12 0 1.5f
cw_sao13 sao13 0 1.5f
cw_saob13 saob13 0 1.5f
cw_dl13 dl13 0 1.5f
cw_sao14 sao14 0 1.5f
cw_saob14 saob14 0 1.5f
cw_dl14 dl14 0 1.5f
cw_sao15 sao15 0 1.5f
cw_saob15 saob15 0 1.5f
cw_dl15 dl15 0 1.5f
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

* offset of one more sense amplifier: its split ramps from -60 to +60 mV while SE fires once a ns
* SE is low for only 0.65 ns between firings here, against a whole precharge phase in the macro, so
* the latch still leans towards its last decision: with SE high 0.4 ns of each ns, a rising and a
* falling ramp flipped at +11 and -11 mV at ss with no mismatch. The figure carries that lean.
vramp ramp 0 pwl(0 -0.06 2n -0.06 20n 0.06)
bbl_offset bl_offset_src 0 v={vdd-0.05}+v(ramp)/2
bblb_offset blb_offset_src 0 v={vdd-0.05}-v(ramp)/2
rbl_offset bl_offset_src bl_offset 1k
rblb_offset blb_offset_src blb_offset 1k
cbl_offset bl_offset 0 25f
cblb_offset blb_offset 0 25f
vse_offset se_offset_src 0 pulse(0 {vdd} 2n 50p 50p 0.35n 1n)
xdrive_se_offset se_offset_src 0 0 vio vio se_offset sky130_fd_sc_hd__buf_2
xoffset bl_offset blb_offset se_offset sao_offset saob_offset vdd 0 sense_amp
cload_sao_offset sao_offset 0 2f
cload_saob_offset saob_offset 0 2f

* power-up state: cycle latch set, input latches at the pins' first levels, cells in a checkerboard
.ic v(xcontrol.cyc)={vdd} v(xcontrol.slaveb)=0
.ic v(xio.a0_store)={vdd} v(xio.a1_store)={vdd} v(xio.a2_store)={vdd} v(xio.a3_store)={vdd}
.ic v(xio.wen_store)=0 v(xio.tm0_store)=0 v(xio.tm1_store)=0

.ic v(xio.d0_store)=0 v(xio.d1_store)=0 v(xio.d2_store)=0 v(xio.d3_store)=0 v(xio.d4_store)=0 v(xio.d5_store)=0 v(xio.d6_store)=0 v(xio.d7_store)=0 v(xio.d8_store)=0 v(xio.d9_store)=0 v(xio.d10_store)=0 v(xio.d11_store)=0 v(xio.d12_store)=0 v(xio.d13_store)=0 v(xio.d14_store)=0 v(xio.d15_store)=0
.ic v(xout15.qb)=0
.ic v(xr15c15.q)={0*vdd} v(xr15c15.qb)={1*vdd}
.ic v(xr0c15.q)={1*vdd} v(xr0c15.qb)={0*vdd}
.ic v(xr1c15.q)={0*vdd} v(xr1c15.qb)={1*vdd}
.ic v(xr2c15.q)={1*vdd} v(xr2c15.qb)={0*vdd}
.ic v(xr3c15.q)={0*vdd} v(xr3c15.qb)={1*vdd}
.ic v(xr4c15.q)={1*vdd} v(xr4c15.qb)={0*vdd}
.ic v(xr5c15.q)={0*vdd} v(xr5c15.qb)={1*vdd}
.ic v(xr6c15.q)={1*vdd} v(xr6c15.qb)={0*vdd}
.ic v(xr7c15.q)={0*vdd} v(xr7c15.qb)={1*vdd}
.ic v(xr8c15.q)={1*vdd} v(xr8c15.qb)={0*vdd}
.ic v(xr9c15.q)={0*vdd} v(xr9c15.qb)={1*vdd}
.ic v(xr10c15.q)={1*vdd} v(xr10c15.qb)={0*vdd}
.ic v(xr11c15.q)={0*vdd} v(xr11c15.qb)={1*vdd}
.ic v(xr12c15.q)={1*vdd} v(xr12c15.qb)={0*vdd}
.ic v(xr13c15.q)={0*vdd} v(xr13c15.qb)={1*vdd}
.ic v(xr14c15.q)={1*vdd} v(xr14c15.qb)={0*vdd}

.option klu
.tran 50p 38.2n
.save v(clk) v(se) v(bl15) v(blb15) v(q15) v(xr15c15.q) v(sao15) v(saob15) v(sao_offset) v(saob_offset) v(se_offset)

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

* SE width and sense time of each read, and the output latch's set time on the TM = 00 reads
.meas tran se_width_tm00_0 trig v(se) val={vdd/2} rise=1 targ v(se) val={vdd/2} fall=1
.meas tran se_width_tm01_0 trig v(se) val={vdd/2} rise=2 targ v(se) val={vdd/2} fall=2
.meas tran se_width_tm00_1 trig v(se) val={vdd/2} rise=3 targ v(se) val={vdd/2} fall=3
.meas tran se_width_tm01_1 trig v(se) val={vdd/2} rise=4 targ v(se) val={vdd/2} fall=4
.meas tran se_width_tm00_ps param='1e12*min(se_width_tm00_0, se_width_tm00_1)'
.meas tran se_width_tm01_ps param='1e12*min(se_width_tm01_0, se_width_tm01_1)'
.meas tran sense_tm00_0 trig v(se) val={vdd/2} rise=1 targ v(saob15) val={vdd/2} rise=1
.meas tran sense_tm01_0 trig v(se) val={vdd/2} rise=2 targ v(saob15) val={vdd/2} rise=2
.meas tran sense_tm00_1 trig v(se) val={vdd/2} rise=3 targ v(sao15) val={vdd/2} rise=1
.meas tran sense_tm01_1 trig v(se) val={vdd/2} rise=4 targ v(sao15) val={vdd/2} rise=2
.meas tran sense_tm00_ps param='1e12*max(sense_tm00_0, sense_tm00_1)'
.meas tran sense_tm01_ps param='1e12*max(sense_tm01_0, sense_tm01_1)'
.meas tran latch_tm00_0 trig v(se) val={vdd/2} rise=1 targ v(q15) val={vdd/2} fall=1
.meas tran latch_tm00_1 trig v(se) val={vdd/2} rise=3 targ v(q15) val={vdd/2} rise=1
.meas tran latch_set_tm00_ps param='1e12*max(latch_tm00_0, latch_tm00_1)'

* cell after each write, Q after each read
.meas tran cell_write0 find v(xr15c15.q) at=8n
.meas tran q_read0_tm00 find v(q15) at=14n
.meas tran q_read0 find v(q15) at=20n
.meas tran cell_write1 find v(xr15c15.q) at=26n
.meas tran q_read1_tm00 find v(q15) at=32n
.meas tran q_read1 find v(q15) at=38n
.meas tran failures param='(cell_write0 > 0.2*vdd ? 1 : 0) + (q_read0 > 0.2*vdd ? 1 : 0) + (cell_write1 < 0.8*vdd ? 1 : 0) + (q_read1 < 0.8*vdd ? 1 : 0)'
.meas tran failures_tm00 param='(q_read0_tm00 > 0.2*vdd ? 1 : 0) + (q_read1_tm00 < 0.8*vdd ? 1 : 0)'

* offset: the first firing must read 0 and some later one 1; the split at the firing that first reads 1.
* An offset beyond the ramp leaves these four unmeasured and the rest of the run stands.
.meas tran first_zero when v(saob_offset)={vdd/2} rise=1 from=2n to=2.9n
.meas tran first_one when v(sao_offset)={vdd/2} rise=1 td=2n
.meas tran firing param='floor((first_one-2n)/1n)'
.meas tran sa_offset_mv param='1000*(-0.06 + 0.12*firing*1n/18n) + 0*first_zero'
.end
