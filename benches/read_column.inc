* critical column, loads and wires of the critical read path (benches/read_path.inc)

* critical column
xr15c15 bl15 blb15 wl15 vdda 0 bitcell
xr0c15 bl15 blb15 0 vdda 0 bitcell
xr1c15 bl15 blb15 0 vdda 0 bitcell
xr2c15 bl15 blb15 0 vdda 0 bitcell
xr3c15 bl15 blb15 0 vdda 0 bitcell
xr4c15 bl15 blb15 0 vdda 0 bitcell
xr5c15 bl15 blb15 0 vdda 0 bitcell
xr6c15 bl15 blb15 0 vdda 0 bitcell
xr7c15 bl15 blb15 0 vdda 0 bitcell
xr8c15 bl15 blb15 0 vdda 0 bitcell
xr9c15 bl15 blb15 0 vdda 0 bitcell
xr10c15 bl15 blb15 0 vdda 0 bitcell
xr11c15 bl15 blb15 0 vdda 0 bitcell
xr12c15 bl15 blb15 0 vdda 0 bitcell
xr13c15 bl15 blb15 0 vdda 0 bitcell
xr14c15 bl15 blb15 0 vdda 0 bitcell
xcolumn15 bl15 blb15 preb we dl15 vdd 0 column
xsense15 bl15 blb15 se sao15 saob15 vdd 0 sense_amp
xout15 sao15 saob15 q15 vdd 0 out_latch
xload_q15 q15 0 0 vdd vdd qn15 sky130_fd_sc_hd__inv_1
cload_q15 q15 0 5f

* fifteen idle columns on PREB and WE
xload_preb vdd preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=45
xload_we 0 we 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=30

* fifteen idle sense amplifiers on SE: a footer and four precharge pfets each, and each drawn
* amplifier's SE wiring from its C-only extraction (3.71 fF)
xload_se_foot 0 se 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=15
xload_se_pre vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=60
cload_se_sa se 0 55.7f

* wires, with the critical row's wire across its other fifteen cells
cw_wl15 wl15 0 6.75f
cw_bl15 bl15 0 9.6f
cw_blb15 blb15 0 9.6f
cw_sao15 sao15 0 1.5f
cw_saob15 saob15 0 1.5f
cw_dl15 dl15 0 1.5f
cw_se se 0 10.2f
cw_preb preb 0 10.2f
cw_we we 0 10.2f
cw_wlen wlen 0 6f
cw_rbl rbl 0 1.5f
cw_rwl rwl 0 3f
cw_det det 0 9f
cw_ckb ckb 0 15f
cw_clk clk 0 15f
cw_len len 0 15f
cw_wenl wenl 0 4.5f
cw_tms0 tms0 0 4.5f
cw_tms0b tms0b 0 4.5f
cw_tms1 tms1 0 4.5f
cw_tms1b tms1b 0 4.5f
