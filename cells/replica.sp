* replica
.subckt replica RBL RWL PREB TMS0 TMS0B TMS1 TMS1B VDDA VDD VSS

* two replica cells, storage tied to hold 0
xpdl0 q0 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr0 VDDA q0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl0 RBL RWL q0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr0 VDDA RWL VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul0 q0 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur0 VDDA q0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl1 q1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr1 VDDA q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl1 RBL RWL q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr1 VDDA RWL VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul1 q1 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur1 VDDA q1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42

* dummy cells, word line tied low
xpdl2 q2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr2 VDDA q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl2 RBL VSS q2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr2 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul2 q2 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur2 VDDA q2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl3 q3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr3 VDDA q3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl3 RBL VSS q3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr3 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul3 q3 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur3 VDDA q3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42

xpdl4 q4 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr4 VDDA q4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl4 RBL VSS q4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr4 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul4 q4 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur4 VDDA q4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl5 q5 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr5 VDDA q5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl5 RBL VSS q5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr5 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul5 q5 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur5 VDDA q5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl6 q6 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr6 VDDA q6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl6 RBL VSS q6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr6 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul6 q6 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur6 VDDA q6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl7 q7 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr7 VDDA q7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl7 RBL VSS q7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr7 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul7 q7 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur7 VDDA q7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl8 q8 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr8 VDDA q8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl8 RBL VSS q8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr8 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul8 q8 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur8 VDDA q8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl9 q9 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr9 VDDA q9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl9 RBL VSS q9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr9 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul9 q9 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur9 VDDA q9 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl10 q10 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr10 VDDA q10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl10 RBL VSS q10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr10 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul10 q10 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur10 VDDA q10 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl11 q11 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr11 VDDA q11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl11 RBL VSS q11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr11 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul11 q11 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur11 VDDA q11 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl12 q12 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr12 VDDA q12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl12 RBL VSS q12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr12 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul12 q12 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur12 VDDA q12 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl13 q13 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr13 VDDA q13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl13 RBL VSS q13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr13 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul13 q13 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur13 VDDA q13 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl14 q14 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr14 VDDA q14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl14 RBL VSS q14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr14 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul14 q14 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur14 VDDA q14 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpdl15 q15 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpdr15 VDDA q15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xpgl15 RBL VSS q15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpgr15 VDDA VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.061 as=0.061 pd=0.71 ps=0.71
xpul15 q15 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpur15 VDDA q15 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.061 as=0.122 pd=0.71 ps=1.42

* precharge
xpre0 RBL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xpre1 RBL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* TMS0 switch, one load unit
* each switch is drawn as two fingers with RBL on the diffusion they share
* a wider switch cuts the unit's lag but adds its junctions to the TM=00 load
xsn0_0 RBL TMS0 load0 VSS sky130_fd_pr__nfet_01v8 w=3.91 l=0.15 ad=0.567 as=1.134 pd=0.58 ps=5.07
xsp0_0 RBL TMS0B load0 VDD sky130_fd_pr__pfet_01v8 w=3.91 l=0.15 ad=0.567 as=1.134 pd=0.58 ps=5.07
* nfet gates stay inverted from VDD down past the detector trip
xcap0_0 VSS load0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94
xcap0_1 VSS load0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94

* TMS1 switch, two load units
xsn1_0 RBL TMS1 load1 VSS sky130_fd_pr__nfet_01v8 w=3.91 l=0.15 ad=0.567 as=1.134 pd=0.58 ps=5.07
xsp1_0 RBL TMS1B load1 VDD sky130_fd_pr__pfet_01v8 w=3.91 l=0.15 ad=0.567 as=1.134 pd=0.58 ps=5.07
xsn1_1 RBL TMS1 load1 VSS sky130_fd_pr__nfet_01v8 w=3.91 l=0.15 ad=0.567 as=1.134 pd=0.58 ps=5.07
xsp1_1 RBL TMS1B load1 VDD sky130_fd_pr__pfet_01v8 w=3.91 l=0.15 ad=0.567 as=1.134 pd=0.58 ps=5.07
xcap1_0 VSS load1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94
xcap1_1 VSS load1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94
xcap1_2 VSS load1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94
xcap1_3 VSS load1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94
.ends
