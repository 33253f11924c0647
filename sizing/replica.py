#!/usr/bin/env python3
"""Replica load and sense-enable chain of blanktrack from explicit delay equations.

Device figures come from one DC operating point of the read path at each corner, calibrated as in "A
Self-Calibrating Framework for Analog Circuit Sizing Using LLM-Derived Analytical Equations", Section III-B:
mu Cox, alpha gm, lambda and Vth of each device from its own operating point, with low-overdrive devices
flagged rather than fitted. As in its Section III-D, each device is either sized by its own equation or scaled
from a measured reference device, and each target is checked by explicit arithmetic.
"""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")

PARAMETERS = (
    "vdd_v",
    "icell_ua", "icell_slope_access_per_v", "icell_slope_pulldown_per_v",
    "irep_ua", "irep_trip_ua",
    "vtrip_v", "det_overdrive_step_v",
    "det_n_w_um", "det_n_l_um", "det_p_w_um", "det_p_l_um",
    "det_n_id_ua", "det_n_vgs_v", "det_n_vds_v", "det_n_vth_v", "det_n_gm_us", "det_n_gds_us",
    "det_p_id_ua", "det_p_vgs_v", "det_p_vds_v", "det_p_vth_v", "det_p_gm_us", "det_p_gds_us",
    "switch_w_um", "ron_mid_ohm", "ron_high_ohm",
    "idsat_n_ua_per_um", "idsat_p_ua_per_um",
    "cunit_l_um", "cunit_zero_ff_per_um2", "cunit_trip_ff_per_um2", "cunit_vdd_ff_per_um2",
    "cgate_n_ff_per_um", "cgate_p_ff_per_um", "cdrain_n_ff_per_um", "cdrain_p_ff_per_um",
    "caccess_on_ff", "caccess_off_ff", "cbl_ff",
)

REPLICA_COLUMN = 16
GRID_UM = 0.01
LOW_OVERDRIVE_V = 0.05
WORST_OF_40 = 2.3
DEVICE_L_UM = 0.15


class OppointError(ValueError):
    pass


class SizingError(RuntimeError):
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
    switch_rc_ps: float = 10.0
    detector_ps: float = 60.0
    fanout: float = 4.0
    k_choices: tuple = (4, 5, 6, 7, 8)


@dataclass(frozen=True)
class Loads:
    # RBL wire, 64 um at 0.15 fF/um, and the two 2 um precharge pfets
    rbl_wire_ff: float = 9.6
    precharge_p_w_um: float = 4.0

    # the detector's one load, the DET latch's input gate and a short wire
    latch_n_w_um: float = 0.42
    latch_p_w_um: float = 0.84
    detector_wire_ff: float = 0.3
    detector_max_n_w_um: float = 8.0

    # SE gates of one sense amplifier (footer and output gate, isolation pair and output gate) and the SE wire
    sense_amps: int = 16
    sense_se_n_w_um: float = 2.42
    sense_se_p_w_um: float = 2.10
    se_wire_ff: float = 10.2
    se_first_n_w_um: float = 0.42

    # MOS capacitors of the base and unit loads
    cap_l_um: float = 1.0
    cap_max_w_um: float = 5.0

    # sigma of the cell read current as a fraction; None takes the Pelgrom estimate of pelgrom_sigma_icell
    sigma_icell: float = None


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
        unphysical = [name for name in PARAMETERS if name not in ("det_n_vgs_v", "det_p_vgs_v")
                      and table[corner][name] <= 0]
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
    return nfet, pfet


def kit_nfet_sigma_vth(w_um, l_um):
    # the kit's 1.8 V nfet threshold matching, 3.356 mV um over sqrt(W L), times its three geometry factors
    return (3.356e-3 / math.sqrt(w_um * l_um) * (0.008 * 8 / l_um + 0.992) * (0.035 * 7 / w_um + 0.965)
            * (0.001 * 56 / (w_um * l_um) + 0.999))


