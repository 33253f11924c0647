* model bench, word line to SE and SE to Q: WLEN and PREB from buffers as control gives them, TM
* through its latches, the decoder's row 15, the replica row and column, the SE driver with sixteen
* sense amplifiers, and two columns whose row-15 cells read 0 and 1 into precharged bitlines
* The latches are held open and the control section sets the TM pins before each run. The idle
* sense amplifiers, rows and columns are their gates, as on the critical read path.

* The operating point needs gmin stepping at ff, cold, and each of the four runs needs its own. Going
* straight to the transient operating point instead halves the deck's time there and moves no delay
* by more than 2 ps.
.option gminsteps=0 srcsteps=0

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* precharge ends, then WLEN rises; two buffers in parallel drive WLEN about as hard as control does
vpreb preb_src 0 pwl(0 0 0.02n 0 0.12n {vdd})
vwlen wlen_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
xdrive_preb preb_src 0 0 vio vio preb sky130_fd_sc_hd__buf_2
xdrive_wlen0 wlen_src 0 0 vio vio wlen sky130_fd_sc_hd__buf_2
xdrive_wlen1 wlen_src 0 0 vio vio wlen sky130_fd_sc_hd__buf_2
xdrive_we 0 0 0 vio vio we sky130_fd_sc_hd__buf_2

* TM pins, and the latch clocks and WEN held as in idle
vtm0 tm0_src 0 dc 0
vtm1 tm1_src 0 dc 0
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 tm1_src 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_leni vio 0 0 vio vio leni sky130_fd_sc_hd__buf_2
xdrive_lenb 0 0 0 vio vio lenb sky130_fd_sc_hd__buf_2
xdrive_clk 0 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xdrive_ckb vio 0 0 vio vio ckb sky130_fd_sc_hd__buf_2
xdrive_wenl vio 0 0 vio vio wenl sky130_fd_sc_hd__buf_2
xdrive_wenlb 0 0 0 vio vio wenlb sky130_fd_sc_hd__buf_2
xdrive_dl0 0 0 0 vio vio dl0 sky130_fd_sc_hd__buf_2
xdrive_dl1 vio 0 0 vio vio dl1 sky130_fd_sc_hd__buf_2
xtm tm0 tm1 leni lenb clk ckb wenl wenlb tms0 tms0b tms1 tms1b vdd 0 tm_select

* decoder with row 15 selected, its address inputs at the rails
xtiming wlen det wlen_rows rwl vdd 0 row_timing
xgroup0 det wenl 0 0 wlvdd0 pull0 vdd 0 group_off
xgroup1 det wenl 0 vdd wlvdd1 pull1 vdd 0 group_off
xgroup2 det wenl vdd 0 wlvdd2 pull2 vdd 0 group_off
xgroup3 det wenl vdd vdd wlvdd3 pull3 vdd 0 group_off
xlower0 lower0 wlen_rows 0 0 vdd 0 predecoder
xlower1 lower1 wlen_rows 0 vdd vdd 0 predecoder
xlower2 lower2 wlen_rows vdd 0 vdd 0 predecoder
xlower3 lower3 wlen_rows vdd vdd vdd 0 predecoder
xupper0 upper0 wlen_rows 0 0 vdd 0 predecoder
xupper1 upper1 wlen_rows 0 vdd vdd 0 predecoder
xupper2 upper2 wlen_rows vdd 0 vdd 0 predecoder
xupper3 upper3 wlen_rows vdd vdd vdd 0 predecoder
xrow15 wl15 lower3 upper3 pull3 wlvdd3 vdd 0 wl_driver
xload_lower3_n 0 lower3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3
xload_lower3_p 0 lower3 0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.97 m=3
xload_upper3_n 0 upper3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3
xload_upper3_p vdd upper3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.97 ps=3.94 m=3
xload_pull3 0 pull3 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3
xload_wlvdd3 0 vdd wlvdd3 vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3

