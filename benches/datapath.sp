datapath column slice
.include cells/bitcell.sp
.include cells/column.sp
.include cells/sense_amp.sp

.param tw1=1n tr1=3.5n tw0=6n tr0=8.5n tse=0.25n edge=100p
.param ton=1n toff=50p

vdd vdd 0 {vdd}

* stimulus through real drivers
* SE follows the word line by a fixed tse rather than the replica, so the split here is the
* slice's own and shrinks at ss, where the self-timed macro waits longer.
vpreb preb_in 0 pwl(0 0
+ {tw1-0.2n} 0 {tw1-0.2n+edge} {vdd} {tw1+ton+0.2n} {vdd} {tw1+ton+0.2n+edge} 0
+ {tr1-0.2n} 0 {tr1-0.2n+edge} {vdd} {tr1+tse+0.6n} {vdd} {tr1+tse+0.6n+edge} 0
+ {tw0-0.2n} 0 {tw0-0.2n+edge} {vdd} {tw0+ton+0.2n} {vdd} {tw0+ton+0.2n+edge} 0
+ {tr0-0.2n} 0 {tr0-0.2n+edge} {vdd} {tr0+tse+0.6n} {vdd} {tr0+tse+0.6n+edge} 0)
vwl wl_in 0 pwl(0 0
+ {tw1} 0 {tw1+edge} {vdd} {tw1+ton} {vdd} {tw1+ton+edge} 0
+ {tr1} 0 {tr1+edge} {vdd} {tr1+tse+toff} {vdd} {tr1+tse+toff+edge} 0
+ {tw0} 0 {tw0+edge} {vdd} {tw0+ton} {vdd} {tw0+ton+edge} 0
+ {tr0} 0 {tr0+edge} {vdd} {tr0+tse+toff} {vdd} {tr0+tse+toff+edge} 0)
vwe we_in 0 pwl(0 0
+ {tw1} 0 {tw1+edge} {vdd} {tw1+ton} {vdd} {tw1+ton+edge} 0
+ {tw0} 0 {tw0+edge} {vdd} {tw0+ton} {vdd} {tw0+ton+edge} 0)
vse se_in 0 pwl(0 0
+ {tr1+tse} 0 {tr1+tse+edge} {vdd} {tr1+tse+0.8n} {vdd} {tr1+tse+0.8n+edge} 0
+ {tr0+tse} 0 {tr0+tse+edge} {vdd} {tr0+tse+0.8n} {vdd} {tr0+tse+0.8n+edge} 0)
vdl dl_in 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd} 5n {vdd} {5n+edge} 0)

xdpreb preb_in 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
xdwl wl_in 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2
xdwe we_in 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xdse se_in 0 0 vdd vdd se sky130_fd_sc_hd__buf_2
xddl dl_in 0 0 vdd vdd dl sky130_fd_sc_hd__buf_2

* column of 16 cells, row 15 farthest from the column circuits
xr0 bl blb 0 vdd 0 bitcell
xr1 bl blb 0 vdd 0 bitcell
xr2 bl blb 0 vdd 0 bitcell
xr3 bl blb 0 vdd 0 bitcell
xr4 bl blb 0 vdd 0 bitcell
xr5 bl blb 0 vdd 0 bitcell
xr6 bl blb 0 vdd 0 bitcell
xr7 bl blb 0 vdd 0 bitcell
xr8 bl blb 0 vdd 0 bitcell
xr9 bl blb 0 vdd 0 bitcell
xr10 bl blb 0 vdd 0 bitcell
xr11 bl blb 0 vdd 0 bitcell
xr12 bl blb 0 vdd 0 bitcell
xr13 bl blb 0 vdd 0 bitcell
xr14 bl blb 0 vdd 0 bitcell
xr15 bl blb wl15 vdd 0 bitcell

* bitline wire, 4.0 um a cell
cbl bl 0 9.6f
cblb blb 0 9.6f

