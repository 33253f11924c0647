import functools
import re
import sys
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


@functools.lru_cache(maxsize=None)
def sizes():
    return replica.cell_sizes(replica.size(replica.read_oppoint(ROOT / "sizing" / "oppoint.txt"))[0])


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

    # the base load is the switches' RBL-side junctions; a base capacitor would be named xbase_<i>
    check_bank(found, r"xbase_\d+", target["base_count"], target["base_w_um"], target["unit_l_um"],
               "base load", misses)
    check_bank(found, r"xcap0_\d+", target["unit_devices"], target["unit_w_um"], target["unit_l_um"],
               "TM[0] unit", misses)
    check_bank(found, r"xcap1_\d+", 2 * target["unit_devices"], target["unit_w_um"], target["unit_l_um"],
               "TM[1] units", misses)
    check_sum(found, r"xsn0_\d+", target["switch_w_um"], "TM[0] switch nfet", misses)
    check_sum(found, r"xsp0_\d+", target["switch_w_um"], "TM[0] switch pfet", misses)
    check_sum(found, r"xsn1_\d+", 2 * target["switch_w_um"], "TM[1] switch nfet", misses)
    check_sum(found, r"xsp1_\d+", 2 * target["switch_w_um"], "TM[1] switch pfet", misses)
    assert not misses, "\n".join(misses)


def test_se_driver_follows_sizing():
    target = sizes()
    found = devices(ROOT / "cells" / "se_driver.sp")
    nor, first, second = target["se_stages"]
    expected = {
        "xdn": target["detector_n_w_um"], "xdf": target["detector_footer_w_um"], "xdp": target["detector_p_w_um"],
        "xsn": target["latch_n_w_um"], "xsf": target["latch_n_w_um"],
        "xon": target["det_n_w_um"], "xop": target["det_p_w_um"],
        "xep0": nor["header_p_w_um"], "xep1": nor["p_w_um"], "xen0": nor["n_w_um"], "xen1": nor["n_w_um"],
        "xbn1": first["n_w_um"], "xbp1": first["p_w_um"], "xbn2": second["n_w_um"], "xbp2": second["p_w_um"],
    }
    misses = []
    for pattern, width in expected.items():
        if not matching(found, pattern):
            misses.append(f"{pattern} is missing")
        else:
            check_sum(found, pattern, width, pattern, misses)
    assert not misses, "\n".join(misses)


def test_row_lead_is_the_sizing_input():
    found = devices(ROOT / "cells" / "row_timing.sp")
    misses = []
    lead = sizes()["lead"]
    if len(matching(found, r"xlead\d+n")) != len(lead):
        misses.append(f"{len(matching(found, r'xlead[0-9]+n'))} lead inverters, sizing takes {len(lead)}")
    for number, (n_w_um, p_w_um, length_um) in enumerate(lead, 1):
        for kind, width in (("n", n_w_um), ("p", p_w_um)):
            name = f"xlead{number}{kind}"
            if name not in found:
                misses.append(f"{name} is missing")
            else:
                check_sum(found, name, width, name, misses)
                if not near(found[name][2], length_um):
                    misses.append(f"{name}: L = {found[name][2]} um, sizing gives {length_um} um")
    assert not misses, "\n".join(misses)
