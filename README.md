# blanktrack

blanktrack is a self-timed 16-word by 16-bit single-port SRAM macro for SKY130, built from the kit's 1.8 V
devices (sky130_fd_pr__nfet_01v8 and pfet_01v8) under logic design rules. It buffers sensor samples in a
battery-powered wearable, so it works from 1.6 to 1.95 V and from -20 to 85 C. A rising clock edge starts a
self-timed cycle. Sense enable comes from a replica bitline whose cells track the array's cells over process,
supply and temperature, and the test-mode pins TM[1:0] add or remove replica load so that a production tester
can step sense enable and measure each die's timing margin.

```
 A[3:0] -> io latches -> decoder (NAND3 predecode, NOR2, WL driver) -> WL[15:0] -> 16 x 16 6T array <-> BL/BLB[15:0]
                            |                                                                       |
 CLK, CEN, WEN -> control --+-- WLEN, PREB, WE                      column (precharge, write driver) x16 <- D[15:0]
                   ^        |                                                                       |
                   |        +-> replica row (leads the WL drivers) -> replica column (4 cells, TM loads) -> RBL
                   |                                                            |                   |
                   +--- DET latch: cycle end, WLOFF, RWL off <--- se_driver (detector) -> SE -> sense_amp x16 -> out_latch -> Q[15:0]
 TM[1:0] -> io latches -> load select (reads only) -> replica column
```

## Results

The sense amplifier, replica column and SE driver run from their extracted layouts in every row, and the other
blocks from their schematics with estimated wire loads. Rows that are not met stand in signoff/pending with
their reason. The figures come from the `signoff run` that `.ci/run` made on a clean clone of commit da5261d
with an empty HOME; its 194 tests passed, and its verdict for blanktrack was SIGNOFF OPEN (read_energy), with
its three planted faults caught. The replica and se_driver configurations ended SIGNOFF OPEN on their own
timing guards (signoff/pending), and sense_amp SIGNOFF PASS with its layout fault caught. The run took 3006 s
of wall time and 147.5 CPU minutes on 8 cores, with no other simulation beside it. Its circuits are those of
commit b46385a.

| Row | Limit | Value | Corner | Bench |
|---|---|---|---|---|
| read and write bit errors, whole macro | 0 | 0 at every corner | tt, ss, ff, sf, fs | macro |
| read access, CLK pin to last Q pin, TM = 01 | 3.0 ns at tt | 2.04 ns | tt | macro |
| read access at every corner | 6.0 ns | 3.16 ns worst (tt 2.04, ff 1.49, sf 2.57, fs 2.57) | ss | macro |
| bitline split at SE, least of 40 mismatch samples | 120 mV | 451 mV worst (tt 658, ss 613, sf 671, fs 506) | ff | mismatch |
| read and write failures, 40 mismatch samples at 1.6 V | 0 | 0 | ss | mismatch |
| read SNM at 1.6 V | 150 mV | 443 mV worst (tt 491, ss 499, ff 481, fs 520) | sf | snm |
| least TM step of SE | 80 ps | 91.2 ps worst (tt 132, ss 178, sf 174, fs 135) | ff | tm |
| energy per 16-bit read | 3.5 pJ | 4.46 pJ, not met | tt | macro |
| model access against transistors, TM = 01 | 15 % | 1.51 % worst (tt 1.10, ss 1.37, sf 1.08, fs 1.21) | ff | model |
| model access on the shipped model/params_CORNER.txt, TM = 01 | 15 % | 1.51 % worst (tt 1.10, ss 1.37, sf 1.08, fs 1.21) | ff | model |
| sequencer's self-checking bench, on the model | 0 failed checks | 0 | tt | bist |
| sequencer's reset test in Icarus | 0 unknown outputs | 0 | tt | bist |
| sequencer's routing and DRC | 0 violations | 0 | | flow |
| sequencer's worst slack, slow corner | 0 ns | 0.19 ns | slow | flow |
| sequencer's worst slack, fast corner | 0 ns | 0.20 ns | fast | flow |
| reads at 1.45 V (stretch) | 0 errors | 8 (writes' word lines over precharge) | tt | macro at 1.45 V |
| standby array leakage at 85 C (stretch) | reported | 22.3 nA | ff | leakage |
| sense-amplifier offset sigma, untrimmed (stretch) | reported | 26.1 mV at tt (ss 23.2, ff 23.8, sf 25.8, fs 24.6) | tt | mismatch |

The mismatch bench also reads at TM = 00, the stress setting, and prints its figures beside the row's, with
the word line's fall against SE at TM = 01 (negative where the word line falls first). Each range is the least
and greatest of the 40 samples.

| Corner | split_tm00_mv, least | TM = 00 word-line peak (V) | SE width at TM = 00 (ps) | output latch set at TM = 00 (ps) | word line's fall less SE at TM = 01 (ps) |
|---|---|---|---|---|---|
| tt | 66 | 1.05 to 1.36 | 1349 to 1434 | 458 to 584 | -159 to -122 |
| ss | 43 | 0.98 to 1.26 | 1972 to 2162 | 742 to 1179 | -272 to -207 |
| ff | 4 | 0.76 to 1.13 | 978 to 1054 | 338 to 6430 | -143 to -120 |
| sf | 101 | 1.07 to 1.27 | 1595 to 1725 | 560 to 669 | -189 to -146 |
| fs | 43 | 1.04 to 1.36 | 1637 to 1802 | 624 to 793 | -188 to -133 |

At ff 8 samples of 40 read the wrong value at TM = 00 (the least word-line peak there is 0.76 V before the close),
which is what the stress setting is for; no sample failed a read at TM = 00 at the other corners. The model rows' access times were
1.998 ns on the model against 1.976 ns on the read path's transistors at tt (3.117 and 3.075 at ss, 1.449 and
1.427 at ff, 2.521 and 2.494 at sf, 2.517 and 2.487 at fs). The flow's figures are those of its own run in CI, on the routed
layout with the flow's extracted parasitics, and the sequencer's bench runs on the real-number model
(doc/datasheet_logic.md).

