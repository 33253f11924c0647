#!/usr/bin/env python3
"""Replica column, SE driver and rows' WLEN lead of blanktrack from explicit delay equations (doc/sizing.md).

Devices are calibrated at their own bias in one ngspice operating point per corner, as in "A Self-Calibrating
Framework for Analog Circuit Sizing Using LLM-Derived Analytical Equations", Section III-B. Units are fF, uA,
um, V and ps, so a charge over a current is 1000 C V / I.
"""

import math
import sys
from collections import namedtuple
from dataclasses import dataclass, replace
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
WL_LEVELS = (35, 45, 55, 65, 75, 90)
PARAMETERS = (
    "vdd_v", "icell_ua", *(f"icell_wl{level}_ua" for level in WL_LEVELS), "icell_bl60_ua", "icell_trip_ua",
    *(f"{line}_up{level}_ua" for line in ("wl", "rwl") for level in (10, 50, 80)),
    *(f"wl_down{level}_ua" for level in (20, 50, 80)),
    "vtrip_v", "det_overdrive_step_v", "det_n_w_um", "det_n_l_um", "det_p_w_um", "det_p_l_um",
    *(f"det_{kind}_{name}" for kind in "np" for name in ("id_ua", "vgs_v", "vth_v", "gm_us", "gds_us")),
    "switch_w_um", "ron_mid_ohm", "ron_high_ohm", "idsat_n_ua_per_um", "idsat_p_ua_per_um",
    "cunit_trip_ff_per_um2", "cunit_vdd_ff_per_um2", "cgate_n_ff_per_um", "cgate_p_ff_per_um",
    "cdrain_n_ff_per_um", "cdrain_p_ff_per_um", "cswitch_off_ff_per_um", "cswitch_on_ff_per_um",
    "caccess_on_ff", "caccess_off_ff", "cbl_ff", "cwl_up_ff", "cwl_off_ff", "crwl_ff", "cwloff_ff", "cdet_ff",
    "crow_cell_ff",
)
# a gate-source voltage may be negative or zero at its bias; every other figure is a magnitude
SIGNED = ("det_n_vgs_v", "det_p_vgs_v")

COLUMN = 16
K_CHOICES = range(2, 9)
LEAD_CHOICES = range(0, 7)
FANOUTS = (4, 5, 6, 8, 10, 12, 16)
LOW_OVERDRIVE_V = 0.05
DEVICE_L_UM = 0.15
MIN_W_UM = 0.42
# an assumed velocity-saturation index for the alpha-power law, and the expected least of 40 normal samples in sigma
ALPHA = 1.3
LEAST_OF_40 = 2.25


class OppointError(ValueError):
    pass


def parse_oppoint(text, source="operating point"):
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields, where = line.split(), f"{source}:{number}"
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise OppointError(f"{where}: expected 'corner name value', got {line.strip()!r}")
        corner, name, value = fields
        if corner not in CORNERS or name not in PARAMETERS:
            raise OppointError(f"{where}: unknown corner or parameter {corner} {name}")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise OppointError(f"{where}: {name} at {corner} is not a number: {value!r}")
        if name in table.setdefault(corner, {}):
            raise OppointError(f"{where}: {name} at {corner} is given twice")
        table[corner][name] = figure
    if not table:
        raise OppointError(f"{source}: holds no operating point figures")
    for corner in CORNERS:
        missing = [name for name in PARAMETERS if name not in table.get(corner, {})]
        if missing:
            raise OppointError(f"{source}: corner {corner} lacks {', '.join(missing)}")
        unphysical = [name for name in PARAMETERS if name not in SIGNED and table[corner][name] <= 0]
        if unphysical:
            raise OppointError(f"{source}: corner {corner} has non-positive {', '.join(unphysical)}")
    return table


def read_oppoint(path):
    try:
        return parse_oppoint(Path(path).read_text(), str(path))
    except OSError as error:
        raise OppointError(f"{path}: {error.strerror}") from None


def worst(candidates, pick):
    """Corner and value of the least (pick=min) or greatest (pick=max) candidate, ties in CORNERS order."""
    if pick not in (min, max) or not candidates:
        raise ValueError("pick is min or max, over at least one candidate")
    rank = {corner: index for index, corner in enumerate(CORNERS)}
    sign = 1 if pick is min else -1
    corner = min(candidates, key=lambda name: (sign * candidates[name], rank.get(name, len(rank)), name))
    return corner, candidates[corner]


# calibration

Device = namedtuple("Device", "kprime alpha_gm lam vth vov low_overdrive")


