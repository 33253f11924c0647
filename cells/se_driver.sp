* se_driver
.subckt se_driver RBL WENL PREB SE WLOFF DET VDD VSS

* detector
xdn trip RBL detector_1 VSS sky130_fd_pr__nfet_01v8 w=2.82 l=0.15 ad=0.8178 as=0.8178 pd=6.22 ps=6.22
xdp trip RBL VDD VDD sky130_fd_pr__pfet_01v8 w=5.64 l=0.15 ad=1.6356 as=1.6356 pd=11.86 ps=11.86

* RBL stops near the trip once RWL closes, which leaves the detector conducting through both devices
* until precharge; the footer on detb cuts that path once DET is set. It is twice the detector nfet, so
* the trip moves little.
xdf detector_1 detb VSS VSS sky130_fd_pr__nfet_01v8 w=5.64 l=0.15 ad=1.6356 as=1.6356 pd=11.86 ps=11.86

* DET latch: set by the detector, cleared while precharge is on
* Widths of the set device, DET, word-line-off and the SE stages come from sizing/replica.py.
* the clear pfet charges detb with all its gates within the precharge window at ss, -20 C
* The set and keeper paths share a footer on PREB, so a trip still high when precharge starts cannot
* fight the clear.
xsn detb trip setn VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=1.74 pd=24.58 ps=12.29
xkn detb DET setn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xsf setn PREB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=1.74 as=3.48 pd=12.29 ps=24.58
xcp detb PREB VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp detb DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DET, to control and the replica row
xon DET detb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xop DET detb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reads only
xrn wenlb WENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp wenlb WENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* word-line-off, a nor of detb and wenlb straight from the latch node
* The pfet on wenlb settles at the clock and adds only its resistance, so it is twice the pfet on detb
* (so is SE's). On a write it is off, and its node shares charge into WLOFF when detb falls.
xwp0 wloff_1 wenlb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwp1 WLOFF detb wloff_1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwn0 WLOFF detb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwn1 WLOFF wenlb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SE, the same nor at a small size, then two stages for 16 sense amplifiers
xep0 se_1 wenlb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xep1 se_a detb se_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.97
xen0 se_a detb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen1 se_a wenlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn1_0 se_b se_a VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xbp1_0 se_b se_a VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xbn2_0 SE se_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xbn2_1 SE se_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xbp2_0 SE se_b VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xbp2_1 SE se_b VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends
