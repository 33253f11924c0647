# Replica sizing function

sizing/replica.py sizes the replica column and the SE driver from explicit delay equations of the read path. Its
device figures come from one operating point of that path at each corner, held in sizing/oppoint.txt and
calibrated as in "A Self-Calibrating Framework for Analog Circuit Sizing Using LLM-Derived Analytical
Equations", Section III-B: a device's mu Cox, alpha gm, lambda and Vth are taken at its own bias, and a device
with too little overdrive to fit borrows its type's saturation figure. What the equations still miss after
that is corrected by that paper's prediction-error feedback (Section III-C): a few ratios of simulated to
predicted figures, taken once from schematic runs and held. `python3 sizing/replica.py sizing/oppoint.txt`
prints the sizes, the figures the equations predict for them at every corner, and the targets they miss; it
exits with 1 when one is missed.

## Operating point

benches/oppoint.sp holds the read path at its operating point on the schematic. `make sizing-point` runs it at
the five corners through `signoff sim --schematic` (about 10 s in all) and writes sizing/oppoint.txt through
sizing/collect.py, which stops on a missing, repeated, unknown or non-numeric figure. `make netlists` builds the
same file under build/sizing, and signoff's rebuilt check holds the committed copy equal to it. The bench holds:

| Part | Figures |
|---|---|
| read stack (access 0.42/0.20, pull-down 1.26/0.15) | current with the word line at 35 to 100 % of the supply and with the bitline at 60 %, slopes against each device's threshold |
| replica cell | current with RBL at the supply and at the detector's trip |
| detector inverter | its trip (input tied to output), and both devices 0.1 V past it for mu Cox, alpha gm, lambda and Vth |
| decoder, row 15 selected | word-line and replica word-line pull-up current at 10, 50 and 80 % of the supply, word-line pull-down with word-line-off high at 20, 50 and 80 % |
| transmission gate, 1/0.15 pair | R_on at mid-rail and at the supply; capacitance seen from RBL when off, and with both sides when on |
| 1 um devices | saturation and effective current (mean of the high and low points), gate and drain capacitance |
| capacitance probes at 100 MHz | 4/1 nfet MOS capacitor at 0 V, at the trip and at the supply; access drains; a bitline with its 16 cells, column and sense amplifier; the decoder's word line (driver on and off), replica word line, word-line-off and DET pins; a cell's word-line gates; a sense amplifier's SE input |

The decoder, bitcell, column and sense amplifier are instanced from their cells, so their loads and drive
follow any change to them. The replica and SE driver are not in the bench, so the operating point does not
depend on the sizes the function writes.

## Equations

A read is followed from the predecode edge. Each logic stage takes SELF x C V / 2 I_eff of its own plus INPUT x
the same figure of the stage driving it, where C is the load from the operating point's capacitances and the
fixed loads, and I_eff the effective current per um times the width (halved for a series pair). SELF = 0.65
and INPUT = 0.1 were fitted to the replica bench at tt and ff on the circuit as it stood and on the first sizes
these equations gave (replica bench, `signoff sim signoff/blanktrack.toml replica --corner tt` and `--corner
ff`), with an rms error of 3 % over 112 event times.

Nodes whose current follows their voltage are stepped in time, at 1 ps, on their measured current tables:

- The replica word line and the far-end word line rise on the decoder's pull-up table, each starting as its
  driver's gate passes its threshold. The replica word line comes straight from the replica row's NOR, so it
  leads the word line by the rows' two WLEN lead stages, the driver inverter and the driver.
- RBL falls by k replica cells, each carrying the read-stack current at the replica word line's voltage, less
  its loss with RBL's fall. C_RBL holds k read and 16 - k idle access drains, 25.85 fF of drawn wiring (the replica column's
  extraction over its schematic at tt, and the run to the detector), the precharge
  drains, the detector's gates and the off-state capacitance of all three switch pairs. A switched unit is its
  MOS capacitors at their voltage-dependent capacitance per area, and the on pair's channel and unit-side
  junctions, behind R_on of the pair at its own voltage, so a unit's lag shortens its step instead of being
  forbidden. Each corner's capacitance per area sets its cap factor.
- The detector's output charges on its square-law devices at their calibrated mu Cox and Vth, into its drains
  and half the latch's input gate, which has no channel until the trip node passes its threshold.
- The latch node, DET, word-line-off and the SE chain follow as logic stages, each node carrying the wiring
  that the SE driver's and sense amplifier's extractions give it. Word-line-off turns the header off
  and the row's pull-down on over its transition, and the word line falls on the pull-down table into its load
  and the header's node.
