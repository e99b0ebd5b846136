# ------------------------------------------------------------------------------
# test_clock_edge.py    clock edge shift bench: decks and measures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import blocks, clock_edge, measure

T = np.arange(0, 6e-9, 1e-12)


def clock(delay_rise, delay_fall, slope=1e9, swing=1.2):
    """Square wave toggling at the link deck's clock edges plus a delay, ramps of the given V/s."""
    v = np.zeros_like(T)
    for index, source in enumerate(blocks.clock_edges()):
        rising = index % 2 == 0
        when = source + (delay_rise if rising else delay_fall)
        ramp = np.clip((T - when) * slope + swing / 2, 0, swing)
        v = np.maximum(v, ramp) if rising else np.minimum(v, swing - ramp)
    return v


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def test_threshold_is_where_dout_rises_through_half_supply():
    sweep = np.linspace(0.12, 0.28, 641)
    dout = 0.6 + 0.6 * np.tanh((sweep - 0.2013) / 1e-3)
    assert clock_edge.threshold_at(sweep, dout, 0.6) == pytest.approx(0.2013, abs=1e-6)
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.threshold_at(sweep, 1.2 - dout, 0.6)
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.threshold_at(sweep, np.where(np.abs(sweep - 0.2) < 0.01, 1.2, 0.0), 0.6)


def test_transfer_level_and_gain_at_the_threshold():
    sweep = np.linspace(0.12, 0.28, 641)
    diff = 2.5 * (sweep - 0.2) + 0.01
    level, gain = clock_edge.transfer_at(sweep, diff, 0.21)
    assert level == pytest.approx(0.035) and gain == pytest.approx(2.5)
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.transfer_at(sweep, diff, 0.3)


def test_settled_edges_keep_one_direction_inside_the_window():
    v = clock(300e-12, 320e-12)
    rising = clock_edge.settled_edges(T, v, 0.6, "rising")
    falling = clock_edge.settled_edges(T, v, 0.6, "falling")
    sources = blocks.clock_edges()
    assert np.allclose(rising, sources[0::2][(sources[0::2] + 300e-12 >= blocks.SETTLED)
                                           & (sources[0::2] + 300e-12 <= blocks.T_STOP - 1.2e-9)] + 300e-12)
    assert np.all(np.isin(np.round((falling - 320e-12) * 1e12), np.round(sources[1::2] * 1e12)))
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.settled_edges(T, v, 2.0, "rising")


def test_slope_of_a_known_ramp():
    v = clock(300e-12, 300e-12, slope=0.5e9)
    times = clock_edge.settled_edges(T, v, 0.6, "rising")
    assert clock_edge.slope_at(T, v, times) == pytest.approx(0.5e9, rel=1e-3)
    falling = clock_edge.settled_edges(T, v, 0.6, "falling")
    assert clock_edge.slope_at(T, v, falling) == pytest.approx(0.5e9, rel=1e-3)


def test_edge_shift_pairs_each_edge_with_the_nearest():
    base = np.array([1.0e-9, 2.0e-9, 3.0e-9])
    moved = np.array([0.02e-9, 1.025e-9, 2.025e-9, 3.025e-9, 4.02e-9])
    assert clock_edge.edge_shift(base, moved) == pytest.approx(25e-12)
    assert clock_edge.edge_shift(moved[1:4], base) == pytest.approx(-25e-12)
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.edge_shift(base, base + 0.3e-9)
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.edge_shift(base, np.array([]))


@pytest.mark.parametrize("change, shift, sense, slope", [(13.5e-3, 27e-12, "rising", 0.5e9),
                                                         (13.5e-3, -54e-12, "falling", 0.25e9),
                                                         (-13.5e-3, -27e-12, "rising", 0.5e9),
                                                         (-13.5e-3, 54e-12, "falling", 0.25e9)])
def test_slope_from_shift_known_answers(change, shift, sense, slope):
    assert clock_edge.slope_from_shift(change, shift, sense) == pytest.approx(slope)


