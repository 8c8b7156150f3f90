import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
SCRIPT = os.path.join(ROOT, "flow", "figures.py")

sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run_folder(tmp_path, slow="slack_slow.txt", fast="slack_fast.txt"):
    for corner, name in (("slow", slow), ("fast", fast)):
        with open(case(name), encoding="utf-8") as source:
            (tmp_path / f"slack_{corner}.txt").write_text(source.read(), encoding="utf-8")
    return str(tmp_path)


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments],
                          capture_output=True, text=True, check=False)


@pytest.fixture
def three_kit_cells(monkeypatch):
    # the case netlists hold three kit cells besides u_clk_inv
    monkeypatch.setattr(figures, "KIT_CELLS", 3)


# known answer

def test_figures_of_run(tmp_path, three_kit_cells):
    lines = figures.figures_of_run(run_folder(tmp_path), case("route.log"),
                                   case("synth.v"), case("final.v"))
    assert lines == [
        "setup_slack_slow_ns = 1.2500",
        "hold_slack_slow_ns = -0.0400",
        "setup_slack_fast_ns = 3.1000",
        "hold_slack_fast_ns = 0.0700",
        "violations = 2",
    ]


def test_last_router_iteration_counts():
    with open(case("route.log"), encoding="utf-8") as log:
        assert figures.parse_violations(log.read()) == 2


def test_kit_cells_leave_out_clock_inverter_and_core():
    with open(case("synth.v"), encoding="utf-8") as netlist:
        cells = figures.kit_cells(netlist.read())
    assert cells == {
        "u_pre_ready": "sg13g2_dlygate4sd3_1",
        "g_row[0].u_ren": "sg13g2_and2_1",
        "g_sa_q[3].u_load": "sg13g2_inv_1",
    }


def test_main_prints_figures(tmp_path, three_kit_cells, capsys):
    status = figures.main([run_folder(tmp_path), case("route.log"), case("synth.v"),
                           case("final.v")])
    output = capsys.readouterr().out
    assert status == 0
    assert output.splitlines()[0] == "setup_slack_slow_ns = 1.2500"
    assert output.splitlines()[-1] == "violations = 2"


# missing or garbled input

def test_missing_report_fails(tmp_path, three_kit_cells, capsys):
    status = figures.main([str(tmp_path), case("route.log"), case("synth.v"), case("final.v")])
    captured = capsys.readouterr()
    assert status == 1
    assert "cannot read" in captured.err
    assert captured.out == ""


def test_script_without_run_fails(tmp_path):
    missing = str(tmp_path / "missing")
    result = run(missing, missing, missing, missing)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["slack_garbled.txt", "slack_no_hold.txt"])
def test_garbled_slack_fails(tmp_path, three_kit_cells, name):
    with pytest.raises(figures.FigureError):
        figures.figures_of_run(run_folder(tmp_path, fast=name), case("route.log"),
                               case("synth.v"), case("final.v"))


def test_cut_route_log_fails(tmp_path, three_kit_cells):
    with pytest.raises(figures.FigureError, match="router violation count"):
        figures.figures_of_run(run_folder(tmp_path), case("route_cut.log"),
                               case("synth.v"), case("final.v"))


def test_swapped_kit_cell_fails(tmp_path, three_kit_cells):
    with pytest.raises(figures.FigureError, match="g_row\\[0\\].u_ren"):
        figures.figures_of_run(run_folder(tmp_path), case("route.log"),
                               case("synth.v"), case("final_swapped.v"))


def test_loose_kit_cell_fails(tmp_path, three_kit_cells):
    with pytest.raises(figures.FigureError, match="dont_touch"):
        figures.figures_of_run(run_folder(tmp_path, slow="slack_loose_cells.txt"),
                               case("route.log"), case("synth.v"), case("final.v"))


def test_early_sense_release_fails(tmp_path, three_kit_cells):
    with pytest.raises(figures.FigureError, match="sa_q hold budget"):
        figures.figures_of_run(run_folder(tmp_path, fast="slack_early_release.txt"),
                               case("route.log"), case("synth.v"), case("final.v"))
