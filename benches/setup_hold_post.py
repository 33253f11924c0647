"""Levels that each input class latched in one run of the setup and hold bench, from its wrdata table.

Each class prints 0 when every latch kept the pins' old levels, 1 when every latch took the new ones,
and -1 otherwise. wordline prints 1 when exactly the word line of the latched address rose, once, in a
cycle that the latched CEN allows, and 0 otherwise.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_post  # noqa: E402
from macro_post import BenchError  # noqa: E402

TABLE = "setup_hold.dat"
HIGH = 0.8
LOW = 0.2
OLD, NEW, NEITHER = 0, 1, -1

LATCHES = {
    "address": [(f"a{bit}", f"a{bit}_store") for bit in range(4)],
    "data": [(f"d{bit}", f"d{bit}_store") for bit in range(16)],
    "wen": [("wen", "wen_store")],
    "tm": [("tm0", "tm0_store"), ("tm1", "tm1_store")],
}


def level(value, vdd):
    if value > HIGH * vdd:
        return 1
    if value < LOW * vdd:
        return 0
    return None


def pin_levels(table, vdd, pins):
    """Old and new levels of a group of pins, from the first and last samples."""
    old, new = [], []
    for pin in pins:
        values = macro_post.column(table, pin)
        first, last = level(values[0], vdd), level(values[-1], vdd)
        if first is None or last is None:
            raise BenchError(f"pin {pin} does not start and end at a rail")
        old.append(first)
        new.append(last)
    return old, new


def settled(table, vdd, node):
    """Final level of a node that moved at most once, or None if it glitched or stayed between the rails."""
    time = macro_post.column(table, "time")
    values = macro_post.column(table, node)
    start, end = level(values[0], vdd), level(values[-1], vdd)
    if start is None or end is None:
        return None
    moves = len(macro_post.crossings(time, values, vdd / 2, time[0], time[-1]))
    return end if moves == int(start != end) else None


def state(old, new, captured):
    if None in captured:
        return NEITHER
    if captured == old:
        return OLD
    if captured == new:
        return NEW
    return NEITHER


def wordline_right(table, vdd, row, cycle):
    time = macro_post.column(table, "time")
    for line in range(16):
        values = macro_post.column(table, f"wl{line}")
        if cycle and line == row:
            rises = macro_post.rises(time, values, vdd / 2, time[0], time[-1])
            if len(rises) != 1 or values[-1] < vdd / 2:
                return False
        elif macro_post.peak(time, values, time[0], time[-1]) > vdd / 2:
            return False
    return True


def figures(table, vdd):
    result = {}
    latched = {}
    for name, pairs in LATCHES.items():
        old, new = pin_levels(table, vdd, [pin for pin, _ in pairs])
        captured = [settled(table, vdd, store) for _, store in pairs]
        result[name] = state(old, new, captured)
        latched[name] = {OLD: old, NEW: new}.get(result[name])

    # the cycle latch samples CEN, and sets when it is low
    old, new = pin_levels(table, vdd, ["cen"])
    cycle = settled(table, vdd, "cyc")
    result["cen"] = state(old, new, [None if cycle is None else 1 - cycle])

    if latched["address"] is None or cycle is None:
        result["wordline"] = 0
    else:
        row = sum(bit << index for index, bit in enumerate(latched["address"]))
        result["wordline"] = int(wordline_right(table, vdd, row, cycle == 1))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = macro_post.read_table(folder / TABLE)
        result = figures(table, macro_post.supply_voltage(table))
    except BenchError as error:
        print(f"setup_hold_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