def calibrate(id_ua, vgs, vth, gm_us, gds_us, w_um, l_um):
    """mu Cox (uA/V2), alpha gm and lambda (1/V) from I = 0.5 mu Cox W/L (Vgs - Vth)^2 at the device's bias."""
    vov = vgs - vth
    if vov < LOW_OVERDRIVE_V:
        return Device(math.nan, math.nan, gds_us / id_ua, vth, vov, True)
    return Device(2 * id_ua * l_um / (w_um * vov**2), gm_us * vov / (2 * id_ua), gds_us / id_ua, vth, vov, False)


def detector_devices(point):
    devices = []
    for kind in "np":
        names = ("id_ua", "vgs_v", "vth_v", "gm_us", "gds_us", "w_um", "l_um")
        device = calibrate(*(point[f"det_{kind}_{name}"] for name in names))
        if device.low_overdrive:
            # borrowed from the same type's saturation current at the supply
            vov = point["vdd_v"] - device.vth
            device = device._replace(kprime=2 * point[f"idsat_{kind}_ua_per_um"] * DEVICE_L_UM / vov**2)
        devices.append(device)
    return tuple(devices)


def kit_nfet_sigma_vth(w_um, l_um):
    # the kit's 1.8 V nfet threshold matching, 3.356 mV um over sqrt(W L), times its three geometry factors
    return (3.356e-3 / math.sqrt(w_um * l_um) * (0.008 * 8 / l_um + 0.992) * (0.035 * 7 / w_um + 0.965)
            * (0.001 * 56 / (w_um * l_um) + 0.999))


# circuit

# a node: gate and drain widths on it, its wire, an operating-point capacitance by name, and the width that
# switches it (a series stack at its width over its count)
Stage = namedtuple("Stage", "gates_n gates_p drains_n drains_p wire_ff probe drive_um pull",
                   defaults=(0.0, 0.0, 0.0, 0.0, 0.0, "", 1.0, "n"))

# the decoder as drawn, from WLEN to the row driver's input and to the replica row's NOR; a lead pair is two
# 0.42/0.84 inverters ahead of the rows
ROW_PATH = (
    Stage(gates_n=1.26, gates_p=2.52, drains_n=0.42, drains_p=0.84, drive_um=0.42),
    Stage(gates_n=8 * 1.26, gates_p=8 * 0.84, drains_n=1.26, drains_p=2.52, drive_um=2.52, pull="p"),
    Stage(gates_n=4 * 0.42, gates_p=4 * 1.68, drains_n=1.26, drains_p=3 * 0.84, drive_um=1.26 / 3),
    Stage(gates_n=0.84, gates_p=1.68, drains_n=2 * 0.42, drains_p=1.68, drive_um=1.68 / 2, pull="p"),
    Stage(gates_n=2.0, gates_p=8.0, drains_n=0.84, drains_p=1.68, drive_um=0.84),
)
REPLICA_ROW_PATH = (Stage(gates_n=0.84, gates_p=3.36, drains_n=1.26, drains_p=3 * 0.84, drive_um=1.26 / 3),)
LEAD_PAIR = (Stage(gates_n=0.42, gates_p=0.84, drains_n=0.42, drains_p=0.84, drive_um=0.42),
             Stage(gates_n=0.42, gates_p=0.84, drains_n=0.42, drains_p=0.84, drive_um=0.84, pull="p"))


@dataclass(frozen=True)
class Loads:
    access_w_um: float = 0.42
    access_l_um: float = 0.60
    # RBL's drawn wiring: the replica column's extraction over its schematic at tt, and the run to the detector
    rbl_wire_ff: float = 25.85
    precharge_p_w_um: float = 4.0
    wl_wire_ff: float = 7.0
    rwl_wire_ff: float = 3.0
    rwl_close_n_w_um: float = 0.84
    # what the SE driver's nodes carry beyond the devices sized here: extracted wiring, the DET latch's keepers
    # and clear pfet, control's DET gates (a 0.42/0.5 keeper gate is 1.4 um at 0.15)
    trip_fixed: Stage = Stage(wire_ff=3.3)
    detb_fixed: Stage = Stage(drains_n=0.42, drains_p=0.42 + 3.0, wire_ff=12.2)
    det_fixed: Stage = Stage(gates_n=0.42 + 2.1, gates_p=1.4 + 2.52, wire_ff=10.5, probe="cdet_ff")
    wloff_fixed: Stage = Stage(wire_ff=6.0, probe="cwloff_ff")
    se_a_wire_ff: float = 2.2
    se_b_wire_ff: float = 3.2
    se_net_ff: float = 90.0
    cap_l_um: float = 1.0
    cap_max_w_um: float = 5.0
    caps_per_unit: int = 2
    # a NOR's pfet on wenlb settles at the clock, so it is drawn at this multiple of its partner on detb
    settled_ratio: float = 2.0
    # the kit's threshold matching alone gave too narrow a spread: the 40-sample mismatch run at tt on the first
    # sizes spread the TM = 00 split 2.2 times as far as these thresholds did
    sigma_vth_scale: float = 2.2
    row_path: tuple = ROW_PATH
    replica_row_path: tuple = REPLICA_ROW_PATH


