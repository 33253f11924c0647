"""Figures and tables from the folders and logs of signoff sim runs."""

import math
import re
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class RunError(Exception):
    pass


def figures(path, required, optional=()):
    """Named values of a log's 'name = value' lines.

    ngspice's measures and the post scripts both print this way. A required name that is missing, a value
    that is not a finite number, or a name given twice with different values is an error.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    wanted = set(required) | set(optional)
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, raw = match.groups()
        if not NUMBER.fullmatch(raw):
            raise RunError(f"{path}: {name} reads {raw!r}")
        value = float(raw)
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} is not finite")
        if name in found and found[name] != value:
            raise RunError(f"{path}: {name} is given twice")
        found[name] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise RunError(f"{path} gives no {', '.join(missing)}")
    return found


def run_folder(bench_folder, prefix):
    """The one run folder under bench_folder whose name is prefix or starts with prefix and '_'."""
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    found = sorted(path for path in folder.iterdir()
                   if path.is_dir() and (path.name == prefix or path.name.startswith(prefix + "_")))
    if len(found) != 1:
        raise RunError(f"{len(found)} run folders for {prefix} under {folder}")
    return found[0]


def read_table(path, columns):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise RunError(f"{path} holds no curve")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise RunError(f"{path} has no column {', '.join(missing)}")
    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) or not all(NUMBER.fullmatch(field) for field in fields):
            raise RunError(f"{path} line {number} is garbled")
        for name, field in zip(names, fields):
            table[name].append(float(field))
    return {name: table[name] for name in columns}


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def corner_supply(limits, corner):
    """The supply of a corner in a limits file."""
    import tomllib

    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {limits}: {error}") from error
    found = [entry for entry in corners if entry.get("name") == corner]
    if len(found) != 1 or not isinstance(found[0].get("vdd"), (int, float)):
        raise RunError(f"{limits} gives no single supply for corner {corner}")
    return float(found[0]["vdd"])


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4 or sys.argv[1] != "supply":
        sys.exit("usage: runs.py supply LIMITS CORNER")
    try:
        print(f"{corner_supply(sys.argv[2], sys.argv[3]):g}")
    except RunError as error:
        sys.exit(f"runs: {error}")
