"""layout/rule_check.py on small layouts drawn here: known margins, each rule broken, worst picks, bad inputs.
The script runs under KLayout as the Makefile runs it, so these tests need no klayout module of their own."""
import re
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_check.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "top2": (134, 0)}

LINE = re.compile(r"^(\S+)\s+.*: (?:least space )?(-?[\d.]+|inf) um, (?:limit|rule) ([\d.]+) um, margin (-?[\d.]+|-?inf) um$")


# GDS stream writer, rectangles only

def record(kind, data=b""):
    return struct.pack(">HH", len(data) + 4, kind) + data


def real8(value):
    """GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit mantissa."""
    exponent = 64
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def text(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def draw(path, shapes):
    """shapes: [(layer, x1, y1, x2, y2) in um], written as one top cell with a 1 nm grid."""
    date = struct.pack(">12h", *([2026, 1, 1, 0, 0, 0] * 2))
    stream = [record(0x0002, struct.pack(">h", 600)), record(0x0102, date), record(0x0206, text("test")),
              record(0x0305, real8(1e-3) + real8(1e-9)), record(0x0502, date), record(0x0606, text("top"))]
    for (layer, datatype), *corners in shapes:
        x1, y1, x2, y2 = (round(value * 1000) for value in corners)
        points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
        stream += [record(0x0800), record(0x0D02, struct.pack(">h", layer)), record(0x0E02, struct.pack(">h", datatype)),
                   record(0x1003, struct.pack(f">{len(points)}i", *points)), record(0x1100)]
    stream += [record(0x0700), record(0x0400)]
    Path(path).write_bytes(b"".join(stream))
    return str(path)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def n_plus(x, y, width=1.0):
    return [(ACTIV, x, y, x + width, y + 1)]


def base():
    """A tie with an N+ area beside it, and some Metal1, far from the cases below, so that the
    check finds the layers that it needs."""
    return [*tie(-100, -100), *n_plus(-98, -100), (METAL[1], -100, -90, -99, -89)]


def run(path, **extra):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so the rule check cannot run"
    command = [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"gds={path}"]
    for key, value in extra.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def results(path, outcome=None):
    """{rule: (value, margin)} for every rule that found something to measure; None for the others."""
    outcome = outcome or run(path)
    found = {}
    for line in outcome.stdout.splitlines():
        match = LINE.match(line)
        if match:
            found[match[1]] = (float(match[2]), float(match[4]))
        elif line[:1] not in ("", " ") and not line.startswith("rule check"):
            found[line.split()[0]] = None
    assert "LU.b" in found, outcome.stdout + outcome.stderr
    return found


# known margins

def test_tie_distance_exact(tmp_path):
    # the N+ area ends 15 um to the right of the tie, in line with it
    path = draw(tmp_path / "tie.gds", [*tie(0, 0), *n_plus(10, 0, width=6.0), (METAL[1], 0, 10, 1, 11)])
    assert results(path)["LU.b"] == pytest.approx((15.0, 5.0), abs=1e-9)


def test_wide_metal1_space_exact(tmp_path):
    # 0.5 um bar, a thin line 0.25 um away over a 2 um run
    path = draw(tmp_path / "m1.gds", [*base(), (METAL[1], 0, 0, 0.5, 3), (METAL[1], 0.75, 0.5, 0.95, 2.5)])
    outcome = run(path)
    assert results(path, outcome)["M1.e"] == pytest.approx((0.25, 0.03), abs=1e-9)
    assert outcome.returncode == 0


def test_line_at_the_width_is_not_wide(tmp_path):
    # two 0.3 um lines at 0.2 um: neither is wider than 0.3 um, so M1.e does not apply
    path = draw(tmp_path / "narrow.gds", [*base(), (METAL[1], 0, 0, 0.3, 3), (METAL[1], 0.5, 0, 0.8, 3)])
    assert results(path)["M1.e"] is None


def test_short_run_is_not_judged(tmp_path):
    # 0.2 um beside a wide bar, but only over 0.8 um
    path = draw(tmp_path / "short.gds", [*base(), (METAL[1], 0, 0, 0.5, 3), (METAL[1], 0.7, 1, 0.9, 1.8)])
    outcome = run(path)
    found = results(path, outcome)["M1.e"]
    assert found is None or found[1] >= 0
    assert outcome.returncode == 0


def test_spaces_differ_by_metal(tmp_path):
    # 0.23 um beside a 0.5 um bar meets M1.e (0.22 um) and breaks M2.e (0.24 um)
    path = draw(tmp_path / "both.gds", [*base(), (METAL[1], 0, 0, 0.5, 3), (METAL[1], 0.73, 0, 0.93, 3),
                                        (METAL[2], 0, 0, 0.5, 3), (METAL[2], 0.73, 0, 0.93, 3)])
    found = results(path)
    assert found["M1.e"][1] == pytest.approx(0.01, abs=1e-9)
    assert found["M2.e"][1] == pytest.approx(-0.01, abs=1e-9)


# each rule broken by a drawn case

def wide_case(metal, width, space, run_length):
    return [(METAL[metal], 0, 0, width, run_length), (METAL[metal], width + space, 0, width + space + 0.2, run_length)]


BROKEN = [
    ("LU.b", [*tie(0, 0), *n_plus(25, 0)]),
    ("M1.e", wide_case(1, 0.5, 0.2, 3)),
    ("M1.f", wide_case(1, 12, 0.5, 12)),
    *((f"M{n}.e", wide_case(n, 0.5, 0.22, 3)) for n in range(2, 6)),
    *((f"M{n}.f", wide_case(n, 12, 0.5, 12)) for n in range(2, 6)),
    ("TM2.bR", wide_case("top2", 6, 4, 60)),
]


@pytest.mark.parametrize("rule, shapes", BROKEN, ids=[rule for rule, _ in BROKEN])
def test_broken_rule_fails(tmp_path, rule, shapes):
    path = draw(tmp_path / "broken.gds", [*base(), *shapes])
    outcome = run(path)
    value, margin = results(path, outcome)[rule]
    assert margin < 0
    assert outcome.returncode != 0
    assert "FAILED" in outcome.stdout and rule in outcome.stdout.splitlines()[-1]


def test_tie_distance_every_part(tmp_path):
    # the N+ area starts within 20 um of the tie but reaches 24 um: the part beyond counts
    path = draw(tmp_path / "long.gds", [*tie(0, 0), *n_plus(10, 0, width=15.0), (METAL[1], 0, 10, 1, 11)])
    assert results(path)["LU.b"] == pytest.approx((24.0, -4.0), abs=1e-9)


def test_no_tie_at_all_fails(tmp_path):
    path = draw(tmp_path / "untied.gds", [*n_plus(0, 0), (PSD, 50, 50, 51, 51), (METAL[1], 0, 10, 1, 11)])
    outcome = run(path)
    assert outcome.returncode != 0 and "no substrate tie" in outcome.stdout


def test_n_plus_in_a_well_is_not_judged(tmp_path):
    # N+ 30 um from the tie but inside an n-well: it is a well tie, not an N+ area outside a well
    path = draw(tmp_path / "well.gds", [*base(), *n_plus(30, 0), (NWELL, 29, -1, 32, 2)])
    outcome = run(path)
    assert results(path, outcome)["LU.b"][1] > 0
    assert outcome.returncode == 0


# the worst of unequal values, in both orders

@pytest.mark.parametrize("near_first", [True, False])
def test_worst_space_picked(tmp_path, near_first):
    near = (METAL[2], 0.75, 0, 0.95, 3)      # 0.25 um from the bar's right side
    far = (METAL[2], -0.5, 0, -0.3, 3)       # 0.30 um from its left side
    lines = [near, far] if near_first else [far, near]
    path = draw(tmp_path / "order.gds", [*base(), (METAL[2], 0, 0, 0.5, 3), *lines])
    assert results(path)["M2.e"][0] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("near_first", [True, False])
def test_worst_tie_distance_picked(tmp_path, near_first):
    near, far = n_plus(-13, 0), n_plus(15, 0)   # 13 um and 15 um from the tie
    areas = near + far if near_first else far + near
    path = draw(tmp_path / "order.gds", [*tie(0, 0), *areas, (METAL[1], 0, 10, 1, 11)])
    assert results(path)["LU.b"][0] == pytest.approx(15.0, abs=1e-9)


# inputs that must fail

def test_missing_layout_fails(tmp_path):
    outcome = run(tmp_path / "absent.gds")
    assert outcome.returncode != 0 and "no layout" in outcome.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    outcome = run(path)
    assert outcome.returncode != 0 and "cannot read" in outcome.stdout


def test_missing_layer_fails(tmp_path):
    # N+ and metal but no pSD at all
    path = draw(tmp_path / "no_psd.gds", [*n_plus(0, 0), (METAL[1], 0, 10, 1, 11)])
    outcome = run(path)
    assert outcome.returncode != 0 and "pSD.drawing" in outcome.stdout


def test_layer_table_without_a_layer_fails(tmp_path):
    table = tmp_path / "table.lyp"
    table.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source></properties></layer-properties>")
    path = draw(tmp_path / "ok.gds", base())
    outcome = run(path, layers=table)
    assert outcome.returncode != 0 and "has no pSD.drawing" in outcome.stdout
