import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))
import blanktrack  # noqa: E402
import energy_post  # noqa: E402
import macro_post  # noqa: E402
import sequence  # noqa: E402

VDD = 1.8
STEP = 50e-12
PULSE_NS = (1.0, 2.0)

# the k-th toggling read draws WEIGHTS[k] times a column's charge, so their mean is the charge itself, and
# every other cycle draws DECOY times it, so that a window a cycle early or late, or a read too many or too
# few, reads another figure
WEIGHTS = [(number + 1) / 4 for number in range(len(sequence.toggling_reads()))]
DECOY = 3.0


def sample_count():
    return int(round(sequence.stop_ns() * 1e-9 / STEP)) + 1


def pulses(charge):
    """Current samples in A that draw charge (C) on the mean over the toggling reads, and decoys elsewhere."""
    values = [0.0] * sample_count()
    weight = dict(zip(sequence.toggling_reads(), WEIGHTS))
    for index in range(len(sequence.CYCLES)):
        first = int(round((sequence.edge(index) + PULSE_NS[0]) * 1e-9 / STEP))
        last = int(round((sequence.edge(index) + PULSE_NS[1]) * 1e-9 / STEP))
        # linear between samples, so the pulse holds its level for one step more than its span
        level = weight.get(index, DECOY) * charge / ((last - first + 1) * STEP)
        for sample in range(first, last + 1):
            values[sample] = level
    return values


def add(first, second, scale=1.0):
    return [a + scale * b for a, b in zip(first, second)]


def synthetic(charges_pc, extra_pc=0.0):
    """Block currents drawing charges_pc (pC a read) by (block, supply); the supplies deliver their sum plus extra_pc."""
    count = sample_count()
    table = {"time": [index * STEP for index in range(count)], "vdd": [VDD] * count}
    delivered = {"vdd": pulses(extra_pc * 1e-12), "vdda": [0.0] * count}
    for (block, supply), charge in charges_pc.items():
        drawn = pulses(charge * 1e-12)
        table[f"i_{supply}_{block}"] = [-value for value in drawn]
        delivered[supply] = add(delivered[supply], drawn)
    table["ivdd"] = [-value for value in delivered["vdd"]]
    table["ivdda"] = [-value for value in delivered["vdda"]]
    return table


def spread():
    """A different charge on every meter, 0.1 pC apart."""
    return {meter: 0.1 * (number + 1) for number, meter in enumerate(blanktrack.energy_meters())}


def test_known_answer():
    charges = spread()
    result = energy_post.figures(synthetic(charges), VDD)
    for (block, supply), charge in charges.items():
        if block != "replica":
            assert result[f"{block}_pj"] == pytest.approx(VDD * charge, rel=1e-6)
    replica = charges[("replica", "vdd")] + charges[("replica", "vdda")]
    assert result["replica_pj"] == pytest.approx(VDD * replica, rel=1e-6)
    total = sum(charges.values())
    assert result["total_pj"] == pytest.approx(VDD * total, rel=1e-6)
    assert result["supply_pj"] == pytest.approx(result["total_pj"], rel=1e-9)


@pytest.mark.parametrize("window_reads", [
    lambda: [index - 1 for index in sequence.toggling_reads()],
    lambda: [index + 1 for index in sequence.toggling_reads()],
    lambda: [index for index, (operation, _, _) in enumerate(sequence.CYCLES) if operation == "read"],
    lambda: sequence.toggling_reads()[1:],
])
def test_other_windows_miss_the_answer(monkeypatch, window_reads):
    # the known answer holds only for the toggling reads' own cycles
    table = synthetic({("control", "vdd"): 1.0})
    chosen = window_reads()
    monkeypatch.setattr(sequence, "toggling_reads", lambda: chosen)
    assert abs(macro_post.read_energy_pj(table, VDD, "i_vdd_control") - VDD) > 0.1 * VDD


def test_every_block_group_is_metered():
    blocks = {block for block, _ in blanktrack.energy_meters()}
    assert blocks == set(blanktrack.ENERGY_BLOCKS.values())
    assert ("array", "vdda") in blanktrack.energy_meters()
    assert ("replica", "vdda") in blanktrack.energy_meters()


def test_unmetered_supply_current_fails():
    charges = spread()
    with pytest.raises(macro_post.BenchError):
        energy_post.figures(synthetic(charges, extra_pc=0.02 * sum(charges.values())), VDD)


def test_missing_meter_fails():
    table = synthetic(spread())
    del table["i_vdd_sense_amps"]
    with pytest.raises(macro_post.BenchError):
        energy_post.figures(table, VDD)


def test_short_run_fails():
    table = synthetic(spread())
    keep = len(table["time"]) // 2
    with pytest.raises(macro_post.BenchError):
        energy_post.figures({name: values[:keep] for name, values in table.items()}, VDD)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energy_post.main() == 1


