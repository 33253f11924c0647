import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_post  # noqa: E402
import setup_hold  # noqa: E402
import setup_hold_post  # noqa: E402

VDD = 1.8
STEP = 10e-12
STOP = 4.5e-9
OLD_ROW, NEW_ROW = 3, 12


def sample(at):
    return int(round(at / STEP))


def step(count, at, before, after):
    """before up to at (seconds), after from there on; at None keeps before."""
    cut = count if at is None else sample(at)
    return [before] * cut + [after] * (count - cut)


def bench(moves=None, latch_ns=2.3, cycle=True, glitch=None):
    """One run: each moved class changes its pins at moves[name] seconds, latches close at latch_ns."""
    moves = moves or {}
    count = sample(STOP) + 1
    table = {"time": [index * STEP for index in range(count)], "vdd": [VDD] * count}
    closed = latch_ns * 1e-9
    levels = {
        "address": [(f"a{bit}", (OLD_ROW >> bit) & 1, (NEW_ROW >> bit) & 1) for bit in range(4)],
        "data": [(f"d{bit}", 1 - bit % 2, bit % 2) for bit in range(16)],
        "wen": [("wen", 0, 1)],
        "tm": [("tm0", 1, 0), ("tm1", 0, 1)],
    }
    for name, pins in levels.items():
        at = moves.get(name)
        for pin, old, new in pins:
            table[pin] = step(count, at, old * VDD, new * VDD if at is not None else old * VDD)
            taken = at is not None and at < closed
            table[f"{pin}_store"] = step(count, at if taken else None, old * VDD, new * VDD)
    at = moves.get("cen")
    table["cen"] = step(count, at, 0.0, VDD if at is not None else 0.0)
    running = cycle and not (at is not None and at < closed)
    table["cyc"] = step(count, closed if running else None, 0.0, VDD)

    latched_new = "address" in moves and moves["address"] < closed
    row = NEW_ROW if latched_new else OLD_ROW
    for line in range(16):
        table[f"wl{line}"] = step(count, closed + 1e-9 if running and line == row else None, 0.0, VDD)
    if glitch is not None:
        values = table[f"wl{glitch}"]
        for index in range(sample(closed + 0.5e-9), sample(closed + 0.7e-9)):
            values[index] = VDD
    return table


def test_nothing_moves():
    result = setup_hold_post.figures(bench(), VDD)
    assert result == {"address": 0, "data": 0, "wen": 0, "tm": 0, "cen": 0, "wordline": 1}


@pytest.mark.parametrize("name", ["address", "data", "wen", "tm", "cen"])
def test_a_change_before_the_latch_closes_is_new(name):
    early = setup_hold_post.figures(bench({name: 2.1e-9}), VDD)
    late = setup_hold_post.figures(bench({name: 2.5e-9}), VDD)
    assert early[name] == 1 and late[name] == 0
    assert early["wordline"] == 1 and late["wordline"] == 1
    for other in setup_hold_post.LATCHES:
        if other != name:
            assert early[other] == 0 and late[other] == 0


def test_a_disabled_cycle_raises_no_word_line():
    result = setup_hold_post.figures(bench({"cen": 2.1e-9}), VDD)
    assert result["cen"] == 1
    assert result["wordline"] == 1
    assert all(max(values) == 0 for name, values in bench({"cen": 2.1e-9}).items() if name.startswith("wl"))


def test_wrong_word_line_counts():
    assert setup_hold_post.figures(bench(glitch=7), VDD)["wordline"] == 0
    # the latched row pulsing before it rises, and dropping once it is up
    assert setup_hold_post.figures(bench(glitch=OLD_ROW), VDD)["wordline"] == 0
    table = bench()
    values = table[f"wl{OLD_ROW}"]
    for index in range(sample(3.5e-9), sample(3.6e-9)):
        values[index] = 0.0
    assert setup_hold_post.figures(table, VDD)["wordline"] == 0


def test_half_latched_store_is_neither():
    table = bench({"data": 2.1e-9})
    table["d5_store"][-1] = 0.5 * VDD
    assert setup_hold_post.figures(table, VDD)["data"] == -1


