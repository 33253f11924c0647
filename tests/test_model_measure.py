import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_measure as measure  # noqa: E402
from model_measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 5e-12


def ramp(start, stop, low, high, count):
    """Samples every STEP of a level that moves linearly from low to high between start and stop."""
    values = []
    for index in range(count):
        at = index * STEP
        share = min(max((at - start) / (stop - start), 0.0), 1.0)
        values.append(low + share * (high - low))
    return values


def read_table(word_line_ns=1.0, sense_ns=1.5, read0_ns=1.9, read1_ns=1.8, cell_ua=50.0, bitline_ff=20.0):
    """A TM = 01 run with 100 ps edges crossing VDD/2 at the given times, and a cell of constant current
    discharging its bitline from VDD."""
    count = 801
    time = [index * STEP for index in range(count)]
    half = 50e-12
    current = [cell_ua * 1e-6] * count
    slope = cell_ua * 1e-6 / (bitline_ff * 1e-15)
    return {
        "time": time,
        "v(wl15)": ramp(word_line_ns * 1e-9 - half, word_line_ns * 1e-9 + half, 0.0, VDD, count),
        "v(se)": ramp(sense_ns * 1e-9 - half, sense_ns * 1e-9 + half, 0.0, VDD, count),
        "v(q_read0)": ramp(read0_ns * 1e-9 - half, read0_ns * 1e-9 + half, VDD, 0.0, count),
        "v(q_read1)": ramp(read1_ns * 1e-9 - half, read1_ns * 1e-9 + half, 0.0, VDD, count),
        "i(vcell)": current,
        "v(bl_read0)": [VDD - slope * at for at in time],
    }


def test_crossing_of_a_known_ramp():
    time = [index * STEP for index in range(601)]
    rising = ramp(1e-9, 2e-9, 0.0, VDD, 601)
    assert measure.crossing(time, rising, VDD / 2, "rise") == pytest.approx(1.5e-9, abs=1e-13)
    assert measure.crossing(time, rising, VDD / 4, "rise") == pytest.approx(1.25e-9, abs=1e-13)
    with pytest.raises(MeasureError, match="no fall"):
        measure.crossing(time, rising, VDD / 2, "fall")
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing(time, rising, VDD / 2, "rise", after=1.6e-9)


def test_delay_between_edges_takes_the_end_after_the_start():
    table = read_table(word_line_ns=1.0, sense_ns=1.5)
    delay = measure.delay(table, ("v(wl15)", "rise"), ("v(se)", "rise"), VDD / 2)
    assert delay == pytest.approx(0.5e-9, abs=1e-13)

    # an output that falls before the start edge and rises after it
    table["v(q_read0)"] = ramp(0.2e-9, 0.3e-9, VDD, 0.0, 801)[:400] + ramp(2.2e-9, 2.3e-9, 0.0, VDD, 801)[400:]
    assert measure.delay(table, ("v(wl15)", "rise"), ("v(q_read0)", "rise"), VDD / 2) == pytest.approx(
        1.25e-9, abs=1e-13)
    with pytest.raises(MeasureError, match="no fall"):
        measure.delay(table, ("v(wl15)", "rise"), ("v(q_read0)", "fall"), VDD / 2)
    with pytest.raises(MeasureError, match="no column v\\(wl0\\)"):
        measure.delay(table, ("v(wl0)", "rise"), ("v(se)", "rise"), VDD / 2)