* rest of row 15 on precharged bitlines, with its wire at 3.0 um a cell
xn1 vdd vdd wl15 vdd 0 bitcell
xn2 vdd vdd wl15 vdd 0 bitcell
xn3 vdd vdd wl15 vdd 0 bitcell
xn4 vdd vdd wl15 vdd 0 bitcell
xn5 vdd vdd wl15 vdd 0 bitcell
xn6 vdd vdd wl15 vdd 0 bitcell
xn7 vdd vdd wl15 vdd 0 bitcell
xn8 vdd vdd wl15 vdd 0 bitcell
xn9 vdd vdd wl15 vdd 0 bitcell
xn10 vdd vdd wl15 vdd 0 bitcell
xn11 vdd vdd wl15 vdd 0 bitcell
xn12 vdd vdd wl15 vdd 0 bitcell
xn13 vdd vdd wl15 vdd 0 bitcell
xn14 vdd vdd wl15 vdd 0 bitcell
xn15 vdd vdd wl15 vdd 0 bitcell
cwl wl15 0 7.2f

* column circuits and output load
xcol bl blb preb we dl vdd 0 column
xsa bl blb se sao saob vdd 0 sense_amp
xlsao sao 0 0 vdd vdd sao_load sky130_fd_sc_hd__inv_1
xlsaob saob 0 0 vdd vdd saob_load sky130_fd_sc_hd__inv_1

* read current probe, one cell holding 0 at read bias
vprobe vdd probe_bl 0
xprobe probe_bl vdd vdd vdd 0 bitcell

* every cell starts at 0, because the operating point leaves a symmetric cell metastable
.ic v(xprobe.q)=0
.ic v(xr0.q)=0 v(xr1.q)=0 v(xr2.q)=0 v(xr3.q)=0 v(xr4.q)=0 v(xr5.q)=0 v(xr6.q)=0 v(xr7.q)=0
.ic v(xr8.q)=0 v(xr9.q)=0 v(xr10.q)=0 v(xr11.q)=0 v(xr12.q)=0 v(xr13.q)=0 v(xr14.q)=0 v(xr15.q)=0
.ic v(xn1.q)=0 v(xn2.q)=0 v(xn3.q)=0 v(xn4.q)=0 v(xn5.q)=0 v(xn6.q)=0 v(xn7.q)=0 v(xn8.q)=0
.ic v(xn9.q)=0 v(xn10.q)=0 v(xn11.q)=0 v(xn12.q)=0 v(xn13.q)=0 v(xn14.q)=0 v(xn15.q)=0

* measurement nodes
bsplit split 0 v = v(bl) - v(blb)
bcell cell 0 v = v(xr15.q) - v(xr15.qb)

.tran 5p 10n

* write time, word line to the cell's flip
.meas tran write_one_ps trig v(wl15) val='vdd/2' rise=1 targ v(cell) val=0 rise=1
.meas tran write_zero_ps trig v(wl15) val='vdd/2' rise=3 targ v(cell) val=0 fall=1
.meas tran write_ps param='1e12*max(write_one_ps, write_zero_ps)'
.meas tran write_low_one find v(blb) at='tw1+ton'
.meas tran write_low_zero find v(bl) at='tw0+ton'
.meas tran write_low_mv param='1000*max(write_low_one, write_low_zero)'

* split at SE
.meas tran split_one find v(split) when v(se)='vdd/2' rise=1
.meas tran split_zero find v(split) when v(se)='vdd/2' rise=2
.meas tran split_mv param='1000*min(split_one, -split_zero)'

* sense time
.meas tran sa_one trig v(se) val='vdd/2' rise=1 targ v(sao) val='vdd/2' rise=1
.meas tran sa_zero trig v(se) val='vdd/2' rise=2 targ v(saob) val='vdd/2' rise=1
.meas tran sa_ps param='1e12*max(sa_one, sa_zero)'

* read results and idle outputs
.meas tran sao_one find v(sao) at='tr1+tse+0.6n'
.meas tran saob_one find v(saob) at='tr1+tse+0.6n'
.meas tran sao_zero find v(sao) at='tr0+tse+0.6n'
.meas tran saob_zero find v(saob) at='tr0+tse+0.6n'
.meas tran idle_sao max v(sao) from=0 to='tr1+tse'
.meas tran idle_saob max v(saob) from='tr1+tse+1.2n' to='tr0+tse'
.meas tran errors param='((sao_one < vdd/2) || (saob_one > vdd/2)) + ((saob_zero < vdd/2) || (sao_zero > vdd/2)) + (idle_sao > vdd/2) + (idle_saob > vdd/2)'

* cell read current
.meas tran read_ua avg i(vprobe) from=0.5n to=9.5n
.meas tran read_current_ua param='1e6*read_ua'
.end
