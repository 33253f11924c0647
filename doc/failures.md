# Design failures

Each note gives the symptom, the cause and the fix, in the order the failures were met.

## Sense amplifier reset Q during writes
- Symptom: in the datapath bench, Q flipped on a write cycle.
- Cause: a write pulls one bitline to ground, and the sense nodes follow it through the isolation pfets
  while SE is low, so a plain output inverter raised SAO or SAOB.
- Fix: SAO and SAOB are NOR gates of a sense node and inverted SE, so both stay low until SE rises.

## Pull-up leakage at ff and 85 C
- Symptom: the leakage bench read 937 nA at ff and 85 C.
- Cause: the 0.42/0.15 pull-up leaks about 3.6 nA a cell there.
- Fix: pull-up lengthened to 0.25 um, which gives 31.6 nA and keeps writes at fs within about 200 ps
  (datapath bench, 20 mismatch samples). The replica cells follow the same length.

## Bitcells metastable at the operating point
- Symptom: cells sat at q = qb = 0.69 V through a whole transient at ss.
- Cause: the operating point of a symmetric latch with no drive is its metastable point.
- Fix: every bench gives each cell and latch an initial condition.

## io miswired in ngspice
- Symptom: every high output of io sat near 1.2 V, with no error printed.
- Cause: ngspice 45 miswires a subcircuit of more than 100 ports when the deck has a `.param`, which signoff
  always adds. io had 103 ports, and its VDD port was replaced by the parameter.
- Fix: the output latch became its own cell, out_latch, instanced once a bit; io now has 55 ports.

## Macro operating point never converged
- Symptom: the macro bench spent over ten minutes in gmin stepping and never reached the transient.
- Cause: the bench starts with the cycle latch set, and a set latch has no DC solution because the replica
  event clears it. The self-timed loop is an oscillator at DC.
- Fix: the macro bench starts from initial conditions with `uic` (every cell, latch and the cycle latch are
  given), which is also a true power-up.

## Measures run twice
- Symptom: figures printed as none, with "insertnumber: fails" in the log.
- Cause: a `.control` block with `run` beside `.meas` lines runs the analysis twice under signoff's
  compatibility mode, and the second pass fails.
- Fix: benches with `.meas` have no `.control` run; the macro bench, which writes a table from `.control`,
  has no `.meas`.

## Read energy over the limit
- Symptom: the macro bench reads 5.30 pJ a read at tt against the 3.5 pJ limit. The split at SE is 1.7 V
  (mismatch bench at tt, nominal), so the bitlines are almost fully discharged when SE fires.
- Cause: a cell sinks 142 uA at tt, so a 25 fF bitline falls at about 5.7 V/ns. At TM = 01 SE fires about
  260 ps after the far-end word line (tm and addressing benches), and the word line closes about 400 ps after
  DET. Per supply branch at tt, one toggling read takes 1.36 pJ in the columns, 0.89 in control, 0.73 in the
  sense amplifiers, 0.66 in the replica, 0.56 in the output latches, 0.54 in the SE driver, 0.32 in the
  decoder and 0.23 in io (a copy of the macro run with one ammeter a block, 33 to 39 ns).
- Attempt 1: SE closed the open word line through a NAND2 in each word-line driver, and DET closed RWL in the
  replica row. The macro read 5.56 pJ at tt, higher, because the bitlines were already discharged when SE
  rose and the kill net added 16 gate inputs that switch every read. Reverted.
- Attempt 2: DET became a latch, word-line-off entered the word-line drivers through shared headers, the
  replica row closed from DET, the replica went from eight cells to four with smaller units, and the
  precharge devices and PREB driver were halved. The macro bench read 5.04 pJ at tt on the schematic. The
  energy bench, with the sense amplifier, replica and SE driver extracted from their first drawings, read
  6.02 pJ: 1.43 columns, 1.32 SE driver, 0.86 control, 0.83 sense amplifiers, 0.57 output latches, 0.39
  replica, 0.34 decoder, 0.28 io.
- Attempt 3: the sizing function's sizes (units about half as large, the SE chain a third), a footer on the
  detector that stops its crowbar current once DET is set, and wider word-line-off headers. The energy bench
  read 5.38 pJ at tt on the schematic: 1.21 SE driver, 1.11 columns, 0.88 control, 0.66 sense amplifiers,
  0.57 output latches, 0.37 decoder, 0.31 replica, 0.28 io.