* replica column and SE driver; control's gates on DET
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse rbl wenl preb se det vdd 0 se_driver
xload_det_n 0 det 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=5
xload_det_p vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=3

* column reading 0, its row-15 cell on the bitline through an ammeter
vcell bl_read0 cell_bl 0
xr15_read0 cell_bl blb_read0 wl15 vdda 0 bitcell
xr0_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr1_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr2_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr3_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr4_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr5_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr6_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr7_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr8_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr9_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr10_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr11_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr12_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr13_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xr14_read0 bl_read0 blb_read0 0 vdda 0 bitcell
xcolumn_read0 bl_read0 blb_read0 preb we dl0 vdd 0 column
xsense_read0 bl_read0 blb_read0 se sao_read0 saob_read0 vdd 0 sense_amp
xout_read0 sao_read0 saob_read0 q_read0 vdd 0 out_latch
xload_q_read0 q_read0 0 0 vio vio qn_read0 sky130_fd_sc_hd__inv_1
cload_q_read0 q_read0 0 5f
cw_bl_read0 bl_read0 0 9.6f
cw_blb_read0 blb_read0 0 9.6f
cw_sao_read0 sao_read0 0 1.5f
cw_saob_read0 saob_read0 0 1.5f

* column reading 1
xr15_read1 bl_read1 blb_read1 wl15 vdda 0 bitcell
xr0_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr1_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr2_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr3_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr4_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr5_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr6_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr7_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr8_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr9_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr10_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr11_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr12_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr13_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xr14_read1 bl_read1 blb_read1 0 vdda 0 bitcell
xcolumn_read1 bl_read1 blb_read1 preb we dl1 vdd 0 column
xsense_read1 bl_read1 blb_read1 se sao_read1 saob_read1 vdd 0 sense_amp
xout_read1 sao_read1 saob_read1 q_read1 vdd 0 out_latch
xload_q_read1 q_read1 0 0 vio vio qn_read1 sky130_fd_sc_hd__inv_1
cload_q_read1 q_read1 0 5f
cw_bl_read1 bl_read1 0 9.6f
cw_blb_read1 blb_read1 0 9.6f
cw_sao_read1 sao_read1 0 1.5f
cw_saob_read1 saob_read1 0 1.5f

* the rest of row 15 on precharged bitlines
xr15c2 vdd vdd wl15 vdda 0 bitcell
xr15c3 vdd vdd wl15 vdda 0 bitcell
xr15c4 vdd vdd wl15 vdda 0 bitcell
xr15c5 vdd vdd wl15 vdda 0 bitcell
xr15c6 vdd vdd wl15 vdda 0 bitcell
xr15c7 vdd vdd wl15 vdda 0 bitcell
xr15c8 vdd vdd wl15 vdda 0 bitcell
xr15c9 vdd vdd wl15 vdda 0 bitcell
xr15c10 vdd vdd wl15 vdda 0 bitcell
xr15c11 vdd vdd wl15 vdda 0 bitcell
xr15c12 vdd vdd wl15 vdda 0 bitcell
xr15c13 vdd vdd wl15 vdda 0 bitcell
xr15c14 vdd vdd wl15 vdda 0 bitcell
xr15c15 vdd vdd wl15 vdda 0 bitcell

* fourteen idle columns on PREB and WE
xload_preb vdd preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42
xload_we 0 we 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=28

* fourteen idle sense amplifiers on SE: a footer and four precharge pfets each, with each drawn
* amplifier's SE wiring
xload_se_foot 0 se 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=14
xload_se_pre vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=56
cload_se_sa se 0 51.9f

* wires of the top level at 0.15 fF per um, and the array's wire on row 15
cw_wl15 wl15 0 7.2f
cw_se se 0 10.2f
cw_preb preb 0 10.2f
cw_we we 0 10.2f
cw_wlen wlen 0 6f
cw_rbl rbl 0 1.5f
cw_rwl rwl 0 3f
cw_det det 0 7.5f
cw_wenl wenl 0 4.5f
cw_tms0 tms0 0 4.5f
cw_tms0b tms0b 0 4.5f
cw_tms1 tms1 0 4.5f
cw_tms1b tms1b 0 4.5f
cw_dl0 dl0 0 1.5f
cw_dl1 dl1 0 1.5f

