#!/usr/bin/env python3
"""Replica column and SE chain of blanktrack from explicit delay equations (doc/sizing.md).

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
FANOUTS = (4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 16, 18, 20, 24)
LOW_OVERDRIVE_V = 0.05
DEVICE_L_UM = 0.15
MIN_W_UM = 0.42
UNIT_MAX_W_UM = 20.0
SWITCH_MAX_W_UM = 40.0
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


# devices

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


def series(*widths):
    return 1 / sum(1 / width for width in widths)


# the circuit as drawn

# a node: gate and drain widths on it, its wire, and the width that switches it, "n" pulling down or "p" up; a
# series stack counts as its width over its count
Stage = namedtuple("Stage", "gates_n gates_p drains_n drains_p wire_ff drive_um pull",
                   defaults=(0.0, 0.0, 0.0, 0.0, 0.0, 1.0, "n"))

# ROWEN into eight predecoders; the predecode line into four row NORs, the row select, the driver's input
ROWEN_GATES = (8 * 1.26, 8 * 0.84)
ROW_PATH = (
    Stage(gates_n=4 * 0.42, gates_p=4 * 1.68, drains_n=1.26, drains_p=3 * 0.84, drive_um=1.26 / 3),
    Stage(gates_n=0.84, gates_p=1.68, drains_n=2 * 0.42, drains_p=1.68, drive_um=1.68 / 2, pull="p"),
    Stage(gates_n=2.0, gates_p=8.0, drains_n=0.84, drains_p=1.68, drive_um=0.84),
)
REPLICA_ROW = Stage(gates_n=0.84, gates_p=3.36, drains_n=1.26, drains_p=3 * 0.84, drive_um=1.26 / 3)
# the group's select NAND on DET, and its two inverters: header_off on the 6 um header, PULL on four pull-downs
SELECT = Stage(gates_n=1.0 + 1.0, gates_p=4.0 + 2.0, drains_n=1.0, drains_p=2 * 0.42, drive_um=1.0 / 2)
HEADER_OFF = Stage(gates_p=6.0, drains_n=1.0, drains_p=4.0, drive_um=4.0, pull="p")
PULL = Stage(gates_n=4 * 3.0, drains_n=1.0, drains_p=2.0, drive_um=2.0, pull="p")
# sixteen sense amplifiers' SE gates and the mismatch bench's SE wiring
SCHEMATIC_SE_NET = Stage(gates_n=16 * (2.0 + 0.42), gates_p=16 * (2 * 0.84 + 0.42), wire_ff=48.0 + 10.2)


@dataclass(frozen=True)
class Loads:
    access_w_um: float = 0.42
    access_l_um: float = 0.60
    # the top level's 1.5 fF and the drawn column's own wiring, 20.2 fF at TM = 00 (rbl_cap bench at tt, extracted
    # against schematic)
    rbl_wire_ff: float = 21.7
    precharge_p_w_um: float = 4.0
    wl_wire_ff: float = 6.75
    rwl_wire_ff: float = 3.0
    rwl_close_n_w_um: float = 1.68
    # DET's keepers (the 0.42/0.5 pfet is 1.4 um at 0.15), control's gates, four group gates, the replica row's
    # close pair, and wire; detb's keepers and clear pfet
    det_fixed: Stage = Stage(gates_n=0.42 + 2.1 + 4 * 1.0 + 1.68, gates_p=1.4 + 2.52 + 4 * 0.42 + 3.36, wire_ff=9.0)
    detb_fixed: Stage = Stage(drains_n=0.42, drains_p=0.84 + 0.42)
    se_net: Stage = Stage(wire_ff=90.0)
    cap_l_um: float = 1.0
    cap_max_w_um: float = 5.0
    caps_per_unit: int = 2
    # a NOR's pfet on wenlb settles at the clock, so it is drawn at this multiple of its partner on detb
    settled_ratio: float = 2.0
    # the kit's threshold matching alone gave too narrow a spread: a 40-sample mismatch run at tt spread the
    # TM = 00 split 2.2 times as far as these thresholds did
    sigma_vth_scale: float = 2.2
    # a switch carries C_unit S, tens of uA per um against the operating point's 5 uA: in a probe copy of the
    # replica bench (schematic) a unit trailed RBL at the trip by 0.25 V at tt and 0.26 V at ff, twice R_on C_unit S
    switch_large_signal: float = 2.0


@dataclass(frozen=True)
class Design:
    """Defaults are the sizes drawn in cells/replica.sp, cells/row_timing.sp and cells/se_driver.sp."""
    k: int = 4
    base_w_um: float = 0.0
    unit_w_um: float = 1.65
    switch_w_um: float = 6.0
    # (n, p, L) of each inverter of the rows' WLEN lead
    lead: tuple = ((0.42, 0.84, 0.30), (0.42, 0.84, 0.30), (0.42, 0.84, 0.30), (0.42, 0.84, 0.15), (0.42, 0.84, 0.15),
                   (0.6, 1.2, 0.15), (0.84, 1.68, 0.15), (1.26, 2.52, 0.15))
    detector_n_w_um: float = 0.84
    detector_footer_w_um: float = 1.68
    detector_p_w_um: float = 3.36
    latch_n_w_um: float = 3.0
    det_n_w_um: float = 3.0
    det_p_w_um: float = 6.0
    se_nor_n_w_um: float = 0.42
    se_nor_p_w_um: float = 1.0
    se1_n_w_um: float = 1.0
    se1_p_w_um: float = 2.0
    se2_n_w_um: float = 2.0
    se2_p_w_um: float = 4.0


@dataclass(frozen=True)
class Targets:
    split_window_mv: tuple = (60.0, 120.0)
    split_row_mv: float = 120.0
    step_aim_ps: float = 95.0
    step_window_ps: tuple = (90.0, 100.0)
    step_row_ps: float = 80.0
    # the cap-low corner takes 11 to 16 % off a unit at ff (design review, finding 3); the worst is held
    cap_low_factor: float = 0.84
    # R_on C_unit at ff at the worse end of the swing, the architecture's limit
    lag_ps: float = 10.0
    rbl_stop_v: float = 0.3
    bitline_low_v: float = 1.2


def lead_path(lead):
    """The rows' WLEN lead, each inverter loaded by the next and the last by ROWEN's gates.

    A long inverter counts as a minimum-length one whose gate is wider by L / L_min and whose drive is narrower
    by the same factor, its current taken as inversely proportional to its length.
    """
    if len(lead) % 2:
        raise ValueError("the lead must keep WLEN's polarity")
    stretched = [(n, p, length / DEVICE_L_UM) for n, p, length in lead]
    loads = [(n * factor, p * factor) for n, p, factor in stretched[1:]] + [ROWEN_GATES]
    return tuple(Stage(gates_n, gates_p, n, p, drive_um=(n, p)[index % 2] / factor, pull="np"[index % 2])
                 for index, ((n, p, factor), (gates_n, gates_p)) in enumerate(zip(stretched, loads)))


def chain(d, loads):
    return {
        "trip": Stage(gates_n=d.latch_n_w_um / 2, drains_n=d.detector_n_w_um, drains_p=d.detector_p_w_um),
        "detb": loads.detb_fixed._replace(
            gates_n=d.det_n_w_um + d.se_nor_n_w_um + d.detector_footer_w_um, gates_p=d.det_p_w_um + d.se_nor_p_w_um,
            drains_n=loads.detb_fixed.drains_n + d.latch_n_w_um, drive_um=d.latch_n_w_um / 2),
        "det": loads.det_fixed._replace(drains_n=d.det_n_w_um, drains_p=d.det_p_w_um, drive_um=d.det_p_w_um, pull="p"),
        "se_a": Stage(d.se1_n_w_um, d.se1_p_w_um, 2 * d.se_nor_n_w_um, d.se_nor_p_w_um, pull="p",
                      drive_um=series(d.se_nor_p_w_um, loads.settled_ratio * d.se_nor_p_w_um)),
        "se_b": Stage(d.se2_n_w_um, d.se2_p_w_um, d.se1_n_w_um, d.se1_p_w_um, drive_um=d.se1_n_w_um),
        "se": loads.se_net._replace(drains_n=d.se2_n_w_um, drains_p=d.se2_p_w_um, drive_um=d.se2_p_w_um, pull="p"),
    }


# gate stages and the detector

def capacitance(point, stage):
    return (stage.gates_n * point["cgate_n_ff_per_um"] + stage.gates_p * point["cgate_p_ff_per_um"]
            + stage.drains_n * point["cdrain_n_ff_per_um"] + stage.drains_p * point["cdrain_p_ff_per_um"]
            + stage.wire_ff)


def slope_share(point):
    """Share of its input's transition that a stage adds to its delay, 1/2 - (1 - Vth/VDD) / (1 + alpha), from
    "Alpha-Power Law MOSFET Model and its Applications to CMOS Inverter Delay and Other Formulas", at the detector
    devices' mean threshold."""
    return 0.5 - (1 - (point["det_n_vth_v"] + point["det_p_vth_v"]) / 2 / point["vdd_v"]) / (1 + ALPHA)


