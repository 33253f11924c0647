blanktrack replica bench: replica row, replica column and SE driver at each TM setting
.include cells/decoder.sp
* one read a cycle at TM = 00, 01, 10 and 11, then a write with the TM selects at the write's default;
* PREB and WLEN come from buffers as control would give them, TM selects change during precharge

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* inputs through buf_2
vpreb preb_in 0 pwl(0n 0 1n 0 1.1n {vdd} 4.2n {vdd} 4.3n 0 6n 0 6.1n {vdd} 9.2n {vdd} 9.3n 0 11n 0 11.1n {vdd} 14.2n {vdd} 14.3n 0 16n 0 16.1n {vdd} 19.2n {vdd} 19.3n 0 21n 0 21.1n {vdd} 24.2n {vdd} 24.3n 0)
vwlen wlen_in 0 pwl(0n 0 1.3n 0 1.4n {vdd} 2.6n {vdd} 2.7n 0 6.3n 0 6.4n {vdd} 7.6n {vdd} 7.7n 0 11.3n 0 11.4n {vdd} 12.6n {vdd} 12.7n 0 16.3n 0 16.4n {vdd} 17.6n {vdd} 17.7n 0 21.3n 0 21.4n {vdd} 22.6n {vdd} 22.7n 0)
vtm0 tm0_in 0 pwl(0n 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})
vtm0b tm0b_in 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
vtm1 tm1_in 0 pwl(0n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
vtm1b tm1b_in 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
vwenl wenl_in 0 pwl(0n {vdd} 20n {vdd} 20.1n 0)
xbpreb preb_in 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
xbwlen wlen_in 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
xbtms0 tm0_in 0 0 vdd vdd tms0 sky130_fd_sc_hd__buf_2
xbtms0b tm0b_in 0 0 vdd vdd tms0b sky130_fd_sc_hd__buf_2
xbtms1 tm1_in 0 0 vdd vdd tms1 sky130_fd_sc_hd__buf_2
xbtms1b tm1b_in 0 0 vdd vdd tms1b sky130_fd_sc_hd__buf_2
xbwenl wenl_in 0 0 vdd vdd wenl sky130_fd_sc_hd__buf_2

* decoder with row 15 selected, replica column, SE driver
xdecoder vdd 0 vdd 0 vdd 0 vdd 0 wlen wenl det wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse_driver rbl wenl preb se det vdd 0 se_driver

* word lines with 32 access gates and wire
cwl15 wl15 0 35f
cwl14 wl14 0 35f

* control's DET gates and the DET, RBL, RWL and SE wires of the top level
cdet det 0 10.5f
crbl rbl 0 1.5f
crwl rwl 0 3f
cse se 0 10.2f

* 16 sense amplifiers' footer and isolation gates on SE
xfooter0 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate0a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate0b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter1 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate1a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate1b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter2 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate2a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate2b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter3 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate3a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate3b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter4 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate4a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate4b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter5 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate5a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate5b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter6 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate6a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate6b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter7 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate7a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate7b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter8 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate8a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate8b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter9 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate9a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate9b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter10 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate10a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate10b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter11 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate11a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate11b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter12 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate12a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate12b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter13 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate13a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate13b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter14 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate14a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate14b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter15 0 se 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate15a vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate15b vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* per setting: the trip level, detector to DET, DET to SE, DET to the word line falling, lowest RBL
.meas tran trip_v_00 find v(rbl) when v(xse_driver.trip)={vdd/2} rise=1
.meas tran trip_v_01 find v(rbl) when v(xse_driver.trip)={vdd/2} rise=2
.meas tran trip_v_10 find v(rbl) when v(xse_driver.trip)={vdd/2} rise=3
.meas tran trip_v_11 find v(rbl) when v(xse_driver.trip)={vdd/2} rise=4
.meas tran det_00 trig v(xse_driver.trip) val={vdd/2} rise=1 targ v(det) val={vdd/2} rise=1
.meas tran det_01 trig v(xse_driver.trip) val={vdd/2} rise=2 targ v(det) val={vdd/2} rise=2
.meas tran se_00 trig v(det) val={vdd/2} rise=1 targ v(se) val={vdd/2} rise=1
.meas tran se_01 trig v(det) val={vdd/2} rise=2 targ v(se) val={vdd/2} rise=2
.meas tran wloff_01 trig v(det) val={vdd/2} rise=2 targ v(wl15) val={vdd/2} fall=2
.meas tran detector_to_det_ps param='1e12*max(det_00, det_01)'
.meas tran det_to_se_ps param='1e12*max(se_00, se_01)'
.meas tran det_to_wl_off_ps param='1e12*wloff_01'
.meas tran trip_v param='min(min(trip_v_00, trip_v_01), min(trip_v_10, trip_v_11))'

* RWL to SE at each setting, and the lowest RBL
.meas tran rwl_se_00 trig v(rwl) val={vdd/2} rise=1 targ v(se) val={vdd/2} rise=1
.meas tran rwl_se_01 trig v(rwl) val={vdd/2} rise=2 targ v(se) val={vdd/2} rise=2
.meas tran rwl_se_10 trig v(rwl) val={vdd/2} rise=3 targ v(se) val={vdd/2} rise=3
.meas tran rwl_se_11 trig v(rwl) val={vdd/2} rise=4 targ v(se) val={vdd/2} rise=4
.meas tran step_min_ps param='1e12*min(min(rwl_se_01-rwl_se_00, rwl_se_10-rwl_se_01), rwl_se_11-rwl_se_10)'
.meas tran rbl_low_00 min v(rbl) from=1n to=4n
.meas tran rbl_low_01 min v(rbl) from=6n to=9n
.meas tran rbl_swing_00_mv param='(vdd-rbl_low_00)*1e3'
.meas tran rbl_swing_01_mv param='(vdd-rbl_low_01)*1e3'

* the write: SE stays low, DET still rises and clears with precharge
.meas tran se_write max v(se) from=21n to=24n
.meas tran det_write max v(det) from=21n to=24n
.meas tran det_cleared find v(det) at=25.5n
.meas tran wrong param='(se_write > 0.1*vdd ? 1 : 0) + (det_write < 0.9*vdd ? 1 : 0) + (det_cleared > 0.1*vdd ? 1 : 0)'

.tran 10p 26n
.end
