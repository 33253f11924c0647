* model bench, clock to word line: a read of row 15 from a clear cycle latch
* The run stops once the word line is up, before the replica fires, so the replica and SE driver are
* there as the drivers and loads of PREB, RWL, DET and word-line-off. The data latches, idle rows and
* columns are their gates, as on the critical read path.

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* pins
vclk clk_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
xdrive_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__clkbuf_8
xdrive_cen 0 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_wen vio 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 vio 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 0 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 vio 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2

* clock buffer, control and the input latches
xcontrol clk cen wenl det preb wlen we len ckb vdd 0 control
xenable len lenb leni vdd 0 latch_enable
xa0 a0 leni lenb clk ckb a0l a0b vdd 0 in_latch
xa1 a1 leni lenb clk ckb a1l a1b vdd 0 in_latch
xa2 a2 leni lenb clk ckb a2l a2b vdd 0 in_latch
xa3 a3 leni lenb clk ckb a3l a3b vdd 0 in_latch
xwen wen leni lenb clk ckb wenl wenlb vdd 0 in_latch
xtm tm0 tm1 leni lenb clk ckb wenl wenlb tms0 tms0b tms1 tms1b vdd 0 tm_select

* sixteen data latches, as gates on the latch clocks and WEN
xload_leni 0 leni 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
xload_lenb vdd lenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=16
xload_ckbn 0 ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
xload_ckbp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16
xload_clkp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=16
xload_clkn 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=16
xload_wenlb 0 wenlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
xload_wenl vdd wenl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=16

* decoder: row timing, the eight predecoders and row 15's driver
xtiming wlen det wlen_rows rwl vdd 0 row_timing
xgroup0 det wenl a3b a2b wlvdd0 pull0 vdd 0 group_off
xgroup1 det wenl a3b a2l wlvdd1 pull1 vdd 0 group_off
xgroup2 det wenl a3l a2b wlvdd2 pull2 vdd 0 group_off
xgroup3 det wenl a3l a2l wlvdd3 pull3 vdd 0 group_off
xlower0 lower0 wlen_rows a1b a0b vdd 0 predecoder
xlower1 lower1 wlen_rows a1b a0l vdd 0 predecoder
xlower2 lower2 wlen_rows a1l a0b vdd 0 predecoder
xlower3 lower3 wlen_rows a1l a0l vdd 0 predecoder
xupper0 upper0 wlen_rows a3b a2b vdd 0 predecoder
xupper1 upper1 wlen_rows a3b a2l vdd 0 predecoder
xupper2 upper2 wlen_rows a3l a2b vdd 0 predecoder
xupper3 upper3 wlen_rows a3l a2l vdd 0 predecoder
xrow15 wl15 lower3 upper3 pull3 wlvdd3 vdd 0 wl_driver

* three idle rows on each of lower3 and upper3, and on group 3's pull-down net and header
* The idle rows on lower3 have their upper line high, so the stack under the upper pfet sits at
* ground and the lower pfet never inverts.
xload_lower3_n 0 lower3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3
xload_lower3_p 0 lower3 0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.97 m=3
xload_upper3_n 0 upper3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3
xload_upper3_p vdd upper3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.97 ps=3.94 m=3
xload_pull3 0 pull3 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3
xload_wlvdd3 0 vdd wlvdd3 vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3

* replica column and SE driver
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse rbl wenl preb se det vdd 0 se_driver

* sixteen columns on PREB and WE
xload_preb vdd preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48
xload_we 0 we 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=32

* row 15: its sixteen cells on precharged bitlines

xr15c0 vdd vdd wl15 vdda 0 bitcell
xr15c1 vdd vdd wl15 vdda 0 bitcell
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

* wires of the top level at 0.15 fF per um, and the array's wire on row 15
cw_wl15 wl15 0 7.2f
cw_se se 0 10.2f
cw_preb preb 0 10.2f
cw_we we 0 10.2f
cw_wlen wlen 0 6f
cw_rbl rbl 0 1.5f
cw_rwl rwl 0 3f
cw_det det 0 7.5f
cw_len len 0 15f
cw_ckb ckb 0 15f
cw_clk clk 0 15f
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

* idle state: cycle latch clear, latches at the pins, row 15's cells holding 0
.ic v(xcontrol.cyc)=0 v(xcontrol.slaveb)={vdd}
.ic v(xa0.store)={vdd} v(xa1.store)={vdd} v(xa2.store)={vdd} v(xa3.store)={vdd}
.ic v(xwen.store)={vdd} v(xtm.tm0_store)={vdd} v(xtm.tm1_store)=0
.ic v(xr15c0.q)=0 v(xr15c1.q)=0 v(xr15c2.q)=0 v(xr15c3.q)=0 v(xr15c4.q)=0 v(xr15c5.q)=0 v(xr15c6.q)=0 v(xr15c7.q)=0
.ic v(xr15c8.q)=0 v(xr15c9.q)=0 v(xr15c10.q)=0 v(xr15c11.q)=0 v(xr15c12.q)=0 v(xr15c13.q)=0 v(xr15c14.q)=0 v(xr15c15.q)=0