def pelgrom_sigma_icell(point):
    """Relative sigma of the read current: each read device's threshold sigma times the current's slope."""
    access = point["icell_slope_access_per_v"] * kit_nfet_sigma_vth(0.42, 0.20)
    pulldown = point["icell_slope_pulldown_per_v"] * kit_nfet_sigma_vth(1.26, 0.15)
    return math.hypot(access, pulldown)


def log_mean(first, second):
    if math.isclose(first, second, rel_tol=1e-12):
        return first
    return (first - second) / math.log(first / second)


@dataclass(frozen=True)
class Corner:
    vdd: float
    drop: float
    i_cell: float
    i_rep: float
    i_rep_trip: float
    c_bl: float
    c_area: float
    cap_factor: float
    rho_switch: float
    cj_switch: float
    c_access_on: float
    c_access_off: float
    cgate_n: float
    cgate_p: float
    cdrain_n: float
    cdrain_p: float
    pn_ratio: float
    sigma_icell: float


def corner_figures(oppoint, loads):
    def area_cap(point):
        # the unit swings from the supply to the trip, so take the mean of its capacitance at the two ends
        return 0.5 * (point["cunit_vdd_ff_per_um2"] + point["cunit_trip_ff_per_um2"]) * 1e-15

    typical_area = area_cap(oppoint["tt"])
    figures = {}
    for corner in CORNERS:
        point = oppoint[corner]
        if not math.isclose(point["cunit_l_um"], loads.cap_l_um, rel_tol=1e-6):
            raise OppointError(f"corner {corner}: the capacitor probe's L is {point['cunit_l_um']} um, "
                               f"not the {loads.cap_l_um} um the load units use")
        femto = 1e-15
        figures[corner] = Corner(
            vdd=point["vdd_v"],
            drop=point["vdd_v"] - point["vtrip_v"],
            i_cell=point["icell_ua"] * 1e-6,
            # the replica current falls almost linearly from the supply to the trip, so take its log mean
            i_rep=log_mean(point["irep_ua"], point["irep_trip_ua"]) * 1e-6,
            i_rep_trip=point["irep_trip_ua"] * 1e-6,
            c_bl=point["cbl_ff"] * femto,
            c_area=area_cap(point),
            cap_factor=area_cap(point) / typical_area,
            rho_switch=max(point["ron_mid_ohm"], point["ron_high_ohm"]) * point["switch_w_um"],
            cj_switch=(point["cdrain_n_ff_per_um"] + point["cdrain_p_ff_per_um"]) * femto,
            c_access_on=point["caccess_on_ff"] * femto,
            c_access_off=point["caccess_off_ff"] * femto,
            cgate_n=point["cgate_n_ff_per_um"] * femto,
            cgate_p=point["cgate_p_ff_per_um"] * femto,
            cdrain_n=point["cdrain_n_ff_per_um"] * femto,
            cdrain_p=point["cdrain_p_ff_per_um"] * femto,
            pn_ratio=point["idsat_n_ua_per_um"] / point["idsat_p_ua_per_um"],
            sigma_icell=loads.sigma_icell if loads.sigma_icell is not None else pelgrom_sigma_icell(point),
        )
    return figures


@dataclass(frozen=True)
class Design:
    k: int
    unit_area_um2: float
    base_area_um2: float
    switch_w_um: float
    detector_n_w_um: float
    detector_ratio: float


# replica delay and split

def units_on(tm):
    return (tm & 1) + 2 * ((tm >> 1) & 1)


def unit_cap(figure, design):
    """C_unit: the MOS capacitor at the corner's own capacitance per area, and its switch's unit-side drains."""
    return design.unit_area_um2 * figure.c_area + design.switch_w_um * figure.cj_switch


