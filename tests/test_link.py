# ------------------------------------------------------------------------------
# test_link.py    link model, its block figures and the SV parameters
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import link
from sim import blocks, measure, rawfile

UI, GRID, BEFORE, WINDOW = 500, 1.0, 100, 2600
STEP = int(UI / GRID)


# ------------------------------------------------------------------------------
# Known-answer signals
# ------------------------------------------------------------------------------
def step_from_cursors(cursors, length=3000):
    """Rise response whose isolated-bit pulse is flat at each cursor across its UI."""
    pulse = np.zeros(length)
    for k, value in enumerate(cursors):
        pulse[k * STEP:(k + 1) * STEP] = value
    # r[n] = sum over j >= 0 of p[n - j*step], so that p = r - r[. - step]
    rise = np.zeros(length)
    for j in range(length // STEP + 1):
        rise[j * STEP:] += pulse[: length - j * STEP]
    return rise


@pytest.mark.parametrize("cursors, expected", [([1.0, 0.2, -0.1], 0.7), ([1.0, 0.4, -0.1], 0.5),
                                               ([1.0, -0.3, 0.0, 0.1], 0.6)])
def test_eye_of_known_cursors(cursors, expected):
    rise = step_from_cursors(cursors)
    bits = link.prbs7(16 + 254 + 8)
    values = link.superpose(0.0, rise, -rise, bits, STEP)
    judged = bits[16:16 + 254]
    assert link.eye(values, judged, 16 * STEP, STEP, GRID).height == pytest.approx(expected, abs=1e-9)


def test_pulse_is_rise_plus_delayed_fall():
    rise = step_from_cursors([1.0, 0.2])
    pulse = link.pulse(rise, -rise, STEP)
    assert pulse[10] == pytest.approx(1.0) and pulse[STEP + 10] == pytest.approx(0.2)
    assert pulse[2 * STEP + 10] == pytest.approx(0.0)


def test_superposition_holds_the_last_value():
    rise = np.concatenate((np.zeros(10), np.ones(10)))
    values = link.superpose(0.5, rise, -rise, [1, 1, 1], 5)
    assert values[-1] == pytest.approx(1.5)


def test_cursor_sums_bound_a_free_aggressor():
    pulse = np.zeros(3 * STEP)
    pulse[10], pulse[STEP + 10], pulse[2 * STEP + 10] = 2.0, -0.5, 0.25
    upper, lower = link.cursor_sums(pulse, STEP)
    assert upper[10] == pytest.approx(2.25) and lower[10] == pytest.approx(-0.5)
    assert upper[11] == 0 and lower[11] == 0


def test_eye_shifts_close_it_by_the_coupled_terms():
    rise = step_from_cursors([1.0, 0.1])
    bits = link.prbs7(300)
    values = link.superpose(0.0, rise, -rise, bits, STEP)
    plain = link.eye(values, bits[16:270], 16 * STEP, STEP, GRID).height
    shifted = link.eye(values, bits[16:270], 16 * STEP, STEP, GRID, low_shift=-0.05, high_shift=0.02).height
    assert plain - shifted == pytest.approx(0.07)


def test_prbs7_matches_the_lane():
    assert np.array_equal(link.prbs7(254, 0x35), measure.prbs7(254, 0x35))


def test_one_pole_time_constant():
    steps = np.ones(2000)
    steps[0] = 0
    out = link.one_pole(steps, 1.0, 1.0)
    tau = 1e3 / (2 * math.pi)
    assert out[int(round(tau))] == pytest.approx(1 - math.exp(-1), abs=0.01)


# ------------------------------------------------------------------------------
# Error rate
# ------------------------------------------------------------------------------
def test_ber_of_a_known_gaussian():
    # Q(7.034) is 1.0e-12; the stated noise is 1 mV
    assert link.NOISE_MV == 1.0
    assert link.ber_log10([7.034], [0.0], [np.zeros(1)]) == pytest.approx(-12.0, abs=0.01)
    assert link.ber_log10([0.0], [0.0], [np.zeros(1)]) == pytest.approx(math.log10(0.5))


def test_ber_counts_jitter_through_the_slope():
    # 1 mV/ps with 3 ps of jitter is 3 mV, so sigma is sqrt(10) mV
    sigma = math.sqrt(1 + 9)
    assert link.JITTER_PS == 3.0
    assert link.ber_log10([7.034 * sigma], [1.0], [np.zeros(1)]) == pytest.approx(-12.0, abs=0.01)


def test_ber_averages_the_coupled_patterns():
    value = link.ber_log10([5.0], [0.0], [np.array([-1.0, 1.0])])
    expected = math.log10((0.5 * math.erfc(4 / math.sqrt(2)) + 0.5 * math.erfc(6 / math.sqrt(2))) / 2)
    assert value == pytest.approx(expected, abs=1e-6)


def test_log10_q_far_tail_is_continuous():
    assert link.log10_q(np.array([29.99999]))[0] == pytest.approx(link.log10_q(np.array([30.0]))[0], abs=0.005)
    assert link.log10_q(np.array([100.0]))[0] < -2000


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("setup, hold, worst", [(30, 10, 220), (10, 30, 220), (50, 5, 200), (5, 50, 200)])
def test_margin_with_unequal_setup_and_hold(setup, hold, worst):
    crossings = [0, 500, 1000, 1500]
    margin = link.sampling_margin(crossings, 0.0, [250, 750, 1250], 0.0, setup, hold, UI)
    assert margin.setup == pytest.approx(250 - setup)
    assert margin.hold == pytest.approx(250 - hold)
    assert margin.worst == pytest.approx(worst)


def test_margin_of_a_late_edge_and_its_place():
    margin = link.sampling_margin([0, 500, 1000], 0.0, [300, 800], 0.0, 20, 10, UI)
    assert (margin.setup, margin.hold, margin.place) == pytest.approx((280, 190, 50))


def test_margin_spreads_count_against_both_sides():
    margin = link.sampling_margin([0, 500, 1000], 4.0, [250, 750], 3.0, 0, 0, UI)
    assert (margin.setup, margin.hold) == pytest.approx((243, 243))


# Crossings 0 (rising), 500 (falling), 1000 (rising), 1500 (falling); edges at 250,
# 750, 1250. Rising data needs 60 ps of setup and -60 of hold, falling data -40 and
# 40. The worse of each pair, 60 and 40, would give 190 and 210 ps.
PER_EDGE_TIMES, PER_EDGE_SENSE = [0, 500, 1000, 1500], [1, -1, 1, -1]


def test_margin_takes_each_crossings_own_setup_and_hold():
    margin = link.sampling_margin(PER_EDGE_TIMES, 0.0, [250, 750, 1250], 0.0, (60, -40), (-60, 40), UI,
                                  data_sense=PER_EDGE_SENSE)
    # setup after rising data 250 - 60, after falling 250 + 40; hold before falling 250 - 40
    assert (margin.setup, margin.hold, margin.worst) == pytest.approx((190, 210, 190))
    paired = link.sampling_margin(PER_EDGE_TIMES, 0.0, [250, 750, 1250], 0.0, 60, 40, UI)
    assert (paired.setup, paired.hold) == pytest.approx((190, 210))


@pytest.mark.parametrize("sense, setup, hold", [([1, -1, 1, -1], 190, 260), ([-1, 1, -1, 1], 210, 240)])
def test_margin_by_edge_differs_from_the_worse_pair_in_both_orders(sense, setup, hold):
    # clock edges only after the first and third crossings, so each side meets one edge kind
    margin = link.sampling_margin(PER_EDGE_TIMES, 0.0, [250, 1250], 0.0, (60, 40), (10, -10), UI, data_sense=sense)
    assert (margin.setup, margin.hold) == pytest.approx((setup, hold))
    paired = link.sampling_margin(PER_EDGE_TIMES, 0.0, [250, 1250], 0.0, 60, 10, UI)
    assert (paired.setup, paired.hold) == pytest.approx((190, 240))


def test_margin_of_a_long_run_takes_the_opposite_edge():
    # the bit after the rising crossing at 1000 lasts two UI; its right side stands for a falling one
    margin = link.sampling_margin([0, 500, 1000, 2000], 0.0, [1250], 0.0, 0, (30, -30), UI,
                                  data_sense=[1, -1, 1, -1])
    assert margin.hold == pytest.approx(500 - 250 + 30)
    margin = link.sampling_margin([0, 500, 1000, 2000], 0.0, [1250], 0.0, 0, (30, -30), UI,
                                  data_sense=[-1, 1, -1, 1])
    assert margin.hold == pytest.approx(500 - 250 - 30)


@pytest.mark.parametrize("sense, setup", [(None, (60, -40)), ([1, -1, 1], (60, -40)), ([1, 0, 1, -1], (60, -40)),
                                          (PER_EDGE_SENSE, (60,)), (PER_EDGE_SENSE, "fast"),
                                          (PER_EDGE_SENSE, (60, float("nan")))])
def test_margin_by_edge_without_directions_or_pairs_fails(sense, setup):
    with pytest.raises(link.ModelError):
        link.sampling_margin(PER_EDGE_TIMES, 0.0, [250, 750], 0.0, setup, 0, UI, data_sense=sense)


def test_margin_by_edge_agrees_with_the_lane_measure():
    rng = np.random.default_rng(5)
    bits = link.prbs7(200)
    changes = np.flatnonzero(np.diff(bits))
    times = changes * 500.0 + rng.normal(0, 8, changes.size)
    sense = np.where(bits[changes + 1] == 1, 1, -1)
    edges = np.arange(1, 200, 2) * 500.0 - 230 + rng.normal(0, 3, 100)
    ours = link.sampling_margin(times, 0.0, edges, 0.0, (64, -51), (-63, 51), UI, data_sense=sense)
    lane = measure.sampling_margin_by_edge(times[sense > 0] * 1e-12, times[sense < 0] * 1e-12, edges * 1e-12,
                                           (64e-12, -51e-12), (-63e-12, 51e-12), 500e-12)
    assert (ours.setup, ours.hold, ours.place) == pytest.approx((lane.setup * 1e12, lane.hold * 1e12,
                                                                 lane.sample_place * 1e12))


def test_margin_agrees_with_the_lane_measure():
    rng = np.random.default_rng(3)
    bits = link.prbs7(200)
    times = np.flatnonzero(np.diff(bits)) * 500.0 + rng.normal(0, 8, np.count_nonzero(np.diff(bits)))
    edges = np.arange(1, 200, 2) * 500.0 - 230 + rng.normal(0, 3, 100)
    ours = link.sampling_margin(times, 0.0, edges, 0.0, 25, -15, UI)
    lane = measure.sampling_margin(times * 1e-12, edges * 1e-12, 25e-12, -15e-12, 500e-12)
    assert ours.setup == pytest.approx(lane.setup * 1e12)
    assert ours.hold == pytest.approx(lane.hold * 1e12)
    assert ours.place == pytest.approx(lane.sample_place * 1e12)


def test_crossing_directions():
    times, sense = link.crossings(np.array([0.0, 1.0, 2.0, 1.0, 0.0]), 1.5, 10.0)
    assert times == pytest.approx([15.0, 25.0]) and list(sense) == [1, -1]


# ------------------------------------------------------------------------------
# Whole model on a synthetic link
# ------------------------------------------------------------------------------
def synthetic(**changes):
    """Figures of an RC-like link with equal paths, every delay known."""
    tau = np.arange(-BEFORE, WINDOW, GRID)
    edge = 400 * np.clip(1 - np.exp(-(tau - 150) / 70), 0, None)
    kick = np.gradient(edge) * 4
    figures = {
        "ui_ps": UI, "grid_ps": GRID, "before_ps": BEFORE, "tier_drop_mv": 5, "zero_code": 15.5,
        "code_typical": 15, "threshold_found_mv": 200.0, "vref_mv": 200.0, "trim_step_mv": 2.5,
        "offset_mv": 0.0, "gain": 2.7, "bandwidth_ghz": 2.6, "pad_swing_mv": 400.0,
        "far_low_mv": 0.0, "far_high_mv": 400.0, "far_low_mv_long": 0.0, "far_high_mv_long": 400.0,
        "amp_low_mv": -540.0, "amp_high_mv": 540.0,
        "fe_data_rise_ps": 300.0, "fe_data_fall_ps": 300.0, "fe_clock_rise_ps": 300.0, "fe_clock_fall_ps": 300.0,
        "fe_run_rise_ps": [300.0] * 7, "fe_run_fall_ps": [300.0] * 7,
        "replica_rise_ps": 200.0, "replica_fall_ps": 200.0, "replica_late_rise_ps": 240.0,
        "replica_late_fall_ps": 240.0, "tree_rise_ps": 200.0, "tree_fall_ps": 200.0,
        "tree_late_rise_ps": 240.0, "tree_late_fall_ps": 240.0, "path_rise_ps": 580.0, "path_fall_ps": 580.0,
        "clock_cross_rise_ps": 250.0, "clock_cross_fall_ps": 250.0,
        "clock_slope_rise_mv_per_ps": 200 / 70, "clock_slope_fall_mv_per_ps": 200 / 70,
        "clock_edge_slope_rise_mv_per_ps": 200 / 70, "clock_edge_slope_fall_mv_per_ps": 200 / 70,
        "flop_setup_rise_ps": 25.0, "flop_setup_fall_ps": 25.0, "flop_hold_rise_ps": -20.0,
        "flop_hold_fall_ps": -20.0, "flop_setup_ps": 25.0, "flop_hold_ps": -20.0,
        "transfer_pad_mv": np.arange(0.0, 451.0), "transfer_out_mv": 2.7 * (np.arange(0.0, 451.0) - 200),
    }
    for route in ("", "_long"):
        figures[f"victim_rise_mv{route}"] = edge
        figures[f"victim_fall_mv{route}"] = -edge
        for lane in ("d2", "c"):
            figures[f"coupling_{lane}_rise_mv{route}"] = kick
            figures[f"coupling_{lane}_fall_mv{route}"] = -kick
    figures["amp_rise_mv"], figures["amp_fall_mv"] = 2.7 * edge, -2.7 * edge
    figures.update(changes)
    return figures


@pytest.fixture(scope="module")
def typical():
    return link.predict(synthetic())


def test_synthetic_link_is_centred(typical):
    # equal paths: each sampler sits half a UI after the crossings, less the pattern term
    assert typical["data_path_ps"] == pytest.approx(500.0)
    assert typical["clock_path_ps"] == pytest.approx(500.0)
    assert abs(typical["place_rise_ps"] + typical["pattern_ps"]) < 3
    assert 150 < typical["sampling_margin_ps"] < 250
    assert typical["eye_height_mv"] > 0.8 * 2.7 * typical["pad_eye_mv"]


def test_threshold_above_mid_delays_rising_edges():
    # the 1010 crosses mid-swing at (400 - 200) / 70 mV/ps
    raised = link.predict(synthetic(threshold_found_mv=210.0, vref_mv=205.0))
    assert raised["duty_edge_ps"] == pytest.approx(3.5)
    assert raised["offset_residual_mv"] == pytest.approx(5.0)
    assert raised["threshold_error_mv"] == pytest.approx(5.0)
    # clkl rises on the pad's falling edge, now early, and falls on its rising edge, now late
    assert raised["duty_error_ps"] == pytest.approx(7.0, abs=0.3)


def test_tree_edges_are_not_swapped(typical):
    # the rising sampler is clocked through the tree's falling-input path
    late = link.predict(synthetic(tree_fall_ps=220.0))
    assert late["setup_rise_ps"] - typical["setup_rise_ps"] == pytest.approx(20.0, abs=0.5)
    assert late["hold_rise_ps"] - typical["hold_rise_ps"] == pytest.approx(-20.0, abs=0.5)
    assert late["margin_fall_ps"] == pytest.approx(typical["margin_fall_ps"], abs=0.5)


def test_late_replica_moves_the_falling_sampler_only(typical):
    late = link.predict(synthetic(replica_late_rise_ps=260.0, replica_late_fall_ps=260.0))
    assert late["setup_fall_ps"] - typical["setup_fall_ps"] == pytest.approx(-20.0, abs=0.5)
    assert late["margin_rise_ps"] == pytest.approx(typical["margin_rise_ps"], abs=0.5)


def test_setup_and_hold_in_both_orders(typical):
    swapped = link.predict(synthetic(flop_setup_rise_ps=-20.0, flop_setup_fall_ps=-20.0,
                                     flop_hold_rise_ps=25.0, flop_hold_fall_ps=25.0))
    assert swapped["setup_rise_ps"] - typical["setup_rise_ps"] == pytest.approx(45.0, abs=0.5)
    assert swapped["hold_rise_ps"] - typical["hold_rise_ps"] == pytest.approx(-45.0, abs=0.5)


def test_coupling_closes_the_eye(typical):
    quiet = link.predict(synthetic(**{f"coupling_{lane}_{edge}_mv{route}": np.zeros(BEFORE + WINDOW)
                                      for lane in ("d2", "c") for edge in ("rise", "fall")
                                      for route in ("", "_long")}))
    assert quiet["eye_height_mv"] > typical["eye_height_mv"]
    assert quiet["sampling_margin_ps"] > typical["sampling_margin_ps"]


def test_longer_route_has_a_higher_ber():
    slow = 400 * np.clip(1 - np.exp(-(np.arange(-BEFORE, WINDOW, GRID) - 200) / 250), 0, None)
    result = link.predict(synthetic(victim_rise_mv_long=slow, victim_fall_mv_long=-slow))
    assert result["ber_log10_long"] > result["ber_log10"]


# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["flop_setup_rise_ps", "flop_hold_fall_ps", "victim_rise_mv", "transfer_out_mv",
                                  "coupling_c_fall_mv_long"])
def test_missing_figure_fails(name):
    figures = synthetic()
    del figures[name]
    with pytest.raises(link.ModelError, match=name):
        link.predict(figures)


@pytest.mark.parametrize("name, value", [("tree_rise_ps", "fast"), ("gain", float("nan")), ("gain", -2.7),
                                         ("victim_fall_mv", np.zeros(50)), ("victim_rise_mv", "ramp"),
                                         ("transfer_pad_mv", np.zeros(451))])
def test_garbled_figure_fails(name, value):
    with pytest.raises(link.ModelError):
        link.predict(synthetic(**{name: value}))


def test_figures_must_be_a_dict():
    with pytest.raises(link.ModelError):
        link.predict([("eye", 1)])


# ------------------------------------------------------------------------------
# Block runs: calibration reading, search and SV parameters
# ------------------------------------------------------------------------------
def cal_log(flip, supply=1.2):
    return "\n".join(f"cal_dout {code} {supply if code < flip else 1e-7} {supply}" for code in range(32))


def test_cal_decisions_and_search():
    high = blocks.cal_decisions(cal_log(16))
    assert high[15] and not high[16]
    assert blocks.search(high) == (15, False)
    assert blocks.search([True] * 32) == (31, True)
    assert blocks.search([False] * 32) == (0, True)
    assert blocks.search([True] + [False] * 31) == (0, False)


