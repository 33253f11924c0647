import sys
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
    assert pfet.kprime == pytest.approx(120e-6, rel=1e-9)
    assert nfet.kprime == pytest.approx(300e-6, rel=1e-9)
    assert pfet.alpha_gm == pytest.approx(0.8, rel=1e-9)
    assert pfet.lam == pytest.approx(0.5, rel=1e-9)
    assert not pfet.low_overdrive and not nfet.low_overdrive

    # RBL at 5 V/ns is 0.15 V past the trip halfway through 60 ps. pfet Vov 1.8 - 0.9 + 0.15 - 0.6 = 0.45 V,
    # 2 x 0.5 x 120u / 0.15 x 0.45^2 = 162 uA per um of nfet; nfet Vov 0.9 - 0.15 - 0.6 = 0.15 V,
    # 0.5 x 300u / 0.15 x 0.15^2 = 22.5 uA per um
    current = replica.detector_current_per_um(point, 2.0, 5e9, 60e-12)
    assert current == pytest.approx(139.5e-6, rel=1e-9)

    # 2 fF of load and 2 fF per um of its own drains to 0.9 V in 60 ps: 1.8 fC / (8.37 fC - 1.8 fC) um
    width = replica.detector_width(current, 2e-15, 2e-15, 1.8, 60e-12)
    assert width == pytest.approx(0.2739726, rel=1e-6)


def test_worst_pick_both_orders():
    steps = {"tt": 132.7, "ff": 95.2, "ss": 161.7}
    for candidates in (steps, dict(reversed(list(steps.items())))):
        assert replica.worst(candidates, min) == ("ff", 95.2)
        assert replica.worst(candidates, max) == ("ss", 161.7)

    # the same operating point with its lines in the opposite order sizes alike, its least step at ff
    text = (CASES / "oppoint_square_law.txt").read_text()
    forward = replica.parse_oppoint(text)
    backward = replica.parse_oppoint("\n".join(reversed(text.splitlines())))
    assert list(forward) != list(backward)
    sizes = replica.size(forward)
    assert replica.size(backward) == sizes
    assert replica.predict(forward, sizes)["least_step"][0] == "ff"
    assert replica.predict(backward, sizes)["least_step"] == replica.predict(forward, sizes)["least_step"]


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
