standby leakage of the array
.include cells/bitcell.sp
.include cells/column.sp
.include cells/array.sp

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* standby controls through real drivers
xdpreb 0 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
xdwe 0 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xddl 0 0 0 vdd vdd dl sky130_fd_sc_hd__buf_2
xdwl0 0 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xdwl1 0 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xdwl2 0 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2
xdwl3 0 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_2
xdwl4 0 0 0 vdd vdd wl4 sky130_fd_sc_hd__buf_2
xdwl5 0 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_2
xdwl6 0 0 0 vdd vdd wl6 sky130_fd_sc_hd__buf_2
xdwl7 0 0 0 vdd vdd wl7 sky130_fd_sc_hd__buf_2
xdwl8 0 0 0 vdd vdd wl8 sky130_fd_sc_hd__buf_2
xdwl9 0 0 0 vdd vdd wl9 sky130_fd_sc_hd__buf_2
xdwl10 0 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
xdwl11 0 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
xdwl12 0 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
xdwl13 0 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
xdwl14 0 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
xdwl15 0 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2

* array
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vdda 0 array

* columns, with an ammeter in every bitline
xcol0 colbl0 colblb0 preb we dl vdd 0 column
xcol1 colbl1 colblb1 preb we dl vdd 0 column
xcol2 colbl2 colblb2 preb we dl vdd 0 column
xcol3 colbl3 colblb3 preb we dl vdd 0 column
xcol4 colbl4 colblb4 preb we dl vdd 0 column
xcol5 colbl5 colblb5 preb we dl vdd 0 column
xcol6 colbl6 colblb6 preb we dl vdd 0 column
xcol7 colbl7 colblb7 preb we dl vdd 0 column
xcol8 colbl8 colblb8 preb we dl vdd 0 column
xcol9 colbl9 colblb9 preb we dl vdd 0 column
xcol10 colbl10 colblb10 preb we dl vdd 0 column
xcol11 colbl11 colblb11 preb we dl vdd 0 column
xcol12 colbl12 colblb12 preb we dl vdd 0 column
xcol13 colbl13 colblb13 preb we dl vdd 0 column
xcol14 colbl14 colblb14 preb we dl vdd 0 column
xcol15 colbl15 colblb15 preb we dl vdd 0 column
vbl0 colbl0 bl0 0
vblb0 colblb0 blb0 0
vbl1 colbl1 bl1 0
vblb1 colblb1 blb1 0
vbl2 colbl2 bl2 0
vblb2 colblb2 blb2 0
vbl3 colbl3 bl3 0
vblb3 colblb3 blb3 0
vbl4 colbl4 bl4 0
vblb4 colblb4 blb4 0
vbl5 colbl5 bl5 0
vblb5 colblb5 blb5 0
vbl6 colbl6 bl6 0
vblb6 colblb6 blb6 0
vbl7 colbl7 bl7 0
vblb7 colblb7 blb7 0
vbl8 colbl8 bl8 0
vblb8 colblb8 blb8 0
vbl9 colbl9 bl9 0
vblb9 colblb9 blb9 0
vbl10 colbl10 bl10 0
vblb10 colblb10 blb10 0
vbl11 colbl11 bl11 0
vblb11 colblb11 blb11 0
vbl12 colbl12 bl12 0
vblb12 colblb12 blb12 0
vbl13 colbl13 bl13 0
vblb13 colblb13 blb13 0
vbl14 colbl14 bl14 0
vblb14 colblb14 blb14 0
vbl15 colbl15 bl15 0
vblb15 colblb15 blb15 0