def test_cal_decision_at_the_flip_reads_against_half_supply():
    high = blocks.cal_decisions(cal_log(16).replace("cal_dout 16 1e-07", "cal_dout 16 0.665"))
    assert high[16] and not high[17]
    assert blocks.search(high) == (16, False)


@pytest.mark.parametrize("log", [cal_log(16).replace("cal_dout 7 ", "cal_dot 7 "),
                                 cal_log(16).replace("cal_dout 3 1.2", "cal_dout 3 0.6")
                                            .replace("cal_dout 20 1e-07", "cal_dout 20 0.5"),
                                 cal_log(16).replace("cal_dout 5 ", "cal_dout 50 "), ""])
def test_garbled_cal_log_fails(log):
    with pytest.raises(blocks.BlockError):
        blocks.cal_decisions(log)


# ------------------------------------------------------------------------------
# Block runs: front-end threshold windows
# ------------------------------------------------------------------------------
def swept_dout(sweep, threshold, vdd=1.2, span=1e-3):
    return np.clip(vdd / 2 + (np.asarray(sweep) - threshold) / span * vdd / 2, 0, vdd)


def coarse_sweep():
    return blocks.FINE_SPAN[0] + blocks.SWEEP_STEP * np.arange(81)


@pytest.mark.parametrize("threshold", [0.1407, 0.1976, 0.2509, 0.2013])
def test_fine_window_holds_the_threshold_on_the_fine_grid(threshold):
    low, high = blocks.fine_window(coarse_sweep(), swept_dout(coarse_sweep(), threshold), 1.2, "found")
    assert low + blocks.SWEEP_STEP <= threshold <= high - blocks.SWEEP_STEP
    assert high - low == pytest.approx(3 * blocks.SWEEP_STEP)
    assert (low - blocks.FINE_SPAN[0]) / blocks.FINE_STEP == pytest.approx(
        round((low - blocks.FINE_SPAN[0]) / blocks.FINE_STEP), abs=1e-6)


