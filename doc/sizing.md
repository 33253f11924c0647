# Replica sizing function

sizing/replica.py sizes the replica column and the SE driver's two output stages from explicit delay equations
on the read path as drawn: the rows' four-inverter WLEN lead in cells/row_timing.sp, the detector, DET latch,
DET driver and SE NOR in cells/se_driver.sp, and the close through each group's gate in cells/group_off.sp.
Each delay is a closed form, a charge over a current or a short sum of such pieces, evaluated on one ngspice
operating point of the read path at each corner (sizing/oppoint.txt). No waveform is stepped in time. Device
figures are calibrated at their own bias as in "A Self-Calibrating Framework for Analog Circuit Sizing Using
LLM-Derived Analytical Equations", Section III-B.

The function chooses k and the dummy cells, the base load, the unit with the cap-low factor, the switch widths
and SE's two inverters. Everything else is an input. `Design` holds the sizes and defaults to the cells as
drawn, `Loads` the wiring and the fixed devices on each node, and `Targets` the aims. `python3
sizing/replica.py sizing/oppoint.txt` prints the sizes, its predictions for them at every corner, the same
predictions for the drawn sizes, and the targets missed, and exits with 1 when the sized design misses one.
Units are fF, uA, um, V and ps, so a charge over a current carries a factor of 1000. The file is 682 lines, of
which about 480 are code.

## Operating point

benches/oppoint.sp holds the read path at its operating point on the schematic. `make sizing-point` runs it at
the five corners through `signoff sim --schematic` and writes sizing/oppoint.txt through sizing/collect.py,
which stops on a missing, repeated, unknown or non-numeric figure. `make netlists` builds the same file under
build/sizing, and signoff's rebuilt check holds the committed copy equal to it. The committed file was made
from the cells in the tree (access 0.42/0.60, pull-up 0.42/0.30, the decoder with its group_off gates).

| Part | Figures |
|---|---|
| bitcell (cells/bitcell.sp), storing 0 on BL, BLB at the supply | read current with the word line at 35, 45, 55, 65, 75, 90 and 100 % of the supply, and with the bitline at 60 % of the supply and at the probe's trip |
| decoder (cells/decoder.sp), row 15 selected | word-line and replica word-line pull-up current at 10, 50 and 80 % of the supply through the header; word-line pull-down with WENL and DET high at 20, 50 and 80 % |
| detector probe, 1/0.15 and 2/0.15 | its trip (input tied to output), and both devices 0.1 V past it |
| transmission gate, 1/0.15 pair | R_on at mid-rail and at the supply with 5 uA through it; capacitance seen from RBL when off, and with both sides when on |
| 1 um devices | saturation current; gate capacitance, on; drain capacitance, off, at mid-rail |
| capacitance probes at 100 MHz | 4/1 nfet MOS capacitor at the trip and at the supply; a cell's BL side read and idle; a bitline with 16 cells, column and sense amplifier; the decoder's word line (driver on and off) and replica word line; a cell's two access gates |

The decoder has its own supply, held at 0 V while the cells are read, since gmin stepping at ff drops the
cells' nodesets. Two probes are read and not used. cwloff_ff, on the decoder's tenth pin, now measures WENL.
cdet_ff measures the decoder's DET pin with DET at ground, where the nfet gates on it are off, so DET's load is
counted from its gate widths instead.

## Circuit inputs

| Input | Drawn in | Size (W, um) |
|---|---|---|
| rows' WLEN lead, four inverters | cells/row_timing.sp, xlead1 to xlead4 | 0.6/1.2, 0.84/1.68, 1.26/2.52, 1.26/2.52 |
| replica row's close nfet on DET | cells/row_timing.sp, xwn2 | 1.68 |
| detector nfet, its footer on detb, pfet | cells/se_driver.sp, xdn, xdf, xdp | 0.84, 1.68, 3.36 |
| latch set pair | xsn, xsf | 3.0 each |
| DET driver | xon, xop | 3.0, 6.0 |
| SE NOR on detb and wenlb | xen0 and xen1, xep1, xep0 | 0.42 each, 1.0, 2.0 |
| group select NAND on DET, header_off and PULL inverters | cells/group_off.sp | 1.0 and 1.0 stacked over 0.42 pfets, 1.0/4.0 into a 6 um header, 1.0/2.0 into four 3 um pull-downs |
| DET's other gates | se_driver keepers, control, four group gates, replica row | 8.2 um of nfet and 9.0 um of pfet gate, and 9 fF of wire |
| SE net | budget of the read-energy table in the architecture | 90 fF |

