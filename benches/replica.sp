replica column and SE driver, TM steps

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* inputs through buf_2, one cycle per TM setting, TM changed during precharge
vpreb preb_in 0 pwl(0n 0 1n 0 1.1n {vdd} 4.2n {vdd} 4.3n 0 6n 0 6.1n {vdd} 9.2n {vdd} 9.3n 0 11n 0 11.1n {vdd} 14.2n {vdd} 14.3n 0 16n 0 16.1n {vdd} 19.2n {vdd} 19.3n 0)
vwlenb wlenb_in 0 pwl(0n {vdd} 1.3n {vdd} 1.4n 0 4n 0 4.1n {vdd} 6.3n {vdd} 6.4n 0 9n 0 9.1n {vdd} 11.3n {vdd} 11.4n 0 14n 0 14.1n {vdd} 16.3n {vdd} 16.4n 0 19n 0 19.1n {vdd})
vtm0 tm0_in 0 pwl(0n 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})
vtm0b tm0b_in 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
vtm1 tm1_in 0 pwl(0n 0 5n 0 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n {vdd})
vtm1b tm1b_in 0 pwl(0n {vdd} 5n {vdd} 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n 0)
vrd rd_in 0 {vdd}
xbpreb preb_in 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
xbwlenb wlenb_in 0 0 vdd vdd wlenb sky130_fd_sc_hd__buf_2
xbtms0 tm0_in 0 0 vdd vdd tms0 sky130_fd_sc_hd__buf_2
xbtms0b tm0b_in 0 0 vdd vdd tms0b sky130_fd_sc_hd__buf_2
xbtms1 tm1_in 0 0 vdd vdd tms1 sky130_fd_sc_hd__buf_2
xbtms1b tm1b_in 0 0 vdd vdd tms1b sky130_fd_sc_hd__buf_2
xbrd rd_in 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2

* word-line-off path, control input and two gates
xcontrol det 0 0 vdd vdd detoffb sky130_fd_sc_hd__inv_1
xwlen detoffb 0 0 vdd vdd detoff sky130_fd_sc_hd__inv_1

* replica row, nor of wlenb and detoff
xrowp0 rowp wlenb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrowp1 rwl detoff rowp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrown0 rwl wlenb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrown1 rwl detoff 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
crwl rwl 0 7f

xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
crbl rbl 0 10f
xse_driver rbl rd se det vdd 0 se_driver
cdet det 0 3f

* 16 sense amplifiers, footer and isolation gates, and SE wire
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
cse se 0 7f

* RWL 50% to DET and SE 50%, and RBL swing, per setting
.meas tran det_00 trig v(rwl) val={vdd/2} rise=1 targ v(det) val={vdd/2} rise=1
.meas tran se_00 trig v(rwl) val={vdd/2} rise=1 targ v(se) val={vdd/2} rise=1
.meas tran rbl_low_00 min v(rbl) from=1n to=4n
.meas tran det_01 trig v(rwl) val={vdd/2} rise=2 targ v(det) val={vdd/2} rise=2
.meas tran se_01 trig v(rwl) val={vdd/2} rise=2 targ v(se) val={vdd/2} rise=2
.meas tran rbl_low_01 min v(rbl) from=6n to=9n
.meas tran det_10 trig v(rwl) val={vdd/2} rise=3 targ v(det) val={vdd/2} rise=3
.meas tran se_10 trig v(rwl) val={vdd/2} rise=3 targ v(se) val={vdd/2} rise=3
.meas tran rbl_low_10 min v(rbl) from=11n to=14n
.meas tran det_11 trig v(rwl) val={vdd/2} rise=4 targ v(det) val={vdd/2} rise=4
.meas tran se_11 trig v(rwl) val={vdd/2} rise=4 targ v(se) val={vdd/2} rise=4
.meas tran rbl_low_11 min v(rbl) from=16n to=19n
.meas tran det_00_ps param='det_00*1e12'
.meas tran det_01_ps param='det_01*1e12'
.meas tran det_10_ps param='det_10*1e12'
.meas tran det_11_ps param='det_11*1e12'
.meas tran se_00_ps param='se_00*1e12'
.meas tran se_01_ps param='se_01*1e12'
.meas tran se_10_ps param='se_10*1e12'
.meas tran se_11_ps param='se_11*1e12'
.meas tran step_min_ps param='min(min(se_01_ps-se_00_ps, se_10_ps-se_01_ps), se_11_ps-se_10_ps)'
.meas tran rbl_swing_00_mv param='(vdd-rbl_low_00)*1e3'
.meas tran rbl_swing_01_mv param='(vdd-rbl_low_01)*1e3'
.meas tran rbl_swing_10_mv param='(vdd-rbl_low_10)*1e3'
.meas tran rbl_swing_11_mv param='(vdd-rbl_low_11)*1e3'

.tran 5p 21n
.control
set num_threads=1
.endc
.end