The least split at TM = 00 at tt reads 66 mV, inside the 60 to 120 mV window that TM = 00 is meant to stress,
but only at the mismatch bench's 50 ps step: a copy with a 10 ps step limit splits 187 mV at TM = 00 at tt
without mismatch against the bench's 98.9 mV (signoff/pending, tm00_stress_split). The
lowest bitline of any read in the macro bench is 0.997 V at tt, a swing of 0.80 V against the plan's 0.6 V
(signoff/pending, bitline_swing). The read energy splits into VDD and VDDA shares, and the VDDA share is under
0.001 pJ, since no cell flips on a read.

The energy bench splits the read energy at tt by block group and by net (`make energy` on commit eb15bd3,
whose circuits are those of b46385a; it runs `signoff sim signoff/blanktrack.toml energy --corner tt` with the
sense amplifier, replica and SE driver extracted and the other blocks from their schematics; pJ per toggling
read):

| Block group | pJ |
|---|---|
| control | 0.903 |
| io | 0.287 |
| decoder | 0.733 |
| array (VDDA) | 0.000 |
| 16 columns | 0.393 |
| 16 sense amplifiers | 0.879 |
| 16 output latches | 0.381 |
| replica (VDD and VDDA) | 0.157 |
| se_driver | 0.722 |
| total | 4.456 |

The same run puts each switching net (1 fC or more a read) into a line of the read energy budget (blanktrack
architecture, Budgets, "Read energy"). The nets add up to within 0.11 % of the ammeters.

| Budget line | measured (pJ) | budget (pJ) |
|---|---|---|
| 16 bitlines | 0.381 | 0.35 |
| sense amplifiers, outputs included | 0.880 | 0.45 |
| SE net | 0.411 | 0.30 |
| output latches and Q | 0.382 | 0.40 |
| word-line-off: the groups' gates, headers and pull-down nets | 0.152 | 0.10 |
| word lines and replica word line | 0.258 | 0.25 |
| decoder and predecode lines, the rows' lead | 0.314 | 0.25 |
| replica bitline and load units | 0.157 | 0.20 |
| detector output, latch node, setn and DET | 0.312 | 0.25 |
| control (PREB, LEN, CKB, WLEN, WE, delay line, cycle latch) | 0.901 | 0.50 |
| input latches | 0.265 | 0.20 |
| crowbar and contention | in the lines above | 0.05 |
| nets under 1 fC each | 0.039 | |
| total of the nets | 4.452 | 3.30 |

The largest nets are SE (228.6 fC a read), PREB (103.9 fC), RBL (87.2 fC), CKB (72.6 fC), DET (69.9 fC) and
the DET latch node detb (58.9 fC). The word lines draw about 112 fC a read, the selected one alone. Before the
redesign the same bench read 6.42 pJ (doc/failures.md, "Read energy over the limit", with each attempt's
table). Every net's charge and energy is listed in the run's post.log.

Sense enable from the CLK pin for each TM setting, tm bench of the same CI run (ps):