tests/test_sizing_cells.py holds cells/se_driver.sp and the lead in cells/row_timing.sp to these inputs, and
cells/replica.sp and SE's output stages to the sizes below. The wiring is the schematic's: 1.5 fF on RBL,
6.75 fF on the word line, 3 fF on RWL and 9 fF on DET, as the mismatch bench carries them.

## Equations

### Gate stages

A logic node is its load over its driver's saturation current, with a share of its input's transition:

    t = C VDD / (2 I_sat W) + s T_in,    T = C VDD / (I_sat W),    s = 1/2 - (1 - Vth/VDD) / (1 + alpha)

C is the gate and drain widths on the node times the operating point's capacitance per um, plus its wire. W is
the switching device's width, and a series stack counts as its width over its count. s is from "Alpha-Power Law
MOSFET Model and its Applications to CMOS Inverter Delay and Other Formulas", with alpha = 1.3 (an assumed
value) and Vth the detector devices' mean. A device that a node turns on or off is taken to act s T past the
node's mid-rail crossing.

The stages are the lead and the rows' path from WLEN (ROWEN into eight predecoders, the predecode NAND3, the
row NOR, the driver's input), the replica row's NAND3, the latch node (the set pair at half its width), DET,
the group's select NAND (two 1 um nfets in series), header_off and PULL, RWL's close from DET (1.68 um), and
SE's NOR (its pfet on detb in series with the one on wenlb) and two inverters into the SE net.

### Word lines

The word line and the replica word line rise on the decoder's pull-up table from their driver's input. Between
two table levels a node takes C (v2 - v1) / ((I1 + I2) / 2), and the pull-up's current is zero at the supply.
The word line rises until header_off cuts its group's header, holds its level, and falls from PULL on the
pull-down table. C_WL is the decoder's word-line node (cwl_up_ff, and cwl_off_ff once the driver is off),
16 cells' access gates (crow_cell_ff) and its wire, and C_RWL the replica word line (crwl_ff), k cells'
access gates and its wire.

### Detector trip

The drawn detector trips above the probe's inverter, since its pfet-to-nfet ratio is larger. To first order in
the log of the two currents,

    V_trip = V_trip,probe + ln(r / r_probe) / (gm_n/I_n + gm_p/I_p)

with r the pfet's width over the nfet's in series with its footer (0.56 um for 0.84 and 1.68), and gm/I of
each probe device at its bias 0.1 V past the probe's trip.

### Replica delay

From RWL at mid-rail to RBL at the trip:

    t_rep = C_RBL (VDD - V_trip) / (k I_rep) + t_ramp - t_lag