* every cell starts at 0, because the operating point leaves a symmetric cell metastable
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c1.q)=0 v(xarray.xr0c2.q)=0 v(xarray.xr0c3.q)=0 v(xarray.xr0c4.q)=0 v(xarray.xr0c5.q)=0 v(xarray.xr0c6.q)=0 v(xarray.xr0c7.q)=0
.ic v(xarray.xr0c8.q)=0 v(xarray.xr0c9.q)=0 v(xarray.xr0c10.q)=0 v(xarray.xr0c11.q)=0 v(xarray.xr0c12.q)=0 v(xarray.xr0c13.q)=0 v(xarray.xr0c14.q)=0 v(xarray.xr0c15.q)=0
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c1.q)=0 v(xarray.xr1c2.q)=0 v(xarray.xr1c3.q)=0 v(xarray.xr1c4.q)=0 v(xarray.xr1c5.q)=0 v(xarray.xr1c6.q)=0 v(xarray.xr1c7.q)=0
.ic v(xarray.xr1c8.q)=0 v(xarray.xr1c9.q)=0 v(xarray.xr1c10.q)=0 v(xarray.xr1c11.q)=0 v(xarray.xr1c12.q)=0 v(xarray.xr1c13.q)=0 v(xarray.xr1c14.q)=0 v(xarray.xr1c15.q)=0
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c1.q)=0 v(xarray.xr2c2.q)=0 v(xarray.xr2c3.q)=0 v(xarray.xr2c4.q)=0 v(xarray.xr2c5.q)=0 v(xarray.xr2c6.q)=0 v(xarray.xr2c7.q)=0
.ic v(xarray.xr2c8.q)=0 v(xarray.xr2c9.q)=0 v(xarray.xr2c10.q)=0 v(xarray.xr2c11.q)=0 v(xarray.xr2c12.q)=0 v(xarray.xr2c13.q)=0 v(xarray.xr2c14.q)=0 v(xarray.xr2c15.q)=0
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c1.q)=0 v(xarray.xr3c2.q)=0 v(xarray.xr3c3.q)=0 v(xarray.xr3c4.q)=0 v(xarray.xr3c5.q)=0 v(xarray.xr3c6.q)=0 v(xarray.xr3c7.q)=0
.ic v(xarray.xr3c8.q)=0 v(xarray.xr3c9.q)=0 v(xarray.xr3c10.q)=0 v(xarray.xr3c11.q)=0 v(xarray.xr3c12.q)=0 v(xarray.xr3c13.q)=0 v(xarray.xr3c14.q)=0 v(xarray.xr3c15.q)=0
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c1.q)=0 v(xarray.xr4c2.q)=0 v(xarray.xr4c3.q)=0 v(xarray.xr4c4.q)=0 v(xarray.xr4c5.q)=0 v(xarray.xr4c6.q)=0 v(xarray.xr4c7.q)=0
.ic v(xarray.xr4c8.q)=0 v(xarray.xr4c9.q)=0 v(xarray.xr4c10.q)=0 v(xarray.xr4c11.q)=0 v(xarray.xr4c12.q)=0 v(xarray.xr4c13.q)=0 v(xarray.xr4c14.q)=0 v(xarray.xr4c15.q)=0
.ic v(xarray.xr5c0.q)=0 v(xarray.xr5c1.q)=0 v(xarray.xr5c2.q)=0 v(xarray.xr5c3.q)=0 v(xarray.xr5c4.q)=0 v(xarray.xr5c5.q)=0 v(xarray.xr5c6.q)=0 v(xarray.xr5c7.q)=0
.ic v(xarray.xr5c8.q)=0 v(xarray.xr5c9.q)=0 v(xarray.xr5c10.q)=0 v(xarray.xr5c11.q)=0 v(xarray.xr5c12.q)=0 v(xarray.xr5c13.q)=0 v(xarray.xr5c14.q)=0 v(xarray.xr5c15.q)=0
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c1.q)=0 v(xarray.xr6c2.q)=0 v(xarray.xr6c3.q)=0 v(xarray.xr6c4.q)=0 v(xarray.xr6c5.q)=0 v(xarray.xr6c6.q)=0 v(xarray.xr6c7.q)=0
.ic v(xarray.xr6c8.q)=0 v(xarray.xr6c9.q)=0 v(xarray.xr6c10.q)=0 v(xarray.xr6c11.q)=0 v(xarray.xr6c12.q)=0 v(xarray.xr6c13.q)=0 v(xarray.xr6c14.q)=0 v(xarray.xr6c15.q)=0
.ic v(xarray.xr7c0.q)=0 v(xarray.xr7c1.q)=0 v(xarray.xr7c2.q)=0 v(xarray.xr7c3.q)=0 v(xarray.xr7c4.q)=0 v(xarray.xr7c5.q)=0 v(xarray.xr7c6.q)=0 v(xarray.xr7c7.q)=0
.ic v(xarray.xr7c8.q)=0 v(xarray.xr7c9.q)=0 v(xarray.xr7c10.q)=0 v(xarray.xr7c11.q)=0 v(xarray.xr7c12.q)=0 v(xarray.xr7c13.q)=0 v(xarray.xr7c14.q)=0 v(xarray.xr7c15.q)=0
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c1.q)=0 v(xarray.xr8c2.q)=0 v(xarray.xr8c3.q)=0 v(xarray.xr8c4.q)=0 v(xarray.xr8c5.q)=0 v(xarray.xr8c6.q)=0 v(xarray.xr8c7.q)=0
.ic v(xarray.xr8c8.q)=0 v(xarray.xr8c9.q)=0 v(xarray.xr8c10.q)=0 v(xarray.xr8c11.q)=0 v(xarray.xr8c12.q)=0 v(xarray.xr8c13.q)=0 v(xarray.xr8c14.q)=0 v(xarray.xr8c15.q)=0
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c1.q)=0 v(xarray.xr9c2.q)=0 v(xarray.xr9c3.q)=0 v(xarray.xr9c4.q)=0 v(xarray.xr9c5.q)=0 v(xarray.xr9c6.q)=0 v(xarray.xr9c7.q)=0
.ic v(xarray.xr9c8.q)=0 v(xarray.xr9c9.q)=0 v(xarray.xr9c10.q)=0 v(xarray.xr9c11.q)=0 v(xarray.xr9c12.q)=0 v(xarray.xr9c13.q)=0 v(xarray.xr9c14.q)=0 v(xarray.xr9c15.q)=0
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c1.q)=0 v(xarray.xr10c2.q)=0 v(xarray.xr10c3.q)=0 v(xarray.xr10c4.q)=0 v(xarray.xr10c5.q)=0 v(xarray.xr10c6.q)=0 v(xarray.xr10c7.q)=0
.ic v(xarray.xr10c8.q)=0 v(xarray.xr10c9.q)=0 v(xarray.xr10c10.q)=0 v(xarray.xr10c11.q)=0 v(xarray.xr10c12.q)=0 v(xarray.xr10c13.q)=0 v(xarray.xr10c14.q)=0 v(xarray.xr10c15.q)=0
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c1.q)=0 v(xarray.xr11c2.q)=0 v(xarray.xr11c3.q)=0 v(xarray.xr11c4.q)=0 v(xarray.xr11c5.q)=0 v(xarray.xr11c6.q)=0 v(xarray.xr11c7.q)=0
.ic v(xarray.xr11c8.q)=0 v(xarray.xr11c9.q)=0 v(xarray.xr11c10.q)=0 v(xarray.xr11c11.q)=0 v(xarray.xr11c12.q)=0 v(xarray.xr11c13.q)=0 v(xarray.xr11c14.q)=0 v(xarray.xr11c15.q)=0
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c1.q)=0 v(xarray.xr12c2.q)=0 v(xarray.xr12c3.q)=0 v(xarray.xr12c4.q)=0 v(xarray.xr12c5.q)=0 v(xarray.xr12c6.q)=0 v(xarray.xr12c7.q)=0
.ic v(xarray.xr12c8.q)=0 v(xarray.xr12c9.q)=0 v(xarray.xr12c10.q)=0 v(xarray.xr12c11.q)=0 v(xarray.xr12c12.q)=0 v(xarray.xr12c13.q)=0 v(xarray.xr12c14.q)=0 v(xarray.xr12c15.q)=0
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c1.q)=0 v(xarray.xr13c2.q)=0 v(xarray.xr13c3.q)=0 v(xarray.xr13c4.q)=0 v(xarray.xr13c5.q)=0 v(xarray.xr13c6.q)=0 v(xarray.xr13c7.q)=0
.ic v(xarray.xr13c8.q)=0 v(xarray.xr13c9.q)=0 v(xarray.xr13c10.q)=0 v(xarray.xr13c11.q)=0 v(xarray.xr13c12.q)=0 v(xarray.xr13c13.q)=0 v(xarray.xr13c14.q)=0 v(xarray.xr13c15.q)=0
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c1.q)=0 v(xarray.xr14c2.q)=0 v(xarray.xr14c3.q)=0 v(xarray.xr14c4.q)=0 v(xarray.xr14c5.q)=0 v(xarray.xr14c6.q)=0 v(xarray.xr14c7.q)=0
.ic v(xarray.xr14c8.q)=0 v(xarray.xr14c9.q)=0 v(xarray.xr14c10.q)=0 v(xarray.xr14c11.q)=0 v(xarray.xr14c12.q)=0 v(xarray.xr14c13.q)=0 v(xarray.xr14c14.q)=0 v(xarray.xr14c15.q)=0
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c1.q)=0 v(xarray.xr15c2.q)=0 v(xarray.xr15c3.q)=0 v(xarray.xr15c4.q)=0 v(xarray.xr15c5.q)=0 v(xarray.xr15c6.q)=0 v(xarray.xr15c7.q)=0
.ic v(xarray.xr15c8.q)=0 v(xarray.xr15c9.q)=0 v(xarray.xr15c10.q)=0 v(xarray.xr15c11.q)=0 v(xarray.xr15c12.q)=0 v(xarray.xr15c13.q)=0 v(xarray.xr15c14.q)=0 v(xarray.xr15c15.q)=0

* current into the bitlines
bbitline bitline 0 v = i(vbl0) + i(vblb0)
+ + i(vbl1) + i(vblb1)
+ + i(vbl2) + i(vblb2)
+ + i(vbl3) + i(vblb3)
+ + i(vbl4) + i(vblb4)
+ + i(vbl5) + i(vblb5)
+ + i(vbl6) + i(vblb6)
+ + i(vbl7) + i(vblb7)
+ + i(vbl8) + i(vblb8)
+ + i(vbl9) + i(vblb9)
+ + i(vbl10) + i(vblb10)
+ + i(vbl11) + i(vblb11)
+ + i(vbl12) + i(vblb12)
+ + i(vbl13) + i(vblb13)
+ + i(vbl14) + i(vblb14)
+ + i(vbl15) + i(vblb15)

.tran 10p 5n

* leakage near the end, after settling
.meas tran cell_supply avg i(vdda) from=4n to=5n
.meas tran bitline_supply avg v(bitline) from=4n to=5n
.meas tran array_na param='1e9*(bitline_supply - cell_supply)'
.end