@pytest.mark.parametrize("dout", ["falling", "never"])
def test_fine_window_of_a_dout_that_does_not_rise_fails(dout):
    level = swept_dout(coarse_sweep(), 0.2)
    with pytest.raises(blocks.BlockError):
        blocks.fine_window(coarse_sweep(), 1.2 - level if dout == "falling" else 0 * level, 1.2, "found")


def frontend_plots(thresholds, gain=2.9, pole_ghz=2.5):
    windows = {}
    for name, threshold in thresholds.items():
        sweep = threshold - 2.3e-3 + blocks.FINE_STEP * np.arange(25)
        windows[name] = rawfile.Plot(name, "dc", "v(sweep)", {"v(sweep)": sweep, "v(vdd)": np.full(25, 1.2),
                                                            "v(dout)": swept_dout(sweep, threshold)})
    pad = blocks.SWEEP_STEP * np.arange(226)
    dc = rawfile.Plot("dc", "dc", "v(sweep)", {"v(sweep)": pad, "v(outp)": pad, "v(outn)": 0.5 * pad})
    frequency = np.logspace(7, 10.6, 145)
    response = gain / (1 + 1j * frequency / (pole_ghz * 1e9))
    ac = rawfile.Plot("ac", "ac", "frequency", {"frequency": frequency + 0j, "v(acpad)": np.ones(145) + 0j,
                                                "v(outp_ac)": response, "v(outn_ac)": 0 * response})
    return dc, windows, ac


def test_frontend_figures_are_read_from_the_windows():
    thresholds = {"found": 0.1976, "above": 0.2012, "lowest": 0.1407, "highest": 0.2509}
    figures = blocks.measure_frontend(*frontend_plots(thresholds))
    for name, threshold in thresholds.items():
        assert figures[f"threshold_{name}_mv"] == pytest.approx(threshold * 1e3, abs=1e-6)
    assert figures["transfer_out_mv"][100] == pytest.approx(100.0)
    assert figures["gain"] == pytest.approx(2.9, rel=1e-3)
    assert figures["bandwidth_ghz"] == pytest.approx(2.5, rel=0.02)


@pytest.mark.parametrize("garble", ["missing", "falling"])
def test_garbled_frontend_windows_fail(garble):
    dc, windows, ac = frontend_plots({"found": 0.1976, "above": 0.2012, "lowest": 0.1407, "highest": 0.2509})
    if garble == "missing":
        del windows["above"]
    else:
        windows["lowest"].vectors["v(dout)"] = 1.2 - windows["lowest"].vectors["v(dout)"]
    with pytest.raises(blocks.BlockError):
        blocks.measure_frontend(dc, windows, ac)


FLOP_LOG = """setup_rise_ps = 63.806
setup_fall_ps = -50.994
hold_rise_ps = -63.415
hold_fall_ps = 51.376
flop_setup_ps = 63.806
flop_hold_ps = 51.376
"""


def test_without_the_model_only_the_search_and_the_sampler_run(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name="run", timeout_s=None, raw=None):
        decks.append(name)
        return {"calibration": cal_log(16), "flop": FLOP_LOG}[name]

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "header", lambda corner="tt", seed=1: f"* {corner}\n")
    cells = "\n".join(f".subckt {cell} a\n.ends" for cell in blocks.LEAF_CELLS)
    figures = blocks.characterise("* ss_hot\n", cells, tmp_path, model=False)
    assert decks == ["calibration", "flop"]
    assert figures["code_typical"] == 15 and figures["flop_setup_rise_ps"] == 63.806
    assert "threshold_found_mv" not in figures


def test_flop_figures_of_each_data_edge():
    figures = blocks.flop_figures(FLOP_LOG)
    assert (figures["flop_setup_rise_ps"], figures["flop_hold_rise_ps"]) == (63.806, -63.415)
    assert (figures["flop_setup_fall_ps"], figures["flop_hold_fall_ps"]) == (-50.994, 51.376)
    assert (figures["flop_setup_ps"], figures["flop_hold_ps"]) == (63.806, 51.376)


@pytest.mark.parametrize("line", ["setup_fall_ps = -50.994\n", "hold_rise_ps = -63.415\n"])
def test_flop_figure_missing_fails(line):
    with pytest.raises(blocks.BlockError):
        blocks.flop_figures(FLOP_LOG.replace(line, ""))


def test_printed_figure_must_be_there():
    assert blocks.printed("flop_setup_ps = 23.5\n", "flop_setup_ps", "flop") == 23.5
    with pytest.raises(blocks.BlockError):
        blocks.printed("flop_setup_ps = \n", "flop_setup_ps", "flop")


def trim_inputs(flip, threshold):
    return {"threshold_highest_mv": 240.0, "threshold_lowest_mv": 162.5, "cal_high": [c < flip for c in range(32)],
            "code_typical": 15, "threshold_found_mv": threshold, "vref_mv": 200.0}


def test_trim_offset_inside_the_cal_bracket():
    # step 2.5 mV; dout high through code 15 bounds the offset to (-1.25, 1.25) mV
    found = blocks.trim_figures(trim_inputs(16, 200.5))
    assert found["trim_step_mv"] == pytest.approx(2.5)
    assert found["offset_mv"] == pytest.approx(200.5 - 200 + 0.5 * 2.5 - 1.25)
    clipped = blocks.trim_figures(trim_inputs(16, 205.0))
    assert -1.25 < clipped["offset_mv"] < 1.25


def test_trim_direction_is_checked():
    with pytest.raises(blocks.BlockError):
        blocks.trim_figures({**trim_inputs(16, 200.0), "threshold_highest_mv": 150.0})
    with pytest.raises(blocks.BlockError):
        blocks.trim_figures({**trim_inputs(16, 200.0), "cal_high": [c % 2 == 0 for c in range(32)]})


def test_plusargs_carry_the_contract_names(typical):
    params = blocks.plusargs(synthetic(), typical)
    for name in ("swing_mv", "path_delay_ps", "trim_step_mv", "trim_zero_code", "tree_delay_ps",
                 "replica_delay_ps", "flop_setup_ps", "flop_hold_ps", "duty_error_ps", "pattern_ps",
                 "fe_offset_mv_0", "fe_offset_mv_9"):
        assert name in params
    assert all(type(value) is float for value in params.values())
    assert params["path_delay_ps"] == pytest.approx(580.0)
    assert params["tree_delay_ps"] == pytest.approx(200.0)
    # the synthetic flop's window goes in as measured, a negative hold included
    assert (params["flop_setup_ps"], params["flop_hold_ps"]) == (25.0, -20.0)
    swapped = blocks.plusargs(synthetic(flop_setup_ps=-20.0, flop_hold_ps=25.0), typical)
    assert (swapped["flop_setup_ps"], swapped["flop_hold_ps"]) == (-20.0, 25.0)


def test_block_crossing_finds_the_first_after_a_time():
    t = np.linspace(0, 4e-9, 401)
    v = np.sin(2 * np.pi * 0.5e9 * t)
    assert blocks.crossing(t, v, 0.0, "falling", 0.1e-9) == pytest.approx(1e-9, abs=1e-13)
    assert blocks.crossing(t, v, 0.0, "rising", 1.1e-9) == pytest.approx(2e-9, abs=1e-13)
    with pytest.raises(blocks.BlockError):
        blocks.crossing(t, v, 2.0, "rising", 0.0)


