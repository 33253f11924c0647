* wl_driver
.subckt wl_driver WL LOWER UPPER WLOFF WLVDD VDD VSS
* NOR2 of the two predecode lines
xrna select LOWER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xrnb select UPPER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xrpa stack UPPER VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.97 ps=3.94
xrpb select LOWER stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.97

* driver
* The pull-up draws from its group's WLOFF header (WLVDD), so both are wide enough for the word line to
* reach 0.9 VDD within 1 ns of WLEN at ss. The pull-down drains the header node through the selected
* row's pfet when WLOFF rises, so a header node serves only four drivers.
xdna drive select VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdpa drive select VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdnb WL drive VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* word-line-off's pull-down at 3 um: 2 um left the far-end word line falling 102 ps after word-line-off
* at tt (replica bench, schematic), and 4 um gained 1 to 4 ps more than 3 um for 16 um more on WLOFF
xoff WL WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpb WL drive WLVDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
