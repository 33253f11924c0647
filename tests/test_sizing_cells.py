import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import replica  # noqa: E402

# netgen holds layout sizes to the schematic within 1 %, and so is this
TOLERANCE = 0.01


def devices(path):
    """MOS instances of a cell: name -> (nodes, W, L), names and nodes in lower case."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        fields = line.lower().split()
        if not fields[0].startswith("x"):
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        words = [field for field in fields[1:] if "=" not in field]
        if not words or not words[-1].startswith("sky130_fd_pr__") or "w" not in parameters:
            continue
        found[fields[0]] = (words[:-1], float(parameters["w"]), float(parameters["l"]))
    return found


def near(value, expected):
    return abs(value - expected) <= TOLERANCE * abs(expected) + 1e-9


def sizes():
    return replica.size(replica.read_oppoint(ROOT / "sizing" / "oppoint.txt"))


def matching(found, pattern):
    return {name: device for name, device in found.items() if re.fullmatch(pattern, name)}


def check_bank(found, pattern, count, width, length, label, misses):
    bank = matching(found, pattern)
    if len(bank) != count:
        misses.append(f"{label}: {len(bank)} devices, sizing gives {count}")
    for name, (_, w, l) in sorted(bank.items()):
        if not (near(w, width) and near(l, length)):
            misses.append(f"{label}: {name} is {w}/{l}, sizing gives {width}/{length}")


def check_sum(found, pattern, width, label, misses):
    total = sum(w for _, w, _ in matching(found, pattern).values())
    if not near(total, width):
        misses.append(f"{label}: {total:g} um in all, sizing gives {width:g} um")


def test_replica_column_follows_sizing():
    target = sizes()
    found = devices(ROOT / "cells" / "replica.sp")
    misses = []

    access = matching(found, r"xpgl\d+")
    replicas = [name for name, (nodes, _, _) in access.items() if nodes[1] == "rwl"]
    dummies = [name for name, (nodes, _, _) in access.items() if nodes[1] == "vss"]
    if len(replicas) != target["k"]:
        misses.append(f"replica cells: {len(replicas)}, sizing gives k = {target['k']}")
    if len(dummies) != target["dummy_cells"]:
        misses.append(f"dummy cells: {len(dummies)}, sizing gives {target['dummy_cells']}")

    check_bank(found, r"xbase_\d+", target["base_count"], target["base_w_um"], target["base_l_um"],
               "base load", misses)
    check_bank(found, r"xunit0_\d+", target["unit_devices"], target["unit_w_um"], target["unit_l_um"],
               "TM[0] unit", misses)
    check_bank(found, r"xunit1_\d+", 2 * target["unit_devices"], target["unit_w_um"], target["unit_l_um"],
               "TM[1] units", misses)
    check_sum(found, r"xsn0_\d+", target["switch0_n_w_um"], "TM[0] switch nfet", misses)
    check_sum(found, r"xsp0_\d+", target["switch0_p_w_um"], "TM[0] switch pfet", misses)
    check_sum(found, r"xsn1_\d+", target["switch1_n_w_um"], "TM[1] switch nfet", misses)
    check_sum(found, r"xsp1_\d+", target["switch1_p_w_um"], "TM[1] switch pfet", misses)
    assert not misses, "\n".join(misses)


def test_se_driver_follows_sizing():
    target = sizes()
    found = devices(ROOT / "cells" / "se_driver.sp")
    misses = []

    for name, key in (("xdn", "detector_n_w_um"), ("xdp", "detector_p_w_um")):
        if name not in found:
            misses.append(f"detector: {name} is missing")
        elif not near(found[name][1], target[key]):
            misses.append(f"detector: {name} is {found[name][1]:g} um wide, sizing gives {target[key]:g} um")

    stages = defaultdict(lambda: [0.0, 0.0])
    for name, (_, w, _) in found.items():
        match = re.fullmatch(r"xb([np])(\d+)_\d+", name)
        if match:
            stages[int(match.group(2))][0 if match.group(1) == "n" else 1] += w
    if sorted(stages) != list(range(len(target["se_stages"]))):
        misses.append(f"SE buffer stages {sorted(stages)}, sizing gives {len(target['se_stages'])} stages")
    for stage, widths in enumerate(target["se_stages"]):
        n_w, p_w = stages.get(stage, (0.0, 0.0))
        if not (near(n_w, widths["n_w_um"]) and near(p_w, widths["p_w_um"])):
            misses.append(f"SE stage {stage}: {n_w:g}/{p_w:g} um (n/p), sizing gives "
                          f"{widths['n_w_um']:g}/{widths['p_w_um']:g} um")
    assert not misses, "\n".join(misses)