def test_block_responses_are_taken_from_settled_levels():
    t = np.arange(0, blocks.T_STOP, 1e-12)
    edge = lambda start: np.clip((t - start) / 100e-12, 0, 1)
    v = 0.4 * (edge(blocks.T_RISE) - edge(blocks.T_FALL))
    low, high, rise, fall = blocks.responses(t, v, 0.4, "test")
    assert (low, high) == pytest.approx((0.0, 400.0), abs=1e-6)
    assert rise[-1] == pytest.approx(400.0) and fall[-1] == pytest.approx(-400.0)
    # still moving before the falling edge: refused
    slow = 0.4 * (np.clip((t - blocks.T_RISE) / 3e-9, 0, 1) - edge(blocks.T_FALL))
    with pytest.raises(blocks.BlockError):
        blocks.responses(t, slow, 0.4, "test")


def test_clock_lane_code_apart_moves_only_the_clock(typical):
    # 4 steps of 2.5 mV on the clock lane alone, at 200/70 mV/ps
    moved = link.predict(synthetic(clock_threshold_mv=210.0))
    assert moved["duty_edge_ps"] == pytest.approx(3.5)
    assert moved["duty_error_ps"] - typical["duty_error_ps"] == pytest.approx(7.0, abs=0.3)
    assert moved["eye_height_mv"] == pytest.approx(typical["eye_height_mv"])
    with pytest.raises(link.ModelError):
        link.predict(synthetic(clock_threshold_mv="high"))


def test_clock_row_crossings_drive_the_samplers(typical):
    # the clock pad's falling crossing clocks the rising sampler, its rising one the falling sampler
    late = link.predict(synthetic(clock_cross_fall_ps=260.0))
    assert late["setup_rise_ps"] - typical["setup_rise_ps"] == pytest.approx(10.0, abs=0.5)
    assert late["margin_fall_ps"] == pytest.approx(typical["margin_fall_ps"], abs=0.5)
    assert late["pattern_ps"] - typical["pattern_ps"] == pytest.approx(-5.0, abs=0.1)
    # the lengthened routes sum their own 1010
    assert late["ber_log10_long"] == pytest.approx(typical["ber_log10_long"])


def test_threshold_edge_shift_is_change_over_the_deciding_slope():
    figures = synthetic(clock_edge_slope_rise_mv_per_ps=0.5, clock_edge_slope_fall_mv_per_ps=0.4)
    assert link.threshold_edge_shift(figures, 10.0) == pytest.approx((20.0, 25.0))
    assert link.threshold_edge_shift(figures, -10.0) == pytest.approx((-20.0, -25.0))
    # half the slope, twice the shift
    slower = synthetic(clock_edge_slope_rise_mv_per_ps=0.25, clock_edge_slope_fall_mv_per_ps=0.4)
    assert link.threshold_edge_shift(slower, 10.0) == pytest.approx((40.0, 25.0))


def test_clock_code_apart_moves_edges_over_the_deciding_slope_not_the_pad_slope(typical):
    # pad at 200/70 mV/ps, decision at 1 mV/ps: 10 mV moves each edge 10 ps, not 3.5
    slow = {"clock_edge_slope_rise_mv_per_ps": 1.0, "clock_edge_slope_fall_mv_per_ps": 1.0}
    base = link.predict(synthetic(**slow))
    assert base["duty_error_ps"] == pytest.approx(typical["duty_error_ps"])
    assert base["margin_rise_ps"] == pytest.approx(typical["margin_rise_ps"])
    moved = link.predict(synthetic(clock_threshold_mv=210.0, **slow))
    assert moved["duty_edge_ps"] == pytest.approx(10.0)
    assert moved["duty_error_ps"] - base["duty_error_ps"] == pytest.approx(20.0, abs=0.3)
    # the rising sampler's clock comes from the pad's falling edge, now 10 ps early
    assert moved["setup_rise_ps"] - base["setup_rise_ps"] == pytest.approx(-10.0, abs=0.5)
    assert moved["setup_fall_ps"] - base["setup_fall_ps"] == pytest.approx(10.0, abs=0.5)
    # a lower clock threshold moves them the other way
    lowered = link.predict(synthetic(clock_threshold_mv=190.0, **slow))
    assert lowered["duty_error_ps"] - base["duty_error_ps"] == pytest.approx(-20.0, abs=0.3)


@pytest.mark.parametrize("value", [0.0, -0.5, float("nan"), "steep"])
def test_garbled_deciding_slope_fails(value):
    with pytest.raises(link.ModelError):
        link.predict(synthetic(clock_edge_slope_fall_mv_per_ps=value))


def test_missing_deciding_slope_fails():
    figures = synthetic()
    del figures["clock_edge_slope_rise_mv_per_ps"]
    with pytest.raises(link.ModelError, match="clock_edge_slope_rise_mv_per_ps"):
        link.predict(figures)


def clock_rows(shift_rise, shift_fall, slope=0.5e9, vdd=1.2):
    """dout of the clock rows with the code moved down and up: ramps at the source edges plus a delay."""
    t = np.arange(0, blocks.T_STOP, 1e-12)
    def dout(rise_delay, fall_delay):
        v = np.zeros_like(t)
        for index, source in enumerate(blocks.clock_edges()):
            delay = rise_delay if index % 2 == 0 else fall_delay
            ramp = np.clip((t - source - delay) * 1e10 * vdd + vdd / 2, 0, vdd)
            v = np.maximum(v, ramp) if index % 2 == 0 else np.minimum(v, vdd - ramp)
        return v
    vectors = {"time": t, "v(dout_cl_c)": dout(400e-12, 400e-12),
               "v(dout_ch_c)": dout(400e-12 + shift_rise, 400e-12 + shift_fall)}
    return rawfile.Plot("clock rows", "tran", "time", vectors)


