# ------------------------------------------------------------------------------
# test_lane.py    front-end parameters, codes, stimulus, bit rate and bit order
# ------------------------------------------------------------------------------
import re
import sys

import numpy as np
import pytest

from sim import bitorder, crossed, lane, spice


# ------------------------------------------------------------------------------
# Front end at typical into the model's parameters
# ------------------------------------------------------------------------------
def frontend_table(offset_mv, step_mv=2.6, zero=15.5, gain=2.7, trip_mv=3.0, reference=0.2):
    """Table of a front end whose threshold is reference + offset + (code - zero) * step."""
    codes = np.arange(32)
    shift = (offset_mv + (codes - zero) * step_mv) * 1e-3
    cal_diff = trip_mv * 1e-3 - gain * shift
    return lane.FrontEndTable(cal_high=list(cal_diff > trip_mv * 1e-3), cal_diff=list(cal_diff),
                              threshold=list(reference + shift + step_mv * 0.5e-3),
                              trip_diff=[trip_mv * 1e-3] * 32)


@pytest.mark.parametrize("offset_mv", [1.15, -7.3, 23.0, -38.0])
def test_offset_and_step_are_recovered(offset_mv):
    found = lane.model_parameters(frontend_table(offset_mv))
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=1e-6)
    assert found["trim_step_mv"] == pytest.approx(2.6, rel=1e-9)
    assert found["trim_zero_code"] == 15.5


def test_offset_sign_and_order_are_kept():
    low, high = (lane.model_parameters(frontend_table(value))["offset_mv"] for value in (-5.0, 9.0))
    assert low == pytest.approx(-5.0) and high == pytest.approx(9.0)
    high, low = (lane.model_parameters(frontend_table(value))["offset_mv"] for value in (9.0, -5.0))
    assert low == pytest.approx(-5.0) and high == pytest.approx(9.0)


def test_converter_offset_is_part_of_the_offset():
    # a converter that trips 5.4 mV later at a gain of 2.7 adds 2 mV at the input
    table = frontend_table(4.0, trip_mv=3.0)
    shifted = table._replace(trip_diff=[8.4e-3] * 32)
    assert lane.model_parameters(shifted)["offset_mv"] == pytest.approx(6.0, abs=1e-6)


def test_step_of_twice_the_slope_is_seen():
    assert lane.model_parameters(frontend_table(0.0, step_mv=5.2))["trim_step_mv"] == pytest.approx(5.2)


@pytest.mark.parametrize("garble", ["no_flip", "two_flips", "swapped", "falling_threshold", "nan", "short"])
def test_garbled_frontend_table_fails(garble):
    table = frontend_table(3.0)
    if garble == "no_flip":
        table = table._replace(cal_high=[True] * 32)
    elif garble == "two_flips":
        table = table._replace(cal_high=[True] * 10 + [False] * 10 + [True] * 12)
    elif garble == "swapped":
        table = table._replace(cal_high=[not high for high in table.cal_high])
    elif garble == "falling_threshold":
        table = table._replace(threshold=table.threshold[::-1])
    elif garble == "nan":
        table = table._replace(cal_diff=[float("nan")] + table.cal_diff[1:])
    else:
        table = table._replace(threshold=table.threshold[:31])
    with pytest.raises(lane.LaneError):
        lane.model_parameters(table)


def test_cal_sign_disagreeing_with_the_trip_fails():
    # dout flips at 15/16 while outp - outn meets the trip near code 10
    table = frontend_table(3.0)
    moved = frontend_table(-10.0)
    with pytest.raises(lane.LaneError):
        lane.model_parameters(table._replace(cal_diff=moved.cal_diff))


# ------------------------------------------------------------------------------
# Pad sweep in windows at typical
# ------------------------------------------------------------------------------
def ramps(pad, thresholds, vdd=1.2, span=1e-3):
    """dout rising linearly through vdd/2 at each threshold over +-span, and outp - outn of slope 2."""
    pad = np.asarray(pad, dtype=float)
    douts = [np.clip(vdd / 2 + (pad - at) / span * vdd / 2, 0, vdd) for at in thresholds]
    diffs = [2 * (pad - at) + 3e-3 for at in thresholds]
    return douts, diffs


def coarse_pad():
    start, stop, step = lane.PAD_SWEEP
    return start + lane.COARSE * step * np.arange(round((stop - start) / (lane.COARSE * step)) + 1)


THRESHOLDS = 0.1412 + 3.587e-3 * np.arange(32)


def test_windows_hold_each_threshold_on_the_sweep_grid():
    start, _, step = lane.PAD_SWEEP
    lows = lane.windows([coarse_pad()] * 32, ramps(coarse_pad(), THRESHOLDS)[0], 1.2)
    for low, at in zip(lows, THRESHOLDS):
        assert (low - start) / step == pytest.approx(round((low - start) / step), abs=1e-6)
        assert low + lane.COARSE * step / 2 <= at <= low + 1.5 * lane.COARSE * step


def window_sweeps(lows, points=2 * lane.COARSE + 1):
    pads = [low + lane.PAD_SWEEP[2] * np.arange(points) for low in lows]
    douts, diffs = zip(*(ramps(pad, [at]) for pad, at in zip(pads, THRESHOLDS)))
    return pads, [d[0] for d in douts], [d[0] for d in diffs]


def test_window_thresholds_and_trip_are_read_at_the_windows():
    lows = lane.windows([coarse_pad()] * 32, ramps(coarse_pad(), THRESHOLDS)[0], 1.2)
    threshold, trip = lane.window_thresholds(*window_sweeps(lows), 1.2)
    assert threshold == pytest.approx(list(THRESHOLDS), abs=1e-9)
    assert trip == pytest.approx([3e-3] * 32, abs=1e-9)


@pytest.mark.parametrize("garble", ["two_flips", "falling", "none"])
def test_garbled_coarse_sweep_fails(garble):
    douts = ramps(coarse_pad(), THRESHOLDS)[0]
    if garble == "two_flips":
        douts[7] = np.where(coarse_pad() > 0.3, 0.0, douts[7])
    elif garble == "falling":
        douts[7] = 1.2 - douts[7]
    else:
        douts[7] = np.zeros_like(douts[7])
    with pytest.raises(lane.LaneError):
        lane.windows([coarse_pad()] * 32, douts, 1.2)


