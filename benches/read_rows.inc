* timing, latches and rows of the critical read path (benches/read_path.inc)

* timing and latches
xcontrol clk cen wenl det preb wlen we len ckb vdd 0 control
xenable len lenb leni vdd 0 latch_enable
xa0 a0 leni lenb clk ckb a0l a0b vdd 0 in_latch
xa1 a1 leni lenb clk ckb a1l a1b vdd 0 in_latch
xa2 a2 leni lenb clk ckb a2l a2b vdd 0 in_latch
xa3 a3 leni lenb clk ckb a3l a3b vdd 0 in_latch
xwen wen leni lenb clk ckb wenl wenlb vdd 0 in_latch
xtm tm0 tm1 leni lenb clk ckb wenl wenlb tms0 tms0b tms1 tms1b vdd 0 tm_select
xd15 dpin leni lenb clk ckb wenl wenlb dl15 vdd 0 data_latch

* fifteen data latches, as gates on the latch clocks and WEN
xload_leni 0 leni 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15
xload_lenb vdd lenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=15
xload_ckbn 0 ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15
xload_ckbp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=15
xload_clkp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=15
xload_clkn 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=15
xload_wenlb 0 wenlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15
xload_wenl vdd wenl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=15

* row 15 and the replica row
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

* the fifteen other cells of row 15, on bitlines held at the precharge level
xload_wl15_c0 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c1 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c2 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c3 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c4 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c5 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c6 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c7 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c8 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c9 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c10 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c11 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c12 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c13 vdd vdd wl15 vdda 0 bitcell
xload_wl15_c14 vdd vdd wl15 vdda 0 bitcell