def test_block_edge_slopes_from_the_moved_clock_rows():
    # 20 mV between the codes: rising edges 40 ps later and falling 25 ps earlier
    figures = blocks.measure_edge_slopes(clock_rows(40e-12, -25e-12), 20.0, 1.2)
    assert figures["clock_edge_slope_rise_mv_per_ps"] == pytest.approx(0.5, rel=1e-3)
    assert figures["clock_edge_slope_fall_mv_per_ps"] == pytest.approx(0.8, rel=1e-3)
    # swapped directions are refused, as is a threshold that did not rise
    with pytest.raises(blocks.BlockError):
        blocks.measure_edge_slopes(clock_rows(-40e-12, 25e-12), 20.0, 1.2)
    with pytest.raises(blocks.BlockError):
        blocks.measure_edge_slopes(clock_rows(40e-12, -25e-12), -20.0, 1.2)
    with pytest.raises(rawfile.RawFileError):
        blocks.measure_edge_slopes(rawfile.Plot("x", "tran", "time", {"time": np.arange(10.0)}), 20.0, 1.2)


def test_block_edge_slope_sense():
    assert blocks.edge_slope(10.0, 20.0, "rise") == pytest.approx(0.5)
    assert blocks.edge_slope(10.0, -40.0, "fall") == pytest.approx(0.25)
    for shift, direction in ((-20.0, "rise"), (20.0, "fall"), (0.0, "rise")):
        with pytest.raises(blocks.BlockError):
            blocks.edge_slope(10.0, shift, direction)


def test_block_moved_codes_stay_in_the_trim():
    assert blocks.moved_codes(15) == (11, 19)
    assert blocks.moved_codes(2) == (0, 6)
    assert blocks.moved_codes(30) == (26, 31)


def run_row(rise_delays, fall_delays, stop=None, vdd=1.2, threshold=0.2):
    """Far pad and dout of the runs row: pad ramps 100 ps long from each source edge, dout a delay after."""
    edges, runs = blocks.run_edges()
    t = np.arange(0, stop or edges[-1] + blocks.RUN_AFTER, 1e-12)
    far, dout = np.zeros_like(t), np.zeros_like(t)
    for index, (source, run) in enumerate(zip(edges, runs)):
        rising = index % 2 == 0
        table = rise_delays if rising else fall_delays
        delay = 250e-12 if run == 0 else table[run - 1] * 1e-12
        ramp = np.clip((t - source) / 100e-12, 0, 1)
        # pad at threshold 0.2 V (half of 0.4 V) 50 ps after the source edge
        far = np.maximum(far, 0.4 * ramp) if rising else np.minimum(far, 0.4 * (1 - ramp))
        step = np.clip((t - source - 50e-12 - delay) / 20e-12 + 0.5, 0, 1)
        dout = np.maximum(dout, vdd * step) if rising else np.minimum(dout, vdd * (1 - step))
    return rawfile.Plot("runs", "tran", "time", {"time": t, "v(far_r_d3)": far, "v(dout_r_d3)": dout})


def test_block_run_pattern_holds_every_run_once():
    bits = blocks.run_bits()
    assert bits[:15] == [1] * 7 + [0] * 7 + [1] and bits[-7:] == [1, 1, 0, 0, 1, 0, 1] and len(bits) == 57
    edges, runs = blocks.run_edges()
    assert runs == [0, 7, 7, 6, 6, 5, 5, 4, 4, 3, 3, 2, 2, 1, 1]
    assert edges[1] - edges[0] == pytest.approx(7 * blocks.UI) and edges[-1] - edges[-2] == pytest.approx(blocks.UI)
    assert edges[-1] == pytest.approx(blocks.RUN_START + 56 * blocks.UI)


def test_block_converter_delay_by_run():
    rise = [405.0, 420.0, 429.0, 436.0, 441.0, 444.0, 446.0]
    fall = [394.0, 398.0, 397.5, 397.0, 396.5, 396.0, 395.5]
    figures = blocks.measure_runs(run_row(rise, fall), 0.2, 1.2)
    assert figures["fe_run_rise_ps"] == pytest.approx(rise, abs=0.05)
    assert figures["fe_run_fall_ps"] == pytest.approx(fall, abs=0.05)
    # the directions are kept apart in both orders
    swapped = blocks.measure_runs(run_row(fall, rise), 0.2, 1.2)
    assert swapped["fe_run_rise_ps"] == pytest.approx(fall, abs=0.05)
    assert swapped["fe_run_fall_ps"] == pytest.approx(rise, abs=0.05)


def test_block_runs_missing_or_garbled_fail():
    table = [400.0] * 7
    # cut before the last edge: the rising edge after seven zeros is missing
    with pytest.raises(blocks.BlockError):
        blocks.measure_runs(run_row(table, table, stop=blocks.run_edges()[0][-1] - 0.1e-9), 0.2, 1.2)
    # dout that never leaves low after the pad
    flat = run_row(table, table)
    flat.vectors["v(dout_r_d3)"] = np.zeros_like(flat.scale)
    with pytest.raises(blocks.BlockError):
        blocks.measure_runs(flat, 0.2, 1.2)
    with pytest.raises(rawfile.RawFileError):
        blocks.measure_runs(rawfile.Plot("x", "tran", "time", {"time": np.arange(10.0)}), 0.2, 1.2)


def test_block_run_pulse_swallowed_after_a_short_run_is_taken_late():
    table = [400.0] * 7
    lost = run_row(table, table)
    t, dout = lost.scale, lost.vectors["v(dout_r_d3)"]
    edges, runs = blocks.run_edges()
    # dout holds high over the lone zero before the last edge (the rise after a run of 1)
    hold = (t > edges[-2]) & (t < edges[-1] + 0.5e-9)
    dout[hold] = 1.2
    figures = blocks.measure_runs(lost, 0.2, 1.2)
    assert figures["fe_run_fall_ps"][0] == pytest.approx(blocks.LOST_UI * blocks.UI * 1e12)
    assert figures["fe_run_rise_ps"][0] == pytest.approx(blocks.LOST_UI * blocks.UI * 1e12)
    assert figures["fe_run_rise_ps"][1:] == pytest.approx(table[1:], abs=0.05)
    # a pulse lost after the longest run still fails
    broken = run_row(table, table)
    broken.vectors["v(dout_r_d3)"][(broken.scale > edges[1]) & (broken.scale < edges[2])] = 1.2
    with pytest.raises(blocks.BlockError):
        blocks.measure_runs(broken, 0.2, 1.2)