@pytest.mark.parametrize("garble", ["missed", "short", "falling", "missing"])
def test_garbled_window_sweep_fails(garble):
    lows = lane.windows([coarse_pad()] * 32, ramps(coarse_pad(), THRESHOLDS)[0], 1.2)
    if garble == "missed":
        lows[5] += 12e-3
    pads, douts, diffs = window_sweeps(lows, lane.COARSE if garble == "short" else 2 * lane.COARSE + 1)
    if garble == "falling":
        douts[5] = 1.2 - douts[5]
    if garble == "missing":
        pads, douts, diffs = pads[:31], douts[:31], diffs[:31]
    with pytest.raises(lane.LaneError):
        lane.window_thresholds(pads, douts, diffs, 1.2)


def test_cal_levels_are_read_by_code():
    log = "".join(f"cal_code {code}\nv(dout) = {1.2 if code < 16 else 2e-8}\n"
                  f"v(outp)-v(outn) = {(15.5 - code) * 1e-3}\n" for code in reversed(range(32)))
    high, diff = lane.cal_levels(log, 1.2)
    assert high == [True] * 16 + [False] * 16
    assert diff[3] == pytest.approx(12.5e-3) and diff[20] == pytest.approx(-4.5e-3)


@pytest.mark.parametrize("garble", ["missing", "between"])
def test_garbled_cal_levels_fail(garble):
    log = "".join(f"cal_code {code}\nv(dout) = 1.2\nv(outp)-v(outn) = 0.01\n" for code in range(32))
    log = log.replace("cal_code 9\nv(dout) = 1.2", "cal_code 9\n" if garble == "missing" else
                      "cal_code 9\nv(dout) = 0.6")
    with pytest.raises(lane.LaneError):
        lane.cal_levels(log, 1.2)


def test_deck_sets_each_codes_bits_and_window():
    lows = [0.1 + 0.001 * code for code in range(32)]
    deck = lane.frontend_deck("* cells", lows)
    # code 11 is 01011, MSB first
    assert ("alter vtrim4 = 0\nalter vtrim3 = 1.2\nalter vtrim2 = 0\nalter vtrim1 = 1.2\nalter vtrim0 = 1.2\n"
            "dc Vpad 0.11100 0.11900 0.00025\nwrite window11.raw") in deck
    cal = lane.frontend_deck("* cells")
    first = cal[cal.index(".control"):cal.index("cal_code 1\n")]
    assert first.index("alter vcal = 1.2") < first.index("\nop\n") < first.index("alter vcal = 0") \
        < first.index("dc Vpad 0.08 0.32 0.00400")


@pytest.mark.parametrize("ui, model", [(None, True), (500e-12, True), (400e-12, False)])
def test_block_runs_for_the_model_only_at_their_own_unit_interval(ui, model, monkeypatch):
    from sim import blocks
    asked = []
    monkeypatch.setattr(blocks, "characterise", lambda header, cells, folder, model: asked.append(model) or {})
    lane.block_figures("* tt", "* cells", "folder", ui)
    assert asked == [model]


def test_plusargs_name_every_front_end():
    params = lane.logic_plusargs({"offset_mv": np.float64(-2.5), "trim_step_mv": 2.6, "trim_zero_code": 15.5})
    assert [params[f"fe_offset_mv_{n}"] for n in range(10)] == [-2.5] * 10
    assert params["trim_step_mv"] == 2.6 and params["trim_zero_code"] == 15.5
    # plusargs are written with repr, which must give a bare number
    assert all(type(value) is float for value in params.values())


# ------------------------------------------------------------------------------
# Codes from the logic's calibration on the model
# ------------------------------------------------------------------------------
def comparator_offset(threshold, step_mv=2.6, zero=15.5):
    """Offset whose cal-mode dout is high for every code below threshold."""
    return (zero - (threshold - 0.5)) * step_mv


def calibrated(offsets, folder, step_mv=2.6):
    params = {f"fe_offset_mv_{n}": offsets[n] for n in range(10)}
    params.update(trim_step_mv=step_mv, trim_zero_code=15.5)
    return lane.logic_codes(params, folder)


def test_logic_search_lands_below_the_flip(tmp_path):
    # one calibration of all front ends at once: flips at 16, 1, 31 and 9
    offsets = [0.0] * 10
    for lane_name, threshold in (("d2", 16), ("d3", 1), ("d4", 31), ("c", 9)):
        offsets[lane.LOGIC_INDEX[lane_name]] = comparator_offset(threshold)
    assert calibrated(offsets, tmp_path) == {"d2": 15, "d3": 0, "d4": 30, "c": 8}


def test_logic_search_direction_is_not_swapped(tmp_path):
    # unequal offsets on d3 and the clock lane, in both orders
    offsets = [0.0] * 10
    offsets[3], offsets[9] = comparator_offset(20), comparator_offset(6)
    codes = calibrated(offsets, tmp_path / "a")
    assert (codes["d3"], codes["c"]) == (19, 5)
    offsets[3], offsets[9] = offsets[9], offsets[3]
    codes = calibrated(offsets, tmp_path / "b")
    assert (codes["d3"], codes["c"]) == (5, 19)


@pytest.mark.parametrize("offset_mv", [60.0, -60.0])
def test_logic_failure_outside_the_trim_stops_the_lane(offset_mv, tmp_path):
    offsets = [0.0] * 10
    offsets[9] = offset_mv
    with pytest.raises(lane.LaneError, match="failed on front ends c"):
        calibrated(offsets, tmp_path)


class StandIn:
    """Calibration result of a fixed shape, for the lane's checks of what it is handed."""

    def __init__(self, result):
        self.result = result

    def calibrate(self, params, folder):
        return self.result


