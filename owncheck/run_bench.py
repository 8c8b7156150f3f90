#!/usr/bin/env python3
"""Run a whole-macro bench by hand at one corner with the Newton-limited PSP103 model.

This is the project's stand-in for the rows of the function and supply_current
benches while `signoff run` cannot finish a whole-macro transient with the kit's
model (see doc/failures/psp103-newton-runaway.md).
It writes one run folder under build/owncheck/<bench>_<corner>/: a .spiceinit
that loads the kit's OSDI models with psp103.osdi swapped for the limited build,
a header with the corner's model sections, temperature and supply (typed in from
signoff/leoretain.limits.toml), the project's cells and the kit's standard cells,
then the bench deck itself. It prints the bench's figures and judges them against
the bench's rows of the specification; a missing figure or a failed run fails.

usage: run_bench.py BENCH CORNER OSDI
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
KIT_OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
STDCELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# the corners of the specification (process, vdd, temperature)
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 125),
    "sf_cold": ("sf", 1.08, -40),
    "fs_hot": ("fs", 1.08, 125),
}

# the rows of each bench: figure, bound, kind ("min" at least, "above" greater than,
# "max" at most, "report" printed only)
ROWS = {
    "function": [
        ("bits_correct", 512, "min"),        # function_typical and function_corners
        ("single_bits_correct", 32, "min"),  # single_word_bits
        ("wl_pre_gap_ns", 0, "above"),       # wl_precharge_gap
        ("vref_excursion_mv", None, "report"),
    ],
    "supply_current": [
        ("i_supply_ua", 250, "max"),         # supply_current
        ("i_logic_ua", None, "report"),
    ],
}

CELLS = ["lector_cell", "ref6t_cell", "bitcell_array", "precharge",
         "write_driver", "sense_amp", "wl_driver"]

# a cell node of the extracted array (xcell_3_7_q) and its schematic name (xcell_3_7.q)
FLAT_NODE = re.compile(r"(\.xarray\.(?:xcell_\d+_\d+|xrep_\d+))_(qb?)\)")


def schematic_names(text):
    return FLAT_NODE.sub(r"\1.\2)", text)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ROWS or sys.argv[2] not in CORNERS:
        sys.exit("usage: run_bench.py {%s} {%s} OSDI" % (",".join(ROWS), ",".join(CORNERS)))
    bench, corner, osdi = sys.argv[1], sys.argv[2], os.path.abspath(sys.argv[3])
    process, vdd, temp = CORNERS[corner]
    if not os.path.isfile(osdi):
        sys.exit("FAIL: limited model %s is missing" % osdi)
    folder = os.path.join(ROOT, "build", "owncheck", "%s_%s" % (bench, corner))
    os.makedirs(folder, exist_ok=True)

    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        f.write("osdi %s\n" % os.path.join(KIT_OSDI, "mosvar.osdi"))
        f.write("osdi %s\n" % osdi)
        f.write("osdi %s\n" % os.path.join(KIT_OSDI, "psp103_nqs.osdi"))
        f.write("osdi %s\n" % os.path.join(KIT_OSDI, "r3_cmc.osdi"))

    deck = open(os.path.join(ROOT, "benches", bench + ".sp")).read()
    title, body = deck.split("\n", 1)
    body = body.replace("$ROOT", ROOT)

    # The stimuli name the cells' nodes as the sign-off's extracted array does. This run
    # takes the schematic array, so each stimulus file goes to the run folder renamed.
    stimulus = os.path.join(ROOT, "benches", "stimulus")
    for name in sorted(os.listdir(stimulus)):
        path = os.path.join(stimulus, name)
        if path in body:
            with open(os.path.join(folder, name), "w") as f:
                f.write(schematic_names(open(path).read()))
            body = body.replace(path, os.path.join(folder, name))
    header = [
        title + " (by hand, Newton-limited PSP103, corner %s)" % corner,
        ".lib %s mos_%s" % (os.path.join(MODELS, "cornerMOSlv.lib"), process),
        ".temp %g" % temp,
        ".param vdd=%g" % vdd,
        ".option seed=1",
        ".include %s" % STDCELLS,
    ] + [".include %s" % os.path.join(ROOT, "cells", c + ".spice") for c in CELLS]
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("\n".join(header) + "\n" + body)

    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, "run.log")).read()
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)

    failed = []
    if done.returncode != 0:
        failed.append("ngspice exited with %d" % done.returncode)
    # ngspice in batch mode ends a deck whose analyses are all in .control with this
    # notice; any other error, an aborted analysis or a failed measure fails the run
    trailer = ('Error: incomplete or empty netlist\n'
               '       or no ".plot", ".print", or ".fourier" lines in batch mode;')
    for line in text.replace(trailer, "").splitlines():
        low = line.lower()
        if ("error" in low or "too small" in low or "aborted" in low
                or "failed" in low or re.search(r"\bnan\b", low)):
            failed.append("log line: %s" % line.strip())
    lines = ["%s at %s, Newton-limited PSP103, run folder %s" % (bench, corner, folder)]
    for name, bound, kind in ROWS[bench]:
        if name not in figures:
            failed.append("%s missing" % name)
            continue
        value = figures[name]
        if kind == "report":
            lines.append("%-20s %10g  (reported)" % (name, value))
            continue
        ok = {"min": value >= bound, "above": value > bound, "max": value <= bound}[kind]
        words = {"min": "at least", "above": "above", "max": "at most"}[kind]
        lines.append("%-20s %10g  (%s %g) %s" % (name, value, words, bound, "met" if ok else "UNMET"))
        if not ok:
            failed.append("%s = %g, not %s %g" % (name, value, words, bound))
    lines.append("cpu_s %s" % (cpu[-1] if cpu else "missing"))
    lines.append("OWNCHECK %s" % ("FAIL: " + "; ".join(failed) if failed else "PASS"))
    report = "\n".join(lines) + "\n"
    open(os.path.join(folder, "summary.txt"), "w").write(report)
    sys.stdout.write(report)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
