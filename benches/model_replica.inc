* model bench, word line to SE and SE to Q: WLEN and PREB from buffers as control gives them, TM
* through its latches, replica row and column, SE driver with its 16 sense amplifiers, and two
* columns whose row-15 cells read 0 and 1 into precharged bitlines
* The input latches stay open, so TM, WEN and the address reach the blocks through them while the
* pins hold still; the control section sets the TM pins before each run.

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* precharge ends, then WLEN rises; two buffers give WLEN the edge of control's driver
vpreb preb_src 0 pwl(0 0 0.05n 0 0.15n {vdd})
vwlen wlen_src 0 pwl(0 0 0.25n 0 0.35n {vdd})
xdrive_preb preb_src 0 0 vio vio preb sky130_fd_sc_hd__buf_2
xdrive_wlen0 wlen_src 0 0 vio vio wlen sky130_fd_sc_hd__buf_2
xdrive_wlen1 wlen_src 0 0 vio vio wlen sky130_fd_sc_hd__buf_2

* pins and the idle latch enables
vtm0 tm0_src 0 dc 0
vtm1 tm1_src 0 dc 0
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 tm1_src 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_wen vio 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_a vio 0 0 vio vio apin sky130_fd_sc_hd__buf_2
xdrive_d 0 0 0 vio vio dpin sky130_fd_sc_hd__buf_2
xdrive_len vio 0 0 vio vio len sky130_fd_sc_hd__buf_2
xdrive_clk 0 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xdrive_ckb vio 0 0 vio vio ckb sky130_fd_sc_hd__buf_2
xdrive_we 0 0 0 vio vio we sky130_fd_sc_hd__buf_2

* blocks
xio len clk ckb apin apin apin apin wen tm0 tm1 dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin a0l a0b a1l a1b a2l a2b a3l a3b wenl tms0 tms0b tms1 tms1b dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd 0 io
xdecoder a0l a0b a1l a1b a2l a2b a3l a3b wlen wloff det wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse rbl wenl preb se wloff det vdd 0 se_driver

* column reading 0, its row-15 cell on the bitline through an ammeter
vcell bl_read0 cell_bl 0
xr15_read0 cell_bl blb_read0 wl15 vdda 0 bitcell
xr0_read0 bl_read0 blb_read0 wl0 vdda 0 bitcell
xr1_read0 bl_read0 blb_read0 wl1 vdda 0 bitcell
xr2_read0 bl_read0 blb_read0 wl2 vdda 0 bitcell
xr3_read0 bl_read0 blb_read0 wl3 vdda 0 bitcell
xr4_read0 bl_read0 blb_read0 wl4 vdda 0 bitcell
xr5_read0 bl_read0 blb_read0 wl5 vdda 0 bitcell
xr6_read0 bl_read0 blb_read0 wl6 vdda 0 bitcell
xr7_read0 bl_read0 blb_read0 wl7 vdda 0 bitcell
xr8_read0 bl_read0 blb_read0 wl8 vdda 0 bitcell
xr9_read0 bl_read0 blb_read0 wl9 vdda 0 bitcell
xr10_read0 bl_read0 blb_read0 wl10 vdda 0 bitcell
xr11_read0 bl_read0 blb_read0 wl11 vdda 0 bitcell
xr12_read0 bl_read0 blb_read0 wl12 vdda 0 bitcell
xr13_read0 bl_read0 blb_read0 wl13 vdda 0 bitcell
xr14_read0 bl_read0 blb_read0 wl14 vdda 0 bitcell
cw_bl_read0 bl_read0 0 9.6f
cw_blb_read0 blb_read0 0 9.6f
xcolumn_read0 bl_read0 blb_read0 preb we dl0 vdd 0 column
xsense_read0 bl_read0 blb_read0 se sao_read0 saob_read0 vdd 0 sense_amp
xout_read0 sao_read0 saob_read0 q_read0 vdd 0 out_latch
cw_sao_read0 sao_read0 0 1.5f
cw_saob_read0 saob_read0 0 1.5f
xload_q_read0 q_read0 0 0 vio vio qn_read0 sky130_fd_sc_hd__inv_1
cload_q_read0 q_read0 0 5f

