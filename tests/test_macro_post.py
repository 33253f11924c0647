import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_post  # noqa: E402
import sequence  # noqa: E402

VDD = 1.8
STEP = 10e-12


READ_DIP = 1.1
WORD_LINE_NS = (0.5, 1.5)
PRECHARGE_OFF_NS = (0.3, 2.0)
BITLINE_NS = (0.6, 1.6)
SUPPLY_NS = (1.0, 2.0)

# the k-th toggling read draws WEIGHTS[k] times a supply's charge, so their mean is the charge itself, and
# every other cycle draws DECOY times it, so that a window a cycle early or late, or a read too many or too
# few, reads another figure
WEIGHTS = [(number + 1) / 4 for number in range(len(sequence.toggling_reads()))]
DECOY = 3.0


def sample(at):
    return int(round(at / STEP))


def hold(values, start, stop, level):
    """Set values to level from start up to stop, both in seconds."""
    for index in range(sample(start), min(sample(stop), len(values))):
        values[index] = level


def cycle_window(index, window_ns):
    return [(sequence.edge(index) + at) * 1e-9 for at in window_ns]


def supply_current(count, charge):
    """Current drawn from a supply in A, charge (C) on the mean over the toggling reads and decoys elsewhere."""
    values = [0.0] * count
    weight = dict(zip(sequence.toggling_reads(), WEIGHTS))
    for index in range(len(sequence.CYCLES)):
        first, last = (sample((sequence.edge(index) + at) * 1e-9) for at in SUPPLY_NS)
        # linear between samples, so the pulse holds its level for one step more than its span
        level = weight.get(index, DECOY) * charge / ((last - first + 1) * STEP)
        for position in range(first, last + 1):
            values[position] = -level
    return values


def synthetic(access_ns=1.0, slow_bits=None, vdd_pc=6.0, vdda_pc=1.5, stuck=None, extra_row=None):
    """A macro run with ideal edges: Q bit b settles access_ns (+ slow_bits[(cycle, b)]) after the clock.

    Each cycle raises its row's word line while PREB is high and pulls one bitline of each pair, to
    READ_DIP on a read and to ground on a write.
    """
    slow_bits = slow_bits or {}
    count = sample(sequence.stop_ns() * 1e-9) + 1
    time = [index * STEP for index in range(count)]
    table = {"time": time, "vdd": [VDD] * count}

    table["clk"] = [0.0] * count
    for index in range(len(sequence.CYCLES)):
        rise = sequence.edge(index) * 1e-9
        hold(table["clk"], rise, rise + sequence.PERIOD_NS / 2 * 1e-9, VDD)

    for bit in range(16):
        values = [0.0] * count
        for index, (operation, _, word) in enumerate(sequence.CYCLES):
            if operation == "read":
                delay = access_ns + slow_bits.get((index, bit), 0.0)
                level = 0.0 if stuck == bit else VDD * ((word >> bit) & 1)
                hold(values, (sequence.edge(index) + 0.05 + delay) * 1e-9, time[-1] + STEP, level)
        table[f"q{bit}"] = values

    for line in range(16):
        table[f"wl{line}"] = [0.0] * count
        table[f"sw{line}"] = [0.0] * count
    for index, (operation, row, word) in enumerate(sequence.CYCLES):
        for line in {row, extra_row} - {None}:
            hold(table[f"wl{line}"], *cycle_window(index, WORD_LINE_NS), VDD)
    for index, row in enumerate(sequence.SWEEP):
        start = sequence.STEP_NS + 0.1
        for line in {row, extra_row} - {None}:
            hold(table[f"sw{line}"], *cycle_window(index, (start, start + sequence.SWEEP_PULSE_NS)), VDD)

    table["preb"] = [0.0] * count
    for bit in range(16):
        table[f"bl{bit}"] = [VDD] * count
        table[f"blb{bit}"] = [VDD] * count
    for index, (operation, _, word) in enumerate(sequence.CYCLES):
        hold(table["preb"], *cycle_window(index, PRECHARGE_OFF_NS), VDD)
        for bit in range(16):
            low = "blb" if (word >> bit) & 1 else "bl"
            level = READ_DIP if operation == "read" else 0.0
            hold(table[f"{low}{bit}"], *cycle_window(index, BITLINE_NS), level)

    table["ivdd"] = supply_current(count, vdd_pc * 1e-12)
    table["ivdda"] = supply_current(count, vdda_pc * 1e-12)
    return table


def reads():
    return [index for index, (operation, _, _) in enumerate(sequence.CYCLES) if operation == "read"]


@pytest.fixture(scope="module")
def clean():
    return synthetic()


