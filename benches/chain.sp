blanktrack replica against a fixed inverter chain
.include benches/read_path.inc
* one read of 0 at row 15 with TM = 01; an inverter chain from WLEN fires beside the replica's SE

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* stimulus: one clock edge, a read at TM = 01
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd})
* the clock comes from a clock-tree buffer, which holds its edge at the pin near the data pins' own
xdrive_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__clkbuf_8
xdrive_wen vio 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 vio 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 0 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_d 0 0 0 vio vio dpin sky130_fd_sc_hd__buf_2

* pins held for the whole run: enabled, row 15
xdrive_cen 0 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 vio 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2

* inverter chain from WLEN
* Stage count and fanout are set at tt so that the chain fires within a stage of SE there; the chain
* then keeps that delay at every corner, which the replica does not.
xchain1 wlen 0 0 vdd vdd chain1 sky130_fd_sc_hd__inv_1
xchain2 chain1 0 0 vdd vdd chain2 sky130_fd_sc_hd__inv_1
xchain3 chain2 0 0 vdd vdd chain3 sky130_fd_sc_hd__inv_1
xchain4 chain3 0 0 vdd vdd chain4 sky130_fd_sc_hd__inv_1
xchain5 chain4 0 0 vdd vdd chain5 sky130_fd_sc_hd__inv_1
xchain6 chain5 0 0 vdd vdd chain6 sky130_fd_sc_hd__inv_1
xchain7 chain6 0 0 vdd vdd chain7 sky130_fd_sc_hd__inv_1
xchain8 chain7 0 0 vdd vdd chain8 sky130_fd_sc_hd__inv_1
xchain9 chain8 0 0 vdd vdd chain9 sky130_fd_sc_hd__inv_1
xchain10 chain9 0 0 vdd vdd chain10 sky130_fd_sc_hd__inv_1
xchain11 chain10 0 0 vdd vdd chain11 sky130_fd_sc_hd__inv_1
xchain12 chain11 0 0 vdd vdd chain12 sky130_fd_sc_hd__inv_1
xchain13 chain12 0 0 vdd vdd chain13 sky130_fd_sc_hd__inv_1
xchain14 chain13 0 0 vdd vdd chain14 sky130_fd_sc_hd__inv_1
xchain15 chain14 0 0 vdd vdd chain15 sky130_fd_sc_hd__inv_1
xchain16 chain15 0 0 vdd vdd chain16 sky130_fd_sc_hd__inv_1
xchain17 chain16 0 0 vdd vdd chain17 sky130_fd_sc_hd__inv_1
xchain18 chain17 0 0 vdd vdd chain18 sky130_fd_sc_hd__inv_1
xchain19 chain18 0 0 vdd vdd chain19 sky130_fd_sc_hd__inv_1
xchain20 chain19 0 0 vdd vdd chain20 sky130_fd_sc_hd__inv_1
xchain21 chain20 0 0 vdd vdd chain21 sky130_fd_sc_hd__inv_1
xchain22 chain21 0 0 vdd vdd chain22 sky130_fd_sc_hd__inv_1
xchain23 chain22 0 0 vdd vdd chain23 sky130_fd_sc_hd__inv_1
xchain24 chain23 0 0 vdd vdd chain24 sky130_fd_sc_hd__inv_1
xchain25 chain24 0 0 vdd vdd chain25 sky130_fd_sc_hd__inv_1
xchain26 chain25 0 0 vdd vdd chain26 sky130_fd_sc_hd__inv_1
xchain27 chain26 0 0 vdd vdd chain27 sky130_fd_sc_hd__inv_1
xchain28 chain27 0 0 vdd vdd chain28 sky130_fd_sc_hd__inv_1
xchain29 chain28 0 0 vdd vdd chain29 sky130_fd_sc_hd__inv_1
xchain30 chain29 0 0 vdd vdd chain30 sky130_fd_sc_hd__inv_1
xchain31 chain30 0 0 vdd vdd chain_out sky130_fd_sc_hd__inv_1
xfanout1 chain_out 0 0 vdd vdd fanout1 sky130_fd_sc_hd__inv_1
xfanout2 chain_out 0 0 vdd vdd fanout2 sky130_fd_sc_hd__inv_1

* cycle latch clear, latches at the pins' levels, Q at 1, the critical cell holding 0
.ic v(xcontrol.cyc)=0 v(xcontrol.slaveb)={vdd}
.ic v(xwen.store)={vdd} v(xtm.tm0_store)={vdd} v(xtm.tm1_store)=0 v(xd15.store)=0
.ic v(xout15.qb)=0
.ic v(xr15c15.q)=0 v(xr15c15.qb)={vdd}
.tran 10p 7n

* SE and the chain's firing from the clock pin
.meas tran se trig v(clk) val={vdd/2} rise=1 targ v(se) val={vdd/2} rise=1
.meas tran chain trig v(clk) val={vdd/2} rise=1 targ v(chain_out) val={vdd/2} cross=1
.meas tran wl_close trig v(clk) val={vdd/2} rise=1 targ v(wl15) val={vdd/2} fall=1
.meas tran se_ps param='se*1e12'
.meas tran chain_ps param='chain*1e12'
.meas tran wl_close_ps param='wl_close*1e12'

* critical column's split at each firing: BL falls on a read of 0
.meas tran bl_se find v(bl15) when v(se)={vdd/2} rise=1
.meas tran blb_se find v(blb15) when v(se)={vdd/2} rise=1
.meas tran bl_chain find v(bl15) when v(chain_out)={vdd/2} cross=1
.meas tran blb_chain find v(blb15) when v(chain_out)={vdd/2} cross=1
.meas tran split_replica_mv param='1000*(blb_se-bl_se)'
.meas tran split_chain_mv param='1000*(blb_chain-bl_chain)'

* the read must still return 0
.meas tran q_read find v(q15) at=6.9n
.meas tran failures param='q_read > 0.2*vdd ? 1 : 0'

.save v(clk) v(se) v(chain_out) v(wl15) v(bl15) v(blb15) v(q15)
.end