@pytest.mark.parametrize("result", [
    {"codes": [15] * 9, "cal_fail": [False] * 10},
    {"codes": [15] * 9 + [32], "cal_fail": [False] * 10},
    {"codes": [15] * 9 + [15.0], "cal_fail": [False] * 10},
    {"codes": [15] * 10},
    {"codes": [15] * 10, "cal_fail": [False] * 3 + [True] + [False] * 6},
])
def test_garbled_or_failed_calibration_stops_the_lane(result, monkeypatch, tmp_path):
    import sim
    stand_in = StandIn(result)
    monkeypatch.setattr(sim, "logic", stand_in, raising=False)
    monkeypatch.setitem(sys.modules, "sim.logic", stand_in)
    with pytest.raises(lane.LaneError):
        lane.logic_codes({}, tmp_path)


def test_codes_map_to_the_deck_front_ends(monkeypatch, tmp_path):
    import sim
    stand_in = StandIn({"codes": list(range(10, 20)), "cal_fail": [True, True] + [False] * 3 + [True] * 4 + [False]})
    monkeypatch.setattr(sim, "logic", stand_in, raising=False)
    monkeypatch.setitem(sys.modules, "sim.logic", stand_in)
    assert lane.logic_codes({}, tmp_path) == {"d2": 12, "d3": 13, "d4": 14, "c": 19}


# ------------------------------------------------------------------------------
# Leaf clock high time
# ------------------------------------------------------------------------------
def test_high_time_of_a_known_duty():
    rises = np.arange(10) * 1e-9
    assert lane.high_time(rises, rises + 0.46e-9) == pytest.approx(0.46e-9)
    assert lane.high_time(rises, rises + 0.54e-9) == pytest.approx(0.54e-9)


def test_high_time_starting_high_skips_the_first_fall():
    rises = 0.3e-9 + np.arange(5) * 1e-9
    falls = np.arange(6) * 1e-9
    assert lane.high_time(rises, falls) == pytest.approx(0.7e-9)


def test_high_time_of_a_garbled_clock_fails():
    with pytest.raises(lane.LaneError):
        lane.high_time([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(lane.LaneError):
        lane.high_time([0.0, 0.2e-9, 1e-9], [0.5e-9, 1.5e-9])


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
    rising = pwl_points(lane.clock_pwl(0.25e-9, 3e-9, 1e-9))
    falling = pwl_points(lane.clock_pwl(0.25e-9, 3e-9, 1e-9, invert=True))
    assert float(rising[1][0]) == pytest.approx(0.25e-9)
    assert rising[2][1] == "{vdd}" and falling[2][1] == "0"
    assert float(rising[3][0]) - float(rising[1][0]) == pytest.approx(0.5e-9)


def test_aggressors_are_b_sources_on_their_own_pwl_points():
    timing = lane.bench_timing()
    plan = lane.lane_plan(timing)
    deck = lane.lane_deck("* header", "", dict.fromkeys(lane.LOGIC_INDEX, 15), plan)
    for name in ("d2", "d4"):
        line = next(line for line in deck.splitlines() if line.startswith(f"Bagg_{name} "))
        values = line.partition(" V = pwl(time, ")[2][:-1].split(", ")
        waveform = lane.data_pwl(plan["serial"][name], timing.aggressor, timing.ui)
        assert list(zip(values[0::2], values[1::2])) == pwl_points(waveform)
    assert not re.search(r"^Vagg_", deck, re.M)
    # the clocks keep the breakpoints that resolve the transistors' edges
    assert re.search(r"^Vsi si vss_lower pwl\(", deck, re.M)


def test_bit_order_round_trip():
    serial = list(np.random.default_rng(1).integers(0, 2, 64))
    streams = bitorder.to_tree_inputs(serial)
    outputs = {f"q{k}": streams[f"d{k}"] for k in range(8)}
    assert bitorder.from_demux_outputs(outputs) == serial


# ------------------------------------------------------------------------------
# Bit rate
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rate, ui, period, word_time", [(2.0, 500e-12, 1.0e-9, 4.0e-9),
                                                         (2.5, 400e-12, 0.8e-9, 3.2e-9)])
def test_clock_period_and_word_time_follow_the_rate(rate, ui, period, word_time):
    timing = lane.bench_timing(rate)
    assert (timing.ui, timing.period, timing.word_time) == pytest.approx((ui, period, word_time), rel=1e-12)


def test_default_rate_is_the_links_own():
    assert lane.bench_timing() == lane.bench_timing(2.0)
    assert lane.bench_timing(2.5) != lane.bench_timing(2.0)


@pytest.mark.parametrize("rate", [3.0, 2.4, 1.0, 0.0, -2.5, float("nan"), float("inf")])
def test_rate_that_cannot_be_served_fails(rate):
    with pytest.raises(lane.LaneError, match="serves 2 and 2.5 Gb/s"):
        lane.bench_timing(rate)