def fixed_rbl_cap(figure, design, loads):
    # both switches' RBL-side drains load RBL at every setting; TM[1]'s gate is twice TM[0]'s
    return (design.k * figure.c_access_on + (REPLICA_COLUMN - design.k) * figure.c_access_off
            + loads.rbl_wire_ff * 1e-15 + loads.precharge_p_w_um * figure.cdrain_p
            + design.detector_n_w_um * (figure.cgate_n + design.detector_ratio * figure.cgate_p)
            + 3 * design.switch_w_um * figure.cj_switch)


def rbl_cap(figure, design, loads, tm):
    return (fixed_rbl_cap(figure, design, loads) + design.base_area_um2 * figure.c_area
            + units_on(tm) * unit_cap(figure, design))


def switch_tau(figure, design):
    """R_on x C_unit, the same for TM[1]'s gate, which is twice as wide and carries two units."""
    return figure.rho_switch / design.switch_w_um * unit_cap(figure, design)


def replica_delay(figure, design, loads, tm):
    """t = C_RBL V_trip / (k I_rep), less what the switched units still hold at the trip."""
    total = rbl_cap(figure, design, loads, tm)
    # a unit behind R_on trails the RBL ramp by tau, so at the trip it has given C_unit x slope x tau less charge
    lag = units_on(tm) * unit_cap(figure, design) * switch_tau(figure, design) / total
    return total * figure.drop / (design.k * figure.i_rep) - lag


def steps(figure, design, loads):
    delays = [replica_delay(figure, design, loads, tm) for tm in range(4)]
    return [later - earlier for earlier, later in zip(delays, delays[1:])]


def split(figure, design, loads, tm):
    """I_cell t / C_BL: the replica row leads the word line by the detector and SE delay, so t_eff = t."""
    return figure.i_cell * replica_delay(figure, design, loads, tm) / figure.c_bl


def worst_split_factor(figure, design):
    # the critical cell against the mean of k replica cells, each with the same sigma
    return 1.0 - WORST_OF_40 * figure.sigma_icell * math.sqrt(1.0 + 1.0 / design.k)


def least_split(figure, design, loads, tm):
    return split(figure, design, loads, tm) * worst_split_factor(figure, design)


# detector

def detector_current_per_um(point, ratio, slope, time):
    """Net pull-up current per um of detector nfet halfway through the detector's time, RBL falling at slope."""
    nfet, pfet = detector_devices(point)
    if pfet.low_overdrive:
        raise SizingError("the detector pfet has no overdrive at its calibration point")
    undershoot = slope * time / 2
    pfet_vov = point["vdd_v"] - point["vtrip_v"] + undershoot - pfet.vth
    pull_up = ratio * 0.5 * pfet.kprime / point["det_p_l_um"] * max(pfet_vov, 0.0) ** 2
    if nfet.low_overdrive:
        # below threshold the nfet is not fitted; its current at the calibration point is held, an upper
        # bound once RBL is further past the trip than that point
        pull_down = point["det_n_id_ua"] * 1e-6 / point["det_n_w_um"]
    else:
        nfet_vov = point["vtrip_v"] - undershoot - nfet.vth
        pull_down = 0.5 * nfet.kprime / point["det_n_l_um"] * max(nfet_vov, 0.0) ** 2
    return pull_up - pull_down


def detector_width(current_per_um, load, self_cap_per_um, vdd, time):
    """W_n whose current takes the load and its own drains from 0 to vdd/2 in the time, None if none can."""
    spare = current_per_um * time - self_cap_per_um * vdd / 2
    if spare <= 0:
        return None
    return load * vdd / 2 / spare


def detector_load(figure, loads):
    return (loads.latch_n_w_um * figure.cgate_n + loads.latch_p_w_um * figure.cgate_p
            + loads.detector_wire_ff * 1e-15)


def detector_self_cap(figure, design):
    return figure.cdrain_n + design.detector_ratio * figure.cdrain_p