* column reading 1, its row-15 cell on the bitline through an ammeter
xr15_read1 bl_read1 blb_read1 wl15 vdda 0 bitcell
xr0_read1 bl_read1 blb_read1 wl0 vdda 0 bitcell
xr1_read1 bl_read1 blb_read1 wl1 vdda 0 bitcell
xr2_read1 bl_read1 blb_read1 wl2 vdda 0 bitcell
xr3_read1 bl_read1 blb_read1 wl3 vdda 0 bitcell
xr4_read1 bl_read1 blb_read1 wl4 vdda 0 bitcell
xr5_read1 bl_read1 blb_read1 wl5 vdda 0 bitcell
xr6_read1 bl_read1 blb_read1 wl6 vdda 0 bitcell
xr7_read1 bl_read1 blb_read1 wl7 vdda 0 bitcell
xr8_read1 bl_read1 blb_read1 wl8 vdda 0 bitcell
xr9_read1 bl_read1 blb_read1 wl9 vdda 0 bitcell
xr10_read1 bl_read1 blb_read1 wl10 vdda 0 bitcell
xr11_read1 bl_read1 blb_read1 wl11 vdda 0 bitcell
xr12_read1 bl_read1 blb_read1 wl12 vdda 0 bitcell
xr13_read1 bl_read1 blb_read1 wl13 vdda 0 bitcell
xr14_read1 bl_read1 blb_read1 wl14 vdda 0 bitcell
cw_bl_read1 bl_read1 0 9.6f
cw_blb_read1 blb_read1 0 9.6f
xcolumn_read1 bl_read1 blb_read1 preb we dl1 vdd 0 column
xsense_read1 bl_read1 blb_read1 se sao_read1 saob_read1 vdd 0 sense_amp
xout_read1 sao_read1 saob_read1 q_read1 vdd 0 out_latch
cw_sao_read1 sao_read1 0 1.5f
cw_saob_read1 saob_read1 0 1.5f
xload_q_read1 q_read1 0 0 vio vio qn_read1 sky130_fd_sc_hd__inv_1
cload_q_read1 q_read1 0 5f

* the other 14 sense amplifiers load SE from a bench bitline pair with a fixed 200 mV split
rbl_idle bl_idle vbl_idle 1k
rblb_idle blb_idle vblb_idle 1k
vbl_idle vbl_idle 0 {vdd}
vblb_idle vblb_idle 0 {vdd-0.2}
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
xsense15 bl_idle blb_idle se sao15 saob15 vdd 0 sense_amp

* rest of row 15 on precharged bitlines, and the array's word-line wire
xrow2 vdd vdd wl15 vdda 0 bitcell
xrow3 vdd vdd wl15 vdda 0 bitcell
xrow4 vdd vdd wl15 vdda 0 bitcell
xrow5 vdd vdd wl15 vdda 0 bitcell
xrow6 vdd vdd wl15 vdda 0 bitcell
xrow7 vdd vdd wl15 vdda 0 bitcell
xrow8 vdd vdd wl15 vdda 0 bitcell
xrow9 vdd vdd wl15 vdda 0 bitcell
xrow10 vdd vdd wl15 vdda 0 bitcell
xrow11 vdd vdd wl15 vdda 0 bitcell
xrow12 vdd vdd wl15 vdda 0 bitcell
xrow13 vdd vdd wl15 vdda 0 bitcell
xrow14 vdd vdd wl15 vdda 0 bitcell
xrow15 vdd vdd wl15 vdda 0 bitcell
cw_wl15 wl15 0 7.2f

* idle rows: the other 14 cells of each, with wire, held low
cload_wl0 wl0 0 29f
cload_wl1 wl1 0 29f
cload_wl2 wl2 0 29f
cload_wl3 wl3 0 29f
cload_wl4 wl4 0 29f
cload_wl5 wl5 0 29f
cload_wl6 wl6 0 29f
cload_wl7 wl7 0 29f
cload_wl8 wl8 0 29f
cload_wl9 wl9 0 29f
cload_wl10 wl10 0 29f
cload_wl11 wl11 0 29f
cload_wl12 wl12 0 29f
cload_wl13 wl13 0 29f
cload_wl14 wl14 0 29f

