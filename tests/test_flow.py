# ------------------------------------------------------------------------------
# test_flow.py    readers and figures of the stock flow script
# ------------------------------------------------------------------------------
import importlib.util
import json

import pytest

from sim.spice import ROOT

SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

TIMING = """\
corner slow
worst slack max 0.4120
worst slack min 0.0730
setup violations 0
hold violations 0
slew violations 0
capacitance violations 0
fanout violations 0
"""

# Power of the counted instances at typical (W)
POWER = """\
count registers 144
count logic 150
count clock_buffers 20
count clock_sinks 160
group registers
Internal Switching Leakage Total
--------------------------------------------------------------------
 1.00000e-04 2.00000e-04 1.00000e-08 3.00010e-04 u_serializer.tree_d[0]$_DFF_PN0_
 2.00000e-04 4.00000e-04 1.00000e-08 6.00010e-04 u_serializer.upper[0]$_DFFE_PN0N_
group logic
 1.00000e-04 1.00000e-04 0.00000e+00 2.00000e-04 _1234_
group clock_tree
 8.00000e-04 8.00000e-04 0.00000e+00 1.60000e-03 clkbuf_0_ck250
"""


# ------------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------------
def test_timing_known_answer():
    result = run.parse_timing(TIMING)
    assert result["setup_slack_ns"] == pytest.approx(0.412)
    assert result["hold_slack_ns"] == pytest.approx(0.073)
    assert result["capacitance_violations"] == 0


def test_timing_keeps_the_sign():
    text = TIMING.replace("worst slack max 0.4120", "worst slack max -0.2500")
    assert run.parse_timing(text)["setup_slack_ns"] == pytest.approx(-0.25)


@pytest.mark.parametrize("text", [
    TIMING.replace("worst slack min 0.0730\n", ""),
    TIMING.replace("worst slack max 0.4120", "worst slack max INF"),
    TIMING.replace("worst slack max 0.4120", "worst slack max nan"),
    TIMING + "worst slack max 0.5000\n",
    TIMING.replace("fanout violations 0", "fanout violations"),
    ""])
def test_timing_missing_or_garbled_fails(text):
    with pytest.raises(run.FlowError):
        run.parse_timing(text)


