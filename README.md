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

Every figure below comes from the schematic, since no block is drawn yet. Rows that are not met stand in
signoff/pending with their reason.

| Row | Limit | Value | Corner | Netlist and bench |
|---|---|---|---|---|
| read and write bit errors, whole macro | 0 | 0 at every corner | tt, ss, ff, sf, fs | schematic, macro bench |
| read access, CLK pin to last Q pin, TM = 01 | 3.0 ns at tt | 1.51 ns | tt | schematic, macro bench |
| read access at every corner | 6.0 ns | 2.35 ns worst (ff 1.09, sf 1.86, fs 1.91) | ss | schematic (core not yet extracted), macro bench |
| bitline split at SE, least of 40 mismatch samples | 120 mV | 1282 mV worst (tt 1556, ss 1486, ff 1735, sf 1450) | fs | schematic, mismatch bench |
| read and write failures, 40 mismatch samples at 1.6 V | 0 | 0 | ss | schematic, mismatch bench |
| read SNM at 1.6 V | 150 mV | 366 mV worst (tt 426, ss 448, ff 418, fs 469) | sf | schematic, snm bench |
| least TM step of SE | 80 ps | 133 ps worst (tt 185, ss 280, sf 213, fs 235) | ff | schematic, tm bench |
| energy per 16-bit read | 3.5 pJ | 5.30 pJ, not met | tt | schematic, macro bench |
| model access against transistors | 15 % | not built | | |
| sequencer bench, reset test, flow | 0 errors, 0 unknowns, 0 violations, slack 0 | not built | | |
| reads at 1.45 V (stretch) | 0 errors | 0 | tt | schematic, macro bench at 1.45 V |
| standby array leakage at 85 C (stretch) | reported | 31.6 nA | ff | schematic, leakage bench |
| sense-amplifier offset sigma, untrimmed (stretch) | reported | 15.5 mV (ss 14.4, ff 14.7, sf 15.7, fs 14.7) | tt | schematic, mismatch bench |

