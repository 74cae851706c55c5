"""The flow bench's report readers on known and garbled reports."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def metrics():
    return json.loads((CASES / "flow_route.json").read_text())


def sta_log():
    return (CASES / "flow_sta_slow.log").read_text()


# Router reports

def test_route_drc_known_answer():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.route_drc_count(report, metrics()) == 3


def test_route_drc_clean_report_is_empty():
    clean = dict(metrics(), detailedroute__route__drc_errors=0)
    assert flow.route_drc_count("", clean) == 0


def test_route_drc_report_and_metrics_must_agree():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.ReportError):
        flow.route_drc_count(report.split("violation type: EOL")[0], metrics())


def test_route_drc_needs_its_metric():
    with pytest.raises(flow.ReportError):
        flow.route_drc_count("", {})


def test_antenna_takes_the_last_check():
    log = (CASES / "flow_route.log").read_text()
    assert flow.antenna_count(log, metrics()) == 1


def test_antenna_without_a_check_fails():
    with pytest.raises(flow.ReportError):
        flow.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n", metrics())


# Timing output

def test_timing_known_answer():
    figures = flow.timing_figures(sta_log())
    assert figures == {"setup_slack_ns": 9.6283, "hold_slack_ns": 0.4149,
                       "cells": 1881, "core_area_um2": 47263.3}


def test_timing_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.timing_figures((CASES / "flow_sta_garbled.log").read_text())


def test_timing_unannotated_net_fails():
    text = sta_log().replace(" clkload9/Y\n", " _1234_/Y\n")
    with pytest.raises(flow.ReportError, match="no parasitics"):
        flow.timing_figures(text)


def test_timing_constraint_warning_fails():
    text = sta_log().replace("begin check_setup\n",
                             "begin check_setup\nWarning: There is 1 unclocked register/latch pin.\n")
    with pytest.raises(flow.ReportError, match="check_setup"):
        flow.timing_figures(text)


def test_timing_without_the_clock_gate_fails():
    text = sta_log().replace("cell sg13g2_and2_2", "cell sg13g2_nand2_1")
    with pytest.raises(flow.ReportError, match="clock gate"):
        flow.timing_figures(text)


def test_timing_register_left_off_both_trees_fails():
    text = sta_log().replace("gated 179", "gated 178")
    with pytest.raises(flow.ReportError):
        flow.timing_figures(text)


def test_timing_figure_printed_twice_fails():
    text = sta_log() + "hold_slack_ns = 0.5\n"
    with pytest.raises(flow.ReportError):
        flow.timing_figures(text)


# KLayout results database

def test_drc_known_answer():
    assert flow.drc_count(CASES / "flow_drc_report.xml") == (2, 2)


def test_drc_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_count(CASES / "flow_drc_garbled.xml")


def test_drc_missing_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.drc_count(tmp_path / "none.lyrdb")