@dataclass(frozen=True)
class Design:
    k: int = 4
    lead_pairs: int = 0
    base_w_um: float = 0.0
    unit_w_um: float = 2.24
    switch_w_um: float = 15.62
    detector_n_w_um: float = 2.82
    detector_p_w_um: float = 5.64
    latch_n_w_um: float = 12.0
    det_n_w_um: float = 5.0
    det_p_w_um: float = 10.0
    wloff_n_w_um: float = 1.5
    wloff_p_w_um: float = 20.0
    se_nor_n_w_um: float = 0.42
    se_nor_p_w_um: float = 1.68
    se1_n_w_um: float = 1.3
    se1_p_w_um: float = 2.6
    se2_n_w_um: float = 5.2
    se2_p_w_um: float = 10.4


@dataclass(frozen=True)
class Targets:
    split_aim_mv: float = 90.0
    split_window_mv: tuple = (60.0, 120.0)
    split_row_mv: float = 120.0
    step_aim_ps: float = 95.0
    step_window_ps: tuple = (90.0, 100.0)
    step_row_ps: float = 80.0
    # the cap-low corner takes 11 to 16 % off a unit at ff (design review, finding 3); the worst is held
    cap_low_factor: float = 0.84
    lag_ps: float = 10.0
    rbl_stop_v: float = 0.3


def node(fixed, drive_um, pull="n", **widths):
    return fixed._replace(drive_um=drive_um, pull=pull, **{name: getattr(fixed, name) + width
                                                           for name, width in widths.items()})


def chain(d, loads):
    def nor(width):
        return 1 / (1 / width + 1 / (loads.settled_ratio * width))

    return {
        "trip": node(loads.trip_fixed, 1.0, gates_n=d.latch_n_w_um / 2, drains_n=d.detector_n_w_um,
                     drains_p=d.detector_p_w_um),
        "detb": node(loads.detb_fixed, d.latch_n_w_um / 2, gates_n=d.det_n_w_um + d.wloff_n_w_um + d.se_nor_n_w_um,
                     gates_p=d.det_p_w_um + d.wloff_p_w_um + d.se_nor_p_w_um, drains_n=d.latch_n_w_um),
        "det": node(loads.det_fixed, d.det_p_w_um, "p", drains_n=d.det_n_w_um, drains_p=d.det_p_w_um),
        "wloff": node(loads.wloff_fixed, nor(d.wloff_p_w_um), "p", drains_n=2 * d.wloff_n_w_um,
                      drains_p=d.wloff_p_w_um),
        "se_a": Stage(d.se1_n_w_um, d.se1_p_w_um, 2 * d.se_nor_n_w_um, d.se_nor_p_w_um, loads.se_a_wire_ff,
                      drive_um=nor(d.se_nor_p_w_um), pull="p"),
        "se_b": Stage(d.se2_n_w_um, d.se2_p_w_um, d.se1_n_w_um, d.se1_p_w_um, loads.se_b_wire_ff,
                      drive_um=d.se1_n_w_um),
        "se": Stage(wire_ff=loads.se_net_ff, drive_um=d.se2_p_w_um, pull="p"),
    }


def capacitance(point, stage):
    return (stage.gates_n * point["cgate_n_ff_per_um"] + stage.gates_p * point["cgate_p_ff_per_um"]
            + stage.drains_n * point["cdrain_n_ff_per_um"] + stage.drains_p * point["cdrain_p_ff_per_um"]
            + stage.wire_ff + (point[stage.probe] if stage.probe else 0.0))


def slope_share(point):
    """Share of its input's transition that a stage adds to its delay, 1/2 - (1 - Vth/VDD) / (1 + alpha), from
    "Alpha-Power Law MOSFET Model and its Applications to CMOS Inverter Delay and Other Formulas", at the detector
    devices' mean threshold."""
    return 0.5 - (1 - (point["det_n_vth_v"] + point["det_p_vth_v"]) / 2 / point["vdd_v"]) / (1 + ALPHA)


