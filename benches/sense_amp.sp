sense amplifier decisions from a 60 mV split, a write and the output latch holding
.include cells/out_latch.sp

.param split=0.06 rsource=10k edge=100p sew=1.2n tsettle=1n
.param t1=2n t2=4.5n t3=13n t4=15.5n tend=17.5n

vdd vdd 0 {vdd}
vsense vsense 0 {vdd}
vlatch vlatch 0 {vdd}

* bitlines of 25 fF held through the source impedance
* dut0 reads 1 at t1 and t2, then 0 at t3 and t4; dut1 reads the opposite values.
vbl0 bl0_src 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd-split})
vblb0 blb0_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd-split} 10n {vdd-split} 10.1n {vdd})
vbl1 bl1_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd-split} 10n {vdd-split} 10.1n {vdd})
vblb1 blb1_src 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd-split})
rbl0 bl0_src bl0 {rsource}
rblb0 blb0_src blb0 {rsource}
rbl1 bl1_src bl1 {rsource}
rblb1 blb1_src blb1 {rsource}
cbl0 bl0 0 25f
cblb0 blb0 0 25f
cbl1 bl1 0 25f
cblb1 blb1 0 25f

* a write between the reads: with SE low, write drivers take BL and then BLB to ground
vwrite write_src 0 pwl(0 0 6.8n 0 6.9n {vdd} 7.8n {vdd} 7.9n 0)
vwriteb writeb_src 0 pwl(0 0 8.2n 0 8.3n {vdd} 9.2n {vdd} 9.3n 0)
xbwrite write_src 0 0 vdd vdd write sky130_fd_sc_hd__buf_2
xbwriteb writeb_src 0 0 vdd vdd writeb sky130_fd_sc_hd__buf_2
xwbl0 bl0 write 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwblb0 blb0 writeb 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwbl1 bl1 write 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwblb1 blb1 writeb 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SE through a buffer, with the SE wire across sixteen columns
vsein se_in 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+sew} {vdd} {t1+sew+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+sew} {vdd} {t2+sew+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+sew} {vdd} {t3+sew+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t4+sew} {vdd} {t4+sew+edge} 0)
xse se_in 0 0 vdd vdd se_buffer sky130_fd_sc_hd__buf_2
vmeter_se se_buffer se 0
cse se 0 7f

* amplifiers, dut0's BL pin through a meter
vmeter_bl0 bl0 bl0_pin 0
xdut0 bl0_pin blb0 se sao0 saob0 vsense 0 sense_amp
xdut1 bl1 blb1 se sao1 saob1 vsense 0 sense_amp

* output latches with the wire to them, each loaded by an inverter and 5 fF
xlatch0 sao0 saob0 q0 vlatch 0 out_latch
xlatch1 sao1 saob1 q1 vlatch 0 out_latch
csao0 sao0 0 1.5f
csaob0 saob0 0 1.5f
csao1 sao1 0 1.5f
csaob1 saob1 0 1.5f
xload0 q0 0 0 vdd vdd qn0 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vdd vdd qn1 sky130_fd_sc_hd__inv_1
cq0 q0 0 5f
cq1 q1 0 5f

* each latch starts opposite to its first read
.ic v(xlatch0.q_latch)=0 v(xlatch0.qb)={vdd} v(xlatch1.q_latch)={vdd} v(xlatch1.qb)=0

.tran 2p {tend}

* decisions: SE at VDD/2 to the falling output at VDD/2
.meas tran decide_1_0 trig v(se) val='vdd/2' rise=1 targ v(sao0) val='vdd/2' fall=1 td={t1}
.meas tran decide_1_1 trig v(se) val='vdd/2' rise=1 targ v(saob1) val='vdd/2' fall=1 td={t1}
.meas tran decide_2_0 trig v(se) val='vdd/2' rise=2 targ v(sao0) val='vdd/2' fall=1 td={t2}
.meas tran decide_2_1 trig v(se) val='vdd/2' rise=2 targ v(saob1) val='vdd/2' fall=1 td={t2}
.meas tran decide_3_0 trig v(se) val='vdd/2' rise=3 targ v(saob0) val='vdd/2' fall=1 td={t3}
.meas tran decide_3_1 trig v(se) val='vdd/2' rise=3 targ v(sao1) val='vdd/2' fall=1 td={t3}
.meas tran decide_4_0 trig v(se) val='vdd/2' rise=4 targ v(saob0) val='vdd/2' fall=1 td={t4}
.meas tran decide_4_1 trig v(se) val='vdd/2' rise=4 targ v(sao1) val='vdd/2' fall=1 td={t4}
.meas tran decide_ps param='1e12*max(max(max(decide_1_0, decide_1_1), max(decide_2_0, decide_2_1)), max(max(decide_3_0, decide_3_1), max(decide_4_0, decide_4_1)))'

