import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "plots"))
import margin  # noqa: E402
import replica_chain  # noqa: E402
import runs  # noqa: E402
import split_histogram  # noqa: E402


def test_figures_from_measure_lines_with_trigger_and_target():
    found = runs.figures(CASES / "chain_run.log", ["se_ps", "chain_ps", "split_chain_mv"])
    assert found == {"se_ps": 1339.63, "chain_ps": 1421.10, "split_chain_mv": 1469.62}


def test_figures_leave_out_a_missing_optional_name():
    found = runs.figures(CASES / "macro_post_no_access.log", ["errors"], ["access_ns"])
    assert found == {"errors": 64.0}


@pytest.mark.parametrize("name, message", [
    ("macro_post_garbled.log", "errors reads 'none'"),
    ("macro_post_twice.log", "errors is given twice"),
    ("chain_failed_measure.log", "chain_ps reads 'failed'"),
    ("run_missing.log", "gives no errors"),
    ("no_such.log", "cannot read"),
])
def test_garbled_or_missing_figures_fail(name, message):
    with pytest.raises(runs.RunError, match=message):
        runs.figures(CASES / name, ["errors", "chain_ps"] if name.startswith("chain") else ["errors"])


def test_butterfly_table_columns():
    table = runs.read_table(CASES / "butterfly.dat", ["v(xleft.qb)", "v(xright.q)"])
    assert table == {"v(xleft.qb)": [0.0, 0.8, 1.6], "v(xright.q)": [1.6, 0.8, 0.0]}


def test_garbled_butterfly_table_fails():
    with pytest.raises(runs.RunError, match="line 3 is garbled"):
        runs.read_table(CASES / "butterfly_garbled.dat", ["v(xleft.qb)"])


def test_run_folder_takes_the_corner_and_its_settings_only(tmp_path):
    for name in ("tt_vdd_1.6", "ss_vdd_1.6", "tt_sample_1", "tt_sample_10"):
        (tmp_path / name).mkdir()
    assert runs.run_folder(tmp_path, "ss").name == "ss_vdd_1.6"
    assert runs.run_folder(tmp_path, "tt_sample_1").name == "tt_sample_1"
    with pytest.raises(runs.RunError, match="3 run folders for tt "):
        runs.run_folder(tmp_path, "tt")
    with pytest.raises(runs.RunError, match="0 run folders for ff"):
        runs.run_folder(tmp_path, "ff")


PASS = {"errors": 0.0, "access_ns": 1.7}
FAIL = {"errors": 12.0, "access_ns": 1.6}
NO_ACCESS = {"errors": 0.0}


@pytest.mark.parametrize("by_setting, expected", [
    ({"00": FAIL, "01": PASS, "10": PASS, "11": PASS}, "01"),
    ({"00": PASS, "01": FAIL, "10": FAIL, "11": FAIL}, "00"),
    ({"00": FAIL, "01": FAIL, "10": FAIL, "11": PASS}, "11"),
    ({"00": None, "01": NO_ACCESS, "10": PASS, "11": PASS}, "10"),
    ({"00": FAIL, "01": FAIL, "10": FAIL, "11": FAIL}, None),
])
def test_earliest_passing_setting(by_setting, expected):
    assert margin.earliest(by_setting) == expected


def margin_logs(folder, failing=(), missing=()):
    for corner in runs.CORNERS:
        for setting in margin.SETTINGS:
            if (corner, setting) in missing:
                continue
            case = "macro_post_read_errors.log" if (corner, setting) in failing else "macro_post_pass.log"
            shutil.copy(CASES / case, folder / margin.log_name(corner, setting, "post"))


def test_margin_table_records_failures_and_the_earliest_pass(tmp_path):
    margin_logs(tmp_path, failing={("ss", "00"), ("ss", "01")}, missing={("ff", "00")})
    results = {corner: {} for corner in runs.CORNERS}
    for corner in runs.CORNERS:
        for setting in margin.SETTINGS:
            try:
                results[corner][setting] = margin.result(tmp_path, corner, setting)
            except runs.RunError:
                results[corner][setting] = None
    lines = margin.table(results).splitlines()
    assert lines[2] == "| tt | 1.71 ns, 0 errors | 1.71 ns, 0 errors | 1.71 ns, 0 errors | 1.71 ns, 0 errors | 00 |"
    assert lines[3].startswith("| ss | 1.60 ns, 12 errors | 1.60 ns, 12 errors | 1.71 ns, 0 errors |")
    assert lines[3].endswith("| 10 |")
    assert lines[4].startswith("| ff | no result | 1.71 ns, 0 errors |")
    assert lines[4].endswith("| 01 |")


def test_margin_result_from_a_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        margin.result(tmp_path, "tt", "00")


def test_chain_results_need_every_corner(tmp_path):
    for corner in runs.CORNERS[:-1]:
        shutil.copy(CASES / "chain_run.log", tmp_path / replica_chain.log_name(corner))
    with pytest.raises(runs.RunError, match="cannot read"):
        replica_chain.results(tmp_path)
    shutil.copy(CASES / "chain_run.log", tmp_path / replica_chain.log_name(runs.CORNERS[-1]))
    lines = replica_chain.table(replica_chain.results(tmp_path)).splitlines()
    assert lines[2] == "| tt | 1340 | 1421 | +81 | 1457 | 1470 | 1236 | 0 |"


def test_split_samples_need_every_sample(tmp_path):
    for number in (1, 2, 3):
        (tmp_path / f"tt_sample_{number}").mkdir()
        (tmp_path / f"tt_sample_{number}" / "run.log").write_text(
            f"split_mv            =  {1200 + number:.5e}\nsplit_tm00_mv       =  {400 - number:.5e}\n")
    values = split_histogram.samples(tmp_path, "tt", 3)
    assert values == {"split_mv": [1201.0, 1202.0, 1203.0], "split_tm00_mv": [399.0, 398.0, 397.0]}
    assert "| TM = 00 | 3 | 397 | 398 | 1.0 | 399 |" in split_histogram.summary(values)
    with pytest.raises(runs.RunError, match="0 run folders for tt_sample_4"):
        split_histogram.samples(tmp_path, "tt", 4)


def test_energy_table_marks_a_run_without_energy():
    results = {corner: {setting: dict(PASS, read_energy_pj=6.4) for setting in margin.SETTINGS}
               for corner in runs.CORNERS}
    results["ss"]["11"] = dict(FAIL)
    lines = margin.energy_table(results).splitlines()
    assert lines[2] == "| tt | 6.40 | 6.40 | 6.40 | 6.40 |"
    assert lines[3] == "| ss | 6.40 | 6.40 | 6.40 | no result |"
