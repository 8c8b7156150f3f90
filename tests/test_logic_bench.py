import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "rtl", "bench", "run_logic.py")

sys.path.insert(0, os.path.join(ROOT, "rtl", "bench"))

import run_logic  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name + ".log")) as log:
        return log.read()


def test_counts_of_each_bench():
    bench = run_logic.read_counts(case("logic_ctrl_bench"), run_logic.BENCHES["ctrl_bench"])
    reset = run_logic.read_counts(case("logic_reset_bench"), run_logic.BENCHES["reset_bench"])
    assert bench == {"checks": 1573, "failures": 4}
    assert reset == {"checks": 21, "failures": 2, "reset_unknowns": 16}


def test_counts_add_up():
    bench = run_logic.read_counts(case("logic_ctrl_bench"), run_logic.BENCHES["ctrl_bench"])
    reset = run_logic.read_counts(case("logic_reset_bench"), run_logic.BENCHES["reset_bench"])
    assert run_logic.combine([("ctrl_bench", bench), ("reset_bench", reset)]) == {
        "failures": 6, "checks": 1594, "reset_unknowns": 16}
    assert run_logic.combine([("ctrl_bench", bench), ("reset_bench", reset),
                              ("ctrl_bench", bench), ("reset_bench", reset)]) == {
        "failures": 12, "checks": 3188, "reset_unknowns": 32}


@pytest.mark.parametrize("name", ["logic_missing", "logic_garbled", "logic_negative", "logic_twice"])
def test_bad_log_fails(name):
    with pytest.raises(run_logic.BenchError):
        run_logic.read_counts(case(name), run_logic.BENCHES["ctrl_bench"])


def test_reset_count_required():
    with pytest.raises(run_logic.BenchError):
        run_logic.read_counts(case("logic_ctrl_bench"), run_logic.BENCHES["reset_bench"])


def test_missing_model_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, SCRIPT, "--out", str(tmp_path), "--model", str(tmp_path / "none.sv")],
        capture_output=True, text=True, cwd=ROOT, check=False)
    assert result.returncode != 0
    assert " = " not in result.stdout