def stage_ps(point, stage, input_ps=0.0):
    """Delay and transition of a node: its load over its drive's saturation current, C VDD / I for the whole
    swing and half that to mid-rail, plus a share of its input's transition."""
    transition = 1000 * capacitance(point, stage) * point["vdd_v"] / (point[f"idsat_{stage.pull}_ua_per_um"]
                                                                       * stage.drive_um)
    return transition / 2 + slope_share(point) * input_ps, transition


def path_ps(point, stages, input_ps=0.0):
    time = 0.0
    for stage in stages:
        delay, input_ps = stage_ps(point, stage, input_ps)
        time += delay
    return time, input_ps


def detector_ps(point, design, load_ff, slope):
    """RBL's trip to the detector's output at mid-rail, and its transition there, as RBL falls at slope (V/ps):
    the pfet's calibrated square law at overdrive Vp + s t charges C VDD / 2 in K' W/L ((Vp + s t)^3 - Vp^3) / 6 s,
    and the nfet, turning off, is left out."""
    pfet = detector_devices(point)[1]
    strength = pfet.kprime * design.detector_p_w_um / point["det_p_l_um"]
    start = pfet.vov - point["det_overdrive_step_v"]
    cube = max(start, 0.0) ** 3 + 6 * slope * 1000 * load_ff * point["vdd_v"] / 2 / strength
    return (cube ** (1 / 3) - start) / slope, 1000 * load_ff * point["vdd_v"] / (0.5 * strength * cube ** (2 / 3))


# piecewise closed forms

def interpolate(table, volts):
    """Piecewise-linear through (V, uA) levels, held below the first, extended along the last piece."""
    if volts <= table[0][0]:
        return table[0][1]
    for (v0, i0), (v1, i1) in zip(table, table[1:]):
        if volts <= v1 or v1 == table[-1][0]:
            return i0 + (i1 - i0) * (volts - v0) / (v1 - v0)


def cell_table(point, shift=0.0):
    """Read current against word-line level, with the access threshold raised by shift."""
    vdd = point["vdd_v"]
    levels = [(0.0, 0.0), *((level / 100 * vdd, point[f"icell_wl{level}_ua"]) for level in WL_LEVELS)]
    return [(volts + shift, current) for volts, current in levels + [(vdd, point["icell_ua"])]]


def driver_table(point, prefix, levels, low, high):
    """A word-line driver's current against its node's level, with the given currents at ground and supply."""
    inner = [(level / 100 * point["vdd_v"], point[f"{prefix}{level}_ua"]) for level in levels]
    return [(0.0, low if low is not None else inner[0][1]), *inner,
            (point["vdd_v"], high if high is not None else inner[-1][1])]


def travel(table, load_ff, start_v, end_v, start_ps=0.0):
    """Breakpoints (ps, V) of a node moved between two levels by its driver's current table: each piece between
    the table's levels takes C dV over the mean of the currents at its ends."""
    low, high = sorted((start_v, end_v))
    levels = sorted({start_v, end_v, *(v for v, _ in table if low < v < high)}, reverse=end_v < start_v)
    points = [(start_ps, start_v)]
    for v0, v1 in zip(levels, levels[1:]):
        current = (interpolate(table, v0) + interpolate(table, v1)) / 2
        points.append((points[-1][0] + 1000 * load_ff * abs(v1 - v0) / current, v1))
    return points


def level_at(wave, time):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return wave[-1][1] if time > wave[-1][0] else wave[0][1]


def time_at(wave, volts):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if v0 != v1 and min(v0, v1) <= volts <= max(v0, v1):
            return t0 + (t1 - t0) * (volts - v0) / (v1 - v0)
    return math.nan


def charge(wave, table, end_ps):
    """Integral (uA ps) of a current table over a piecewise-linear gate waveform up to end_ps: a trapezoid on each
    piece between the table's levels."""
    total = 0.0
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        cuts = {t0, min(t1, end_ps)} | {t0 + (t1 - t0) * (v - v0) / (v1 - v0) for v, _ in table
                                        if v1 != v0 and min(v0, v1) < v < max(v0, v1)}
        cuts = sorted(time for time in cuts if time <= end_ps)
        total += sum((b - a) * (interpolate(table, level_at(wave, a)) + interpolate(table, level_at(wave, b))) / 2
                     for a, b in zip(cuts, cuts[1:]))
    return total


# read