def test_run_before_each_bit():
    assert list(link.run_before([1, 1, 1, 0, 1, 0, 0])) == [0, 1, 2, 3, 1, 1, 1]


def test_pad_edges_reach_the_samplers_pins_inverted_and_not(typical):
    # Rising pad crossings after single bits come 30 ps later. They reach the rising
    # sampler's pin falling and the falling sampler's rising, so 30 ps less setup on
    # that pin edge gives each its margin back.
    late = {"fe_run_rise_ps": [330.0] + [300.0] * 6}
    slow = link.predict(synthetic(**late))
    assert slow["setup_rise_ps"] - typical["setup_rise_ps"] == pytest.approx(-30.0, abs=0.5)
    assert slow["setup_fall_ps"] - typical["setup_fall_ps"] == pytest.approx(-30.0, abs=0.5)
    for pin_edge, restored, kept in (("fall", "rise", "fall"), ("rise", "fall", "rise")):
        eased = link.predict(synthetic(**late, **{f"flop_setup_{pin_edge}_ps": -5.0}))
        assert eased[f"setup_{restored}_ps"] == pytest.approx(typical[f"setup_{restored}_ps"], abs=0.5)
        assert eased[f"setup_{kept}_ps"] == pytest.approx(slow[f"setup_{kept}_ps"], abs=0.5)


def test_clock_lane_keeps_its_1010_delays(typical):
    # a later clock converter moves only the clock edges: the data crossings keep theirs
    late = link.predict(synthetic(fe_clock_rise_ps=330.0, fe_clock_fall_ps=330.0))
    assert late["setup_rise_ps"] - typical["setup_rise_ps"] == pytest.approx(30.0, abs=0.5)
    assert late["hold_rise_ps"] - typical["hold_rise_ps"] == pytest.approx(-30.0, abs=0.5)
    assert late["converter_data_ps"] == pytest.approx(typical["converter_data_ps"])
    # and the settled figure no longer enters the margins
    settled = link.predict(synthetic(fe_data_rise_ps=400.0, fe_data_fall_ps=400.0))
    assert settled["margin_rise_ps"] == pytest.approx(typical["margin_rise_ps"])


def test_converter_delay_by_run_known_answer():
    figures = link.checked(synthetic(fe_run_rise_ps=[405, 420, 429, 436, 441, 444, 446],
                                     fe_run_fall_ps=[394, 398, 397, 397, 397, 398, 398]))
    sense = [1, 1, 1, -1, -1, 1]
    runs = [1, 2, 7, 1, 3, 9]
    # a run past the table takes the longest measured run's delay
    assert list(link.converter_delays(figures, sense, runs)) == [405, 420, 446, 394, 397, 446]
    with pytest.raises(link.ModelError):
        link.converter_delays(figures, [1], [0])


def test_per_run_and_two_valued_delays_give_different_margins(typical):
    # Rising crossings after runs of two or more, 120 ps late as after a settled level,
    # take 120 ps from the setup after them. Delays growing by 20 ps a bit take what
    # the longest run before a rising crossing adds: PRBS7 holds six zeros at most, 100 ps.
    two_valued = link.predict(synthetic(fe_run_rise_ps=[300.0] + [420.0] * 6))
    growing = link.predict(synthetic(fe_run_rise_ps=[300.0 + 20 * run for run in range(7)]))
    for sampler in ("rise", "fall"):
        assert typical[f"setup_{sampler}_ps"] - two_valued[f"setup_{sampler}_ps"] == pytest.approx(120.0, abs=0.5)
        assert typical[f"setup_{sampler}_ps"] - growing[f"setup_{sampler}_ps"] == pytest.approx(100.0, abs=0.5)
        assert growing[f"margin_{sampler}_ps"] - two_valued[f"margin_{sampler}_ps"] == pytest.approx(20.0, abs=0.5)
    # falling crossings follow runs of ones, seven once: the whole table counts
    growing_fall = link.predict(synthetic(fe_run_fall_ps=[300.0 + 20 * run for run in range(7)]))
    assert typical["setup_rise_ps"] - growing_fall["setup_rise_ps"] == pytest.approx(120.0, abs=0.5)
    assert growing_fall["hold_rise_ps"] == pytest.approx(typical["hold_rise_ps"], abs=0.5)


@pytest.mark.parametrize("value", [[300.0] * 6, [300.0] * 8, [300.0] * 6 + [None], [300.0] * 6 + ["slow"],
                                   [300.0] * 6 + [float("nan")], [300.0] * 6 + [-300.0], "300", 300.0,
                                   [[300.0] * 7]])
def test_garbled_run_table_fails(value):
    with pytest.raises(link.ModelError, match="fe_run_rise_ps"):
        link.predict(synthetic(fe_run_rise_ps=value))


def test_missing_run_table_fails():
    figures = synthetic()
    del figures["fe_run_fall_ps"]
    with pytest.raises(link.ModelError, match="fe_run_fall_ps"):
        link.predict(figures)


def test_superposition_keeps_its_levels_when_tails_do_not_cancel():
    rise = np.concatenate((np.zeros(10), np.full(10, 1.0)))
    fall = np.concatenate((np.zeros(10), np.full(10, -0.9)))
    values = link.superpose(0.0, rise, fall, [1, 0] * 50, 20)
    assert values[-1] == pytest.approx(0.0, abs=1e-9)
