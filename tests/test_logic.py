# ------------------------------------------------------------------------------
# test_logic.py    logic bench log parser and calibration on the model
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import bitorder, logic, training_plot
from sim.spice import ROOT

PASSING = """\
case clean: model on its nominal parameters with the plusargs given
case clean: step 1 cycles 26 timeout 32
case clean: step 2 cycles 115 timeout 157
case clean: words compared 127 wrong 0
towstack_checks: SAMPLER_WINDOW armed 250146 fired 0 disarmed lanes 0x000
case clean: checks armed 253690 fired 0
case clean: pass
"""

FAILING = """\
case two_dead: step 6 cycles 175 timeout 240
case two_dead: miss: error code 6 (STATUS 0x0021)
case two_dead: miss: two dead lanes counted in STATUS
case two_dead: checks armed 12 fired 3
case two_dead: FAIL (2 misses)
"""


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------
def test_passing_log():
    result = logic.parse_case(PASSING, "clean")
    assert result["passed"]
    assert result["armed"] == 253690 and result["fired"] == 0
    assert result["steps"] == [(1, 26, 32), (2, 115, 157)]
    assert result["misses"] == []


def test_failing_log():
    result = logic.parse_case(FAILING, "two_dead")
    assert not result["passed"]
    assert result["fired"] == 3
    assert len(result["misses"]) == 2


def test_verdict_of_another_case_is_not_taken():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case(PASSING, "two_dead")


@pytest.mark.parametrize("text", ["", PASSING.replace("case clean: pass\n", ""),
                                  PASSING.replace("case clean: pass", "case clean: pa"),
                                  PASSING + "case clean: pass\n",
                                  PASSING.replace("checks armed 253690 fired 0", "checks armed")])
def test_garbled_or_missing_log_fails(text):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_case(text, "clean")


def test_reset_count():
    assert logic.parse_reset("case reset: pass\nreset_unknown_outputs = 3\n") == 3
    with pytest.raises(logic.LogicBenchError):
        logic.parse_reset("case reset: pass\n")


def test_plusarg_names_are_checked():
    assert logic.plusargs({"fe_offset_mv_3": 4.2, "lane": 3}) == ["+fe_offset_mv_3=4.2", "+lane=3"]
    assert logic.plusargs({"trim_step_mv": np.float64(2.5), "tx_div_state": np.int64(2)}) == \
        ["+trim_step_mv=2.5", "+tx_div_state=2"]
    with pytest.raises(logic.LogicBenchError):
        logic.plusargs({"bad name": 1})
    with pytest.raises(logic.LogicBenchError):
        logic.plusargs({"swing_mv": "400"})


# ------------------------------------------------------------------------------
# Calibration on the model
# ------------------------------------------------------------------------------
# Code c is the largest with offset + (c - 15.5) * step below zero: 20 mV at
# 3.125 mV a step gives 9 (12 with twice the step, 21 with the sign swapped),
# -20 mV gives 21, and -60 mV lies beyond code 31.
def test_calibrate_finds_known_codes(tmp_path):
    params = {"fe_offset_mv_2": 20.0, "fe_offset_mv_5": -20.0, "fe_offset_mv_9": 39.0,
              "fe_offset_mv_8": -60.0, "trim_step_mv": 3.125, "trim_zero_code": 15.5}
    found = logic.calibrate(params, tmp_path)
    assert found["codes"] == [15, 15, 9, 15, 15, 21, 15, 15, 31, 3]
    assert found["cal_fail"] == [False] * 8 + [True, False]


def test_calibrate_follows_the_step(tmp_path):
    found = logic.calibrate({"fe_offset_mv_2": 20.0, "trim_step_mv": 2.5}, tmp_path)
    assert found["codes"][2] == 7


# ------------------------------------------------------------------------------
# Training trace
# ------------------------------------------------------------------------------
TRACE = """\
# time_ns step ready failed fe_cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 lane_err
202.740 0 0 0 000 16 16 16 16 16 16 16 16 16 16 1ff
1476.740 2 0 0 3ff 8 16 16 16 16 16 16 16 16 16 1ff
13000.000 8 1 0 000 25 23 20 18 15 12 10 7 5 14 008
"""


def test_trace_is_read(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE)
    rows = training_plot.read_trace(path)
    assert len(rows) == 3
    assert rows[1]["fe_cal"] == 0x3FF and rows[1]["trim0"] == 8
    assert rows[2]["lane_err"] == 0x008 and rows[2]["ready"] == 1 and rows[2]["trim9"] == 14


@pytest.mark.parametrize("text", ["", "# header only\n", TRACE.replace(" 1ff\n", "\n", 1),
                                  TRACE.replace("1476.740 2 0 0 3ff", "1476.740 2 0 0 xxx")])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        training_plot.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        training_plot.read_trace(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Bit-order package
# ------------------------------------------------------------------------------
def test_bitorder_package_is_the_committed_one():
    text = bitorder.sv_package()
    assert text == (ROOT / "rtl/towstack_bitorder_pkg.sv").read_text()
    assert "localparam int WORD = 8;" in text
    assert "      5: return 5;" in text


def test_bitorder_package_refuses_a_table_that_is_no_permutation(monkeypatch):
    monkeypatch.setattr(bitorder, "TX_INPUT", ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d6"])
    with pytest.raises(ValueError):
        bitorder.sv_package()


def test_bitorder_check_fails_on_a_changed_copy(tmp_path):
    path = tmp_path / "towstack_bitorder_pkg.sv"
    assert bitorder.main(["--sv", str(path)]) == 0
    assert bitorder.main(["--sv", str(path), "--check"]) == 0
    path.write_text(path.read_text().replace("5: return 5;", "5: return 6;"))
    assert bitorder.main(["--sv", str(path), "--check"]) == 1