def cap_per_area(point):
    # a unit swings from the supply to the trip, so it is taken at the mean of its two ends
    return (point["cunit_vdd_ff_per_um2"] + point["cunit_trip_ff_per_um2"]) / 2


def switch_ohm_um(point, worst_case=False):
    ends = (point["ron_mid_ohm"], point["ron_high_ohm"])
    return max(ends) if worst_case else sum(ends) / 2


def unit_ff(point, design, loads, unit_scale=1.0):
    return unit_scale * loads.caps_per_unit * design.unit_w_um * loads.cap_l_um * cap_per_area(point)


def rbl(point, design, loads, tm, unit_scale=1.0):
    """RBL's capacitance at a TM setting (fF), and the time by which its units' lag behind R_on shortens the
    replica (ps): each lags RBL's slope by R_on C_unit, which holds back C_unit R_on C_unit / C_RBL of time."""
    k, w, unit = design.k, design.switch_w_um, unit_ff(point, design, loads, unit_scale)
    units = (tm & 1) + 2 * (tm >> 1 & 1)
    total = (k * point["caccess_on_ff"] + (COLUMN - k) * point["caccess_off_ff"] + loads.rbl_wire_ff
             + loads.precharge_p_w_um * point["cdrain_p_ff_per_um"] + 3 * w * point["cswitch_off_ff_per_um"]
             + design.detector_n_w_um * point["cgate_n_ff_per_um"] + design.detector_p_w_um * point["cgate_p_ff_per_um"]
             + design.base_w_um * loads.cap_l_um * cap_per_area(point)
             + units * (unit + w * (point["cswitch_on_ff_per_um"] - point["cswitch_off_ff_per_um"])))
    # TM[1]'s gate is twice as wide with two units, so every unit has the same R_on C_unit
    return total, units * unit * (switch_ohm_um(point) / w * unit / 1000) / total


def read(point, design, loads, tm, cell_shift=0.0, replica_shift=0.0, trip_shift=0.0, unit_scale=1.0):
    """Event times of one read (ps after WLEN), the split at SE and where RBL stops; the shifts raise the critical
    cell's, the replica cells' and the detector's thresholds (V)."""
    vdd, k, share = point["vdd_v"], design.k, slope_share(point)
    cell, stages = cell_table(point), chain(design, loads)

    # replica: C_RBL V_trip / (k I_rep) from RWL at mid-rail, plus what RWL's ramp loses, less the units' lag
    gain = interpolate(cell, vdd - replica_shift) / point["icell_ua"]
    i_rep = gain * (point["icell_ua"] + point["icell_trip_ua"]) / 2
    c_rbl, lag = rbl(point, design, loads, tm, unit_scale)
    c_rwl = point["crwl_ff"] + k * point["crow_cell_ff"] + loads.rwl_wire_ff
    start, edge = path_ps(point, loads.replica_row_path)
    rwl = travel(driver_table(point, "rwl_up", (10, 50, 80), None, 0.0), c_rwl, 0.0, vdd, start + share * edge)
    rwl_half, rwl_top = time_at(rwl, vdd / 2), rwl[-1][0]
    ramp = rwl_top - rwl_half - gain * charge(rwl, cell, rwl_top) / i_rep
    replica = 1000 * c_rbl * (vdd - point["vtrip_v"] + trip_shift) / (k * i_rep) + ramp - lag
    trip = rwl_half + replica

    # detector, latch node and the stages after it, each on its input's transition
    slope = k * gain * point["icell_trip_ua"] / c_rbl / 1000
    detector, edge = detector_ps(point, design, capacitance(point, stages["trip"]), slope)
    latch, edge = stage_ps(point, stages["detb"], edge)
    detb = trip + detector + latch
    det_delay, det_edge = stage_ps(point, stages["det"], edge)
    wloff_delay, wloff_edge = stage_ps(point, stages["wloff"], edge)
    det, wloff = detb + det_delay, detb + wloff_delay + share * wloff_edge
    se = detb + path_ps(point, [stages[name] for name in ("se_a", "se_b", "se")], edge)[0]

    # RBL runs on past the trip until DET has closed RWL, its cells' current falling to zero at ground
    close, fall = stage_ps(point, Stage(wire_ff=c_rwl, drive_um=loads.rwl_close_n_w_um), det_edge)
    cut = det + close - fall / 2
    late = cut - trip + charge([(cut, vdd), (cut + fall, 0.0)], cell, cut + fall) / point["icell_ua"]
    stop = point["vtrip_v"] * math.exp(-late * slope / point["vtrip_v"])

    # word line up on its driver's table behind the rows' path, cut at word-line-off, down on the pull-down's
    c_wl = point["cwl_up_ff"] + COLUMN * point["crow_cell_ff"] + loads.wl_wire_ff
    start, edge = path_ps(point, LEAD_PAIR * design.lead_pairs + loads.row_path)
    wave = travel(driver_table(point, "wl_up", (10, 50, 80), None, 0.0), c_wl, 0.0, vdd, start + share * edge)
    peak = level_at(wave, wloff)
    falling = travel(driver_table(point, "wl_down", (20, 50, 80), 0.0, None),
                     c_wl - point["cwl_up_ff"] + point["cwl_off_ff"], peak, 0.0, wloff)
    wave = [(time, volts) for time, volts in wave if time < wloff] + falling

    # bitline: the cell's charge over the pulse until SE, less its loss as the bitline falls
    swing = charge(wave, cell_table(point, cell_shift), se) / point["cbl_ff"] / 1000
    droop = (1 - point["icell_bl60_ua"] / point["icell_ua"]) / (0.4 * vdd)
    return {"rwl_ps": rwl_half, "replica_ps": replica, "trip_ps": trip, "detector_ps": detector, "detb_ps": detb,
            "det_ps": det, "wloff_ps": wloff, "se_ps": se, "wl_peak_v": peak, "rbl_stop_v": stop,
            "wl_rise_ps": time_at(wave, vdd / 2), "wl_fall_ps": time_at(falling, vdd / 2) if peak > vdd / 2 else wloff,
            "split_v": (1 - math.exp(-droop * swing)) / droop if droop > 0 else swing}


