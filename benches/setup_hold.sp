blanktrack setup and hold of the input pins
.include cells/io.sp
.include cells/decoder.sp
* one cycle from a clear cycle latch; each input class moves from its old to its new levels at its
* own time in ns from the clock edge, set with --at, and by default stays put through the run

.param edge=2
.param address_ns=10 data_ns=10 wen_ns=10 cen_ns=10 tm_ns=10
.param wen_from=0 cen_from=0

* supplies
vvdd vdd 0 {vdd}
vio vio 0 {vdd}

* address 3 to 12, data 5555 to aaaa, TM 01 to 10, WEN and CEN from the levels given
vclk clk_src 0 pwl(0 0 {edge*1n} 0 {(edge+0.1)*1n} {vdd})
va0 a0_src 0 pwl(0 {vdd} {(edge+address_ns)*1n} {vdd} {(edge+address_ns+0.1)*1n} 0)
va1 a1_src 0 pwl(0 {vdd} {(edge+address_ns)*1n} {vdd} {(edge+address_ns+0.1)*1n} 0)
va2 a2_src 0 pwl(0 0 {(edge+address_ns)*1n} 0 {(edge+address_ns+0.1)*1n} {vdd})
va3 a3_src 0 pwl(0 0 {(edge+address_ns)*1n} 0 {(edge+address_ns+0.1)*1n} {vdd})
vdeven deven_src 0 pwl(0 {vdd} {(edge+data_ns)*1n} {vdd} {(edge+data_ns+0.1)*1n} 0)
vdodd dodd_src 0 pwl(0 0 {(edge+data_ns)*1n} 0 {(edge+data_ns+0.1)*1n} {vdd})
vtm0 tm0_src 0 pwl(0 {vdd} {(edge+tm_ns)*1n} {vdd} {(edge+tm_ns+0.1)*1n} 0)
vtm1 tm1_src 0 pwl(0 0 {(edge+tm_ns)*1n} 0 {(edge+tm_ns+0.1)*1n} {vdd})
vwen wen_src 0 pwl(0 {wen_from*vdd} {(edge+wen_ns)*1n} {wen_from*vdd} {(edge+wen_ns+0.1)*1n} {(1-wen_from)*vdd})
vcen cen_src 0 pwl(0 {cen_from*vdd} {(edge+cen_ns)*1n} {cen_from*vdd} {(edge+cen_ns+0.1)*1n} {(1-cen_from)*vdd})

* pin drivers
* the clock comes from a clock-tree buffer, which holds its edge at the pin near the data pins' own
xdrive_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__clkbuf_8
xdrive_cen cen_src 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 tm1_src 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_a0 a0_src 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 a1_src 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 a2_src 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 a3_src 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_d0 deven_src 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
xdrive_d1 dodd_src 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
xdrive_d2 deven_src 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
xdrive_d3 dodd_src 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
xdrive_d4 deven_src 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
xdrive_d5 dodd_src 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
xdrive_d6 deven_src 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
xdrive_d7 dodd_src 0 0 vio vio d7 sky130_fd_sc_hd__buf_2
xdrive_d8 deven_src 0 0 vio vio d8 sky130_fd_sc_hd__buf_2
xdrive_d9 dodd_src 0 0 vio vio d9 sky130_fd_sc_hd__buf_2
xdrive_d10 deven_src 0 0 vio vio d10 sky130_fd_sc_hd__buf_2
xdrive_d11 dodd_src 0 0 vio vio d11 sky130_fd_sc_hd__buf_2
xdrive_d12 deven_src 0 0 vio vio d12 sky130_fd_sc_hd__buf_2
xdrive_d13 dodd_src 0 0 vio vio d13 sky130_fd_sc_hd__buf_2
xdrive_d14 deven_src 0 0 vio vio d14 sky130_fd_sc_hd__buf_2
xdrive_d15 dodd_src 0 0 vio vio d15 sky130_fd_sc_hd__buf_2

* input path; DET is held low, so the cycle runs on to the end of the run
xcontrol clk cen wenl 0 preb wlen we len ckb vdd 0 control
xio len clk ckb a0 a1 a2 a3 wen tm0 tm1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 a0l a0b a1l a1b a2l a2b a3l a3b wenl tms0 tms0b tms1 tms1b dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd 0 io
xdecoder a0l a0b a1l a1b a2l a2b a3l a3b wlen 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder

* gates of the blocks left out, at 1.6 fF per um of gate width
cgate_preb preb 0 71f
cgate_we we 0 102f
cgate_tms0 tms0 0 16f
cgate_tms0b tms0b 0 16f
cgate_tms1 tms1 0 32f
cgate_tms1b tms1b 0 32f
cgate_dl0 dl0 0 4.5f
cgate_dl1 dl1 0 4.5f
cgate_dl2 dl2 0 4.5f
cgate_dl3 dl3 0 4.5f
cgate_dl4 dl4 0 4.5f
cgate_dl5 dl5 0 4.5f
cgate_dl6 dl6 0 4.5f
cgate_dl7 dl7 0 4.5f
cgate_dl8 dl8 0 4.5f
cgate_dl9 dl9 0 4.5f
cgate_dl10 dl10 0 4.5f
cgate_dl11 dl11 0 4.5f
cgate_dl12 dl12 0 4.5f
cgate_dl13 dl13 0 4.5f
cgate_dl14 dl14 0 4.5f
cgate_dl15 dl15 0 4.5f