def test_charge_over_swing_of_a_known_capacitor():
    time = [index * STEP for index in range(201)]
    current = [50e-6] * 201
    voltage = [VDD - 50e-6 / 20e-15 * at for at in time]
    charge, swing, capacitance = measure.charge_over_swing(time, current, voltage, 0.1e-9, 0.3e-9)
    assert charge == pytest.approx(10e-15, rel=1e-6)
    assert swing == pytest.approx(0.5, rel=1e-6)
    assert capacitance == pytest.approx(20e-15, rel=1e-6)

    # a bitline that rises, or a current that flows out of the cell, is no discharge
    with pytest.raises(MeasureError, match="no discharge"):
        measure.charge_over_swing(time, current, list(reversed(voltage)), 0.1e-9, 0.3e-9)
    with pytest.raises(MeasureError, match="no discharge"):
        measure.charge_over_swing(time, [-value for value in current], voltage, 0.1e-9, 0.3e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.charge_over_swing(time, current, voltage, 0.1e-9, 2e-9)


def test_read_at_se_known_answer():
    parameters, figures = model.read_at_se(read_table(), VDD)
    assert parameters["se_q_ns"] == pytest.approx(0.4, abs=1e-4)
    assert parameters["cell_ua"] == pytest.approx(50.0, rel=1e-4)
    assert parameters["bitline_ff"] == pytest.approx(20.0, rel=1e-4)
    assert figures["split_tm01_mv"] == pytest.approx(50e-6 * 0.5e-9 / 20e-15 * 1e3, rel=1e-4)
    assert figures["se_q_read1_ns"] == pytest.approx(0.3, abs=1e-4)


def test_worst_pick_both_orders():
    for delays in ({"read 0": 0.4, "read 1": 0.3}, {"read 1": 0.3, "read 0": 0.4}):
        assert measure.worst(delays) == ("read 0", 0.4)
    for delays in ({"read 0": 0.3, "read 1": 0.5}, {"read 1": 0.5, "read 0": 0.3}):
        assert measure.worst(delays) == ("read 1", 0.5)
    with pytest.raises(MeasureError):
        measure.worst({})

    # the slower output sets se_q whichever column it is
    early_one, _ = model.read_at_se(read_table(read0_ns=1.9, read1_ns=1.8), VDD)
    late_one, _ = model.read_at_se(read_table(read0_ns=1.8, read1_ns=2.0), VDD)
    assert early_one["se_q_ns"] == pytest.approx(0.4, abs=1e-4)
    assert late_one["se_q_ns"] == pytest.approx(0.5, abs=1e-4)


def test_table_reads_and_its_garbled_forms_fail(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) i(vm) \n 0 0 1e-6 \n 1e-10 0.5 2e-6 \n 2e-10 1.0 3e-6 \n")
    table = measure.read_table(path)
    assert table["v(a)"] == [0.0, 0.5, 1.0] and table["i(vm)"][2] == 3e-6

    for name, message in [
        ("model_table_garbled.dat", "line 3"),
        ("model_table_short_line.dat", "has 2 fields, not 3"),
        ("model_table_empty.dat", "holds no waveform"),
        ("model_table_absent.dat", "cannot read"),
    ]:
        with pytest.raises(MeasureError, match=message):
            measure.read_table(CASES / name)


def test_parameter_file_reads_and_its_garbled_forms_fail(tmp_path):
    values = measure.read_parameters(CASES / "model_params.txt")
    assert values == {"clk_wl_ns": 0.873, "wl_se_tm1_ns": 0.461, "se_q_ns": 0.379, "cell_ua": 74.5}

    written = tmp_path / "params.txt"
    measure.write_parameters(written, values, ["made by a test"])
    assert written.read_text().startswith("# made by a test\n")
    assert measure.read_parameters(written) == values

    for name, message in [
        ("model_params_garbled.txt", "line 2"),
        ("model_params_three_fields.txt", "not 'name value'"),
        ("model_params_repeated.txt", "clk_wl_ns given twice"),
        ("model_params_empty.txt", "holds no parameter"),
        ("model_params_absent.txt", "cannot read"),
    ]:
        with pytest.raises(MeasureError, match=message):
            measure.read_parameters(CASES / name)


def test_figures_of_the_model_read():
    text = (CASES / "model_vvp.log").read_text()
    assert measure.read_figures(text, ["model_access_ns", "model_read_errors"]) == {
        "model_access_ns": 1.712, "model_read_errors": 0.0}
    with pytest.raises(MeasureError, match="missing model_access_ns"):
        measure.read_figures((CASES / "model_vvp_no_access.log").read_text(), ["model_access_ns"])
    with pytest.raises(MeasureError, match="model_access_ns"):
        measure.read_figures((CASES / "model_vvp_garbled.log").read_text(), ["model_access_ns"])
    with pytest.raises(MeasureError, match="printed twice"):
        measure.read_figures(text + text, ["model_access_ns"])


def test_spice_logs_with_errors_fail():
    measure.check_spice_log((CASES / "model_spice_clean.log").read_text(), "wordline")
    with pytest.raises(MeasureError, match="unknown subckt"):
        measure.check_spice_log((CASES / "model_spice_error.log").read_text(), "wordline")
    with pytest.raises(MeasureError, match="Timestep too small"):
        measure.check_spice_log((CASES / "model_spice_timestep.log").read_text(), "replica")


def test_typed_parameters_of_every_corner():
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        values, sources = model.typed(corner)
        assert list(values) == model.TYPED_NAMES
        assert all(sources[group] for group in ("offset", "cycle", "input_timing"))
    with pytest.raises(MeasureError, match="no table for corner nocorner"):
        model.typed("nocorner")
    with pytest.raises(MeasureError, match="missing setup_a_ns"):
        model.typed("tt", CASES / "model_typed_missing.toml")
    with pytest.raises(MeasureError, match="names no run for cycle"):
        model.typed("tt", CASES / "model_typed_unnamed.toml")


def test_model_read_on_a_shipped_table_and_its_garbled_forms(tmp_path):
    settings = {"SIGNOFF_DIR": str(tmp_path)}
    model.build_model(settings)
    table = model.SHIPPED_TABLES / "params_tt.txt"
    values = measure.read_parameters(table)
    expected = values["clk_wl_ns"] + values["wl_se_tm1_ns"] + values["se_q_ns"]
    assert model.icarus(settings, table, "shipped") == pytest.approx(expected, abs=1e-3)
    assert (tmp_path / "shipped.log").exists()
    with pytest.raises(MeasureError, match="is missing"):
        model.icarus(settings, model.SHIPPED_TABLES / "params_nocorner.txt")
    with pytest.raises(MeasureError, match="failed"):
        model.icarus(settings, CASES / "model_params_garbled.txt")


def test_access_error_against_the_transistors():
    assert model.error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert model.error_pct(1.0, 1.2) == pytest.approx(100 / 6)
    assert model.error_pct(0.8, 1.0) == pytest.approx(20.0)
