#!/usr/bin/env python3
"""Replica column and sense-enable chain of blanktrack, sized from explicit delay equations.

Device figures come from one operating point of the read path at each corner, calibrated as in "A
Self-Calibrating Framework for Analog Circuit Sizing Using LLM-Derived Analytical Equations", Section III-B:
each device's mu Cox, alpha gm, lambda and Vth from its own bias, and a low-overdrive device given a borrowed
saturation figure of its own type. The two gate-delay coefficients and the four ratios in Targets are that
paper's prediction-error feedback (Section III-C), taken once from schematic runs and held fixed.
"""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")

WL_FRACTIONS = (35, 45, 55, 65, 75, 90)
UP_FRACTIONS = (10, 50, 80)
DOWN_FRACTIONS = (20, 50, 80)

PARAMETERS = (
    "vdd_v",
    "icell_ua", "icell_slope_access_per_v", "icell_slope_pulldown_per_v",
    *(f"icell_wl{fraction}_ua" for fraction in WL_FRACTIONS), "icell_bl60_ua",
    *(f"wl_up{fraction}_ua" for fraction in UP_FRACTIONS),
    *(f"rwl_up{fraction}_ua" for fraction in UP_FRACTIONS),
    *(f"wl_down{fraction}_ua" for fraction in DOWN_FRACTIONS),
    "irep_ua", "irep_trip_ua",
    "vtrip_v", "det_overdrive_step_v",
    "det_n_w_um", "det_n_l_um", "det_p_w_um", "det_p_l_um",
    "det_n_id_ua", "det_n_vgs_v", "det_n_vds_v", "det_n_vth_v", "det_n_gm_us", "det_n_gds_us",
    "det_p_id_ua", "det_p_vgs_v", "det_p_vds_v", "det_p_vth_v", "det_p_gm_us", "det_p_gds_us",
    "switch_w_um", "ron_mid_ohm", "ron_high_ohm",
    "idsat_n_ua_per_um", "idsat_p_ua_per_um", "ieff_n_ua_per_um", "ieff_p_ua_per_um",
    "cunit_l_um", "cunit_zero_ff_per_um2", "cunit_trip_ff_per_um2", "cunit_vdd_ff_per_um2",
    "cgate_n_ff_per_um", "cgate_p_ff_per_um", "cdrain_n_ff_per_um", "cdrain_p_ff_per_um",
    "cswitch_off_ff_per_um", "cswitch_on_ff_per_um",
    "caccess_on_ff", "caccess_off_ff", "cbl_ff",
    "cwl_up_ff", "cwl_off_ff", "crwl_ff", "cwloff_ff", "cdet_ff", "crow_cell_ff", "cse_amp_ff",
)

# a gate-source voltage may be negative or zero at its bias; every other figure is a magnitude
SIGNED = ("det_n_vgs_v", "det_p_vgs_v")

REPLICA_COLUMN = 16
GRID_UM = 0.01
LOW_OVERDRIVE_V = 0.05
DEVICE_L_UM = 0.15
STEP_S = 1e-12
HORIZON_S = 4e-9

# The read-only pfet of word-line-off's and SE's NORs, on wenlb, settles at the clock and adds only its
# resistance to the path, so it is drawn at this multiple of its switching partner's width. The latch's
# footer on PREB stays at the set device's width: PREB also starts every column's precharge, and a 40 um
# footer beside a 20 um set device made the read cycle 0.13 ns longer at tt (addressing bench).
SETTLED_RATIO = 2.0

# expected least of 40 normal samples, in sigma
LEAST_OF_40 = 2.25

# gate delay = SELF x C V / 2 I of the stage + INPUT x the same figure of the stage that drives it, with I the
# effective current of the operating point; fitted once to the replica bench at tt and ff and held
SELF = 0.65
INPUT = 0.1


class OppointError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    split_low_mv: float = 60.0
    split_high_mv: float = 120.0
    split_aim_mv: float = 90.0
    split_row_mv: float = 120.0
    step_low_ps: float = 90.0
    step_high_ps: float = 100.0
    step_row_ps: float = 80.0
    det_ps: float = 60.0
    wl_off_ps: float = 100.0
    fanout: float = 4.0
    k_choices: tuple = (4, 5, 6, 7, 8)

    # simulated over predicted (Section III-C); each aim is divided by its ratio, and each target is checked
    # on the prediction times it. The step's aim holds on the schematic, so its ratio comes from the
    # schematic runs of the first sizes these equations gave. The split window and the two closing times
    # are judged on the drawn core, so their ratios come from the extracted runs of the sizes before these
    # (switch 17.65 um, units 1.9/1, latch 12/12, word-line-off 20/20): least split at TM = 00 343 mV of
    # 93.9 predicted (mismatch bench, 40 samples at tt), DET 89.2 ps after the detector of 67.7 (replica
    # bench) and the word line falling 133.3 ps after DET of 117.1 (replica bench), all at tt. The word
    # line's ratio takes in a second run, with the 20 um word-line-off pfet behind a 40 um header and the
    # 3 um row pull-downs: 101.2 ps of 87.4 predicted.
    split_feedback: float = 3.65
    step_feedback: float = 0.93
    det_feedback: float = 1.32
    wl_off_feedback: float = 1.16