def detector_delay(point, figure, design, loads, tm=1):
    """Time from RBL's trip to the detector output at vdd/2, on the setting's RBL slope at the trip."""
    slope = design.k * figure.i_rep_trip / rbl_cap(figure, design, loads, tm)

    def delay_at(time):
        current = detector_current_per_um(point, design.detector_ratio, slope, time) * design.detector_n_w_um
        charge = (detector_load(figure, loads) + design.detector_n_w_um * detector_self_cap(figure, design))
        return charge * figure.vdd / 2 / current if current > 0 else math.inf

    # the current is taken halfway through the delay itself, and a longer delay means more current, so the
    # delay is where delay_at(time) crosses time, found by bisection up to 1 ns
    low, high = 0.0, 1e-9
    if delay_at(high) > high:
        return math.inf
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if delay_at(middle) > middle else (low, middle)
    return high


def size_detector(point, figure, design, loads, targets):
    """The smallest detector on the grid that meets its time. When none does, the smallest one within 5 % of
    the least delay on the grid, since past that its own drains cancel nearly all it gains."""
    def delay(width):
        return detector_delay(point, figure, replace(design, detector_n_w_um=width), loads)

    grid = [round(GRID_UM * index, 2) for index in range(round(loads.latch_n_w_um / GRID_UM),
                                                          round(loads.detector_max_n_w_um / GRID_UM) + 1)]
    delays = [delay(width) for width in grid]
    meeting = [width for width, time in zip(grid, delays) if time <= targets.detector_ps * 1e-12]
    if meeting:
        return meeting[0]
    least = min(delays)
    if not math.isfinite(least):
        raise SizingError("the detector gives no pull-up current on the default setting's RBL slope at tt")
    return next(width for width, time in zip(grid, delays) if time <= 1.05 * least)


# SE buffer

def se_chain(figures, loads, targets):
    """Inverter widths (n, p) from DET's side to SE, each stage about the fanout larger than the one before."""
    _, cgate_n = worst({corner: figure.cgate_n for corner, figure in figures.items()}, max)
    _, cgate_p = worst({corner: figure.cgate_p for corner, figure in figures.items()}, max)
    _, cdrain_n = worst({corner: figure.cdrain_n for corner, figure in figures.items()}, max)
    _, cdrain_p = worst({corner: figure.cdrain_p for corner, figure in figures.items()}, max)
    ratio = figures["tt"].pn_ratio
    first = loads.se_first_n_w_um * (cgate_n + ratio * cgate_p)
    load = (loads.sense_amps * (loads.sense_se_n_w_um * cgate_n + loads.sense_se_p_w_um * cgate_p)
            + loads.se_wire_ff * 1e-15)

    # SE follows DET through the inverting RD gate, so the chain has an odd count of stages
    best = None
    for count in (1, 3, 5, 7):
        fanout = (load / first) ** (1.0 / count)
        for _ in range(100):
            last_n = loads.se_first_n_w_um * fanout ** (count - 1)
            fanout = ((load + last_n * (cdrain_n + ratio * cdrain_p)) / first) ** (1.0 / count)
        score = abs(math.log(fanout / targets.fanout))
        if best is None or score < best[0]:
            best = (score, count, fanout)
    _, count, fanout = best
    return [(loads.se_first_n_w_um * fanout**stage, ratio * loads.se_first_n_w_um * fanout**stage)
            for stage in range(count)]


# solve

def switch_width(unit_area_um2, figures, targets):
    """Width of each device of TM[0]'s gate for R_on x C_unit under the limit, at every corner where the
    gate's own unit-side drains leave room for it."""
    widths = {}
    for corner, figure in figures.items():
        spare = targets.switch_rc_ps * 1e-12 - figure.rho_switch * figure.cj_switch
        if spare > 0:
            widths[corner] = figure.rho_switch * unit_area_um2 * figure.c_area / spare
    if not widths:
        raise SizingError("no corner lets a transmission gate meet the switch limit at any width")
    return max(worst(widths, max)[1], GRID_UM)


