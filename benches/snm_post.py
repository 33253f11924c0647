"""Read SNM from the snm bench's butterfly table, the smaller of the two eyes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "plots"))
import runs  # noqa: E402
from runs import RunError  # noqa: E402

TABLE = "butterfly.dat"
CURVES = ("v(xleft.qb)", "v(xleft.q)", "v(xright.qb)", "v(xright.q)")


def sides(table):
    """Side of the square between the curves at each point of the diagonal sweep."""
    left_qb, left_q, right_qb, right_q = (table[name] for name in CURVES)
    return [(a + b - c - d) / 2 for a, b, c, d in zip(left_qb, left_q, right_qb, right_q)]


def crossings(side):
    return [index for index in range(1, len(side)) if (side[index] >= 0) != (side[index - 1] >= 0)]


def eyes(side):
    """Largest side in each eye, in volts, or 0 for an eye that is missing.

    A stable cell crosses at the two outer corners and once near the middle; solver noise on a flat
    middle can add crossings there, so each eye runs from an outermost crossing to the one nearest the
    middle. A cell that a read upsets crosses once and has no eye.
    """
    found = crossings(side)
    if not found:
        return 0.0, 0.0
    middle = len(side) // 2
    centre = min(found, key=lambda index: abs(index - middle))
    first, last = found[0], found[-1]
    one = max(abs(value) for value in side[first:centre]) if first < centre else 0.0
    two = max(abs(value) for value in side[centre:last]) if last > centre else 0.0
    return one, two


def figures(table):
    side = sides(table)
    if len(side) < 3:
        raise RunError("the butterfly table has too few points")
    one, two = eyes(side)
    return {
        "crossings": len(crossings(side)),
        "lobe_one_mv": 1000 * one,
        "lobe_two_mv": 1000 * two,
        "read_snm_mv": 1000 * min(one, two),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(runs.read_table(folder / TABLE, CURVES))
    except RunError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