@dataclass(frozen=True)
class Loads:
    # RBL as drawn: the column's extraction holds 24.35 fF more than its schematic at TM = 00 at tt
    # (rbl_cap bench, its wire included), and 10 um of wire runs on to the detector; the two 2 um
    # precharge pfets
    rbl_wire_ff: float = 25.85
    precharge_p_w_um: float = 4.0

    # word line: 32 access gates and 7 fF of wire; replica word line wire
    wl_ff: float = 35.0
    rwl_wire_ff: float = 3.0

    # control's DET gates and the DET wire; word-line-off and SE wires
    control_det_n_w_um: float = 2.1
    control_det_p_w_um: float = 2.52
    det_wire_ff: float = 10.5
    wloff_wire_ff: float = 6.0
    se_wire_ff: float = 10.2

    # wiring inside the drawn SE driver and sense amplifier, from their extractions: each sense
    # amplifier's SE input comes out 3.2 fF heavier than its schematic
    trip_wire_ff: float = 3.3
    detb_wire_ff: float = 12.2
    se_a_wire_ff: float = 2.2
    se_b_wire_ff: float = 3.2
    se_drawn_ff: float = 3.6
    se_amp_drawn_ff: float = 3.2
    sense_amps: int = 16

    # the rows' WLEN lead stages in the decoder, two inverters ahead of the eight predecoders
    lead1_n_w_um: float = 0.42
    lead1_p_w_um: float = 0.84
    lead2_n_w_um: float = 1.26
    lead2_p_w_um: float = 2.52
    predecoders: int = 8

    # the decoder's word-line path: row NOR, driver inverter, driver; replica row NOR
    select_p_w_um: float = 1.68
    select_n_w_um: float = 0.42
    drive_n_w_um: float = 0.84
    drive_p_w_um: float = 1.68
    driver_n_w_um: float = 2.0
    driver_p_w_um: float = 8.0
    replica_nor_p_w_um: float = 3.36
    replica_nor_n_w_um: float = 0.84
    predecode_n_w_um: float = 1.26
    predecode_p_w_um: float = 0.84
    rows_per_predecode: int = 4

    # DET latch devices the function does not size: keepers, clear pfet, the read-only inverter
    keeper_n_w_um: float = 0.42
    keeper_p_w_um: float = 0.42
    keeper_p_l_um: float = 0.5
    clear_p_w_um: float = 3.0

    # MOS capacitors of the load units: two a unit of TM[0], four on TM[1], L and greatest W
    cap_l_um: float = 1.0
    cap_max_w_um: float = 5.0
    caps_per_unit: int = 2

    # the kit's threshold matching alone gave too narrow a spread: the 40-sample mismatch run at tt on the
    # first sizes spread the TM = 00 split 2.2 times as far as these thresholds did
    sigma_vth_scale: float = 2.2


# the split rows are judged on the mismatch bench, which hangs 31 fF and the cell on the word line and
# 4.5 fF on DET
SPLIT_ROW = {"wl_ff": 32.0, "det_wire_ff": 4.5}


# operating point file

def parse_oppoint(text, source="operating point"):
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != 3:
            raise OppointError(f"{source}:{number}: expected 'corner name value', got {stripped!r}")
        corner, name, value = fields
        if corner not in CORNERS:
            raise OppointError(f"{source}:{number}: unknown corner {corner!r}")
        if name not in PARAMETERS:
            raise OppointError(f"{source}:{number}: unknown parameter {name!r}")
        try:
            figure = float(value)
        except ValueError:
            raise OppointError(f"{source}:{number}: {name} at {corner} is not a number: {value!r}") from None
        if not math.isfinite(figure):
            raise OppointError(f"{source}:{number}: {name} at {corner} is not finite: {value!r}")
        if name in table.setdefault(corner, {}):
            raise OppointError(f"{source}:{number}: {name} at {corner} is given twice")
        table[corner][name] = figure
    if not table:
        raise OppointError(f"{source}: holds no operating point figures")
    for corner in CORNERS:
        if corner not in table:
            raise OppointError(f"{source}: corner {corner} is missing")
        missing = [name for name in PARAMETERS if name not in table[corner]]
        if missing:
            raise OppointError(f"{source}: corner {corner} lacks {', '.join(missing)}")
        unphysical = [name for name in PARAMETERS if name not in SIGNED and table[corner][name] <= 0]
        if unphysical:
            raise OppointError(f"{source}: corner {corner} has non-positive {', '.join(unphysical)}")
    return table