* stored data, with each Q holding the other value so that both switch
.ic v(xr15_read0.q)=0 v(xr15_read0.qb)={vdd} v(xr15_read1.q)={vdd} v(xr15_read1.qb)=0
.ic v(xr0_read0.q)={1*vdd} v(xr0_read0.qb)={0*vdd} v(xr1_read0.q)={0*vdd} v(xr1_read0.qb)={1*vdd} v(xr2_read0.q)={1*vdd} v(xr2_read0.qb)={0*vdd} v(xr3_read0.q)={0*vdd} v(xr3_read0.qb)={1*vdd} v(xr4_read0.q)={1*vdd} v(xr4_read0.qb)={0*vdd} v(xr5_read0.q)={0*vdd} v(xr5_read0.qb)={1*vdd} v(xr6_read0.q)={1*vdd} v(xr6_read0.qb)={0*vdd} v(xr7_read0.q)={0*vdd} v(xr7_read0.qb)={1*vdd}
.ic v(xr8_read0.q)={1*vdd} v(xr8_read0.qb)={0*vdd} v(xr9_read0.q)={0*vdd} v(xr9_read0.qb)={1*vdd} v(xr10_read0.q)={1*vdd} v(xr10_read0.qb)={0*vdd} v(xr11_read0.q)={0*vdd} v(xr11_read0.qb)={1*vdd} v(xr12_read0.q)={1*vdd} v(xr12_read0.qb)={0*vdd} v(xr13_read0.q)={0*vdd} v(xr13_read0.qb)={1*vdd} v(xr14_read0.q)={1*vdd} v(xr14_read0.qb)={0*vdd}
.ic v(xr0_read1.q)={1*vdd} v(xr0_read1.qb)={0*vdd} v(xr1_read1.q)={0*vdd} v(xr1_read1.qb)={1*vdd} v(xr2_read1.q)={1*vdd} v(xr2_read1.qb)={0*vdd} v(xr3_read1.q)={0*vdd} v(xr3_read1.qb)={1*vdd} v(xr4_read1.q)={1*vdd} v(xr4_read1.qb)={0*vdd} v(xr5_read1.q)={0*vdd} v(xr5_read1.qb)={1*vdd} v(xr6_read1.q)={1*vdd} v(xr6_read1.qb)={0*vdd} v(xr7_read1.q)={0*vdd} v(xr7_read1.qb)={1*vdd}
.ic v(xr8_read1.q)={1*vdd} v(xr8_read1.qb)={0*vdd} v(xr9_read1.q)={0*vdd} v(xr9_read1.qb)={1*vdd} v(xr10_read1.q)={1*vdd} v(xr10_read1.qb)={0*vdd} v(xr11_read1.q)={0*vdd} v(xr11_read1.qb)={1*vdd} v(xr12_read1.q)={1*vdd} v(xr12_read1.qb)={0*vdd} v(xr13_read1.q)={0*vdd} v(xr13_read1.qb)={1*vdd} v(xr14_read1.q)={1*vdd} v(xr14_read1.qb)={0*vdd}
.ic v(xout_read0.qb)=0 v(xout_read1.qb)={vdd}
.ic v(xr15c2.q)=0 v(xr15c3.q)=0 v(xr15c4.q)=0 v(xr15c5.q)=0 v(xr15c6.q)=0 v(xr15c7.q)=0 v(xr15c8.q)=0
.ic v(xr15c9.q)=0 v(xr15c10.q)=0 v(xr15c11.q)=0 v(xr15c12.q)=0 v(xr15c13.q)=0 v(xr15c14.q)=0 v(xr15c15.q)=0
