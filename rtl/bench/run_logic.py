#!/usr/bin/env python3
"""Logic bench and reset test of leoretain_ctrl in Icarus, counts for the sign-off."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]

# The synthesised netlist comes from make logic, the one the transistor benches use.
VIEWS = {
    "rtl": ROOT / "rtl/leoretain_ctrl.sv",
    "netlist": ROOT / "build/logic/leoretain_ctrl.v",
}

BENCHES = {
    "ctrl_bench": ("checks", "failures"),
    "reset_bench": ("checks", "failures", "reset_unknowns"),
}

# lines worth keeping in the sign-off log besides the counts
SUMMARY = re.compile(r"^(sequence |release |FAIL |FATAL)")


class BenchError(Exception):
    pass


def read_counts(text, names):
    """Counts printed as 'name = N', each exactly once and never negative."""
    counts = {}
    for line in text.splitlines():
        name, equals, value = line.strip().partition(" = ")
        if name not in names:
            continue
        if not equals or not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"garbled count: {line.strip()!r}")
        if name in counts:
            raise BenchError(f"{name} printed twice")
        counts[name] = int(value)

    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError("missing count: " + ", ".join(missing))
    return counts


def combine(results):
    """Sums over every run; results holds (bench, counts) pairs."""
    totals = {"failures": 0, "checks": 0, "reset_unknowns": 0}
    for bench, counts in results:
        for name in BENCHES[bench]:
            totals[name] += counts[name]
    return totals


def run_bench(top, view, model, out):
    sources = [VIEWS[view], model, ROOT / "rtl/bench/macro_model.sv", ROOT / f"rtl/bench/{top}.sv"] + KIT
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")

    # a stale image from an earlier run must never be simulated
    name = f"{top}_{view}"
    image = out / f"{name}.vvp"
    image.unlink(missing_ok=True)

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources],
        capture_output=True, text=True)
    (out / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        raise BenchError(f"{name} did not compile, see {name}.compile.log")

    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out)
    (out / f"{name}.log").write_text(sim_run.stdout + sim_run.stderr)
    for line in (sim_run.stdout + sim_run.stderr).splitlines():
        if SUMMARY.match(line):
            print(f"{view:<8} {line}")
    if sim_run.returncode != 0:
        raise BenchError(f"{name} stopped with exit code {sim_run.returncode}, see {name}.log")

    return read_counts(sim_run.stdout, BENCHES[top])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    parser.add_argument("--model", default=str(ROOT / "model/leoretain_model.sv"))
    args = parser.parse_args()

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    results = []
    try:
        for view in VIEWS:
            for bench in BENCHES:
                results.append((bench, run_bench(bench, view, Path(args.model), out)))
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in combine(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
