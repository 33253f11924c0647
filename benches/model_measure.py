"""Edges, delays and charge from ngspice tables, and the model's parameter file."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_post import BenchError, column, integral, read_table, value_at  # noqa: E402,F401

MeasureError = BenchError


def crossing(time, values, level, edge, after=0.0):
    """Time at which values first cross level after the given time, rising or falling."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    sign = 1.0 if edge == "rise" else -1.0
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before = sign * (values[index - 1] - level)
        now = sign * (values[index] - level)
        if before < 0 <= now:
            at = time[index - 1] + (time[index] - time[index - 1]) * before / (before - now)
            if at > after:
                return at
    raise MeasureError(f"no {edge} through {level:g} after {after:g} s")


def delay(table, start, end, level):
    """Seconds from the start edge to the first end edge after it; start and end are (column, edge)."""
    begin = crossing(table["time"], column(table, start[0]), level, start[1])
    return crossing(table["time"], column(table, end[0]), level, end[1], after=begin) - begin


def charge_over_swing(time, current, voltage, start, stop):
    """Charge drawn over the window, and the capacitance it implies from the voltage's change."""
    charge = integral(time, current, start, stop)
    swing = value_at(time, voltage, start) - value_at(time, voltage, stop)
    if charge <= 0 or swing <= 0:
        raise MeasureError(f"no discharge between {start:g} and {stop:g} s (charge {charge:g} C, swing {swing:g} V)")
    return charge, swing, charge / swing


def worst(delays):
    """The longest of named delays, as (name, seconds)."""
    if not delays:
        raise MeasureError("no delay to pick from")
    name = max(delays, key=lambda key: delays[key])
    return name, delays[name]


def read_parameters(path):
    """The model's parameter table: one 'name value' a line, '#' to the end of a line is a comment."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or not re.fullmatch(r"[a-z][a-z0-9_]*", fields[0]):
            raise MeasureError(f"{path} line {number} is not 'name value': {line.strip()}")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {fields[0]} is not finite")
        if fields[0] in values:
            raise MeasureError(f"{path} line {number}: {fields[0]} given twice")
        values[fields[0]] = value
    if not values:
        raise MeasureError(f"{path} holds no parameter")
    return values


def write_parameters(path, values, comments):
    lines = [f"# {line}" for line in comments]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values of 'name = number' lines for each of the names, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{match.group(1)}: {error}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    return found


SPICE_ERRORS = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"could not find|unknown (model|subckt|device)|no such vector|analysis aborted",
    re.IGNORECASE | re.MULTILINE,
)


def check_spice_log(text, name):
    """Raise on any line of an ngspice log that reports an error."""
    match = SPICE_ERRORS.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise MeasureError(f"{name}: ngspice reported: {line.strip()}")