| Corner | TM = 00 | TM = 01 | TM = 10 | TM = 11 |
|---|---|---|---|---|
| tt | 1423 | 1571 | 1703 | 1852 |
| ss | 2198 | 2405 | 2583 | 2788 |
| ff | 1052 | 1155 | 1246 | 1349 |
| sf | 1795 | 1991 | 2165 | 2362 |
| fs | 1766 | 1922 | 2057 | 2209 |

## Setting up and running

The project needs the machine's EDA tools on the PATH: ngspice 45, Magic and netgen for the drawn blocks,
Icarus Verilog 13 for the sequencer and the model, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD,
Yosys and KLayout for the sequencer's flow, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges every figure against the locked limits. Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list. Python 3 with pytest runs the tests.

```
make macro       # the whole macro at the typical corner (signoff sim, about 4 minutes)
make bist        # the sequencer's reset test and self-checking bench around the model (a few seconds)
make flow        # the sequencer through OpenROAD on sky130hd in build/flow, and doc/march_c_layout.png (6 CPU minutes)
make check       # tests, then signoff run on every configuration in signoff/
make energy      # read energy of each block group and switching net at the typical corner (about 5 CPU minutes)
make setup-hold  # setup and hold of each input at every corner (86 CPU minutes, two runs at a time)
make layout      # the drawn blocks' GDS under build/layout, and make layout-plot their pictures in doc/
make sizing-point # the read path's operating point, sizing/oppoint.txt, for sizing/replica.py
make crossings   # each block's shortest bench at ss and ff, 85 C, 1.6 V (about 6 minutes on two cores)
make margin      # the macro at each TM setting and corner, the margin table and doc/margin.png (20 runs, four at a time)
make chain       # the replica against a fixed inverter chain, 40 mismatch samples at every corner, doc/replica_chain.png (216 CPU minutes, two runs at a time)
make mismatch-tt # the 40 mismatch samples at tt that make plots reads (about 20 CPU minutes)
make plots       # read butterfly curves at 1.6 V and the split histogram at tt, doc/butterfly.png and doc/split_histogram.png
make model-params # the model's parameter table model/params_CORNER.txt at each corner (about 3.5 CPU minutes)
```

`make corners` prints the thresholds of the bitcell's devices at each corner (doc/corners.md).

The datasheet's plots are drawn with KLayout's Python module (plots/chart.py), which also renders the layout
plots, since the machine has no plotting package. `make margin`, `make chain` and `make plots` write their
tables under build/ and their plots under doc/, and doc/datasheet.md records the figures.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | rising edge starts a cycle |
| CEN | input | low enables the cycle, sampled at the CLK edge |
| WEN | input | low writes D, high reads into Q |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| TM[1:0] | input | sense-enable step on reads: 00 earliest, 01 default, 10 and 11 later |
| VDD | supply | periphery |
| VDDA | supply | array, replica and dummy cells |
| VSS | ground | every nfet body |

Every input latch shuts on CLK through its clock gate and stays shut until the cycle ends, so the inputs may
change 0.1 ns after the edge, as from flip-flops on the same edge, when CLK is driven by
sky130_fd_sc_hd__clkbuf_8 (datasheet, "Setup and hold"). CEN is sampled by the cycle latch itself.
The clock period must exceed the cycle time below.

The setup_hold bench measured the input timing below (`make setup-hold`, on the tree of the replica layout's
merge, with the sense amplifier, replica and SE driver extracted; later changes did not touch the input
latches or their clocks). Times are in ns from the clock edge, taken between the source edges of the pin
drivers (sky130_fd_sc_hd__clkbuf_8 on CLK and sky130_fd_sc_hd__buf_2 on the other inputs, from the kit's SPICE
netlists), and resolved to 15.6 ps. Setup counts before the edge and hold after it, so a negative figure means
that the input may still change after, or stop changing before, the edge. Hold stays under 0.1 ns at every
corner.

| Input | tt setup | tt hold | ss setup | ss hold | ff setup | ff hold | sf setup | sf hold | fs setup | fs hold |
|---|---|---|---|---|---|---|---|---|---|---|
| A[3:0] | 0.109 | 0.016 | 0.188 | 0.000 | 0.078 | 0.016 | 0.141 | 0.016 | 0.125 | 0.000 |
| D[15:0] | 0.125 | -0.031 | 0.266 | -0.062 | 0.078 | 0.000 | 0.156 | -0.031 | 0.172 | -0.047 |
| WEN | 0.109 | 0.016 | 0.188 | 0.000 | 0.078 | 0.016 | 0.141 | 0.016 | 0.125 | 0.000 |
| CEN | 0.000 | 0.047 | 0.016 | 0.062 | 0.000 | 0.047 | 0.031 | 0.062 | -0.016 | 0.047 |
| TM[1:0] | 0.062 | 0.016 | 0.141 | 0.016 | 0.047 | 0.031 | 0.078 | 0.031 | 0.094 | 0.016 |