def test_known_answer(clean):
    result = macro_post.figures(clean, VDD)
    assert result["errors"] == 0
    # q settles 0.05 ns after the clock's start plus 1.0 ns, the clock crosses half swing at 0
    assert result["access_ns"] == pytest.approx(1.05, abs=0.02)
    assert result["read_energy_vdd_pj"] == pytest.approx(VDD * 6.0, rel=1e-6)
    assert result["read_energy_vdda_pj"] == pytest.approx(VDD * 1.5, rel=1e-6)
    assert result["read_energy_pj"] == pytest.approx(VDD * 7.5, rel=1e-6)
    assert result["double_rise_errors"] == 0
    assert result["precharge_overlap_errors"] == 0
    # writes pull a bitline to ground, so this also shows that only reads are searched
    assert result["bitline_min_v"] == pytest.approx(READ_DIP, abs=1e-9)
    assert [name for name in result if name.startswith("bitline_min_v_")] == [
        f"bitline_min_v_cycle{index}" for index in reads()]


@pytest.mark.parametrize("window_reads", [
    lambda: [index - 1 for index in sequence.toggling_reads()],
    lambda: [index + 1 for index in sequence.toggling_reads()],
    reads,
    lambda: sequence.toggling_reads()[:-1],
])
def test_other_windows_miss_the_energy(clean, monkeypatch, window_reads):
    # the known answer holds only for the toggling reads' own cycles
    chosen = window_reads()
    monkeypatch.setattr(sequence, "toggling_reads", lambda: chosen)
    assert abs(macro_post.read_energy_pj(clean, VDD, "ivdd") - VDD * 6.0) > 0.1 * VDD * 6.0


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


@pytest.mark.parametrize("first, last", [(0.7, 0.9), (0.9, 0.7)])
def test_lowest_bitline_in_both_orders(first, last):
    table = synthetic()
    order = reads()
    hold(table["bl3"], *cycle_window(order[0], (0.8, 1.0)), first)
    hold(table["blb9"], *cycle_window(order[-1], (0.8, 1.0)), last)
    result = macro_post.figures(table, VDD)
    assert result[f"bitline_min_v_cycle{order[0]}"] == pytest.approx(first, abs=1e-9)
    assert result[f"bitline_min_v_cycle{order[-1]}"] == pytest.approx(last, abs=1e-9)
    for index in order[1:-1]:
        assert result[f"bitline_min_v_cycle{index}"] == pytest.approx(READ_DIP, abs=1e-9)
    assert result["bitline_min_v"] == pytest.approx(0.7, abs=1e-9)
    assert result["errors"] == 0


def test_word_line_rising_twice_counts():
    table = synthetic()
    index = reads()[1]
    row = sequence.CYCLES[index][1]
    hold(table[f"wl{row}"], *cycle_window(index, (0.9, 1.1)), 0.0)
    result = macro_post.figures(table, VDD)
    assert result["double_rise_errors"] == 1
    assert result["wordline_errors"] == 0
    assert result["errors"] == 1


def test_word_line_during_precharge_counts():
    table = synthetic()
    late, early = 3, 8
    # PREB falls 0.2 ns before the word line in one cycle, and rises 0.1 ns after it in another
    hold(table["preb"], *cycle_window(late, (1.3, 2.0)), 0.0)
    hold(table["preb"], *cycle_window(early, (0.3, 0.6)), 0.0)
    result = macro_post.figures(table, VDD)
    assert result["precharge_overlap_errors"] == 2
    assert result["double_rise_errors"] == 0
    assert result["errors"] == 2

    row = sequence.CYCLES[late][1]
    seconds = macro_post.overlap(
        table["time"], table[f"wl{row}"], table["preb"], VDD / 2, *cycle_window(late, (0.0, sequence.PERIOD_NS)))
    assert seconds == pytest.approx(0.2e-9, abs=0.02e-9)


def test_overlap_between_samples():
    # high is above 1 V from 0.5 to 2.5 ns, low below 1 V from 1.667 ns on
    time = [0.0, 1e-9, 2e-9, 3e-9]
    high = [0.0, 2.0, 2.0, 0.0]
    low = [2.0, 2.0, 0.5, 0.5]
    assert macro_post.overlap(time, high, low, 1.0, 0.0, 3e-9) == pytest.approx(0.8333e-9, abs=1e-13)
    assert macro_post.overlap(time, high, low, 1.0, 1.5e-9, 2.75e-9) == pytest.approx(0.8333e-9, abs=1e-13)
    assert macro_post.overlap(time, high, low, 1.0, 2e-9, 3e-9) == pytest.approx(0.5e-9, abs=1e-13)
    assert macro_post.overlap(time, low, high, 1.0, 0.0, 3e-9) == pytest.approx(0.5e-9, abs=1e-13)


def rename(rows, name):
    return [" ".join(field + "x" if field == name else field for field in rows[0].split())] + rows[1:]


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
    lambda rows: rename(rows, "q5"),
    lambda rows: rename(rows, "preb"),
    lambda rows: rename(rows, "blb7"),
    lambda rows: rename(rows, "wl15"),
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
