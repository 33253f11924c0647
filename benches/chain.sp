blanktrack replica against a fixed inverter chain, on the mismatch run
.include benches/read_path.inc

* the same read path with an inverter chain from the replica word line in place of the replica column
* The chain's output stands for RBL at the detector, so its DET closes the word line through the
* group's gate and its SE fires the critical column's amplifier exactly as the replica's do.
.subckt chain_path clk cen wen a0 a1 a2 a3 tm0 tm1 dpin vdd vdda
.include benches/read_rows.inc

* chain, tuned at tt so that SE fires with the replica's at TM = 01 (6 ps earlier, nominal)
xstage1 rwl 0 0 vdd vdd stage1 sky130_fd_sc_hd__inv_1
xstage2 stage1 0 0 vdd vdd stage2 sky130_fd_sc_hd__inv_1
xstage3 stage2 0 0 vdd vdd stage3 sky130_fd_sc_hd__inv_1
xstage4 stage3 0 0 vdd vdd stage4 sky130_fd_sc_hd__inv_1
xstage5 stage4 0 0 vdd vdd stage5 sky130_fd_sc_hd__inv_1
xstage6 stage5 0 0 vdd vdd stage6 sky130_fd_sc_hd__inv_1
xstage7 stage6 0 0 vdd vdd stage7 sky130_fd_sc_hd__inv_1
xstage8 stage7 0 0 vdd vdd stage8 sky130_fd_sc_hd__inv_1
xstage9 stage8 0 0 vdd vdd stage9 sky130_fd_sc_hd__inv_1
xstage10 stage9 0 0 vdd vdd stage10 sky130_fd_sc_hd__inv_1
xstage11 stage10 0 0 vdd vdd stage11 sky130_fd_sc_hd__inv_1
xstage12 stage11 0 0 vdd vdd stage12 sky130_fd_sc_hd__inv_1
xstage13 stage12 0 0 vdd vdd stage13 sky130_fd_sc_hd__inv_1
xstage14 stage13 0 0 vdd vdd stage14 sky130_fd_sc_hd__inv_1
xstage15 stage14 0 0 vdd vdd stage15 sky130_fd_sc_hd__inv_1
xstage16 stage15 0 0 vdd vdd stage16 sky130_fd_sc_hd__inv_1
xstage17 stage16 0 0 vdd vdd stage17 sky130_fd_sc_hd__inv_1
xstage18 stage17 0 0 vdd vdd stage18 sky130_fd_sc_hd__inv_1
xstage19 stage18 0 0 vdd vdd rbl sky130_fd_sc_hd__inv_1
xse rbl wenl preb se det vdd 0 se_driver

.include benches/read_column.inc
.ends

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* at row 15, as the mismatch bench: write 0, read at TM = 00, read at TM = 01, write 1, read at TM = 00,
* read at TM = 01
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 2.9n 6n)
vwen wen_src 0 pwl(0 0 5.55n 0 5.65n {vdd} 17.55n {vdd} 17.65n 0 23.55n 0 23.65n {vdd})
vd d_src 0 pwl(0 0 17.55n 0 17.65n {vdd})
vtm0 tm0_src 0 pwl(0 0 11.55n 0 11.65n {vdd} 23.55n {vdd} 23.65n 0 29.55n 0 29.65n {vdd})

* replica path pins
xdrive_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__clkbuf_8
xdrive_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_d d_src 0 0 vio vio dpin sky130_fd_sc_hd__buf_2
xdrive_cen 0 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_tm1 0 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 vio 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2