* outputs on the wrong side while SE is still high
.meas tran fall_1_0 find v(sao0) at={t1+tsettle}
.meas tran stay_1_0 find v(saob0) at={t1+tsettle}
.meas tran fall_1_1 find v(saob1) at={t1+tsettle}
.meas tran stay_1_1 find v(sao1) at={t1+tsettle}
.meas tran fall_2_0 find v(sao0) at={t2+tsettle}
.meas tran stay_2_0 find v(saob0) at={t2+tsettle}
.meas tran fall_2_1 find v(saob1) at={t2+tsettle}
.meas tran stay_2_1 find v(sao1) at={t2+tsettle}
.meas tran fall_3_0 find v(saob0) at={t3+tsettle}
.meas tran stay_3_0 find v(sao0) at={t3+tsettle}
.meas tran fall_3_1 find v(sao1) at={t3+tsettle}
.meas tran stay_3_1 find v(saob1) at={t3+tsettle}
.meas tran fall_4_0 find v(saob0) at={t4+tsettle}
.meas tran stay_4_0 find v(sao0) at={t4+tsettle}
.meas tran fall_4_1 find v(sao1) at={t4+tsettle}
.meas tran stay_4_1 find v(saob1) at={t4+tsettle}
.meas tran wrong_falls param='(fall_1_0 > vdd/2) + (fall_1_1 > vdd/2) + (fall_2_0 > vdd/2) + (fall_2_1 > vdd/2) + (fall_3_0 > vdd/2) + (fall_3_1 > vdd/2) + (fall_4_0 > vdd/2) + (fall_4_1 > vdd/2)'
.meas tran wrong_stays param='(stay_1_0 < vdd/2) + (stay_1_1 < vdd/2) + (stay_2_0 < vdd/2) + (stay_2_1 < vdd/2) + (stay_3_0 < vdd/2) + (stay_3_1 < vdd/2) + (stay_4_0 < vdd/2) + (stay_4_1 < vdd/2)'
.meas tran wrong param='wrong_falls + wrong_stays'

* both outputs dip together at the start of a decision: the least level of the one that stays high
.meas tran dip_1_0 min v(saob0) from={t1} to={t1+sew}
.meas tran dip_1_1 min v(sao1) from={t1} to={t1+sew}
.meas tran dip_2_0 min v(saob0) from={t2} to={t2+sew}
.meas tran dip_2_1 min v(sao1) from={t2} to={t2+sew}
.meas tran dip_3_0 min v(sao0) from={t3} to={t3+sew}
.meas tran dip_3_1 min v(saob1) from={t3} to={t3+sew}
.meas tran dip_4_0 min v(sao0) from={t4} to={t4+sew}
.meas tran dip_4_1 min v(saob1) from={t4} to={t4+sew}
.meas tran dip_v param='min(min(min(dip_1_0, dip_1_1), min(dip_2_0, dip_2_1)), min(min(dip_3_0, dip_3_1), min(dip_4_0, dip_4_1)))'

* Q from 0.5 ns after SE's fall on each flip to the next flip: through the repeated read, whose dip must not
* clear or set it, and through the write
.meas tran q_one_0 min v(q0) from={t1+sew+0.5n} to={t3}
.meas tran q_zero_1 max v(q1) from={t1+sew+0.5n} to={t3}
.meas tran q_zero_0 max v(q0) from={t3+sew+0.5n} to={tend}
.meas tran q_one_1 min v(q1) from={t3+sew+0.5n} to={tend}
.meas tran q_disturb_mv param='1000*max(max(vdd - q_one_0, q_zero_1), max(q_zero_0, vdd - q_one_1))'

* amplifier outputs while the bitlines swing with SE low
.meas tran write_0 min v(sao0) from=6.8n to={t3}
.meas tran writeb_0 min v(saob0) from=6.8n to={t3}
.meas tran write_1 min v(sao1) from=6.8n to={t3}
.meas tran writeb_1 min v(saob1) from=6.8n to={t3}
.meas tran write_min_v param='min(min(write_0, writeb_0), min(write_1, writeb_1))'
.meas tran upsets param='(q_one_0 < vdd/2) + (q_zero_1 > vdd/2) + (q_zero_0 > vdd/2) + (q_one_1 < vdd/2) + (write_min_v < vdd/2)'

* output latch set time on the flipping reads, and the outputs' return after SE falls
.meas tran latch_1_0 trig v(sao0) val='vdd/2' fall=1 td={t1} targ v(q0) val='vdd/2' rise=1 td={t1}
.meas tran latch_1_1 trig v(saob1) val='vdd/2' fall=1 td={t1} targ v(q1) val='vdd/2' fall=1 td={t1}
.meas tran latch_3_0 trig v(saob0) val='vdd/2' fall=1 td={t3} targ v(q0) val='vdd/2' fall=1 td={t3}
.meas tran latch_3_1 trig v(sao1) val='vdd/2' fall=1 td={t3} targ v(q1) val='vdd/2' rise=1 td={t3}
.meas tran latch_ps param='1e12*max(max(latch_1_0, latch_1_1), max(latch_3_0, latch_3_1))'
.meas tran recover_0 trig v(se) val='vdd/2' fall=1 targ v(sao0) val='0.9*vdd' rise=1 td={t1}
.meas tran recover_1 trig v(se) val='vdd/2' fall=1 targ v(saob1) val='0.9*vdd' rise=1 td={t1}
.meas tran recover_ps param='1e12*max(recover_0, recover_1)'

* energy a read for one amplifier (read 1 and its precharge) and one latch (flipping on read 1)
.meas tran charge_sense integ i(vsense) from={t1-0.2n} to={t2-0.2n}
.meas tran charge_latch integ i(vlatch) from={t1-0.2n} to={t2-0.2n}
.meas tran energy_fj param='-1e15*charge_sense*vdd/2'
.meas tran latch_energy_fj param='-1e15*charge_latch*vdd/2'

* loads of one amplifier: SE as it rises, BL as the write takes it down
.meas tran charge_se integ i(vmeter_se) from={t1-0.1n} to={t1+0.5n}
.meas tran se_load_ff param='1e15*(charge_se/vdd - 7f)/2'
.meas tran charge_bl integ i(vmeter_bl0) from=6.8n to=7.8n
.meas tran bl_high find v(bl0) at=6.8n
.meas tran bl_low find v(bl0) at=7.8n
.meas tran bl_load_ff param='1e15*charge_bl/(bl_low - bl_high)'

.control
set num_threads=1
.endc
.end
