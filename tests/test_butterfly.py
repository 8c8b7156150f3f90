import filecmp
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "analysis", "butterfly.py")

sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, CASES)

import butterfly  # noqa: E402
import make_cases  # noqa: E402

# Every expected side is worked out by hand in make_cases.py. The grid leaves
# at most 0.2 mV, so 0.5 mV still tells the side from the diagonal (x1.41)
# and the q-low eye from the q-high one.
TOLERANCE = 0.5e-3


def case(name):
    return os.path.join(CASES, name + ".dat")


def run(*arguments, environment=None):
    merged = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    merged.update(environment or {})
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          cwd=ROOT, env=merged, check=False)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


# known squares

@pytest.mark.parametrize("name, low, high", [
    ("q0_smaller", 0.328, 0.375),
    ("q1_smaller", 0.375, 0.328),
    ("sagging_high", 0.31 / 1.2, 0.375),
    ("lifted_ground", 0.268, 1.85 / 6),
])
def test_known_squares(name, low, high):
    low_eye, high_eye = butterfly.hold_margins(case(name))
    assert low_eye == pytest.approx(low, abs=TOLERANCE)
    assert high_eye == pytest.approx(high, abs=TOLERANCE)


@pytest.mark.parametrize("name", ["q0_smaller", "q1_smaller"])
def test_smaller_eye_is_reported(name):
    result = run(case(name))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_mv"] == pytest.approx(328.0, abs=TOLERANCE * 1e3)
    assert max(values["snm_q0_mv"], values["snm_q1_mv"]) == pytest.approx(375.0, abs=TOLERANCE * 1e3)


def test_closed_eye_reads_zero():
    result = run(case("monostable"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["snm_mv"] == 0.0
    assert "closed" in result.stderr


def test_default_file_comes_from_run_folder(tmp_path):
    shutil.copy(case("q0_smaller"), tmp_path / butterfly.DEFAULT_NAME)
    result = run(environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.0"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["snm_mv"] == pytest.approx(328.0, abs=TOLERANCE * 1e3)


# inputs that must fail

def test_truncated_sweep_fails():
    with pytest.raises(butterfly.ButterflyError, match="short of vdd"):
        butterfly.hold_margins(case("truncated"))
    result = run(case("truncated"))
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


@pytest.mark.parametrize("name, message", [
    ("garbled", "fields"),
    ("headerless", "no column"),
    ("empty", "empty"),
])
def test_broken_file_fails(name, message):
    with pytest.raises(butterfly.ButterflyError, match=message):
        butterfly.hold_margins(case(name))
    result = run(case(name))
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    with pytest.raises(butterfly.ButterflyError, match="cannot read"):
        butterfly.hold_margins(str(tmp_path / "butterfly.dat"))
    result = run(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_run_without_file_or_folder_fails():
    assert run().returncode != 0


def test_wrong_supply_fails():
    result = run(case("q0_smaller"), environment={"SIGNOFF_VDD": "1.08"})
    assert result.returncode != 0
    assert "vdd" in result.stderr


def test_non_inverting_curve_fails(tmp_path):
    lines = open(case("q0_smaller")).read().splitlines()
    header = lines[1].split()
    column = header.index("qb_out")
    flipped = lines[:2]
    for line in lines[2:]:
        fields = line.split()
        fields[column] = f"{1.0 - float(fields[column]):.10e}"
        flipped.append(" ".join(fields))
    path = tmp_path / "flipped.dat"
    path.write_text("\n".join(flipped) + "\n")
    with pytest.raises(butterfly.ButterflyError, match="not an inverting"):
        butterfly.hold_margins(str(path))


# committed cases

def test_cases_match_generator(tmp_path):
    make_cases.main(str(tmp_path))
    names = sorted(name for name in os.listdir(tmp_path))
    assert names == sorted(name for name in os.listdir(CASES) if name.endswith(".dat"))
    for name in names:
        assert filecmp.cmp(tmp_path / name, os.path.join(CASES, name), shallow=False), name
