# Replica sizing function

sizing/replica.py sizes the replica column's loads and the SE driver from explicit delay equations. Its device
figures come from one DC operating point of the read path at each corner, held in sizing/oppoint.txt, and are
calibrated as in "A Self-Calibrating Framework for Analog Circuit Sizing Using LLM-Derived Analytical
Equations", Section III-B. `python3 sizing/replica.py sizing/oppoint.txt` prints the sizes, the figures that the
equations predict for them, and every target they miss. It exits with 1 when a target is missed.

## Operating point

benches/oppoint.sp holds the read path at its operating point, on the schematic:

- the cell's read stack (access 0.42/0.20, pull-down 1.26/0.15) with bitline and word line at the supply, and
  two copies with one gate 10 mV lower, which give the current's slope against each device's threshold;
- a replica cell holding 0, with RBL at the supply and at the detector's trip;
- the detector inverter (1/0.15 and 2/0.15) with its input tied to its output, which sits at the trip point,
  and a copy of its two devices with the input 0.1 V past the trip and the output at mid-rail;
- a transmission gate of 1/0.15 devices carrying 5 uA at mid-rail and at the supply, for R_on;
- 100 MHz ac probes for a 4/1 nfet MOS capacitor at 0 V, at the trip and at the supply, the gate and the
  drain of 1 um devices, an access drain with the cell read and idle, and one bitline with its 16 cells, column
  and sense amplifier and 9.6 fF of wire.

`make sizing-point` runs the bench at each corner through `signoff sim --schematic` and writes
sizing/oppoint.txt through sizing/collect.py, which stops on any missing, repeated, unknown or non-numeric
figure. `make netlists` builds the same file under build/sizing, and signoff's rebuilt check holds the
committed copy equal to it. The five runs took 8 s in all on this machine. The figures below are from the
committed file.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| supply (V) | 1.80 | 1.60 | 1.95 | 1.60 | 1.60 |
| cell read current (uA) | 142.2 | 95.9 | 217.9 | 113.6 | 98.7 |
| replica cell current at the trip (uA) | 129.9 | 87.2 | 199.4 | 101.9 | 91.1 |
| detector trip (V) | 0.872 | 0.748 | 0.915 | 0.752 | 0.826 |
| gate R_on x W at mid-rail (kOhm um) | 8.75 | 31.5 | 3.59 | 9.66 | 33.7 |
| gate R_on x W at the supply (kOhm um) | 3.64 | 4.90 | 3.02 | 4.59 | 3.81 |
| MOS capacitor at the supply and at the trip (fF/um2) | 8.17, 7.64 | 8.13, 7.24 | 8.24, 7.83 | 8.10, 7.34 | 8.15, 7.52 |
| drain of a 1 um nfet and pfet (fF) | 0.63, 0.72 | 0.69, 0.71 | 0.57, 0.64 | 0.56, 0.85 | 0.73, 0.62 |
| access drain, cell idle (fF) | 0.278 | 0.306 | 0.249 | 0.244 | 0.321 |
| bitline (fF) | 23.7 | 24.4 | 22.8 | 23.4 | 24.3 |

## Equations

The replica delay at a TM setting that switches in n units (0 to 3) is

    t = C_RBL x V_trip / (k x I_rep) - n x C_unit x tau / C_RBL

where V_trip is the supply less the detector's trip, I_rep the log mean of the replica cell's current at the
supply and at the trip, and tau = R_on x C_unit. The second term is the charge that a unit behind its switch
still holds when a ramping RBL reaches the trip. C_RBL adds k read and 16 - k idle access drains, 9.6 fF of
wire, the precharge drains, the detector's gates, the RBL-side drains of both switches, the base load and the
units switched in. C_unit is the unit's MOS capacitor at the mean of its capacitance per area at the supply and
at the trip, plus the unit-side drains of its switch. TM[1]'s switch is twice as wide as TM[0]'s and carries
two units, so both have the same tau. R_on is the larger of the two measured points scaled by width, so the
limit holds over the whole RBL swing. The capacitance per area at a corner over its typical value is that
corner's cap factor, and each corner's step uses its own.

The split at SE is I_cell x t / C_BL, since the replica row leads the word line by the detector and SE delay.
The least of 40 mismatch samples is taken as 2.3 sigma below it, with sigma of the ratio of the cell's current
to the mean of k replica cells, sigma x sqrt(1 + 1/k). Sigma of the cell current is an input; by default it is
a Pelgrom estimate, the kit's nfet threshold matching (3.356 mV um over sqrt(W L), with its geometry factors)
times the measured slope of the current for each read device, 4.3 % at tt.

The detector's pfet is calibrated at its operating point 0.1 V past the trip (mu Cox = 2 I L / (W Vov^2)). The
net pull-up current is taken halfway through the detector's time, with RBL still falling at the TM = 01 slope,
and must take the DET latch's input, a short wire and the detector's own drains from 0 to VDD/2 in 60 ps. An
nfet with less than 50 mV of overdrive at its calibration point is not fitted, and its measured current is held
as an upper bound.