def test_unserved_or_garbled_rate_stops_the_bench_before_any_run(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.main(["--rate", "3", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit):
        lane.main(["--rate", "2,5", "--dir", str(tmp_path)])
    # the moved clock code is judged against the link model, which runs at 2 Gb/s
    with pytest.raises(SystemExit):
        lane.main(["--rate", "2.5", "--clock-code-offset", "4", "--dir", str(tmp_path)])
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("rate, launch, rstb, stop", [(2.0, 4.40e-9, 10.685e-9, 95.185e-9),
                                                      (2.5, 3.65e-9, 8.548e-9, 76.148e-9)])
def test_launch_reset_and_stop_follow_the_rate(rate, launch, rstb, stop):
    timing = lane.bench_timing(rate)
    assert timing.launch == pytest.approx(launch, abs=1e-15)
    assert timing.rstb == pytest.approx(rstb, abs=1e-15)
    assert lane.lane_plan(timing)["stop"] == pytest.approx(stop, abs=1e-15)


@pytest.mark.parametrize("rate", [2.0, 2.5])
def test_release_lies_off_the_quarter_ui_grid(rate):
    timing = lane.bench_timing(rate)
    quarters = timing.rstb / (timing.ui / 4)
    assert abs(quarters - round(quarters)) > 0.1


def test_stand_in_words_ending_before_the_stop_fail(monkeypatch):
    monkeypatch.setattr(lane, "PIPELINE_WORDS", 0)
    with pytest.raises(lane.LaneError, match="before the run's stop"):
        lane.lane_plan(lane.bench_timing(2.0))


def edge_starts(deck, name):
    """Start times of a deck source's edges, from its pwl points."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    if " V = pwl(time, " in line:
        values = line.partition(" V = pwl(time, ")[2][:-1].split(", ")
        times = [float(value) for value in values[0::2]]
    else:
        times = [float(t) for t, _ in pwl_points(line[line.index("pwl("):])]
    return np.array(times[1::2])


@pytest.mark.parametrize("rate", [2.0, 2.5])
def test_deck_sources_follow_the_rate(rate):
    timing = lane.bench_timing(rate)
    plan = lane.lane_plan(timing)
    deck = lane.lane_deck("* header", "", dict.fromkeys(lane.LOGIC_INDEX, 15), plan)
    assert f"* bench {rate / 2:g} GHz I and Q\n" in deck

    # I and Q: half a period between edges, Q a quarter period after I
    i_edges, q_edges = edge_starts(deck, "Vsi"), edge_starts(deck, "Vsq")
    assert i_edges[0] == pytest.approx(timing.ui / 2, abs=1e-15)
    assert q_edges[0] - i_edges[0] == pytest.approx(timing.period / 4, abs=1e-15)
    assert np.diff(i_edges) == pytest.approx(timing.period / 2, abs=1e-13)
    assert i_edges[-1] < plan["stop"] <= i_edges[-1] + timing.period / 2

    # stand-in words a word time apart from the launch, aggressor bits a UI apart
    for name in ("Vtree_d0", "Vtree_d5", "Bagg_d2", "Bagg_d4"):
        start, step = (timing.launch, timing.word_time) if name.startswith("V") else (timing.aggressor, timing.ui)
        steps = (edge_starts(deck, name) - start) / step
        assert steps.min() > 1 - 1e-4 and steps == pytest.approx(np.round(steps), abs=1e-4)

    assert f"Vs_rstb s_rstb vss_upper pwl(0 0 {timing.rstb:.5e} 0 " in deck
    assert deck.splitlines()[-2] == f".tran 2.0e-11 {plan['stop']:.5e} 0 2.0e-11"


def test_release_drives_the_tree_and_d3_takes_its_leafs_reset():
    deck = lane.lane_deck("* header", "", dict.fromkeys(lane.LOGIC_INDEX, 15), lane.lane_plan(lane.bench_timing()))
    lines = deck.splitlines()
    leaves = " ".join(f"leaf{k}" for k in range(9))
    resets = " ".join(f"rstb{k}" for k in range(9))
    assert f"Xtree dout_c rx_div_rstb {leaves} {resets} vdd_tree vss_upper rx_clock_tree" in lines
    assert "Rs_rstb s_rstb rx_div_rstb 200" in lines
    assert any(line.startswith(f"Xrx dout_d3 leaf{lane.D3_LEAF} rstb{lane.D3_LEAF} q0 ") for line in lines)
    loads = [line.split()[1] for line in lines if line.startswith("Xresetload")]
    assert loads == [f"rstb{k}" for k in range(9) if k != lane.D3_LEAF]
    assert spice.stdcell_include() in lines


def square(t, period, first_rise, vdd=1.2):
    return np.where(((t - first_rise) % period) < period / 2, vdd, 0.0)


def run_of(timing, **vectors):
    t = np.arange(0.0, lane.lane_plan(timing)["stop"], 5e-12)
    waves = {"time": t}
    waves.update({name: wave(t) for name, wave in vectors.items()})
    return lane.rawfile.Plot("lane", "Transient Analysis", "time", waves)


@pytest.mark.parametrize("rate", [2.0, 2.5])
def test_compare_window_follows_the_rate(rate):
    timing = lane.bench_timing(rate)
    quiet = {f"v(q{k})": np.zeros_like for k in range(8)}
    # the first edge read comes one word time and 0.1 ns after the dividers' start
    start = timing.rstb + 3 * timing.period
    first = start + timing.word_time + 0.1e-9
    run = run_of(timing, **{"v(rx_ck4)": lambda t: square(t, timing.word_time, first)}, **quiet)
    bits, edges = lane.receive(run, 1.2, timing, start)
    assert bits.size == 8 * lane.RECEIVED_WORDS and edges.size == lane.RECEIVED_WORDS
    assert edges[0] == pytest.approx(first, abs=6e-12)
    assert np.diff(edges) == pytest.approx(timing.word_time, abs=6e-12)


def release_run(timing, tree_delay=0.02e-9, pin_after=2.3e-9, start_after=3.0e-9):
    """rx_div_rstb rising tree_delay after its source, the reset at d3's dividers
    pin_after it and c2 first rising 0.25 ns after the leaf edge start_after it,
    on a leaf clock whose rising edges fall on whole periods from start."""
    released = timing.rstb + tree_delay
    start = released + start_after
    step = lambda when: (lambda t: np.where(t >= when, 1.2, 0.0))
    c2 = lambda t: np.where(t >= start + 0.25e-9, square(t, 2 * timing.period, start + 0.25e-9), 0.0)
    return run_of(timing, **{"v(rx_div_rstb)": step(released), "v(xrx.rstbl)": step(released + pin_after),
                             "v(xrx.clkl)": lambda t: square(t, timing.period, start % timing.period),
                             "v(xrx.c2)": c2})


@pytest.mark.parametrize("rate", [2.0, 2.5])
def test_release_is_read_at_the_tree_and_at_d3s_dividers(rate):
    timing = lane.bench_timing(rate)
    released, release = lane.divider_release(release_run(timing), 1.2, timing)
    assert released == pytest.approx(timing.rstb + 0.02e-9, abs=6e-12)
    assert release.pin - released == pytest.approx(2.3e-9, abs=6e-12)
    start = released + 3.0e-9
    assert release.start == pytest.approx(start, abs=6e-12)
    assert release.after == pytest.approx(2.3e-9 - (3.0e-9 - timing.period), abs=6e-12)


@pytest.mark.parametrize("garble", ["tree_late", "tree_twice", "pin_first", "start_too_late", "no_pin"])
def test_garbled_release_fails(garble):
    timing = lane.bench_timing()
    if garble == "tree_late":
        run = release_run(timing, tree_delay=1.2 * timing.ui)
    elif garble == "pin_first":
        run = release_run(timing, pin_after=-0.3e-9)
    elif garble == "start_too_late":
        run = release_run(timing, pin_after=(lane.RELEASE_SPAN - 0.5) * timing.period,
                          start_after=(lane.RELEASE_SPAN + 0.5) * timing.period)
    else:
        run = release_run(timing)
        t = run.vectors["time"]
        if garble == "tree_twice":
            run.vectors["v(rx_div_rstb)"] = np.where((t > timing.rstb + 1e-9) & (t < timing.rstb + 1.2e-9), 0.0,
                                                     run.vectors["v(rx_div_rstb)"])
        else:
            del run.vectors["v(xrx.rstbl)"]
    with pytest.raises((lane.LaneError, lane.rawfile.RawFileError)):
        lane.divider_release(run, 1.2, timing)


def test_word_clock_of_the_other_rate_is_too_short_a_run():
    fast, slow = lane.bench_timing(2.5), lane.bench_timing(2.0)
    quiet = {f"v(q{k})": np.zeros_like for k in range(8)}
    run = run_of(fast, **{"v(rx_ck4)": lambda t: square(t, slow.word_time, 0.3e-9)}, **quiet)
    with pytest.raises(lane.LaneError, match="RX word clock edges"):
        lane.receive(run, 1.2, fast, fast.rstb + 3 * fast.period)


@pytest.mark.parametrize("after_rise, served", [(0.41e-9, (2.0, 2.5)), (1.3e-9, (2.0,)), (0.18e-9, (2.5,)),
                                                (0.1e-9, ())])
def test_launch_window_follows_the_rate(after_rise, served):
    # 1.3 ns after a ck4 rising edge lies inside 3 UI at 2 Gb/s and outside it at
    # 2.5; 0.18 ns comes before 0.4 UI at 2 Gb/s and after it at 2.5
    for rate in (2.0, 2.5):
        timing = lane.bench_timing(rate)
        run = run_of(timing, **{"v(ck4)": lambda t: square(t, timing.word_time, timing.launch - after_rise)})
        if rate in served:
            lane.check_launch(run, 1.2, timing)
        else:
            with pytest.raises(lane.LaneError, match="not launched just after"):
                lane.check_launch(run, 1.2, timing)


def test_energy_counts_bits_at_the_rate():
    # 1 mA from every source: 1.2 mW on vdd is 0.6 pJ a bit at 2 Gb/s and 0.48 at 2.5
    rails = lane.tier_rails(1.2, 0.4)
    for rate, expected in ((2.0, 0.6), (2.5, 0.48)):
        timing = lane.bench_timing(rate)
        currents = {f"i(v{name})": (lambda t: np.full_like(t, -1e-3)) for name, *_ in lane.SUPPLIES}
        run = run_of(timing, **currents)
        _, parts = lane.energy(run, rails, timing.rstb, run.scale[-1], timing)
        assert dict((group, value) for group, _, value in parts)["8:1 serializer"] == pytest.approx(expected)


def test_model_leaf_high_time_is_the_block_runs_unit_interval():
    moved = lane.moved_clock(dict(FIGURES, ui_ps=400.0), PREDICTION, 4)
    assert moved["leaf_high_ps"] == pytest.approx(400.0 + 4.0 + 45.0)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
FIGURES = {"trim_step_mv": 2.5, "clock_slope_rise_mv_per_ps": 0.75, "clock_slope_fall_mv_per_ps": 0.75,
           "clock_edge_slope_rise_mv_per_ps": 0.5, "clock_edge_slope_fall_mv_per_ps": 0.4,
           "ui_ps": 500.0}
PREDICTION = {"eye_height_mv": 480.0, "margin_rise_ps": 150.0, "margin_fall_ps": 170.0,
              "setup_rise_ps": 150.0, "hold_rise_ps": 250.0, "setup_fall_ps": 170.0, "hold_fall_ps": 240.0,
              "duty_error_ps": 4.0, "pattern_ps": 9.0, "duty_edge_ps": 1.0, "threshold_error_mv": 0.5}


def test_moved_clock_code_shifts_each_edge_by_offset_over_the_deciding_slope():
    # the pad's slope of 0.75 mV/ps would give 13.3 ps on each edge
    moved = lane.moved_clock(FIGURES, PREDICTION, 4)
    assert moved["threshold_shift_mv"] == pytest.approx(10.0)
    assert moved["rise_edge_ps"] == pytest.approx(20.0) and moved["fall_edge_ps"] == pytest.approx(-25.0)
    assert moved["leaf_high_ps"] == pytest.approx(500.0 + 4.0 + 45.0)
    assert moved["margin_rise_ps"] == pytest.approx(125.0) and moved["margin_fall_ps"] == pytest.approx(190.0)


def test_moved_clock_slopes_are_not_swapped():
    swapped = dict(FIGURES, clock_edge_slope_rise_mv_per_ps=0.4, clock_edge_slope_fall_mv_per_ps=0.5)
    moved = lane.moved_clock(swapped, PREDICTION, 4)
    assert moved["rise_edge_ps"] == pytest.approx(25.0) and moved["fall_edge_ps"] == pytest.approx(-20.0)
    assert moved["margin_rise_ps"] == pytest.approx(130.0) and moved["margin_fall_ps"] == pytest.approx(195.0)
    lowered = lane.moved_clock(FIGURES, PREDICTION, -4)
    assert lowered["leaf_high_ps"] == pytest.approx(500.0 + 4.0 - 45.0)


def printed(capsys):
    return dict(re.findall(r"^(\w+) = ([-0-9.]+)$", capsys.readouterr().out, re.M))


def test_model_figures_keep_their_model_names(capsys):
    measured = {"eye_height_mv": 400.0, "margin_rise_ps": 200.0, "margin_fall_ps": 160.0, "leaf_high_ps": 502.0}
    lane.compare(FIGURES, PREDICTION, measured)
    figures = printed(capsys)
    assert set(figures) == {"model_eye_height_mv", "model_sampling_margin_ps",
                            "model_eye_error_pct", "model_margin_error_pct"}
    assert float(figures["model_eye_error_pct"]) == pytest.approx(20.0)
    # rising 150 against 200 is 25 %, falling 170 against 160 is 6.25 %
    assert float(figures["model_margin_error_pct"]) == pytest.approx(25.0)


def test_worse_sampler_is_printed_in_both_orders(capsys):
    measured = {"eye_height_mv": 480.0, "margin_rise_ps": 160.0, "margin_fall_ps": 200.0, "leaf_high_ps": 502.0}
    lane.compare(FIGURES, PREDICTION, measured)
    assert float(printed(capsys)["model_margin_error_pct"]) == pytest.approx(15.0)


def test_no_error_against_a_closed_transistor_margin():
    measured = {"eye_height_mv": 480.0, "margin_rise_ps": 0.0, "margin_fall_ps": 200.0, "leaf_high_ps": 502.0}
    with pytest.raises(lane.LaneError):
        lane.compare(FIGURES, PREDICTION, measured)


# ------------------------------------------------------------------------------
# Samplers' margins by data edge
# ------------------------------------------------------------------------------
FLOP = {"flop_setup_rise_ps": 60.0, "flop_setup_fall_ps": -40.0, "flop_hold_rise_ps": -60.0,
        "flop_hold_fall_ps": 40.0, "flop_setup_ps": 60.0, "flop_hold_ps": 40.0}


def pin_times(rising, falling, clock):
    """Crossings at the rising sampler's pins, in ps as given."""
    found = {(lane.PROBES["rise_d"], "rising"): rising, (lane.PROBES["rise_d"], "falling"): falling,
             (lane.PROBES["rise_clk"], "rising"): clock}
    return lambda node, direction: np.array(found[node, direction]) * 1e-12


def test_sampler_window_is_read_by_edge():
    window = lane.sampler_window(FLOP)
    assert window.setup == pytest.approx((60e-12, -40e-12)) and window.hold == pytest.approx((-60e-12, 40e-12))
    assert (window.worse_setup, window.worse_hold) == pytest.approx((60e-12, 40e-12))


@pytest.mark.parametrize("name", ["flop_setup_fall_ps", "flop_hold_rise_ps"])
def test_sampler_window_missing_or_garbled_fails(name):
    with pytest.raises(lane.LaneError, match=name):
        lane.sampler_window({key: value for key, value in FLOP.items() if key != name})
    with pytest.raises(lane.LaneError, match=name):
        lane.sampler_window(dict(FLOP, **{name: float("nan")}))


@pytest.mark.parametrize("rising, falling, setup, hold", [([0, 1000], [500, 1500], 190, 210),
                                                          ([500, 1500], [0, 1000], 290, 310)])
def test_sampler_margin_takes_each_pin_edges_window(rising, falling, setup, hold):
    # the worse edge's pair, 60 and 40 ps, would give 190 and 210 in both orders
    margin = lane.sampler_margin(pin_times(rising, falling, [250, 1250]), lane.sampler_window(FLOP), "rise", 500e-12)
    assert (margin.setup, margin.hold) == pytest.approx((setup * 1e-12, hold * 1e-12))


# ------------------------------------------------------------------------------
# Solver statistics of the lane run
# ------------------------------------------------------------------------------
ACCT_LOG = """Total iterations = 40510
Transient iterations = 40123
Circuit Equations = 5448
Transient timepoints = 10323
Accepted timepoints = 9557
Rejected timepoints = 766
Total analysis time (seconds) = 679.652
"""


def test_solver_statistics_are_read():
    assert lane.solver_statistics(ACCT_LOG) == {"accepted": 9557, "rejected": 766, "iterations": 40123}


def test_total_iterations_are_not_taken_for_the_transient_ones():
    log = ACCT_LOG.replace("Transient iterations = 40123\n", "")
    with pytest.raises(lane.LaneError):
        lane.solver_statistics(log)


@pytest.mark.parametrize("garble", ["missing", "twice", "no_transient", "garbled"])
def test_garbled_solver_statistics_fail(garble):
    log = {"missing":      ACCT_LOG.replace("Rejected timepoints = 766\n", ""),
           "twice":        ACCT_LOG + "Accepted timepoints = 12\n",
           "no_transient": ACCT_LOG.replace("Accepted timepoints = 9557", "Accepted timepoints = 0"),
           "garbled":      ACCT_LOG.replace("Accepted timepoints = 9557", "Accepted timepoints = 9.5e3")}[garble]
    with pytest.raises(lane.LaneError):
        lane.solver_statistics(log)


# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
EXTRACTION = """* rx_flop, extracted by Magic
.subckt rx_flop d clk q vdd vss
XM0 q a vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u m=1 pre_layout=0
XM1 q a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.4p as=0.4p pd=3.1u ps=3.1u m=1 pre_layout=0
Cw0 q vss 10f
Cw1 a q 2.3e-14
.ends
"""


SCHEMATIC = """* rx_latch.sp
.subckt rx_latch d clk q vdd vss
XP1 qb d vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XN1 qb d vss vss sg13_lv_nmos w=0.4u l=0.13u
XP2 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends rx_latch
"""


def schematics(leaves=lane.LEAF_CELLS):
    return "\n".join((lane.ROOT / spice.leaf_path(cell)).read_text() for cell in leaves)


def test_schematic_is_named_with_its_device_count():
    assert lane.cell_netlist(SCHEMATIC, "rx_latch") == "schematic, 3 devices"
    assert lane.cell_netlist(SCHEMATIC + EXTRACTION, "rx_latch") == "schematic, 3 devices"
    assert lane.cell_netlist(schematics(), "rx_flop").startswith("schematic, ")


def test_extraction_is_named_with_its_devices_capacitors_and_wiring():
    assert lane.cell_netlist(EXTRACTION, "rx_flop") == \
        "extracted layout, 2 devices and 2 capacitors of 33 fF wiring"


def test_extraction_without_capacitors_is_told_by_its_devices():
    bare = "\n".join(line for line in EXTRACTION.splitlines() if not line.startswith("C"))
    assert lane.cell_netlist(bare, "rx_flop") == "extracted layout, 2 devices and 0 capacitors of 0 fF wiring"
    assert lane.cell_netlist(bare.replace(" pre_layout=0", ""), "rx_flop") == "schematic, 2 devices"


def test_every_leaf_is_named_and_only_the_drawn_one_is_extracted():
    others = [cell for cell in lane.LEAF_CELLS if cell != "rx_flop"]
    netlists = lane.leaf_netlists(schematics(others) + "\n" + EXTRACTION)
    assert list(netlists) == lane.LEAF_CELLS
    assert netlists["rx_flop"].startswith("extracted layout, 2 devices")
    assert all(netlists[cell].startswith("schematic, ") for cell in others)


@pytest.mark.parametrize("leaf", ["rx_latch", "tx_driver"])
def test_missing_leaf_fails(leaf):
    cells = schematics([cell for cell in lane.LEAF_CELLS if cell != leaf])
    with pytest.raises(lane.LaneError, match=f"no {leaf}"):
        lane.leaf_netlists(cells)


def test_leaf_of_a_longer_name_is_not_taken_for_it():
    with pytest.raises(lane.LaneError, match="no rx_flop"):
        lane.cell_netlist(EXTRACTION.replace(".subckt rx_flop ", ".subckt rx_flop_dummy "), "rx_flop")


def test_leaf_defined_twice_fails():
    with pytest.raises(lane.LaneError, match="2 definitions of rx_flop"):
        lane.cell_netlist(schematics(["rx_flop"]) + EXTRACTION, "rx_flop")


def test_lane_log_names_every_leafs_netlist(standalone, monkeypatch, capsys):
    # every drawn leaf from a stub, so that build/extracted is neither needed nor read
    for count, cell in enumerate(spice.DRAWN, start=1):
        drawn = standalone / f"{cell}_merged.spice"
        devices = "".join(f"XM{k} a b c d sg13_lv_nmos w=1u l=0.13u pre_layout=0\n" for k in range(count))
        drawn.write_text(f".subckt {cell} pad vdd\n{devices}C1 pad 0 1f\n.ends {cell}\n")
        monkeypatch.setitem(spice.EXTRACTED, cell, drawn)

    def no_simulation(*args, **kwargs):
        raise spice.SimulationError("no simulation in this test")

    monkeypatch.setattr(spice, "run", no_simulation)
    with pytest.raises(spice.SimulationError):
        lane.main(["--check", "--extracted", "--dir", str(standalone / "run")])
    log = capsys.readouterr().out.splitlines()
    listed = log[log.index("leaf netlists:") + 1:][:len(lane.LEAF_CELLS)]
    assert [line.split()[0] for line in listed] == lane.LEAF_CELLS
    assert "rx_frontend  extracted layout, 1 devices and 1 capacitors of 1 fF wiring" in [line.strip() for line in listed]
    assert "rx_latch     extracted layout, 4 devices and 1 capacitors of 1 fF wiring" in [line.strip() for line in listed]
    assert sum("extracted layout, " in line for line in listed) == len(spice.DRAWN)
    assert sum("schematic, " in line for line in listed) == len(lane.LEAF_CELLS) - len(spice.DRAWN)


# ------------------------------------------------------------------------------
# Environment: crossings and the extraction outside signoff
# ------------------------------------------------------------------------------
@pytest.fixture
def standalone(tmp_path, monkeypatch):
    (tmp_path / spice.MODELS).mkdir(parents=True)
    (tmp_path / spice.STDCELLS).parent.mkdir(parents=True)
    (tmp_path / spice.STDCELLS).write_text("* standard cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_VDRV"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def test_crossing_runs_with_its_own_header_and_supplies(standalone):
    corner, header, cells, folder, vdd, vdrv = lane.environment("ff_wcs_hot", standalone / "run")
    assert corner == "ff_wcs_hot" and (vdd, vdrv) == (1.26, 0.42)
    assert "mos_ff" in header and "res_wcs" in header and ".temp 125" in header
    assert header == spice.settings_header("ff_wcs_hot", **crossed.CROSSINGS["ff_wcs_hot"])
    corner, header, _, _, vdd, vdrv = lane.environment("ss_hot", standalone / "run")
    assert header == spice.header("ss_hot") and (vdd, vdrv) == (1.14, 0.38)
    with pytest.raises(spice.SimulationError):
        lane.environment("ff_warm", standalone / "run")


def test_extraction_replaces_only_the_drawn_front_end(standalone, monkeypatch):
    drawn = standalone / "rx_frontend_merged.spice"
    drawn.write_text(".subckt rx_frontend pad vdd\nC1 pad 0 1f\n.ends rx_frontend\n")
    # the front end alone drawn here, so no other leaf's extraction is read
    monkeypatch.setattr(spice, "EXTRACTED", {"rx_frontend": drawn})
    _, _, cells, _, _, _ = lane.environment("tt", standalone / "run", use_extraction=True)
    assert "C1 pad 0 1f" in cells and ".subckt tx_driver" in cells
    assert lane.cell_netlist(cells, "rx_frontend").startswith("extracted layout")
    _, _, cells, _, _, _ = lane.environment("tt", standalone / "run")
    assert "C1 pad 0 1f" not in cells and lane.cell_netlist(cells, "rx_frontend").startswith("schematic")
    monkeypatch.setitem(spice.EXTRACTED, "rx_frontend", standalone / "missing.spice")
    with pytest.raises(spice.SimulationError, match="make extract"):
        lane.environment("tt", standalone / "run", use_extraction=True)


# ------------------------------------------------------------------------------
# I against Q in the lane
# ------------------------------------------------------------------------------
def delayed_square(t, period, first_rise, rise_delay, fall_delay, vdd=1.2, edge=30e-12):
    """Square wave with linear edges whose rising ones come rise_delay and falling
    ones fall_delay late."""
    points = [(0.0, 0.0)]
    for rise in first_rise + period * np.arange(int(t[-1] / period) + 1):
        for centre, low, high in ((rise + rise_delay, 0.0, vdd), (rise + period / 2 + fall_delay, vdd, 0.0)):
            points += [(centre - edge / 2, low), (centre + edge / 2, high)]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def iq_run(i_rise, i_fall, q_rise, q_fall):
    t = np.arange(0.0, 12e-9, 1e-12)
    i_first, q_first = 0.25e-9, 0.5e-9
    waves = {"time": t, "v(ini)": delayed_square(t, 1e-9, i_first, 0, 0),
             "v(inq)": delayed_square(t, 1e-9, q_first, 0, 0),
             "v(ck1)": delayed_square(t, 1e-9, i_first, i_rise, i_fall),
             "v(ckq)": delayed_square(t, 1e-9, q_first, q_rise, q_fall)}
    return lane.rawfile.Plot("lane", "Transient Analysis", "time", waves)


def test_iq_is_i_minus_q_by_input_edge():
    worse, each = lane.i_minus_q(iq_run(70e-12, 75e-12, 67e-12, 77e-12), 1.2, 2e-9, 1e-9)
    assert each["rise"] == pytest.approx(3e-12, abs=0.05e-12)
    assert each["fall"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert worse == pytest.approx(3e-12, abs=0.05e-12)


def test_iq_worse_edge_keeps_its_sign_in_either_order():
    worse, _ = lane.i_minus_q(iq_run(70e-12, 75e-12, 74e-12, 73e-12), 1.2, 2e-9, 1e-9)
    assert worse == pytest.approx(-4e-12, abs=0.05e-12)
    worse, _ = lane.i_minus_q(iq_run(74e-12, 73e-12, 70e-12, 75e-12), 1.2, 2e-9, 1e-9)
    assert worse == pytest.approx(4e-12, abs=0.05e-12)


def test_iq_with_a_stopped_output_fails():
    run = iq_run(70e-12, 75e-12, 67e-12, 77e-12)
    t = run.vectors["time"]
    run.vectors["v(ckq)"] = np.where(t > 6e-9, 0.0, run.vectors["v(ckq)"])
    with pytest.raises(lane.LaneError, match="I against Q"):
        lane.i_minus_q(run, 1.2, 2e-9, 1e-9)


def test_iq_without_its_input_vector_fails():
    run = iq_run(70e-12, 75e-12, 67e-12, 77e-12)
    del run.vectors["v(inq)"]
    with pytest.raises(lane.rawfile.RawFileError):
        lane.i_minus_q(run, 1.2, 2e-9, 1e-9)


def test_lane_deck_saves_the_buffers_pins_and_starts_the_dummy_divider():
    timing = lane.bench_timing()
    deck = lane.lane_deck("* header", "* cells", dict.fromkeys(lane.LOGIC_INDEX, 16), lane.lane_plan(timing))
    saved = next(line for line in deck.splitlines() if line.startswith(".save "))
    assert all(f"v({node})" in saved.split() for node in ("ini", "inq", "ck1", "ckq"))
    assert ".ic v(xclocks.xdivq.slave)={vdd} v(xclocks.xdivq.slaveb)=0" in deck


# ------------------------------------------------------------------------------
# TX dividers' delay at the corner
# ------------------------------------------------------------------------------
def ck4_run(timing, first_rise, stop=None):
    t = np.arange(0.0, stop or timing.i_rise + (lane.CK4_FIRST_RISE + lane.DIVIDER_SPAN + 2) * timing.ui, 2e-12)
    # ck4 starts high, falls half a word before its first rise, then divides on
    wave = np.where(t < first_rise - timing.word_time / 2, 1.2, square(t, timing.word_time, first_rise))
    return lane.rawfile.Plot("dividers", "Transient Analysis", "time", {"time": t, "v(ck4)": wave})


@pytest.mark.parametrize("rate, delay", [(2.0, 0.65e-9), (2.0, 0.95e-9), (2.5, 0.88e-9), (2.5, 0.40e-9)])
def test_divider_delay_from_the_starting_i_edge(rate, delay):
    timing = lane.bench_timing(rate)
    start = timing.i_rise + lane.CK4_FIRST_RISE * timing.ui
    assert lane.divider_delay(ck4_run(timing, start + delay), 1.2, timing) == pytest.approx(delay, abs=3e-12)


def test_launch_follows_the_dividers_delay():
    slow, fast = lane.bench_timing(2.5, 0.95e-9), lane.bench_timing(2.5, 0.60e-9)
    assert slow.launch - fast.launch == pytest.approx(0.35e-9, abs=1e-15)
    assert lane.bench_timing(2.0) == lane.bench_timing(2.0, lane.DIVIDER_DELAY)


def test_divider_delay_out_of_span_or_early_fails():
    timing = lane.bench_timing(2.5)
    start = timing.i_rise + lane.CK4_FIRST_RISE * timing.ui
    with pytest.raises(lane.LaneError, match="does not rise within"):
        lane.divider_delay(ck4_run(timing, start + (lane.DIVIDER_SPAN + 0.5) * timing.ui), 1.2, timing)
    with pytest.raises(lane.LaneError, match="rises before"):
        lane.divider_delay(ck4_run(timing, start - 0.2e-9), 1.2, timing)
    flat = lane.rawfile.Plot("dividers", "Transient Analysis", "time",
                             {"time": np.linspace(0, 5e-9, 100), "v(ck4)": np.full(100, 1.2)})
    with pytest.raises(lane.LaneError):
        lane.divider_delay(flat, 1.2, timing)
    with pytest.raises(lane.rawfile.RawFileError):
        lane.divider_delay(lane.rawfile.Plot("dividers", "Transient Analysis", "time",
                                             {"time": np.linspace(0, 5e-9, 100)}), 1.2, timing)


def test_divider_deck_holds_the_clocks_and_the_serialiser_pins():
    timing = lane.bench_timing(2.5)
    deck = lane.divider_deck("* header", "* cells", timing)
    assert "Xclocks ini inib inq inqb" in deck and re.search(r"^Xser (vss_lower ){8}ck1 ", deck, re.M)
    assert all(f"Xload_{clk} " in deck for clk, _, _ in lane.TX_LOADS)
    stop = timing.i_rise + (lane.CK4_FIRST_RISE + lane.DIVIDER_SPAN) * timing.ui
    assert deck.splitlines()[-2] == f".tran 2.0e-11 {stop:.5e} 0 2.0e-11"
