"""Table and plot of the chain bench: the least split of the mismatch samples at each corner, with the
replica timing one copy of the read path and a fixed inverter chain the other."""

import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import CORNERS, RunError, figures, markdown, run_folder  # noqa: E402

PATHS = {"replica": "replica", "chain": "inverter chain"}
FIGURES = [f"{name}_{path}{unit}" for path in PATHS
           for name, unit in (("split", "_mv"), ("se", "_ps"), ("wl_after_se", "_ps"), ("failures", ""))]
LIMIT_MV = 120
SPREAD_LIMIT = 2.0


def samples(bench_folder, corner, count):
    """The chain bench's figures of each of count samples at a corner, from their run logs."""
    found = []
    for number in range(1, count + 1):
        found.append(figures(run_folder(bench_folder, f"{corner}_sample_{number}") / "run.log", FIGURES))
    return found


def least(runs, path):
    """The least split of a path over the samples, and the sample (from 1) that gives it."""
    splits = [run[f"split_{path}_mv"] for run in runs]
    value = min(splits)
    return value, splits.index(value) + 1


def summary(by_corner):
    """For each corner and path: least split and its sample, mean SE, latest word-line fall and failures."""
    result = {}
    for corner, runs in by_corner.items():
        result[corner] = {}
        for path in PATHS:
            split, sample = least(runs, path)
            result[corner][path] = {
                "split_mv": split,
                "sample": sample,
                "se_ps": statistics.mean(run[f"se_{path}_ps"] for run in runs),
                "wl_after_se_ps": max(run[f"wl_after_se_{path}_ps"] for run in runs),
                "failures": sum(run[f"failures_{path}"] for run in runs),
            }
    return result


def spread(result, path):
    """Greatest over least of a path's least splits across the corners."""
    splits = [result[corner][path]["split_mv"] for corner in result]
    if min(splits) <= 0:
        return float("inf")
    return max(splits) / min(splits)


def table(result, count):
    header = ["Corner"]
    for path, name in PATHS.items():
        header += [f"least split, {name} (mV)", f"SE, {name} (ps)"]
    header += ["chain SE - replica SE (ps)", "latest word-line fall after SE (ps)", "failures (replica, chain)"]
    rows = []
    for corner, paths in result.items():
        row = [corner]
        for path in PATHS:
            row += [f"{paths[path]['split_mv']:.0f} (sample {paths[path]['sample']})", f"{paths[path]['se_ps']:.0f}"]
        row += [f"{paths['chain']['se_ps'] - paths['replica']['se_ps']:+.0f}",
                f"{max(paths[path]['wl_after_se_ps'] for path in PATHS):+.0f}",
                f"{paths['replica']['failures']:.0f}, {paths['chain']['failures']:.0f}"]
        rows.append(row)
    text = markdown(header, rows)
    spreads = ", ".join(f"{name} {spread(result, path):.2f}" for path, name in PATHS.items())
    return text + f"\nSE is the mean over {count} samples, from the CLK pin on the TM = 01 read of 0. " \
                  f"Greatest over least of the least splits across the corners: {spreads}.\n"


def verdicts(result):
    lines = []
    for path, name in PATHS.items():
        ratio = spread(result, path)
        within = "within" if ratio <= SPREAD_LIMIT else "not within"
        lines.append(f"{name}: least splits from {min(result[corner][path]['split_mv'] for corner in result):.0f} "
                     f"to {max(result[corner][path]['split_mv'] for corner in result):.0f} mV, "
                     f"a ratio of {ratio:.2f}, {within} a factor of {SPREAD_LIMIT:g}")
    return lines


def plot(by_corner, result, path):
    import chart

    figure = chart.Chart(840, 340)
    positions = list(range(len(result)))
    corners = list(result)
    x_range = (-0.6, len(corners) - 0.4)
    offsets = {"replica": -0.17, "chain": 0.17}
    colours = {"replica": chart.COLOURS[0], "chain": chart.COLOURS[1]}

    splits = [run[f"split_{name}_mv"] for runs in by_corner.values() for run in runs for name in PATHS]
    low, high = chart.span(splits + [LIMIT_MV, 0.0], margin=0.05, floor=0.0)
    top = high + 0.3 * (high - low)
    panel = figure.panel((100, 60, 430, 290), x_range, (low, top), "corner", "split at SE (mV)",
                         f"Split at TM = 01, {len(by_corner[corners[0]])} samples a corner",
                         x_ticks=positions, x_tick_labels=corners)
    for index, corner in enumerate(corners):
        for name in PATHS:
            x = index + offsets[name]
            for run in by_corner[corner]:
                panel.marker(x, run[f"split_{name}_mv"], colours[name], size=2.0, hollow=True)
            panel.line([x - 0.13, x + 0.13], [result[corner][name]["split_mv"]] * 2, colours[name], width=2.5)
    panel.hline(LIMIT_MV)
    panel.note(0.98, (LIMIT_MV - low) / (top - low) + 0.01, f"{LIMIT_MV} mV", halign="right", valign="bottom")
    panel.legend([(f"{PATHS[name]}, a bar at the least", colours[name], "cross") for name in PATHS])

    lead = [run["se_chain_ps"] - run["se_replica_ps"] for runs in by_corner.values() for run in runs]
    low, high = chart.span(lead + [0.0], margin=0.1)
    timing = figure.panel((530, 60, 810, 290), x_range, (low, high + 0.3 * (high - low)), "corner",
                          "chain - replica (ps)", "Chain SE against the replica's", x_ticks=positions,
                          x_tick_labels=corners)
    for index, corner in enumerate(corners):
        for run in by_corner[corner]:
            timing.marker(index, run["se_chain_ps"] - run["se_replica_ps"], colours["chain"], size=2.0, hollow=True)
    timing.hline(0.0, colours["replica"], dashed=False)
    timing.legend([("replica SE", colours["replica"], "line"), ("chain SE, each sample", colours["chain"], "cross")])
    figure.save(path, "generated by plots/replica_chain.py from the make chain samples of the chain bench")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench_folder", help="the chain bench's folder of a signoff sim run, holding one folder a sample")
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args(argv)

    try:
        by_corner = {corner: samples(args.bench_folder, corner, args.samples) for corner in CORNERS}
    except RunError as error:
        print(f"replica_chain: {error}", file=sys.stderr)
        return 1
    result = summary(by_corner)
    for corner in CORNERS:
        print(f"{corner}: least split of {args.samples} samples at TM = 01, "
              f"replica {result[corner]['replica']['split_mv']:.1f} mV, chain {result[corner]['chain']['split_mv']:.1f} mV")
    for line in verdicts(result):
        print(line)
    text = table(result, args.samples)
    Path(args.table).write_text(text)
    print(text, end="")
    plot(by_corner, result, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