## Cycle

In idle the bitlines and the replica bitline are precharged (PREB low), every word line is low and the input
latches are transparent. CLK rising with CEN low sets the cycle latch in control, and every input latch shuts
on CLK itself through its clock gate, so the inputs may change 0.1 ns after the edge. PREB rises, and only then
WLEN rises. The replica row takes WLEN straight into its NAND3 and NOR2 and skips the two-stage word-line
driver, while the rows see WLEN eight inverters later, so the replica word line RWL leads the far-end word line
by about the replica's fall at TM = 00 and the close path's delay. Two replica cells, each storing 0, discharge
RBL, and the TM units add load to it on reads. When RBL falls through the detector's trip in se_driver, the
detector sets the DET latch, whose latch node drives only DET's inverter and SE's NOR.

DET closes the word line. In the decoder, each group of four rows has a group_off gate: a NAND of DET and the
group's select, which is decoded from the latched upper address bits and WENL while the clock edge settles.
The selected group's gate turns off its header over the four word-line drivers' pull-ups and, behind it, turns
on a 3 um pull-down on each of the four word lines, so only that group's nets switch. DET also closes RWL in
the replica row, so RBL stops about 0.3 V below the detector's trip at TM = 01. SE comes from the latch node
through a NOR with the read condition and two buffer stages, and rises after the word line has fallen at every
corner, so the bitline split is frozen by the close and SE samples it. Each sense amplifier takes the bitlines
on its input gates and drives its output latch directly: SAO falls on a read of 1 and SAOB on a read of 0,
both precharged high while SE is low, and the NAND output latch holds Q while both are high. Q changes only on
a read.

DET also ends every cycle in control: a read at once, a write after the write extension, whose word line
closes through WLEN because word-line-off and SE act on reads only. The end clears the cycle latch and drops
WLEN; PREB falls after a delay line that copies the rows' lead and the decoder, so precharge never meets an
open word line. PREB low clears DET, which drops SE and word-line-off, and the input latches reopen. The cycle
latch clears itself from either power-up state, so the macro has no reset pin. Powered up set, it runs one
read cycle, so the first clock edge must come at least 5 ns after the supply has settled.

| Timing at TM = 01, addressing and replica benches, SE driver and replica extracted | tt (ps) | ss (ps) | target at tt (ps) |
|---|---|---|---|
| CLK to WLEN | 605 | 986 | 300 |
| RWL ahead of the far-end word line | 501 | 758 | replica fall at TM = 00 plus the close |
| DET after the detector's output (replica bench) | 119 | 188 | about 60 |
| far-end word line falling after DET | 208 | 296 | 100 |
| SE after DET | 357 | 565 | after the word line's fall |
| read cycle, CLK to the cycle latch clear | 3369 | 5129 | |
| write cycle | 3120 | 4810 | |

These come from `signoff sim signoff/blanktrack.toml addressing replica --corner tt,ss` on commit bae663a,
whose circuits are those of b46385a. The targets are the plan's; those missed stand in signoff/pending
(det_delay, se_delay, wl_off_delay). SE is held until after the word line has fallen, which the access row
allows. CLK to WLEN waits for PREB to rise and is noted only, since access has room.

TM acts on reads only. TMS0 = TM0 or a write, TMS1 = TM1 and a read, so a write always sees the default
TM = 01 load and a TM setting never shortens a write.

## Blocks

Each leaf is one SPICE subcircuit of transistors under cells/, with every device given its junction areas and
perimeters. The decoder and io are levels that place their leaves, so a bench can hold a slice of them. The
array and the top level are typed out by the scripts beside them, and signoff's rebuilt check
holds the committed netlists equal to fresh ones. Wire loads between blocks sit in the top level at 0.15 fF per
um of route.