# ------------------------------------------------------------------------------
# Route metrics and derate
# ------------------------------------------------------------------------------
def test_route_known_answer():
    assert run.parse_route(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    assert run.parse_route(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("text", ["", "{", json.dumps({"other": 1}),
                                  json.dumps({"detailedroute__route__drc_errors": "3"}),
                                  json.dumps({"detailedroute__route__drc_errors": -1}),
                                  json.dumps([3])])
def test_route_missing_or_garbled_fails(text):
    with pytest.raises(run.FlowError):
        run.parse_route(text)


def test_size_known_answer():
    text = "die area 163531.3\ncells 3471\n" + TIMING
    assert run.parse_size(text) == (pytest.approx(163531.3), 3471)


@pytest.mark.parametrize("text", ["", TIMING, "die area 163531.3\n",
                                  "die area 0.0\ncells 3471\n",
                                  "die area 1.6e5x\ncells 3471\n",
                                  "die area 163531.3\ncells 3471\ncells 12\n"])
def test_size_missing_or_garbled_fails(text):
    with pytest.raises(run.FlowError):
        run.parse_size(text)


def test_derate_as_the_flow_writes_it():
    sdc = "create_clock -name ck250 -period 4.0000\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert run.parse_derate(sdc) == pytest.approx(5.0)


def test_derate_takes_the_smallest_side():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n"
    assert run.parse_derate(sdc) == pytest.approx(3.0)
    sdc = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    assert run.parse_derate(sdc) == pytest.approx(2.0)


def test_derate_on_cells_alone_leaves_nets_at_zero():
    sdc = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    assert run.parse_derate(sdc) == 0.0
    sdc += "set_timing_derate -early -net_delay 0.9500\nset_timing_derate -late -net_delay 1.0500\n"
    assert run.parse_derate(sdc) == pytest.approx(5.0)


def test_derate_backwards_counts_as_none():
    sdc = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
    assert run.parse_derate(sdc) == pytest.approx(-5.0)


@pytest.mark.parametrize("sdc", ["set_timing_derate -early 0.9x\n",
                                 "set_timing_derate 0.95\n",
                                 "set_timing_derate -early -rise 0.95\n",
                                 "set_timing_derate -late 1.05 [get_cells u1]\n"])
def test_derate_garbled_fails(sdc):
    with pytest.raises(run.FlowError):
        run.parse_derate(sdc)


# ------------------------------------------------------------------------------
# Power and energy
# ------------------------------------------------------------------------------
def test_power_known_answer():
    groups = run.parse_power(POWER)
    assert groups["registers"] == pytest.approx(9.0002e-4)
    assert groups["logic"] == pytest.approx(2.0e-4)
    assert groups["clock_tree"] == pytest.approx(1.6e-3)
    counts = run.parse_counts(POWER)
    assert counts == {"registers": 144, "logic": 150, "clock_buffers": 20, "clock_sinks": 160}


def test_share_counts_the_clock_tree_by_registers():
    groups = run.parse_power(POWER)
    counts = run.parse_counts(POWER)
    # 144 of the 160 registers on the tree take 0.9 of its 1.6 mW
    assert run.share(groups, counts) == pytest.approx(9.0002e-4 + 2.0e-4 + 1.44e-3)


@pytest.mark.parametrize("text", ["", POWER.replace("3.00010e-04", "3.0x010e-04"),
                                  POWER.replace("group logic\n", "group logic\n nan nan nan nan _1_\n"),
                                  POWER.replace("count clock_sinks 160\n", "")])
def test_power_missing_or_garbled_fails(text):
    with pytest.raises(run.FlowError):
        groups = run.parse_power(text)
        run.share(groups, run.parse_counts(text))


def test_energy_per_payload_bit():
    # 16 mW over eight lanes at 2 Gb/s is 1 pJ a bit
    tx, rx = run.energy(16e-3, 8e-3)
    assert tx == pytest.approx(1.0)
    assert rx == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Worst over tiers and corners
# ------------------------------------------------------------------------------
def figures(tx_slow, tx_fast, rx_slow, rx_fast, tx_route=0, rx_route=0):
    def tier(slow, fast, route):
        timing = {corner: {"setup_slack_ns": setup, "hold_slack_ns": hold, "slew_violations": 0,
                           "capacitance_violations": 0, "fanout_violations": 0}
                  for corner, (setup, hold) in (("slow", slow), ("fast", fast))}
        return {"timing": timing, "route_violations": route, "derate_pct": 5.0,
                "serdes_w": 16e-3, "die_area_um2": 1.0e5, "cells": 4000}
    return {"towstack_tx": tier(tx_slow, tx_fast, tx_route),
            "towstack_rx": tier(rx_slow, rx_fast, rx_route)}


def printed(lines):
    values = {}
    for line in lines:
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_tiers_in_both_orders(order):
    tx, rx = ((0.1, 0.3), (0.9, 0.8)), ((0.5, 0.6), (0.7, 0.4))
    if order:
        tx, rx = rx, tx
    values = printed(run.summary(figures(*tx, *rx)))
    assert values["setup_slack_ns"] == pytest.approx(0.1)
    assert values["hold_slack_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_corners_in_both_orders(order):
    slow, fast = (-0.2, 0.05), (0.3, -0.01)
    if order:
        slow, fast = fast, slow
    values = printed(run.summary(figures(slow, fast, (1.0, 1.0), (1.0, 1.0))))
    assert values["setup_slack_ns"] == pytest.approx(-0.2)
    assert values["hold_slack_ns"] == pytest.approx(-0.01)
    assert values["tx_slow_setup_slack_ns"] == pytest.approx(slow[0])


@pytest.mark.parametrize("order", [0, 1])
def test_route_violations_take_the_larger(order):
    routes = (0, 7) if order else (7, 0)
    values = printed(run.summary(figures((1, 1), (1, 1), (1, 1), (1, 1), *routes)))
    assert values["route_violations"] == 7
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["serdes_energy_pj_per_bit"] == pytest.approx(2.0)


def test_missing_corner_fails():
    broken = figures((1, 1), (1, 1), (1, 1), (1, 1))
    del broken["towstack_rx"]["timing"]["fast"]
    with pytest.raises(run.FlowError):
        run.summary(broken)


def test_each_tier_runs_on_one_thread(tmp_path, monkeypatch):
    commands = []

    def fake_run(command, **options):
        commands.append(command)
        return type("Result", (), {"returncode": 0})()
    monkeypatch.setattr(run.subprocess, "run", fake_run)
    monkeypatch.setattr(run, "tool", lambda name: name)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    run.run_tier("towstack_rx", tmp_path / "work")
    assert "NUM_CORES=1" in commands[0]
    assert not any(word.startswith("NUM_CORES=") and word != "NUM_CORES=1" for word in commands[0])


def test_failed_flow_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run.subprocess, "run",
                        lambda command, **options: type("Result", (), {"returncode": 2})())
    monkeypatch.setattr(run, "tool", lambda name: name)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    with pytest.raises(run.FlowError):
        run.run_tier("towstack_tx", tmp_path / "work")


def test_failed_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    def failing(script, env, log):
        raise run.FlowError(f"openroad {script.name} failed")
    monkeypatch.setattr(run, "openroad", failing)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    assert run.main(["--report-only", "--dir", str(tmp_path / "work")]) != 0
    assert "=" not in capsys.readouterr().out