# the net table, on a small macro written as signoff writes a run's deck and cells

CELLS = """\
* inverter
.subckt inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
* nor2, whose pull-up is a stack
.subckt nor2 A B Y VDD VSS
xpa stack A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpb Y B stack VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
* as Magic extracts: two fingers to the stack node, one listed with its drain on the supply
.subckt driver A Y VDD VSS
X0 VDD A n_1 VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 n_1 A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 Y A n_1 VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X3 n_1 A Y VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 Y VSS 1.5e-15
.ends
"""

# a header shared by two rows, an nfet from the supply, and a cell that the budget has no line for
DECK = """\
* test deck
.include /kit/models.spice
.include cells.spice
.subckt rows OFF A B WL0 WL1 VDD VSS
xhead wlvdd0 OFF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15
xr0 WL0 A wlvdd0 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
xr1 WL1 B wlvdd0 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
xd0 WL0 A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xd1 WL1 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
.subckt cell A Y VDDA VSS
xpu Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xpd Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt blanktrack_energy CLK A B OFF WL0 VDD VDDA VSS
xcontrol CLK ckb vdd_control VSS inv
xio A B a0l vdd_io VSS nor2
xse ckb se vdd_se_driver VSS driver
xdecoder OFF A B WL0 wl1 vdd_decoder VSS rows
xcolumn0 vdd_columns se bl0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xarray ckb q vdda_array VSS cell
cw_se se VSS 10f
{meters}
.ends blanktrack_energy
vvdd vdd 0 1.8
xbt clk a b off wl0 vdd vdda 0 blanktrack_energy
.control
shell python3 energy_post.py --scripts
.endc
.end
"""

# device, start, net as the macro names them, and the orientation of id x sign(vds)
EXPECTED = {
    "xbt.xcontrol.xp": ("vdd_control", "ckb", 1),
    "xbt.xio.xpa": ("vdd_io", "a0l", 1),
    "xbt.xse.x0": ("vdd_se_driver", "se", -1),
    "xbt.xse.x1": ("vdd_se_driver", "se", 1),
    "xbt.xdecoder.xhead": ("vdd_decoder", "xdecoder.wlvdd0", 1),
    "xbt.xdecoder.xr0": ("xdecoder.wlvdd0", "wl0", 1),
    "xbt.xdecoder.xr1": ("xdecoder.wlvdd0", "wl1", 1),
    "xbt.xcolumn0": ("vdd_columns", "bl0", 1),
    "xbt.xarray.xpu": ("vdda_array", "q", 1),
}


def meters():
    return "\n".join(f"vi_{supply}_{block} {supply}_{block} {supply.upper()} 0"
                     for block, supply in blanktrack.energy_meters())


def write_run(folder, deck=DECK, cells=CELLS):
    (folder / "run.sp").write_text(deck.replace("{meters}", meters()))
    (folder / "cells.spice").write_text(cells)
    return folder


@pytest.fixture
def plan(tmp_path):
    return energy_post.plan_of(write_run(tmp_path))


def test_devices_are_followed_to_their_nets(plan):
    found = {entry.device.path: (plan.name(entry.start), plan.name(entry.net), entry.orientation)
             for entry in plan.entries}
    assert found == EXPECTED
    assert {entry.block for entry in plan.entries} == {"control", "io", "se_driver", "decoder", "columns", "array"}


def test_script_saves_the_devices_and_signs_their_currents(plan):
    script = energy_post.run_script(plan).splitlines()
    assert script[0] == "*ng_script"
    saved = " ".join(line for line in script if line.startswith("save ")).split()
    assert "@m.xbt.xse.x0.msky130_fd_pr__pfet_01v8[id]" in saved
    assert "@m.xbt.xse.x0.msky130_fd_pr__pfet_01v8[vds]" in saved
    assert "@m.xbt.xio.xpb.msky130_fd_pr__pfet_01v8[id]" not in saved
    assert len([word for word in saved if word != "save"]) == 2 * len(EXPECTED)
    assert script.index("run") > max(index for index, line in enumerate(script) if line.startswith("save "))
    lets = {line.split()[1]: line for line in script if line.startswith("let ")}
    # a pfet listed with its drain on the supply carries current out of the supply when vds is negative
    assert lets["d_xbt_xse_x0"] == ("let d_xbt_xse_x0 = -1 * @m.xbt.xse.x0.msky130_fd_pr__pfet_01v8[id] * "
                                    "(2 * pos(@m.xbt.xse.x0.msky130_fd_pr__pfet_01v8[vds]) - 1)")
    assert lets["d_xbt_xse_x1"].startswith("let d_xbt_xse_x1 = 1 * ")
    assert lets["d_xbt_xcolumn0"].startswith("let d_xbt_xcolumn0 = 1 * ")
    assert script[-1] == "wrdata energy_devices.dat " + " ".join(plan.columns())