| Cell | File | Contents | Transistors |
|---|---|---|---|
| bitcell | cells/bitcell.sp | 6T cell: pull-down 1.26/0.15, access 0.42/0.60, pull-up 0.42/0.30 | 6 |
| array | cells/array.sp (cells/array.py) | 16 x 16 bitcells with word-line and bitline wire | 1536 |
| column | cells/column.sp | precharge and equalize, write driver | 9 |
| sense_amp | cells/sense_amp.sp, layout/sense_amp.tcl | latch with the bitlines on its input gates, outputs precharged high while SE is low, footer on SE | 11 |
| row_timing | cells/row_timing.sp | eight WLEN lead stages to the rows, replica row closed by DET | 26 |
| predecoder | cells/predecoder.sp | NAND3 of the row enable and two address bits | 6 |
| group_off | cells/group_off.sp | a group's read select from the latched address bits and WENL, DET's NAND, the group's header and the inverter on its four pull-downs | 17 |
| wl_driver | cells/wl_driver.sp | NOR2 of two predecode lines, two-stage WL driver under its group's header, word-line-off pull-down | 9 |
| decoder | cells/decoder.sp | level: row_timing, 4 group_off gates, 8 predecoders, 16 wl_drivers | 286 |
| control | cells/control.sp | clock buffer, CKB, cycle latch, PREB, WLEN, WE, LEN, write extension | 82 |
| latch_enable | cells/latch_enable.sp | LEN buffer for the input latches | 4 |
| in_latch | cells/in_latch.sp | clocked input latch with keeper, true and complement outputs (A, WEN) | 12 |
| tm_select | cells/tm_select.sp | two TM latches and the read-only TM select | 36 |
| data_latch | cells/data_latch.sp | clocked data latch, open only on writes through a series gate on the latched WEN | 14 |
| io | cells/io.sp | level: latch_enable, 5 in_latches, tm_select, 16 data_latches | 324 |
| out_latch | cells/out_latch.sp | NAND latch set by SAO low and cleared by SAOB low, Q driver | 10 |
| replica | cells/replica.sp, layout/replica.tcl | 2 replica and 14 dummy cells, RBL precharge, TM switches and load units | 110 |
| se_driver | cells/se_driver.sp, layout/se_driver.tcl | detector with its footer, DET latch and driver, SE NOR and buffer | 20 |
| blanktrack | cells/blanktrack.sp (cells/blanktrack.py) | the top level with its wire loads | 2864 |

The sense amplifier, replica column and SE driver are drawn in Magic from the kit's device generators, one
Tcl script each under layout/ on the drawing primitives of layout/draw.tcl, and `make layout` builds their GDS
under build/layout. Each has its own configuration of kind analog (signoff/sense_amp.toml, replica.toml and
se_driver.toml) with DRC, LVS, capacitance extraction and a row on the block alone, and the macro's
configuration simulates their extracted netlists in every row. The replica cells keep the array cell's 3.0 by
4.0 um pitch with dummies at both ends of the column, the sense amplifier's latch pairs share one diffusion
with a dummy at each end, and each TM unit sits beside its switch.

| Drawn block | Size (um) | Plot |
|---|---|---|
| sense_amp | 6.00 x 12.43 | doc/sense_amp_layout.png |
| replica | 19.87 x 64.00 | doc/replica_layout.png |
| se_driver | 30.89 x 9.88 | doc/se_driver_layout.png |

The replica column and SE driver are sized by sizing/replica.py from one operating point of the read path
(doc/sizing.md).

## Benches

The benches are plain ngspice decks under benches/. signoff runs the row benches at every corner of
signoff/blanktrack.limits.toml; the others are design benches run with `signoff sim`.