* chain path pins, each from its own driver on the same source
xchain_drive_clk clk_src 0 0 vio vio chain_clk sky130_fd_sc_hd__clkbuf_8
xchain_drive_wen wen_src 0 0 vio vio chain_wen sky130_fd_sc_hd__buf_2
xchain_drive_tm0 tm0_src 0 0 vio vio chain_tm0 sky130_fd_sc_hd__buf_2
xchain_drive_d d_src 0 0 vio vio chain_dpin sky130_fd_sc_hd__buf_2
xchain_drive_cen 0 0 0 vio vio chain_cen sky130_fd_sc_hd__buf_2
xchain_drive_tm1 0 0 0 vio vio chain_tm1 sky130_fd_sc_hd__buf_2
xchain_drive_a0 vio 0 0 vio vio chain_a0 sky130_fd_sc_hd__buf_2
xchain_drive_a1 vio 0 0 vio vio chain_a1 sky130_fd_sc_hd__buf_2
xchain_drive_a2 vio 0 0 vio vio chain_a2 sky130_fd_sc_hd__buf_2
xchain_drive_a3 vio 0 0 vio vio chain_a3 sky130_fd_sc_hd__buf_2
xchain chain_clk chain_cen chain_wen chain_a0 chain_a1 chain_a2 chain_a3 chain_tm0 chain_tm1 chain_dpin vdd vdda
+ chain_path

* power-up state of both paths, as the mismatch bench's
.ic v(xcontrol.cyc)={vdd} v(xcontrol.slaveb)=0
.ic v(xwen.store)=0 v(xtm.tm0_store)=0 v(xtm.tm1_store)=0 v(xd15.store)=0
.ic v(xout15.qb)=0
.ic v(xr15c15.q)={vdd} v(xr15c15.qb)=0
.ic v(xchain.xcontrol.cyc)={vdd} v(xchain.xcontrol.slaveb)=0
.ic v(xchain.xwen.store)=0 v(xchain.xtm.tm0_store)=0 v(xchain.xtm.tm1_store)=0 v(xchain.xd15.store)=0
.ic v(xchain.xout15.qb)=0
.ic v(xchain.xr15c15.q)={vdd} v(xchain.xr15c15.qb)=0
.ic v(xchain.xa0.store)={vdd} v(xchain.xa1.store)={vdd} v(xchain.xa2.store)={vdd} v(xchain.xa3.store)={vdd}
.ic v(xchain.xr0c15.q)={1*vdd} v(xchain.xr0c15.qb)={0*vdd}
.ic v(xchain.xr1c15.q)={0*vdd} v(xchain.xr1c15.qb)={1*vdd}
.ic v(xchain.xr2c15.q)={1*vdd} v(xchain.xr2c15.qb)={0*vdd}
.ic v(xchain.xr3c15.q)={0*vdd} v(xchain.xr3c15.qb)={1*vdd}
.ic v(xchain.xr4c15.q)={1*vdd} v(xchain.xr4c15.qb)={0*vdd}
.ic v(xchain.xr5c15.q)={0*vdd} v(xchain.xr5c15.qb)={1*vdd}
.ic v(xchain.xr6c15.q)={1*vdd} v(xchain.xr6c15.qb)={0*vdd}
.ic v(xchain.xr7c15.q)={0*vdd} v(xchain.xr7c15.qb)={1*vdd}
.ic v(xchain.xr8c15.q)={1*vdd} v(xchain.xr8c15.qb)={0*vdd}
.ic v(xchain.xr9c15.q)={0*vdd} v(xchain.xr9c15.qb)={1*vdd}
.ic v(xchain.xr10c15.q)={1*vdd} v(xchain.xr10c15.qb)={0*vdd}
.ic v(xchain.xr11c15.q)={0*vdd} v(xchain.xr11c15.qb)={1*vdd}
.ic v(xchain.xr12c15.q)={1*vdd} v(xchain.xr12c15.qb)={0*vdd}
.ic v(xchain.xr13c15.q)={0*vdd} v(xchain.xr13c15.qb)={1*vdd}
.ic v(xchain.xr14c15.q)={1*vdd} v(xchain.xr14c15.qb)={0*vdd}
.ic v(xchain.xload_wl15_c0.q)={0*vdd} v(xchain.xload_wl15_c0.qb)={1*vdd}
.ic v(xchain.xload_wl15_c1.q)={1*vdd} v(xchain.xload_wl15_c1.qb)={0*vdd}
.ic v(xchain.xload_wl15_c2.q)={0*vdd} v(xchain.xload_wl15_c2.qb)={1*vdd}
.ic v(xchain.xload_wl15_c3.q)={1*vdd} v(xchain.xload_wl15_c3.qb)={0*vdd}
.ic v(xchain.xload_wl15_c4.q)={0*vdd} v(xchain.xload_wl15_c4.qb)={1*vdd}
.ic v(xchain.xload_wl15_c5.q)={1*vdd} v(xchain.xload_wl15_c5.qb)={0*vdd}
.ic v(xchain.xload_wl15_c6.q)={0*vdd} v(xchain.xload_wl15_c6.qb)={1*vdd}
.ic v(xchain.xload_wl15_c7.q)={1*vdd} v(xchain.xload_wl15_c7.qb)={0*vdd}
.ic v(xchain.xload_wl15_c8.q)={0*vdd} v(xchain.xload_wl15_c8.qb)={1*vdd}
.ic v(xchain.xload_wl15_c9.q)={1*vdd} v(xchain.xload_wl15_c9.qb)={0*vdd}
.ic v(xchain.xload_wl15_c10.q)={0*vdd} v(xchain.xload_wl15_c10.qb)={1*vdd}
.ic v(xchain.xload_wl15_c11.q)={1*vdd} v(xchain.xload_wl15_c11.qb)={0*vdd}
.ic v(xchain.xload_wl15_c12.q)={0*vdd} v(xchain.xload_wl15_c12.qb)={1*vdd}
.ic v(xchain.xload_wl15_c13.q)={1*vdd} v(xchain.xload_wl15_c13.qb)={0*vdd}
.ic v(xchain.xload_wl15_c14.q)={0*vdd} v(xchain.xload_wl15_c14.qb)={1*vdd}