def least_split(point, design, loads, tm):
    """Least split of 40 samples: the split LEAST_OF_40 sigmas out along the direction in which the critical
    cell's access threshold, the mean of the k replica cells' and the detector's trip lower it most."""
    nominal = read(point, design, loads, tm)["split_v"]
    cell = kit_nfet_sigma_vth(loads.access_w_um, loads.access_l_um) * loads.sigma_vth_scale
    trip = 0.5 * math.hypot(kit_nfet_sigma_vth(design.detector_n_w_um, DEVICE_L_UM),
                            kit_nfet_sigma_vth(design.detector_p_w_um, DEVICE_L_UM)) * loads.sigma_vth_scale
    sigmas = {"cell_shift": cell, "replica_shift": -cell / math.sqrt(design.k), "trip_shift": -trip}
    losses = {name: nominal - read(point, design, loads, tm, **{name: sigma})["split_v"]
              for name, sigma in sigmas.items()}
    total = math.hypot(*losses.values())
    shifts = {name: LEAST_OF_40 * losses[name] / total * sigma for name, sigma in sigmas.items()} if total > 0 else {}
    return read(point, design, loads, tm, **shifts)["split_v"]


# sizing

def se_chain(point, loads, fanout):
    """NOR and two inverters, each stage the fanout below what it drives; a NOR2's rising output has a logical
    effort of 5/3, and its series pfets are four times its nfets."""
    gate_n, gate_p = point["cgate_n_ff_per_um"], point["cgate_p_ff_per_um"]
    second = loads.se_net_ff / fanout / (gate_n + 2 * gate_p)
    first = max(second / fanout, MIN_W_UM)
    nor = max(first * (gate_n + 2 * gate_p) * 5 / 3 / fanout / (gate_n + 4 * gate_p), MIN_W_UM)
    return {"se_nor_n_w_um": nor, "se_nor_p_w_um": 4 * nor, "se1_n_w_um": first, "se1_p_w_um": 2 * first,
            "se2_n_w_um": second, "se2_p_w_um": 2 * second}


def steps(point, design, loads, unit_scale=1.0):
    delays = [read(point, design, loads, tm, unit_scale=unit_scale)["replica_ps"] for tm in range(4)]
    return [later - earlier for earlier, later in zip(delays, delays[1:])]


def size_loads(oppoint, design, loads, targets):
    """The unit for the least step at ff on its aim, its switch on the lag limit there, and the base load for the
    least TM = 00 split at tt on its aim; None when the split is past its aim with no base load."""
    fast, typical = oppoint["ff"], oppoint["tt"]
    unit = 20.0
    for _ in range(2):
        for _ in range(4):
            design = replace(design, switch_w_um=switch_ohm_um(fast, True) * unit / targets.lag_ps / 1000,
                             unit_w_um=unit / (loads.caps_per_unit * loads.cap_l_um * cap_per_area(fast)))
            unit *= targets.step_aim_ps / min(steps(fast, design, loads))
        low, high = 0.0, 400.0
        if least_split(typical, replace(design, base_w_um=low), loads, 0) * 1000 > targets.split_aim_mv:
            return None
        for _ in range(40):
            middle = (low + high) / 2
            below = least_split(typical, replace(design, base_w_um=middle), loads, 0) * 1000 < targets.split_aim_mv
            low, high = (middle, high) if below else (low, middle)
        design = replace(design, base_w_um=0.0 if low < MIN_W_UM / 2 else max(low, MIN_W_UM))
    return design


