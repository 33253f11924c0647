"""The model bench: the model's parameters from block runs at the corner, its access time in Icarus, and
one read on transistors."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import model_measure as measure  # noqa: E402
from model_measure import MeasureError  # noqa: E402

TYPED = HERE / "model_typed.toml"
MODEL = ROOT / "model" / "blanktrack.sv"
SHIPPED_TABLES = MODEL.parent
TESTBENCH = HERE / "model_read_tb.sv"
READ_PATH = HERE / "read_path.inc"
PARAMETERS = "params.txt"

# TM0 and TM1 of wl_se_tm0_ns to wl_se_tm3_ns
SETTINGS = ((0, 0), (1, 0), (0, 1), (1, 1))
DEFAULT_SETTING = 1
STEP = "10p"
STOP = "6n"
TIMED = ["clk_wl_ns"] + [f"wl_se_tm{index}_ns" for index in range(4)] + ["se_q_ns", "cell_ua", "bitline_ff"]
TYPED_NAMES = [
    "offset_sigma_mv", "cycle_ns",
    "setup_a_ns", "hold_a_ns", "setup_d_ns", "hold_d_ns", "setup_wen_ns", "hold_wen_ns",
    "setup_cen_ns", "hold_cen_ns", "setup_tm_ns", "hold_tm_ns",
]


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD: {error}") from error
    return settings


def deck(settings, title, bodies, control):
    return "\n".join([
        title,
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        *[f".include {body}" for body in bodies],
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def simulate(settings, name, text):
    """Run one deck in the run folder and return its log."""
    folder = Path(settings["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{name}: cannot run ngspice: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    measure.check_spice_log(log, name)
    return log


def wordline(settings):
    """CLK pin to the selected word line, both at VDD/2."""
    vdd = settings["vdd"]
    control = [
        "save v(clk) v(wl15)",
        f"stop when v(wl15) > {0.9 * vdd:.4g}",
        f"tran {STEP} {STOP}",
        "wrdata wordline.dat v(clk) v(wl15)",
    ]
    text = deck(settings, "model bench: clock to word line", [HERE / "model_wordline.inc"], control)
    simulate(settings, "wordline", text)
    table = measure.read_table(Path(settings["SIGNOFF_DIR"]) / "wordline.dat")
    return {"clk_wl_ns": 1e9 * measure.delay(table, ("v(clk)", "rise"), ("v(wl15)", "rise"), vdd / 2)}


def replica(settings):
    """Word line to SE at each TM setting; at the default one, SE to Q both ways and the column's read."""
    vdd = settings["vdd"]
    probes = "v(wl15) v(se) v(q_read0) v(q_read1) v(bl_read0) i(vcell)"
    control = [f"save {probes}"]
    order = [index for index in range(4) if index != DEFAULT_SETTING] + [DEFAULT_SETTING]
    for index in order:
        tm0, tm1 = SETTINGS[index]
        control += [
            f"alter vtm0 dc={tm0 * vdd:.4g}",
            f"alter vtm1 dc={tm1 * vdd:.4g}",
            "delete all",
        ]
        if index == DEFAULT_SETTING:
            control.append(f"stop when v(q_read0) < {0.1 * vdd:.4g} when v(q_read1) > {0.9 * vdd:.4g}")
        else:
            control.append(f"stop when v(se) > {0.9 * vdd:.4g}")
        control += [f"tran {STEP} {STOP}", f"wrdata replica_tm{tm1}{tm0}.dat {probes}"]
    text = deck(settings, "model bench: word line to SE and Q", [HERE / "model_replica.inc"], control)
    simulate(settings, "replica", text)

    folder = Path(settings["SIGNOFF_DIR"])
    values = {}
    for index, (tm0, tm1) in enumerate(SETTINGS):
        table = measure.read_table(folder / f"replica_tm{tm1}{tm0}.dat")
        delay = measure.delay(table, ("v(wl15)", "rise"), ("v(se)", "rise"), vdd / 2)
        values[f"wl_se_tm{index}_ns"] = 1e9 * delay
        if index == DEFAULT_SETTING:
            parameters, figures = read_at_se(table, vdd)
            values.update(parameters)
    return values, figures


def read_at_se(table, vdd):
    time = table["time"]
    word_line = measure.crossing(time, measure.column(table, "v(wl15)"), vdd / 2, "rise")
    sense = measure.crossing(time, measure.column(table, "v(se)"), vdd / 2, "rise", after=word_line)
    outputs = {
        name: measure.crossing(time, measure.column(table, column), vdd / 2, edge, after=sense) - sense
        for name, column, edge in (("read 0", "v(q_read0)", "fall"), ("read 1", "v(q_read1)", "rise"))
    }
    charge, swing, capacitance = measure.charge_over_swing(
        time, measure.column(table, "i(vcell)"), measure.column(table, "v(bl_read0)"), word_line, sense)
    return {
        "se_q_ns": 1e9 * measure.worst(outputs)[1],
        "cell_ua": 1e6 * charge / (sense - word_line),
        "bitline_ff": 1e15 * capacitance,
    }, {
        "se_q_read0_ns": 1e9 * outputs["read 0"],
        "se_q_read1_ns": 1e9 * outputs["read 1"],
        "split_tm01_mv": 1e3 * swing,
    }


