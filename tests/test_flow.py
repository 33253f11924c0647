import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

# reports of the flow on march_c before its compare was registered, when the slow corner missed, except where
# a test says otherwise
SLACKS = CASES / "flow_corner_slack.rpt"
SLOW_NS, FAST_NS = -0.47, 0.23
CELLS, AREA_UM2 = 368, 3760.0


def text(name):
    return (CASES / name).read_text()


def sections(report):
    """The corner report cut at its section headers, each part starting with its header."""
    return re.split(r"^(?=corner )", report, flags=re.M)[1:]


def paths_reversed(part):
    header, *paths = re.split(r"^(?=Startpoint: )", part, flags=re.M)
    return header + "".join(reversed(paths))


def test_corner_slacks_known_answer():
    # worst at slow is a setup path, at fast a hold path
    worst = flow.corner_slacks(SLACKS.read_text())
    assert worst["slow"] == pytest.approx(SLOW_NS, abs=1e-9)
    assert worst["fast"] == pytest.approx(FAST_NS, abs=1e-9)


def test_worst_pick_in_both_orders():
    report = SLACKS.read_text()
    expected = {"slow": SLOW_NS, "fast": FAST_NS}
    assert flow.corner_slacks("".join(reversed(sections(report)))) == expected
    assert flow.corner_slacks("".join(paths_reversed(part) for part in sections(report))) == expected

    # hold made the worst at slow, setup at fast
    swapped = report.replace("0.79   slack (MET)", "-0.90   slack (VIOLATED)")
    swapped = swapped.replace("2.18   slack (MET)", "0.10   slack (MET)")
    assert flow.corner_slacks(swapped) == {"slow": -0.90, "fast": 0.10}


def test_path_of_the_other_corner_fails():
    parts = {part.splitlines()[0]: part for part in sections(SLACKS.read_text())}
    parts["corner slow setup"], parts["corner fast setup"] = (
        parts["corner fast setup"].replace("corner fast setup", "corner slow setup"),
        parts["corner slow setup"].replace("corner slow setup", "corner fast setup"),
    )
    with pytest.raises(flow.ReportError, match="path under"):
        flow.corner_slacks("".join(parts.values()))


def test_slack_sign_against_its_verdict_fails():
    report = SLACKS.read_text().replace("-0.47   slack (VIOLATED)", "0.47   slack (VIOLATED)")
    with pytest.raises(flow.ReportError, match="marked VIOLATED"):
        flow.corner_slacks(report)