| Term | Source |
|---|---|
| I_rep | the mean of the cell's read current with its bitline at the supply and at the probe's trip |
| C_RBL | k read and 16 - k idle cells' BL sides, precharge drains, the detector's gates, the three switch pairs off, the base load, and for each unit switched in its capacitance and its pair's channel |
| C_unit | two MOS capacitors, W x 1 um each, at the mean of the capacitance per area at the supply and at the trip |
| t_ramp | RWL's rise from mid-rail to the supply less the cell's charge over the whole rise (the split's integral below) over I_rep |
| t_lag | n C_unit tau (1 - exp(-T / tau)) / C_RBL for n units, T the ramp's length C_RBL V / (k I_cell) |

A unit behind its switch trails RBL's ramp by S tau (1 - exp(-T / tau)), and the charge it still holds at the
trip would have taken that time to remove. tau is R_on C_unit with R_on the mean of the pair's figures at
mid-rail and at the supply, times 2. The switch carries C_unit S, tens of uA per um, and its operating-point
figure is taken at 5 uA. In a probe copy of the replica bench at TM = 01 (schematic) the TM[0] unit was 0.245 V
above RBL when RBL crossed the trip at tt and 0.258 V at ff, where the mean R_on times C_unit and RBL's measured
slope give 0.13 and 0.11 V.
TM[1]'s gate is twice as wide with two units, so every unit has the same tau.

### TM step

The step is the difference of SE's time at two settings, so it holds the detector's slower output on a slower
RBL as well as the replica delays. The cap-low corner is carried as a factor of 0.84 on C_unit, the worse end
of the 11 to 16 % it takes off a unit (design review, finding 3).

### Detector delay

RBL passes the trip falling at S = k I_trip / C_RBL. The detector's pfet, at its calibrated mu Cox and Vth,
sees an overdrive V_p + S t, where V_p is its overdrive at the drawn trip. Its charge into the trip node reaches
C_trip VDD / 2 when K' W/L ((V_p + S t)^3 - V_p^3) / 6 S does:

    t_det = ((V_p^3 + 3 S C_trip VDD / (K' W/L))^(1/3) - V_p) / S

The nfet, which turns off as RBL falls, is left out. C_trip is the detector's drains and half the set device's
gate.

### RBL below the trip

Below the trip the cells' current is taken on the square law's linear region, I_cell (2x - x^2) with
x = V / V_sat, where V_sat is set by their current at the probe's trip. Then x / (2 - x) falls as
exp(-2 S_cell t / V_sat), for S_cell the slope at I_cell, which gives RBL at the detector's output and where RBL
stops once RWL has closed. The time to the stop runs from the trip to the start of RWL's fall, plus the cells'
charge over that fall counted at full current.

### Split

The critical cell's charge over the word line's pulse, from its rise to SE, is a sum of trapezoids: the word
line is piecewise linear, the read current is the operating point's table against word-line level, and each
piece between table levels is integrated exactly. The cell's loss of current as its bitline falls, linear in
the operating point's figure at 60 % of the supply, gives

    dV = (1 - exp(-a Q / C_BL)) / a,    a = (1 - I_bl60 / I_cell) / (0.4 VDD)

with C_BL the probed bitline (cbl_ff). The same integral to the end of the word line's fall gives the lowest
bitline.

### Least of 40

The least split of 40 samples is the split 2.25 sigma out along the direction in which three thresholds lower
it most: the critical cell's access device, the mean of the k replica cells (sigma over the square root of k)
and the detector's trip (half the root sum of its two devices'). The sigmas are the kit's nfet matching,
3.356 mV um over sqrt(W L) with its geometry factors, times 2.2. On the drawn sizes the model puts the least
38.8 mV under its nominal at tt, and the 40-sample mismatch run at tt put it 38.5 mV under.

## Sizing rules

1. SE's two inverters are each a fanout f below what they drive, from a 90 fF SE net (the read-energy budget),
   and at least 0.42 um. f is the least of 4 to 24 at which the word line falls through mid-rail no later than
   SE at every corner and TM setting. SE may be slowed for this, since access has room at tt.
2. The unit is set for a least step of 95 ps at ff, the middle of the 90 to 100 ps aim on the schematic, with
   the switch's channel and lag in the step. The cap-low factor must still leave 80 ps.
3. The switch's junctions are TM = 00's load. A switch at the architecture's R_on C_unit of 10 ps (at ff, worse
   end of the swing) puts so much junction on RBL that the least TM = 00 split at tt exceeds its window with
   the lead as drawn: 173 mV at k = 4 and 183 mV at k = 3 by these equations. The switch is therefore set between 10 and 20 ps to
   bring that split to its 90 mV aim, and a base load is added only if the 10 ps switch leaves the split under
   the aim. At 20 ps the unit's lag, counted at its large-signal value, costs under a fifth of the step at ff
   (14 of 95 ps for the sizes below), and the three steps at ff stay within 5 % of each other.
4. k is the least of 2 to 8 whose split at TM = 00 can be placed in the 60 to 120 mV window this way, whose
   least TM = 01 split of 40 holds the 120 mV row, and whose TM = 00 word line passes mid-rail, at every corner.
   A smaller k, with units scaled down together, costs less read energy and lets RBL run less far past the
   trip.
5. Rules 2 to 4 are run at each f until f stops changing.

## Sizes

From `python3 sizing/replica.py sizing/oppoint.txt` on the committed operating point. tests/test_sizing_cells.py
holds cells/replica.sp and cells/se_driver.sp to them and fails until the cells are redrawn.

| Part | Devices | Size (W/L, um) | Drawn |
|---|---|---|---|
| replica cells, dummy cells | | k = 3, 13 dummies | k = 4, 12 dummies |
| base load | | none | none |
| TM[0] unit, TM[1] units | xcap0_0 and 1, xcap1_0 to 3 | 1.36/1 each | 1.65/1 |
| TM[0] switch | xsn0_*, xsp0_* | 3.94/0.15 each, in all | 6.0/0.15 |
| TM[1] switch | xsn1_*, xsp1_* | 7.88/0.15 each, in all | 12.0/0.15 |
| SE stage 1 | xbn1, xbp1 | 0.42/0.15, 0.84/0.15 | 1.0, 2.0 |
| SE stage 2 | xbn2, xbp2 | 1.33/0.15, 2.65/0.15 | 2.0, 4.0 |

The switch lands at R_on C_unit of 19.9 ps at ff, and SE's fanout at 16. The inputs above are returned
unchanged.

## Predictions

Model figures for the sizes above, from the equations on the committed operating point (schematic), with SE
on a 90 fF net. RBL's levels, the lowest bitline and the stage times are at TM = 01.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| least TM step (ps) | 137.5 | 179.9 | 94.9 | 187.6 | 145.4 |
| least TM step, units at the cap-low factor (ps) | 126.9 | 168.0 | 87.1 | 172.8 | 136.4 |
| R_on x C_unit, worse end of the swing (ps) | 47.8 | 166.9 | 19.9 | 51.4 | 182.3 |
| split at TM = 00, nominal (mV) | 142.0 | 62.6 | 70.7 | 130.1 | 120.4 |
| split at TM = 00, least of 40 (mV) | 102.3 | 34.7 | 47.4 | 91.2 | 75.8 |
| split at TM = 01, nominal (mV) | 617.8 | 469.9 | 568.3 | 585.4 | 490.2 |
| split at TM = 01, least of 40 (mV) | 513.7 | 357.2 | 474.6 | 486.7 | 386.5 |
| word line's peak at TM = 00 (V) | 1.32 | 1.04 | 1.09 | 1.16 | 1.26 |
| lowest bitline (V) | 1.18 | 1.13 | 1.38 | 1.01 | 1.11 |
| detector trip (V) | 0.93 | 0.78 | 0.98 | 0.81 | 0.86 |
| RBL's lowest (V) | 0.41 | 0.23 | 0.38 | 0.35 | 0.33 |
| RWL to RBL's trip (ps) | 245.6 | 312.5 | 169.7 | 317.2 | 254.0 |
| DET to the word line falling through mid-rail (ps) | 203.5 | 283.9 | 157.7 | 245.1 | 238.8 |
| SE after the word line's fall, least over TM (ps) | 9.3 | 47.1 | 17.0 | 22.9 | 7.9 |

## The drawn sizes against the schematic

Each cell gives the model's figure for the sizes drawn in the tree, with SE on the mismatch bench's net
(sixteen sense amplifiers and 58.2 fF of wire, about 163 fF at tt), then the figure measured on the schematic.
The runs are listed below the table.

| Figure | tt | ss | ff | sf | fs | Run |
|---|---|---|---|---|---|---|
| least TM step (ps) | 142.4 / 128.3 | 189.4 / 183.0 | 96.6 / 89.7 | 191.4 / 169.3 | 154.0 / 131.5 | tm |
| split at TM = 00, nominal (mV) | 153.0 / 116.1 | 75.2 / 102.1 | 83.9 / 74.5 | 138.4 / 126.4 | 129.2 / 94.2 | mismatch |
| split at TM = 00, least of 40 (mV) | 114.2 / 77.6 | 45.4 | 58.2 | 100.7 | 85.7 | mismatch, 40 samples |
| split at TM = 01, nominal (mV) | 643.5 / 617.0 | 517.1 / 650.2 | 605.9 / 526.9 | 606.9 / 599.0 | 517.2 / 491.2 | mismatch |
| split at TM = 01, least of 40 (mV) | 551.5 / 530.4 | 405.0 | 512.7 | 514.1 | 421.7 | mismatch, 40 samples |
| word line's peak at TM = 00 (V) | 1.34 / 1.265 | 1.08 / 1.156 | 1.13 / 1.161 | 1.18 / 1.164 | 1.28 / 1.198 | mismatch |
| lowest bitline at TM = 01 (V) | 1.16 / 1.206 | 1.08 / 0.988 | 1.34 / 1.373 | 0.99 / 1.041 | 1.08 / 1.144 | mismatch |
| detector trip (V) | 0.93 / 0.916 | 0.78 / 0.758 | 0.98 / 0.977 | 0.81 / 0.789 | 0.86 / 0.842 | DC sweep |
| RBL at the detector's output, TM = 01 (V) | 0.70 / 0.737 | 0.48 / 0.500 | 0.74 / 0.810 | 0.58 / 0.634 | 0.58 / 0.571 | replica |
| RBL's lowest, TM = 01 (V) | 0.40 / 0.298 | 0.22 / 0.063 | 0.36 / 0.250 | 0.33 / 0.239 | 0.32 / 0.202 | replica |
| RWL to the word line rising (ps) | 307.9 / 314.9 | 481.5 / 473.3 | 248.1 / 241.2 | 377.9 / 391.2 | 373.6 / 391.2 | replica probe |
| RWL to RBL's trip, TM = 01 (ps) | 248.1 / 240.9 | 321.2 / 295.8 | 171.1 / 165.9 | 319.6 / 304.9 | 260.7 / 270.6 | replica probe |
| RBL's trip to the detector output (ps) | 66.2 / 61.2 | 124.9 / 154.3 | 40.4 / 40.8 | 91.6 / 88.8 | 105.2 / 81.7 | replica probe |
| detector output to the latch node (ps) | 43.1 / 45.4 | 55.2 / 68.7 | 30.4 / 31.0 | 51.3 / 57.5 | 53.9 / 62.6 | replica probe |
| latch node to DET (ps) | 44.0 / 46.8 | 69.9 / 71.5 | 36.8 / 35.0 | 54.7 / 60.8 | 52.9 / 56.0 | replica probe |
| DET to PULL (ps) | 132.9 / 120.9 | 201.3 / 174.2 | 107.6 / 92.2 | 160.2 / 152.9 | 161.9 / 144.8 | replica probe |
| DET to the word line falling (ps) | 203.5 / 198.6 | 285.5 / 283.5 | 158.6 / 146.5 | 245.1 / 248.3 | 238.8 / 241.4 | replica |
| latch node to SE (ps) | 302.6 / 323.2 | 480.8 | 262.2 | 382.9 | 350.1 | mismatch probe |
| SE after the word line's fall (ps) | 55.2 / 65.6 | 123.6 / 120.4 | 61.0 / 68.4 | 83.1 / 96.1 | 58.5 / 66.8 | mismatch |

| Run | What was run (all on the schematic, cells as in the tree) |
|---|---|
| tm | `signoff sim signoff/blanktrack.toml tm --corner tt,ss,ff,sf,fs --schematic --samples 0`, step_min_ps |
| mismatch | `signoff sim signoff/blanktrack.toml mismatch --corner tt,ss,ff,sf,fs --schematic --samples 0`: split_tm00_mv, split_mv, wl_peak_tm00_v, bitline_min_tm01_v, and wl_after_se_tm01_ps with its sign turned |
| mismatch, 40 samples | `signoff sim signoff/blanktrack.toml mismatch --corner tt --schematic`, the least of split_tm00_mv and split_mv over 40 samples |
| replica | `signoff sim signoff/blanktrack.toml replica --corner tt,ss,ff,sf,fs --schematic --samples 0`: trip_v_01, rbl_low_01, det_to_wl_off_ps |
| replica probe | a probe copy of the replica bench at 10 ps steps, timing RWL, WL15, RBL through the DC trip, the trip node, detb, DET, the group's select and PULL at mid-rail at TM = 01 |
| mismatch probe | a probe copy of the mismatch bench at tt at 10 ps steps: detb to SE at TM = 01, and the nominal TM = 00 split and word-line peak |
| DC sweep | the detector's three devices with detb high, RBL swept until the trip node equals it |

The replica bench carries its own loads (35 fF on the word line, 10.5 fF on DET, sixteen 2 um footers and
32 um of pfet gate on SE), so its stage times differ a little from the mismatch bench's. For the drawn sizes
the model comes within 9 % on the replica delay and on DET to the word line falling, and within 17 % on DET to
PULL. The detector is within 8 % except at ss (19 % fast) and fs (29 % slow), and the latch node and DET within
14 % except the latch node at ss (20 % fast). The step comes out 3 to 17 % long, most at fs and sf.

The stress split is a small difference of large times, and the TM = 00 split at tt comes out 32 % high, 37 mV
over the bench. The mismatch bench takes 50 ps time steps, and a probe copy of it at 10 ps steps read the
same nominal split at tt as 132.7 mV with a word-line peak of 1.33 V, against the bench's 116.1 mV and
1.265 V, so about half the gap is the bench's own. At ss the model is 26 % low, and at fs 37 % high.

## Open

- RBL runs 0.67 to 0.87 V past the trip (model, sized) at its worst setting against about 0.3 V, and to ground
  at TM = 00 in the replica bench at every corner (rbl_low_00 of -0.06 to -0.11 V, schematic). The time from
  the trip until RWL has closed is the detector, the latch node, DET and RWL's close, all inputs here.
- The lowest bitline at TM = 01 at tt is 1.18 V by the model for the sized design, under the 1.2 V aim of the
  read-energy budget. The model reads 1.16 V for the drawn sizes, whose measured figure is 1.206 V.
- R_on x C_unit is 20 ps at ff, twice the architecture's limit, for the reason in rule 3, and 167 to 182 ps at
  ss and fs, where the transmission gate is weak at mid-rail at 1.6 V and -20 C; the steps there stay above
  130 ps by these equations.
- The sized split at TM = 00 sits at 102 mV least of 40 at tt, above the 90 mV aim, since the 20 ps switch is
  the narrowest allowed. With the model's bias on the drawn sizes (36.6 mV over the 40-sample run), the
  schematic would read about 66 mV. The switch and the unit are then set from a recorded mismatch run at tt.