| Bench | Holds | Figures | Runs in CI | CPU a run |
|---|---|---|---|---|
| macro | the whole macro, 16 cycles from a set cycle latch, and a second decoder stepped through all 16 addresses (99.5 ns) | errors and its five counts, access_ns, read_energy_pj and its VDD and VDDA shares, bitline_min_v | 6 (5 corners, and 1.45 V at tt) | about 3.6 min |
| mismatch | the critical read path of benches/read_path.inc (control, the A, WEN and TM latches and one data latch, the row enable, 8 predecoders and row 15's driver, replica, se_driver, the critical column's 16 cells, column, sense amplifier and output latch, the rest of the macro as gate loads of the same kit devices), one more sense amplifier for the offset; six 6 ns cycles: write 0, read at TM = 00 and 01, write 1, read at TM = 00 and 01 (38.2 ns) | split_mv, split_tm00_mv, failures, failures_tm00, se_width_tm00_ps, latch_set_tm00_ps, sa_offset_mv | 200 (40 samples at 5 corners) | about 25 s |
| tm | the critical read path of benches/read_path.inc; TM stepped 00 to 11 through its latch, then a write with the TM pins at 00 (32 ns) | se_ps_tm00 to se_ps_tm11, step_min_ps, det_ps_read_tm01, det_ps_write_tm00 | 5 | about 37 s |
| snm | two copies of the bitcell at read bias, each with one storage node forced along Seevinck's rotated axes (DC) | read_snm_mv, and the two curves in butterfly.dat | 5 | about 1 s |
| leakage | the array and 16 columns in standby (transient, 85 C) | array_na | 1 | about 35 s |
| vth | one bitcell at read bias | device thresholds | none (`make corners`) | about 1 s |
| energy | the macro bench on a top level with a 0 V source in the supply of each block group, on the sparse solver, saving the current of every device that draws from a supply | energy per toggling read of each group, total_pj, supply_pj, each budget line's nets (net_*_pj), net_total_pj, net_meters_pj, net_error_pct | none (`make energy`) | about 5 min |
| setup_hold | control, io and decoder, with gate and wire loads for the rest, one cycle from a clear cycle latch (4.5 ns) | the levels each input class latched, wordline | none (`make setup-hold`, 385 runs) | about 6 s |
| datapath, addressing, decoder, replica | one block group each, on its own stimulus | block timings and error counts | none | under 2 min |
| oppoint | the read path at its operating point: read stack, replica cell, detector, a switch pair, decoder drive, capacitance probes | the figures of sizing/oppoint.txt | none (`make sizing-point`, 5 runs) | about 10 s |
| sense_amp, se_driver, rbl_fall | each drawn block alone, in its own configuration, extracted | decide_ps, se_ps, fall_ps_tm01 and step_min_ps, and their error counts | 3 corners at -20, 27 and 85 C each | under 1 min |
| rbl_cap | the replica column, RBL capacitance at each TM setting | c_ff_tm00 to c_ff_tm11 | none | under 10 s |
| chain | two copies of the critical read path of benches/read_path.inc on one stimulus, each with its own pin drivers: one timed by the replica as in the mismatch bench, one by 19 sky130_fd_sc_hd__inv_1 from its own replica word line into the SE driver's detector in place of the replica column; the mismatch bench's six cycles (41.2 ns), with trtol = 1 | split_replica_mv, split_chain_mv (TM = 01), se_replica_ps, se_chain_ps, rbl_replica_ps, rbl_chain_ps, wl_after_se_replica_ps, wl_after_se_chain_ps, bitline_min_replica_v, bitline_min_chain_v, failures_replica, failures_chain | none (`make chain`, 40 samples at 5 corners) | about 65 s |
| bist | blanktrack_bist around the model in Icarus: the reset test, then March C- at each TM setting with stuck cells, a weak column and a weak cell injected, and the diagnosis rule (benches/bist.py) | failures, reset_unknowns | 1 | about 2 s |
| model | a command bench (benches/model.py): the clock-to-word-line and word-line-to-Q blocks at the corner, the model's reads in Icarus on the rebuilt and the shipped table, and one read of benches/read_path.inc on transistors | the model's parameters, se_q_read0_ns, se_q_read1_ns, split_tm01_mv, spice_clk_wl_ns, spice_wl_se_ns, spice_se_q_ns, model_access_ns, shipped_access_ns, spice_access_ns, access_error_pct, shipped_error_pct | 5 | 31 s (tt) to 45 s (ss, ff) |

The CPU times come from `signoff sim` runs on this 8-core machine, with the drawn blocks extracted, on one
ngspice thread each. CI runs the row benches in parallel, 147.5 CPU minutes in all in the run of commit da5261d, against the
160 that a 2-core machine allows in its 120 minutes; the 200 mismatch samples take about half of it.

The mismatch and tm benches run on the critical read path rather than the whole macro, because ngspice's
expansion of SKY130's MOS subcircuits grows with the square of the device count (about 47 s for 1,600
devices on one thread). The path holds about 620 devices against the macro's 2,864, and each shared net
keeps the gates that the whole macro hangs on it (doc/failures.md, "CI over its CPU budget").

The macro and mismatch benches limit the time step to 50 ps. With a 10 ps limit they took about three times
as long: the macro at tt read 1.480 ns against 1.511 ns with 50 ps and the same errors and read energy
(5.302 and 5.304 pJ), and the mismatch bench at ss without mismatch split 1587.8 mV against 1586.3 mV.

The chain bench keeps the 50 ps limit and sets ngspice's trtol to 1, because its inverter chain's edges were
resolved poorly at the default of 7 (SE 89 ps late against a 5 ps limit at tt). On the tree of commit "Chain
bench on the mismatch run" the mismatch bench at tt without mismatch splits 727.6 mV at TM = 01 and 98.9 mV at
TM = 00 as committed, 803.0 and 187.1 mV with a 10 ps limit, and 797.9 and 179.7 mV with trtol = 1. The chain
bench's own table, from `make chain` on that commit (40 fixed-seed samples at each of the five corners, the
sense amplifier, replica and SE driver from their extracted layouts, 12,944 CPU seconds), is in
doc/datasheet.md, "Replica against a fixed inverter chain", and make chain writes it to build/chain/table.md.