def solve(oppoint, figures, loads, targets, k):
    typical = figures["tt"]
    point = oppoint["tt"]
    design = Design(k=k, unit_area_um2=1.0, base_area_um2=0.0, switch_w_um=1.0,
                    detector_n_w_um=point["det_n_w_um"], detector_ratio=point["det_p_w_um"] / point["det_n_w_um"])
    aim = 0.5 * (targets.step_low_ps + targets.step_high_ps) * 1e-12
    for _ in range(100):
        previous = design

        # unit, with its switch sized to it, for the least step over corners and settings at the aim
        def with_unit(area):
            return replace(design, unit_area_um2=area, switch_w_um=switch_width(area, figures, targets))

        low, high = 0.0, 1e5
        for _ in range(200):
            middle = 0.5 * (low + high)
            least = min(min(steps(figure, with_unit(middle), loads)) for figure in figures.values())
            low, high = (middle, high) if least < aim else (low, middle)
        design = with_unit(high)

        # base load for the least split at tt, TM = 00, at the aim; none if RBL is already too slow
        needed = (targets.split_aim_mv * 1e-3 * typical.c_bl / (typical.i_cell * worst_split_factor(typical, design))
                  * design.k * typical.i_rep / typical.drop)
        extra = needed - rbl_cap(typical, replace(design, base_area_um2=0.0), loads, 0)
        design = replace(design, base_area_um2=max(extra, 0.0) / typical.c_area)

        design = replace(design, detector_n_w_um=size_detector(point, typical, design, loads, targets))

        if all(math.isclose(getattr(design, name), getattr(previous, name), rel_tol=1e-9, abs_tol=1e-12)
               for name in ("unit_area_um2", "base_area_um2", "switch_w_um", "detector_n_w_um")):
            return design
    raise SizingError("the sizing equations did not settle")


def up_to_grid(width):
    return math.ceil(round(width / GRID_UM, 6)) * GRID_UM


def to_grid(width):
    return round(width / GRID_UM) * GRID_UM


def capacitor_bank(area_um2, loads):
    """Count and W of equal MOS capacitors of the load units' L, no wider than the widest allowed."""
    width = area_um2 / loads.cap_l_um
    if width < GRID_UM / 2:
        return 0, 0.0
    count = max(1, math.ceil(width / loads.cap_max_w_um - 1e-9))
    return count, round(to_grid(width / count), 2)


def size(oppoint, loads=Loads(), targets=Targets()):
    """Sizes of the replica column and the SE driver, rounded to the grid."""
    figures = corner_figures(oppoint, loads)
    typical = figures["tt"]
    designs = {k: solve(oppoint, figures, loads, targets, k) for k in targets.k_choices}

    # the least k that puts the stress setting in its window; when none does, the least k, as the units'
    # energy grows with k and a larger k leaves TM = 00 as far out
    fitting = [k for k, design in designs.items()
               if targets.split_low_mv <= least_split(typical, design, loads, 0) * 1e3 <= targets.split_high_mv]
    k = min(fitting) if fitting else min(designs)
    design = designs[k]

    unit_devices, unit_w = capacitor_bank(design.unit_area_um2, loads)
    base_count, base_w = capacitor_bank(design.base_area_um2, loads)
    switch_w = round(up_to_grid(switch_width(unit_devices * unit_w * loads.cap_l_um, figures, targets)), 2)
    detector_n = round(up_to_grid(design.detector_n_w_um), 2)
    return {
        "k": k,
        "dummy_cells": REPLICA_COLUMN - k,
        "base_count": base_count,
        "base_w_um": base_w,
        "base_l_um": loads.cap_l_um,
        "unit_devices": unit_devices,
        "unit_w_um": unit_w,
        "unit_l_um": loads.cap_l_um,
        "switch0_n_w_um": switch_w,
        "switch0_p_w_um": switch_w,
        "switch1_n_w_um": round(2 * switch_w, 2),
        "switch1_p_w_um": round(2 * switch_w, 2),
        "switch_l_um": DEVICE_L_UM,
        "detector_n_w_um": detector_n,
        "detector_p_w_um": round(design.detector_ratio * detector_n, 2),
        "detector_l_um": DEVICE_L_UM,
        "se_stages": [{"n_w_um": round(to_grid(n), 2), "p_w_um": round(to_grid(p), 2)}
                      for n, p in se_chain(figures, loads, targets)],
        "se_l_um": DEVICE_L_UM,
    }


