import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
SLACK = os.path.join(ROOT, "flow", "slack.tcl")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
FAST_LIB = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib",
                        "sg13g2_stdcell_fast_1p32V_m40C.lib")

sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402


# One net of no capacitance, so the tiny block times on its cells alone. The
# file is written at run time because the project commits no extraction files.
NO_PARASITICS = """*SPEF "IEEE 1481-1998"
*DESIGN "leoretain_ctrl"
*DATE "0"
*VENDOR "none"
*PROGRAM "none"
*VERSION "0"
*DESIGN_FLOW "NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk_n 0
*CONN
*I u_clk_inv:Y O
*I end_toggle:CLK I
*I dout_reg:CLK I
*END
"""


def openroad(script, environment):
    merged = dict(os.environ, FLOW_HOME=FLOW_HOME, **environment)
    return subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", script],
                          capture_output=True, text=True, env=merged, check=False)


@pytest.fixture
def results(tmp_path):
    built = openroad(os.path.join(CASES, "make_tiny.tcl"),
                     {"TINY_NETLIST": os.path.join(CASES, "tiny.v"),
                      "TINY_ODB": str(tmp_path / "6_final.odb")})
    assert built.returncode == 0, built.stdout + built.stderr
    (tmp_path / "6_final.spef").write_text(NO_PARASITICS)
    return tmp_path


def slack(results, report):
    return openroad(SLACK, {"FLOW_RESULTS": str(results), "CORNER_LIB": FAST_LIB,
                            "LEORETAIN_SDC": os.path.join(CASES, "tiny.sdc"),
                            "SLACK_REPORT": str(report)})


def test_known_answer(results, tmp_path):
    report = tmp_path / "slack.txt"
    result = slack(results, report)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures.parse_slack(report.read_text(encoding="utf-8"))
    # By construction in tiny.sdc, with the registers' clock at 0.1 ns:
    # sae falls 0.3 + 2 x 0.5 + 0.2 ns after the registers' falling edge,
    # setup is 10.1 - 0.2 - 8.0 and hold 10.5 - 10.1 - 0.05.
    assert found["sense_release_ns"] == pytest.approx(1.5, abs=1e-3)
    assert found["setup_slack_ns"] == pytest.approx(1.9, abs=1e-3)
    assert found["hold_slack_ns"] == pytest.approx(0.35, abs=1e-3)
    assert found["kit_cells"] == 3
    assert found["kit_cells_dont_touch"] == 3


def test_missing_parasitics_fail(results, tmp_path):
    os.remove(results / "6_final.spef")
    report = tmp_path / "slack.txt"
    result = slack(results, report)
    assert result.returncode != 0
    assert not report.exists()


def test_garbled_parasitics_fail(results, tmp_path):
    (results / "6_final.spef").write_text("*SPEF\n*D_NET clk_n\n", encoding="utf-8")
    report = tmp_path / "slack.txt"
    result = slack(results, report)
    assert result.returncode != 0
    assert not report.exists()