- The final tree (the sizing function's sizes with the drawn blocks' wiring, the rows' WLEN lead stages,
  the sense amplifier, replica and SE driver extracted) reads 6.39 pJ in the energy bench at tt: 1.49 SE
  driver, 1.42 columns, 0.87 control, 0.83 sense amplifiers, 0.56 output latches, 0.47 decoder, 0.46
  replica, 0.28 io. The drawn blocks add about 1 pJ over their schematics, most of it on SE, detb and the
  sense amplifiers' inputs.
- Why it stays open: a TM step that keeps 90 ps at ff is about 125 ps at tt, where the cell slews its
  bitline at about 5.5 V/ns, so the split at TM = 01 is near 1 V (least of 40 samples 928 mV, mismatch
  bench at tt on the schematic) and the columns take over 1.1 pJ. The SE driver charges 16 sense-amplifier
  inputs (about 100 fF with the SE wire), the word-line-off net (about 80 fF) and its own latch node, which
  carries the word-line-off pull-up (about 60 fF), every read: about 1.0 pJ before any short-circuit
  current. Reaching 3.5 pJ needs a smaller word-line-off net (driven from DET's buffer, not from the latch
  node) and a weaker cell, which lowers the swing of each step; both change the array and the replica
  together and are listed as pending.
- Attempt 4: a faster close (see "Closing chain slower than planned" below). The latch, DET driver and
  word-line-off at their largest (20 um set device, 7/14 DET driver, 22 um word-line-off pfet behind a 44 um
  header, 3 um row pull-downs, SE stages a fanout of four with the drawn loads) read 6.74 pJ (macro bench at
  tt): the SE driver took 1.86 pJ against 1.49, and the columns 1.36 against 1.42. The tree keeps the
  12 um set device and 5/10 DET driver, with only the settled headers and the pull-downs widened: 6.42 pJ,
  1.58 SE driver and 1.35 columns (energy bench at tt). Closing the word line about 45 ps sooner saves
  less in the columns than the wider close path costs.

- Attempt 5, the read path redesigned to the plan's net budget: the 0.42/0.60 cell with a 0.42/0.30
  pull-up in the array, replica and dummies; a latch-type sense amplifier with the bitlines on its gates
  into a NAND output latch; word-line-off through each group's gate on DET, so only the selected group's
  header and pull-downs switch; a DET latch whose node drives only DET's inverter and SE's NOR; two replica
  cells with 0.68/1 units and 3.91 um switches, so RBL stops about 0.3 V below the trip; SE after the word
  line's fall. The energy bench (`make energy` at tt, sense amplifier, replica and SE driver extracted,
  commit "Replica and SE chain at the sizing function's sizes") read 4.44 pJ, with these budget lines:

  | Line | pJ | budget |
  |---|---|---|
  | bitlines | 0.38 | 0.35 |
  | sense amplifiers, outputs included | 0.88 | 0.45 |
  | SE net (228 fC) | 0.41 | 0.30 |
  | output latches and Q | 0.38 | 0.40 |
  | word lines and RWL | 0.26 | 0.25 |
  | decoder, group gates and lead | 0.47 | 0.35 (with word-line-off) |
  | replica bitline and units | 0.16 | 0.20 |
  | detector, latch node and DET | 0.31 | 0.25 |
  | control | 0.88 | 0.50 |
  | input latches | 0.27 | 0.20 |
  | other | 0.04 | 0.05 |

  The bitlines, output latches, word lines and replica meet their lines. The sense amplifier keeps 1.0/0.3
  input and cross-coupled pairs for its offset (sigma 20.8 mV from 40 samples at tt, extracted), and its two
  full-swing outputs with their wiring cost about 55 fJ a column; control and the input latches were left at
  their sizes.

- Attempt 6, the sense amplifier alone (a trial branch, not in the tree): a redrawing with the two outputs
  meeting in the middle and SE on one metal1 line, and a 0.5 um footer, cut its SE load from 6.89 to 5.91 fF a
  column and its energy from 60.0 to 57.6 fJ (sense_amp bench at tt, extracted), and the read from 4.437 to
  4.358 pJ (`make energy` at tt), with every sense_amp row met at five corners and the offset sigma at 20.8 mV
  (40 samples at tt). Screened on edited copies of the extracted netlist: without the inner precharge pair, or
  with one equalizing pfet in its place, the amplifier kept its last decision through a whole offset ramp; a
  0.42 um footer decided in 442 ps at ss and 85 C against the 400 ps row; output latch inputs removed failed
  to set at ss and sf; 1.2/0.25 latch nfets cost more in junctions than they saved. With every wire removed
  the bench still reads 46.9 fJ, most of it the channel charge of the 0.3 um2 pairs that hold the offset,
  so the 28 fJ a column that the budget allows is out of reach at this offset.