@pytest.mark.parametrize("change, shift, sense", [(13.5e-3, -27e-12, "rising"), (13.5e-3, 27e-12, "falling"),
                                                  (13.5e-3, 0.0, "rising"), (0.0, 27e-12, "rising")])
def test_slope_from_shift_refuses_the_wrong_sense(change, shift, sense):
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.slope_from_shift(change, shift, sense)


def test_stage_slope_is_referred_through_its_static_gain():
    sweep = np.linspace(0.12, 0.28, 641)
    static = 3.0 * (sweep - 0.2)
    v = clock(300e-12, 300e-12, slope=1.5e9) - 0.6
    slope, gain = clock_edge.stage_slope(T, v, sweep, static, 0.2, "rising")
    assert gain == pytest.approx(3.0) and slope == pytest.approx(0.5e9, rel=1e-3)
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.stage_slope(T, v, sweep, -static, 0.2, "rising")


def test_summary_of_a_raised_and_a_lowered_code():
    def code(threshold, delay_rise, delay_fall):
        edges = {}
        for sense, delay in (("rising", delay_rise), ("falling", delay_fall)):
            times = clock_edge.settled_edges(T, clock(delay, delay), 0.6, sense)
            wide = clock_edge.settled_edges(T, clock(delay, delay), 0.6, sense, 1e-9, 5.5e-9)
            edges[sense] = {"dout": times, "dout_wide": wide, "pad_slope": 0.75e9,
                            "amp_slope": 0.6e9, "converter_slope": 0.5e9}
        return {"threshold": threshold, **edges}
    figures = {15: code(0.200, 300e-12, 300e-12), 19: code(0.2135, 327e-12, 273e-12),
               11: code(0.1865, 273e-12, 327e-12)}
    rows = clock_edge.summary(figures, 15)
    assert [(row["code"], row["sense"]) for row in rows] == [(11, "rising"), (11, "falling"),
                                                              (19, "rising"), (19, "falling")]
    for row in rows:
        assert row["slope"] == pytest.approx(0.5e9, rel=1e-3)
        assert abs(row["shift"]) == pytest.approx(27e-12, rel=1e-3)
    # edges that moved against the threshold are refused
    figures[19] = code(0.2135, 273e-12, 327e-12)
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.summary(figures, 15)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_edge_deck_moves_only_the_clock_lanes_code():
    deck = clock_edge.edge_deck("* header\n", "* cells\n", 15, [11, 15, 19])
    for code in (11, 15, 19):
        assert f"Xfe_k{code}_c far_k{code}_c vdd vdrvup 0 0 {blocks.trim_bits(code)} " in deck
        for lane in ("d2", "d3", "d4"):
            assert f"Xfe_k{code}_{lane} far_k{code}_{lane} vdd vdrvup 0 0 {blocks.trim_bits(15)} " in deck
        assert f"Vs_k{code}_c " in deck and f"Vs_k{code}_d3 " not in deck
    assert "v(xfe_k19_c.conv_p)" in deck and "v(dout_k11_c)" in deck


def test_threshold_deck_sweeps_every_code():
    deck = clock_edge.threshold_deck("* header\n", "* cells\n", [11, 15, 19])
    for code in (11, 15, 19):
        assert f"Xfe_{code} sweep vdd vdrvup 0 0 {blocks.trim_bits(code)} " in deck
        assert f"v(xfe_{code}.conv_n)" in deck
    assert "dc Vsweep 0.12 0.28 0.00025" in deck


def test_codes_outside_the_trim_are_refused(tmp_path):
    with pytest.raises(clock_edge.EdgeError):
        clock_edge.characterise("* header\n", "* cells\n", tmp_path, 29)


def test_measure_crossings_used_for_edges_fail_on_garbled_input():
    with pytest.raises(measure.MeasurementError):
        clock_edge.settled_edges(T, np.full(10, 0.1), 0.6, "rising")
