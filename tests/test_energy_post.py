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


def synthetic(currents_ma, extra_ma=0.0):
    """Constant block currents in mA by (block, supply); the supplies deliver their sum plus extra_ma."""
    count = int(round(sequence.stop_ns() * 1e-9 / STEP)) + 1
    table = {"time": [index * STEP for index in range(count)], "vdd": [VDD] * count}
    delivered = {"vdd": extra_ma, "vdda": 0.0}
    for (block, supply), current in currents_ma.items():
        table[f"i_{supply}_{block}"] = [-current * 1e-3] * count
        delivered[supply] += current
    table["ivdd"] = [-delivered["vdd"] * 1e-3] * count
    table["ivdda"] = [-delivered["vdda"] * 1e-3] * count
    return table


def spread():
    """A different current on every meter, 0.1 mA apart."""
    return {meter: 0.1 * (number + 1) for number, meter in enumerate(blanktrack.energy_meters())}


def test_known_answer():
    currents = spread()
    result = energy_post.figures(synthetic(currents), VDD)
    period = sequence.PERIOD_NS * 1e-9
    for (block, supply), current in currents.items():
        if block != "replica":
            assert result[f"{block}_pj"] == pytest.approx(VDD * current * 1e-3 * period * 1e12, rel=1e-6)
    replica = currents[("replica", "vdd")] + currents[("replica", "vdda")]
    assert result["replica_pj"] == pytest.approx(VDD * replica * 1e-3 * period * 1e12, rel=1e-6)
    total = sum(currents.values())
    assert result["total_pj"] == pytest.approx(VDD * total * 1e-3 * period * 1e12, rel=1e-6)
    assert result["supply_pj"] == pytest.approx(result["total_pj"], rel=1e-9)


def test_every_block_group_is_metered():
    blocks = {block for block, _ in blanktrack.energy_meters()}
    assert blocks == set(blanktrack.ENERGY_BLOCKS.values())
    assert ("array", "vdda") in blanktrack.energy_meters()
    assert ("replica", "vdda") in blanktrack.energy_meters()


def test_unmetered_supply_current_fails():
    currents = spread()
    with pytest.raises(macro_post.BenchError):
        energy_post.figures(synthetic(currents, extra_ma=0.02 * sum(currents.values())), VDD)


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