def test_scripts_are_written_in_the_run_folder(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sys, "argv", ["energy_post.py", "--scripts"])
    assert energy_post.main() == 0
    assert (tmp_path / "energy_run.ngs").read_text().startswith("*ng_script\nsave ")


@pytest.mark.parametrize("change", [
    lambda deck, cells: (deck.replace("xbt clk", "xbt2 clk a b off wl0 vdd vdda 0 blanktrack_energy\nxbt clk"), cells),
    lambda deck, cells: (deck.replace("xbt clk", "* xbt clk"), cells),
    lambda deck, cells: (deck, cells.replace(".subckt driver", ".subckt drive")),
    lambda deck, cells: (deck.replace(".include cells.spice", ".include missing.spice"), cells),
    lambda deck, cells: (deck, cells.replace("C0 Y VSS", "R0 Y VSS")),
    lambda deck, cells: (deck.replace("cw_se se", "xbad vdd_io A vdd_control vdd_io sky130_fd_pr__pfet_01v8\ncw_se se"), cells),
    lambda deck, cells: (deck.replace("{meters}", "{meters}\nvi_vdd_spare vdd_spare VDD 0"), cells),
    lambda deck, cells: (deck.replace("xio A B a0l vdd_io VSS nor2", "xio A B vdd_io VSS nor2"), cells),
])
def test_unreadable_netlist_fails_and_leaves_no_script(tmp_path, monkeypatch, capsys, change):
    write_run(tmp_path, *change(DECK, CELLS))
    (tmp_path / "energy_run.ngs").write_text("*ng_script\nrun\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sys, "argv", ["energy_post.py", "--scripts"])
    assert energy_post.main() == 1
    # ngspice's log must show the failure as an error, and the deck must find no script to run
    assert capsys.readouterr().out.startswith("Error: energy_post: ")
    assert not (tmp_path / "energy_run.ngs").exists()


# charge a toggling read, in fC, of each saved device
CHARGES_FC = {
    "xbt.xcontrol.xp": 40.0,
    "xbt.xio.xpa": 12.0,
    "xbt.xse.x0": 100.0,
    "xbt.xse.x1": 60.0,
    "xbt.xdecoder.xhead": 90.0,
    "xbt.xdecoder.xr0": 50.0,
    "xbt.xdecoder.xr1": 30.0,
    "xbt.xcolumn0": 20.0,
    "xbt.xarray.xpu": 0.4,
}


def tables(plan, charges_fc=CHARGES_FC, metered_fc=None):
    """Device and ammeter tables; each ammeter reads its devices' charge, or metered_fc[block] in its first supply."""
    count = sample_count()
    time = [index * STEP for index in range(count)]
    devices = {"time": time}
    drawn = {supply: [0.0] * count for supply in plan.meters}
    for entry, column in zip(plan.entries, plan.columns()):
        devices[column] = pulses(charges_fc[entry.device.path] * 1e-15)
        if entry.start in plan.meters:
            drawn[entry.start] = add(drawn[entry.start], devices[column])
    for block, charge in (metered_fc or {}).items():
        supplies = [supply for supply in plan.meters if plan.blocks[supply] == block]
        drawn[supplies[0]] = pulses(charge * 1e-15)
        for supply in supplies[1:]:
            drawn[supply] = [0.0] * count
    table = {"time": time, "vdd": [VDD] * count, "ivdd": [0.0] * count, "ivdda": [0.0] * count}
    for supply, column in plan.meters.items():
        table[column] = [-value for value in drawn[supply]]
        total = "ivdda" if column.startswith("i_vdda_") else "ivdd"
        table[total] = add(table[total], table[column])
    return table, devices


def test_net_known_answer(plan):
    table, devices = tables(plan)
    result, nets = energy_post.net_figures(plan, table, devices, VDD)
    pj = VDD * 1e-3
    assert result["net_control_pj"] == pytest.approx(40 * pj, rel=1e-6)
    assert result["net_input_latches_pj"] == pytest.approx(12 * pj, rel=1e-6)
    assert result["net_se_pj"] == pytest.approx(160 * pj, rel=1e-6)
    # the header keeps what it draws less what its rows carry on
    assert result["net_word_line_off_pj"] == pytest.approx(10 * pj, rel=1e-6)
    assert result["net_word_lines_pj"] == pytest.approx(80 * pj, rel=1e-6)
    assert result["net_bitlines_pj"] == pytest.approx(20 * pj, rel=1e-6)
    assert result["net_other_pj"] == pytest.approx(0.4 * pj, rel=1e-6)
    assert result["net_total_pj"] == pytest.approx(322.4 * pj, rel=1e-6)
    assert result["net_meters_pj"] == pytest.approx(322.4 * pj, rel=1e-6)
    assert result["net_error_pct"] == pytest.approx(0.0, abs=1e-6)
    for key in ("sense_amplifiers", "output_latches", "decoder", "replica", "detector"):
        assert result[f"net_{key}_pj"] == 0.0
    assert [(key, block, net) for key, block, net, _ in nets] == [
        ("bitlines", "columns", "bl0"), ("se", "se_driver", "se"), ("word_line_off", "decoder", "xdecoder.wlvdd0"),
        ("word_lines", "decoder", "wl0"), ("word_lines", "decoder", "wl1"), ("control", "control", "ckb"),
        ("input_latches", "io", "a0l")]
    assert nets[1][3] == pytest.approx(160e-15, rel=1e-6)

    text = energy_post.net_table(result, nets, VDD)
    assert "=" not in text
    assert "se_driver | se | 160.0 | 0.2880" in text
    assert "16 bitlines | 0.036 | 0.35" in text


@pytest.mark.parametrize("block, metered_fc, fails", [
    ("se_driver", 160 * 1.01, False),
    ("se_driver", 160 * 1.05, True),
    ("se_driver", 160 * 0.95, True),
    ("control", 40 - 5.0, False),
    ("control", 40 - 7.0, True),
    ("replica", 8.0, True),
])
def test_nets_must_agree_with_the_ammeters(plan, block, metered_fc, fails):
    # 2% of the block's draw, or 0.01 pJ (5.6 fC) where that is more
    table, devices = tables(plan, metered_fc={block: metered_fc})
    if fails:
        with pytest.raises(macro_post.BenchError):
            energy_post.net_figures(plan, table, devices, VDD)
    else:
        energy_post.net_figures(plan, table, devices, VDD)


def test_reversed_device_current_fails(plan):
    table, devices = tables(plan)
    devices["d_xbt_xse_x0"] = [-value for value in devices["d_xbt_xse_x0"]]
    with pytest.raises(macro_post.BenchError):
        energy_post.net_figures(plan, table, devices, VDD)


def test_switching_net_without_a_line_fails(plan):
    charges = dict(CHARGES_FC, **{"xbt.xarray.xpu": 2.0})
    table, devices = tables(plan, charges)
    with pytest.raises(macro_post.BenchError, match="of array"):
        energy_post.net_figures(plan, table, devices, VDD)


@pytest.mark.parametrize("mangle", [
    lambda table, devices: devices.pop("d_xbt_xdecoder_xr1"),
    lambda table, devices: devices.update(time=[at * 1.001 for at in devices["time"]]),
    lambda table, devices: devices.update(d_xbt_xio_xpa=devices["d_xbt_xio_xpa"][:100]),
    lambda table, devices: table.pop("i_vdd_io"),
])
def test_missing_or_mismatched_column_fails(plan, mangle):
    table, devices = tables(plan)
    mangle(table, devices)
    with pytest.raises(macro_post.BenchError):
        energy_post.net_figures(plan, table, devices, VDD)


def write_table(table, path):
    names = list(table)
    rows = [" ".join(names)]
    rows += [" ".join(f"{table[name][index]:.9e}" for name in names) for index in range(len(table["time"]))]
    path.write_text("\n".join(rows) + "\n")


def test_post_reads_its_run_folder(tmp_path, monkeypatch, capsys):
    plan = energy_post.plan_of(write_run(tmp_path))
    table, devices = tables(plan)
    write_table(table, tmp_path / "energy.dat")
    write_table(devices, tmp_path / "energy_devices.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energy_post.main() == 0
    printed = capsys.readouterr().out
    assert "se_driver_pj = 0.288" in printed
    assert "net_se_pj = 0.288" in printed
    assert "total of the nets | 0.580 | 3.30" in printed


@pytest.mark.parametrize("mangle", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text().replace("e-", "x-", 1)),
    lambda path: path.write_text("\n".join(path.read_text().split("\n")[:40]) + "\n"),
])
def test_missing_or_garbled_device_table_fails(tmp_path, monkeypatch, mangle):
    plan = energy_post.plan_of(write_run(tmp_path))
    table, devices = tables(plan)
    write_table(table, tmp_path / "energy.dat")
    write_table(devices, tmp_path / "energy_devices.dat")
    mangle(tmp_path / "energy_devices.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energy_post.main() == 1


def test_budget_lines_hold_known_blocks_and_add_up():
    blocks = set(blanktrack.ENERGY_BLOCKS.values())
    for _, _, _, patterns in energy_post.BUDGET:
        assert {block for block, _ in patterns} <= blocks
    total = sum(budget for _, _, budget, _ in energy_post.BUDGET) + energy_post.CROWBAR_BUDGET_PJ
    assert total == pytest.approx(energy_post.BUDGET_TOTAL_PJ, abs=1e-9)
