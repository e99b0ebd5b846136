# ------------------------------------------------------------------------------
# test_lane.py    trim search, stimulus and bit order of the lane bench
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from sim import bitorder, lane


def comparator(threshold):
    """dout in cal mode is high below the code that corrects the offset."""
    return [code < threshold for code in range(32)]


@pytest.mark.parametrize("threshold, expected", [(16, 15), (1, 0), (31, 30), (9, 8)])
def test_search_lands_below_the_flip(threshold, expected):
    assert lane.binary_search(comparator(threshold)) == expected


def test_search_keeps_both_end_codes():
    assert lane.binary_search([True] * 32) == 31
    assert lane.binary_search([False] * 32) == 0


def test_search_direction_is_not_swapped():
    # dout high means raise the code: an inverted table must give another answer
    table = comparator(20)
    assert lane.binary_search(table) == 19
    assert lane.binary_search([not high for high in table]) != 19


def test_trim_bits_are_msb_first():
    assert lane.trim_bits(16) == "hi 0 0 0 0"
    assert lane.trim_bits(1) == "0 0 0 0 hi"


def pwl_points(text):
    numbers = re.findall(r"[-+0-9.e]+|\{vdd\}", text[4:-1])
    return list(zip(numbers[0::2], numbers[1::2]))


def test_data_pwl_edges_at_launch_times():
    points = pwl_points(lane.data_pwl([0, 1, 1, 0], 1e-9, 4e-9))
    times = [float(t) for t, _ in points[1:]]
    assert times == pytest.approx([5e-9, 5e-9 + lane.EDGE, 13e-9, 13e-9 + lane.EDGE])
    assert points[0][1] == "0" and points[2][1] == "{vdd}" and points[4][1] == "0"


def test_clock_pwl_period_and_polarity():
    rising = pwl_points(lane.clock_pwl(0.25e-9, 3e-9))
    falling = pwl_points(lane.clock_pwl(0.25e-9, 3e-9, invert=True))
    assert float(rising[1][0]) == pytest.approx(0.25e-9)
    assert rising[2][1] == "{vdd}" and falling[2][1] == "0"
    assert float(rising[3][0]) - float(rising[1][0]) == pytest.approx(lane.PERIOD / 2)


def test_bit_order_round_trip():
    serial = list(np.random.default_rng(1).integers(0, 2, 64))
    streams = bitorder.to_tree_inputs(serial)
    outputs = {f"q{k}": streams[f"d{k}"] for k in range(8)}
    assert bitorder.from_demux_outputs(outputs) == serial