def stage_ps(point, stage, input_ps=0.0):
    """Delay to mid-rail and transition of a node, C VDD / (2 I) and C VDD / I at its drive's saturation
    current, plus a share of its input's transition."""
    current = point[f"idsat_{stage.pull}_ua_per_um"] * stage.drive_um
    transition = 1000 * capacitance(point, stage) * point["vdd_v"] / current
    return transition / 2 + slope_share(point) * input_ps, transition


def path_ps(point, stages, input_ps=0.0):
    time = 0.0
    for stage in stages:
        delay, input_ps = stage_ps(point, stage, input_ps)
        time += delay
    return time, input_ps


def trip_v(point, design):
    """The drawn detector's trip: the probe inverter's, moved by the log of the change in its pfet-to-nfet width
    ratio over the two devices' summed gm/Id at the probe's bias. The footer is in series with the nfet."""
    ratio = (design.detector_p_w_um / series(design.detector_n_w_um, design.detector_footer_w_um)
             * point["det_n_w_um"] / point["det_p_w_um"])
    return point["vtrip_v"] + math.log(ratio) / (point["det_n_gm_us"] / point["det_n_id_ua"]
                                                 + point["det_p_gm_us"] / point["det_p_id_ua"])


def detector_ps(point, design, load_ff, slope):
    """RBL's trip to the detector's output at mid-rail, and its transition there, as RBL falls at slope (V/ps):
    the pfet's calibrated square law at overdrive Vp + s t charges C VDD / 2 in K' W/L ((Vp + s t)^3 - Vp^3) / 6 s,
    and the nfet, turning off, is left out."""
    pfet = detector_devices(point)[1]
    strength = pfet.kprime * design.detector_p_w_um / point["det_p_l_um"]
    start = pfet.vov - point["det_overdrive_step_v"] - (trip_v(point, design) - point["vtrip_v"])
    cube = max(start, 0.0) ** 3 + 6 * slope * 1000 * load_ff * point["vdd_v"] / 2 / strength
    return (cube ** (1 / 3) - start) / slope, 1000 * load_ff * point["vdd_v"] / (0.5 * strength * cube ** (2 / 3))


