* out_latch
.subckt out_latch SAO SAOB Q VDD VSS
* nor latch: SAO sets, SAOB resets, both low holds
xn1 qb SAO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xn2 qb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xp1 qb_stack hold VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xp2 qb SAO qb_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55
xn3 hold SAOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xn4 hold qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xp3 hold_stack SAOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xp4 hold qb hold_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55

* q driver
xn5 Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp5 Q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends
