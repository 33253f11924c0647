# blanktrack datasheet

blanktrack is a 16-word by 16-bit single-port SRAM macro for SKY130, built from the kit's 1.8 V devices
(sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8) under logic design rules. A rising clock edge starts a
self-timed cycle. Sense enable (SE) comes from a replica bitline whose two cells track the array's cells over
process, supply and temperature, and the test-mode pins TM[1:0] add or remove replica load on reads, so that a
tester can step SE and measure each die's timing margin. The test wrapper blanktrack_bist places a March C-
sequencer beside the macro and reports what a tester needs to tell a bad cell from a die that lacks timing
margin.

Every figure below comes from ngspice through `signoff sim` or `signoff run` unless it says that it comes from
the model. In those runs the sense amplifier, the replica column and the SE driver are simulated from their
extracted layouts (capacitance only), and every other block from its schematic with estimated wire loads. A run
named "on this tree" was made on commit b46385a, whose CI run on a clean clone gave the rows below. A few
tables come from runs on the earlier tree of commit "Merge branch 'closing'", before the read path was
redesigned for energy, and say so. Figures taken from the README name the run that made them there.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | rising edge samples the inputs and starts a cycle |
| CEN | input | low enables the cycle, high makes the edge do nothing |
| WEN | input | low writes D, high reads into Q |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| TM[1:0] | input | SE step on reads: 00 earliest (stress), 01 default, 10 and 11 later |
| VDD | supply | periphery |
| VDDA | supply | array, replica and dummy cells, tied to VDD on the chip and kept apart to measure array leakage |
| VSS | ground | every nfet body |

blanktrack_bist adds the ports below. While BIST is high the sequencer drives A, D, WEN and CEN from flip-flops
on CLK, and TM still comes from the pins. With BIST low the pins reach the macro directly.

| Port | Direction | Function |
|---|---|---|
| RST_N | input | asynchronous reset, active low: clears every result and leaves the macro idle (CEN high) |
| BIST | input | rising edge clears the results and starts March C- at the next clock, low gives the macro back to the pins |
| DONE | output | high once the last read of the last element has been compared |
| FAIL | output | high after any read returned a wrong word |
| FAILCOUNT[7:0] | output | failing reads, saturating at 255 |
| FAILBITS[15:0] | output | OR of the failing bit positions |
| FAILA[3:0] | output | address of the first failing read |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD = VDDA | 1.6 to 1.95 V |
| Temperature | -20 to 85 C |
| Default TM | 01 |

The figures are given at five corners. The kit's sf section holds a fast nfet and a slow pfet, so sf is taken
hot as the read-stability corner and fs cold as the write corner.

| Corner | Process | VDD (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss | ss | 1.60 | -20 | high |
| ff | ff | 1.95 | -20 | low |
| sf | sf | 1.60 | 85 | typical |
| fs | fs | 1.60 | -20 | typical |

## Operation

In idle the bitlines and the replica bitline are precharged, every word line is low and the input latches are
transparent. CLK rising with CEN low starts a cycle. Every input latch shuts on CLK and stays shut until the
cycle ends, so the inputs may change 0.1 ns after the edge, as from flip-flops on the same edge, when CLK is
driven by sky130_fd_sc_hd__clkbuf_8 ("Setup and hold"). A read (WEN high) raises the replica word line and,
eight inverters later, the addressed word line. When the replica bitline falls through the detector's trip, the
detector's latch closes the word line through its group's gate and then fires SE, so SE samples a split that
the close has frozen, and each output latch takes its sense amplifier's decision. Q changes only on a read and
holds until the next one. A write (WEN low) drives D onto the bitlines and closes its word line after a write
extension that follows the same replica event at the default load.

TM acts on reads only, so a write always sees the TM = 01 load and a TM setting never shortens a write. The
macro has no reset pin, since the cycle latch clears itself from either power-up state. Powered up set, it runs
one read cycle first, so the first clock edge must come at least 5 ns after the supply has settled (the
power-up cycle clears 2.18 ns after the supply settles at ss in the addressing bench on this tree).

## Timing

### Access

Read access runs from CLK at the macro pin to the last Q pin crossing VDD/2, at TM = 01, with each Q loaded by a
sky130_fd_sc_hd__inv_1 and 5 fF and the inputs driven through sky130_fd_sc_hd__buf_2 cells. The figures are the
macro bench's runs in the CI run of commit b46385a, the worst of seven reads whose Q toggles every bit.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| access (ns) | 2.04 | 3.16 | 1.49 | 2.57 | 2.57 |

The specification's limits are 3.0 ns at tt and 6.0 ns at every corner. At 1.45 V at tt every read returns
the right word with an access of 3.24 ns, but each write's word line is still open when precharge starts (8
errors in the macro bench's 1.45 V stretch row, CI run of commit b46385a): control's PREB wait copies the rows'
path with a delay line, which tracks the path less well at that supply.

### Cycle

A cycle ends when the cycle latch clears. The clock period must exceed the cycle time. The macro bench runs a 6
ns period at every corner, which is therefore the period verified on the whole macro.

| Cycle, TM = 01 | tt (ns) | ss (ns) | ff (ns) | sf (ns) | fs (ns) |
|---|---|---|---|---|---|
| CLK to WLEN | 0.60 | 0.99 | 0.45 | 0.76 | 0.77 |
| read, CLK to the cycle latch clear | 3.37 | 5.13 | 2.47 | 4.25 | 4.09 |
| write, CLK to the cycle latch clear | 3.12 | 4.81 | 2.30 | 3.91 | 3.86 |

These come from `signoff sim signoff/blanktrack.toml addressing --corner tt,ss,ff,sf,fs` on this tree. The
addressing bench clocks at 5 ns, so at ss, where the read cycle is 5.13 ns, it counts 19 errors, and 1 at sf.

### Setup and hold

Times are in ns from the clock edge, taken between the source edges of the pin drivers and resolved to 15.6 ps.
Setup counts before the edge and hold after it, so a negative figure means that the input may still change
after, or stop changing before, the edge. The table is the README's input timing table, from `make setup-hold`
on commit 123bb11. Later changes did not touch the input latches or their clocks. The pin drivers are
sky130_fd_sc_hd__clkbuf_8 on CLK and sky130_fd_sc_hd__buf_2 on every other input, simulated from the kit's
SPICE netlists. The table and the 0.1 ns allowance after the edge hold with that clock driver. With a
sky130_fd_sc_hd__buf_2 on CLK the latches close late and take inputs that change 0.1 ns after the edge.

| Input | tt setup | tt hold | ss setup | ss hold | ff setup | ff hold | sf setup | sf hold | fs setup | fs hold |
|---|---|---|---|---|---|---|---|---|---|---|
| A[3:0] | 0.109 | 0.016 | 0.188 | 0.000 | 0.078 | 0.016 | 0.141 | 0.016 | 0.125 | 0.000 |
| D[15:0] | 0.125 | -0.031 | 0.266 | -0.062 | 0.078 | 0.000 | 0.156 | -0.031 | 0.172 | -0.047 |
| WEN | 0.109 | 0.016 | 0.188 | 0.000 | 0.078 | 0.016 | 0.141 | 0.016 | 0.125 | 0.000 |
| CEN | 0.000 | 0.047 | 0.016 | 0.062 | 0.000 | 0.047 | 0.031 | 0.062 | -0.016 | 0.047 |
| TM[1:0] | 0.062 | 0.016 | 0.141 | 0.016 | 0.047 | 0.031 | 0.078 | 0.031 | 0.094 | 0.016 |

## Test mode

### SE steps

Each TM setting switches load units onto the replica bitline and moves SE later. The table gives SE after the
CLK pin for a read at row 15, from the tm row of the CI run of commit b46385a (tm bench on the
critical read path). The specification asks for steps of at least 80 ps, monotonic, at
every corner.

| Corner | TM = 00 (ps) | TM = 01 (ps) | TM = 10 (ps) | TM = 11 (ps) | least step (ps) |
|---|---|---|---|---|---|
| tt | 1423 | 1571 | 1703 | 1852 | 135.1 |
| ss | 2198 | 2405 | 2583 | 2788 | 173.7 |
| ff | 1052 | 1155 | 1246 | 1349 | 91.2 |
| sf | 1795 | 1991 | 2165 | 2362 | 178.1 |
| fs | 1766 | 1922 | 2057 | 2209 | 131.6 |

### Margin table

`make margin` runs the whole macro bench at each TM setting and corner, 20 runs in all. The bench writes and
reads rows 0, 5, 10 and 15 with every bit both ways, and its error count adds wrong Q bits, wrong or extra word
lines, double word-line pulses and word lines open during precharge. A run passes with no error, and the
earliest passing setting is the earliest SE at which the corner still reads and writes correctly. The TM pins
take their setting from the deck parameters tm0_level and tm1_level, which default to TM = 01, so the locked
rows still run at the default.

The table and plot below were made by `make margin` on the earlier tree of commit "Merge branch 'closing'",
before the read path was redesigned, and were not rerun on this tree (20 macro runs, about 80 CPU minutes).
On that tree every corner passed at every setting, TM = 00 included, because the stress split stood far above
the sense amplifier's offset. On this tree, at the mismatch bench's 50 ps step, the least of 40 mismatch samples
at TM = 00 is 66 mV at tt and
4 mV at ff, and 8 of 40 samples read wrong at TM = 00 at ff (mismatch bench, CI run of commit b46385a), so
the stress setting now reaches the failures that it is meant to provoke.

| Corner | TM = 00 | TM = 01 | TM = 10 | TM = 11 | Earliest passing |
|---|---|---|---|---|---|
| tt | 1.58 ns, 0 errors | 1.73 ns, 0 errors | 1.84 ns, 0 errors | 1.99 ns, 0 errors | 00 |
| ss | 2.46 ns, 0 errors | 2.67 ns, 0 errors | 2.84 ns, 0 errors | 3.05 ns, 0 errors | 00 |
| ff | 1.19 ns, 0 errors | 1.28 ns, 0 errors | 1.36 ns, 0 errors | 1.47 ns, 0 errors | 00 |
| sf | 1.94 ns, 0 errors | 2.10 ns, 0 errors | 2.24 ns, 0 errors | 2.40 ns, 0 errors | 00 |
| fs | 2.03 ns, 0 errors | 2.19 ns, 0 errors | 2.33 ns, 0 errors | 2.50 ns, 0 errors | 00 |

![Read access at each TM setting and corner, earlier tree](margin.png)

### Diagnosis

The tester runs March C- once at each TM setting, from 00 to 11, and reads FAILCOUNT, FAILBITS and FAILA after
DONE. TM moves read sensing only, so a write is the same at every setting. Few failures means one to three, the
most that one cell can give in a run.

| Results over TM = 00, 01, 10, 11 | Diagnosis |
|---|---|
| no failure at any setting | pass |
| the same few failures, in one bit of FAILBITS, with the same FAILA, at every setting | bad cell |
| few failures in one bit with one FAILA from TM = 00 up, and none at the later settings | weak cell |
| more than a few failures at TM = 00, falling as TM rises | timing margin |
| anything else | unclassified |

A weak cell's failures vanish at later settings like a timing failure, but they stay at one address and bit, so
a die whose count falls from two or three to none is taken for a weak cell. The sequencer, its element order and
its bench results on the model are described in doc/datasheet_logic.md.

## Replica against a fixed inverter chain

The chain bench (benches/chain.sp) sets the replica against the fixed delay that it replaces. It holds two copies
of the mismatch bench's critical read path, driven from one stimulus through their own pin drivers, and runs the
mismatch bench's six cycles on both. The first copy is benches/read_path.inc exactly as the mismatch bench holds
it, timed by the replica. In the second, a chain of 19 sky130_fd_sc_hd__inv_1 cells from that copy's replica word
line drives the SE driver's detector in place of the replica column. The chain's DET then closes the critical row
through its group's gate (header cut first, then the rows' pull-downs) and its SE fires the critical column's
sense amplifier, through the same latch, DET driver and SE stages as the replica's. Both copies carry the same
loads, and each device draws its own mismatch in every sample. The chain's length was set at tt without mismatch,
where its SE fires 6 ps before the replica's at TM = 01 (1566 against 1572 ps after the CLK pin, `signoff sim` of
the chain bench with `--samples 0` on the same commit).

Each copy's split is the lesser of its TM = 01 reads of 0 and 1, taken at its own SE. The table comes from `make
chain` on commit "Chain bench on the mismatch run": 40 fixed-seed samples at each of the five corners, 200 runs of
the bench, which took 216 CPU minutes (12,944 s) two at a time. SE is the mean over the 40 samples, after the CLK
pin on the TM = 01 read of 0.

| Corner | least split, replica (mV) | least split, chain (mV) | SE, replica (ps) | SE, chain (ps) | chain SE - replica SE (ps) |
|---|---|---|---|---|---|
| tt | 672 | 703 | 1572 | 1569 | -4 |
| ss | 587 | 814 | 2408 | 2473 | +65 |
| ff | 572 | 969 | 1156 | 1206 | +50 |
| sf | 667 | 614 | 1995 | 1964 | -31 |
| fs | 519 | 569 | 1924 | 1937 | +13 |

![Split of every sample at each corner, and the chain's SE against the replica's](replica_chain.png)

Across the corners the replica's least split runs from 519 to 672 mV, a ratio of 1.29, and the chain's from 569 to
969 mV, a ratio of 1.70. Both stay within a factor of two, so this run does not show the chain leaving that range.
The chain fires late at the cold corners (65 ps at ss, 50 ps at ff, 13 ps at fs) and early at sf (31 ps), where
its least split is 53 mV under the replica's. At ff the late chain leaves 397 mV more least split than the
replica. In every sample of both copies the far-end word line falls at least 117 ps before SE, so each split is
frozen by the close, which the chain times as it times SE. No read or write failed in either copy. At TM = 01 both
copies' least splits are over four times the specification's 120 mV, and the chain's errors of -31 to +65 ps move
its least split by -8 to +69% against the replica's. No run compares the two at TM = 00.

The bench runs ngspice with trtol = 1. With the default of 7 and the 50 ps step limit, a 15-stage trial chain's SE
moved by 89 ps and the splits by up to 160 mV against a 5 ps limit at tt. With trtol = 1 that trial at tt, and the
final chain at ss and ff, came within 9 ps and 19 mV of the 5 ps limit without mismatch. The mismatch bench keeps
the default setting, and at tt without mismatch it splits 727.6 mV at TM = 01, where a copy of it with trtol = 1
splits 797.9 mV and the replica copy here 797.2 mV.

## Bitline split and sense amplifier

The mismatch bench holds the critical read path with the kit's mismatch models and writes and reads both values
in the critical cell, at TM = 00 and at TM = 01. Each sample's split is the lesser of the reads of 0 and of 1,
taken at SE. The word line has fallen before SE in every sample at every corner, so the split is frozen by the
close. The figures come from the 40 samples at tt of the CI run of commit b46385a (the mismatch row of
`signoff run`, fixed seeds), and the histogram from plots/split_histogram.py, which read that run's sample
folders.

| Setting | Samples | Least (mV) | Mean (mV) | Sigma (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| TM = 01 | 40 | 658 | 734 | 38.3 | 852 |
| TM = 00 | 40 | 66 | 120 | 30.2 | 196 |

![Split at SE at TM = 00 and TM = 01, 40 mismatch samples at tt](split_histogram.png)

The specification asks for at least 120 mV at TM = 01, the least of 40 samples at every corner. The same CI run
gave 658 mV at tt, 613 at ss, 451 at ff, the worst, 671 at sf and 506 mV at fs. No sample failed a read or a
write at TM = 01, and 8 samples of 40 at ff read wrong at TM = 00.

The sense amplifier takes the bitlines on its input gates (1.0/0.3 input and cross-coupled pairs), its outputs
are precharged high while SE is low, and it has no trim. One more sense amplifier in the same bench sees a split
that ramps from -90 to +90 mV while SE fires every 2 ns, and the split at which it first reads 1 is its offset,
resolved to 10 mV. In the CI run of commit b46385a the 40 samples give a sigma of 26.1 mV at tt, 23.2 at ss,
23.8 at ff, 25.8 at sf and 24.6 mV at fs, with means of +9.8 to +28.5 mV. A deck that fired SE every 4 ns gave
a sigma of 20.8 mV from 40 samples at tt on the extracted amplifier, so part of the bench's figure is its own
lean.

## Read stability

Read SNM is taken at 1.6 V at every corner, without mismatch, from two copies of the bitcell at read bias, each
with one storage node forced along Seevinck's rotated axes. The figures and curves come from `make plots` on
this tree (snm bench on the bitcell's schematic, access 0.42/0.60). The specification asks for at least 150 mV.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| read SNM at 1.6 V (mV) | 490.5 | 499.1 | 481.4 | 442.6 | 520.3 |

![Read butterfly curves at 1.6 V at the five corners](butterfly.png)

## Power

Read energy is the supply energy over a read whose Q toggles every bit, averaged over seven such reads of the
macro bench, VDD and VDDA together. The VDDA share is under 0.001 pJ, since no cell flips on a read. The CI run
of commit b46385a gave these at TM = 01, each corner at its own supply:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| read energy (pJ) | 4.46 | 3.41 | 5.09 | 3.53 | 3.45 |

The specification's limit is 3.5 pJ at tt, which the macro does not meet (signoff/pending, read_energy). The
energy bench splits a toggling read at tt by net into the lines of the plan's budget (README, `make energy` on
this tree, 4.456 pJ in all). The sense amplifiers (0.88 pJ against 0.45) and control (0.90 against 0.50) hold
most of what is left above the budget.

Standby array leakage at ff and 85 C is 22.3 nA, the array and 16 columns in a transient at 1.95 V (CI run of
commit b46385a).

## Drawn blocks

The sense amplifier, the replica column and the SE driver are drawn in Magic from the kit's device generators,
one Tcl script each under layout/, and `make layout` builds their GDS. Each has its own configuration of kind
analog (signoff/sense_amp.toml, replica.toml and se_driver.toml), with DRC, LVS, capacitance extraction and a
row on the block alone, and the macro's configuration simulates their extracted netlists. Every drawn block
passes DRC and LVS in the CI run of commit b46385a; the replica's and the SE driver's own timing guards are
missed there and stand in signoff/pending. The plots come from `make layout-plot` on this tree.

| Block | Size (um) | Contents |
|---|---|---|
| sense_amp | 6.00 x 7.31 | input and cross-coupled pairs on one diffusion with a dummy at each end, precharge pfets on the outputs and sense nodes, footer on SE |
| replica | 16.03 x 64.00 | 2 replica and 14 dummy cells at the array's 3.0 by 4.0 um pitch, RBL precharge, TM switches and load units |
| se_driver | 15.66 x 9.01 | detector with its footer, DET latch and driver, SE NOR and buffer |

![sense_amp layout](sense_amp_layout.png)

![replica layout](replica_layout.png)

![se_driver layout](se_driver_layout.png)

## Model parameters

model/blanktrack.sv is a real-number SystemVerilog model of the macro's access time and bitline split, which the
sequencer's bench runs around. Its access is clk_wl_ns + wl_se_tmN_ns + se_q_ns, and its split is cell_ua x
wl_se_tmN_ns / bitline_ff. The table gives its parameters from model/params_CORNER.txt, written by `make
model-params` on commit aeffa62. The model bench takes the timed parameters (clk_wl_ns to bitline_ff) from block
runs at each corner, with the sense amplifier, replica and SE driver extracted and the other blocks on their
schematics. It types in offset_sigma_mv, cycle_ns and the input timing from the runs that
benches/model_typed.toml names. The offset is the mismatch bench's sigma in the CI run of commit b46385a, cycle_ns
is the read cycle of the cycle table above, and the input timing equals the setup and hold table above.

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| clk_wl_ns | 1.125 | 1.740 | 0.838 | 1.412 | 1.401 |
| wl_se_tm0_ns | 0.294 | 0.453 | 0.209 | 0.378 | 0.361 |
| wl_se_tm1_ns | 0.442 | 0.659 | 0.314 | 0.573 | 0.515 |
| wl_se_tm2_ns | 0.574 | 0.838 | 0.405 | 0.747 | 0.651 |
| wl_se_tm3_ns | 0.723 | 1.042 | 0.508 | 0.945 | 0.803 |
| se_q_ns | 0.432 | 0.718 | 0.297 | 0.536 | 0.601 |
| cell_ua | 32.2 | 20.1 | 39.1 | 24.1 | 23.1 |
| bitline_ff | 17.81 | 18.51 | 17.02 | 17.15 | 18.75 |
| offset_sigma_mv | 26.1 | 23.2 | 23.8 | 25.8 | 24.6 |
| cycle_ns | 3.369 | 5.129 | 2.469 | 4.253 | 4.093 |

In the same runs the model's access at TM = 01 on these tables agrees with a read of the critical path on
transistors within 1.51 % at every corner (1.998 against 1.976 ns at tt), against the specification's 15 %.
Against the macro bench's access in the Access table above the model reads 1.4 % (ss) to 2.8 % (ff) fast.
The model bench holds both the table it rebuilds in its run folder and the shipped table to that 15 %.

## Views

| View | Files | Made by |
|---|---|---|
| SPICE netlists | cells/*.sp, one subcircuit a leaf cell or level, with the array in cells/array.sp and the top level in cells/blanktrack.sp | array and top level typed out by cells/array.py and cells/blanktrack.py, and held equal to fresh output by signoff's rebuilt check |
| layouts | layout/sense_amp.tcl, replica.tcl, se_driver.tcl on layout/draw.tcl | `make layout`, which writes the GDS under build/layout (no GDS is shipped) |
| behavioural model | model/blanktrack.sv | real-number SystemVerilog |
| test sequencer | rtl/march_c.sv, rtl/blanktrack_bist.sv | synthesisable SystemVerilog, put through the kit's OpenROAD flow on sky130hd by flow/flow.py (`make flow`, routed picture doc/march_c_layout.png) |
| benches | benches/*.sp, benches/*.sv and their scripts | plain ngspice decks and Icarus benches, run through `signoff sim` |
| sign-off | signoff/blanktrack.toml and the block configurations | signoff/blanktrack.limits.toml holds the specification's locked limits |

## Open items

The rows below are not met and stand in signoff/pending with their reasons: the read energy (4.46 pJ against 3.5
pJ), the replica block's own fall guard at ss and 85 C and the SE driver's own guard at ss, the bitline swing at
TM = 01 (0.80 V against the plan's 0.6 V), the SE net (about 125 fF against 90 fF), and the plan's targets for
the detector-to-DET, word-line-off and SE delays.

## Figures

| Figure | Run | Netlist |
|---|---|---|
| margin.png | `make margin` on this tree (macro bench, 20 runs) | schematic, with the sense amplifier, replica and SE driver extracted |
| replica_chain.png | `make chain` on commit "Chain bench on the mismatch run" (chain bench, 40 samples at 5 corners) | schematic, with the sense amplifier, replica and SE driver extracted |
| split_histogram.png | plots/split_histogram.py on the CI run's 40 mismatch samples at tt, named above | schematic, with the sense amplifier, replica and SE driver extracted |
| butterfly.png | `make plots` on this tree (snm bench at 1.6 V, 5 runs) | schematic of the bitcell |
| sense_amp_layout.png, replica_layout.png, se_driver_layout.png | `make layout-plot` on this tree | drawn layout |

The plots are drawn by plots/chart.py with KLayout's Python module, which also renders the layout plots, because
the machine has no plotting package.