All figures come from the `signoff run` that `.ci/run` made on a clean clone of this tree (commit "Corner
thresholds of the bitcell with its 0.25 um pull-up"), which ended SIGNOFF OPEN in 1044 s on 8 cores. The
read energy splits into 5.304 pJ from VDD and under 0.0001 pJ from VDDA, since no cell flips on a read. The
offset sweep leans towards the latch's last decision, as doc/failures.md describes.

The macro bench has since moved its inputs to 0.1 ns after each clock edge, which the input latches do not
hold for (see Ports). Its run at tt on the schematic now reads 126 errors: 96 wrong Q bits and 30 word-line
errors, because each cycle latches the next cycle's address. No access time comes out, the read energy is
5.006 pJ and the lowest bitline reaches -0.046 V. The other rows were not rerun with the new stimulus.

The energy bench splits the read energy of that tt run by block group (schematic, pJ per toggling read, over
reads that latched the wrong row):

| Block group | pJ |
|---|---|
| control | 0.934 |
| io | 0.249 |
| decoder | 0.318 |
| array (VDDA) | 0.000 |
| 16 columns | 1.336 |
| 16 sense amplifiers | 0.623 |
| 16 output latches | 0.402 |
| replica (VDD and VDDA) | 0.661 |
| se_driver | 0.482 |
| total | 5.006 |

Sense enable from the CLK pin for each TM setting, tm bench of the same run (ps):

| Corner | TM = 00 | TM = 01 | TM = 10 | TM = 11 |
|---|---|---|---|---|
| tt | 907 | 1100 | 1285 | 1475 |
| ss | 1428 | 1717 | 2000 | 2280 |
| ff | 674 | 807 | 941 | 1082 |
| sf | 1142 | 1371 | 1584 | 1801 |
| fs | 1143 | 1386 | 1621 | 1855 |

A write made with the TM pins at 00 fires the replica 350 ps after RWL at tt, against 358 ps for a TM = 01
read, so TM never shortens a write (within 10 ps at every corner in the same run).

## Setting up and running

The project needs the machine's EDA tools on the PATH: ngspice 45, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges every figure against the locked limits. Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list. Python 3 with pytest runs the tests.

```
make macro       # the whole macro at the typical corner (signoff sim, about 4 minutes)
make check       # tests, then signoff run on every configuration in signoff/
make energy      # read energy of each block group at the typical corner (about 3 minutes)
make setup-hold  # setup and hold of each input at every corner (about 17 minutes on two cores)
make crossings   # each block's shortest bench at ss and ff, 85 C, 1.6 V (about 6 minutes on two cores)
```

`make corners` prints the thresholds of the bitcell's devices at each corner (doc/corners.md).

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
change 0.1 ns after the edge, as from flip-flops on the same edge. CEN is sampled by the cycle latch itself.
The clock period must exceed the cycle time below.

The setup_hold bench measured the input timing below (`make setup-hold`, on the tree of the replica layout's
merge, with the sense amplifier, replica and SE driver extracted; later changes did not touch the input
latches or their clocks). Times are in ns from the clock edge, taken between the source edges of the pin
drivers, and resolved to 15.6 ps. Setup counts before the edge and hold after it, so a negative figure means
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
driver, while the rows see WLEN two inverters later, so the replica word line RWL leads the far-end word line
by about the detector's and the SE driver's delay. Four replica cells, each storing 0, discharge RBL, and the
TM units add load to it on reads. When RBL falls through the detector's trip in se_driver, the detector sets
the DET latch. Its latch node raises word-line-off (WLOFF) and, through a NOR and two buffer stages, SE. WLOFF
switches off the shared headers over the word-line drivers' pull-ups and turns on a small pull-down in each
row, and DET closes RWL in the replica row, so RBL stops a few hundred millivolts below its trip. The sense
amplifiers resolve, and each out_latch takes SAO or SAOB, so Q changes only on a read.

DET also ends every cycle in control: a read at once, a write after the write extension, whose word line
closes through WLEN because WLOFF and SE act on reads only. The end clears the cycle latch and drops WLEN;
PREB falls about one decoder delay later, lead stages included, so precharge never meets an open word line.
PREB low clears DET, which drops SE and WLOFF, and the input latches reopen. The cycle latch clears itself from
either power-up state, so the macro has no reset pin.

| Timing at TM = 01, addressing and replica benches, SE driver and replica extracted | tt (ps) | ss (ps) | target at tt (ps) |
|---|---|---|---|
| CLK to WLEN | 626 | 1021 | 300 |
| RWL ahead of the far-end word line | 242 | 364 | detector plus SE delay |
| DET after the detector's output (replica bench) | 89 | 142 | about 60 |
| SE after DET (addressing bench) | 203 | 311 | about 60 |
| far-end word line falling after DET | 133 | 184 | 100 |
| read cycle, CLK to the cycle latch clear | 2895 | 4428 | |
| write cycle | 2636 | 4076 | |

These come from `signoff sim signoff/blanktrack.toml addressing replica --corner tt,ss` on this tree. The
targets are the plan's; those missed stand in signoff/pending (det_delay, wl_off_delay). CLK to WLEN waits
for PREB to rise and is noted only, since access has room.

TM acts on reads only. TMS0 = TM0 or a write, TMS1 = TM1 and a read, so a write always sees the default
TM = 01 load and a TM setting never shortens a write.

## Blocks

Each leaf is one SPICE subcircuit of transistors under cells/, with every device given its junction areas and
perimeters. The array and the top level are typed out by the scripts beside them, and signoff's rebuilt check
holds the committed netlists equal to fresh ones. Wire loads between blocks sit in the top level at 0.15 fF per
um of route.

| Cell | File | Contents | Transistors |
|---|---|---|---|
| bitcell | cells/bitcell.sp | 6T cell: pull-down 1.26/0.15, access 0.42/0.20, pull-up 0.42/0.25 | 6 |
| array | cells/array.sp (cells/array.py) | 16 x 16 bitcells with word-line and bitline wire | 1536 |
| column | cells/column.sp | precharge and equalize, write driver | 9 |
| sense_amp | cells/sense_amp.sp, layout/sense_amp.tcl | latch with pfet isolation, footer on SE, SE-gated outputs | 17 |
| decoder | cells/decoder.sp | WLEN lead stages, NAND3 predecode, NOR2 rows, two-stage WL drivers under word-line-off headers, replica row closed by DET | 210 |
| control | cells/control.sp | clock buffer, CKB, cycle latch, PREB, WLEN, WE, LEN, write extension | 82 |
| io | cells/io.sp | clocked input latches for A, WEN, TM and D, TM select | 324 |
| out_latch | cells/out_latch.sp | NOR latch set by SAO and reset by SAOB, Q driver | 10 |
| replica | cells/replica.sp, layout/replica.tcl | 4 replica and 12 dummy cells, RBL precharge, TM switches and load units | 110 |
| se_driver | cells/se_driver.sp, layout/se_driver.tcl | detector with its footer, DET latch and driver, word-line-off NOR, SE NOR and buffer | 26 |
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
| macro | the whole macro, 16 cycles from a set cycle latch, and a second decoder stepped through all 16 addresses (99.5 ns) | errors and its five counts, access_ns, read_energy_pj and its VDD and VDDA shares, bitline_min_v | 6 (5 corners, and 1.45 V at tt) | about 2.5 min |
| mismatch | control, io, decoder with its replica row, replica, se_driver, the critical column's 16 cells, column and sense amplifier, 15 more sense amplifiers on SE, one more sense amplifier for the offset (20.9 ns) | split_mv, failures, sa_offset_mv | 200 (40 samples at 5 corners) | about 25 s |
| tm | control, io, decoder, replica, se_driver and 16 sense amplifiers; TM stepped 00 to 11 through its latch, then a write with the TM pins at 00 (32 ns) | se_ps_tm00 to se_ps_tm11, step_min_ps, det_ps_read_tm01, det_ps_write_tm00 | 5 | about 1 min |
| snm | two copies of the bitcell at read bias, each with one storage node forced along Seevinck's rotated axes (DC) | read_snm_mv | 5 | about 1 s |
| leakage | the array and 16 columns in standby (transient, 85 C) | array_na | 1 | about 35 s |
| vth | one bitcell at read bias | device thresholds | none (`make corners`) | about 1 s |
| energy | the macro bench on a top level with a 0 V source in the supply of each block group | energy per toggling read of each group, total_pj, supply_pj | none (`make energy`) | about 2.5 min |
| setup_hold | control, io and decoder, with gate and wire loads for the rest, one cycle from a clear cycle latch (4.5 ns) | the levels each input class latched, wordline | none (`make setup-hold`, 385 runs) | about 6 s |
| datapath, addressing, decoder, replica | one block group each, on its own stimulus | block timings and error counts | none | under 2 min |

The CPU times come from `signoff sim` runs of the schematic on this 8-core machine. CI runs the row benches
in parallel, about 110 CPU minutes in all, most of it in the mismatch samples.

The macro and mismatch benches limit the time step to 50 ps. With a 10 ps limit they took about three times
as long: the macro at tt read 1.480 ns against 1.511 ns with 50 ps and the same errors and read energy
(5.302 and 5.304 pJ), and the mismatch bench at ss without mismatch split 1587.8 mV against 1586.3 mV.

The macro bench writes and reads rows 0, 5, 10 and 15 with every bit both ways, from inputs driven through
sky130_fd_sc_hd__buf_2 cells, with each Q loaded by a sky130_fd_sc_hd__inv_1 and 5 fF. The inputs take the next
cycle's levels 0.1 ns after each clock edge (INPUT_DELAY_NS), so every cycle tests the hold time. Its cycle list
lives in benches/sequence.py, which also types out the stimulus, and benches/macro_post.py reads the run's
waveform table and prints the errors, the access time, the read energy and the lowest bitline. errors adds five
counts: wrong Q bits at the end of each read, word lines that rose when they should not have or did not rise
when they should (every cycle of the macro), the same for a second decoder stepped through all 16 addresses
beside the macro, word lines that rose twice in one cycle, and word lines above VDD/2 while PREB was below it.
bitline_min_v is the lowest of the 32 bitlines over all reads, and bitline_min_v_cycleN the lowest in read
cycle N.

The energy bench is a copy of the macro bench whose top level comes from energy_netlist() in
cells/blanktrack.py (built into build/netlists by `make netlists`). There every block group draws from its own
supply net through a 0 V source, and benches/energy_post.py prints the energy per toggling read of each group.
It fails if the groups together differ from what the supplies deliver by more than 1%, so a block left out of
the groups cannot go unnoticed. The tt run above gave 5.00582 pJ in all, against 5.00584 pJ from the macro bench.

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

## Sign-off

signoff/blanktrack.toml includes signoff/blanktrack.limits.toml, a copy of the locked limits, and lists the leaf
cells, the benches and the rebuilt views. `.ci/run` installs pytest and runs `make check`.

## Documents

- doc/design_review.rst: the review of the plan, with the runs that cover each finding.
- doc/failures.md: the design failures met so far, with cause and fix.
- doc/corners.md: the bitcell's device thresholds at each corner, and each block's shortest bench at the
  crossings of the operating range.