* The chain's edges need a tighter truncation error than ngspice's default. With trtol at 7 and the
* 50 ps limit, a 15-stage chain's SE moved 89 ps and the splits up to 160 mV against a 5 ps limit at tt;
* with trtol at 1 they stayed within 8 ps and 13 mV.
.option klu trtol=1
.tran 50p 41.2n
.save v(clk) v(se) v(wl15) v(bl15) v(blb15) v(q15) v(xr15c15.q) v(rwl) v(rbl)
.save v(chain_clk) v(xchain.se) v(xchain.wl15) v(xchain.bl15) v(xchain.blb15) v(xchain.q15)
.save v(xchain.xr15c15.q) v(xchain.rwl) v(xchain.rbl)

* split at SE on the TM = 01 reads: BL falls when 0 is read, BLB when 1 is read
.meas tran bl_read0_replica find v(bl15) when v(se)={vdd/2} rise=2
.meas tran blb_read0_replica find v(blb15) when v(se)={vdd/2} rise=2
.meas tran bl_read1_replica find v(bl15) when v(se)={vdd/2} rise=4
.meas tran blb_read1_replica find v(blb15) when v(se)={vdd/2} rise=4
.meas tran split_replica_mv param='1000*min(blb_read0_replica-bl_read0_replica, bl_read1_replica-blb_read1_replica)'
.meas tran bl_read0_chain find v(xchain.bl15) when v(xchain.se)={vdd/2} rise=2
.meas tran blb_read0_chain find v(xchain.blb15) when v(xchain.se)={vdd/2} rise=2
.meas tran bl_read1_chain find v(xchain.bl15) when v(xchain.se)={vdd/2} rise=4
.meas tran blb_read1_chain find v(xchain.blb15) when v(xchain.se)={vdd/2} rise=4
.meas tran split_chain_mv param='1000*min(blb_read0_chain-bl_read0_chain, bl_read1_chain-blb_read1_chain)'

