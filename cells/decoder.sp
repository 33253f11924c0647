* decoder
.subckt decoder A0 A0B A1 A1B A2 A2B A3 A3B WLEN WENL DET WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS
xtiming WLEN DET wlen_rows RWL VDD VSS row_timing

* word-line-off, the selected group of four rows only
xgroup0 DET WENL A3B A2B wlvdd0 pull0 VDD VSS group_off
xgroup1 DET WENL A3B A2 wlvdd1 pull1 VDD VSS group_off
xgroup2 DET WENL A3 A2B wlvdd2 pull2 VDD VSS group_off
xgroup3 DET WENL A3 A2 wlvdd3 pull3 VDD VSS group_off

* predecode, A1 A0 and A3 A2
xlower0 lower0 wlen_rows A1B A0B VDD VSS predecoder
xlower1 lower1 wlen_rows A1B A0 VDD VSS predecoder
xlower2 lower2 wlen_rows A1 A0B VDD VSS predecoder
xlower3 lower3 wlen_rows A1 A0 VDD VSS predecoder
xupper0 upper0 wlen_rows A3B A2B VDD VSS predecoder
xupper1 upper1 wlen_rows A3B A2 VDD VSS predecoder
xupper2 upper2 wlen_rows A3 A2B VDD VSS predecoder
xupper3 upper3 wlen_rows A3 A2 VDD VSS predecoder

* rows
xrow0 WL0 lower0 upper0 pull0 wlvdd0 VDD VSS wl_driver
xrow1 WL1 lower1 upper0 pull0 wlvdd0 VDD VSS wl_driver
xrow2 WL2 lower2 upper0 pull0 wlvdd0 VDD VSS wl_driver
xrow3 WL3 lower3 upper0 pull0 wlvdd0 VDD VSS wl_driver
xrow4 WL4 lower0 upper1 pull1 wlvdd1 VDD VSS wl_driver
xrow5 WL5 lower1 upper1 pull1 wlvdd1 VDD VSS wl_driver
xrow6 WL6 lower2 upper1 pull1 wlvdd1 VDD VSS wl_driver
xrow7 WL7 lower3 upper1 pull1 wlvdd1 VDD VSS wl_driver
xrow8 WL8 lower0 upper2 pull2 wlvdd2 VDD VSS wl_driver
xrow9 WL9 lower1 upper2 pull2 wlvdd2 VDD VSS wl_driver
xrow10 WL10 lower2 upper2 pull2 wlvdd2 VDD VSS wl_driver
xrow11 WL11 lower3 upper2 pull2 wlvdd2 VDD VSS wl_driver
xrow12 WL12 lower0 upper3 pull3 wlvdd3 VDD VSS wl_driver
xrow13 WL13 lower1 upper3 pull3 wlvdd3 VDD VSS wl_driver
xrow14 WL14 lower2 upper3 pull3 wlvdd3 VDD VSS wl_driver
xrow15 WL15 lower3 upper3 pull3 wlvdd3 VDD VSS wl_driver
.ends