- Attempt 7, control and the input latches alone (a trial branch on the tree before the sense amplifier and
  replica changes, not in this tree): minimum devices on the clock buffer, cycle latch, PREB, LEN and WLEN
  gates, the data latches on their own write-only clock, and PREB held by itself behind a two-stage
  long-device WLEN delay. The energy bench at tt on that branch's final commit read control 0.533 pJ against
  0.838 and the input latches 0.216 against 0.265, 5.157 pJ in all against 5.521 on its base; its macro bench
  read 0 errors at every corner and at 1.45 V at tt, with hold at most 0.062 ns. Its timing and the macro at the
  other corners were run on that branch only; the change waits to be brought onto the redesigned read path,
  where the same saving would leave about 4.1 pJ.

## Offset sweep voided every sample at ss
- Symptom: all 40 mismatch samples at ss gave no figures. The offset sense amplifier never read 1 on its
  ramp, and the failed measure voided the split and failure figures of each run with it.
- Cause: SE was low for only about 0.25 ns between firings at ss, so the sense nodes had not recovered from
  the last decision (0.29 V against 1.55 V) and the latch kept deciding 0.
- Fix: one firing a ns, 25 fF on each input as a bitline would give, and the offset measures listed as
  allowed to fail, so an offset beyond the ramp costs only its own figure. With SE high 0.4 ns of each ns, a
  rising and a falling ramp still flipped at +11 and -11 mV at ss without mismatch, and the offset figure
  carries that lean.

## Static keepers in the input latches fought the pins
- Symptom: with the input latches shut from the clock buffer's phases, latches with a static jam keeper
  were written only where the pin driver overpowered the keeper, and the macro bench read wrong words.
- Cause: a jam latch's keeper is always on, so the transmission gate and the keeper fought every time the
  latch was written.
- Fix: each latch's keeper is clocked (its feedback gate opens only while the latch is shut), so the pin
  never fights it.

## Input latches closed late behind a loaded clock pin
- Symptom: with the inputs moving 0.1 ns after CLK rises, the macro bench's latches took the next cycle's
  address at tt.
- Cause: the CLK pin now carries every input latch's clock gate (about 100 fF with its wire), and the
  sky130_fd_sc_hd__buf_2 pin driver made its edge about 0.2 ns slower than the data pins' edges.
- Fix: the benches drive CLK from sky130_fd_sc_hd__clkbuf_8, as a clock tree would; the data pins keep
  their buf_2 drivers.

## Data latches followed D after a write at ss
- Symptom: the addressing bench counted 16 errors at ss, every data latch holding the new D value at
  12.5 ns where the written word was expected.
- Cause: D changed at 6.0 ns, inside the write cycle at ss (3.6 ns long). When LEN reopened at the end of
  the cycle, the data latches and the WEN latch opened together, and the data latches passed D until the
  latched WEN shut their series device.
