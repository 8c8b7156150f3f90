import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet_runs")

sys.path.insert(0, os.path.join(ROOT, "analysis"))

import datasheet_plots  # noqa: E402


def test_sweep_sorted_by_temperature_and_last_value_wins():
    points = datasheet_plots.sweep(os.path.join(CASES, "retention"), "i_retention_ua")
    assert points == [(27.0, 0.0125), (70.0, 0.114), (125.0, 0.797241)]


def test_sweep_of_second_figure():
    points = datasheet_plots.sweep(os.path.join(CASES, "retention"), "i_logic_retention_ua")
    assert [current for _, current in points] == [0.31, 1.9, 7.22]


def test_run_that_stopped_fails():
    with pytest.raises(datasheet_plots.RunError, match="no t_access_ns"):
        datasheet_plots.sweep(os.path.join(CASES, "stopped"), "t_access_ns")


def test_missing_folder_fails():
    with pytest.raises(datasheet_plots.RunError):
        datasheet_plots.sweep(os.path.join(CASES, "nothing_here"), "t_access_ns")


def test_worst_sample_is_least_margin():
    margin, run = datasheet_plots.worst_sample(os.path.join(CASES, "hold_snm"))
    assert margin == 127.5
    assert run.name == "ff_hot_vdd_1.08_sample_2"


def test_butterfly_columns_and_garbled_file():
    columns = datasheet_plots.read_butterfly(os.path.join(ROOT, "tests", "cases", "q0_smaller.dat"))
    assert len(columns["q_in"]) == len(columns["qb_out"]) > 10
    with pytest.raises(datasheet_plots.RunError):
        datasheet_plots.read_butterfly(os.path.join(ROOT, "tests", "cases", "headerless.dat"))
