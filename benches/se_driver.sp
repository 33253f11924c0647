se_driver from the replica bitline to SE, a read, a write and a read
.include cells/replica.sp

.param csense=25f

vdd vdd 0 {vdd}

* read, then a write, then a read; WENL changes while precharge is on
vpreb preb_in 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 5n 0 5.1n {vdd} 7.5n {vdd} 7.6n 0
+ 9n 0 9.1n {vdd} 11.5n {vdd} 11.6n 0)
vwenl wenl_in 0 pwl(0 {vdd} 4.2n {vdd} 4.3n 0 8.2n 0 8.3n {vdd})
vrwl rwl_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 3n {vdd} 3.1n 0 5.5n 0 5.6n {vdd} 7n {vdd} 7.1n 0
+ 9.5n 0 9.6n {vdd} 11n {vdd} 11.1n 0)
xbpreb preb_in 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
xbwenl wenl_in 0 0 vdd vdd wenl sky130_fd_sc_hd__buf_2
xbrwl rwl_in 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_2

* the replica column at TM = 01 pulls RBL down, with the bitline's wire
xreplica rbl rwl preb vdd 0 0 vdd vdd vdd 0 replica
crbl rbl 0 9.6f

xdut rbl wenl preb se det vdd 0 se_driver

* SE: sixteen sense amplifiers on a bitline pair with a 200 mV split, and the SE wire across the row
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd-0.2}
rbl bl_src bl 2k
rblb blb_src blb 2k
cbl bl 0 {csense}
cblb blb 0 {csense}
xsense0 bl blb se sao0 saob0 vdd 0 sense_amp
xsense1 bl blb se sao1 saob1 vdd 0 sense_amp
xsense2 bl blb se sao2 saob2 vdd 0 sense_amp
xsense3 bl blb se sao3 saob3 vdd 0 sense_amp
xsense4 bl blb se sao4 saob4 vdd 0 sense_amp
xsense5 bl blb se sao5 saob5 vdd 0 sense_amp
xsense6 bl blb se sao6 saob6 vdd 0 sense_amp
xsense7 bl blb se sao7 saob7 vdd 0 sense_amp
xsense8 bl blb se sao8 saob8 vdd 0 sense_amp
xsense9 bl blb se sao9 saob9 vdd 0 sense_amp
xsense10 bl blb se sao10 saob10 vdd 0 sense_amp
xsense11 bl blb se sao11 saob11 vdd 0 sense_amp
xsense12 bl blb se sao12 saob12 vdd 0 sense_amp
xsense13 bl blb se sao13 saob13 vdd 0 sense_amp
xsense14 bl blb se sao14 saob14 vdd 0 sense_amp
xsense15 bl blb se sao15 saob15 vdd 0 sense_amp
cse se 0 10.2f

* DET: the gates it drives in control, the decoder's replica row and its four group gates, and their wire
xdetn0 0 det 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdetn1 0 det 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdetn2 0 det 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdetn3 0 det 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdetp0 vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdetp1 vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdetp2 vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdetp3 vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xdetn4 0 det 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn5 0 det 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn6 0 det 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn7 0 det 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetp4 vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdetp5 vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdetp6 vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdetp7 vdd det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdet det 0 9f

.tran 2p 13.2n

* RBL through VDD/2 to SE and DET, first read
.meas tran se_read trig v(rbl) val='vdd/2' fall=1 targ v(se) val='vdd/2' rise=1
.meas tran det_read trig v(rbl) val='vdd/2' fall=1 targ v(det) val='vdd/2' rise=1
.meas tran se_ps param='1e12*se_read'
.meas tran det_ps param='1e12*det_read'

* PREB falling to SE falling, first read
.meas tran se_clear trig v(preb) val='vdd/2' fall=1 targ v(se) val='vdd/2' fall=1
.meas tran clear_ps param='1e12*se_clear'

* outputs at the end of each cycle and at the end of the precharge that follows
.meas tran se_read1 find v(se) at=3.4n
.meas tran det_read1 find v(det) at=3.4n
.meas tran det_clear1 find v(det) at=4.95n
.meas tran se_clear1 find v(se) at=4.95n
.meas tran se_write max v(se) from=5n to=7.6n
.meas tran det_write find v(det) at=7.4n
.meas tran det_clear2 find v(det) at=8.95n
.meas tran se_read3 find v(se) at=11.4n
.meas tran det_clear3 find v(det) at=12.95n
.meas tran se_clear3 find v(se) at=12.95n
.meas tran wrong param='(se_read1 < vdd/2) + (det_read1 < vdd/2)
+ + (det_clear1 > vdd/2) + (se_clear1 > vdd/2)
+ + (se_write > vdd/2) + (det_write < vdd/2) + (det_clear2 > vdd/2)
+ + (se_read3 < vdd/2) + (det_clear3 > vdd/2) + (se_clear3 > vdd/2)'

.control
set num_threads=1
.endc
.end
