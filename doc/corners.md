# Process corners of the bitcell devices

The kit's skewed sections are named for the nfet first, so sf holds a fast nfet and a slow pfet. The table
confirms it on the bitcell's own devices. Each threshold is the BSIM4 `vth` of the device at read bias (word line
and both bitlines at the supply, the cell holding 1), printed as a magnitude in mV by `make corners`, which runs
benches/vth.sp on the schematic at every corner.

| Corner | Supply (V) | Access, 27 C | Pull-down, 27 C | Pull-up, 27 C | Access, corner temp | Pull-down, corner temp | Pull-up, corner temp |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 718 | 758 | 716 | 718 (27 C) | 758 | 716 |
| ss | 1.60 | 757 | 784 | 782 | 794 (-20 C) | 820 | 877 |
| ff | 1.95 | 678 | 733 | 640 | 713 (-20 C) | 768 | 738 |
| sf | 1.60 | 626 | 701 | 885 | 581 (85 C) | 656 | 766 |
| fs | 1.60 | 803 | 815 | 547 | 839 (-20 C) | 851 | 643 |

At 27 C the sf access device sits 92 mV below typical and the pull-up 169 mV above it, so sf at 85 C is the
read-stability corner. At fs the access device is 85 mV slower and the pull-up 169 mV faster, so fs at -20 C is
the hardest write.