- The critical cell's bitline falls by the read-stack current at the word line's voltage, less its loss with the
  bitline's fall, from the word line's rise to SE. At TM = 00 the word line is cut before it reaches the supply,
  so the split is the integral of a current that is never at its full value.

The least split of 40 samples is the split at the most likely point 2.25 sigma out, along the direction in
which three thresholds lower it most: the critical cell's access device (with its pull-down's share), the mean
of the k replica cells, and the detector's trip. The sigmas are the kit's nfet matching, 3.356 mV um over
sqrt(W L) with its geometry factors, times 2.2: with the kit's figure alone the equations put the least TM = 00
split of the third sizes at 105 mV where the 40-sample run gave 55 mV, and 2.2 brings them together. The split
rows are evaluated on the mismatch bench's loads (31 fF and the cell on the word line, 4.5 fF on DET), since
that bench judges them.

## Sizing rules

1. The SE chain is a NOR and two inverters, each stage a fanout of 4 below the one it drives, from 16 sense
   amplifiers' SE inputs and 10.2 fF of wire; the NOR is at its least width.
2. The detector, pfet twice its nfet, is the smallest on a 0.2 um grid within 5 % of the least delay from RBL's
   trip to its output at TM = 01.
3. The switch width sets the base load through the three pairs' RBL-side capacitance, since the replica column
   has no base capacitor: it is set for the least TM = 00 split of 40 at tt on its aim. Inside that, the unit is
   set for the least step at ff on its aim.
4. The latch's set pair, the DET driver and the word-line-off pull-up are the smallest on a grid that meet the
   detector-to-DET and DET-to-word-line-off times at tt, or whose two misses add up to least. The grid stops at
   a 12 um set pair and a 5/10 DET driver, since wider ones cost more read energy than they save (doc/failures.md,
   "Closing chain slower than planned"). The pfet on wenlb in each NOR is twice its partner on the latch node:
   its gate settles at the clock, so only its resistance is in the path.
5. Steps 3 and 4 are repeated once, since each moves the other's timing. k is the least of 4 to 8 whose TM = 00
   split fits its window and whose least step at ff reaches the low end of its aim, so that a lagging switch
   cannot buy the window with steps that the tm_step row would fail.

The feedback ratios are simulated over predicted. The step's aim holds on the schematic, so its ratio, 0.93,
comes from the replica bench at ff on the second sizes (switch 12.75 um, unit capacitors 2.42/1). The split
window and the closing times are judged on the drawn core, so their ratios come from extracted runs of the
sizes before the present ones (switch 17.65 um, units 1.9/1, 12 um set pair, 20 um word-line-off pfets): split
3.65 (343 mV least of 40 at TM = 00 of 93.9 predicted, mismatch bench at tt), detector to DET 1.32 (89.2 of
67.7 ps) and DET to word line off 1.16 (133.3 ps of 117.1, and 101.2 of 87.4 on the present sizes), replica
bench at tt. Each aim is divided by its ratio, and each target is checked on the prediction times its ratio.
The split's ratio did not hold: the present sizes, predicted at 25 mV, gave 233 mV.

## Sizes

From `python3 sizing/replica.py sizing/oppoint.txt` on the committed operating point, written into
cells/replica.sp and cells/se_driver.sp, and held equal to them by tests/test_sizing_cells.py.

