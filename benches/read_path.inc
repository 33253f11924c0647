* critical read path of the macro: row 15, column 15, the replica and the timing
* Column 15 and row 15 are the critical pair. The schematic carries wire capacitance but no wire
* resistance, so no column is electrically farther than another in it; column 15 sits at the far end
* of the word line and the SE line from their drivers, and row 15 at the far end of the predecode
* lines, which makes them the latest once resistance is extracted.
* Every block on the path is the product's own leaf cell. The rest of the macro is a load of the same
* kit devices at the same sizes, so each shared net keeps the gates it drives in the whole macro. The
* idle word lines of column 15 are held low as their drivers hold them.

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

* replica column and SE driver
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse rbl wenl preb se det vdd 0 se_driver

* critical column
xr15c15 bl15 blb15 wl15 vdda 0 bitcell
xr0c15 bl15 blb15 0 vdda 0 bitcell
xr1c15 bl15 blb15 0 vdda 0 bitcell
xr2c15 bl15 blb15 0 vdda 0 bitcell
xr3c15 bl15 blb15 0 vdda 0 bitcell
xr4c15 bl15 blb15 0 vdda 0 bitcell
xr5c15 bl15 blb15 0 vdda 0 bitcell
xr6c15 bl15 blb15 0 vdda 0 bitcell
xr7c15 bl15 blb15 0 vdda 0 bitcell
xr8c15 bl15 blb15 0 vdda 0 bitcell
xr9c15 bl15 blb15 0 vdda 0 bitcell
xr10c15 bl15 blb15 0 vdda 0 bitcell
xr11c15 bl15 blb15 0 vdda 0 bitcell
xr12c15 bl15 blb15 0 vdda 0 bitcell
xr13c15 bl15 blb15 0 vdda 0 bitcell
xr14c15 bl15 blb15 0 vdda 0 bitcell
xcolumn15 bl15 blb15 preb we dl15 vdd 0 column
xsense15 bl15 blb15 se sao15 saob15 vdd 0 sense_amp
xout15 sao15 saob15 q15 vdd 0 out_latch
xload_q15 q15 0 0 vdd vdd qn15 sky130_fd_sc_hd__inv_1
cload_q15 q15 0 5f

* the address latches hold row 15, and the column's and the row's other cells a checkerboard
.ic v(xa0.store)={vdd} v(xa1.store)={vdd} v(xa2.store)={vdd} v(xa3.store)={vdd}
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
.ic v(xload_wl15_c0.q)={0*vdd} v(xload_wl15_c0.qb)={1*vdd}
.ic v(xload_wl15_c1.q)={1*vdd} v(xload_wl15_c1.qb)={0*vdd}
.ic v(xload_wl15_c2.q)={0*vdd} v(xload_wl15_c2.qb)={1*vdd}
.ic v(xload_wl15_c3.q)={1*vdd} v(xload_wl15_c3.qb)={0*vdd}
.ic v(xload_wl15_c4.q)={0*vdd} v(xload_wl15_c4.qb)={1*vdd}
.ic v(xload_wl15_c5.q)={1*vdd} v(xload_wl15_c5.qb)={0*vdd}
.ic v(xload_wl15_c6.q)={0*vdd} v(xload_wl15_c6.qb)={1*vdd}
.ic v(xload_wl15_c7.q)={1*vdd} v(xload_wl15_c7.qb)={0*vdd}
.ic v(xload_wl15_c8.q)={0*vdd} v(xload_wl15_c8.qb)={1*vdd}
.ic v(xload_wl15_c9.q)={1*vdd} v(xload_wl15_c9.qb)={0*vdd}
.ic v(xload_wl15_c10.q)={0*vdd} v(xload_wl15_c10.qb)={1*vdd}
.ic v(xload_wl15_c11.q)={1*vdd} v(xload_wl15_c11.qb)={0*vdd}
.ic v(xload_wl15_c12.q)={0*vdd} v(xload_wl15_c12.qb)={1*vdd}
.ic v(xload_wl15_c13.q)={1*vdd} v(xload_wl15_c13.qb)={0*vdd}
.ic v(xload_wl15_c14.q)={0*vdd} v(xload_wl15_c14.qb)={1*vdd}

* fifteen idle columns on PREB and WE
xload_preb vdd preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=45
xload_we 0 we 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=30

* fifteen idle sense amplifiers on SE: a footer and four precharge pfets each, and each drawn
* amplifier's SE wiring from its C-only extraction (3.71 fF)
xload_se_foot 0 se 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=15
xload_se_pre vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=60
cload_se_sa se 0 55.7f

* wires, with the critical row's wire across its other fifteen cells
cw_wl15 wl15 0 6.75f
cw_bl15 bl15 0 9.6f
cw_blb15 blb15 0 9.6f
cw_sao15 sao15 0 1.5f
cw_saob15 saob15 0 1.5f
cw_dl15 dl15 0 1.5f
cw_se se 0 10.2f
cw_preb preb 0 10.2f
cw_we we 0 10.2f
cw_wlen wlen 0 6f
cw_rbl rbl 0 1.5f
cw_rwl rwl 0 3f
cw_det det 0 9f
cw_ckb ckb 0 15f
cw_clk clk 0 15f
cw_len len 0 15f
cw_wenl wenl 0 4.5f
cw_tms0 tms0 0 4.5f
cw_tms0b tms0b 0 4.5f
cw_tms1 tms1 0 4.5f
cw_tms1b tms1b 0 4.5f
