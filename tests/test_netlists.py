import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "benches"))
import blanktrack  # noqa: E402
import sequence  # noqa: E402

# cells/array.py by path, since the standard library owns the name array
_spec = importlib.util.spec_from_file_location("array_netlist", ROOT / "cells" / "array.py")
array_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_netlist)


def instances(text, cell):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] == cell:
            found[fields[0]] = fields[1:-1]
    return found


def test_array_cells_sit_on_their_row_and_column():
    cells = instances(array_netlist.netlist(), "bitcell")
    assert len(cells) == 256
    for name, nodes in cells.items():
        row, column = map(int, re.fullmatch(r"xr(\d+)c(\d+)", name).groups())
        assert nodes == [f"BL{column}", f"BLB{column}", f"WL{row}", "VDDA", "VSS"]


def test_array_wire_per_cell():
    text = array_netlist.netlist()
    assert len(re.findall(r"^cwr\d+c\d+ WL\d+ VSS 0.45f$", text, re.M)) == 256
    assert len(re.findall(r"^cb{1,2}r\d+c\d+ BLB?\d+ VSS 0.6f$", text, re.M)) == 512


def test_every_bit_slice_is_wired_to_its_own_bitlines():
    text = blanktrack.netlist()
    columns = instances(text, "column")
    senses = instances(text, "sense_amp")
    outputs = instances(text, "out_latch")
    assert len(columns) == len(senses) == len(outputs) == 16
    for bit in range(16):
        assert columns[f"xcolumn{bit}"][:2] == [f"bl{bit}", f"blb{bit}"]
        assert columns[f"xcolumn{bit}"][4] == f"dl{bit}"
        assert senses[f"xsense{bit}"][:2] == [f"bl{bit}", f"blb{bit}"]
        assert senses[f"xsense{bit}"][3:5] == [f"sao{bit}", f"saob{bit}"]
        assert outputs[f"xout{bit}"][:3] == [f"sao{bit}", f"saob{bit}", f"Q{bit}"]


def test_no_subcircuit_call_exceeds_ngspice_port_limit():
    # ngspice 45 miswires calls of more than 100 nodes once a .param is present
    for line in blanktrack.netlist().splitlines():
        if line.startswith("x"):
            assert len(line.split()) - 2 <= 100, line.split()[0]


def test_sequence_writes_and_reads_each_row_both_ways():
    seen = {}
    for operation, row, word in sequence.CYCLES:
        seen.setdefault(row, set()).add((operation, word))
    assert sorted(seen) == [0, 5, 10, 15]
    for row, pairs in seen.items():
        for operation in ("write", "read"):
            words = {word for kind, word in pairs if kind == operation}
            assert words == {sequence.EVEN, sequence.ODD}, (row, operation)


def test_toggling_reads_flip_every_bit():
    reads = sequence.toggling_reads()
    assert len(reads) >= 6
    previous = {index: word for index, (operation, _, word) in enumerate(sequence.CYCLES) if operation == "read"}
    order = sorted(previous)
    for index in reads:
        before = order[order.index(index) - 1]
        assert previous[index] ^ previous[before] == 0xFFFF


def test_energy_top_level_differs_only_in_its_supplies():
    plain = blanktrack.netlist().splitlines()
    metered = blanktrack.energy_netlist().splitlines()
    marker = metered.index("* supply ammeters")
    meters = metered[marker + 1:-1]
    assert len(meters) == len(blanktrack.energy_meters())
    assert all(line.startswith("vi_") for line in meters)
    assert metered[marker - 1] == ""
    body = metered[:marker - 1] + metered[-1:]
    assert len(body) == len(plain)
    for before, after in zip(plain, body):
        old, new = before.split(), after.split()
        assert len(old) == len(new)
        for a, b in zip(old, new):
            if a in ("VDD", "VDDA") and old[0].startswith("x"):
                block = blanktrack.ENERGY_BLOCKS[re.sub(r"\d+$", "", old[0])]
                assert b == f"{a.lower()}_{block}"
            elif a in ("blanktrack", "blanktrack_energy") or old[0] == ".ends":
                continue
            else:
                assert a == b


def test_energy_meters_feed_their_own_nets():
    text = blanktrack.energy_netlist()
    for block, supply in blanktrack.energy_meters():
        assert f"\nvi_{supply}_{block} {supply}_{block} {supply.upper()} 0\n" in text
    columns = instances(text, "column")
    assert {nodes[5] for nodes in columns.values()} == {"vdd_columns"}
    assert instances(text, "array")["xarray"][-2] == "vdda_array"
    assert instances(text, "replica")["xreplica"][-3:-1] == ["vdda_replica", "vdd_replica"]


def test_energy_netlist_refuses_unknown_supply_loads(monkeypatch):
    plain = blanktrack.netlist()
    monkeypatch.setattr(blanktrack, "netlist", lambda: plain.replace(".ends", "xspare a b VDD VSS spare\n.ends"))
    with pytest.raises(ValueError):
        blanktrack.energy_netlist()
    monkeypatch.setattr(blanktrack, "netlist", lambda: plain.replace(".ends", "cdecap VDD VSS 1p\n.ends"))
    with pytest.raises(ValueError):
        blanktrack.energy_netlist()


def test_macro_stimulus_holds_tm_at_the_default_unless_set():
    lines = sequence.stimulus().splitlines()
    assert ".param tm0_level=1 tm1_level=0" in lines
    assert "vtm0 tm0_src 0 pwl(0n {tm0_level*vdd})" in lines
    assert "vtm1 tm1_src 0 pwl(0n {tm1_level*vdd})" in lines
    assert ".ic v(xbt.xio.xtm.tm0_store)={tm0_level*vdd}" in lines
    assert ".ic v(xbt.xio.xtm.tm1_store)={tm1_level*vdd}" in lines