def fits(oppoint, design, loads, targets):
    """The TM = 01 split row, and a TM = 00 word line that passes mid-rail, at every corner."""
    return all(least_split(point, design, loads, 1) * 1000 >= targets.split_row_mv
               and read(point, design, loads, 0)["wl_peak_v"] > point["vdd_v"] / 2 for point in oppoint.values())


def size(oppoint, design=Design(), loads=Loads(), targets=Targets()):
    """The least lead, and for it the least k, whose loads reach the stress split's aim and fit; the SE chain at the
    least fanout that lets the word line fall no later than SE at every corner and setting."""
    for fanout in FANOUTS:
        trial = replace(design, **se_chain(oppoint["tt"], loads, fanout))
        sized = next((found for lead in LEAD_CHOICES for k in K_CHOICES
                      if (found := size_loads(oppoint, replace(trial, k=k, lead_pairs=lead), loads, targets))
                      and fits(oppoint, found, loads, targets)), None)
        if sized is None:
            raise OppointError("no lead and k reach the stress split's aim")
        if all(values["wl_fall_ps"] <= values["se_ps"] for point in oppoint.values()
               for values in (read(point, sized, loads, tm) for tm in range(4))):
            break
    count = 0 if sized.base_w_um < MIN_W_UM else math.ceil(sized.base_w_um / loads.cap_max_w_um)
    grid = {name: round(getattr(sized, name), 2) for name in vars(sized)}
    return {
        "k": sized.k, "dummy_cells": COLUMN - sized.k, "lead_pairs": sized.lead_pairs, "se_fanout": fanout,
        "base_count": count, "base_w_um": round(sized.base_w_um / count, 2) if count else 0.0,
        "unit_devices": loads.caps_per_unit, "unit_w_um": grid["unit_w_um"], "unit_l_um": loads.cap_l_um,
        "cap_low_factor": targets.cap_low_factor,
        "switch_w_um": math.ceil(round(sized.switch_w_um * 100, 6)) / 100, "switch_l_um": DEVICE_L_UM,
        **{name: grid[name] for name in ("detector_n_w_um", "detector_p_w_um", "latch_n_w_um", "det_n_w_um",
                                         "det_p_w_um", "wloff_n_w_um", "wloff_p_w_um")},
        "wloff_header_p_w_um": round(loads.settled_ratio * sized.wloff_p_w_um, 2),
        "se_stages": [
            {"n_w_um": grid["se_nor_n_w_um"], "p_w_um": grid["se_nor_p_w_um"],
             "header_p_w_um": round(loads.settled_ratio * sized.se_nor_p_w_um, 2)},
            {"n_w_um": grid["se1_n_w_um"], "p_w_um": grid["se1_p_w_um"]},
            {"n_w_um": grid["se2_n_w_um"], "p_w_um": grid["se2_p_w_um"]},
        ],
    }


def design_of(sizes):
    (nor, first, second), named = sizes["se_stages"], {name: sizes[name] for name in vars(Design()) if name in sizes}
    return replace(Design(**named), base_w_um=sizes["base_w_um"] * sizes["base_count"], se_nor_n_w_um=nor["n_w_um"],
                   se_nor_p_w_um=nor["p_w_um"], se1_n_w_um=first["n_w_um"], se1_p_w_um=first["p_w_um"],
                   se2_n_w_um=second["n_w_um"], se2_p_w_um=second["p_w_um"])


# predictions