* wires of the top level at 0.15 fF per um, and control's gates on DET
cw_se se 0 10.2f
cw_preb preb 0 10.2f
cw_we we 0 10.2f
cw_wlen wlen 0 6f
cw_rbl rbl 0 1.5f
cw_rwl rwl 0 3f
cw_det det 0 7.5f
cload_det det 0 3f
cw_wloff wloff 0 6f
cw_wenl wenl 0 4.5f
cw_a0l a0l 0 4.5f
cw_a0b a0b 0 4.5f
cw_a1l a1l 0 4.5f
cw_a1b a1b 0 4.5f
cw_a2l a2l 0 4.5f
cw_a2b a2b 0 4.5f
cw_a3l a3l 0 4.5f
cw_a3b a3b 0 4.5f
cw_tms0 tms0 0 4.5f
cw_tms0b tms0b 0 4.5f
cw_tms1 tms1 0 4.5f
cw_tms1b tms1b 0 4.5f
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
cw_dl0 dl0 0 1.5f
cw_dl1 dl1 0 1.5f
cw_dl2 dl2 0 1.5f
cw_dl3 dl3 0 1.5f
cw_dl4 dl4 0 1.5f
cw_dl5 dl5 0 1.5f
cw_dl6 dl6 0 1.5f
cw_dl7 dl7 0 1.5f
cw_dl8 dl8 0 1.5f
cw_dl9 dl9 0 1.5f
cw_dl10 dl10 0 1.5f
cw_dl11 dl11 0 1.5f
cw_dl12 dl12 0 1.5f
cw_dl13 dl13 0 1.5f
cw_dl14 dl14 0 1.5f
cw_dl15 dl15 0 1.5f

* stored data, with the outputs holding the other value so that both Q bits switch
.ic v(xio.d0_store)=0 v(xio.d1_store)=0 v(xio.d2_store)=0 v(xio.d3_store)=0 v(xio.d4_store)=0 v(xio.d5_store)=0 v(xio.d6_store)=0 v(xio.d7_store)=0 v(xio.d8_store)=0 v(xio.d9_store)=0 v(xio.d10_store)=0 v(xio.d11_store)=0 v(xio.d12_store)=0 v(xio.d13_store)=0 v(xio.d14_store)=0 v(xio.d15_store)=0
.ic v(xr15_read0.q)=0 v(xr15_read0.qb)={vdd} v(xr15_read1.q)={vdd} v(xr15_read1.qb)=0
.ic v(xr0_read0.q)={0*vdd} v(xr1_read0.q)={1*vdd} v(xr2_read0.q)={0*vdd} v(xr3_read0.q)={1*vdd} v(xr4_read0.q)={0*vdd} v(xr5_read0.q)={1*vdd} v(xr6_read0.q)={0*vdd} v(xr7_read0.q)={1*vdd}
.ic v(xr8_read0.q)={0*vdd} v(xr9_read0.q)={1*vdd} v(xr10_read0.q)={0*vdd} v(xr11_read0.q)={1*vdd} v(xr12_read0.q)={0*vdd} v(xr13_read0.q)={1*vdd} v(xr14_read0.q)={0*vdd}
.ic v(xr0_read1.q)={0*vdd} v(xr1_read1.q)={1*vdd} v(xr2_read1.q)={0*vdd} v(xr3_read1.q)={1*vdd} v(xr4_read1.q)={0*vdd} v(xr5_read1.q)={1*vdd} v(xr6_read1.q)={0*vdd} v(xr7_read1.q)={1*vdd}
.ic v(xr8_read1.q)={0*vdd} v(xr9_read1.q)={1*vdd} v(xr10_read1.q)={0*vdd} v(xr11_read1.q)={1*vdd} v(xr12_read1.q)={0*vdd} v(xr13_read1.q)={1*vdd} v(xr14_read1.q)={0*vdd}
.ic v(xout_read0.qb)=0 v(xout_read1.qb)={vdd}
.ic v(xrow2.q)=0 v(xrow3.q)=0 v(xrow4.q)=0 v(xrow5.q)=0 v(xrow6.q)=0 v(xrow7.q)=0 v(xrow8.q)=0 v(xrow9.q)=0 v(xrow10.q)=0 v(xrow11.q)=0 v(xrow12.q)=0 v(xrow13.q)=0 v(xrow14.q)=0 v(xrow15.q)=0
