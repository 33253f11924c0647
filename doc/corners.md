# Process corners of the bitcell devices

The kit's skewed sections are named for the nfet first, so sf holds a fast nfet and a slow pfet. The table
confirms it on the bitcell's own devices. Each threshold is the BSIM4 `vth` of the device at read bias (word line
and both bitlines at the supply, the cell holding 1), printed as a magnitude in mV by `make corners`, which runs
benches/vth.sp on the schematic at every corner, once at 27 C and once at the corner's own temperature.

| Corner | Supply (V) | Access, 27 C | Pull-down, 27 C | Pull-up, 27 C | Access, corner temp | Pull-down, corner temp | Pull-up, corner temp |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 718 | 758 | 811 | 718 (27 C) | 758 | 811 |
| ss | 1.60 | 757 | 784 | 834 | 794 (-20 C) | 820 | 927 |
| ff | 1.95 | 678 | 733 | 788 | 713 (-20 C) | 768 | 887 |
| sf | 1.60 | 626 | 701 | 927 | 581 (85 C) | 656 | 808 |
| fs | 1.60 | 803 | 815 | 696 | 839 (-20 C) | 851 | 792 |

At 27 C the sf access device sits 92 mV below typical and the pull-up 116 mV above it, so sf at 85 C is the
read-stability corner. At fs the access device is 85 mV above typical and the pull-up 115 mV below it, so fs at
-20 C is the hardest write.
