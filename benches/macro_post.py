"""Errors, access time, read energy and bitline swing of the macro bench, from its wrdata table."""

import bisect
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequence  # noqa: E402

TABLE = "macro.dat"
HIGH = 0.8
LOW = 0.2


class BenchError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise BenchError(f"{path} repeats a column name in its header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise BenchError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None:
        raise BenchError(f"{path} has no time column")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time does not increase")
    return columns


def column(table, name):
    if name not in table:
        raise BenchError(f"the table has no column {name}")
    return table[name]


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"{at:g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (at - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, start, stop):
    """Times where values cross level between start and stop, either way."""
    found = []
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before == after or (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        at = time[index - 1] + share * (time[index] - time[index - 1])
        if start <= at <= stop:
            found.append(at)
    return found


def rises(time, values, level, start, stop):
    """Upward crossings of level in the window [start, stop)."""
    found = []
    for at in crossings(time, values, level, start, stop):
        if at < stop and value_at(time, values, min(at + 1e-12, time[-1])) > level:
            found.append(at)
    return found


def span_above(first, second, level):
    """Share of a linear step between two samples that lies above level, as (begin, end) in 0..1."""
    if first > level and second > level:
        return 0.0, 1.0
    if first <= level and second <= level:
        return 0.0, 0.0
    share = (level - first) / (second - first)
    return (share, 1.0) if second > level else (0.0, share)


def overlap(time, high, low, level, start, stop):
    """Seconds in [start, stop] during which high is above level while low is below it."""
    total = 0.0
    first = max(bisect.bisect_right(time, start), 1)
    last = min(bisect.bisect_left(time, stop) + 1, len(time))
    for index in range(first, last):
        left, right = time[index - 1], time[index]
        high_left, high_right = high[index - 1], high[index]
        low_left, low_right = low[index - 1], low[index]
        if left < start:
            left = start
            high_left, low_left = value_at(time, high, left), value_at(time, low, left)
        if right > stop:
            right = stop
            high_right, low_right = value_at(time, high, right), value_at(time, low, right)
        if right <= left:
            continue
        a = span_above(high_left, high_right, level)
        b = span_above(-low_left, -low_right, -level)
        share = min(a[1], b[1]) - max(a[0], b[0])
        if share > 0:
            total += share * (right - left)
    return total


def inside(time, values, start, stop):
    found = values[bisect.bisect_left(time, start):bisect.bisect_right(time, stop)]
    if not found:
        raise BenchError(f"no sample between {start:g} and {stop:g} s")
    return found


def peak(time, values, start, stop):
    return max(inside(time, values, start, stop))


def trough(time, values, start, stop):
    return min(inside(time, values, start, stop))


def integral(time, values, start, stop):
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        a = value_at(time, values, left)
        b = value_at(time, values, right)
        total += 0.5 * (a + b) * (right - left)
    return total


def read_errors(table, vdd):
    time = column(table, "time")
    errors = 0
    for index, (operation, _, word) in enumerate(sequence.CYCLES):
        if operation != "read":
            continue
        sample = sequence.edge(index + 1) * 1e-9
        for bit in range(16):
            level = value_at(time, column(table, f"q{bit}"), sample) / vdd
            expected = (word >> bit) & 1
            if (expected and level < HIGH) or (not expected and level > LOW):
                errors += 1
    return errors


def access_ns(table, vdd):
    """Worst CLK-pin to Q-pin delay over the reads that toggle every bit, or None if a bit never settles."""
    time = column(table, "time")
    clock = column(table, "clk")
    worst = 0.0
    for index in sequence.toggling_reads():
        start = (sequence.edge(index) - 0.5) * 1e-9
        stop = sequence.edge(index + 1) * 1e-9
        rising = [at for at in crossings(time, clock, vdd / 2, start, stop)
                  if value_at(time, clock, min(at + 1e-12, time[-1])) > vdd / 2]
        if not rising:
            raise BenchError(f"no clock edge in cycle {index}")
        launch = rising[0]
        for bit in range(16):
            settle = crossings(time, column(table, f"q{bit}"), vdd / 2, launch, stop)
            if not settle:
                return None
            worst = max(worst, settle[-1] - launch)
    return worst * 1e9


def read_energy_pj(table, vdd, supply):
    time = column(table, "time")
    current = column(table, supply)
    energies = []
    for index in sequence.toggling_reads():
        start = sequence.edge(index) * 1e-9
        stop = sequence.edge(index + 1) * 1e-9
        energies.append(-vdd * integral(time, current, start, stop) * 1e12)
    return sum(energies) / len(energies)


def wordline_errors(table, vdd, prefix, rows, start_ns, stop_ns):
    """Word lines up when they must be down, or down when they must be up, one window a cycle."""
    time = column(table, "time")
    errors = 0
    for index, row in enumerate(rows):
        start = (sequence.edge(index) + start_ns) * 1e-9
        stop = (sequence.edge(index) + stop_ns) * 1e-9
        for line in range(16):
            high = peak(time, column(table, f"{prefix}{line}"), start, stop) > vdd / 2
            if high != (line == row):
                errors += 1
    return errors


def double_rises(table, vdd):
    """Word lines of the macro that rise more than once in a cycle."""
    time = column(table, "time")
    errors = 0
    for index in range(len(sequence.CYCLES)):
        start = sequence.edge(index) * 1e-9
        stop = sequence.edge(index + 1) * 1e-9
        for line in range(16):
            if len(rises(time, column(table, f"wl{line}"), vdd / 2, start, stop)) > 1:
                errors += 1
    return errors


def precharge_overlaps(table, vdd):
    """Word lines of the macro above VDD/2 while PREB is below VDD/2, one count a line and cycle."""
    time = column(table, "time")
    precharge = column(table, "preb")
    errors = 0
    for index in range(len(sequence.CYCLES)):
        start = sequence.edge(index) * 1e-9
        stop = sequence.edge(index + 1) * 1e-9
        for line in range(16):
            if overlap(time, column(table, f"wl{line}"), precharge, vdd / 2, start, stop) > 0:
                errors += 1
    return errors


def bitline_minimums(table):
    """Lowest of the 32 bitlines in each read cycle, by cycle index."""
    time = column(table, "time")
    lines = [column(table, f"{side}{bit}") for side in ("bl", "blb") for bit in range(16)]
    lowest = {}
    for index, (operation, _, _) in enumerate(sequence.CYCLES):
        if operation != "read":
            continue
        start = sequence.edge(index) * 1e-9
        stop = sequence.edge(index + 1) * 1e-9
        lowest[index] = min(trough(time, line, start, stop) for line in lines)
    return lowest


def supply_voltage(table):
    values = sorted(column(table, "vdd"))
    vdd = values[len(values) // 2]
    if vdd <= 0:
        raise BenchError("the supply column is not positive")
    return vdd


def figures(table, vdd):
    if column(table, "time")[-1] < sequence.edge(len(sequence.CYCLES)) * 1e-9:
        raise BenchError("the run stops before the last read is sampled")
    rows = [row for _, row, _ in sequence.CYCLES]
    result = {
        "read_errors": read_errors(table, vdd),
        "wordline_errors": wordline_errors(table, vdd, "wl", rows, 0.0, sequence.PERIOD_NS),
        "decoder_errors": wordline_errors(
            table, vdd, "sw", sequence.SWEEP, sequence.STEP_NS + 0.2,
            sequence.STEP_NS + sequence.SWEEP_PULSE_NS + 0.5),
        "double_rise_errors": double_rises(table, vdd),
        "precharge_overlap_errors": precharge_overlaps(table, vdd),
    }
    result["errors"] = sum(result.values())
    access = access_ns(table, vdd)
    if access is not None:
        result["access_ns"] = access
    vdd_energy = read_energy_pj(table, vdd, "ivdd")
    vdda_energy = read_energy_pj(table, vdd, "ivdda")
    result["read_energy_vdd_pj"] = vdd_energy
    result["read_energy_vdda_pj"] = vdda_energy
    result["read_energy_pj"] = vdd_energy + vdda_energy
    lowest = bitline_minimums(table)
    for index, volts in lowest.items():
        result[f"bitline_min_v_cycle{index}"] = volts
    result["bitline_min_v"] = min(lowest.values())
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / TABLE)
        result = figures(table, supply_voltage(table))
    except BenchError as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
