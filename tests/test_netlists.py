import importlib.util
import re
import sys
from pathlib import Path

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