def predict(oppoint, sizes, loads=Loads(), targets=Targets()):
    design, corners = design_of(sizes), {}
    for corner, point in oppoint.items():
        reads = [read(point, design, loads, tm) for tm in range(4)]
        first = reads[1]
        corners[corner] = {
            "replica_ps": [values["replica_ps"] for values in reads],
            "step_ps": steps(point, design, loads),
            "step_cap_low_ps": steps(point, design, loads, targets.cap_low_factor),
            "lag_ps": switch_ohm_um(point, True) / design.switch_w_um * unit_ff(point, design, loads) / 1000,
            "split_mv": [reads[tm]["split_v"] * 1000 for tm in (0, 1)],
            "least_split_mv": [least_split(point, design, loads, tm) * 1000 for tm in (0, 1)],
            "wl_peak_tm00_v": reads[0]["wl_peak_v"],
            "trip_v": point["vtrip_v"],
            "rbl_stop_v": [values["rbl_stop_v"] for values in reads],
            "stage_ps": {"rwl to word line": first["wl_rise_ps"] - first["rwl_ps"], "detector": first["detector_ps"],
                         "latch node": first["detb_ps"] - first["trip_ps"] - first["detector_ps"],
                         "DET": first["det_ps"] - first["detb_ps"],
                         "word-line-off": first["wloff_ps"] - first["detb_ps"],
                         "word line to mid-rail": first["wl_fall_ps"] - first["wloff_ps"],
                         "latch node to SE": first["se_ps"] - first["detb_ps"],
                         "SE after the word line": min(values["se_ps"] - values["wl_fall_ps"] for values in reads)},
        }

    def pick(figure, how):
        return worst({corner: figure(values) for corner, values in corners.items()}, how)

    return {
        "corners": corners,
        "least_step": pick(lambda values: min(values["step_ps"]), min),
        "least_split_tm01": pick(lambda values: values["least_split_mv"][1], min),
        "rbl_past_trip": pick(lambda values: values["trip_v"] - min(values["rbl_stop_v"]), max),
        "se_after_wl": pick(lambda values: values["stage_ps"]["SE after the word line"], min),
    }


def unmet(predicted, targets=Targets()):
    fast, typical = predicted["corners"]["ff"], predicted["corners"]["tt"]
    (low, high), step = targets.step_window_ps, min(fast["step_ps"])
    misses = []
    if not low - 0.5 <= step <= high + 0.5:
        misses.append(f"least step at ff {step:.1f} ps, aimed at {low:g} to {high:g} ps")
    if min(fast["step_cap_low_ps"]) < targets.step_row_ps:
        misses.append(f"least step at ff with the cap-low factor {min(fast['step_cap_low_ps']):.1f} ps")
    (low, high), split = targets.split_window_mv, typical["least_split_mv"][0]
    if not low <= split <= high:
        misses.append(f"least split at TM = 00 at tt {split:.0f} mV, outside {low:g} to {high:g} mV")
    if fast["lag_ps"] > targets.lag_ps + 0.05:
        misses.append(f"R_on C_unit {fast['lag_ps']:.1f} ps at ff, over {targets.lag_ps:g} ps")
    for key, failed, text in (
            ("least_split_tm01", lambda value: value < targets.split_row_mv, "least split at TM = 01 {:.0f} mV"),
            ("rbl_past_trip", lambda value: value > targets.rbl_stop_v, "RBL stops {:.2f} V past the trip"),
            ("se_after_wl", lambda value: value < 0, "SE {:.0f} ps after the word line's fall")):
        corner, value = predicted[key]
        if failed(value):
            misses.append(f"{text.format(value)} at {corner}")
    return misses


def report(sizes, predicted, misses):
    lines = ["sizes (um)"]
    for name, value in sizes.items():
        if name == "se_stages":
            lines += [f"  se_stage{number}_{key} = {width:g}" for number, stage in enumerate(value)
                      for key, width in stage.items()]
        else:
            lines.append(f"  {name} = {value:g}")
    corners = predicted["corners"]
    tables = (
        ("replica from RWL at TM = 00 to 11, steps, steps with the cap-low factor, R_on C_unit (ps)",
         lambda values: values["replica_ps"] + values["step_ps"] + values["step_cap_low_ps"] + [values["lag_ps"]]),
        ("split at TM = 00 and 01, least of 40 at each (mV); TM = 00 word-line peak, trip, RBL stop at 00 to 11 (V)",
         lambda values: [*values["split_mv"], *values["least_split_mv"], values["wl_peak_tm00_v"], values["trip_v"],
                         *values["rbl_stop_v"]]),
        ("at TM = 01 (ps): " + ", ".join(corners["tt"]["stage_ps"]), lambda values: list(values["stage_ps"].values())),
    )
    for title, figures in tables:
        lines += ["", title]
        for corner, values in corners.items():
            lines.append(f"  {corner:4s}" + "".join(f" {figure:6.1f}" if abs(figure) >= 10 else f" {figure:6.2f}"
                                                    for figure in figures(values)))
    return "\n".join(lines + (["", "unmet", *(f"  {miss}" for miss in misses)] if misses else ["", "every target met"]))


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
