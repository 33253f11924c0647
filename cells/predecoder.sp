* predecoder
.subckt predecoder Y EN A B VDD VSS
* NAND3, active low; EN arrives last, so it sits at the top of the stack
xna Y EN stack_1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55
xnb stack_1 A stack_2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.183 pd=1.55 ps=1.55
xnc stack_2 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpa Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