def read_oppoint(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise OppointError(f"{path}: {error.strerror}") from None
    return parse_oppoint(text, str(path))


def worst(candidates, pick):
    """Corner and value of the least (pick=min) or greatest (pick=max) candidate, ties in CORNERS order."""
    if pick not in (min, max):
        raise ValueError("pick must be min or max")
    if not candidates:
        raise ValueError("no candidates to pick from")
    sign = 1 if pick is min else -1
    rank = {corner: index for index, corner in enumerate(CORNERS)}
    corner = min(candidates, key=lambda name: (sign * candidates[name], rank.get(name, len(rank)), name))
    return corner, candidates[corner]


# calibration

@dataclass(frozen=True)
class Device:
    kprime: float
    alpha_gm: float
    lam: float
    vth: float
    vov: float
    low_overdrive: bool


def calibrate(id_a, vgs, vth, gm, gds, w_um, l_um):
    """mu Cox (A/V2), alpha gm and lambda (1/V) of a saturated device from I = 0.5 mu Cox W/L (Vgs - Vth)^2."""
    vov = vgs - vth
    if vov < LOW_OVERDRIVE_V:
        return Device(math.nan, math.nan, gds / id_a, vth, vov, True)
    return Device(2.0 * id_a * l_um / (w_um * vov**2), gm / (2.0 * id_a / vov), gds / id_a, vth, vov, False)


def detector_devices(point):
    nfet = calibrate(point["det_n_id_ua"] * 1e-6, point["det_n_vgs_v"], point["det_n_vth_v"],
                     point["det_n_gm_us"] * 1e-6, point["det_n_gds_us"] * 1e-6,
                     point["det_n_w_um"], point["det_n_l_um"])
    pfet = calibrate(point["det_p_id_ua"] * 1e-6, point["det_p_vgs_v"], point["det_p_vth_v"],
                     point["det_p_gm_us"] * 1e-6, point["det_p_gds_us"] * 1e-6,
                     point["det_p_w_um"], point["det_p_l_um"])
    if nfet.low_overdrive:
        # borrowed from the same type's saturation current at the supply, as Section III-B does
        vov = point["vdd_v"] - nfet.vth
        nfet = replace(nfet, kprime=2.0 * point["idsat_n_ua_per_um"] * 1e-6 * DEVICE_L_UM / vov**2)
    if pfet.low_overdrive:
        vov = point["vdd_v"] - pfet.vth
        pfet = replace(pfet, kprime=2.0 * point["idsat_p_ua_per_um"] * 1e-6 * DEVICE_L_UM / vov**2)
    return nfet, pfet


def kit_nfet_sigma_vth(w_um, l_um):
    # the kit's 1.8 V nfet threshold matching, 3.356 mV um over sqrt(W L), times its three geometry factors
    return (3.356e-3 / math.sqrt(w_um * l_um) * (0.008 * 8 / l_um + 0.992) * (0.035 * 7 / w_um + 0.965)
            * (0.001 * 56 / (w_um * l_um) + 0.999))


def interpolate(points, x):
    """Piecewise-linear through (x, y) points in rising x, held flat beyond the ends."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    trip: float
    cell: tuple
    bl_slope: float
    rep_slope: float
    wl_up: tuple
    rwl_up: tuple
    wl_down: tuple
    ron_mid_um: float
    ron_high_um: float
    cap_area: tuple
    cap_factor: float
    idsat_n: float
    idsat_p: float
    ieff_n: float
    ieff_p: float
    cgate_n: float
    cgate_p: float
    cdrain_n: float
    cdrain_p: float
    c_switch_off: float
    c_switch_on: float
    c_access_on: float
    c_access_off: float
    c_bl: float
    c_wl_driver: float
    c_wl_off: float
    c_rwl_decoder: float
    c_wloff_decoder: float
    c_det_decoder: float
    c_row_cell: float
    c_se_amp: float
    det_nfet: Device
    det_pfet: Device
    slope_access: float
    slope_pulldown: float


def corner_figures(oppoint):
    femto = 1e-15
    micro = 1e-6
    typical = oppoint["tt"]

    def area(point):
        return 0.5 * (point["cunit_vdd_ff_per_um2"] + point["cunit_trip_ff_per_um2"])

    figures = {}
    for corner in CORNERS:
        point = oppoint[corner]
        vdd = point["vdd_v"]
        icell = point["icell_ua"] * micro
        cell = ((0.0, 0.0),
                *((fraction / 100 * vdd, point[f"icell_wl{fraction}_ua"] * micro) for fraction in WL_FRACTIONS),
                (vdd, icell))
        up = tuple((fraction / 100 * vdd, point[f"wl_up{fraction}_ua"] * micro) for fraction in UP_FRACTIONS)
        rwl = tuple((fraction / 100 * vdd, point[f"rwl_up{fraction}_ua"] * micro) for fraction in UP_FRACTIONS)
        down = ((0.0, 0.0),
                *((fraction / 100 * vdd, point[f"wl_down{fraction}_ua"] * micro) for fraction in DOWN_FRACTIONS))
        nfet, pfet = detector_devices(point)
        figures[corner] = Corner(
            name=corner,
            vdd=vdd,
            trip=point["vtrip_v"],
            cell=cell,
            # relative loss of read current for each volt the bitline has fallen
            bl_slope=(1 - point["icell_bl60_ua"] / point["icell_ua"]) / (0.4 * vdd),
            rep_slope=(1 - point["irep_trip_ua"] / point["irep_ua"]) / (vdd - point["vtrip_v"]),
            wl_up=up + ((vdd, 0.0),),
            rwl_up=rwl + ((vdd, 0.0),),
            wl_down=down,
            ron_mid_um=point["ron_mid_ohm"] * point["switch_w_um"],
            ron_high_um=point["ron_high_ohm"] * point["switch_w_um"],
            cap_area=((0.0, point["cunit_zero_ff_per_um2"] * femto),
                      (point["vtrip_v"], point["cunit_trip_ff_per_um2"] * femto),
                      (vdd, point["cunit_vdd_ff_per_um2"] * femto)),
            cap_factor=area(point) / area(typical),
            idsat_n=point["idsat_n_ua_per_um"] * micro,
            idsat_p=point["idsat_p_ua_per_um"] * micro,
            ieff_n=point["ieff_n_ua_per_um"] * micro,
            ieff_p=point["ieff_p_ua_per_um"] * micro,
            cgate_n=point["cgate_n_ff_per_um"] * femto,
            cgate_p=point["cgate_p_ff_per_um"] * femto,
            cdrain_n=point["cdrain_n_ff_per_um"] * femto,
            cdrain_p=point["cdrain_p_ff_per_um"] * femto,
            c_switch_off=point["cswitch_off_ff_per_um"] * femto,
            c_switch_on=point["cswitch_on_ff_per_um"] * femto,
            c_access_on=point["caccess_on_ff"] * femto,
            c_access_off=point["caccess_off_ff"] * femto,
            c_bl=point["cbl_ff"] * femto,
            c_wl_driver=point["cwl_up_ff"] * femto,
            c_wl_off=point["cwl_off_ff"] * femto,
            c_rwl_decoder=point["crwl_ff"] * femto,
            c_wloff_decoder=point["cwloff_ff"] * femto,
            c_det_decoder=point["cdet_ff"] * femto,
            c_row_cell=point["crow_cell_ff"] * femto,
            c_se_amp=point["cse_amp_ff"] * femto,
            det_nfet=nfet,
            det_pfet=pfet,
            slope_access=point["icell_slope_access_per_v"],
            slope_pulldown=point["icell_slope_pulldown_per_v"],
        )
    return figures


@dataclass(frozen=True)
class Design:
    k: int
    unit_w_um: float
    switch_w_um: float
    base_w_um: float
    detector_n_w_um: float
    detector_p_w_um: float
    latch_n_w_um: float
    det_n_w_um: float
    det_p_w_um: float
    wloff_p_w_um: float
    wloff_n_w_um: float
    se_nor_p_w_um: float
    se_nor_n_w_um: float
    se1_n_w_um: float
    se1_p_w_um: float
    se2_n_w_um: float
    se2_p_w_um: float


def unit_area(design, loads):
    return loads.caps_per_unit * design.unit_w_um * loads.cap_l_um


def units_on(tm):
    return (tm & 1) + 2 * ((tm >> 1) & 1)


# capacitances

def gates(figure, n_um, p_um):
    return n_um * figure.cgate_n + p_um * figure.cgate_p


def drains(figure, n_um, p_um):
    return n_um * figure.cdrain_n + p_um * figure.cdrain_p


def cap_per_area(figure, volts):
    return interpolate(figure.cap_area, volts)


def rbl_fixed_cap(figure, design, loads):
    # every switch pair loads RBL with its off-state drain and overlap; TM[1] has two pairs
    return (design.k * figure.c_access_on + (REPLICA_COLUMN - design.k) * figure.c_access_off
            + loads.rbl_wire_ff * 1e-15 + drains(figure, 0, loads.precharge_p_w_um)
            + gates(figure, design.detector_n_w_um, design.detector_p_w_um)
            + 3 * design.switch_w_um * figure.c_switch_off)


def unit_side_cap(figure, design, pairs):
    """What an on pair adds beyond its off-state RBL side: its channel and its unit-side junctions."""
    return pairs * design.switch_w_um * (figure.c_switch_on - figure.c_switch_off)


def rwl_cap(figure, design, loads):
    return figure.c_rwl_decoder + design.k * figure.c_row_cell + loads.rwl_wire_ff * 1e-15


def wl_cap(figure, loads):
    return loads.wl_ff * 1e-15 + figure.c_wl_driver


def switch_resistance(figure, width, volts):
    """R_on of one n and p pair: its measured value at mid-rail below it, rising to the supply's value."""
    if volts <= figure.vdd / 2:
        per_um = figure.ron_mid_um
    else:
        share = min((volts - figure.vdd / 2) / (figure.vdd / 2), 1.0)
        per_um = figure.ron_mid_um + share * (figure.ron_high_um - figure.ron_mid_um)
    return per_um / width


# gate stages

def stage(figure, load, current):
    """C V / 2 I: the time a stage's drive current takes to swing its load by half the supply."""
    return load * figure.vdd / (2 * current)


def series(*widths):
    """Width of one device that drives as the given devices in series."""
    return 1.0 / sum(1.0 / width for width in widths)


def stage_loads(figure, design, loads):
    """Load of each node of the SE driver and the decoder's word-line path, and its drive current."""
    n, p = figure.ieff_n, figure.ieff_p
    keeper_p_gate = loads.keeper_p_w_um * figure.cgate_p * loads.keeper_p_l_um / DEVICE_L_UM
    # the latch's input has no channel until the trip node passes its threshold, halfway up
    trip = (drains(figure, design.detector_n_w_um, design.detector_p_w_um)
            + 0.5 * gates(figure, design.latch_n_w_um, 0) + loads.trip_wire_ff * 1e-15)
    detb = (drains(figure, design.latch_n_w_um + loads.keeper_n_w_um, loads.clear_p_w_um + loads.keeper_p_w_um)
            + gates(figure, design.det_n_w_um + design.wloff_n_w_um + design.se_nor_n_w_um,
                    design.det_p_w_um + design.wloff_p_w_um + design.se_nor_p_w_um)
            + loads.detb_wire_ff * 1e-15)
    det = (drains(figure, design.det_n_w_um, design.det_p_w_um) + gates(figure, loads.keeper_n_w_um, 0)
           + keeper_p_gate + figure.c_det_decoder + gates(figure, loads.control_det_n_w_um, loads.control_det_p_w_um)
           + loads.det_wire_ff * 1e-15)
    wloff = (drains(figure, 2 * design.wloff_n_w_um, design.wloff_p_w_um) + figure.c_wloff_decoder
             + loads.wloff_wire_ff * 1e-15)
    se_a = (drains(figure, 2 * design.se_nor_n_w_um, design.se_nor_p_w_um)
            + gates(figure, design.se1_n_w_um, design.se1_p_w_um) + loads.se_a_wire_ff * 1e-15)
    se_b = (drains(figure, design.se1_n_w_um, design.se1_p_w_um) + gates(figure, design.se2_n_w_um, design.se2_p_w_um)
            + loads.se_b_wire_ff * 1e-15)
    se = (drains(figure, design.se2_n_w_um, design.se2_p_w_um) + loads.sense_amps * figure.c_se_amp
          + (loads.se_wire_ff + loads.se_drawn_ff + loads.sense_amps * loads.se_amp_drawn_ff) * 1e-15)
    select = (drains(figure, 2 * loads.select_n_w_um, loads.select_p_w_um)
              + gates(figure, loads.drive_n_w_um, loads.drive_p_w_um))
    drive = (drains(figure, loads.drive_n_w_um, loads.drive_p_w_um)
             + gates(figure, loads.driver_n_w_um, loads.driver_p_w_um))
    nand_drains = drains(figure, loads.predecode_n_w_um, 3 * loads.predecode_p_w_um)
    replica_node = nand_drains + gates(figure, loads.replica_nor_n_w_um, loads.replica_nor_p_w_um)
    lead1 = drains(figure, loads.lead1_n_w_um, loads.lead1_p_w_um) + gates(figure, loads.lead2_n_w_um, loads.lead2_p_w_um)
    lead2 = (drains(figure, loads.lead2_n_w_um, loads.lead2_p_w_um)
             + loads.predecoders * gates(figure, loads.predecode_n_w_um, loads.predecode_p_w_um))
    predecode = nand_drains + loads.rows_per_predecode * gates(figure, loads.select_n_w_um, loads.select_p_w_um)
    return {
        # series devices drive at their width over their count
        "replica_node": stage(figure, replica_node, n * loads.predecode_n_w_um / 3),
        "predecode": stage(figure, predecode, n * loads.predecode_n_w_um / 3),
        "lead1": stage(figure, lead1, n * loads.lead1_n_w_um),
        "lead2": stage(figure, lead2, p * loads.lead2_p_w_um),
        "detb": stage(figure, detb, n * design.latch_n_w_um / 2),
        "det": stage(figure, det, p * design.det_p_w_um),
        "wloff": stage(figure, wloff, p * series(design.wloff_p_w_um, SETTLED_RATIO * design.wloff_p_w_um)),
        "se_a": stage(figure, se_a, p * series(design.se_nor_p_w_um, SETTLED_RATIO * design.se_nor_p_w_um)),
        "se_b": stage(figure, se_b, n * design.se1_n_w_um),
        "se": stage(figure, se, p * design.se2_p_w_um),
        "select": stage(figure, select, p * loads.select_p_w_um / 2),
        "drive": stage(figure, drive, n * loads.drive_n_w_um),
        "trip_cap": trip,
    }


def rising_share(figure, time, centre, transition):
    """Drive of an nfet whose gate rises linearly through the supply in 2 x transition, centred on centre."""
    gate = figure.vdd * ramp_share(time, centre, transition)
    return min(max((gate - figure.det_nfet.vth) / (figure.vdd - figure.det_nfet.vth), 0.0), 1.0)


def falling_share(figure, time, centre, transition):
    """Drive of a pfet whose gate falls linearly through the supply in 2 x transition, centred on centre."""
    gate = figure.vdd * (1 - ramp_share(time, centre, transition))
    return min(max((figure.vdd - gate - figure.det_pfet.vth) / (figure.vdd - figure.det_pfet.vth), 0.0), 1.0)


def rise_time(figure, points, cap, transition):
    """From the pfet's gate falling through mid-rail to its node rising through it, on its current table."""
    time, volts = -transition, 0.0
    while volts < figure.vdd / 2:
        current = interpolate(points, volts) * falling_share(figure, time, 0.0, transition)
        volts += current * STEP_S / cap
        time += STEP_S
        if time > HORIZON_S:
            return math.inf
    return time


def ramp_share(time, centre, half_width):
    if half_width <= 0:
        return 1.0 if time >= centre else 0.0
    return min(max((time - centre + half_width) / (2 * half_width), 0.0), 1.0)


@dataclass
class Timing:
    rwl: float = math.nan
    wl: float = math.nan
    rbl_trip: float = math.nan
    trip: float = math.nan
    detb: float = math.nan
    det: float = math.nan
    wloff: float = math.nan
    wl_fall: float = math.nan
    se: float = math.nan
    wl_peak: float = math.nan
    split: float = math.nan
    trip_slope: float = math.nan
    rbl_slope: float = math.nan


def read_cycle(figure, design, loads, tm, access_shift=0.0, replica_shift=0.0, detector_shift=0.0):
    """Event times of one read from the predecode edge, and the bitline split at SE rising.

    access_shift raises the critical cell's access threshold, replica_shift the mean replica cell's, and
    detector_shift the detector's trip, all in volts; they carry the mismatch sensitivities."""
    vdd = figure.vdd
    half = vdd / 2
    taus = stage_loads(figure, design, loads)
    timing = Timing()

    def gate_delay(name, driver):
        return SELF * taus[name] + INPUT * taus[driver]

    # replica word line straight from its NOR; the word line through the row NOR, the driver inverter
    # and the driver, both on their drivers' current tables
    c_rwl = rwl_cap(figure, design, loads)
    c_wl = wl_cap(figure, loads)
    replica_node = SELF * taus["replica_node"]
    rwl_transition = SELF * taus["replica_node"]
    timing.rwl = replica_node + rise_time(figure, figure.rwl_up, c_rwl, rwl_transition)
    lead = SELF * taus["lead1"] + gate_delay("lead2", "lead1")
    select = lead + SELF * taus["predecode"] + INPUT * taus["lead2"] + gate_delay("select", "predecode")
    drive = select + gate_delay("drive", "select")
    wl_transition = SELF * taus["drive"]
    timing.wl = drive + rise_time(figure, figure.wl_up, c_wl, wl_transition)

    # RBL with its switched units and the detector output, stepped together
    units = []
    if tm & 1:
        units.append([vdd, unit_area(design, loads), design.switch_w_um, 1])
    if tm & 2:
        units.append([vdd, 2 * unit_area(design, loads), 2 * design.switch_w_um, 2])
    c_fixed = rbl_fixed_cap(figure, design, loads) + design.base_w_um * loads.cap_l_um * cap_per_area(figure, vdd)
    nfet, pfet = figure.det_nfet, figure.det_pfet
    c_trip = taus["trip_cap"]
    rbl, rwl, out = vdd, 0.0, 0.0
    time = replica_node - rwl_transition
    while time < HORIZON_S:
        rwl = min(rwl + interpolate(figure.rwl_up, rwl) * falling_share(figure, time, replica_node, rwl_transition)
                  * STEP_S / c_rwl, vdd)
        current = (design.k * interpolate(figure.cell, max(rwl - replica_shift, 0.0))
                   * max(1 - figure.rep_slope * (vdd - rbl), 0.0))
        for unit in units:
            volts, area, width, pairs = unit
            c_unit = area * cap_per_area(figure, volts) + unit_side_cap(figure, design, pairs)
            flow = (volts - rbl) / switch_resistance(figure, width, max(volts, rbl))
            unit[0] = volts - flow * STEP_S / c_unit
            current -= flow
        rbl_new = rbl - current * STEP_S / c_fixed

        # detector: square-law devices at their calibrated mu Cox and threshold
        level = rbl + detector_shift
        pull_up = 0.5 * pfet.kprime * design.detector_p_w_um / DEVICE_L_UM * max(vdd - level - pfet.vth, 0) ** 2
        pull_down = 0.5 * nfet.kprime * design.detector_n_w_um / DEVICE_L_UM * max(level - nfet.vth, 0) ** 2
        out_new = min(max(out + (pull_up - pull_down) * STEP_S / c_trip, 0.0), vdd)
        if math.isnan(timing.rbl_trip) and rbl_new <= figure.trip < rbl:
            timing.rbl_trip = time + STEP_S * (rbl - figure.trip) / (rbl - rbl_new)
            timing.rbl_slope = (rbl - rbl_new) / STEP_S
        if out < half <= out_new:
            timing.trip = time + STEP_S * (half - out) / (out_new - out)
            timing.trip_slope = (out_new - out) / STEP_S
            break
        out, rbl = out_new, rbl_new
        time += STEP_S
    if math.isnan(timing.trip):
        return timing

    # DET latch, word-line-off and SE, each stage on its own load and the transition of its input
    tau_trip = half / timing.trip_slope
    timing.detb = timing.trip + SELF * taus["detb"] + INPUT * tau_trip
    timing.det = timing.detb + gate_delay("det", "detb")
    timing.wloff = timing.detb + gate_delay("wloff", "detb")
    se_a = timing.detb + gate_delay("se_a", "detb")
    se_b = se_a + gate_delay("se_b", "se_a")
    timing.se = se_b + gate_delay("se", "se_b")

    # word line and the critical cell's bitline: the driver pulls up until word-line-off rises through its
    # transition, turning the header off and the row's pull-down on
    c_off = c_wl - figure.c_wl_driver + figure.c_wl_off
    wloff_transition = SELF * taus["wloff"]
    wl, bl, peak = 0.0, 0.0, 0.0
    time = drive - wl_transition
    while time < timing.se + 0.3e-9:
        on = falling_share(figure, time, drive, wl_transition)
        off = rising_share(figure, time, timing.wloff, wloff_transition)
        header = 1.0 - ramp_share(time, timing.wloff, wloff_transition)
        current = interpolate(figure.wl_up, wl) * on * header - interpolate(figure.wl_down, wl) * off
        wl_new = min(max(wl + current * STEP_S / (c_wl + (c_off - c_wl) * (1 - header)), 0.0), vdd)
        if time < timing.se:
            read = interpolate(figure.cell, max(wl - access_shift, 0.0)) * max(1 - figure.bl_slope * bl, 0.0)
            bl += read * STEP_S / figure.c_bl
        if math.isnan(timing.wl_fall) and wl > half >= wl_new:
            timing.wl_fall = time
        peak = max(peak, wl_new)
        wl = wl_new
        time += STEP_S
    timing.wl_peak = peak
    timing.split = bl
    return timing


# mismatch

def sigmas(figure, design, loads):
    """Threshold sigmas (V) of the critical cell's access device, with its pull-down's share folded in, of the
    mean of k replica cells, and of the detector's trip."""
    access = kit_nfet_sigma_vth(0.42, 0.20)
    pulldown = kit_nfet_sigma_vth(1.26, 0.15) * figure.slope_pulldown / figure.slope_access
    cell = math.hypot(access, pulldown) * loads.sigma_vth_scale
    replica = cell / math.sqrt(design.k)
    # the trip moves by about half of each detector device's threshold shift; the pfet is taken at the
    # nfet's matching for want of its own figure in the kit's tables
    detector = 0.5 * math.hypot(kit_nfet_sigma_vth(design.detector_n_w_um, DEVICE_L_UM),
                                kit_nfet_sigma_vth(design.detector_p_w_um, DEVICE_L_UM)) * loads.sigma_vth_scale
    return cell, replica, detector


def least_split(figure, design, loads, tm, nominal=None):
    """Least split of 40 samples: the split at the most likely point LEAST_OF_40 sigmas out, along the
    direction in which each threshold lowers it most."""
    if nominal is None:
        nominal = read_cycle(figure, design, loads, tm).split
    cell, replica, detector = sigmas(figure, design, loads)
    losses = [nominal - read_cycle(figure, design, loads, tm, access_shift=cell).split,
              nominal - read_cycle(figure, design, loads, tm, replica_shift=-replica).split,
              nominal - read_cycle(figure, design, loads, tm, detector_shift=detector).split]
    total = math.sqrt(sum(loss * loss for loss in losses))
    if total <= 0:
        return nominal
    weights = [LEAST_OF_40 * loss / total for loss in losses]
    return read_cycle(figure, design, loads, tm, access_shift=weights[0] * cell,
                      replica_shift=-weights[1] * replica, detector_shift=weights[2] * detector).split


# solve

def se_delays(timings):
    return [timing.se - timing.rwl for timing in timings]


def steps(figure, design, loads):
    delays = se_delays([read_cycle(figure, design, loads, tm) for tm in range(4)])
    return [later - earlier for earlier, later in zip(delays, delays[1:])]


def bisect(function, low, high, target, rising=True, count=30):
    """x in [low, high] where a monotonic function crosses target."""
    for _ in range(count):
        middle = 0.5 * (low + high)
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def se_chain(figure, loads, targets):
    """NOR and two inverters from the latch node to SE, each stage the fanout smaller than the one it drives.
    pfets are twice their nfets, and the NOR's series pfets twice again."""
    load = loads.sense_amps * figure.c_se_amp + loads.se_wire_ff * 1e-15
    per_n = figure.cgate_n + 2 * figure.cgate_p
    second = load / targets.fanout / per_n
    first = second * per_n / targets.fanout / per_n
    # a NOR2's rising output has a logical effort of 5/3
    nor = max(first * per_n * 5 / 3 / targets.fanout / (figure.cgate_n + 4 * figure.cgate_p), 0.42)
    return {"se_nor_n_w_um": nor, "se_nor_p_w_um": 4 * nor, "se1_n_w_um": max(first, 0.42),
            "se1_p_w_um": 2 * max(first, 0.42), "se2_n_w_um": second, "se2_p_w_um": 2 * second}


def size_latch(figure, design, loads, targets):
    """The smallest latch, DET driver and word-line-off pull-up on a grid that meet both closing times at
    TM = 00 and 01; when none does, the one whose two misses add up to least, so that a DET out of reach
    does not leave word-line-off at its smallest. The grid stops at a 12 um set device and a 5/10 DET
    driver: a 20 um set device and a 7/14 driver brought DET only from 89 to 80 ps after the detector and
    made the read 0.33 pJ dearer at tt (replica and macro benches, drawn blocks extracted)."""
    best = None
    for latch in range(4, 13):
        for det_p in range(4, 11):
            for wloff_p in range(8, 32, 2):
                trial = replace(design, latch_n_w_um=float(latch), det_p_w_um=float(det_p), det_n_w_um=det_p / 2,
                                wloff_p_w_um=float(wloff_p))
                first, second = (read_cycle(figure, trial, loads, tm) for tm in (0, 1))
                det = max(first.det - first.trip, second.det - second.trip) * 1e12 * targets.det_feedback
                off = (second.wl_fall - second.det) * 1e12 * targets.wl_off_feedback
                miss = max(det / targets.det_ps, 1.0) + max(off / targets.wl_off_ps, 1.0)
                score = (miss, 2 * latch + 1.5 * det_p + wloff_p)
                if best is None or score < best[0]:
                    best = (score, trial)
    return best[1]


def size_detector(figure, design, loads):
    """The smallest detector, pfet twice its nfet, within 5 % of the least delay from RBL's trip to the
    detector's output at TM = 01 over a grid."""
    def delay(width):
        timing = read_cycle(figure, replace(design, detector_n_w_um=width, detector_p_w_um=2 * width), loads, 1)
        return timing.trip - timing.rbl_trip

    grid = [round(0.42 + 0.2 * index, 2) for index in range(15)]
    delays = [delay(width) for width in grid]
    least = min(delays)
    return next(width for width, time in zip(grid, delays) if time <= 1.05 * least)


def solve_loads(figures, design, loads, targets):
    """Switch width for the least TM = 00 split at tt on its aim, and inside it the unit for the least step
    at ff on its aim. The switches' RBL-side junctions are the base load."""
    typical, fast = figures["tt"], figures["ff"]
    aim_step = 0.5 * (targets.step_low_ps + targets.step_high_ps) * 1e-12 / targets.step_feedback

    def with_switch(width):
        trial = replace(design, switch_w_um=width)
        unit = bisect(lambda area: min(steps(fast, replace(trial, unit_w_um=area), loads)), 0.2, 20.0, aim_step,
                      count=16)
        return replace(trial, unit_w_um=unit)

    row = replace(loads, **SPLIT_ROW)

    def split_at(width):
        return least_split(typical, with_switch(width), row, 0)

    aim = targets.split_aim_mv * 1e-3 / targets.split_feedback
    if split_at(0.42) >= aim:
        return with_switch(0.42)
    if split_at(20.0) <= aim:
        return with_switch(20.0)
    return with_switch(bisect(split_at, 0.42, 20.0, aim, count=14))


def initial_design(k, point):
    return Design(k=k, unit_w_um=5.0, switch_w_um=5.0, base_w_um=0.0, detector_n_w_um=point["det_n_w_um"],
                  detector_p_w_um=point["det_p_w_um"], latch_n_w_um=6.0, det_n_w_um=2.5, det_p_w_um=5.0,
                  wloff_p_w_um=10.0, wloff_n_w_um=1.5, se_nor_p_w_um=3.0, se_nor_n_w_um=0.6, se1_n_w_um=2.5,
                  se1_p_w_um=5.0, se2_n_w_um=8.0, se2_p_w_um=16.0)


def solve(oppoint, figures, loads, targets, k):
    typical = figures["tt"]
    design = replace(initial_design(k, oppoint["tt"]), **se_chain(typical, loads, targets))
    design = replace(design, detector_n_w_um=size_detector(typical, design, loads))
    design = replace(design, detector_p_w_um=2 * design.detector_n_w_um)
    for _ in range(2):
        design = solve_loads(figures, design, loads, targets)
        design = size_latch(typical, design, loads, targets)
    return design


def up_to_grid(width):
    return round(math.ceil(round(width / GRID_UM, 6)) * GRID_UM, 2)


def to_grid(width):
    return round(round(width / GRID_UM) * GRID_UM, 2)


def fits(figures, design, loads, targets):
    """The stress split in its window at tt, and the least step at ff inside its aim: a lagging switch can
    buy the window with steps that the tm_step row would fail."""
    least = least_split(figures["tt"], design, replace(loads, **SPLIT_ROW), 0) * 1e3 * targets.split_feedback
    step = min(steps(figures["ff"], design, loads)) * 1e12 * targets.step_feedback
    return targets.split_low_mv <= least <= targets.split_high_mv and step >= targets.step_low_ps


def size(oppoint, loads=Loads(), targets=Targets()):
    """Sizes of the replica column and the SE driver, on the grid: the least k whose stress setting fits."""
    figures = corner_figures(oppoint)
    chosen = None
    for k in targets.k_choices:
        design = solve(oppoint, figures, loads, targets, k)
        if fits(figures, design, loads, targets):
            chosen = design
            break
        if chosen is None:
            chosen = design
    design = chosen
    return {
        "k": design.k,
        "dummy_cells": REPLICA_COLUMN - design.k,
        "base_count": 0 if design.base_w_um <= 0 else math.ceil(design.base_w_um / loads.cap_max_w_um),
        "base_w_um": to_grid(design.base_w_um),
        "unit_devices": loads.caps_per_unit,
        "unit_w_um": to_grid(design.unit_w_um),
        "unit_l_um": loads.cap_l_um,
        "switch_w_um": up_to_grid(design.switch_w_um),
        "switch_l_um": DEVICE_L_UM,
        "detector_n_w_um": to_grid(design.detector_n_w_um),
        "detector_p_w_um": to_grid(design.detector_p_w_um),
        "latch_n_w_um": to_grid(design.latch_n_w_um),
        "det_n_w_um": to_grid(design.det_n_w_um),
        "det_p_w_um": to_grid(design.det_p_w_um),
        "wloff_n_w_um": to_grid(design.wloff_n_w_um),
        "wloff_p_w_um": to_grid(design.wloff_p_w_um),
        "wloff_header_p_w_um": to_grid(SETTLED_RATIO * design.wloff_p_w_um),
        "se_stages": [
            {"n_w_um": to_grid(design.se_nor_n_w_um), "p_w_um": to_grid(design.se_nor_p_w_um),
             "header_p_w_um": to_grid(SETTLED_RATIO * design.se_nor_p_w_um)},
            {"n_w_um": to_grid(design.se1_n_w_um), "p_w_um": to_grid(design.se1_p_w_um)},
            {"n_w_um": to_grid(design.se2_n_w_um), "p_w_um": to_grid(design.se2_p_w_um)},
        ],
    }


def design_of(sizes):
    nor, first, second = sizes["se_stages"]
    return Design(k=sizes["k"], unit_w_um=sizes["unit_w_um"], switch_w_um=sizes["switch_w_um"],
                  base_w_um=sizes["base_w_um"] * sizes["base_count"],
                  detector_n_w_um=sizes["detector_n_w_um"], detector_p_w_um=sizes["detector_p_w_um"],
                  latch_n_w_um=sizes["latch_n_w_um"], det_n_w_um=sizes["det_n_w_um"],
                  det_p_w_um=sizes["det_p_w_um"], wloff_p_w_um=sizes["wloff_p_w_um"],
                  wloff_n_w_um=sizes["wloff_n_w_um"], se_nor_p_w_um=nor["p_w_um"], se_nor_n_w_um=nor["n_w_um"],
                  se1_n_w_um=first["n_w_um"], se1_p_w_um=first["p_w_um"], se2_n_w_um=second["n_w_um"],
                  se2_p_w_um=second["p_w_um"])


# predictions for a given set of sizes

BENCH_LOADS = {
    # the replica and tm benches hang 35 fF on the word line, the mismatch bench 31 fF and the cell
    "replica": Loads(),
    "tm": Loads(det_wire_ff=4.5),
    "mismatch": Loads(**SPLIT_ROW),
}


def predict_corner(figure, design, loads):
    cycles = [read_cycle(figure, design, loads, tm) for tm in range(4)]
    row = replace(loads, **SPLIT_ROW)
    splits = [read_cycle(figure, design, row, tm) for tm in (0, 1)]
    delays = se_delays(cycles)
    typical = cycles[1]
    return {
        "rwl_se_ps": [delay * 1e12 for delay in delays],
        "step_ps": [(later - earlier) * 1e12 for earlier, later in zip(delays, delays[1:])],
        "split_mv": [cycle.split * 1e3 for cycle in splits],
        "least_split_mv": [least_split(figure, design, row, tm, splits[tm].split) * 1e3 for tm in (0, 1)],
        "detector_ps": (typical.trip - typical.rbl_trip) * 1e12,
        "detector_to_det_ps": max(cycle.det - cycle.trip for cycle in cycles[:2]) * 1e12,
        "det_to_se_ps": max(cycle.se - cycle.det for cycle in cycles[:2]) * 1e12,
        "det_to_wl_off_ps": (typical.wl_fall - typical.det) * 1e12,
        "wl_peak_tm00_v": cycles[0].wl_peak,
        "unit_lag_ps": switch_lag(figure, design) * 1e12,
    }


def switch_lag(figure, design):
    """R_on x C_unit of TM[0]'s gate at mid-rail, the same for TM[1]'s, twice as wide with two units."""
    c_unit = unit_area(design, Loads()) * cap_per_area(figure, figure.vdd) + unit_side_cap(figure, design, 1)
    return switch_resistance(figure, design.switch_w_um, figure.vdd / 2) * c_unit


def predict(oppoint, sizes, loads=Loads()):
    figures = corner_figures(oppoint)
    design = design_of(sizes)
    corners = {corner: predict_corner(figure, design, loads) for corner, figure in figures.items()}
    least_step = {corner: min(values["step_ps"]) for corner, values in corners.items()}
    least_split_01 = {corner: values["least_split_mv"][1] for corner, values in corners.items()}
    return {
        "corners": corners,
        "least_step": worst(least_step, min),
        "least_split_tm01": worst(least_split_01, min),
    }


def unmet(predicted, targets=Targets()):
    corners = predicted["corners"]
    typical, fast = corners["tt"], corners["ff"]
    misses = []
    step = min(fast["step_ps"]) * targets.step_feedback
    if not targets.step_low_ps - 0.5 <= step <= targets.step_high_ps + 0.5:
        misses.append(f"least TM step {step:.1f} ps at ff, aimed at {targets.step_low_ps:.0f} to "
                      f"{targets.step_high_ps:.0f} ps")
    corner, step = predicted["least_step"]
    step *= targets.step_feedback
    if step < targets.step_row_ps:
        misses.append(f"TM step {step:.1f} ps at {corner}, under {targets.step_row_ps:.0f} ps")
    least = typical["least_split_mv"][0] * targets.split_feedback
    if not targets.split_low_mv <= least <= targets.split_high_mv:
        misses.append(f"least split at TM = 00 at tt {least:.0f} mV, outside {targets.split_low_mv:.0f} to "
                      f"{targets.split_high_mv:.0f} mV")
    corner, least = predicted["least_split_tm01"]
    least *= targets.split_feedback
    if least < targets.split_row_mv:
        misses.append(f"least split at TM = 01 {least:.0f} mV at {corner}, under {targets.split_row_mv:.0f} mV")
    if typical["detector_to_det_ps"] * targets.det_feedback > targets.det_ps + 0.5:
        misses.append(f"DET {typical['detector_to_det_ps'] * targets.det_feedback:.0f} ps after the detector at tt, aimed at "
                      f"{targets.det_ps:.0f} ps")
    if typical["det_to_wl_off_ps"] * targets.wl_off_feedback > targets.wl_off_ps + 0.5:
        misses.append(f"word line falls {typical['det_to_wl_off_ps'] * targets.wl_off_feedback:.0f} ps after DET at tt, aimed at "
                      f"{targets.wl_off_ps:.0f} ps")
    return misses


def report(sizes, predicted, misses):
    lines = ["sizes (um)"]
    for name, value in sizes.items():
        if name == "se_stages":
            for stage_number, widths in enumerate(value):
                lines.append(f"  se_stage{stage_number}_n_w_um = {widths['n_w_um']:g}")
                lines.append(f"  se_stage{stage_number}_p_w_um = {widths['p_w_um']:g}")
                if "header_p_w_um" in widths:
                    lines.append(f"  se_stage{stage_number}_header_p_w_um = {widths['header_p_w_um']:g}")
        else:
            lines.append(f"  {name} = {value:g}")
    corners = predicted["corners"]

    lines += ["", "RWL to SE by TM setting and the steps (ps), R_on x C_unit at mid-rail (ps)",
              "  corner     00      01      10      11   00-01   01-10   10-11   R_on C_unit"]
    for corner, values in corners.items():
        delays = " ".join(f"{delay:7.1f}" for delay in values["rwl_se_ps"])
        step_list = " ".join(f"{step:7.1f}" for step in values["step_ps"])
        lines.append(f"  {corner:6s} {delays} {step_list}   {values['unit_lag_ps']:7.1f}")

    lines += ["", "split at SE (mV), nominal and least of 40; word line's peak at TM = 00 (V)",
              "  corner  nominal 00  nominal 01  least 00  least 01  peak 00"]
    for corner, values in corners.items():
        lines.append(f"  {corner:6s} {values['split_mv'][0]:10.0f} {values['split_mv'][1]:11.0f} "
                     f"{values['least_split_mv'][0]:9.0f} {values['least_split_mv'][1]:9.0f}  "
                     f"{values['wl_peak_tm00_v']:7.2f}")

    lines += ["", "closing chain at TM = 00 and 01 (ps)",
              "  corner  RBL trip to detector  detector to DET  DET to SE  DET to word line off"]
    for corner, values in corners.items():
        lines.append(f"  {corner:6s} {values['detector_ps']:20.1f} {values['detector_to_det_ps']:16.1f} "
                     f"{values['det_to_se_ps']:10.1f} {values['det_to_wl_off_ps']:21.1f}")

    corner, value = predicted["least_step"]
    lines += ["", f"least step {value:.1f} ps at {corner}"]
    corner, value = predicted["least_split_tm01"]
    lines.append(f"least split at TM = 01 {value:.0f} mV at {corner}")

    lines.append("")
    if misses:
        lines.append("unmet")
        lines += [f"  {miss}" for miss in misses]
    else:
        lines.append("every target met")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: replica.py OPPOINT", file=sys.stderr)
        return 2
    try:
        oppoint = read_oppoint(argv[1])
        sizes = size(oppoint)
        predicted = predict(oppoint, sizes)
    except OppointError as error:
        print(f"replica.py: {error}", file=sys.stderr)
        return 1
    misses = unmet(predicted)
    print(report(sizes, predicted, misses))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
