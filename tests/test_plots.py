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
    found = runs.figures(CASES / "chain_run.log", ["se_replica_ps", "se_chain_ps", "split_chain_mv"])
    assert found == {"se_replica_ps": 1572.14, "se_chain_ps": 1566.29, "split_chain_mv": 811.65}


def test_figures_leave_out_a_missing_optional_name():
    found = runs.figures(CASES / "macro_post_no_access.log", ["errors"], ["access_ns"])
    assert found == {"errors": 64.0}


@pytest.mark.parametrize("name, message", [
    ("macro_post_garbled.log", "errors reads 'none'"),
    ("macro_post_twice.log", "errors is given twice"),
    ("chain_failed_measure.log", "split_chain_mv reads 'failed'"),
    ("run_missing.log", "gives no errors"),
    ("no_such.log", "cannot read"),
])
def test_garbled_or_missing_figures_fail(name, message):
    with pytest.raises(runs.RunError, match=message):
        runs.figures(CASES / name, ["errors", "split_chain_mv"] if name.startswith("chain") else ["errors"])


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


# (replica, chain) splits in mV of three samples at each corner; each path's least comes first at some
# corners and last or in the middle at others
CHAIN_SPLITS = {
    "tt": [(700, 710), (650, 720), (690, 705)],
    "ss": [(600, 400), (640, 500), (620, 450)],
    "ff": [(720, 1300), (710, 1250), (730, 1200)],
    "sf": [(700, 650), (680, 640), (660, 660)],
    "fs": [(560, 700), (590, 690), (570, 720)],
}


def chain_logs(folder, splits=CHAIN_SPLITS):
    for corner, pairs in splits.items():
        for number, (replica, chain) in enumerate(pairs, start=1):
            run = folder / f"{corner}_sample_{number}"
            run.mkdir()
            failures = 1 if (corner, number) == ("ss", 2) else 0
            values = {
                "split_replica_mv": replica, "split_chain_mv": chain,
                "se_replica_ps": 1480 + 10 * number, "se_chain_ps": 1510 + 10 * number,
                "wl_after_se_replica_ps": (-140, -130, -150)[number - 1],
                "wl_after_se_chain_ps": (-125, -120, -135)[number - 1],
                "failures_replica": 0, "failures_chain": failures,
            }
            (run / "run.log").write_text("".join(f"{name:<20}= {value:.5e}\n" for name, value in values.items()))


def chain_result(folder, count=3):
    return replica_chain.summary({corner: replica_chain.samples(folder, corner, count) for corner in runs.CORNERS})


def test_chain_least_split_of_each_path_and_its_sample(tmp_path):
    chain_logs(tmp_path)
    result = chain_result(tmp_path)
    picks = {corner: (paths["replica"]["split_mv"], paths["replica"]["sample"],
                      paths["chain"]["split_mv"], paths["chain"]["sample"]) for corner, paths in result.items()}
    assert picks == {
        "tt": (650, 2, 705, 3),
        "ss": (600, 1, 400, 1),
        "ff": (710, 2, 1200, 3),
        "sf": (660, 3, 640, 2),
        "fs": (560, 1, 690, 2),
    }
    lines = replica_chain.table(result, 3).splitlines()
    assert lines[2] == "| tt | 650 (sample 2) | 1500 | 705 (sample 3) | 1530 | +30 | -120 | 0, 0 |"
    assert lines[3] == "| ss | 600 (sample 1) | 1500 | 400 (sample 1) | 1530 | +30 | -120 | 0, 1 |"


def test_chain_spread_across_corners():
    result = {corner: {"replica": {"split_mv": replica}, "chain": {"split_mv": chain}}
              for corner, (replica, chain) in zip(runs.CORNERS, [(650, 705), (600, 400), (710, 1200), (660, 640), (560, 690)])}
    assert replica_chain.spread(result, "replica") == pytest.approx(710 / 560)
    assert replica_chain.spread(result, "chain") == pytest.approx(3.0)
    replica, chain = replica_chain.verdicts(result)
    assert replica.endswith("a ratio of 1.27, within a factor of 2")
    assert chain.endswith("a ratio of 3.00, not within a factor of 2")
    result["ss"]["replica"]["split_mv"] = 1300
    assert replica_chain.spread(result, "replica") == pytest.approx(1300 / 560)
    result["fs"]["chain"]["split_mv"] = -5
    assert replica_chain.spread(result, "chain") == float("inf")


def test_chain_samples_missing_or_garbled_fail(tmp_path):
    chain_logs(tmp_path)
    with pytest.raises(runs.RunError, match="0 run folders for tt_sample_4"):
        replica_chain.samples(tmp_path, "tt", 4)
    (tmp_path / "ff_sample_2" / "run.log").unlink()
    with pytest.raises(runs.RunError, match="cannot read"):
        replica_chain.samples(tmp_path, "ff", 3)
    log = tmp_path / "sf_sample_3" / "run.log"
    log.write_text(log.read_text().replace("split_chain_mv      = 6.60000e+02", "split_chain_mv      = failed"))
    with pytest.raises(runs.RunError, match="split_chain_mv reads 'failed'"):
        replica_chain.samples(tmp_path, "sf", 3)
    log = tmp_path / "fs_sample_1" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("wl_after_se_chain")))
    with pytest.raises(runs.RunError, match="gives no wl_after_se_chain_ps"):
        replica_chain.samples(tmp_path, "fs", 3)


def test_chain_main_fails_on_a_missing_corner(tmp_path, capsys):
    chain_logs(tmp_path, {corner: pairs for corner, pairs in CHAIN_SPLITS.items() if corner != "fs"})
    assert replica_chain.main([str(tmp_path), str(tmp_path / "table.md"), str(tmp_path / "chain.png"),
                                    "--samples", "3"]) == 1
    assert "0 run folders for fs_sample_1" in capsys.readouterr().err
    assert not (tmp_path / "table.md").exists()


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
