* sense_amp
.subckt sense_amp BL BLB SE SAO SAOB VDD VSS
* isolation, open while SE is low
xisl sense SE BL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisr senseb SE BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch, 0.3 um2 for offset
xlnl sense senseb tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29
xlnr senseb sense tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29
xlpl sense senseb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpr senseb sense VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* footer
xfoot tail SE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs gated by SE
* The sense nodes fall with the bitlines during a write, so a plain inverter would set
* the output latch there. Both outputs are held low until SE rises.
xsip seb SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsin seb SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAO = nor(senseb, seb), SAOB = nor(sense, seb)
xotp sao_stack seb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
xoip SAO senseb sao_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
xoin SAO senseb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xogn SAO seb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xbtp saob_stack seb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
xbip SAOB sense saob_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
xbin SAOB sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xbgn SAOB seb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends
