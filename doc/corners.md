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
table below from the figures that the runs print. The benches of signoff/blanktrack.toml run on the
schematic. The sense_amp and rbl_fall benches run on the extracted layouts of their own configurations
(signoff/sense_amp.toml and signoff/replica.toml), whose rows already sweep -20, 27 and 85 C at ss and 1.6 V in
CI, so only their ff column is new. The run that made the table took 337 s of wall time on a shared machine,
with two cores for each configuration.

| Block | Bench | Figure | Bar | ss, 85 C, 1.6 V | ff, 85 C, 1.6 V |
|---|---|---|---|---|---|
| bitcell | snm | read_snm_mv | at least 150 mV (read_snm) | 433.3 | 395.1 |
| column | datapath | errors | 0 | 0 | 0 |
| column | datapath | write_ps | none | 213.1 | 141.5 |
| column | datapath | split_mv | none | 333.3 | 675.8 |
| sense_amp | sense_amp | decide_ps | at most 400 ps (decide) | 343.3 | 224.9 |
| sense_amp | sense_amp | wrong | at most 0 outputs (decisions) | 0 | 0 |
| decoder | decoder | decoder_errors | 0 | 0 | 0 |
| control, io, decoder, out_latch | addressing | addressing_errors | 0 | 8 | 0 |
| control | addressing | clk_to_wlen_ps | none | 924.6 | 656.9 |
| control | addressing | cycle_ns | none | 4.349 | 3.002 |
| replica | rbl_fall | fall_ps_tm01 | at most 450 ps (fall_tm01) | 457.8 | 290.6 |
| replica | rbl_fall | step_min_ps | at least 50 ps (step_min) | 160.9 | 105.9 |
| replica, se_driver | replica | wrong | 0 | 0 | 0 |
| se_driver | replica | det_to_se_ps | none | 274.4 | 204.8 |
| replica, se_driver | tm | step_min_ps | at least 80 ps (tm_step) | 189.4 | 119.5 |

A bar of 0 is the bench's own error count. A figure without a bar is shown for comparison with the locked
corners. The out_latch is checked in the addressing bench, where each Q must follow the read that its sense
amplifier outputs present.

Every block works at both crossings except the decoder at ss. The decoder bench samples the addressed word
line 1 ns after the WLEN edge at its source and needs 90 % of VDD (1.44 V) there. At ss, 85 C and 1.6 V the
word line is at 1.33 V then, and it reaches 1.44 V about 80 ps later. The same bench misses at the locked ss
corner (1.6 V, -20 C), with 1.11 V at the sample, so the miss belongs to the slow process at 1.6 V rather than
to the crossing. At tt, ff, sf and fs the bench passes (decoder bench on the schematic, run by hand at each
locked corner). The decoder bench has no row, so no CI run holds it. The word line's pull-up is the 4 um
driver pfet in series with its group's 3 um word-line-off header. Copies of the decoder run by hand in the same bench at ss and -20 C (schematic, not committed) give
1.42 V at the sample with 6 um headers, 1.50 V with 9 um headers, and 1.51 V with 6 um headers and 8 um driver
pfets. Wider headers load WLOFF, so the word-line-off delay must be taken again in the replica and addressing
benches after such a change. The case stays in signoff/pending until the pull-up is resized. The addressing
bench, in which the same decoder drives the same 35 fF word lines from control's own WLEN, passes at both
crossings.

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