def test_store_that_flips_back_is_neither():
    table = bench({"tm": 2.5e-9})
    values = table["tm1_store"]
    for index in range(sample(2.6e-9), sample(2.8e-9)):
        values[index] = VDD
    assert setup_hold_post.figures(table, VDD)["tm"] == -1


def test_pin_between_rails_fails():
    table = bench()
    table["a2"][-1] = 0.5 * VDD
    with pytest.raises(macro_post.BenchError):
        setup_hold_post.figures(table, VDD)


def test_missing_store_fails():
    table = bench()
    del table["wen_store"]
    with pytest.raises(macro_post.BenchError):
        setup_hold_post.figures(table, VDD)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert setup_hold_post.main() == 1


def window(setup_edge, hold_edge, record=None):
    """A latch that takes a change before setup_edge, keeps the old level after hold_edge, garbles between."""
    def probe(change):
        if record is not None:
            record.append(change)
        if change < setup_edge:
            return setup_hold.NEW
        if change > hold_edge:
            return setup_hold.OLD
        return setup_hold.NEITHER
    return probe


def test_search_known_answer():
    calls = []
    setup, hold = setup_hold.search(window(0.123, 0.31, calls), -1.0, 1.0, 7)
    resolution = 2.0 / 2 ** 7
    assert -0.123 < setup <= -0.123 + resolution
    assert 0.31 <= hold <= 0.31 + resolution
    # the two ends and the shared first midpoint, then at most six more steps for each search
    assert len(calls) <= 3 + 2 * 6
    assert len(set(calls)) == len(calls)


def test_search_before_the_edge():
    setup, hold = setup_hold.search(window(-0.4, -0.2), -1.0, 1.0, 8)
    assert 0.4 < setup <= 0.4 + 2.0 / 2 ** 8
    assert -0.2 <= hold <= -0.2 + 2.0 / 2 ** 8


def test_search_needs_a_bracket():
    with pytest.raises(setup_hold.SearchError):
        setup_hold.search(window(-1.5, -1.2), -1.0, 1.0, 7)
    with pytest.raises(setup_hold.SearchError):
        setup_hold.search(window(1.2, 1.5), -1.0, 1.0, 7)


@pytest.mark.parametrize("pairs", [[(0.1, 0.25), (-0.05, 0.4)], [(-0.05, 0.4), (0.1, 0.25)]])
def test_worst_direction_in_both_orders(pairs):
    assert setup_hold.worst(pairs) == (0.1, 0.4)


OUTPUT = """setup_hold tt address_ns=0.3: address=-1, data=0, wen=0, tm=0, cen=0, wordline=0
Not a sign-off. Schematic of control, io, decoder; runs in build/x/spec
"""


def test_parse_and_outcome():
    figures = setup_hold.parse(OUTPUT, "tt")
    assert figures == {"address": -1, "data": 0, "wen": 0, "tm": 0, "cen": 0, "wordline": 0}
    assert setup_hold.outcome(figures, "address") == setup_hold.NEITHER
    good = dict(figures, address=1, wordline=1)
    assert setup_hold.outcome(good, "address") == setup_hold.NEW
    # the word line overrules a clean latch
    assert setup_hold.outcome(dict(good, wordline=0), "address") == setup_hold.NEITHER


@pytest.mark.parametrize("output", [
    "",
    OUTPUT.replace("wordline=0", ""),
    OUTPUT.replace("data=0", "data=zero"),
    OUTPUT.replace("tt", "ss", 1),
    OUTPUT.replace("tm=0", "tm=3"),
])
def test_garbled_output_fails(output):
    with pytest.raises(setup_hold.SearchError):
        setup_hold.parse(output, "tt")


def test_a_class_that_moved_alone_fails():
    figures = {"address": 1, "data": 1, "wen": 0, "tm": 0, "cen": 0, "wordline": 1}
    with pytest.raises(setup_hold.SearchError):
        setup_hold.outcome(figures, "address")
