blanktrack macro bench with an ammeter in each block's supply
.include build/netlists/blanktrack_energy.sp
.include cells/io.sp
.include cells/decoder.sp
.include cells/array.sp
.include benches/macro_stimulus.inc

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vio vio 0 {vdd}

* pin drivers
* the clock comes from a clock-tree buffer, which holds its edge at the pin near the data pins' own
xdrive_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__clkbuf_8
xdrive_cen cen_src 0 0 vio vio cen sky130_fd_sc_hd__buf_2
xdrive_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
xdrive_tm0 tm0_src 0 0 vio vio tm0 sky130_fd_sc_hd__buf_2
xdrive_tm1 tm1_src 0 0 vio vio tm1 sky130_fd_sc_hd__buf_2
xdrive_a0 a0_src 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 a1_src 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 a2_src 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 a3_src 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_d0 deven_src 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
xdrive_d1 dodd_src 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
xdrive_d2 deven_src 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
xdrive_d3 dodd_src 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
xdrive_d4 deven_src 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
xdrive_d5 dodd_src 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
xdrive_d6 deven_src 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
xdrive_d7 dodd_src 0 0 vio vio d7 sky130_fd_sc_hd__buf_2
xdrive_d8 deven_src 0 0 vio vio d8 sky130_fd_sc_hd__buf_2
xdrive_d9 dodd_src 0 0 vio vio d9 sky130_fd_sc_hd__buf_2
xdrive_d10 deven_src 0 0 vio vio d10 sky130_fd_sc_hd__buf_2
xdrive_d11 dodd_src 0 0 vio vio d11 sky130_fd_sc_hd__buf_2
xdrive_d12 deven_src 0 0 vio vio d12 sky130_fd_sc_hd__buf_2
xdrive_d13 dodd_src 0 0 vio vio d13 sky130_fd_sc_hd__buf_2
xdrive_d14 deven_src 0 0 vio vio d14 sky130_fd_sc_hd__buf_2
xdrive_d15 dodd_src 0 0 vio vio d15 sky130_fd_sc_hd__buf_2

* macro
xbt clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tm0 tm1 vdd vdda 0 blanktrack_energy

* q loads
xload_q0 q0 0 0 vio vio qn0 sky130_fd_sc_hd__inv_1
cload_q0 q0 0 5f
xload_q1 q1 0 0 vio vio qn1 sky130_fd_sc_hd__inv_1
cload_q1 q1 0 5f
xload_q2 q2 0 0 vio vio qn2 sky130_fd_sc_hd__inv_1
cload_q2 q2 0 5f
xload_q3 q3 0 0 vio vio qn3 sky130_fd_sc_hd__inv_1
cload_q3 q3 0 5f
xload_q4 q4 0 0 vio vio qn4 sky130_fd_sc_hd__inv_1
cload_q4 q4 0 5f
xload_q5 q5 0 0 vio vio qn5 sky130_fd_sc_hd__inv_1
cload_q5 q5 0 5f
xload_q6 q6 0 0 vio vio qn6 sky130_fd_sc_hd__inv_1
cload_q6 q6 0 5f
xload_q7 q7 0 0 vio vio qn7 sky130_fd_sc_hd__inv_1
cload_q7 q7 0 5f
xload_q8 q8 0 0 vio vio qn8 sky130_fd_sc_hd__inv_1
cload_q8 q8 0 5f
xload_q9 q9 0 0 vio vio qn9 sky130_fd_sc_hd__inv_1
cload_q9 q9 0 5f
xload_q10 q10 0 0 vio vio qn10 sky130_fd_sc_hd__inv_1
cload_q10 q10 0 5f
xload_q11 q11 0 0 vio vio qn11 sky130_fd_sc_hd__inv_1
cload_q11 q11 0 5f
xload_q12 q12 0 0 vio vio qn12 sky130_fd_sc_hd__inv_1
cload_q12 q12 0 5f
xload_q13 q13 0 0 vio vio qn13 sky130_fd_sc_hd__inv_1
cload_q13 q13 0 5f
xload_q14 q14 0 0 vio vio qn14 sky130_fd_sc_hd__inv_1
cload_q14 q14 0 5f
xload_q15 q15 0 0 vio vio qn15 sky130_fd_sc_hd__inv_1
cload_q15 q15 0 5f