The SE buffer has an odd count of inverting stages, since the RD gate ahead of it inverts, and the count whose
fanout lies nearest 4 from a 0.42 um first stage to 16 sense amplifiers' SE gates, the SE wire and its own last
drains. Its pfets are wider by the ratio of nfet to pfet saturation current at tt.

## Sizing rules

1. The unit's area is set so that the least of the three steps over the five corners is 95 ps, the middle of
   90 to 100 ps. It comes out at ff, the fastest replica.
2. TM[0]'s gate is as wide as R_on x C_unit under 10 ps needs at every corner where the gate's own unit-side
   drains leave room for it, and at the widest of them.
3. The base load brings the least split at TM = 00 at tt to 90 mV, or is zero if RBL is already slower.
4. The detector is the smallest one on the grid that meets 60 ps at tt. When none does, it is the smallest
   within 5 % of the least delay on the grid.
5. k is the least of 4 to 8 that puts the least split at TM = 00 at tt between 60 and 120 mV. When none does,
   k is 4, since the units' energy grows with k.
6. Widths are rounded to 0.01 um, the switch and detector upwards, and the figures are recomputed with the
   rounded sizes.

The inputs that are not in the operating point are the RBL wire (9.6 fF), the precharge pfets (4 um in all),
the DET latch input (0.42 um n, 0.84 um p, 0.3 fF of wire), the sense amplifier's SE gates (2.42 um n, 2.10 um
p, 16 of them), the SE wire (10.2 fF) and the MOS capacitors' L (1 um) and greatest W (5 um).

## Sizes at the committed operating point

These come from `python3 sizing/replica.py sizing/oppoint.txt` on the sizing/oppoint.txt that `make
sizing-point` made from the schematic. They are the function's equations, not a simulation of the sized cells.

| Part | Size |
|---|---|
| replica cells k, dummy cells | 4, 12 |
| base load | none |
| load unit | 2 nfet MOS capacitors of 2.81/1 |
| TM[0] switch | nfet 28.61, pfet 28.61 (L 0.15) |
| TM[1] switch | nfet 57.22, pfet 57.22 (L 0.15) |
| detector | nfet 3.74, pfet 7.48 (L 0.15) |
| SE buffer, stages 0 to 2 | 0.42/1.09, 1.67/4.34, 6.67/17.29 (n/p, L 0.15) |

| Predicted | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| replica delay at TM = 00 (ps) | 253.8 | 357.0 | 168.4 | 301.7 | 304.3 |
| steps 00-01, 01-10, 10-11 (ps) | 132.7, 137.5, 139.3 | 161.7, 178.5, 184.9 | 95.2, 97.2, 97.9 | 154.6, 159.8, 161.8 | 134.0, 152.3, 159.1 |
| split at TM = 00, typical and least (mV) | 1524, 1355 | 1405, 1188 | 1607, 1461 | 1465, 1286 | 1237, 1035 |
| split at TM = 01, typical and least (mV) | 2321, 2064 | 2041, 1726 | 2516, 2287 | 2215, 1944 | 1781, 1490 |
| C_RBL at TM = 00, C_unit (fF) | 148.7, 83.1 | 153.3, 83.3 | 135.7, 79.7 | 153.2, 83.6 | 149.2, 82.7 |
| R_on x C_unit (ps) | 25.4 | 91.6 | 10.0 | 28.2 | 97.5 |
| detector after its trip (ps) | 73.2 | 185.1 | 45.2 | 99.5 | 135.0 |

A split above the supply means that the linear equation has run past a fully discharged bitline.

## Targets the sizes miss

The steps and the TM = 01 split meet their targets. Four targets are missed at this operating point.

- R_on x C_unit stays above 10 ps at tt, ss, sf and fs for any width. The gate's unit-side drains alone give
  R_on x W x (drain capacitance per um) of 11.8, 44.1, 13.6 and 45.6 ps there, since at mid-rail both devices
  of the gate are near their thresholds. Only ff (4.3 ps) leaves room, so the switches are sized there.
- The least split at TM = 00 at tt is 1355 mV against 60 to 120 mV. The two switches' RBL-side drains add
  about 115 fF to RBL at every setting. For 90 mV with k = 8, C_RBL at TM = 00 would have to be about 19.6 fF at
  tt, of which the access drains, the wire and the precharge drains already take 17.0 fF.
- The detector takes 73 ps at tt against 60 ps, because RBL falls at only 2.2 V/ns at TM = 01 under that load.
- The same load makes the TM = 01 split a full bitline swing, where the energy budget assumes about 0.8 V.

With the kit's 1.8 V devices at 1.6 to 1.95 V, a transmission gate on RBL cannot meet the switch limit and the
stress setting together, whatever its width. Meeting both needs another way of switching the load units, which
changes the architecture.
