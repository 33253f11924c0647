* model bench, one read on transistors: the critical cell holding 0 read at TM = 01 from a clear cycle
* latch, with Q15 falling from 1
* A read of 0 sets Q through one more stage of the output latch than a read of 1, so it is the last Q
* bit of a word that flips every bit.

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
xdrive_d vio 0 0 vio vio dpin sky130_fd_sc_hd__buf_2
xdrive_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 vio 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2

* idle state: cycle latch clear, latches at the pins, Q15 at 1, the critical cell holding 0
.ic v(xcontrol.cyc)=0 v(xcontrol.slaveb)={vdd}
.ic v(xwen.store)={vdd} v(xtm.tm0_store)={vdd} v(xtm.tm1_store)=0 v(xd15.store)={vdd}
.ic v(xout15.qb)=0
.ic v(xr15c15.q)=0 v(xr15c15.qb)={vdd}
