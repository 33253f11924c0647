"""Setup and hold time of each input class at every corner, by bisection over runs of the setup_hold bench."""

import os
import queue
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/blanktrack.toml"
BENCH = "setup_hold"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
EARLY_NS = -1.0
LATE_NS = 1.0
STEPS = 7
LANES = 2
OUT = Path("build/setup_hold")

OLD, NEW, NEITHER = 0, 1, -1

# each class with the bench parameters of each direction it is searched in
CLASSES = {
    "address": [{}],
    "data": [{}],
    "wen": [{"wen_from": 0}, {"wen_from": 1}],
    "cen": [{"cen_from": 0}, {"cen_from": 1}],
    "tm": [{}],
}
FIGURES = ("address", "data", "wen", "cen", "tm", "wordline")


class SearchError(Exception):
    pass


def parse(output, corner):
    """Figures of the bench's summary line in the output of signoff sim."""
    pattern = re.compile(rf"^{BENCH} {corner}( [^:]*)?: (.*)$")
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        figures = {}
        for pair in match.group(2).split(", "):
            name, _, value = pair.partition("=")
            try:
                figures[name] = int(float(value))
            except ValueError as error:
                raise SearchError(f"unreadable figure {pair!r}") from error
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise SearchError(f"the run printed no {', '.join(missing)}")
        if any(figures[name] not in (OLD, NEW, NEITHER) for name in FIGURES):
            raise SearchError(f"a figure out of range in {line.strip()!r}")
        return figures
    raise SearchError(f"no line of figures for {BENCH} at {corner}")


def outcome(figures, name):
    """What the class under test latched, NEITHER if the word line was wrong."""
    moved = [other for other in CLASSES if other != name and figures[other] != OLD]
    if moved:
        raise SearchError(f"{', '.join(moved)} did not hold while only {name} moved")
    return figures[name] if figures["wordline"] else NEITHER


def search(probe, early, late, steps):
    """(setup, hold) in ns from probe(change_ns), a fixed count of bisection steps for each.

    Setup is the latest change still latched, as a time before the edge; hold is the earliest change
    after the edge that leaves the old level latched.
    """
    results = {}

    def latched(change):
        if change not in results:
            results[change] = probe(change)
        return results[change]

    if latched(early) != NEW:
        raise SearchError(f"a change {-early:g} ns before the edge was not latched")
    if latched(late) != OLD:
        raise SearchError(f"a change {late:g} ns after the edge was latched")

    low, high = early, late
    for _ in range(steps):
        middle = (low + high) / 2
        if latched(middle) == NEW:
            low = middle
        else:
            high = middle
    setup = -low

    low, high = early, late
    for _ in range(steps):
        middle = (low + high) / 2
        if latched(middle) == OLD:
            high = middle
        else:
            low = middle
    return setup, high


def worst(pairs):
    """The largest setup and the largest hold of the directions of one class."""
    return max(setup for setup, _ in pairs), max(hold for _, hold in pairs)


def simulate(corner, name, change, direction, lane):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(lane), "-j", "1",
               "--at", f"{name}_ns={change:.6g}"]
    for parameter, value in direction.items():
        command += ["--at", f"{parameter}={value}"]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-5:])
        raise SearchError(f"signoff sim failed at {corner}, {name} at {change:g} ns:\n{tail}")
    figures = parse(run.stdout, corner)
    print(f"{corner} {name} {direction or ''} {change:+.4f} ns: {figures[name]}", file=sys.stderr, flush=True)
    return outcome(figures, name)


def table(results):
    header = "| Input | " + " | ".join(f"{corner} setup | {corner} hold" for corner in CORNERS) + " |"
    lines = [header, "|---|" + "---|---|" * len(CORNERS)]
    for name in CLASSES:
        cells = []
        for corner in CORNERS:
            found = results.get((name, corner))
            if isinstance(found, tuple):
                cells += [f"{found[0]:.3f}", f"{found[1]:.3f}"]
            else:
                cells += ["failed", "failed"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    lanes = queue.Queue()
    for number in range(LANES):
        lanes.put(OUT / f"lane{number}")

    def job(name, corner, direction):
        lane = lanes.get()
        try:
            return search(lambda change: simulate(corner, name, change, direction, lane), EARLY_NS, LATE_NS, STEPS)
        finally:
            lanes.put(lane)

    jobs = [(name, corner, direction) for corner in CORNERS for name in CLASSES for direction in CLASSES[name]]
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        futures = [(key, pool.submit(job, *key)) for key in jobs]

    found, errors = {}, []
    for (name, corner, direction), future in futures:
        try:
            found.setdefault((name, corner), []).append(future.result())
        except SearchError as error:
            errors.append(f"{name} at {corner} {direction or ''}: {error}")
    results = {key: worst(pairs) for key, pairs in found.items() if len(pairs) == len(CLASSES[key[0]])}

    resolution = (LATE_NS - EARLY_NS) / 2 ** STEPS
    text = table(results)
    print(text)
    print(f"\nsetup before and hold after the CLK edge in ns, from the source edges, resolved to {resolution * 1000:.1f} ps")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU {usage.ru_utime + usage.ru_stime:.0f} s")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.md").write_text(text + "\n")
    for error in errors:
        print(f"setup_hold: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    os.chdir(Path(__file__).resolve().parents[1])
    sys.exit(main())
