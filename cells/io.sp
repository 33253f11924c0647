* io
.subckt io LEN CLK CKB A0 A1 A2 A3 WEN TM0 TM1 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 A0L A0B A1L A1B A2L A2B A3L A3B WENL TMS0 TMS0B TMS1 TMS1B DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDD VSS
xenable LEN lenb leni VDD VSS latch_enable

* address and WEN latches
xa0 A0 leni lenb CLK CKB A0L A0B VDD VSS in_latch
xa1 A1 leni lenb CLK CKB A1L A1B VDD VSS in_latch
xa2 A2 leni lenb CLK CKB A2L A2B VDD VSS in_latch
xa3 A3 leni lenb CLK CKB A3L A3B VDD VSS in_latch
xwen WEN leni lenb CLK CKB WENL wenlb VDD VSS in_latch
xtm TM0 TM1 leni lenb CLK CKB WENL wenlb TMS0 TMS0B TMS1 TMS1B VDD VSS tm_select

* data latches
xd0 D0 leni lenb CLK CKB WENL wenlb DL0 VDD VSS data_latch
xd1 D1 leni lenb CLK CKB WENL wenlb DL1 VDD VSS data_latch
xd2 D2 leni lenb CLK CKB WENL wenlb DL2 VDD VSS data_latch
xd3 D3 leni lenb CLK CKB WENL wenlb DL3 VDD VSS data_latch
xd4 D4 leni lenb CLK CKB WENL wenlb DL4 VDD VSS data_latch
xd5 D5 leni lenb CLK CKB WENL wenlb DL5 VDD VSS data_latch
xd6 D6 leni lenb CLK CKB WENL wenlb DL6 VDD VSS data_latch
xd7 D7 leni lenb CLK CKB WENL wenlb DL7 VDD VSS data_latch
xd8 D8 leni lenb CLK CKB WENL wenlb DL8 VDD VSS data_latch
xd9 D9 leni lenb CLK CKB WENL wenlb DL9 VDD VSS data_latch
xd10 D10 leni lenb CLK CKB WENL wenlb DL10 VDD VSS data_latch
xd11 D11 leni lenb CLK CKB WENL wenlb DL11 VDD VSS data_latch
xd12 D12 leni lenb CLK CKB WENL wenlb DL12 VDD VSS data_latch
xd13 D13 leni lenb CLK CKB WENL wenlb DL13 VDD VSS data_latch
xd14 D14 leni lenb CLK CKB WENL wenlb DL14 VDD VSS data_latch
xd15 D15 leni lenb CLK CKB WENL wenlb DL15 VDD VSS data_latch
.ends
