* bitcell
.subckt bitcell BL BLB WL VDDA VSS
* pull-down, cell ratio near 4 against the access device
xpdl q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpdr qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* access, long channel so that a read current of about half the minimum device's keeps the bitline
* swing of each TM step small
xpgl BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgr BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up, long channel so that the weaker access device still writes at fs, -20 C
xpul q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpur qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