The macro bench writes and reads rows 0, 5, 10 and 15 with every bit both ways, from inputs driven through
sky130_fd_sc_hd__buf_2 cells, with each Q loaded by a sky130_fd_sc_hd__inv_1 and 5 fF. The inputs take the next
cycle's levels 0.1 ns after each clock edge (INPUT_DELAY_NS), so every cycle tests the hold time. The TM pins
hold one setting through the run, from the deck parameters tm0_level and tm1_level, which default to TM = 01
and which `make margin` sets with `--at`. Its cycle list
lives in benches/sequence.py, which also types out the stimulus, and benches/macro_post.py reads the run's
waveform table and prints the errors, the access time, the read energy and the lowest bitline. errors adds five
counts: wrong Q bits at the end of each read, word lines that rose when they should not have or did not rise
when they should (every cycle of the macro), the same for a second decoder stepped through all 16 addresses
beside the macro, word lines that rose twice in one cycle, and word lines above VDD/2 while PREB was below it.
bitline_min_v is the lowest of the 32 bitlines over all reads, and bitline_min_v_cycleN the lowest in read
cycle N.

The energy bench is a copy of the macro bench whose top level comes from energy_netlist() in
cells/blanktrack.py (built into build/netlists by `make netlists` and `make energy`). There every block group
draws from its own supply net through a 0 V source, and benches/energy_post.py prints the energy per toggling
read of each group. It fails if the groups together differ from what the supplies deliver by more than 1%, so
a block left out of the groups cannot go unnoticed. The tt run above gave 6.41868 pJ in all, against 6.41872
pJ from the macro bench on the same commit.

The charge that a net draws from the supply in a read is the charge through the channels of the devices whose
source is on a block's supply and whose drain drives the net, through any series stack. Before its analysis
the deck runs `benches/energy_post.py --scripts` in the run's folder, which reads the netlist that signoff
simulates there (run.sp and the cells.spice that it includes, where an extracted block keeps the extractor's
device names X0, X1 and so on). The script that it writes saves id and vds of each such device, runs the
transient and writes every device's current to energy_devices.dat. ngspice gives id as a magnitude in either
direction, so the sign comes from vds and from the order in which the netlist lists drain and source. A node
with no gate and only devices of one type that feeds several devices onward (a word-line-off header shared by
four rows) is a net of its own. Its charge is what its header draws less what its rows carry on, and the
devices on it are saved and followed in turn. The post-processor integrates each current over the toggling
reads, and fails unless the nets of every block match its ammeters within 2%, or within 0.01 pJ for a block
that draws little. It places every switching net in a budget line by its block and name (BUDGET in
benches/energy_post.py), and fails on a net that no line takes. Note that a sense node recharges from its
bitline through the isolation device, so its charge counts in the bitline line, and that a net's charge holds
its crowbar and contention current.

The setup_hold bench runs one cycle from a clear cycle latch with DET held low, so the cycle runs on to the
end of the run. Each input class moves from its old to its new levels at its own time from the clock edge
(address 3 to 12, data 5555 to AAAA, TM 01 to 10, WEN and CEN both ways), set with `--at`.
benches/setup_hold_post.py prints, for each class, whether every latch kept the old levels (0), took the new
ones (1) or neither (-1), and whether exactly the word line of the latched address rose, once, in a cycle that
the latched CEN allows. CEN is judged by the cycle latch. benches/setup_hold.py bisects the change time of
each class and direction from -1 to +1 ns in 7 steps at every corner, two runs at a time. A step passes setup
when the class took its new levels with the right word line, and hold when it kept its old levels with the
right word line. Of the two directions of WEN and CEN, the worse is reported.

The mismatch bench
holds the critical row and column (row 15 and column 15, which sit at the far end of the predecode, word-line and
SE routes) with the rest of the array as loads, and prints the split at SE, the failures and the offset of one
more sense amplifier swept by a ramp.

## Model

model/blanktrack.sv is the real-number model of the macro that the sequencer's bench runs around. Its
access time is clk_wl_ns + wl_se_tmN_ns + se_q_ns and its split cell_ua x wl_se_tmN_ns / bitline_ff. The model
bench makes the timed parameters from two block decks at the corner and types in the rest, writes the table,
reads row 15 with the model in Icarus at the macro bench's 6 ns period and TM = 01, and reads the critical cell
once on transistors. The model reads once on the table that the bench wrote and once on the shipped
model/params_CORNER.txt, and both accesses are held to the specification's 15 % (rows model_agreement and
model_shipped_agreement). `make model-params` runs the bench at each corner in turn and copies each table to
model/params_CORNER.txt, with the command and commit that made it on its first line.

| Parameter | Block | Taken as |
|---|---|---|
| clk_wl_ns | CLK from a clkbuf_8, control, the address, WEN and TM latches, row timing, the eight predecoders and row 15's driver with its 16 cells; the replica, SE driver and the gates of the data latches, idle rows and columns as loads | CLK pin to WL15, both at VDD/2 |
| wl_se_tm0_ns to wl_se_tm3_ns | WLEN and PREB from buffers, TM through its latches, row 15's decoder, replica, SE driver, two real sense amplifiers and the gates of 14 more; one run for each TM setting | WL15 to SE at VDD/2 |
| se_q_ns | the same block at TM = 01, with two columns whose row-15 cells read 0 and 1 through sense amplifier, output latch and a Q pin with its inv_1 and 5 fF | SE to Q at VDD/2, the slower of the two |
| cell_ua, bitline_ff | the column reading 0 in the same run, its cell fed through a 0 V source | the cell's charge from WL15 to SE, over that window and over the bitline's swing in it |
| offset_sigma_mv, cycle_ns, setup and hold | benches/model_typed.toml, which names the run of each | typed, not rerun in CI |

The transistor read reads the critical cell holding 0 on benches/read_path.inc from a clear cycle latch and
times CLK to Q15 falling. A read of 1 is the later bit of a word that flips every bit (se_q_read1_ns against
se_q_read0_ns below), and se_q_ns takes it.

| Corner | clk_wl_ns | wl_se_tm0..3_ns | se_q_ns (0, 1) | cell_ua | bitline_ff | model_access_ns | spice_access_ns | error % |
|---|---|---|---|---|---|---|---|---|
| tt | 1.125 | 0.294, 0.442, 0.574, 0.723 | 0.432 (0.408, 0.432) | 32.2 | 17.8 | 1.998 | 1.9763 | 1.10 |
| ss | 1.740 | 0.453, 0.659, 0.838, 1.042 | 0.718 (0.674, 0.718) | 20.1 | 18.5 | 3.117 | 3.0748 | 1.37 |
| ff | 0.838 | 0.209, 0.314, 0.405, 0.508 | 0.297 (0.275, 0.297) | 39.1 | 17.0 | 1.449 | 1.4274 | 1.51 |
| sf | 1.412 | 0.378, 0.573, 0.747, 0.945 | 0.536 (0.506, 0.536) | 24.1 | 17.2 | 2.521 | 2.4941 | 1.08 |
| fs | 1.401 | 0.361, 0.515, 0.651, 0.803 | 0.601 (0.569, 0.601) | 23.1 | 18.8 | 2.517 | 2.4870 | 1.21 |

These come from `make model-params` on commit aeffa62, with the sense amplifier, replica and SE driver
extracted and the other blocks from their schematics, and the shipped tables are those runs' tables. WL15 on
the critical read path crosses VDD/2 within 1.1 ps of the block's, and its CLK to SE is 2 to 5 ps longer than
the blocks' sum. The model reads 1.1 to 1.5 % slow because se_q_ns takes the read of 1, 22 to 44 ps behind
the read of 0 that the transistor read times. Because cell_ua and bitline_ff come from the same window, the
split equation gives the block's own bitline swing at TM = 01 (0.64 to 0.80 V). The equation is linear in
wl_se_tmN_ns and its current is taken at TM = 01; only small splits, where the offset decides a read, depend
on it.

## Sign-off

signoff/blanktrack.toml includes signoff/blanktrack.limits.toml, a copy of the locked limits, and lists the leaf
cells, the benches and the rebuilt views. `.ci/run` installs pytest and runs `make check`.

## Documents

- doc/design_review.rst: the review of the plan, with the runs that cover each finding.
- doc/failures.md: the design failures met so far, with cause and fix.
- doc/datasheet.md: the macro's datasheet, with the TM margin table, the replica against an inverter chain, the
  split histogram, the read butterfly curves and the run behind each figure.
- doc/datasheet_logic.md: the March C- sequencer, its ports and the test-mode diagnosis rule, with the bench's
  figures.
- doc/corners.md: the bitcell's device thresholds at each corner, and each block's shortest bench at the
  crossings of the operating range.