- Fix: none in the circuit, since the data latches only matter on a write, whose data is held from CLK. The
  bench now moves D at 7.5 ns, after the write cycle has ended at every corner (4.1 ns long at ss once the
  word lines' lead stages were added), which is what its check means to test.

## Word line cut before full swing at TM = 00
- Symptom: the addressing bench flagged the read at TM = 00, whose far-end word line peaked at 1.01 V at ss
  instead of reaching 0.9 VDD.
- Cause: at TM = 00 the replica trips within about 100 ps of the replica word line, and the replica row
  leads the far-end word line by about 190 ps at tt and 300 ps at ss, so word-line-off arrives while the word
  line is still rising. This is the stress setting working as intended, since it makes the smallest split.
- Fix: the bench prints the TM = 00 word line's peak (wl_tm00_peak_v) and asks only that it pass VDD/2.

## Energy bench stalled under KLU
- Symptom: `make energy` had not finished after 30 minutes at tt (ngspice's time-out), where the macro bench
  takes about three.
- Cause: the copy of the macro with a 0 V source in each block's supply crept through its time steps under
  the KLU solver; the same 12 ns of it ran in 76 s under ngspice's default sparse solver.
- Fix: the energy bench leaves out `.option klu`.

## Read SNM bench passed a cell that a read upsets
- Symptom: with the left pull-down's gate typed on its own drain, the snm bench still printed 370 mV of
  read SNM at tt, close to the correct cell's 426 mV.
- Cause: the bench took the widest gap between the two curves anywhere along the diagonal. A cell with a
  single crossing has wide gaps on either side of it, which are no eyes.
- Fix: each lobe is searched only between the middle crossing and its neighbours, and a missing lobe counts
  as no margin. The correct cell reads the same figures as before at all five corners, and the faulty one
  reads under 0.1 mV, which the planted fault bitcell_pull_down_gate now holds.

## Decoder word line slow at ss
- Symptom: the decoder bench counted 16 errors at ss and 1.6 V, at -20 C and at 85 C: the addressed word
  line was at 1.11 V and 1.33 V 1 ns after WLEN, against 0.9 VDD (`make crossings` and the decoder bench at
  the ss corner, schematic).
- Cause: each driver's 4 um pull-up ran through its group's 3 um word-line-off header in series.
- Fix: 6 um headers and 8 um driver pfets; the decoder bench then reads 0 errors at ss.

## Flipped cell in the operating point
- Symptom: at ff the operating-point bench gave about 0 uA of read current with the word line lowered.
- Cause: the DC solution had flipped the bitcell to its other state; a nodeset only hints.
- Fix: the read current is taken from a plain access and pull-down stack with the pull-down's gate tied to the
  supply.

## Switch capacitance missed by the sizing function
- Symptom: its first cut predicted a 95 ps step at ff where the schematic gave 88 ps, and its TM = 00 splits
  were wrong.
- Cause: the switch pair's on-state channel and off-state overlap were not counted.
- Fix: both are measured in the operating point.

## DET cleared too slowly at ss after resizing
- Symptom: in the SE driver's own bench at ss, SE, WLOFF and DET were still high at the end of the 1.4 ns
  precharge window, on the schematic and extracted.
- Cause: the sizing function had doubled detb's load, but the 1 um clear pfet, which it does not size, stayed.
- Fix: a 3 um clear pfet, which the function now counts as a fixed load on detb.

## Drawn wiring slows the SE chain
- Symptom: RBL to SE in the SE driver's bench is 14 % slower extracted than on the schematic at tt, and
  22 % with the sense amplifiers extracted as well.
- Cause: 2 to 3 fF of wiring on se_a and se_b, which carry only a few fF of gate load, 12 fF on detb, and
  3.2 fF more on each sense amplifier's SE input.
- Fix: the sizing function carries these as fixed loads, taken from the extractions.

## RBL coupled to the TM loads inside the switches
- Symptom: the replica's first drawing at the function's sizes put 19.7 fF more on RBL than the schematic at
  TM = 00, 4.6 fF of it to load0 and load1.
- Cause: the generator's metal 1 along every diffusion faced the load strips 0.25 um away in each finger, and
  a long metal 2 jog and spine added more.
- Fix: switches beside the column with a short metal 2 stub for each band, and metal 1 on opposite halves of
  RBL and its neighbours; RBL then carried 14.75 fF more than the schematic.

## Stress split out of its window on the drawn core
- Symptom: the least split of 40 samples at TM = 00 at tt should lie between 60 and 120 mV.
- Attempt 1: eight replica cells sized by hand: 308 mV nominal (mismatch bench, schematic).
- Attempt 2: the sizing function on the schematic: 55 mV, then 100.6 mV least of 40 (schematic), and 113 mV
  after the decoder's headers were widened. With the replica and SE driver drawn, the same sizes gave 540 mV,
  because RBL carries about 15 fF more and the SE chain is about 40 ps slower.
- Attempt 3: the rows' WLEN delayed by two inverters behind the replica row, and the function given the
  drawn blocks' wiring: it predicts 94 mV, and the extracted core gives 423 mV least of 40 (mismatch bench at
  tt, 40 samples).
- Attempt 4: two more inverters (0.42/0.84) in the rows' WLEN lead, so the far-end word line opens later
  behind the replica row: 70.5 mV least of 40 at tt (mismatch bench on the read path, drawn blocks
  extracted), 764 mV at TM = 01, and 798 and 1017 mV least of 8 at fs and ss; the macro at tt read 0 errors
  in 1.753 ns and 6.28 pJ. The sizing function, given the four-stage lead, asks for 20 um switches and
  1.5/1.0 units in place of the drawn 17.65 um and 1.9/1.0, so the change waits for the function's refit
  and a new drawing of the replica, and is not in the tree.
- Attempt 5: the closing chain made faster (below), and the function's split, DET and word-line-off ratios
  refitted to the extracted runs of attempt 3's sizes (least split 343 mV of 93.9 predicted, ratio 3.65).
  The function then gave 15.61 um switches and 2.24/1.0 units (drawn at 15.62 um, four fingers on the 5 nm
  grid): 233 mV least of 40 at tt (mismatch bench, drawn blocks extracted), 922 mV at TM = 01. The
  function predicted 25 mV for these sizes, so the ratio moved from 3.65 to 9.3 between two runs.
- Open: near the window the function's predicted split is a small difference of two large times, so a
  ratio does not carry it from one set of sizes to the next; measured less predicted was 249 and 208 mV in
  the two runs, and an offset of that size puts the window out of the switch's reach (the function's
  least split at TM = 00 is under 25 mV for any switch up to the drawn width). The lead of attempt 4 is the
  lever that reached the window; it needs the function to size the lead as well. Listed as pending with the
  best figure in the tree.