def below_trip(point, level, slope, time):
    """RBL a time past the trip, its cells' current I_cell (2x - x^2) for x = V / V_sat, with V_sat from their
    current at the trip: x / (2 - x) then falls as exp(-2 S t / V_sat), for S the slope at I_cell."""
    vsat = point["vtrip_v"] / (1 - math.sqrt(1 - point["icell_trip_ua"] / point["icell_ua"]))
    x = min(level / vsat, 1.0)
    ratio = x / (2 - x) * math.exp(-2 * slope * point["icell_ua"] / point["icell_trip_ua"] * time / vsat)
    return 2 * vsat * ratio / (1 + ratio)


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


def driver_table(point, prefix, levels, pulling_up):
    """A word-line driver's current against its node's level, falling to zero at the rail it pulls to."""
    inner = [(level / 100 * point["vdd_v"], point[f"{prefix}{level}_ua"]) for level in levels]
    return [(0.0, inner[0][1] if pulling_up else 0.0), *inner, (point["vdd_v"], 0.0 if pulling_up else inner[-1][1])]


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

def unit_ff(point, design, loads, unit_scale=1.0):
    # a unit swings from the supply to the trip, so it is taken at the mean of its two ends
    per_area = (point["cunit_vdd_ff_per_um2"] + point["cunit_trip_ff_per_um2"]) / 2
    return unit_scale * loads.caps_per_unit * design.unit_w_um * loads.cap_l_um * per_area