@pytest.mark.parametrize("garble", [
    lambda report: report[: len(report) // 3],
    lambda report: report.split("corner fast hold")[0] + "corner fast hold\nNo paths found.\n",
    lambda report: report.replace("0.23   slack", "0.2x   slack"),
    lambda report: report.replace("corner fast hold", "corner fast setup"),
    lambda report: "",
])
def test_garbled_corner_report_fails(garble):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(garble(SLACKS.read_text()))


def test_route_drc_counts_violations():
    # first iteration of the detailed router on the globally routed march_c, which the later ones clear
    assert flow.route_drc(text("flow_route_drc.rpt")) == 24
    assert flow.route_drc("") == 0


def test_route_drc_garbled_fails():
    report = text("flow_route_drc.rpt")
    with pytest.raises(flow.ReportError):
        flow.route_drc(report.rsplit("\tbbox", 1)[0])
    with pytest.raises(flow.ReportError):
        flow.route_drc("DRC report\n" + report)


def test_antennas_count_nets():
    # first two nets of check_antennas on the final march_c with a twentieth of the metal side-area ratio
    assert flow.antennas(text("flow_antennas.log")) == 2
    assert flow.antennas("") == 0


def test_antennas_garbled_fails():
    report = text("flow_antennas.log")
    with pytest.raises(flow.ReportError):
        flow.antennas(report.replace("(VIOLATED)", ""))
    with pytest.raises(flow.ReportError):
        flow.antennas("Found 2 nets\n" + report)


def test_klayout_drc_counts_items():
    # the platform's deck on a layout of one 0.1 um met1 line 0.1 um from a wide one
    assert flow.klayout_drc(text("flow_drc_narrow_met1.lyrdb")) == 2
    assert flow.klayout_drc(text("flow_drc.lyrdb")) == 0


def test_klayout_drc_garbled_fails():
    report = text("flow_drc_narrow_met1.lyrdb")
    with pytest.raises(flow.ReportError):
        flow.klayout_drc(report[: len(report) - 40])
    with pytest.raises(flow.ReportError):
        flow.klayout_drc(re.sub(r"<items>.*</items>", "", report, flags=re.S))


def test_design_rule_violations_add_up():
    report = text("flow_finish.rpt")
    assert flow.design_rule_violations(report) == 0
    report = report.replace("max slew violation count 0", "max slew violation count 3")
    report = report.replace("max cap violation count 0", "max cap violation count 2")
    assert flow.design_rule_violations(report) == 5


def test_design_rule_violations_missing_line_fails():
    report = text("flow_finish.rpt").replace("max fanout violation count 0\n", "")
    with pytest.raises(flow.ReportError):
        flow.design_rule_violations(report)


def test_derates_must_be_at_least_five_percent():
    sdc = text("flow_final.sdc")
    flow.derates(sdc)
    with pytest.raises(flow.ReportError):
        flow.derates(sdc.replace("-late 1.0500", "-late 1.0200"))
    with pytest.raises(flow.ReportError):
        flow.derates(re.sub(r"^set_timing_derate -early.*\n", "", sdc, flags=re.M))


def test_size_from_final_log():
    cells, area = flow.size((FIXTURES / "flow_report.log").read_text())
    assert (cells, area) == (CELLS, AREA_UM2)


def work_folder(tmp_path):
    where = flow.folders(tmp_path)
    for folder in where.values():
        folder.mkdir(parents=True)
    copies = {
        "flow_corner_slack.rpt": where["reports"] / "6_corner_slack.rpt",
        "flow_finish.rpt": where["reports"] / "6_finish.rpt",
        "flow_drc.lyrdb": where["reports"] / "6_drc.lyrdb",
        "flow_final.sdc": where["results"] / "6_final.sdc",
    }
    for case, target in copies.items():
        shutil.copy(CASES / case, target)
    shutil.copy(FIXTURES / "flow_report.log", where["logs"] / "6_report.log")
    (where["reports"] / "5_route_drc.rpt").write_text("")
    (where["reports"] / "drt_antennas.log").write_text("")
    return where


def test_figures_of_a_work_folder(tmp_path):
    work_folder(tmp_path)
    found = flow.figures(tmp_path)
    assert found["violations"] == 0
    assert found["slack_slow_ns"] == pytest.approx(SLOW_NS, abs=1e-9)
    assert found["slack_fast_ns"] == pytest.approx(FAST_NS, abs=1e-9)


def test_violations_sum_every_report(tmp_path):
    where = work_folder(tmp_path)
    shutil.copy(CASES / "flow_route_drc.rpt", where["reports"] / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_antennas.log", where["reports"] / "drt_antennas.log")
    shutil.copy(CASES / "flow_drc_narrow_met1.lyrdb", where["reports"] / "6_drc.lyrdb")
    assert flow.figures(tmp_path)["violations"] == 24 + 2 + 2


@pytest.mark.parametrize("report", [
    "reports/5_route_drc.rpt", "reports/drt_antennas.log", "reports/6_drc.lyrdb", "reports/6_finish.rpt",
    "reports/6_corner_slack.rpt", "results/6_final.sdc", "logs/6_report.log",
])
def test_missing_report_fails(tmp_path, report):
    where = work_folder(tmp_path)
    kind, name = report.split("/")
    (where[kind] / name).unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(tmp_path)