* decoder alone, one address a cycle
xdrive_sa0 sa0_src 0 0 vio vio sa0 sky130_fd_sc_hd__buf_2
xdrive_sa0b sa0_src 0 0 vio vio sa0b sky130_fd_sc_hd__inv_2
xdrive_sa1 sa1_src 0 0 vio vio sa1 sky130_fd_sc_hd__buf_2
xdrive_sa1b sa1_src 0 0 vio vio sa1b sky130_fd_sc_hd__inv_2
xdrive_sa2 sa2_src 0 0 vio vio sa2 sky130_fd_sc_hd__buf_2
xdrive_sa2b sa2_src 0 0 vio vio sa2b sky130_fd_sc_hd__inv_2
xdrive_sa3 sa3_src 0 0 vio vio sa3 sky130_fd_sc_hd__buf_2
xdrive_sa3b sa3_src 0 0 vio vio sa3b sky130_fd_sc_hd__inv_2
xdrive_swlen swlen_src 0 0 vio vio swlen sky130_fd_sc_hd__buf_2
xsweep sa0 sa0b sa1 sa1b sa2 sa2b sa3 sa3b swlen 0 0 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 srwl vio 0 decoder
cload_sw0 sw0 0 35f
cload_sw1 sw1 0 35f
cload_sw2 sw2 0 35f
cload_sw3 sw3 0 35f
cload_sw4 sw4 0 35f
cload_sw5 sw5 0 35f
cload_sw6 sw6 0 35f
cload_sw7 sw7 0 35f
cload_sw8 sw8 0 35f
cload_sw9 sw9 0 35f
cload_sw10 sw10 0 35f
cload_sw11 sw11 0 35f
cload_sw12 sw12 0 35f
cload_sw13 sw13 0 35f
cload_sw14 sw14 0 35f
cload_sw15 sw15 0 35f
cload_srwl srwl 0 15f

* Sparse 1.3, not KLU: with a 0 V source in every block supply, KLU took over 30 minutes
* where the macro bench takes about three.

.control
set wr_singlescale
set wr_vecnames
save vdd i(vvdd) i(vvdda) i(v.xbt.vi_vdd_control) i(v.xbt.vi_vdd_io) i(v.xbt.vi_vdd_decoder) i(v.xbt.vi_vdda_array) i(v.xbt.vi_vdd_columns) i(v.xbt.vi_vdd_sense_amps) i(v.xbt.vi_vdd_out_latches) i(v.xbt.vi_vdd_replica) i(v.xbt.vi_vdda_replica) i(v.xbt.vi_vdd_se_driver)
* The devices that draw from the supplies are found in the netlist that is simulated, where an extracted
* block's devices have the extractor's names, so a script written from it saves them and runs the analysis.
shell python3 $ROOT/benches/energy_post.py --scripts
source energy_run.ngs
let ivdd = i(vvdd)
let ivdda = i(vvdda)
let i_vdd_control = i(v.xbt.vi_vdd_control)
let i_vdd_io = i(v.xbt.vi_vdd_io)
let i_vdd_decoder = i(v.xbt.vi_vdd_decoder)
let i_vdda_array = i(v.xbt.vi_vdda_array)
let i_vdd_columns = i(v.xbt.vi_vdd_columns)
let i_vdd_sense_amps = i(v.xbt.vi_vdd_sense_amps)
let i_vdd_out_latches = i(v.xbt.vi_vdd_out_latches)
let i_vdd_replica = i(v.xbt.vi_vdd_replica)
let i_vdda_replica = i(v.xbt.vi_vdda_replica)
let i_vdd_se_driver = i(v.xbt.vi_vdd_se_driver)
wrdata energy.dat vdd ivdd ivdda i_vdd_control i_vdd_io i_vdd_decoder i_vdda_array i_vdd_columns i_vdd_sense_amps i_vdd_out_latches i_vdd_replica i_vdda_replica i_vdd_se_driver
.endc
.end