def switch_lag_ps(point, design, loads):
    """R_on C_unit at the worse end of the swing."""
    return max(point["ron_mid_ohm"], point["ron_high_ohm"]) / design.switch_w_um * unit_ff(point, design, loads) / 1000


def rbl(point, design, loads, tm, unit_scale=1.0):
    """RBL's capacitance at a TM setting (fF), and the time by which its units' lag shortens the replica (ps): a
    unit behind its switch trails RBL's ramp of length T by S tau (1 - exp(-T / tau)), so it holds back
    C_unit tau (1 - exp(-T / tau)) / C_RBL of time."""
    k, w, unit = design.k, design.switch_w_um, unit_ff(point, design, loads, unit_scale)
    units = (tm & 1) + 2 * (tm >> 1 & 1)
    total = (k * point["caccess_on_ff"] + (COLUMN - k) * point["caccess_off_ff"] + loads.rbl_wire_ff
             + loads.precharge_p_w_um * point["cdrain_p_ff_per_um"] + 3 * w * point["cswitch_off_ff_per_um"]
             + design.detector_n_w_um * point["cgate_n_ff_per_um"] + design.detector_p_w_um * point["cgate_p_ff_per_um"]
             + unit_ff(point, replace(design, unit_w_um=design.base_w_um / loads.caps_per_unit), loads)
             + units * (unit + w * (point["cswitch_on_ff_per_um"] - point["cswitch_off_ff_per_um"])))
    # TM[1]'s gate is twice as wide with two units, so every unit has the same tau
    tau = loads.switch_large_signal * (point["ron_mid_ohm"] + point["ron_high_ohm"]) / 2 / w * unit / 1000
    ramp = 1000 * total * (point["vdd_v"] - trip_v(point, design)) / (k * point["icell_ua"])
    return total, units * unit * tau * -math.expm1(-ramp / tau) / total