* word lines with their access gates and wire, and the replica row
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
cload_rwl rwl 0 15f

* wire loads of the top level
cw_preb preb 0 10.20f
cw_we we 0 10.20f
cw_wlen wlen 0 6.00f
cw_rwl rwl 0 3.00f
cw_ckb ckb 0 15.0f
cw_clk clk 0 15.0f
cw_len len 0 15.00f
cw_wenl wenl 0 4.50f
cw_a0l a0l 0 4.50f
cw_a0b a0b 0 4.50f
cw_a1l a1l 0 4.50f
cw_a1b a1b 0 4.50f
cw_a2l a2l 0 4.50f
cw_a2b a2b 0 4.50f
cw_a3l a3l 0 4.50f
cw_a3b a3b 0 4.50f
cw_tms0 tms0 0 4.50f
cw_tms0b tms0b 0 4.50f
cw_tms1 tms1 0 4.50f
cw_tms1b tms1b 0 4.50f
cw_dl0 dl0 0 1.50f
cw_dl1 dl1 0 1.50f
cw_dl2 dl2 0 1.50f
cw_dl3 dl3 0 1.50f
cw_dl4 dl4 0 1.50f
cw_dl5 dl5 0 1.50f
cw_dl6 dl6 0 1.50f
cw_dl7 dl7 0 1.50f
cw_dl8 dl8 0 1.50f
cw_dl9 dl9 0 1.50f
cw_dl10 dl10 0 1.50f
cw_dl11 dl11 0 1.50f
cw_dl12 dl12 0 1.50f
cw_dl13 dl13 0 1.50f
cw_dl14 dl14 0 1.50f
cw_dl15 dl15 0 1.50f

* cycle latch clear; data latches shut on a read, so they start at the pins' levels
.ic v(xcontrol.cyc)=0 v(xcontrol.slaveb)={vdd}
.ic v(xio.xd0.store)={vdd} v(xio.xd1.store)=0 v(xio.xd2.store)={vdd} v(xio.xd3.store)=0 v(xio.xd4.store)={vdd} v(xio.xd5.store)=0 v(xio.xd6.store)={vdd} v(xio.xd7.store)=0
.ic v(xio.xd8.store)={vdd} v(xio.xd9.store)=0 v(xio.xd10.store)={vdd} v(xio.xd11.store)=0 v(xio.xd12.store)={vdd} v(xio.xd13.store)=0 v(xio.xd14.store)={vdd} v(xio.xd15.store)=0

.tran 10p {(edge+2.5)*1n}
.option klu

.control
set wr_singlescale
set wr_vecnames
save vdd a0 a1 a2 a3 wen cen tm0 tm1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 xio.xa0.store xio.xa1.store xio.xa2.store xio.xa3.store xio.xwen.store xio.xtm.tm0_store xio.xtm.tm1_store xio.xd0.store xio.xd1.store xio.xd2.store xio.xd3.store xio.xd4.store xio.xd5.store xio.xd6.store xio.xd7.store xio.xd8.store xio.xd9.store xio.xd10.store xio.xd11.store xio.xd12.store xio.xd13.store xio.xd14.store xio.xd15.store xcontrol.cyc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
run
let a0_store = v(xio.xa0.store)
let a1_store = v(xio.xa1.store)
let a2_store = v(xio.xa2.store)
let a3_store = v(xio.xa3.store)
let wen_store = v(xio.xwen.store)
let tm0_store = v(xio.xtm.tm0_store)
let tm1_store = v(xio.xtm.tm1_store)
let d0_store = v(xio.xd0.store)
let d1_store = v(xio.xd1.store)
let d2_store = v(xio.xd2.store)
let d3_store = v(xio.xd3.store)
let d4_store = v(xio.xd4.store)
let d5_store = v(xio.xd5.store)
let d6_store = v(xio.xd6.store)
let d7_store = v(xio.xd7.store)
let d8_store = v(xio.xd8.store)
let d9_store = v(xio.xd9.store)
let d10_store = v(xio.xd10.store)
let d11_store = v(xio.xd11.store)
let d12_store = v(xio.xd12.store)
let d13_store = v(xio.xd13.store)
let d14_store = v(xio.xd14.store)
let d15_store = v(xio.xd15.store)
let cyc = v(xcontrol.cyc)
wrdata setup_hold.dat vdd a0 a1 a2 a3 wen cen tm0 tm1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 a0_store a1_store a2_store a3_store wen_store tm0_store tm1_store d0_store d1_store d2_store d3_store d4_store d5_store d6_store d7_store d8_store d9_store d10_store d11_store d12_store d13_store d14_store d15_store cyc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc
.end
