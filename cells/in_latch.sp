* in_latch
.subckt in_latch D LENI LENB CLK CKB Q QB VDD VSS
* a LEN gate that holds the latch shut until the cycle ends, then a CLK gate beside the store node that
* shuts it on the clock edge itself, and a keeper clocked by CLK
* The keeper is off while CLK is low, so the store is dynamic from the fall of CLK to the end of a cycle
* longer than the high phase; that lasts a few ns at most. A static keeper fought the pins' drivers.
* The pass pfets are twice the nfets, because the nfets are nearly off near a high level.
xln mid LENI D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp mid LENB D VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn store CKB mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp store CLK mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* outputs
xfn QB store VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfp QB store VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* keeper
xkn store QB keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xknl keep_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xkp store QB keep_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xkpl keep_p CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
.ends
