"""Energy per toggling read of each block group, from the energy bench's wrdata table."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))
import blanktrack  # noqa: E402
import macro_post  # noqa: E402
import sequence  # noqa: E402
from macro_post import BenchError  # noqa: E402

TABLE = "energy.dat"
TOLERANCE = 0.01


def figures(table, vdd):
    if macro_post.column(table, "time")[-1] < sequence.edge(len(sequence.CYCLES)) * 1e-9:
        raise BenchError("the run stops before the last read ends")
    energies = {}
    for block, supply in blanktrack.energy_meters():
        energy = macro_post.read_energy_pj(table, vdd, f"i_{supply}_{block}")
        energies[block] = energies.get(block, 0.0) + energy
    total = sum(energies.values())
    supplies = macro_post.read_energy_pj(table, vdd, "ivdd") + macro_post.read_energy_pj(table, vdd, "ivdda")

    # the blocks must account for everything the supplies deliver
    if abs(total - supplies) > TOLERANCE * abs(supplies):
        raise BenchError(f"the blocks draw {total:.4f} pJ a read but the supplies deliver {supplies:.4f} pJ")

    result = {f"{block}_pj": energy for block, energy in energies.items()}
    result["total_pj"] = total
    result["supply_pj"] = supplies
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = macro_post.read_table(folder / TABLE)
        result = figures(table, macro_post.supply_voltage(table))
    except BenchError as error:
        print(f"energy_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
