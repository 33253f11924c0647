"""Table of each block's shortest bench at the crossings, from the runs of `make crossings`."""

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SECTION = "## Crossings"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]

ROW = "row"
COUNT = "count"
SHOWN = "shown"

# block, configuration, bench, figure, and where its bar comes from
ENTRIES = [
    ("bitcell", "blanktrack", "snm", "read_snm_mv", ROW),
    ("column", "blanktrack", "datapath", "errors", COUNT),
    ("column", "blanktrack", "datapath", "write_ps", SHOWN),
    ("column", "blanktrack", "datapath", "split_mv", SHOWN),
    ("sense_amp", "sense_amp", "sense_amp", "decide_ps", ROW),
    ("sense_amp", "sense_amp", "sense_amp", "wrong", ROW),
    ("decoder", "blanktrack", "decoder", "decoder_errors", COUNT),
    ("control, io, decoder, out_latch", "blanktrack", "addressing", "addressing_errors", COUNT),
    ("control", "blanktrack", "addressing", "clk_to_wlen_ps", SHOWN),
    ("control", "blanktrack", "addressing", "cycle_ns", SHOWN),
    ("replica", "replica", "rbl_fall", "fall_ps_tm01", ROW),
    ("replica", "replica", "rbl_fall", "step_min_ps", ROW),
    ("replica, se_driver", "blanktrack", "replica", "wrong", COUNT),
    ("se_driver", "blanktrack", "replica", "det_to_se_ps", SHOWN),
    ("replica, se_driver", "blanktrack", "tm", "step_min_ps", ROW),
]


class TableError(Exception):
    pass


def rows_of(config_path):
    """The [[spec]] rows of a configuration and of the files it includes."""
    config = tomllib.loads(config_path.read_text())
    rows = list(config.get("spec", []))
    for included in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        rows += rows_of(ROOT / included)
    return rows


def bar(config_path, bench, figure, source):
    if source == COUNT:
        return "0"
    if source == SHOWN:
        return "none"
    matches = [row for row in rows_of(config_path) if row.get("figure") == f"{bench}.{figure}"]
    if len(matches) != 1:
        raise TableError(f"{config_path.name} has {len(matches)} rows on {bench}.{figure}, not one")
    row = matches[0]
    if "min" in row:
        return f"at least {row['min']:g} {row['unit']} ({row['name']})"
    if "max" in row:
        return f"at most {row['max']:g} {row['unit']} ({row['name']})"
    raise TableError(f"row {row['name']} has no bar")


def figures(log_text, bench):
    """Figures of each run of a bench, by its corner and conditions, from the summary lines of signoff sim."""
    pattern = re.compile(rf"^{re.escape(bench)} (\S+(?: [a-z_]+=[^ :]+)*): (.*)$")
    runs = {}
    for line in log_text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        where = match.group(1)
        values = {}
        for pair in match.group(2).split(", "):
            name, equals, value = pair.partition("=")
            if not equals:
                continue
            try:
                number = float(value)
            except ValueError:
                continue
            if math.isfinite(number):
                values[name] = number
        runs.setdefault(where, values)
    return runs


def heading(where):
    corner, *conditions = where.split()
    settings = dict(condition.split("=", 1) for condition in conditions)
    parts = [corner]
    if "temp" in settings:
        parts.append(f"{float(settings['temp']):g} C")
    if "vdd" in settings:
        parts.append(f"{float(settings['vdd']):g} V")
    return ", ".join(parts)


def table(folder):
    results = {}
    crossings = None
    for block, config, bench, figure, source in ENTRIES:
        log = folder / f"{config}.log"
        if not log.is_file():
            raise TableError(f"no log {log}")
        runs = figures(log.read_text(), bench)
        if not runs:
            raise TableError(f"{log} has no figures of {bench}")
        if crossings is None:
            unknown = [where for where in runs if where.split()[0] not in PROCESSES]
            if unknown:
                raise TableError(f"{bench} ran at an unknown corner, {unknown[0]}")
            crossings = sorted(runs, key=lambda where: (PROCESSES.index(where.split()[0]), where))
        if sorted(runs) != sorted(crossings):
            raise TableError(f"{bench} ran at {', '.join(runs)}, not at {', '.join(crossings)}")
        for where in crossings:
            if figure not in runs[where]:
                raise TableError(f"{bench} gave no {figure} at {where}")
        results[(bench, figure)] = [runs[where][figure] for where in crossings]

    lines = [
        "| Block | Bench | Figure | Bar | " + " | ".join(heading(where) for where in crossings) + " |",
        "|---|---|---|---|" + "---|" * len(crossings),
    ]
    for block, config, bench, figure, source in ENTRIES:
        cells = [f"{value:.4g}" for value in results[(bench, figure)]]
        limit = bar(ROOT / "signoff" / f"{config}.toml", bench, figure, source)
        lines.append(f"| {block} | {bench} | {figure} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def replace_table(document, new_table):
    """The document with the first table under the crossings heading replaced."""
    lines = document.splitlines(keepends=True)
    try:
        start = next(index for index, line in enumerate(lines) if line.rstrip() == SECTION)
    except StopIteration:
        raise TableError(f"no section {SECTION!r}") from None
    first = None
    for index in range(start + 1, len(lines)):
        if lines[index].startswith("## "):
            break
        if lines[index].startswith("|"):
            first = index
            break
    if first is None:
        raise TableError(f"no table under {SECTION!r}")
    last = first
    while last < len(lines) and lines[last].startswith("|"):
        last += 1
    return "".join(lines[:first]) + new_table + "".join(lines[last:])


def main(argv):
    if len(argv) != 3:
        print("usage: crossings.py RUNS_FOLDER DOCUMENT", file=sys.stderr)
        return 2
    folder, document = Path(argv[1]), Path(argv[2])
    try:
        text = replace_table(document.read_text(), table(folder))
    except (TableError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    document.write_text(text)
    print(f"crossings: table written to {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
