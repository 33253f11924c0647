* sense_amp
.subckt sense_amp BL BLB SE SAO SAOB VDD VSS
* input pair under the cross-coupled nfets, one diffusion: SAO, sense, tail, senseb, SAOB
* The cross-coupled nfets match the inputs because their mismatch reaches the input almost undivided.
xinput sense BL tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.145 as=0.145 pd=1.29 ps=1.29
xinputb senseb BLB tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.145 as=0.145 pd=1.29 ps=1.29
xcross SAO SAOB sense VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29
xcrossb SAOB SAO senseb VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29

* footer
* 0.64 um: at 0.42 um the drawn amplifier decided in 447 ps at ss, 85 C (sense_amp bench, extracted).
xfoot tail SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* cross-coupled pfets
xcrossp SAO SAOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xcrosspb SAOB SAO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* precharge while SE is low, one diffusion: sense, SAO, SAOB, senseb
* Without the inner pair the inputs start with no integration time and the last write's history.
xprecharge SAO SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xprechargeb SAOB SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xinner sense SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xinnerb senseb SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
.ends