# predictions for a given set of sizes

def design_of(sizes):
    return Design(k=sizes["k"],
                  unit_area_um2=sizes["unit_devices"] * sizes["unit_w_um"] * sizes["unit_l_um"],
                  base_area_um2=sizes["base_count"] * sizes["base_w_um"] * sizes["base_l_um"],
                  switch_w_um=sizes["switch0_n_w_um"],
                  detector_n_w_um=sizes["detector_n_w_um"],
                  detector_ratio=sizes["detector_p_w_um"] / sizes["detector_n_w_um"])


def predict(oppoint, sizes, loads=Loads(), targets=Targets()):
    figures = corner_figures(oppoint, loads)
    design = design_of(sizes)
    corners = {}
    for corner, figure in figures.items():
        point = oppoint[corner]
        nfet, pfet = detector_devices(point)
        corners[corner] = {
            "delay_ps": [replica_delay(figure, design, loads, tm) * 1e12 for tm in range(4)],
            "step_ps": [step * 1e12 for step in steps(figure, design, loads)],
            "split_mv": [split(figure, design, loads, tm) * 1e3 for tm in range(4)],
            "least_split_mv": [least_split(figure, design, loads, tm) * 1e3 for tm in range(4)],
            "rbl_ff": [rbl_cap(figure, design, loads, tm) * 1e15 for tm in range(4)],
            "unit_ff": unit_cap(figure, design) * 1e15,
            "switch_rc_ps": switch_tau(figure, design) * 1e12,
            "switch_floor_ps": figure.rho_switch * figure.cj_switch * 1e12,
            "cap_factor": figure.cap_factor,
            "sigma_icell_pct": figure.sigma_icell * 100,
            "detector_ps": detector_delay(point, figure, design, loads) * 1e12,
            "rbl_slope_v_per_ns": design.k * figure.i_rep_trip / rbl_cap(figure, design, loads, 1) * 1e-9,
            "detector_nfet": nfet,
            "detector_pfet": pfet,
        }
    least_step = {corner: min(values["step_ps"]) for corner, values in corners.items()}
    least_split_01 = {corner: values["least_split_mv"][1] for corner, values in corners.items()}
    switch_rc = {corner: values["switch_rc_ps"] for corner, values in corners.items()}
    return {
        "corners": corners,
        "least_step": worst(least_step, min),
        "least_split_tm01": worst(least_split_01, min),
        "greatest_switch_rc": worst(switch_rc, max),
    }


def unmet(predicted, targets=Targets()):
    corners = predicted["corners"]
    typical = corners["tt"]
    misses = []
    corner, step = predicted["least_step"]
    if not targets.step_low_ps - 0.5 <= step <= targets.step_high_ps + 0.5:
        misses.append(f"least TM step {step:.1f} ps at {corner}, aimed at {targets.step_low_ps:.0f} to "
                      f"{targets.step_high_ps:.0f} ps")
    for corner, values in corners.items():
        if min(values["step_ps"]) < targets.step_row_ps:
            misses.append(f"TM step {min(values['step_ps']):.1f} ps at {corner}, under {targets.step_row_ps:.0f} ps")
    least = typical["least_split_mv"][0]
    if not targets.split_low_mv <= least <= targets.split_high_mv:
        misses.append(f"least split at TM = 00 at tt {least:.0f} mV, outside {targets.split_low_mv:.0f} to "
                      f"{targets.split_high_mv:.0f} mV")
    corner, least = predicted["least_split_tm01"]
    if least < targets.split_row_mv:
        misses.append(f"least split at TM = 01 {least:.0f} mV at {corner}, under {targets.split_row_mv:.0f} mV")
    for corner, values in corners.items():
        if values["switch_rc_ps"] >= targets.switch_rc_ps:
            misses.append(f"switch R_on x C_unit {values['switch_rc_ps']:.1f} ps at {corner} (the gate's own "
                          f"drains alone give {values['switch_floor_ps']:.1f} ps), limit {targets.switch_rc_ps:.0f} ps")
    if typical["detector_ps"] > targets.detector_ps:
        misses.append(f"detector {typical['detector_ps']:.0f} ps after its trip at tt, aimed at "
                      f"{targets.detector_ps:.0f} ps")
    return misses


