import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))
import collect  # noqa: E402
import replica  # noqa: E402


def test_square_law_device_known_answer():
    point = replica.read_oppoint(CASES / "oppoint_square_law.txt")["tt"]
    nfet, pfet = replica.detector_devices(point)

    # mu Cox = 2 I L / (W Vov^2): pfet 2 x 200 uA x 0.15 / (2 x 0.5^2), nfet 2 x 10 uA x 0.15 / (1 x 0.1^2)
    assert pfet.kprime == pytest.approx(120, rel=1e-9)
    assert nfet.kprime == pytest.approx(300, rel=1e-9)
    assert pfet.alpha_gm == pytest.approx(0.8, rel=1e-9)
    assert pfet.lam == pytest.approx(0.5, rel=1e-9)
    assert not pfet.low_overdrive and not nfet.low_overdrive

    # below 50 mV of overdrive the nfet borrows its type's saturation current at the supply:
    # 2 x 500 uA x 0.15 / (1.8 - 0.6)^2
    low = dict(point, det_n_vgs_v=0.62)
    borrowed, _ = replica.detector_devices(low)
    assert borrowed.low_overdrive
    assert borrowed.kprime == pytest.approx(2 * 500 * 0.15 / 1.2**2, rel=1e-9)

    # a detector at the probe's 2:1 ratio (its 2 um nfet behind a 2 um footer) trips at the probe's 0.9 V; the
    # pfet doubled moves it up by ln 2 over the summed gm/Id, 0.6931 / (160 / 10 + 640 / 200) = 36.10 mV, and
    # halved down by as much
    design = replica.Design(detector_n_w_um=2.0, detector_footer_w_um=2.0, detector_p_w_um=2.0)
    assert replica.trip_v(point, design) == pytest.approx(0.9, abs=1e-9)
    for width, shift in ((4.0, 0.03610), (1.0, -0.03610)):
        assert replica.trip_v(point, replace(design, detector_p_w_um=width)) - 0.9 == pytest.approx(shift, abs=1e-5)

    # its pfet, 2/0.15 at 120 uA/V2, starts 0.5 - 0.2 = 0.3 V over its threshold at the trip; RBL falling at
    # 10 mV/ps charges 10 fF to 0.9 V when (0.3 + d)^3 = 0.3^3 + 6 x 0.01 x 9000 / 1600, d = 0.4143 V, after
    # 41.43 ps
    delay, _ = replica.detector_ps(point, design, 10.0, 0.01)
    assert delay == pytest.approx(41.43, abs=0.01)

    # a node on a flat 100 uA table reaches 0.9 V after C V / I = 450 ps, a rising 50 to 150 uA table
    # integrates to the mean current over a linear ramp
    flat = [(0.0, 100.0), (1.8, 100.0)]
    assert replica.travel(flat, 50.0, 0.0, 0.9)[-1][0] == pytest.approx(450.0, rel=1e-9)
    ramp = [(0.0, 0.0), (100.0, 1.8)]
    assert replica.charge(ramp, [(0.0, 50.0), (1.8, 150.0)], 100.0) == pytest.approx(100 * 100.0, rel=1e-9)
    assert replica.charge(ramp, [(0.0, 50.0), (1.8, 150.0)], 50.0) == pytest.approx(50 * 75.0, rel=1e-9)


def test_worst_pick_both_orders():
    steps = {"tt": 132.7, "ff": 95.2, "ss": 161.7}
    for candidates in (steps, dict(reversed(list(steps.items())))):
        assert replica.worst(candidates, min) == ("ff", 95.2)
        assert replica.worst(candidates, max) == ("ss", 161.7)
    ties = {"sf": 80.0, "tt": 80.0}
    assert replica.worst(ties, min) == replica.worst(dict(reversed(list(ties.items()))), min) == ("tt", 80.0)

    # the committed operating point read with its lines in the opposite order predicts alike
    text = (ROOT / "sizing" / "oppoint.txt").read_text()
    forward = replica.parse_oppoint(text)
    backward = replica.parse_oppoint("\n".join(reversed(text.splitlines())))
    assert list(forward) != list(backward)
    design = replica.Design(k=4, unit_w_um=2.5, switch_w_um=10.0, se2_n_w_um=5.2, se2_p_w_um=10.4)
    ahead, behind = replica.predict(forward, design), replica.predict(backward, design)
    for name, how in (("least step (ps)", min), ("least of 40 at TM = 01 (mV)", min),
                      ("RBL past the trip, worst TM (V)", max)):
        assert replica.pick(ahead, name, how) == replica.pick(behind, name, how)
    assert replica.pick(ahead, "least step (ps)", min)[0] == "ff"


def test_garbled_simulator_output_fails(capsys):
    logs = {
        "run_missing.log": "missing cbl_ff",
        "run_nonnumber.log": "icell_ua is not a number",
        "run_empty.log": "no figures",
    }
    for name, message in logs.items():
        with pytest.raises(replica.OppointError, match=message):
            collect.parse_log((CASES / name).read_text(), name)

    files = {
        "oppoint_missing.txt": "corner tt lacks cbl_ff",
        "oppoint_nonnumber.txt": "icell_ua at tt is not a number",
        "oppoint_empty.txt": "holds no operating point figures",
    }
    for name, message in files.items():
        with pytest.raises(replica.OppointError, match=message):
            replica.read_oppoint(CASES / name)
        assert replica.main(["replica.py", str(CASES / name)]) == 1
        printed = capsys.readouterr()
        assert printed.out == ""
        assert message in printed.err