## Replica fall guard missed at ss and 85 C
- Symptom: the replica block's own row fall_tm01 reads 457.8 ps at ss and 85 C against its 450 ps guard,
  extracted.
- Cause: the function's wider switches (17.65 um) carry more RBL-side capacitance at TM = 01.
- Fix: the refitted sizing function narrowed the switches to 15.61 um (drawn 15.62 um) with 2.24/1.0 units;
  the row reads 438.1 ps at ss and 85 C (replica configuration, extracted), and its pending row is gone.

## Mismatch bench clocked faster than the cycle at ss
- Symptom: the CI run on the tree with the rows' lead stages failed the split row at ss (every sample at
  -1574 mV or near it) and failures_1v6 (2 in every sample).
- Cause: the bench's clock ran at 4.6 ns, while a read at ss now takes about 4.4 ns from CLK to the cycle
  latch's clear (addressing bench), and precharge had no time left before the next edge.
- Fix: the bench runs at the macro bench's 6 ns period; at ss without mismatch it splits 1492 mV at TM = 01
  with no failure.

## CI over its CPU budget
- Symptom: .ci/run took 311.5 CPU minutes on 8 cores against the 160 that a 2-core machine allows; the 200
  mismatch samples took 245 of them at about 74 s each.
- Cause: ngspice's subcircuit expansion grows with the square of the device count, since every SKY130 MOS is
  a subcircuit with 48 model bins that each instance copies: 100 devices expand in 0.5 s, 400 in 3.1 s and
  1,600 in 47 s. The mismatch bench held 1,381 devices (the whole io and decoder and 17 drawn sense
  amplifiers), and took 42 s to expand, 11 s to parse and 37 s to simulate on one thread. The decks did
  not set num_threads, so ngspice also ran two threads each.
- Fix: io and decoder became levels of leaf cells (in_latch, data_latch, tm_select, latch_enable,
  predecoder, wl_driver, row_timing; netgen matches each level to its old flat netlist), and
  benches/read_path.inc builds the critical row and column from those leaves, with the rest of the macro
  as kit-device gate loads at the same sizes and the drawn sense amplifier's wiring as a capacitor. The
  mismatch bench then holds about 720 devices and takes about 25 s a sample; the tm bench uses the same
  path (37 s a corner against about 3 minutes). Every configuration sets num_threads=1.
- Check: without mismatch at tt the new path gives 1448 mV of split at TM = 01 and 566 mV at TM = 00
  against 1486 and 639 mV on the old bench, which lacked the fifteen idle columns' precharge and write
  gates on PREB and WE; word line to SE is 307 ps against 312 ps. tm_step at tt and ff is 120.7 and
  85.4 ps, as before (tm bench, schematic of the periphery with the drawn blocks extracted).

## Drain capacitance probe at zero drain bias
- Symptom: sizing/oppoint.txt changed its pfet drain capacitance by 2.6% at tt, ff and fs when the decoder
  became a level, while every other figure stayed the same.
- Cause: the probe's pfet has drain, source and gate at VDD, where BSIM4 picks its source and drain by the
  sign of a vanishing Vds, so numerical noise of a different matrix order flips the charge partition.
- Fix: none needed for the sizes (tests/test_sizing_cells.py still passes); the file was rebuilt.
- Later: the same probe moved 6 % (0.678 to 0.719 fF/um at tt) when an unrelated instance left the deck,
  so the operating-point bench now takes drain capacitance at mid-rail.

## Sequencer's compare missed the slow corner
- Symptom: the flow missed setup at the slow corner by 0.47 ns (ss_n40C_1v60, 5% derate, 6 ns clock), on the
  path from Q[11] to FAILBITS[11]; an or4_1 of fanout 1 took 1.46 ns there.
- Cause: Q arrives 3.0 ns into the cycle after the read, and the 16-bit compare fed FAIL, FAILCOUNT, FAILBITS
  and FAILA in that same cycle, which needed 3.6 ns in the 3.1 ns left. Leaving out the four-high stacks only
  moved the miss to or3_1 (-0.14 ns).
