* model bench, clock to word line: a read of row 15 from a clear cycle latch
* The run stops once the word line is up, before the replica fires, so the replica, SE driver and
* columns are there as the loads they put on PREB, RWL, DET and word-line-off.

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
xdrive_d 0 0 0 vio vio dpin sky130_fd_sc_hd__buf_2

* timing and addressing
xcontrol clk cen wenl det preb wlen we len ckb vdd 0 control
xio len clk ckb a0 a1 a2 a3 wen tm0 tm1 dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin a0l a0b a1l a1b a2l a2b a3l a3b wenl tms0 tms0b tms1 tms1b dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd 0 io
xdecoder a0l a0b a1l a1b a2l a2b a3l a3b wlen wloff det wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse rbl wenl preb se wloff det vdd 0 se_driver

* columns on precharged bitlines, loading PREB, WE and the data lines
xcolumn0 vdd vdd preb we dl0 vdd 0 column
xcolumn1 vdd vdd preb we dl1 vdd 0 column
xcolumn2 vdd vdd preb we dl2 vdd 0 column
xcolumn3 vdd vdd preb we dl3 vdd 0 column
xcolumn4 vdd vdd preb we dl4 vdd 0 column
xcolumn5 vdd vdd preb we dl5 vdd 0 column
xcolumn6 vdd vdd preb we dl6 vdd 0 column
xcolumn7 vdd vdd preb we dl7 vdd 0 column
xcolumn8 vdd vdd preb we dl8 vdd 0 column
xcolumn9 vdd vdd preb we dl9 vdd 0 column
xcolumn10 vdd vdd preb we dl10 vdd 0 column
xcolumn11 vdd vdd preb we dl11 vdd 0 column
xcolumn12 vdd vdd preb we dl12 vdd 0 column
xcolumn13 vdd vdd preb we dl13 vdd 0 column
xcolumn14 vdd vdd preb we dl14 vdd 0 column
xcolumn15 vdd vdd preb we dl15 vdd 0 column

* row 15: its 16 cells on precharged bitlines and the array's word-line wire
xrow0 vdd vdd wl15 vdda 0 bitcell
xrow1 vdd vdd wl15 vdda 0 bitcell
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

* idle rows, held low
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

* wires of the top level at 0.15 fF per um
cw_se se 0 10.2f
cw_preb preb 0 10.2f
cw_we we 0 10.2f
cw_wlen wlen 0 6f
cw_rbl rbl 0 1.5f
cw_rwl rwl 0 3f
cw_det det 0 7.5f
cw_wloff wloff 0 6f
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

* idle state: cycle latch clear, latches holding the pins
.ic v(xcontrol.cyc)=0 v(xcontrol.slaveb)={vdd}
.ic v(xio.a0_store)={vdd} v(xio.a1_store)={vdd} v(xio.a2_store)={vdd} v(xio.a3_store)={vdd}
.ic v(xio.wen_store)={vdd} v(xio.tm0_store)={vdd} v(xio.tm1_store)=0
.ic v(xio.d0_store)=0 v(xio.d1_store)=0 v(xio.d2_store)=0 v(xio.d3_store)=0 v(xio.d4_store)=0 v(xio.d5_store)=0 v(xio.d6_store)=0 v(xio.d7_store)=0 v(xio.d8_store)=0 v(xio.d9_store)=0 v(xio.d10_store)=0 v(xio.d11_store)=0 v(xio.d12_store)=0 v(xio.d13_store)=0 v(xio.d14_store)=0 v(xio.d15_store)=0
.ic v(xrow0.q)=0 v(xrow1.q)=0 v(xrow2.q)=0 v(xrow3.q)=0 v(xrow4.q)=0 v(xrow5.q)=0 v(xrow6.q)=0 v(xrow7.q)=0
.ic v(xrow8.q)=0 v(xrow9.q)=0 v(xrow10.q)=0 v(xrow11.q)=0 v(xrow12.q)=0 v(xrow13.q)=0 v(xrow14.q)=0 v(xrow15.q)=0
