# Replica sizing function

sizing/replica.py sizes the replica column, the SE driver's stages and the rows' WLEN lead from explicit delay
equations. Each delay is a closed form, a charge over a current or a short sum of such pieces, evaluated on
one ngspice operating point of the read path at each corner (sizing/oppoint.txt). No waveform is stepped in
time. Device figures are calibrated at their own bias as in "A Self-Calibrating Framework for Analog Circuit
Sizing Using LLM-Derived Analytical Equations", Section III-B: mu Cox, alpha gm, lambda and Vth of each
detector device, with a device of too little overdrive borrowing its type's saturation figure.

The loads and every size the function does not choose are inputs: `Loads` holds the wiring, the fixed devices
on each node and the decoder's stages, `Design` the sizes, `Targets` the aims. `python3 sizing/replica.py
sizing/oppoint.txt` prints the sizes, the predictions at every corner and the targets they miss, and exits
with 1 when one is missed. Units are fF, uA, um, V and ps throughout, so a charge over a current, C V / I, is
in ns and carries a factor of 1000.

## Operating point

benches/oppoint.sp holds the read path at its operating point on the schematic. `make sizing-point` runs it at
the five corners through `signoff sim --schematic` and writes sizing/oppoint.txt through sizing/collect.py,
which stops on a missing, repeated, unknown or non-numeric figure. `make netlists` builds the same file under
build/sizing, and signoff's rebuilt check holds the committed copy equal to it.

| Part | Figures |
|---|---|
| bitcell (cells/bitcell.sp), storing 0 on BL, BLB at the supply | read current with the word line at 35, 45, 55, 65, 75, 90 and 100 % of the supply, and with the bitline at 60 % of the supply and at the detector's trip |
| decoder (cells/decoder.sp), row 15 selected | word-line and replica word-line pull-up current at 10, 50 and 80 % of the supply; word-line pull-down with word-line-off high at 20, 50 and 80 % |
| detector inverter, 1/0.15 and 2/0.15 | its trip (input tied to output), and both devices 0.1 V past it |
| transmission gate, 1/0.15 pair | R_on at mid-rail and at the supply; capacitance seen from RBL when off, and with both sides when on |
| 1 um devices | saturation current; gate capacitance, on; drain capacitance, off, at mid-rail |
| capacitance probes at 100 MHz | 4/1 nfet MOS capacitor at the trip and at the supply; a cell's BL side read and idle; a bitline with 16 cells, column and sense amplifier; the decoder's word line (driver on and off), replica word line, word-line-off and DET pins; a cell's two access gates |

The bitcell, decoder, column and sense amplifier are instanced from their cells, so the file follows them.
The replica column's cells are read as the array's bitcell, and the replica and SE driver are left out, so
the operating point does not depend on the sizes the function writes.

The decoder has its own supply, held at 0 V while the cells are read and raised to the supply afterwards. Its
operating point needs gmin stepping at ff, which drops the cells' nodesets: in the same deck with one supply
the cells at ff came out flipped or half way (16.8 uA of read current against 119.9 uA, `signoff sim
signoff/blanktrack.toml oppoint --corner ff --schematic` with the 0.42/0.60 access device), and the file
before this one read a cell's word-line gates at 0.73 fF at ff against about 0.98 fF at the other corners.
The drain capacitance is taken at mid-rail, since with the drain at its source's level the pfet's figure
moved by 6 % at tt when an unrelated instance was removed from the deck (schematic).

The committed sizing/oppoint.txt was made with the access devices at 0.42/0.60 and the pull-ups at 0.42/0.30
in cells/bitcell.sp and cells/replica.sp, ahead of the cells in the tree. Until the cells are changed, the
file that `make netlists` builds differs from it.

## Equations

### Gate stages

A logic node is its load over its driver's saturation current, with a share of its input's transition:

    t = C VDD / (2 I_sat W) + s T_in,    T = C VDD / (I_sat W),    s = 1/2 - (1 - Vth/VDD) / (1 + alpha)

| Input | Source |
|---|---|
| C | gate and drain widths on the node times the operating point's capacitance per um, the node's wire, and any decoder pin probed in the operating point |
| I_sat | saturation current per um of the switching device's type (idsat_n_ua_per_um, idsat_p_ua_per_um) |
| W | the switching device's width; a series stack counts as its width over its count |
| T_in | the transition of the node that drives it |
| s | the alpha-power law of "Alpha-Power Law MOSFET Model and its Applications to CMOS Inverter Delay and Other Formulas", with alpha = 1.3 (an assumed value) and Vth the detector devices' mean |

The stages are the rows' path from WLEN (lead pairs, the two lead inverters, the predecode line into four rows,
the row select NOR and the driver's input), the replica row's NAND, the latch node (the set pair at half its
width), DET, word-line-off (the pfet on the latch node in series with its partner on wenlb), RWL's pull-down
from DET (0.84 um), and SE's NOR and two inverters into the SE net.

### Word lines

The word line and the replica word line rise on the decoder's pull-up table from their driver's input. Between
two table levels the node takes C (v2 - v1) / ((I1 + I2) / 2), and the pull-up's current is zero at the
supply. The word line falls from word-line-off's crossing on the pull-down table in the same way, from the level
it had reached.

| Input | Source |
|---|---|
| C_WL | the decoder's word-line node (cwl_up_ff, and cwl_off_ff once the driver is off), 16 cells' access gates (crow_cell_ff) and 7 fF of wire |
| C_RWL | the decoder's replica word-line node (crwl_ff), k cells' access gates and 3 fF of wire |
| tables | wl_up, rwl_up at 10, 50, 80 %; wl_down at 20, 50, 80 % |

### Replica delay

From RWL at mid-rail to RBL at the detector's trip:

    t_rep = C_RBL V_trip / (k I_rep) + t_ramp - t_lag

| Input | Source |
|---|---|
| V_trip | the supply less the detector's trip (vtrip_v) |
| I_rep | the mean of the cell's read current with its bitline at the supply and at the trip |
| C_RBL | k read and 16 - k idle cells' BL sides (caccess_on_ff, caccess_off_ff), 25.85 fF of drawn wiring (the replica column's extraction over its schematic at tt, and the run to the detector), 4 um of precharge drains, the detector's gates, the three switch pairs off, the base load, and for each unit switched in its capacitance and its pair's channel |
| C_unit | two MOS capacitors, W x 1 um each, at the mean of the capacitance per area at the supply and at the trip |
| t_ramp | RWL's rise from mid-rail to the supply less the cell's charge over the whole rise (the split's integral below) over I_rep |
| t_lag | n C_unit tau / C_RBL for n units switched in, tau = R_on C_unit |

A unit behind R_on follows RBL's ramp a time tau behind, so a charge C_unit S tau is still on it at the trip,
and that charge would have taken C_unit tau / C_RBL to remove. TM[1]'s gate is twice as wide with two units,
so every unit has the same tau. R_on per um is the mean of the pair's figures at mid-rail and at the supply.

### TM step

The step is the difference of two replica delays, about (C_unit + W_sw (C_on - C_off)) V_trip / (k I_rep) -
C_unit tau / C_RBL a unit. The cap-low corner is carried as a factor of 0.84 on C_unit, the worse end of the
11 to 16 % it takes off a unit (design review, finding 3).

### Detector

RBL passes the trip falling at S = k I_trip / C_RBL. The detector's pfet, at its calibrated mu Cox and Vth,
sees an overdrive V_p + S t, where V_p is its overdrive at the trip (the operating point's, less the 0.1 V
step). Its charge into the trip node reaches C_trip VDD / 2 when K' W/L ((V_p + S t)^3 - V_p^3) / 6 S does:

    t_det = ((V_p^3 + 3 S C_trip VDD / (K' W/L))^(1/3) - V_p) / S

The nfet, which turns off as RBL falls, is left out. C_trip is the detector's drains, half the set device's
gate (it has no channel until the node passes its threshold) and 3.3 fF of wire.

### RBL stop

RBL runs on past the trip until RWL closes: DET's crossing, RWL's pull-down stage, and the cells' charge over
RWL's fall counted as time at full current. With the replica current falling in proportion to RBL below the
trip, RBL stops at

    V_stop = V_t exp(-S t_late / V_t)

where V_t is the trip level and t_late that time.

### Split

The critical cell's charge over the word line's pulse, from its rise to SE, is a sum of trapezoids: the word
line is piecewise linear (rise, cut at word-line-off, fall), the read current is the operating point's table
against word-line level, and each piece between table levels is integrated exactly. The cell's loss of current
as its bitline falls, linear in the operating point's figure at 60 % of the supply, gives

    dV = (1 - exp(-a Q / C_BL)) / a,    a = (1 - I_bl60 / I_cell) / (0.4 VDD)

with C_BL the probed bitline (cbl_ff). At TM = 00 the word line is cut while it rises, so the split is the
integral of a current that never reaches its full value.

### Least of 40

The least split of 40 samples is the split 2.25 sigma out along the direction in which three thresholds lower
it most: the critical cell's access device, the mean of the k replica cells (sigma over the square root of k)
and the detector's trip (half the root sum of its two devices'). A threshold shift moves the cell's current
table, the replica current or V_trip. The sigmas are the kit's nfet matching, 3.356 mV um over sqrt(W L) with
its geometry factors, times 2.2. The factor is carried over from the earlier time-stepped equations, which
needed it to match a 40-sample run at tt (switch 12.26 um, units 2.85/1, schematic: 55 mV least at TM = 00
against 105 mV predicted without it).

## Sizing rules

1. The SE chain is a NOR and two inverters, each stage a fanout f below the one it drives, from a 90 fF SE
   net; the NOR's pfet on wenlb is twice its partner on the latch node. f starts at 4 and rises until the
   word line falls through mid-rail no later than SE at every corner and TM setting.
2. The switch is set at ff so that R_on, at the worse end of the swing, times C_unit is 10 ps, and the unit so
   that the least step at ff is 95 ps, the middle of the 90 to 100 ps aim; the two are iterated, since the
   switch's channel adds to the unit.
3. The base load is set for a least TM = 00 split of 40 of 90 mV at tt. A base under half a 0.42 um device is
   dropped, and a larger one is at least 0.42 um; it is drawn in devices of at most 5/1 um.
4. The lead comes first, then k: the least number of lead pairs (two 0.42/0.84 inverters each, ahead of the
   rows), and for it the least k of 2 to 8, whose TM = 00 split is not over its aim without a base load,
   whose least TM = 01 split of 40 holds the 120 mV row, and whose TM = 00 word line passes mid-rail, at
   every corner. Each lead pair costs access time (two pairs add 77 ps at tt and 121 ps at ss by these
   equations) and about as much read energy as a replica cell saves.
5. Steps 2 and 3 are run twice, since each moves the other's timing.

With the rows' path as drawn, no k up to 8 brings the stress split down to its aim: word-line-off reaches a
word line already at 1.6 V or more, and the predicted least split at TM = 00 at tt stays above 200 mV. The
split is then set by where the close cuts the rising word line, which the lead moves.

## Sizes for the 0.42/0.60 cell

From `python3 sizing/replica.py sizing/oppoint.txt` on the committed operating point. tests/test_sizing_cells.py
holds cells/replica.sp and cells/se_driver.sp to them and fails until they are drawn.

| Part | Devices | Size (W/L, um) |
|---|---|---|
| replica cells, dummy cells | cells 0 to 4, cells 5 to 15 | k = 5, 11 dummies |
| base load | xbase_0 | 0.49/1 |
| TM[0] unit, TM[1] units | xcap0_0 and 1, xcap1_0 to 3 | 1.69/1 each |
| TM[0] switch | xsn0_*, xsp0_* | 9.75/0.15 each, in all |
| TM[1] switch | xsn1_*, xsp1_* | 19.5/0.15 each, in all |
| rows' WLEN lead (cells/row_timing.sp) | two more pairs of inverters | 0.42/0.84 each |
| SE NOR | xep0 (wenlb), xep1 (latch node); xen0, xen1 | 3.36/0.15, 1.68/0.15; 0.42/0.15 each |
| SE stage 1 | xbn1_*, xbp1_* | 1.33/0.15, 2.65/0.15 |
| SE stage 2 | xbn2_*, xbp2_* | 5.31/0.15, 10.62/0.15, in all |

The detector (2.82/5.64), the latch's set pair (12), the DET driver (5/10) and word-line-off (1.5, 20 and 40)
are inputs, taken as drawn, and the function returns them unchanged.

## Predictions

Model figures, from the equations on the committed operating point (schematic, 0.42/0.60 cell) with the sizes
above, under the function's own loads: the word line carries its 16 cells and 7 fF, DET its drawn wiring.

| Figure | tt | ss | ff | sf | fs | Measured |
|---|---|---|---|---|---|---|
| replica delay from RWL, TM = 00 (ps) | 243 | 328 | 165 | 309 | 274 | not yet measured |
| replica delay from RWL, TM = 01 (ps) | 380 | 494 | 261 | 491 | 416 | not yet measured |
| replica delay from RWL, TM = 10 (ps) | 520 | 667 | 357 | 675 | 563 | not yet measured |
| replica delay from RWL, TM = 11 (ps) | 660 | 841 | 454 | 860 | 713 | not yet measured |
| least TM step (ps) | 137.6 | 166.6 | 95.1 | 181.9 | 141.5 | not yet measured |
| least TM step, units at the cap-low factor (ps) | 127.5 | 155.7 | 87.8 | 168.7 | 132.5 | not yet measured |
| R_on x C_unit, worse end of the swing (ps) | 24.0 | 83.8 | 10.0 | 25.8 | 91.6 | not yet measured |
| split at TM = 00, nominal (mV) | 122 | 34 | 37 | 142 | 80 | not yet measured |
| split at TM = 00, least of 40 (mV) | 90 | 17 | 23 | 106 | 50 | not yet measured |
| split at TM = 01, nominal (mV) | 621 | 460 | 503 | 624 | 511 | not yet measured |
| split at TM = 01, least of 40 (mV) | 535 | 366 | 425 | 533 | 417 | not yet measured |
| word line's peak at TM = 00 (V) | 1.47 | 1.13 | 1.17 | 1.34 | 1.32 | not yet measured |
| detector trip (V) | 0.87 | 0.75 | 0.92 | 0.75 | 0.83 | not yet measured |
| RBL stop, TM = 00 (V) | 0.35 | 0.23 | 0.32 | 0.29 | 0.30 | not yet measured |
| RBL stop, TM = 01 (V) | 0.47 | 0.32 | 0.46 | 0.40 | 0.40 | not yet measured |
| RWL to the far-end word line, both at mid-rail (ps) | 353 | 548 | 282 | 430 | 431 | not yet measured |
| RBL's trip to the detector output (ps) | 102 | 187 | 64 | 136 | 162 | not yet measured |
| detector output to the latch node (ps) | 52 | 68 | 36 | 63 | 67 | not yet measured |
| latch node to DET (ps) | 28 | 45 | 23 | 34 | 35 | not yet measured |
| latch node to word-line-off (ps) | 62 | 104 | 52 | 79 | 76 | not yet measured |
| word-line-off to the word line falling through mid-rail (ps) | 46 | 39 | 33 | 53 | 45 | not yet measured |
| latch node to SE (ps) | 172 | 268 | 141 | 211 | 208 | not yet measured |
| SE after the word line's fall, least over TM (ps) | 64 | 125 | 52 | 79 | 87 | not yet measured |

## The equations on the present circuit

The same equations, on an operating point of the cells in the tree (access 0.42/0.20, pull-up 0.42/0.25, `make
oppoint` with this bench, schematic) and the drawn sizes (k = 4, 15.62 um switches, 2.24/1 units, no base
load, no lead pairs, a 165 fF SE net), against the measured figures the documents hold for that circuit.

| Figure | Model | Measured | Run |
|---|---|---|---|
| least TM step at tt (ps) | 133.0 | 120.7 | tm bench, periphery on the schematic, drawn blocks extracted (doc/failures.md) |
| least TM step at ff (ps) | 96.1 | 85.4 | the same |
| RWL ahead of the far-end word line at tt (ps) | 269 | about 190 | doc/failures.md, "Word line cut before full swing at TM = 00" |
| RWL ahead of the far-end word line at ss (ps) | 415 | about 300 | the same |
| detector output to DET at tt (ps) | 78 | 89.6 | replica bench at tt, extracted (doc/failures.md) |
| DET to SE at tt (ps) | 180 | 172 | the same |
| DET to the word line falling at tt (ps) | 68 | 101.2 | the same |
| DET to the word line falling at ss (ps) | 85 | 141.2 | addressing bench at ss (doc/failures.md) |
| least split of 40 at TM = 00, tt (mV) | 181 | 233.0 | mismatch bench at tt, drawn blocks extracted (previous edition of this document) |
| least split of 40 at TM = 01, tt (mV) | 939 | 921.9 | the same |

The steps come within 13 %, and DET to SE and the TM = 01 split within 5 %. The rows' path comes out about
40 % slow; its largest stage is the predecode NAND3, whose three series devices the equations count at a third
of one device's current. The close from DET comes out 33 to 40 % fast. Both move the stress split, which is a
small difference of large times, so the lead and the base load above are starting points, and the base load
is set from a recorded mismatch run at tt on the new cell.

## Open

- RBL stops 0.59 V past the trip at ff and 0.52 V at tt at TM = 00 (model), against about 0.3 V. The time from
  the trip until RWL has closed, 127 ps at ff and 180 ps at tt by these equations, must come under about 48
  and 82 ps. The detector is its largest part, and its sizes, the latch's and DET's are inputs here.
- R_on x C_unit is 84 ps at ss and 92 ps at fs, where the transmission gate is weak at mid-rail at 1.6 V and
  -20 C; the 10 ps limit is held at ff, where the step is smallest, and the steps at ss and fs stay above
  140 ps.
- The split at TM = 01 at tt is 621 mV nominal, at the 0.6 V bitline swing allowed for in the read-energy
  budget.
- No read on the new cell has been simulated, so every figure in the predictions table is the model's.
