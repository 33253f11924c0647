import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_post  # noqa: E402
import sequence  # noqa: E402

VDD = 1.8
STEP = 10e-12


def ramp(time, at, before, after, width=50e-12):
    if time <= at:
        return before
    if time >= at + width:
        return after
    return before + (after - before) * (time - at) / width


def synthetic(access_ns=1.0, slow_bits=None, vdd_ma=1.0, vdda_ma=0.25, stuck=None, extra_row=None):
    """A macro run with ideal edges: Q bit b settles access_ns (+ slow_bits[(cycle, b)]) after the clock."""
    slow_bits = slow_bits or {}
    stop = sequence.stop_ns() * 1e-9
    count = int(stop / STEP) + 1
    time = [index * STEP for index in range(count)]
    table = {"time": time, "vdd": [VDD] * count}

    clock = []
    for at in time:
        level = 0.0
        for index in range(len(sequence.CYCLES)):
            rise = sequence.edge(index) * 1e-9
            if rise <= at < rise + sequence.PERIOD_NS / 2 * 1e-9:
                level = VDD
        clock.append(level)
    table["clk"] = clock

    for bit in range(16):
        events = []
        for index, (operation, _, word) in enumerate(sequence.CYCLES):
            if operation == "read":
                delay = access_ns + slow_bits.get((index, bit), 0.0)
                level = VDD * ((word >> bit) & 1)
                if stuck == bit:
                    level = 0.0
                events.append(((sequence.edge(index) + 0.05 + delay) * 1e-9, level))
        values, level = [], 0.0
        for at in time:
            for when, new in events:
                if abs(at - when) < STEP / 2:
                    level = new
            values.append(level)
        table[f"q{bit}"] = values

    def lines(prefix, rows, start_ns, width_ns):
        for line in range(16):
            values = []
            for at in time:
                level = 0.0
                for index, row in enumerate(rows):
                    rise = (sequence.edge(index) + start_ns) * 1e-9
                    if rise <= at < rise + width_ns * 1e-9 and (line == row or line == extra_row):
                        level = VDD
                values.append(level)
            table[f"{prefix}{line}"] = values

    lines("wl", [row for _, row, _ in sequence.CYCLES], 0.5, 1.0)
    lines("sw", sequence.SWEEP, sequence.STEP_NS + 0.1, sequence.SWEEP_PULSE_NS)
    table["ivdd"] = [-vdd_ma * 1e-3] * count
    table["ivdda"] = [-vdda_ma * 1e-3] * count
    return table


@pytest.fixture(scope="module")
def clean():
    return synthetic()


def test_known_answer(clean):
    result = macro_post.figures(clean, VDD)
    assert result["errors"] == 0
    # q settles 0.05 ns after the clock's start plus 1.0 ns, the clock crosses half swing at 0
    assert result["access_ns"] == pytest.approx(1.05, abs=0.02)
    period = sequence.PERIOD_NS * 1e-9
    assert result["read_energy_vdd_pj"] == pytest.approx(VDD * 1e-3 * period * 1e12, rel=1e-3)
    assert result["read_energy_vdda_pj"] == pytest.approx(VDD * 0.25e-3 * period * 1e12, rel=1e-3)
    assert result["read_energy_pj"] == pytest.approx(VDD * 1.25e-3 * period * 1e12, rel=1e-3)


def test_worst_bit_in_both_orders():
    reads = sequence.toggling_reads()
    one = macro_post.figures(synthetic(slow_bits={(reads[0], 3): 0.7, (reads[-1], 9): 0.3}), VDD)
    other = macro_post.figures(synthetic(slow_bits={(reads[0], 3): 0.3, (reads[-1], 9): 0.7}), VDD)
    assert one["access_ns"] == pytest.approx(1.75, abs=0.02)
    assert other["access_ns"] == pytest.approx(1.75, abs=0.02)


def test_access_is_taken_from_the_rising_edge():
    # a Q that settles 0.5 ns after the clock falls must read 3.55 ns, not 0.5
    result = macro_post.figures(synthetic(access_ns=sequence.PERIOD_NS / 2 + 0.5), VDD)
    assert result["access_ns"] == pytest.approx(sequence.PERIOD_NS / 2 + 0.55, abs=0.02)


def test_stuck_bit_counts_and_voids_access():
    result = macro_post.figures(synthetic(stuck=7), VDD)
    assert result["read_errors"] == 4
    assert "access_ns" not in result


def test_extra_word_line_counts():
    result = macro_post.figures(synthetic(extra_row=1), VDD)
    # row 1 rises in every cycle but none selects it
    assert result["wordline_errors"] == len(sequence.CYCLES)
    assert result["decoder_errors"] == len(sequence.SWEEP) - 1
    assert result["errors"] == result["wordline_errors"] + result["decoder_errors"]


def write(table, path, mangle=None):
    names = list(table)
    rows = [" ".join(names)]
    for index in range(len(table["time"])):
        rows.append(" ".join(f"{table[name][index]:.9e}" for name in names))
    if mangle:
        rows = mangle(rows)
    path.write_text("\n".join(rows) + "\n")


def test_file_round_trip(clean, tmp_path):
    write(clean, tmp_path / "macro.dat")
    table = macro_post.read_table(tmp_path / "macro.dat")
    assert macro_post.figures(table, macro_post.supply_voltage(table))["errors"] == 0


@pytest.mark.parametrize("mangle", [
    lambda rows: rows[:2],
    lambda rows: rows[: len(rows) // 2],
    lambda rows: rows[:100] + ["1.0e-9 garbage"] + rows[101:],
    lambda rows: rows[:100] + [rows[100].replace("e", "x", 1)] + rows[101:],
    lambda rows: [rows[0].replace("q5", "q5x")] + rows[1:],
    lambda rows: [rows[0]] + rows[1:][::-1],
])
def test_garbled_table_fails(clean, tmp_path, mangle):
    write(clean, tmp_path / "macro.dat", mangle)
    with pytest.raises(macro_post.BenchError):
        table = macro_post.read_table(tmp_path / "macro.dat")
        macro_post.figures(table, macro_post.supply_voltage(table))


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_post.main() == 1
