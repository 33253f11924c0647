"""March C- sequencer through the kit's OpenROAD flow on sky130hd, and its figures from the final reports."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "march_c"
PLATFORM = "sky130hd"
VARIANT = "blanktrack"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
DERATES = {"early": 0.95, "late": 1.05}
THREADS = 1


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None


def route_drc(text):
    """Violations in the detailed router's DRC report; an empty report means none."""
    count = 0
    placed = True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not placed:
                raise ReportError("route DRC: a violation without its bbox")
            count += 1
            placed = False
        elif line[0] in " \t" and count:
            if re.match(r"\s*bbox = \(.*\) - \(.*\) on Layer \S+", line):
                placed = True
        else:
            raise ReportError(f"route DRC: unread line '{line.strip()}'")
    if not placed:
        raise ReportError("route DRC: a violation without its bbox")
    return count


def antennas(text):
    """Violating nets in check_antennas' report, which lists only those; an empty report means none."""
    nets = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("Net: "):
            nets.append(False)
        elif line[0] in " \t" and nets:
            if "(VIOLATED)" in line:
                nets[-1] = True
        else:
            raise ReportError(f"antenna report: unread line '{line.strip()}'")
    if not all(nets):
        raise ReportError("antenna report: a net without a violated ratio")
    return len(nets)


def klayout_drc(text):
    """Items in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("KLayout DRC: no item list")
    return len(items.findall("item"))


def design_rule_violations(text):
    """Slew, capacitance and fanout violators in the final report."""
    total = 0
    for kind in ("slew", "fanout", "cap"):
        found = re.findall(rf"^max {kind} violation count (\S+)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"final report: {len(found)} lines of max {kind} violations")
        value = number(found[0], f"max {kind} violation count")
        if value < 0 or value != int(value):
            raise ReportError(f"final report: max {kind} violation count {found[0]}")
        total += int(value)
    return total


def corner_slacks(text):
    """Worst of setup and hold at each corner, from the per-corner path report."""
    sections = {}
    corner = check = None
    for line in text.splitlines():
        header = re.match(r"^corner (\S+) (\S+)$", line)
        if header:
            corner, check = header.groups()
            if corner not in CORNERS or check not in CHECKS or (corner, check) in sections:
                raise ReportError(f"corner report: unexpected section '{line}'")
            sections[(corner, check)] = []
            continue
        if corner is None:
            if line.strip():
                raise ReportError(f"corner report: '{line.strip()}' before the first section")
            continue
        named = re.match(r"^Corner: (\S+)$", line.strip())
        if named and named.group(1) != corner:
            raise ReportError(f"corner report: a {named.group(1)} path under {corner}")
        kind = re.match(r"^Path Type: (\S+)$", line.strip())
        if kind and kind.group(1) != CHECKS[check]:
            raise ReportError(f"corner report: a {kind.group(1)} path under {check}")
        slack = re.match(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", line)
        if slack:
            value = number(slack.group(1), f"{corner} {check} slack")
            if (value < 0) != (slack.group(2) == "VIOLATED"):
                raise ReportError(f"corner report: slack {value} marked {slack.group(2)}")
            sections[(corner, check)].append(value)
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            if not sections.get((corner, check)):
                raise ReportError(f"corner report: no {check} slack at {corner}")
        worst[corner] = min(min(sections[(corner, check)]) for check in CHECKS)
    return worst


def derates(text):
    """The derates that the final SDC holds, which must be at least the flow's."""
    for edge, least in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"final SDC: {len(found)} {edge} derates")
        value = number(found[0], f"{edge} derate")
        if (edge == "early" and value > least) or (edge == "late" and value < least):
            raise ReportError(f"final SDC: {edge} derate {value}, against {least}")


def size(text):
    """Logic cells (fill and taps aside) and design area from the final report's log."""
    rows = dict(re.findall(r"^  (\S.*?\S)\s+(\d+)\s+[\d.]+$", text, re.M))
    if "Total" not in rows:
        raise ReportError("final log: no cell type report")
    cells = int(rows["Total"]) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0))
    area = re.findall(r"^Design area (\S+) um\^2 ", text, re.M)
    if len(area) != 1:
        raise ReportError("final log: no design area")
    return cells, number(area[0], "design area")


def folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {name: Path(work) / name / tail for name in ("reports", "results", "logs")}


def figures(work):
    where = folders(work)
    reports, results, logs = where["reports"], where["results"], where["logs"]
    derates(read(results / "6_final.sdc"))
    found = {
        "route_drc": route_drc(read(reports / "5_route_drc.rpt")),
        "antennas": antennas(read(reports / "drt_antennas.log")),
        "klayout_drc": klayout_drc(read(reports / "6_drc.lyrdb")),
        "design_rules": design_rule_violations(read(reports / "6_finish.rpt")),
    }
    found["violations"] = sum(found.values())
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    for corner in CORNERS:
        found[f"slack_{corner}_ns"] = slacks[corner]
    found["cells"], found["area_um2"] = size(read(logs / "6_report.log"))
    return found


def run(work, rtl):
    """The stock flow to the final report and its DRC, in a fresh work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not Path(rtl).is_file():
        raise ReportError(f"{rtl}: missing")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # run-time copy of the platform's DRC deck, on one thread
    deck = Path(flow_home, "platforms", PLATFORM, "drc", f"{PLATFORM}.lydrc").read_text()
    deck, replaced = re.subn(r"^threads\(\d+\)$", f"threads({THREADS})", deck, flags=re.M)
    if replaced != 1:
        raise ReportError("the platform's DRC deck sets no thread count")
    (work / "drc.lydrc").write_text(deck)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={THREADS}",
        f"VERILOG_FILES={Path(rtl).resolve()}",
        f"KLAYOUT_DRC_FILE={work / 'drc.lydrc'}",
        "finish", "drc",
    ]
    log = work / "make.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"make exited {result.returncode}, log in {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / f"{DESIGN}.sv"))
    parser.add_argument("--work", help="default: $SIGNOFF_DIR/orfs, else build/flow")
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports")
    args = parser.parse_args()

    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        sys.exit(f"flow: {work} is in the repository outside build/")

    try:
        if not args.reports_only:
            run(work, args.rtl)
        found = figures(work)
    except ReportError as error:
        sys.exit(f"flow: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in ("route_drc", "antennas", "klayout_drc", "design_rules", "violations", "cells"):
        print(f"{name} = {found[name]}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {found[f'slack_{corner}_ns']:.3f}")
    if not args.reports_only:
        print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