- Fix: Q ^ expected is registered with its valid, address and last-read flags, and the results follow one
  edge later, so DONE rises at the 162nd edge. The flow then gave 0.19 ns at slow and 0.20 ns at fast.

## Sequencer's first March runs
- Symptom: every command came out of order, and a second run took 223 cycles instead of 160.
- Cause: WEN was driven as the inverse of the read flag, and the start edge forced the position to zero only
  through a mux, so the element register kept the previous run's last element.
- Fix: WEN follows the read flag, and every launch writes the muxed position back.

## Word line closed before SE
- Symptom: in the chain bench an inverter-chain SE, tuned to fire with the replica's SE at tt, sees the same
  split as SE within 14 mV at every corner, although it fires 57 ps late at ss and 40 ps early at fs.
- Cause: word-line-off closes the far-end word line 87 to 166 ps before SE rises, so the split is frozen by
  DET's word-line-off branch while the bitline already sits at 0.18 to 0.42 V, and SE only samples it.
- Fix: none yet. The bitlines swing that far on every read (the columns draw 1.42 of the 6.39 pJ a read); the
  datasheet says so beside the chain table.
- After the closing chain's change (3 um row pull-downs, the settled pfets widened) the word line closes 93 to
  167 ps before SE, with the bitline at 0.31 to 0.64 V (chain bench, every corner); the columns draw 1.35 of
  6.42 pJ.

## Operating point of the model's block runs at ff
- Symptom: at ff and -20 C every block deck of the model bench went through dynamic gmin stepping, and the
  replica deck's four operating points took 41 s.
- Cause: the latch loops of control and the DET latch start near their metastable points.
- Fix: `.option gminsteps=0 srcsteps=0` goes straight to the transient operating point, 25 s, with no delay
  moving by more than 2 ps.

## Addressing bench's power-up case at ff
- Symptom: the addressing bench counted 3 errors at ff under signoff's settings: the control block powered up
  clear left idle, and the one powered up set cleared only 4268 ps into the run (43.7 ps at tt).
- Cause: the bench took an operating point through the self-timed loop, which has none; at ff gmin and
  source stepping failed, and the transient operating point left the power-up latches unsettled. Started
  from the initial conditions, the only excursions were in the first 0.5 ns, while the other nodes settled.
- Fix: the bench starts from its initial conditions (uic) and judges the idle block from 0.5 ns on. It then
  counts 0 errors at tt and ff, with every timing figure as before (DET to word line falling 133.35 ps at tt),
  and the block powered up set clears at 1320 ps at tt and 966 ps at ff, after its first replica event
  (addressing bench, tt and ff).

## Closing chain slower than planned
- Symptom: at tt (replica bench, SE driver extracted) DET rose 89 ps after the detector's output, SE 193 ps
  after DET, and the far-end word line fell 133 ps after DET, against about 60, 60 and 100 ps.
- Cause: all three hang on the latch node, which drives DET's inverter, word-line-off's NOR (20 um pfets on
  detb and wenlb in series) and SE's NOR; once word-line-off rose, the row's 2 um pull-down fought the
  driver's pfet until the header turned off and drained the header node through it, 102 ps from
  word-line-off to the far-end word line (schematic).
- Attempt 1 (schematic sweeps, replica bench at tt): the latch, footer, DET driver and word-line-off widths
  gave at best DET 66.8 ps after the detector (a 16 um set device) and the word line 88 ps after DET (24 um
  word-line-off pfet, 48 um wenlb pfet, 24 um footer, 3 um row pull-downs; 4 um pull-downs gained 1 to 4 ps
  more). Wider SE stages, up to a 6.72 um wenlb pfet, 3.36 um detb pfet and three 3.5/7 last stages,
  brought SE to 119 ps after DET.
- Attempt 2: the sizing function with the NORs' wenlb pfets at twice their detb partners (that gate settles
  at the clock), its latch grid opened to a 20 um set device and a 7/14 DET driver, the SE stages a fanout
  of four with the drawn loads, and 3 um row pull-downs: DET 79.8 ps, SE 162 ps and the word line 99.3 ps
  after DET at tt (replica bench, extracted), but the read took 6.74 pJ against 6.41. A footer at twice the
  set device had also lengthened the read cycle by 0.13 ns (addressing bench), since PREB starts every
  column's precharge.
