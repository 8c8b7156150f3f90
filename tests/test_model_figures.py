import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_figures as figures  # noqa: E402

NAMES = ["t_wl_ns", "t_sense_delay_ns", "t_latch_ns", "q_sense_fc"]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_read_path_log():
    found = figures.parse_figures(read("model_read_path.log"), NAMES)
    assert found == {"t_wl_ns": 0.25, "t_sense_delay_ns": 1.75, "t_latch_ns": 0.125, "q_sense_fc": 310.5}


@pytest.mark.parametrize("name", ["model_garbled.log", "model_truncated.log"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        figures.parse_figures(read(name), NAMES)


def test_nan_and_repeat_fail():
    with pytest.raises(ValueError):
        figures.parse_figures("t_wl_ns = nan\n", ["t_wl_ns"])
    with pytest.raises(ValueError):
        figures.parse_figures("t_wl_ns = 0.2\nt_wl_ns = 0.3\n", ["t_wl_ns"])


def test_access_equation():
    # 20 fF x 285 mV / 19 uA = 0.3 ns of development
    develop = figures.develop_ns(20.0, 285.0, 19.0)
    assert develop == pytest.approx(0.3)
    # the sense delay is later than word line plus development
    assert figures.access_ns(0.25, develop, 1.75, 0.125) == pytest.approx(1.875)
    # a slow bitline is later than the sense delay
    assert figures.access_ns(0.25, 2.0, 1.75, 0.125) == pytest.approx(2.375)
    with pytest.raises(ValueError):
        figures.develop_ns(20.0, 285.0, -19.0)


def test_access_error():
    assert figures.access_error_pct(1.9, 2.0) == pytest.approx(5.0)
    assert figures.access_error_pct(2.1, 2.0) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        figures.access_error_pct(2.0, 0.0)


def test_leakage_decade():
    # ten times the current over 40 C
    assert figures.leakage_decade_c(100.0, 27.0, 1000.0, 67.0) == pytest.approx(40.0)
    # twice the current over 20 C
    assert figures.leakage_decade_c(1.0, 27.0, 2.0, 47.0) == pytest.approx(66.44, abs=0.01)
    with pytest.raises(ValueError):
        figures.leakage_decade_c(1000.0, 27.0, 100.0, 67.0)


def test_read_path_trace():
    import run_model

    lines = run_model.read_path_lines(os.path.join(CASES, "model_logic.spice"))
    cells = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
    assert [name for name in cells if "sense_delay" in name] == ["xg_sense_delay_0_u_cell", "xg_sense_delay_1_u_cell"]
    assert cells["xu_sae_buf"][:2] == ["sae", "sense_delay_2"]
    # the selected row is enabled, the other held off, the replica gate tied high
    assert cells["xg_row_0_u_ren"][:3] == ["ren_row_0", "read_go", "vddd"]
    assert cells["xg_row_1_u_ren"][:3] == ["ren_row_1", "read_go", "vss"]
    assert cells["xu_rep_ren"][:3] == ["rep_ren", "read_go", "vddd"]
    # read_go's driver takes the stimulus on its first input, pre_b's buffer on its only one
    assert cells["xu_read_go"][:3] == ["read_go", "go_in", "vddd"]
    assert cells["xu_pre_b_buf"][:2] == ["pre_b", "pre_in"]
    assert "xu_pre_ready" not in cells


def test_read_path_without_sae_fails():
    import run_model

    with pytest.raises(run_model.BenchError):
        run_model.read_path_lines(os.path.join(CASES, "model_logic_no_sae.spice"))
