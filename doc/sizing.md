# Replica sizing function

sizing/replica.py sizes the replica column and the SE driver's two output stages from explicit delay equations
on the read path as drawn: the rows' eight-inverter WLEN lead in cells/row_timing.sp, the detector, DET latch,
DET driver and SE NOR in cells/se_driver.sp, and the close through each group's gate in cells/group_off.sp.
Each delay is a closed form, a charge over a current or a short sum of such pieces, evaluated on one ngspice
operating point of the read path at each corner (sizing/oppoint.txt). No waveform is stepped in time. Device
figures are calibrated at their own bias as in "A Self-Calibrating Framework for Analog Circuit Sizing Using
LLM-Derived Analytical Equations", Section III-B.

The function chooses k and the dummy cells, the unit with the cap-low factor, the switch widths and SE's two
inverters. Everything else, the base load and the rows' lead included, is an input. `Design` holds the sizes and defaults to the cells as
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
| rows' WLEN lead, eight inverters, set from mismatch runs at tt | cells/row_timing.sp, xlead1 to xlead8 | 0.42/0.84 at L = 0.30 three times, 0.42/0.84 twice, 0.6/1.2, 0.84/1.68, 1.26/2.52 |
| base load, set from mismatch runs at tt | cells/replica.sp | none |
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
2. The switch is set at the architecture's R_on C_unit of 10 ps, at ff and the worse end of the swing.
3. The unit is set for a least step of 95 ps at ff, the middle of the 90 to 100 ps aim on the schematic, with
   the switch's channel and lag in the step. The cap-low factor must still leave 80 ps.
4. k is the least of 2 to 8 whose least TM = 01 split of 40 holds the 120 mV row at every corner and whose
   TM = 00 word line passes mid-rail at tt. A smaller k, with units scaled down together, costs less read
   energy and lets RBL run less far past the trip.
5. Rules 2 to 4 are run at each f until f stops changing.

The stress split at TM = 00 is a small difference of long delays. On the drawn replica these closed forms
missed the replica's fall by about 15 %, the latch by about 25 % and the rows' word line by 35 ps, about 46 ps
of word-line pulse and over 100 mV of split near the window (doc/failures.md, "Sizing function's stress split
on the drawn replica"). So the function predicts that split but does not place it: the rows' lead and the
base load are drawn inputs, set from recorded mismatch runs at tt, as the plan sets the base load.

## Sizes

From `python3 sizing/replica.py sizing/oppoint.txt` on the committed operating point. tests/test_sizing_cells.py
holds cells/replica.sp, cells/se_driver.sp and the lead in cells/row_timing.sp to them.

| Part | Devices | Size (W/L, um) |
|---|---|---|
| replica cells, dummy cells | | k = 2, 14 dummies |
| base load | | none |
| TM[0] unit, TM[1] units | xcap0_0 and 1, xcap1_0 to 3 | 0.68/1 each |
| TM[0] switch | xsn0_0, xsp0_0 | 3.91/0.15 each, two fingers |
| TM[1] switch | xsn1_*, xsp1_* | 7.82/0.15 each, in all |
| SE stage 1 | xbn1, xbp1 | 0.42/0.15, 0.84/0.15 |
| SE stage 2 | xbn2, xbp2 | 1.33/0.15, 2.65/0.15 |

SE's fanout lands at 16. The inputs above are returned unchanged.

## Predictions beside the CI run

Each cell gives the function's prediction for the drawn sizes (schematic operating point, SE on a 90 fF net),
then the figure of the CI run of commit b46385a on a clean clone, with the sense amplifier, replica and SE
driver extracted. The macro bench gives the lowest bitline; the mismatch bench the splits (least of 40
samples), the word-line peak (least of 40) and the word line's fall against SE; the tm bench the steps.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| least TM step (ps) | 142.1 / 135.1 | 208.8 / 173.7 | 95.3 / 91.2 | 190.2 / 178.1 | 169.2 / 131.6 |
| split at TM = 00, least of 40 (mV) | 105.9 / 65.7 | 11.7 / 43.4 | 3.6 / 4.3 | 148.7 / 100.7 | 67.1 / 43.3 |
| split at TM = 01, least of 40 (mV) | 689.6 / 657.6 | 465.7 / 612.7 | 438.4 / 450.5 | 725.7 / 671.0 | 559.9 / 505.6 |
| word line's peak at TM = 00 (V) | 1.36 / 1.05 | 1.00 / 0.98 | 0.76 / 0.76 | 1.30 / 1.07 | 1.30 / 1.04 |
| lowest bitline at TM = 01 (V) | 0.90 / 0.997 | 0.88 | 1.34 | 0.68 | 0.84 |
| SE after the word line's fall, least over the samples (ps) | 9.3 / 122 | 47.1 / 207 | 17.0 / 120 | 22.9 / 146 | 7.9 / 133 |

The function's SE sits on 90 fF; the drawn SE net carries about 125 fF (signoff/pending, se_net), which is
most of the gap in the last line. The function also prints the stage times from RWL to SE at each corner,
which the replica and addressing benches measure (DET to the far word line falling: 208 ps at tt and 296 ps
at ss in the addressing bench, against 203.5 and 285.8 predicted).