- Attempt 3, in the tree: the grid back to a 12 um set device and a 5/10 DET driver, the footer equal to the
  set device, SE's stages as before, the wenlb pfets at twice width (40 um for word-line-off, 3.36 um for
  SE) and 3 um row pull-downs: DET 89.6 ps, SE 172 ps and the word line 101.2 ps after DET at tt (replica
  bench), 101.6 and 141.2 ps at tt and ss in the addressing bench, 6.42 pJ a read.
- Why they stay open: DET is two stages from a trip node that must stay light, through a latch node that
  carries about 70 fF extracted; SE is three stages into about 165 fF of sense-amplifier inputs and wire
  from that same node, which puts it near 110 ps after DET at tt even with its first input doubled; and
  every width that shortens them is charged on every read. det_delay, se_delay and wl_off_delay stay in
  signoff/pending with these figures.

## Wider switches split by the layout generator
- Symptom: the replica drawn with 20 um switches in four fingers failed LVS (4 more nfets and pfets, RBL
  short of four diffusions); at 18 and 19 um each switch came out 16 um wide.
- Cause: not found; fingers up to 4.41 um draw as expected, and eight 2.5 um fingers came out 2 um each.
- Fix: none needed for the sizes in the tree (15.62 um in four 3.905 um fingers).

## RBL stub beside a bitline via
- Symptom: with 15.6 to 15.72 um switches the replica failed DRC on metal 2 spacing (met2.2, m2.2) at the
  second load band's RBL stub.
- Cause: the stub landed 0.14 um from a replica cell's bitline via, both RBL, leaving a notch under the
  spacing rule.
- Fix: replica.tcl fills the gap between a stub and a bitline via closer than 0.5 um.

## Addressing bench's first edge inside the power-up cycle at ss
- Symptom: since the bench started from its initial conditions, it counted 15 errors at ss: the first write
  ended 0.6 ns after its edge, and the det_to_we figure was missing.
- Cause: the cycle latch powered up set runs a read cycle, which at ss clears the latch at 2.0 ns, returns
  precharge at 3.2 ns and drops SE at 4.1 ns; the first edge came at 3 ns, inside it.
- Fix: every pin event and window moves 2 ns later, so the first edge comes at 5 ns; 0 errors at tt, ss
  and ff. The datasheet asks for 5 ns from a settled supply to the first edge.

## CI over its CPU budget with eight simulations at once
- Symptom: two CI runs of the closing chain's merge took 163.1 and 162.6 CPU minutes on 8 cores against the
  160 that a 2-core machine allows, the second with nothing else on the machine; the 200 mismatch samples
  took 102.5 of them.
- Cause: signoff runs as many simulations as there are cores, and side by side they share the memory bus:
  eight mismatch samples at tt took 30.0 s of CPU each at eight at a time and 24.5 s at four at a time, and
  19.4 s one at a time, 2.3 % more than the tree before the closing chain's change (four samples each, one
  at a time).
- Fix: `make signoff` passes -j with the machine's core count up to four. The CI run of commit fb787b9 then took 128.4 CPU
  minutes and 2318 s of wall time, with every figure as before.

## Word-line-off through a request net
- Symptom: with word-line-off reaching only the selected group, the far word line fell 366 ps after DET at
  tt (mismatch bench, nominal, schematic), against SE 248 ps after DET.
- Cause: the first cut kept a word-line-off request from a NOR on the latch node, then a NAND3 of the
  request and the group's address bits and three inverters, so the header went off before the pull-downs.
  Sky130's inverters at a fanout of three take about 40 ps at tt, and the request's series pfets were slow
  into four NAND inputs and the wire.
- Fix: the group's address bits and WENL are decoded statically from the clock, so the timed path is DET,
  one NAND2 and one inverter on the pull-downs; the header's inverter is twice as strong on half the load,
  so it turns off first. DET to the far word line falling is then about 200 ps at tt, and SE follows the
  word line's fall by 55 to 76 ps (mismatch bench at tt, 40 samples, schematic).

## Detector tripping far below VDD/2
- Symptom: with a 0.84/1.68 detector RBL stood at 0.61 V when the detector's output crossed VDD/2 at TM = 01
  and fell on to 0.08 V (mismatch bench at tt, nominal, schematic).
- Cause: a 1.68 um pfet with little overdrive near the trip charges the set device's gate slowly, so the
  output lags RBL by tens of millivolts a picosecond.
- Fix: a 3.36 um pfet and a 3 um set pair: RBL stands at 0.73 V at the trip and stops at 0.28 V. It does
  not yet stop within 0.3 V of the trip, because the close runs through DET and the replica row (about
  140 ps at tt); that is in signoff/pending.