| Part | Devices | Size (W/L, um) |
|---|---|---|
| replica cells, dummy cells | xpdl/xpgl/xpul0 to 3, 4 to 15 | k = 4, 12 dummies |
| TM[0] switch | xsn0_0, xsp0_0 | 15.62/0.15 each (the function's 15.61, in four fingers on the 5 nm grid) |
| TM[1] switch | xsn1_0, xsp1_0, xsn1_1, xsp1_1 | 15.62/0.15 each |
| TM[0] unit, TM[1] units | xcap0_0 to 1, xcap1_0 to 3 | 2.24/1 each |
| base load | none | the switches' RBL side |
| detector | xdn, xdp | 2.82/0.15, 5.64/0.15 |
| latch set pair | xsn, xsf | 12/0.15 each |
| DET driver | xon, xop | 5/0.15, 10/0.15 |
| word-line-off NOR | xwp0 (wenlb), xwp1 (detb); xwn0, xwn1 | 40/0.15, 20/0.15; 1.5/0.15 each |
| SE NOR | xep0 (wenlb), xep1 (detb); xen0, xen1 | 3.36/0.15, 1.68/0.15; 0.42/0.15 each |
| SE stage 1 | xbn1_0, xbp1_0 | 1.3/0.15, 2.6/0.15 |
| SE stage 2 | xbn2_0 and xbn2_1, xbp2_0 and xbp2_1 | 2.6/0.15 each, 5.2/0.15 each |

Three devices are not the function's: the detector's footer xdf (5.64/0.15, twice the detector nfet, so the
trip moves little), which cuts the detector's crowbar current once DET is set; the DET latch's clear pfet xcp
(3/0.15), which the function takes as a fixed load and which must charge detb within the precharge window at
ss and -20 C; and the keepers. The unit and switch sizes follow the decoder's word-line-off headers (6 um) and
driver pfets (8 um), which were widened after the sizes in the prediction tables below were taken, so the
tables describe the sizes of that run and not these.

## Prediction against simulation

Model figures are the equations' raw predictions under each bench's own loads (the mismatch bench hangs 31 fF
and the cell on the word line and 4.5 fF on DET, the replica bench 35 fF and 10.5 fF), without the feedback
ratios. Simulation figures are from the schematic, nominal, one run a bench and corner:
`signoff sim signoff/blanktrack.toml replica --corner C`, `... tm --corner C` and `... mismatch --corner C
--samples 0`, for C = tt and ff. The mismatch bench's split is the lesser of the two reads, and it carries the
sense amplifiers' kickback, which the model does not.

The circuit as it stood before this sizing:

| corner | figure | model | simulation | error |
|---|---|---|---|---|
| tt | replica: RWL to SE at TM = 00 (ps) | 334 | 341 | -2 % |
| tt | replica: RWL to SE at TM = 01 (ps) | 452 | 478 | -5 % |
| tt | replica: RWL to SE at TM = 10 (ps) | 607 | 632 | -4 % |
| tt | replica: RWL to SE at TM = 11 (ps) | 768 | 802 | -4 % |
| tt | replica: least step (ps) | 119 | 137 | -13 % |
| tt | replica: detector to DET (ps) | 82 | 91 | -10 % |
| tt | replica: DET to SE (ps) | 122 | 130 | -5 % |
| tt | replica: DET to word line off (ps) | 111 | 123 | -10 % |
| tt | tm: least step (ps) | 119 | 138 | -14 % |
| tt | mismatch: split at TM = 01 (mV) | 628 | 773 | -19 % |
| tt | mismatch: split at TM = 00 (mV) | 71 | 80 | -11 % |
| ff | replica: RWL to SE at TM = 00 (ps) | 246 | 248 | -1 % |
| ff | replica: RWL to SE at TM = 01 (ps) | 344 | 349 | -1 % |
| ff | replica: RWL to SE at TM = 10 (ps) | 464 | 472 | -2 % |
| ff | replica: RWL to SE at TM = 11 (ps) | 585 | 606 | -3 % |
| ff | replica: least step (ps) | 98 | 101 | -3 % |
| ff | replica: detector to DET (ps) | 64 | 55 | +16 % |
| ff | replica: DET to SE (ps) | 97 | 101 | -5 % |
| ff | tm: least step (ps) | 98 | 102 | -3 % |
| ff | mismatch: split at TM = 01 (mV) | 741 | 763 | -3 % |
| ff | mismatch: split at TM = 00 (mV) | 54 | 61 | -12 % |

The third sizes (switch 12.26 um, unit capacitors 2.85/1), whose runs set the split ratio and the sigma scale:

| corner | figure | model | simulation | error |
|---|---|---|---|---|
| tt | replica: RWL to SE at TM = 00 (ps) | 413 | 413 | -0 % |
| tt | replica: RWL to SE at TM = 01 (ps) | 550 | 557 | -1 % |
| tt | replica: RWL to SE at TM = 10 (ps) | 693 | 693 | +0 % |
| tt | replica: RWL to SE at TM = 11 (ps) | 837 | 848 | -1 % |
| tt | replica: least step (ps) | 136 | 136 | -0 % |
| tt | replica: detector to DET (ps) | 57 | 67 | -15 % |
| tt | replica: DET to SE (ps) | 168 | 167 | +0 % |
| tt | replica: DET to word line off (ps) | 96 | 105 | -9 % |
| tt | tm: least step (ps) | 136 | 138 | -2 % |
| tt | mismatch: split at TM = 01 (mV) | 841 | 923 | -9 % |
| tt | mismatch: split at TM = 00 (mV) | 161 | 154 | +5 % |
| ff | replica: RWL to SE at TM = 00 (ps) | 301 | 296 | +2 % |
| ff | replica: RWL to SE at TM = 01 (ps) | 404 | 397 | +2 % |
| ff | replica: RWL to SE at TM = 10 (ps) | 508 | 494 | +3 % |
| ff | replica: RWL to SE at TM = 11 (ps) | 610 | 606 | +1 % |
| ff | replica: least step (ps) | 102 | 97 | +5 % |
| ff | replica: detector to DET (ps) | 43 | 40 | +7 % |
| ff | replica: DET to SE (ps) | 134 | 129 | +4 % |
| ff | replica: DET to word line off (ps) | 72 | 73 | -1 % |
| ff | tm: least step (ps) | 102 | 98 | +4 % |
| ff | mismatch: split at TM = 01 (mV) | 856 | 791 | +8 % |
| ff | mismatch: split at TM = 00 (mV) | 112 | 116 | -3 % |

The sizes above:

| corner | figure | model | simulation | error |
|---|---|---|---|---|
| tt | replica: least step (ps) | 141 | 135 | +4 % |
| tt | replica: detector to DET (ps) | 57 | 67 | -14 % |
| tt | replica: DET to word line off (ps) | 98 | 107 | -9 % |
| ff | replica: least step (ps) | 102 | 94 | +9 % |
| ff | replica: detector to DET (ps) | 43 | 40 | +7 % |
| ff | replica: DET to word line off (ps) | 74 | 75 | -1 % |
| tt | tm: least step (ps) | 141 | 137 | +3 % |
| tt | mismatch: split at TM = 01 (mV) | 955 | 999 | -4 % |
| tt | mismatch: split at TM = 00 (mV) | 226 | 209 | +8 % |
| ff | tm: least step (ps) | 102 | 95 | +7 % |
| ff | mismatch: split at TM = 01 (mV) | 959 | 866 | +11 % |
| ff | mismatch: split at TM = 00 (mV) | 164 | 165 | -0 % |

## Mismatch

`signoff sim signoff/blanktrack.toml mismatch --corner tt` (40 samples):

| Sizes and netlist | split_mv, least of 40 | split_tm00_mv, least of 40 | predicted least at TM = 00 |
|---|---|---|---|
| switch 12.26 um, units 2.85/1, schematic | 667.8 mV | 55.0 mV | 90 mV, before the sigma scale |
| switch 14.93 um, units 2.39/1, schematic | 746.2 mV | 100.6 mV | 90 mV |
| switch 3.88 um, units 6.75/1, wider decoder headers, schematic | 927.9 mV | 113.0 mV | 68 mV |
| the same, replica and SE driver drawn, extracted | 1253.3 mV | 540.4 mV | 68 mV |
| switch 17.65 um, units 1.9/1, rows' WLEN lead, drawn wiring in the loads, extracted | 1263.0 mV | 423.2 mV | 94 mV |
| the same, read path bench (CI run of commit "Merge branch 'datasheet'") | 1141 mV | 343 mV | 94 mV |
| switch 15.62 um, units 2.24/1, faster close, ratios refitted, extracted | 921.9 mV | 233.0 mV | 25 mV (91 with the ratio) |

The split row (at least 120 mV) holds with room. The stress setting lands in its 60 to 120 mV window on the
schematic, but the drawn core moves it far above: RBL carries about 15 fF more than its schematic at TM = 00,
and the SE chain is about 40 ps slower, and the equations, whose feedback ratios were fitted to schematic
runs, do not follow that even with the drawn wiring in their loads. The last row's sizes are the ones in the
cells.

## Open

- The stress split on the extracted core (233 mV least of 40 at tt) lies above the 60 to 120 mV window. The
  function's split ratio, refitted to the drawn core, moved from 3.65 to 9.3 between two sets of sizes, and
  an offset of the measured size (208 to 249 mV) puts the window beyond the switch's reach; the rows' WLEN
  lead, which reached the window once, is not yet one of the function's variables.
- DET comes 89.6 ps after the detector, SE 172 ps after DET and the word line falls 101.2 ps after DET at tt
  (replica bench, extracted), against about 60, 60 and 100 ps; the widths that shorten them cost read energy
  (doc/failures.md).
- No base capacitor exists, so the stress setting's load is the switches' RBL-side capacitance.