def typed(corner, path=TYPED):
    """The typed parameters of one corner, and the runs that made them."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    values = data.get(corner)
    if not isinstance(values, dict):
        raise MeasureError(f"{path} has no table for corner {corner}")
    missing = [name for name in TYPED_NAMES if name not in values]
    extra = [name for name in values if name not in TYPED_NAMES]
    if missing or extra:
        raise MeasureError(f"{path} [{corner}]: missing {', '.join(missing) or 'none'}, "
                           f"unknown {', '.join(extra) or 'none'}")
    for name in TYPED_NAMES:
        if not isinstance(values[name], (int, float)) or isinstance(values[name], bool):
            raise MeasureError(f"{path} [{corner}]: {name} is not a number")
    sources = data.get("source", {})
    for group in ("offset", "cycle", "input_timing"):
        if not isinstance(sources.get(group), str) or not sources[group].strip():
            raise MeasureError(f"{path} names no run for {group}")
    return {name: float(values[name]) for name in TYPED_NAMES}, sources


def build_model(settings):
    """The model and its read bench, compiled once in the run folder."""
    folder = Path(settings["SIGNOFF_DIR"])
    for path in (MODEL, TESTBENCH):
        if not path.exists():
            raise MeasureError(f"{path.relative_to(ROOT)} is missing")
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", "model_read.vvp", str(MODEL), str(TESTBENCH)],
                               cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run Icarus: {error}") from error
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"iverilog exited with {build.returncode}: {(build.stdout + build.stderr).strip()}")


def icarus(settings, parameters, name="vvp"):
    """CLK to the last Q bit of the model's reads at TM = 01 on one parameter table."""
    folder = Path(settings["SIGNOFF_DIR"])
    if not Path(parameters).exists():
        raise MeasureError(f"{parameters} is missing")
    try:
        run = subprocess.run(["vvp", "-n", "model_read.vvp", f"+blanktrack_params={parameters}"],
                             cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run Icarus: {error}") from error
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^(FATAL|ERROR|WARNING):", log, re.MULTILINE):
        raise MeasureError(f"the model's read on {parameters} failed (vvp exit {run.returncode}), see {name}.log")
    figures = measure.read_figures(log, ["model_access_ns", "model_read_errors"])
    if figures["model_read_errors"] != 0:
        raise MeasureError(f"the model read {figures['model_read_errors']:g} wrong words on {parameters}, "
                           f"see {name}.log")
    return figures["model_access_ns"]


def transistor_read(settings):
    """CLK pin to Q15 of one read of the critical cell on transistors, on the critical read path."""
    if not READ_PATH.exists():
        raise MeasureError(f"{READ_PATH.relative_to(ROOT)} is missing")
    vdd = settings["vdd"]
    control = [
        "save v(clk) v(wl15) v(se) v(q15)",
        f"stop when v(q15) < {0.1 * vdd:.4g}",
        f"tran {STEP} {STOP}",
        "wrdata read.dat v(clk) v(wl15) v(se) v(q15)",
    ]
    text = deck(settings, "model bench: one read on transistors", [READ_PATH, HERE / "model_read.inc"], control)
    simulate(settings, "read", text)
    table = measure.read_table(Path(settings["SIGNOFF_DIR"]) / "read.dat")
    time = table["time"]
    edges = [measure.crossing(time, measure.column(table, "v(clk)"), vdd / 2, "rise")]
    for name, edge in (("v(wl15)", "rise"), ("v(se)", "rise"), ("v(q15)", "fall")):
        edges.append(measure.crossing(time, measure.column(table, name), vdd / 2, edge, after=edges[-1]))
    return 1e9 * (edges[-1] - edges[0]), {
        "spice_clk_wl_ns": 1e9 * (edges[1] - edges[0]),
        "spice_wl_se_ns": 1e9 * (edges[2] - edges[1]),
        "spice_se_q_ns": 1e9 * (edges[3] - edges[2]),
    }


def error_pct(model_ns, spice_ns):
    return 100 * abs(model_ns - spice_ns) / spice_ns


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"]

    values = wordline(settings)
    timed, figures = replica(settings)
    values.update(timed)
    extra, sources = typed(corner)
    values.update(extra)
    parameters = {name: values[name] for name in TIMED + TYPED_NAMES}
    comments = [
        f"blanktrack model parameters at {corner} ({settings['SIGNOFF_PROCESS']}, {settings['vdd']:g} V, "
        f"{settings['SIGNOFF_TEMP']} C)",
        "clk_wl_ns to bitline_ff: block runs of the model bench at this corner, with the sense amplifier, replica "
        "and SE driver from their extracted layouts and the other blocks from their schematics",
        f"offset_sigma_mv: {sources['offset']}",
        f"cycle_ns: {sources['cycle']}",
        f"setup and hold: {sources['input_timing']}",
    ]
    measure.write_parameters(folder / PARAMETERS, parameters, comments)

    build_model(settings)
    model_ns = icarus(settings, folder / PARAMETERS)
    # the table that ships with the model, judged against the same transistor read
    shipped_ns = icarus(settings, SHIPPED_TABLES / f"params_{corner}.txt", "shipped")
    spice_ns, segments = transistor_read(settings)
    figures.update(segments)
    for name in TIMED:
        print(f"{name} = {parameters[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"shipped_access_ns = {shipped_ns:.4f}")
    print(f"spice_access_ns = {spice_ns:.4f}")
    print(f"access_error_pct = {error_pct(model_ns, spice_ns):.2f}")
    print(f"shipped_error_pct = {error_pct(shipped_ns, spice_ns):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
