replica column alone: RBL from precharge to the detector's trip at each TM setting
* one read every 10 ns at TM = 00, 01, 10 and 11; the TM selects change while precharge is on,
* and RWL stays high until precharge returns, so RBL runs past the trip at every setting

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* inputs through buf_2
vpreb preb_in 0 pwl(0n 0 1n 0 1.1n {vdd} 7.4n {vdd} 7.5n 0 11n 0 11.1n {vdd} 17.4n {vdd} 17.5n 0
+ 21n 0 21.1n {vdd} 27.4n {vdd} 27.5n 0 31n 0 31.1n {vdd} 37.4n {vdd} 37.5n 0)
vrwl rwl_in 0 pwl(0n 0 1.5n 0 1.6n {vdd} 7n {vdd} 7.1n 0 11.5n 0 11.6n {vdd} 17n {vdd} 17.1n 0
+ 21.5n 0 21.6n {vdd} 27n {vdd} 27.1n 0 31.5n 0 31.6n {vdd} 37n {vdd} 37.1n 0)
vtm0 tm0_in 0 pwl(0n 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd})
vtm0b tm0b_in 0 pwl(0n {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0)
vtm1 tm1_in 0 pwl(0n 0 18n 0 18.1n {vdd})
vtm1b tm1b_in 0 pwl(0n {vdd} 18n {vdd} 18.1n 0)
xbpreb preb_in 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
xbrwl rwl_in 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_2
xbtms0 tm0_in 0 0 vdd vdd tms0 sky130_fd_sc_hd__buf_2
xbtms0b tm0b_in 0 0 vdd vdd tms0b sky130_fd_sc_hd__buf_2
xbtms1 tm1_in 0 0 vdd vdd tms1 sky130_fd_sc_hd__buf_2
xbtms1b tm1b_in 0 0 vdd vdd tms1b sky130_fd_sc_hd__buf_2

xdut rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica

* the drawn SE driver on RBL, on reads; its latch clears while precharge is on
vwenl wenl_in 0 {vdd}
xbwenl wenl_in 0 0 vdd vdd wenl sky130_fd_sc_hd__buf_2
xse rbl wenl preb se det vdd 0 se_driver
cse se 0 80f
cdet det 0 30f

.tran 5p 40n

* RWL at VDD/2 to the detector's output at VDD/2, and RBL there
.meas tran rwl_00 when v(rwl)='vdd/2' rise=1
.meas tran rwl_01 when v(rwl)='vdd/2' rise=2
.meas tran rwl_10 when v(rwl)='vdd/2' rise=3
.meas tran rwl_11 when v(rwl)='vdd/2' rise=4
.meas tran rbl_00 when v(xse.trip)='vdd/2' rise=1
.meas tran rbl_01 when v(xse.trip)='vdd/2' rise=2
.meas tran rbl_10 when v(xse.trip)='vdd/2' rise=3
.meas tran rbl_11 when v(xse.trip)='vdd/2' rise=4
.meas tran fall_ps_tm00 param='1e12*(rbl_00 - rwl_00)'
.meas tran fall_ps_tm01 param='1e12*(rbl_01 - rwl_01)'
.meas tran fall_ps_tm10 param='1e12*(rbl_10 - rwl_10)'
.meas tran fall_ps_tm11 param='1e12*(rbl_11 - rwl_11)'
.meas tran step_ps_01 param='fall_ps_tm01 - fall_ps_tm00'
.meas tran step_ps_10 param='fall_ps_tm10 - fall_ps_tm01'
.meas tran step_ps_11 param='fall_ps_tm11 - fall_ps_tm10'
.meas tran step_min_ps param='min(min(step_ps_01, step_ps_10), step_ps_11)'
.meas tran trip_v find v(rbl) when v(xse.trip)='vdd/2' rise=2

* RBL back at VDD before each read
.meas tran rbl_pre1 find v(rbl) at=10.9n
.meas tran rbl_pre2 find v(rbl) at=20.9n
.meas tran rbl_pre3 find v(rbl) at=30.9n
.meas tran precharge_mv param='1000*(vdd - min(min(rbl_pre1, rbl_pre2), rbl_pre3))'
.end
