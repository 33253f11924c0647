* row_timing
.subckt row_timing WLEN DET ROWEN RWL VDD VSS
* The rows see WLEN eight stages after the replica row does, so the replica word line leads the far-end
* word lines by the detector's and the close path's delay and the word line is open for a short pulse.
xlead1n wlen_lead1 WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlead1p wlen_lead1 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlead2n wlen_lead2 wlen_lead1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlead2p wlen_lead2 wlen_lead1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlead3n wlen_lead3 wlen_lead2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlead3p wlen_lead3 wlen_lead2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlead4n wlen_lead4 wlen_lead3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlead4p wlen_lead4 wlen_lead3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlead5n wlen_lead5 wlen_lead4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlead5p wlen_lead5 wlen_lead4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlead6n wlen_lead6 wlen_lead5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlead6p wlen_lead6 wlen_lead5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xlead7n wlen_lead7 wlen_lead6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlead7p wlen_lead7 wlen_lead6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlead8n ROWEN wlen_lead7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlead8p ROWEN wlen_lead7 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* replica row
* address inputs tied active, so only WLEN switches the copy
xqna replica WLEN replica_1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55
xqnb replica_1 VDD replica_2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.183 pd=1.55 ps=1.55
xqnc replica_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xqpa replica WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqpb replica VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqpc replica VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* the row NOR at twice the width drives RWL directly; DET on its other input closes RWL
xwn1 RWL replica VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xwn2 RWL DET VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwp1 rstack DET VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.487 as=0.974 pd=3.65 ps=7.3
xwp2 RWL replica rstack VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.487 pd=7.3 ps=3.65
.ends
