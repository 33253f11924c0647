import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import snm_post  # noqa: E402
from runs import RunError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(side):
    """A butterfly table whose side between the curves is the given list."""
    zeros = [0.0] * len(side)
    return {"v(xleft.qb)": [2 * value for value in side], "v(xleft.q)": zeros,
            "v(xright.qb)": zeros, "v(xright.q)": list(zeros)}


def butterfly(first_eye, second_eye, points=81):
    side = []
    for index in range(points):
        u = index / (points - 1)
        if u < 0.1:
            side.append(-0.1)
        elif u < 0.5:
            side.append(first_eye * math.sin(math.pi * (u - 0.1) / 0.4))
        elif u < 0.9:
            side.append(-second_eye * math.sin(math.pi * (u - 0.5) / 0.4))
        else:
            side.append(0.1)
    return side


def test_smaller_eye_in_both_orders():
    assert snm_post.figures(table(butterfly(0.40, 0.30)))["read_snm_mv"] == pytest.approx(300, abs=1)
    assert snm_post.figures(table(butterfly(0.30, 0.40)))["read_snm_mv"] == pytest.approx(300, abs=1)


def test_eyes_of_a_healthy_cell():
    result = snm_post.figures(table(butterfly(0.45, 0.45)))
    assert result["lobe_one_mv"] == pytest.approx(450, abs=1)
    assert result["lobe_two_mv"] == pytest.approx(450, abs=1)


def test_noisy_middle_keeps_the_eyes():
    curves = snm_post.runs.read_table(CASES / "butterfly_noisy_middle.dat", snm_post.CURVES)
    result = snm_post.figures(curves)
    assert result["crossings"] > 3
    assert result["lobe_one_mv"] == pytest.approx(350, abs=5)
    assert result["lobe_two_mv"] == pytest.approx(280, abs=5)
    assert result["read_snm_mv"] == pytest.approx(280, abs=5)


def test_upset_cell_has_no_margin():
    side = [0.3 - 0.6 * index / 40 for index in range(41)]
    assert snm_post.figures(table(side))["read_snm_mv"] == 0


def test_flat_curve_has_no_margin():
    assert snm_post.figures(table([0.2] * 21))["read_snm_mv"] == 0


def test_garbled_table_fails():
    with pytest.raises(RunError):
        snm_post.runs.read_table(CASES / "butterfly_garbled.dat", snm_post.CURVES)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm_post.main() == 1
    assert "snm_post" in capsys.readouterr().err