def report(sizes, predicted, misses):
    lines = ["sizes (um)"]
    for name, value in sizes.items():
        if name == "se_stages":
            for stage, widths in enumerate(value):
                lines.append(f"  se_stage{stage}_n_w_um = {widths['n_w_um']:g}")
                lines.append(f"  se_stage{stage}_p_w_um = {widths['p_w_um']:g}")
        else:
            lines.append(f"  {name} = {value:g}")
    corners = predicted["corners"]

    lines += ["", "replica delay and steps by TM setting (ps), RBL capacitance (fF)",
              "  corner    t00     t01     t10     t11   00-01   01-10   10-11   C_RBL00  C_unit  cap factor"]
    for corner, values in corners.items():
        delays = " ".join(f"{delay:7.1f}" for delay in values["delay_ps"])
        step_list = " ".join(f"{step:7.1f}" for step in values["step_ps"])
        lines.append(f"  {corner:6s} {delays} {step_list}   {values['rbl_ff'][0]:7.1f} "
                     f"{values['unit_ff']:7.1f}   {values['cap_factor']:6.3f}")

    lines += ["", "split at SE (mV): typical and least of 40",
              "  corner  typical 00  typical 01  least 00  least 01  sigma of I_cell"]
    for corner, values in corners.items():
        lines.append(f"  {corner:6s} {values['split_mv'][0]:10.0f} {values['split_mv'][1]:11.0f} "
                     f"{values['least_split_mv'][0]:9.0f} {values['least_split_mv'][1]:9.0f}   "
                     f"{values['sigma_icell_pct']:6.2f} %")

    lines += ["", "switch and detector",
              "  corner  R_on x C_unit (ps)  floor of the gate's own drains (ps)  RBL slope at TM=01 (V/ns)  "
              "detector (ps)"]
    for corner, values in corners.items():
        detector = f"{values['detector_ps']:.1f}" if math.isfinite(values["detector_ps"]) else "no estimate"
        lines.append(f"  {corner:6s} {values['switch_rc_ps']:18.2f} {values['switch_floor_ps']:36.2f} "
                     f"{values['rbl_slope_v_per_ns']:26.2f}  {detector:>13s}")

    lines += ["", "worst of the corners"]
    for label, unit in (("least_step", "ps"), ("least_split_tm01", "mV"), ("greatest_switch_rc", "ps")):
        corner, value = predicted[label]
        lines.append(f"  {label.replace('_', ' ')}: {value:.1f} {unit} at {corner}")

    lines += ["", "detector calibration at tt, one step past the trip"]
    for name in ("detector_nfet", "detector_pfet"):
        device = corners["tt"][name]
        if device.low_overdrive:
            lines.append(f"  {name}: Vth {device.vth * 1e3:.0f} mV, Vov {device.vov * 1e3:.0f} mV, "
                         f"lambda {device.lam:.3f} 1/V, low overdrive, not fitted")
        else:
            lines.append(f"  {name}: mu Cox {device.kprime * 1e6:.1f} uA/V2, alpha gm {device.alpha_gm:.3f}, "
                         f"lambda {device.lam:.3f} 1/V, Vth {device.vth * 1e3:.0f} mV, Vov {device.vov * 1e3:.0f} mV")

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
    except (OppointError, SizingError) as error:
        print(f"replica.py: {error}", file=sys.stderr)
        return 1
    misses = unmet(predicted)
    print(report(sizes, predicted, misses))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