## Replica wells with the longer pull-up
- Symptom: the replica drawn with 0.30 um pull-ups failed nwell.2a (well spacing) in Magic and KLayout at
  eight places on the column's left edge.
- Cause: the pull-ups' own wells now reach 0.17 um past the cell's edge, beside the VDDA rail's well.
- Fix: the rail's well starts at the pull-ups' well edge, so the two merge.

## Energy bench's per-net saves
- Symptom: saves placed before or in a sourced ngspice script were gone at the run, and ngspice saved every
  node; a pfet's id stayed positive with its drain above the supply; ngspice has no sgn().
- Cause: ngspice 45 clears the save list when a sourced script ends, and BSIM4 gives id as a magnitude.
- Fix: the saves, the run and the write sit in one script, the sign comes from vds and the drain's place in
  the instance line, and 2*pos(vds)-1 stands in for sgn().

## Operating point of the sizing bench at ff
- Symptom: the cell read 16.8 uA at ff instead of about 120 uA, and the cell's word-line gate load read
  0.73 fF there against about 0.98 fF at the other corners.
- Cause: gmin stepping for the decoder's operating point dropped the cells' nodesets.
- Fix: the decoder is powered down while the cells are read.

## Sizing function's stress split on the drawn replica
- Symptom: at the function's sizes (k = 4, a 0.42/1 base device, 1.34/1 units, 7.72 um switches) the
  extracted read path split 321 mV at TM = 00 at tt, nominal (mismatch bench), where the function
  predicted 164 mV and aimed its least of 40 at 90 mV.
- Cause: the closed forms miss the drawn replica's fall by about 15 % and the DET latch by about 25 %, and
  place the rows' word line 35 ps early; together about 46 ps of word-line pulse, which near the window is
  over 100 mV of split.
- Fix: the function no longer places the stress split. It sizes the switch by the 10 ps R_on C_unit rule,
  the unit for a 95 ps least step at ff and k as the least that keeps the TM = 01 row, and takes the rows'
  lead and the base load as drawn inputs, set from recorded mismatch runs at tt. It then gives k = 2.

## Write word line over precharge after the lead grew
- Symptom: the macro bench counted 8 precharge-overlap errors at every corner, one for each write.
- Cause: a write's word line closes through WLEN, and control's PREB wait copies the rows' path with a
  delay line; the rows' lead grew from two stages to eight and the copy did not.
- Fix: the delay line grew with the lead (fourteen stages, three of them long). It still misses at 1.45 V
  (8 errors in the stretch row at tt), where a copy of the path tracks less well than the path itself.

## Addressing bench at ss after the redesign
- Symptom: the addressing bench counted 19 errors at ss and 1 at sf, 0 at tt, ff and fs.
- Cause: its clock runs at 5 ns, and the read cycle is now 5.13 ns at ss and 4.25 ns at sf (the eight-stage
  lead and the longer PREB wait), so the next edge comes before the cycle has ended.
- Fix: none in the circuit; the macro and mismatch benches clock at 6 ns. The datasheet's cycle time is
  the bench's read_cycle_ns.

## Chain bench's fast edges
- Symptom: with ngspice's default trtol of 7 and the 50 ps step limit, a trial chain's SE came 89 ps late and
  the splits moved by up to 160 mV against a 5 ps limit.
- Cause: the inverter chain's fast edges are tracked too loosely at that setting.
- Fix: the chain bench runs with trtol = 1, within 9 ps and 19 mV of the 5 ps limit at tt, ss and ff. Its RBL
  measure also counts from the read's own edges, since one fs sample started with RBL at 0.80 V and slipped
  an edge.

## Stress split set on a coarse step
- Symptom: without mismatch at tt the mismatch bench splits 98.9 mV at TM = 00 and 727.6 mV at TM = 01, where a
  copy with a 10 ps step limit splits 187.1 and 803.0 mV, and one with trtol = 1 179.7 and 797.9 mV.
- Cause: the bench steps at up to 50 ps, and the stress setting's word-line pulse lasts about 100 ps.
- Fix: none yet. The rows' lead was set on the bench as it is, so the window is met only at its step; the
  step and the lead are to be set again together (signoff/pending, tm00_stress_split).

## Sense times of the mismatch bench after the polarity change
- Symptom: sense_tm00_ps read 18256 ps at tt.
- Cause: after SAO came to fall on a read of 1, the measures still took SAO on the reads of 0.
- Fix: the reads of 0 time SAOB's fall and the reads of 1 SAO's. No row reads these figures.
