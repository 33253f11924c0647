sense amplifier decision from a 60 mV split
.include cells/out_latch.sp

.param split=0.06 rsource=10k tse=2n edge=100p tsettle=1n

vdd vdd 0 {vdd}

* bitlines of 25 fF held through the source impedance, the split set up well before SE
* dut0 reads BL high and should raise SAO, dut1 reads BLB high and should raise SAOB.
vhigh high 0 {vdd}
vlow low 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd-split})
rbl0 high bl0 {rsource}
rblb0 low blb0 {rsource}
rbl1 low bl1 {rsource}
rblb1 high blb1 {rsource}
cbl0 bl0 0 25f
cblb0 blb0 0 25f
cbl1 bl1 0 25f
cblb1 blb1 0 25f

* SE through a buffer, with the SE wire across sixteen columns
vsein se_in 0 pwl(0 0 {tse} 0 {tse+edge} {vdd})
xse se_in 0 0 vdd vdd se sky130_fd_sc_hd__buf_2
cse se 0 7f

xdut0 bl0 blb0 se sao0 saob0 vdd 0 sense_amp
xdut1 bl1 blb1 se sao1 saob1 vdd 0 sense_amp

* output latches as loads, with the wire to them
xlatch0 sao0 saob0 q0 vdd 0 out_latch
xlatch1 sao1 saob1 q1 vdd 0 out_latch
csao0 sao0 0 0.6f
csaob0 saob0 0 0.6f
csao1 sao1 0 0.6f
csaob1 saob1 0 0.6f

* whichever output rises
bdecide0 decide0 0 v = v(sao0) + v(saob0)
bdecide1 decide1 0 v = v(sao1) + v(saob1)

.tran 1p 3.5n

.meas tran bl_at_se find v(bl0) when v(se)='vdd/2' rise=1
.meas tran blb_at_se find v(blb0) when v(se)='vdd/2' rise=1
.meas tran split_mv param='1000*(bl_at_se - blb_at_se)'
.meas tran decide_one trig v(se) val='vdd/2' rise=1 targ v(decide0) val='vdd/2' rise=1
.meas tran decide_zero trig v(se) val='vdd/2' rise=1 targ v(decide1) val='vdd/2' rise=1
.meas tran decide_ps param='1e12*max(decide_one, decide_zero)'

* wrong or undecided outputs once settled
.meas tran sao_one find v(sao0) at='tse+tsettle'
.meas tran saob_one find v(saob0) at='tse+tsettle'
.meas tran sao_zero find v(sao1) at='tse+tsettle'
.meas tran saob_zero find v(saob1) at='tse+tsettle'
.meas tran wrong param='(sao_one < vdd/2) + (saob_one > vdd/2) + (sao_zero > vdd/2) + (saob_zero < vdd/2)'

.control
set num_threads=1
.endc
.end