* SE after the CLK pin and RBL's fall after the replica word line, on the TM = 01 read of 0
.meas tran se_replica trig v(clk) val={vdd/2} rise=3 targ v(se) val={vdd/2} rise=2
.meas tran se_chain trig v(chain_clk) val={vdd/2} rise=3 targ v(xchain.se) val={vdd/2} rise=2
.meas tran se_replica_ps param='1e12*se_replica'
.meas tran se_chain_ps param='1e12*se_chain'
.meas tran rbl_replica trig v(rwl) val={vdd/2} rise=1 td=17n targ v(rbl) val={vdd/2} fall=1 td=17n
.meas tran rbl_chain trig v(xchain.rwl) val={vdd/2} rise=1 td=17n targ v(xchain.rbl) val={vdd/2} fall=1 td=17n
.meas tran rbl_replica_ps param='1e12*rbl_replica'
.meas tran rbl_chain_ps param='1e12*rbl_chain'

* word line's fall beside SE on the TM = 01 reads: positive where the word line falls after SE
.meas tran se_read0_replica when v(se)={vdd/2} rise=1 td=17n
.meas tran se_read1_replica when v(se)={vdd/2} rise=1 td=35n
.meas tran wl_read0_replica when v(wl15)={vdd/2} fall=1 td=17n
.meas tran wl_read1_replica when v(wl15)={vdd/2} fall=1 td=35n
.meas tran wl_after_se_replica_ps param='1e12*max(wl_read0_replica-se_read0_replica, wl_read1_replica-se_read1_replica)'
.meas tran se_read0_chain when v(xchain.se)={vdd/2} rise=1 td=17n
.meas tran se_read1_chain when v(xchain.se)={vdd/2} rise=1 td=35n
.meas tran wl_read0_chain when v(xchain.wl15)={vdd/2} fall=1 td=17n
.meas tran wl_read1_chain when v(xchain.wl15)={vdd/2} fall=1 td=35n
.meas tran wl_after_se_chain_ps param='1e12*max(wl_read0_chain-se_read0_chain, wl_read1_chain-se_read1_chain)'

* lowest bitline on the TM = 01 reads
.meas tran bl_low_replica min v(bl15) from=17n to=23n
.meas tran blb_low_replica min v(blb15) from=35n to=41n
.meas tran bitline_min_replica_v param='min(bl_low_replica, blb_low_replica)'
.meas tran bl_low_chain min v(xchain.bl15) from=17n to=23n
.meas tran blb_low_chain min v(xchain.blb15) from=35n to=41n
.meas tran bitline_min_chain_v param='min(bl_low_chain, blb_low_chain)'

* cell after each write, Q after each TM = 01 read
.meas tran cell_write0_replica find v(xr15c15.q) at=11n
.meas tran q_read0_replica find v(q15) at=23n
.meas tran cell_write1_replica find v(xr15c15.q) at=29n
.meas tran q_read1_replica find v(q15) at=41n
.meas tran failures_replica param='(cell_write0_replica > 0.2*vdd ? 1 : 0) + (q_read0_replica > 0.2*vdd ? 1 : 0) + (cell_write1_replica < 0.8*vdd ? 1 : 0) + (q_read1_replica < 0.8*vdd ? 1 : 0)'
.meas tran cell_write0_chain find v(xchain.xr15c15.q) at=11n
.meas tran q_read0_chain find v(xchain.q15) at=23n
.meas tran cell_write1_chain find v(xchain.xr15c15.q) at=29n
.meas tran q_read1_chain find v(xchain.q15) at=41n
.meas tran failures_chain param='(cell_write0_chain > 0.2*vdd ? 1 : 0) + (q_read0_chain > 0.2*vdd ? 1 : 0) + (cell_write1_chain < 0.8*vdd ? 1 : 0) + (q_read1_chain < 0.8*vdd ? 1 : 0)'
.end