def read(point, design, loads, tm, cell_shift=0.0, replica_shift=0.0, trip_shift=0.0, unit_scale=1.0):
    """Event times of one read (ps after WLEN), the split at SE, the lowest bitline and RBL's levels; the shifts
    raise the critical cell's and the replica cells' thresholds and lower the detector's trip (V)."""
    vdd, k, share = point["vdd_v"], design.k, slope_share(point)
    cell, stages = cell_table(point), chain(design, loads)

    # replica: C_RBL V_trip / (k I_rep) from RWL at mid-rail, plus what RWL's ramp loses, less the units' lag
    gain = interpolate(cell, vdd - replica_shift) / point["icell_ua"]
    i_rep = gain * (point["icell_ua"] + point["icell_trip_ua"]) / 2
    c_rbl, lag = rbl(point, design, loads, tm, unit_scale)
    c_rwl = point["crwl_ff"] + k * point["crow_cell_ff"] + loads.rwl_wire_ff
    start, edge = stage_ps(point, REPLICA_ROW)
    rwl = travel(driver_table(point, "rwl_up", (10, 50, 80), True), c_rwl, 0.0, vdd, start + share * edge)
    rwl_half, rwl_top = time_at(rwl, vdd / 2), rwl[-1][0]
    ramp = rwl_top - rwl_half - gain * charge(rwl, cell, rwl_top) / i_rep
    level = trip_v(point, design) - trip_shift
    trip = rwl_half + 1000 * c_rbl * (vdd - level) / (k * i_rep) + ramp - lag

    # detector and latch node; DET to the group's header and pull-downs, each acting a share of its edge late
    slope = k * gain * point["icell_trip_ua"] / c_rbl / 1000
    detector, edge = detector_ps(point, design, capacitance(point, stages["trip"]), slope)
    latch, edge = stage_ps(point, stages["detb"], edge)
    detb = trip + detector + latch
    delay, det_edge = stage_ps(point, stages["det"], edge)
    det = detb + delay
    selected, select_edge = stage_ps(point, SELECT, det_edge)
    (header, header_edge), (pull, pull_edge) = (stage_ps(point, stage, select_edge) for stage in (HEADER_OFF, PULL))
    header, pull_mid = det + selected + header + share * header_edge, det + selected + pull
    pull = pull_mid + share * pull_edge
    se = detb + path_ps(point, [stages[name] for name in ("se_a", "se_b", "se")], edge)[0]

    # RBL runs on past the trip until DET has closed RWL
    close, fall = stage_ps(point, Stage(wire_ff=c_rwl, drive_um=loads.rwl_close_n_w_um), det_edge)
    cut = det + close - fall / 2
    late = cut - trip + charge([(cut, vdd), (cut + fall, 0.0)], cell, cut + fall) / point["icell_ua"]

    # word line up behind the lead and the rows' path until its header is cut, held, then down from PULL
    c_wl = point["cwl_up_ff"] + COLUMN * point["crow_cell_ff"] + loads.wl_wire_ff
    start, edge = path_ps(point, lead_path(design.lead) + ROW_PATH)
    wave = travel(driver_table(point, "wl_up", (10, 50, 80), True), c_wl, 0.0, vdd, start + share * edge)
    header = min(header, pull)
    peak = level_at(wave, header)
    falling = travel(driver_table(point, "wl_down", (20, 50, 80), False),
                     c_wl - point["cwl_up_ff"] + point["cwl_off_ff"], peak, 0.0, pull)
    wave = [(time, volts) for time, volts in wave if time < header] + [(header, peak)] + falling

    # bitline: the cell's charge over the pulse, less its loss as the bitline falls
    table, droop = cell_table(point, cell_shift), (1 - point["icell_bl60_ua"] / point["icell_ua"]) / (0.4 * vdd)

    def swing(end_ps):
        moved = charge(wave, table, end_ps) / point["cbl_ff"] / 1000
        return (1 - math.exp(-droop * moved)) / droop if droop > 0 else moved

    return {"rwl_ps": rwl_half, "trip_ps": trip, "detector_ps": detector, "detb_ps": detb, "det_ps": det,
            "pull_ps": pull_mid, "se_ps": se, "wl_rise_ps": time_at(wave, vdd / 2),
            "wl_fall_ps": time_at(falling, vdd / 2) if peak > vdd / 2 else pull, "wl_peak_v": peak,
            "split_v": swing(se), "bitline_low_v": vdd - swing(wave[-1][0]), "trip_v": level,
            "rbl_detector_v": below_trip(point, level, slope, detector),
            "rbl_stop_v": below_trip(point, level, slope, late)}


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

