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

## Crossings

The locked corners take the slow and fast processes cold and each skewed process at the temperature that
hurts it. The operating range also allows the slow and fast processes hot at the lowest supply, which no
locked corner covers, so each block's shortest bench is run there once, outside CI, by `make crossings`. The
target runs `signoff sim` with `--corner ss,ff --at vdd=1.6 --at temp=85`, and benches/crossings.py writes the
table below from the figures that the runs print. The benches of signoff/blanktrack.toml run with the sense
amplifier, replica and SE driver extracted and the other blocks on the schematic. The sense_amp and rbl_fall
benches run on the extracted layouts of their own configurations (signoff/sense_amp.toml and
signoff/replica.toml), whose rows already sweep -20, 27 and 85 C at ss and 1.6 V in CI, so only their ff
column is new. The table comes from the `make crossings` run on commit "Merge branch 'closing'", on a machine
shared with other runs.

| Block | Bench | Figure | Bar | ss, 85 C, 1.6 V | ff, 85 C, 1.6 V |
|---|---|---|---|---|---|
| bitcell | snm | read_snm_mv | at least 150 mV (read_snm) | 433.3 | 395.1 |
| column | datapath | errors | 0 | 0 | 0 |
| column | datapath | write_ps | none | 213.1 | 141.5 |
| column | datapath | split_mv | none | 333.3 | 675.8 |
| sense_amp | sense_amp | decide_ps | at most 400 ps (decide) | 343.3 | 224.9 |
| sense_amp | sense_amp | wrong | at most 0 outputs (decisions) | 0 | 0 |
| decoder | decoder | decoder_errors | 0 | 0 | 0 |
| control, io, decoder, out_latch | addressing | addressing_errors | 0 | 0 | 0 |
| control | addressing | clk_to_wlen_ps | none | 925.5 | 656.9 |
| control | addressing | cycle_ns | none | 4.417 | 3.05 |
| replica | rbl_fall | fall_ps_tm01 | at most 450 ps (fall_tm01) | 438.1 | 279.4 |
| replica | rbl_fall | step_min_ps | at least 50 ps (step_min) | 161.7 | 107.6 |
| replica, se_driver | replica | wrong | 0 | 0 | 0 |
| se_driver | replica | det_to_se_ps | none | 243.8 | 183.5 |
| replica, se_driver | tm | step_min_ps | at least 80 ps (tm_step) | 192.3 | 122.2 |

A bar of 0 is the bench's own error count. A figure without a bar is shown for comparison with the locked
corners. The out_latch is checked in the addressing bench, where each Q must follow the read that its sense
amplifier outputs present.

Every block works at both crossings. The decoder bench, which samples the addressed word line 1 ns after the
WLEN edge at its source and needs 90 % of VDD there, missed at ss with the first word-line-off headers (1.33 V
at 85 C and 1.11 V at -20 C, against 1.44 V) because each driver's 4 um pull-up ran through a 3 um header.
With 6 um headers and 8 um driver pfets it passes at both crossings and at the locked ss corner (decoder bench
on the schematic). The replica block's own guard fall_tm01 holds at ss, 85 C (438.1 ps against 450 ps) with
the switches that the refitted sizing function gave.

The other crossings coincide with locked corners, whose rows run in CI. Slow and cold at 1.6 V is the ss
corner itself. Writes at fs, -20 C and 1.6 V with mismatch are the fs corner: the function row writes and
reads the whole macro there, and the split row runs 40 mismatch samples of the critical column, where the
write of a 1 flips the cell and the reads that follow measure the split, so a failed write turns the split
negative and misses the row. Reads at sf, 85 C and 1.6 V are the sf corner, held by the function, access,
split, read_snm and tm_step rows. The fast process cold at 1.95 V is the ff corner, held by the same rows
(read_snm at 1.6 V).

The design has no kit resistor or capacitor. Its cells hold only sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8 devices, whose gates and junctions give every capacitance on chip, and the wire loads
are ideal capacitors in the benches and in the array netlist. Passives against transistors therefore do not
apply, and the res and cap settings of the ss and ff corners change nothing in the macro.
