"""Datasheet curves from the output folders of `signoff sim` (make datasheet-plots)."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_(?P<name>temp|vdd)_(?P<value>-?[0-9.]+)$")


class RunError(Exception):
    pass


def read_figures(log_path):
    """Every 'name = number' line of a run log; the last one of a name wins."""
    path = Path(log_path)
    if not path.is_file():
        raise RunError(f"{path}: no run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    return figures


def sweep(bench_folder, figure):
    """(swept value, figure) for each run folder NAME_temp_T or NAME_vdd_V, sorted.

    A run folder without the figure fails, so a run that stopped is never left
    out of a curve without notice.
    """
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no such bench folder")
    points = []
    for run in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not run.is_dir() or not match:
            continue
        figures = read_figures(run / "run.log")
        if figure not in figures:
            raise RunError(f"{run}: no {figure} in run.log")
        points.append((float(match.group("value")), figures[figure]))
    if len(points) < 2:
        raise RunError(f"{folder}: fewer than two runs of a sweep")
    return sorted(points)


def worst_sample(bench_folder):
    """The sample folder of a hold_snm run whose post printed the least snm_mv."""
    folder = Path(bench_folder)
    samples = [run for run in sorted(folder.iterdir()) if run.is_dir() and "_sample_" in run.name] if folder.is_dir() else []
    if not samples:
        raise RunError(f"{folder}: no sample folders")
    margins = []
    for run in samples:
        figures = read_figures(run / "post.log")
        if "snm_mv" not in figures:
            raise RunError(f"{run}: no snm_mv in post.log")
        margins.append((figures["snm_mv"], run))
    return min(margins, key=lambda pair: pair[0])


def read_butterfly(path):
    """Columns of the hold_snm bench's wrdata file, by name."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no butterfly file")
    lines = [line for line in path.read_text().split("\n") if not line.startswith("#")]
    header = lines[0].split()
    if header[:5] != ["v-sweep", "q_in", "qb_out", "qb_in", "q_out"]:
        raise RunError(f"{path}: not a butterfly file")
    columns = {name: [] for name in header}
    for line in lines[1:]:
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(header):
            raise RunError(f"{path}: short line '{line.strip()}'")
        for name, value in zip(header, values):
            columns[name].append(float(value))
    if not columns["q_in"]:
        raise RunError(f"{path}: no points")
    return columns


def plot(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    style = {"figsize": (4.2, 3.0), "dpi": 110}
    out = Path(arguments.out)

    retention = sweep(arguments.retention, "i_retention_ua")
    logic = sweep(arguments.retention, "i_logic_retention_ua")
    figure, axes = plt.subplots(**style)
    axes.semilogy([t for t, _ in retention], [i for _, i in retention], "o-", label="analog (vdda)")
    axes.semilogy([t for t, _ in logic], [i for _, i in logic], "s--", label="logic (vddd)")
    axes.axhline(2.0, color="grey", linewidth=0.8, linestyle=":", label="limit, analog")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("retention current (uA)")
    axes.set_title("ff, 1.32 V, extracted array", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "retention_vs_temperature.png")

    figure, axes = plt.subplots(**style)
    for folder, label in ((arguments.access_typical, "tt, 27 C"), (arguments.access_slow, "ss, -40 C")):
        points = sweep(folder, "t_access_ns")
        axes.plot([v for v, _ in points], [t for _, t in points], "o-", label=label)
    axes.axhline(5.0, color="grey", linewidth=0.8, linestyle=":", label="limit")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_ylim(bottom=0)
    axes.set_title("whole macro, extracted array", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "access_vs_supply.png")

    margin, run = worst_sample(arguments.hold_snm)
    columns = read_butterfly(run / "butterfly.dat")
    figure, axes = plt.subplots(figsize=(3.4, 3.4), dpi=110)
    axes.plot(columns["q_in"], columns["qb_out"], label="qb from q")
    axes.plot(columns["q_out"], columns["qb_in"], label="q from qb")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(f"{run.name.replace('_', ' ')}, {margin:.1f} mV", fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "butterfly_worst.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--retention", required=True, help="retention bench folder of a temperature sweep")
    parser.add_argument("--access-typical", required=True, help="read_access bench folder of a supply sweep at tt")
    parser.add_argument("--access-slow", required=True, help="read_access bench folder of a supply sweep at ss_cold")
    parser.add_argument("--hold-snm", required=True, help="hold_snm bench folder of a mismatch run")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    try:
        plot(arguments)
    except RunError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