def se_stages(point, loads, fanout):
    """SE's two inverters, each the fanout below what it drives, from the SE net."""
    gate = point["cgate_n_ff_per_um"] + 2 * point["cgate_p_ff_per_um"]
    second = max(capacitance(point, loads.se_net) / fanout / gate, MIN_W_UM)
    first = max(second / fanout, MIN_W_UM)
    return {"se1_n_w_um": first, "se1_p_w_um": 2 * first, "se2_n_w_um": second, "se2_p_w_um": 2 * second}


def steps(point, design, loads, unit_scale=1.0):
    delays = [read(point, design, loads, tm, unit_scale=unit_scale)["se_ps"] for tm in range(4)]
    return [later - earlier for earlier, later in zip(delays, delays[1:])]


def with_unit(point, design, loads, aim):
    """The unit whose least step at point is aim, by secant on its width; None where no drawable unit is."""
    widths = [design.unit_w_um, 1.1 * design.unit_w_um]
    errors = [min(steps(point, replace(design, unit_w_um=width), loads)) - aim for width in widths]
    for _ in range(8):
        if abs(errors[-1]) < 0.05 or errors[-1] == errors[-2]:
            break
        widths.append(widths[-1] - errors[-1] * (widths[-1] - widths[-2]) / (errors[-1] - errors[-2]))
        if not MIN_W_UM <= widths[-1] <= UNIT_MAX_W_UM:
            return None
        errors.append(min(steps(point, replace(design, unit_w_um=widths[-1]), loads)) - aim)
    return replace(design, unit_w_um=widths[-1]) if abs(errors[-1]) < 0.5 else None


def bisect(low, high, below):
    for _ in range(20):
        low, high = ((low + high) / 2, high) if below((low + high) / 2) else (low, (low + high) / 2)
    return low


def size_loads(oppoint, design, loads, targets):
    """For one k: the switch at R_on C_unit of lag_ps at ff, with its unit for the least step at ff on its aim;
    None where no drawable unit gives that step.

    The TM = 00 split is a small difference of long delays, and the closed forms miss a drawn replica's fall and
    latch by 15 to 25 %, some 50 ps of word-line pulse and over 100 mV of split near the window. So the function
    predicts it, and the rows' lead and the base load are set from a recorded mismatch run at tt and read here as
    drawn inputs.
    """
    fast = oppoint["ff"]

    def unit_at(width):
        return with_unit(fast, replace(design, switch_w_um=width), loads, targets.step_aim_ps)

    # a narrower switch lags more, and takes a larger unit for the same step
    width = bisect(MIN_W_UM, SWITCH_MAX_W_UM, lambda width: (trial := unit_at(width)) is not None
                   and switch_lag_ps(fast, trial, loads) > targets.lag_ps)
    trial = unit_at(width)
    return trial if trial and abs(switch_lag_ps(fast, trial, loads) - targets.lag_ps) < 0.5 else None


def fits(oppoint, design, loads, targets):
    """The TM = 01 split row at every corner, and a TM = 00 word line that passes mid-rail at tt, where the stress
    window is judged; at ff the stress setting may close a word line still rising, and its reads fail there."""
    return (all(least_split(point, design, loads, 1) * 1000 >= targets.split_row_mv for point in oppoint.values())
            and read(oppoint["tt"], design, loads, 0)["wl_peak_v"] > oppoint["tt"]["vdd_v"] / 2)


def se_after_word_line(oppoint, design, loads):
    return all(values["wl_fall_ps"] <= values["se_ps"] for point in oppoint.values()
               for values in (read(point, design, loads, tm) for tm in range(4)))


def base_count(design, loads):
    return math.ceil(round(design.base_w_um / loads.cap_max_w_um, 6)) if design.base_w_um else 0


