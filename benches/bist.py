"""The sequencer's reset test and self-checking bench in Icarus, around the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/blanktrack_bist.sv", "rtl/march_c.sv", "model/blanktrack.sv"]
PARAMETERS = "model/params_tt.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIMULATOR_ERROR = re.compile(r"^(FATAL|ERROR|VVP ERROR)\b|^.*: internal error", re.MULTILINE)


class BenchError(Exception):
    pass


def figure(text, name):
    values = [match.group(2) for match in map(FIGURE.match, text.splitlines()) if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"the log holds {len(values)} lines '{name} = N', not one")
    if not values[0].isdigit():
        raise BenchError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def failures(text):
    """Failed checks of the self-checking bench, which must agree with the checks that its log lists."""
    passed = sum(line.startswith("pass ") for line in text.splitlines())
    failed = sum(line.startswith("fail ") for line in text.splitlines())
    if passed + failed == 0:
        raise BenchError("the log lists no check")
    counted = figure(text, "checks")
    if counted != passed + failed:
        raise BenchError(f"the log lists {passed + failed} checks, and its count says {counted}")
    counted = figure(text, "failures")
    if counted != failed:
        raise BenchError(f"the log lists {failed} failed checks, and its count says {counted}")
    return failed


def reset_unknowns(text):
    if not any(line.startswith("look ") for line in text.splitlines()):
        raise BenchError("the reset log shows no look at the outputs")
    return figure(text, "reset_unknowns")


def simulate(bench, folder):
    name = Path(bench).stem
    binary = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), bench, *SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-N", str(binary), f"+blanktrack_params={PARAMETERS}"], capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    if run.returncode != 0 or SIMULATOR_ERROR.search(text):
        raise BenchError(f"vvp failed on {bench} (exit {run.returncode}):\n{text[-2000:]}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bist"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        reset_log = simulate("benches/reset_tb.sv", folder)
        bench_log = simulate("benches/bist_tb.sv", folder)
        figures = {"failures": failures(bench_log), "reset_unknowns": reset_unknowns(reset_log)}
    except (BenchError, OSError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    for line in (reset_log + bench_log).splitlines():
        if not FIGURE.match(line):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