def size(oppoint, design=Design(), loads=Loads(), targets=Targets()):
    """The least k whose loads fit, with SE's stages at the least fanout that lets the word line fall no later
    than SE at every corner and setting; returns the design on the drawing grid, and the fanout."""
    typical, fanout = oppoint["tt"], FANOUTS[0]
    for _ in range(4):
        trial = replace(design, **se_stages(typical, loads, fanout))
        sized = next((found for k in K_CHOICES if (found := size_loads(oppoint, replace(trial, k=k), loads, targets))
                      and fits(oppoint, found, loads, targets)), None)
        if sized is None:
            raise OppointError("no k of 2 to 8 gives a drawable unit that keeps the TM = 01 split row")
        least = next((choice for choice in FANOUTS if se_after_word_line(
            oppoint, replace(sized, **se_stages(typical, loads, choice)), loads)), FANOUTS[-1])
        if least == fanout:
            break
        fanout = least
    count = base_count(sized, loads)
    grid = {name: round(getattr(sized, name), 2) for name in ("unit_w_um", *se_stages(typical, loads, fanout))}
    return replace(sized, **grid, base_w_um=count * round(sized.base_w_um / count, 2) if count else 0.0,
                   switch_w_um=math.ceil(round(sized.switch_w_um * 100, 6)) / 100), fanout


def cell_sizes(design, loads=Loads()):
    """The devices as cells/replica.sp, cells/row_timing.sp and cells/se_driver.sp draw them (W, um)."""
    count = base_count(design, loads)
    inputs = ("detector_n_w_um", "detector_footer_w_um", "detector_p_w_um", "latch_n_w_um", "det_n_w_um",
              "det_p_w_um")
    return {"k": design.k, "dummy_cells": COLUMN - design.k, "base_count": count,
            "base_w_um": round(design.base_w_um / count, 2) if count else 0.0, "unit_devices": loads.caps_per_unit,
            "unit_w_um": design.unit_w_um, "unit_l_um": loads.cap_l_um, "switch_w_um": design.switch_w_um,
            "switch_l_um": DEVICE_L_UM, "lead": design.lead, **{name: getattr(design, name) for name in inputs},
            "se_stages": [{"n_w_um": design.se_nor_n_w_um, "p_w_um": design.se_nor_p_w_um,
                           "header_p_w_um": loads.settled_ratio * design.se_nor_p_w_um},
                          {"n_w_um": design.se1_n_w_um, "p_w_um": design.se1_p_w_um},
                          {"n_w_um": design.se2_n_w_um, "p_w_um": design.se2_p_w_um}]}


# predictions

def predict(oppoint, design, loads=Loads(), targets=Targets()):
    """Figures at each corner; RBL's levels, the lowest bitline and the stage times are at TM = 01."""
    table = {}
    for corner, point in oppoint.items():
        reads = [read(point, design, loads, tm) for tm in range(4)]
        first = reads[1]
        table[corner] = {
            "least step (ps)": min(steps(point, design, loads)),
            "least step, cap-low factor (ps)": min(steps(point, design, loads, targets.cap_low_factor)),
            "R_on C_unit (ps)": switch_lag_ps(point, design, loads),
            "split at TM = 00 (mV)": reads[0]["split_v"] * 1000,
            "least of 40 at TM = 00 (mV)": least_split(point, design, loads, 0) * 1000,
            "split at TM = 01 (mV)": first["split_v"] * 1000,
            "least of 40 at TM = 01 (mV)": least_split(point, design, loads, 1) * 1000,
            "word-line peak at TM = 00 (V)": reads[0]["wl_peak_v"],
            "lowest bitline (V)": first["bitline_low_v"],
            "detector trip (V)": first["trip_v"],
            "RBL at the detector's output (V)": first["rbl_detector_v"],
            "RBL's lowest (V)": first["rbl_stop_v"],
            "RBL past the trip, worst TM (V)": max(values["trip_v"] - values["rbl_stop_v"] for values in reads),
            "RWL to the word line rising (ps)": first["wl_rise_ps"] - first["rwl_ps"],
            "RWL to RBL's trip (ps)": first["trip_ps"] - first["rwl_ps"],
            "RBL's trip to the detector output (ps)": first["detector_ps"],
            "detector output to the latch node (ps)": first["detb_ps"] - first["trip_ps"] - first["detector_ps"],
            "latch node to DET (ps)": first["det_ps"] - first["detb_ps"],
            "DET to PULL (ps)": first["pull_ps"] - first["det_ps"],
            "DET to the word line falling (ps)": first["wl_fall_ps"] - first["det_ps"],
            "latch node to SE (ps)": first["se_ps"] - first["detb_ps"],
            "SE after the word line falls, least TM (ps)": min(values["se_ps"] - values["wl_fall_ps"]
                                                               for values in reads),
        }
    return table


def pick(table, name, how):
    return worst({corner: figures[name] for corner, figures in table.items()}, how)


def unmet(table, targets=Targets()):
    fast, typical, misses = table["ff"], table["tt"], []
    (low, high), step = targets.step_window_ps, fast["least step (ps)"]
    if not low - 0.5 <= step <= high + 0.5:
        misses.append(f"least step at ff {step:.1f} ps, aimed at {low:g} to {high:g} ps")
    if fast["least step, cap-low factor (ps)"] < targets.step_row_ps:
        misses.append(f"least step at ff with the cap-low factor {fast['least step, cap-low factor (ps)']:.1f} ps")
    if fast["R_on C_unit (ps)"] > targets.lag_ps + 0.05:
        misses.append(f"R_on C_unit at ff {fast['R_on C_unit (ps)']:.1f} ps")
    (low, high), split = targets.split_window_mv, typical["least of 40 at TM = 00 (mV)"]
    if not low <= split <= high:
        misses.append(f"least split of 40 at TM = 00 at tt {split:.0f} mV")
    if typical["lowest bitline (V)"] < targets.bitline_low_v:
        misses.append(f"lowest bitline at TM = 01 at tt {typical['lowest bitline (V)']:.2f} V")
    for name, how, limit, text in (
            ("least of 40 at TM = 01 (mV)", min, targets.split_row_mv, "least split of 40 at TM = 01 {:.0f} mV"),
            ("RBL past the trip, worst TM (V)", max, targets.rbl_stop_v, "RBL stops {:.2f} V past the trip"),
            ("SE after the word line falls, least TM (ps)", min, 0.0, "SE {:.0f} ps after the word line's fall")):
        corner, value = pick(table, name, how)
        if (value < limit) if how is min else (value > limit):
            misses.append(f"{text.format(value)} at {corner}")
    return misses


def report(title, table, misses):
    lines = [title, f"  {'':46s}" + "".join(f"{corner:>8s}" for corner in table)]
    lines += [f"  {name:46s}" + "".join(f"{figures[name]:8.{1 if abs(figures[name]) >= 10 else 2}f}"
                                         for figures in table.values()) for name in table["tt"]]
    return "\n".join(lines + ([f"  unmet: {miss}" for miss in misses] or ["  every target met"]))


def main(argv):
    if len(argv) != 2:
        print("usage: replica.py OPPOINT", file=sys.stderr)
        return 2
    try:
        oppoint = read_oppoint(argv[1])
        design, fanout = size(oppoint)
        sized = predict(oppoint, design)
        drawn = predict(oppoint, Design(), replace(Loads(), se_net=SCHEMATIC_SE_NET))
    except OppointError as error:
        print(f"replica.py: {error}", file=sys.stderr)
        return 1
    misses = unmet(sized)
    print("sizes (W, um)", *(f"  {name} = {value}" for name, value in cell_sizes(design).items()),
          f"  se_fanout = {fanout}", "", report("sized, on a 90 fF SE net", sized, misses),
          report("drawn, on the schematic's SE net", drawn, unmet(drawn)), sep="\n")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
