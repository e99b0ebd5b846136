# ------------------------------------------------------------------------------
# test_skew.py    tree against replica delay on edges of known delay
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import lane, rawfile, skew

PS   = 1e-12
VDD  = 1.2
STEP = 0.5 * PS


# Synthetic clocks

def square(t, first, period, delay_rise=0.0, delay_fall=0.0, inverted=False, edge=30 * PS):
    """1.2 V square wave from first, each rising source edge delayed by delay_rise and each
    falling one by delay_fall, with linear edges of the given 0 to 100 % time."""
    v = np.zeros_like(t)
    level, when, k = 0.0, first, 0
    while when < t[-1]:
        rising = k % 2 == 0
        centre = when + (delay_rise if rising else delay_fall)
        ramp = np.clip((t - centre) / edge + 0.5, 0.0, 1.0)
        v = v + (ramp if rising else -ramp) * VDD
        when, k = when + period / 2, k + 1
    return VDD - v if inverted else v


def crossings(v, t):
    return skew.edges(t, v, VDD / 2)


T = np.arange(0.0, 4e-9, STEP)


def delays(rise, fall, inverted=False):
    reference = crossings(square(T, 0.3e-9, 1e-9), T)
    output = crossings(square(T, 0.3e-9, 1e-9, rise, fall, inverted), T)
    return skew.edge_delays(reference, output, 1.0e-9, 3.5e-9, inverted)


# ------------------------------------------------------------------------------
# Delays of known size
# ------------------------------------------------------------------------------
def test_known_delays_per_edge():
    found = delays(120 * PS, 150 * PS)
    assert np.allclose(found["rise"], 120 * PS, atol=0.05 * PS)
    assert np.allclose(found["fall"], 150 * PS, atol=0.05 * PS)
    assert found["rise"].size == 3 and found["fall"].size == 2


def test_inverted_output_keeps_the_reference_edge_names():
    found = delays(80 * PS, 200 * PS, inverted=True)
    assert np.mean(found["rise"]) == pytest.approx(80 * PS, abs=0.05 * PS)
    assert np.mean(found["fall"]) == pytest.approx(200 * PS, abs=0.05 * PS)


def test_difference_is_tree_minus_replica_in_size_and_sign():
    worse, each = skew.tree_minus_replica(delays(100 * PS, 140 * PS), delays(50 * PS, 143 * PS))
    assert each["rise"] == pytest.approx(50 * PS, abs=0.1 * PS)
    assert each["fall"] == pytest.approx(-3 * PS, abs=0.1 * PS)
    assert worse == pytest.approx(50 * PS, abs=0.1 * PS)
    worse, each = skew.tree_minus_replica(delays(50 * PS, 143 * PS), delays(100 * PS, 140 * PS))
    assert worse == pytest.approx(-50 * PS, abs=0.1 * PS)
    assert each["fall"] == pytest.approx(3 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("rise, fall, expected", [(3.0, -7.0, -7.0), (-7.0, 3.0, -7.0),
                                                  (7.0, -3.0, 7.0), (-3.0, 7.0, 7.0)])
def test_worse_edge_is_the_larger_magnitude_in_either_order(rise, fall, expected):
    tree = {"rise": [100.0 + rise], "fall": [100.0 + fall]}
    replica = {"rise": [100.0], "fall": [100.0]}
    worse, _ = skew.tree_minus_replica(tree, replica)
    assert worse == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Whole measurement on a plot as the bench writes it
# ------------------------------------------------------------------------------
def plot(tree_rise, tree_fall, replica_rise, replica_fall, drop_tree_edge=False):
    """Source, two converter outputs and the two probes, edges named by dout's direction.

    dout rises on a falling source edge, and the probes follow the source after
    four inversions.
    """
    source = square(T, 0.3e-9, 1e-9)
    dout = square(T, 0.3e-9, 1e-9, 40 * PS, 40 * PS, inverted=True)
    tree = square(T, 0.3e-9, 1e-9, tree_fall, tree_rise)
    if drop_tree_edge:
        tree = np.where((T > 2.2e-9) & (T < 2.9e-9), VDD, tree)
    replica = square(T, 0.3e-9, 1e-9, replica_fall, replica_rise)
    vectors = {"time": T, "v(src)": source, "v(dout_tree)": dout, "v(dout_rep)": dout,
               f"v({skew.TREE_LEAF})": tree, f"v({skew.REPLICA_OUT})": replica,
               "v(vdd)": np.full_like(T, VDD)}
    return rawfile.Plot("test", "tran", "time", vectors)


def test_bench_figures_name_edges_by_the_converter_output():
    figures = skew.measure_skew(plot(250 * PS, 230 * PS, 244 * PS, 239 * PS))
    assert figures["tree_rise_ps"] == pytest.approx(250, abs=0.1)
    assert figures["replica_fall_ps"] == pytest.approx(239, abs=0.1)
    assert figures["tree_replica_rise_ps"] == pytest.approx(6, abs=0.1)
    assert figures["tree_replica_fall_ps"] == pytest.approx(-9, abs=0.1)
    assert figures["tree_replica_ps"] == pytest.approx(-9, abs=0.1)
    assert figures["tree_replica_dout_rise_ps"] == pytest.approx(6, abs=0.1)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_output_edge_fails():
    with pytest.raises(skew.SkewError, match="no output crossing"):
        skew.measure_skew(plot(250 * PS, 230 * PS, 244 * PS, 239 * PS, drop_tree_edge=True))


def test_flat_output_fails():
    reference = crossings(square(T, 0.3e-9, 1e-9), T)
    with pytest.raises(skew.SkewError):
        skew.edge_delays(reference, (np.array([]), np.array([], bool)), 1e-9, 3.5e-9, False)


def test_output_running_the_wrong_way_fails():
    reference = crossings(square(T, 0.3e-9, 1e-9), T)
    output = crossings(square(T, 0.3e-9, 1e-9, 100 * PS, 100 * PS), T)
    with pytest.raises(skew.SkewError, match="wrong way"):
        skew.edge_delays(reference, output, 1e-9, 3.5e-9, True)


def test_output_later_than_the_next_reference_edge_fails():
    reference = crossings(square(T, 0.3e-9, 1e-9), T)
    output = crossings(square(T, 0.3e-9, 1e-9, 600 * PS, 600 * PS), T)
    with pytest.raises(skew.SkewError):
        skew.edge_delays(reference, output, 1e-9, 3.5e-9, False)


def test_swallowed_pulse_is_left_out_only_when_asked():
    # reference pulse at 1.0 to 1.15 ns, in a low phase, that the output never follows
    reference = crossings(square(T, 0.3e-9, 1e-9), T)
    times, rising = reference
    short = np.concatenate([times, [1.0e-9, 1.15e-9]]), np.concatenate([rising, [True, False]])
    order = np.argsort(short[0])
    pulsed = short[0][order], short[1][order]
    output = crossings(square(T, 0.3e-9, 1e-9, 120 * PS, 150 * PS), T)
    with pytest.raises(skew.SkewError, match="no output crossing"):
        skew.edge_delays(pulsed, output, 0.99e-9, 3.5e-9, False)
    missed = []
    found = skew.edge_delays(pulsed, output, 0.99e-9, 3.5e-9, False, missed)
    assert missed == pytest.approx([1.0e-9, 1.15e-9], abs=0.5 * PS)
    assert np.allclose(found["rise"], 120 * PS, atol=0.05 * PS)
    assert np.allclose(found["fall"], 150 * PS, atol=0.05 * PS)


def test_late_crossing_of_a_swallowed_pulse_is_left_out_only_when_asked():
    # output pulse for the reference's 1.3 to 1.8 ns high phase arrives after 1.8 ns
    reference = crossings(square(T, 0.3e-9, 1e-9), T)
    times, rising = crossings(square(T, 0.3e-9, 1e-9, 120 * PS, 150 * PS), T)
    late = times.copy()
    late[np.isclose(times, 1.42e-9, atol=1 * PS)] = 1.85e-9
    late[np.isclose(times, 1.95e-9, atol=1 * PS)] = 1.97e-9
    output = late, rising
    with pytest.raises(skew.SkewError, match="no output crossing"):
        skew.edge_delays(reference, output, 0.99e-9, 3.5e-9, False)
    with pytest.raises(skew.SkewError, match="wrong way"):
        skew.edge_delays(reference, output, 1.5e-9, 3.5e-9, False)
    missed = []
    found = skew.edge_delays(reference, output, 0.99e-9, 3.5e-9, False, missed)
    assert missed == pytest.approx([1.3e-9, 1.8e-9], abs=0.5 * PS)
    assert np.allclose(found["rise"], 120 * PS, atol=0.05 * PS)
    assert np.allclose(found["fall"], 150 * PS, atol=0.05 * PS)


def test_window_without_reference_edges_fails():
    reference = crossings(square(T, 0.3e-9, 1e-9), T)
    with pytest.raises(skew.SkewError, match="no rise reference edge"):
        skew.edge_delays(reference, reference, 3.9e-9, 4.0e-9, False)


@pytest.mark.parametrize("garble", ["nan", "unordered", "lengths"])
def test_garbled_crossings_fail(garble):
    times, rising = crossings(square(T, 0.3e-9, 1e-9), T)
    if garble == "nan":
        times = times.copy()
        times[2] = np.nan
    elif garble == "unordered":
        times = times[::-1]
    else:
        rising = rising[:-1]
    with pytest.raises(skew.SkewError):
        skew.edge_delays((times, rising), (times, rising), 1e-9, 3.5e-9, False)


@pytest.mark.parametrize("tree", [{"rise": [], "fall": [1.0]}, {"fall": [1.0]},
                                  {"rise": [np.nan], "fall": [1.0]}])
def test_garbled_delays_fail(tree):
    with pytest.raises(skew.SkewError):
        skew.tree_minus_replica(tree, {"rise": [1.0], "fall": [1.0]})


def test_missing_probe_fails():
    data = plot(250 * PS, 230 * PS, 244 * PS, 239 * PS)
    del data.vectors[f"v({skew.REPLICA_OUT})"]
    with pytest.raises(rawfile.RawFileError):
        skew.measure_skew(data)


# ------------------------------------------------------------------------------
# The lane's row, from each converter's dout
# ------------------------------------------------------------------------------
def lane_plot(tree_rise, tree_fall, replica_rise, replica_fall):
    """Clock lane's dout at 1 GHz and d3's dout on a pattern of runs, with both probes
    inverted and delayed per dout edge."""
    clock = square(T, 0.3e-9, 1e-9)
    leaf = square(T, 0.3e-9, 1e-9, tree_rise, tree_fall, inverted=True)
    data = square(T, 0.55e-9, 1.5e-9)
    out_rise = square(T, 0.55e-9, 1.5e-9, replica_rise, replica_fall, inverted=True)
    vectors = {"time": T, "v(dout_c)": clock, "v(dout_d3)": data,
               f"v({lane.PROBES['rise_clk']})": leaf, f"v({lane.PROBES['rise_d']})": out_rise}
    return rawfile.Plot("test", "tran", "time", vectors)


def test_lane_row_from_each_dout():
    worse, each = lane.tree_replica(lane_plot(210 * PS, 190 * PS, 204 * PS, 198 * PS), VDD, 0.5e-9)
    assert each["rise"] == pytest.approx(6 * PS, abs=0.1 * PS)
    assert each["fall"] == pytest.approx(-8 * PS, abs=0.1 * PS)
    assert worse == pytest.approx(-8 * PS, abs=0.1 * PS)


def test_lane_row_fails_on_a_missing_leaf_edge():
    data = lane_plot(210 * PS, 190 * PS, 204 * PS, 198 * PS)
    leaf = data.vectors[f"v({lane.PROBES['rise_clk']})"]
    data.vectors[f"v({lane.PROBES['rise_clk']})"] = np.where((T > 1.6e-9) & (T < 2.4e-9), 0.0, leaf)
    with pytest.raises(lane.LaneError, match="tree against replica"):
        lane.tree_replica(data, VDD, 0.5e-9)


# ------------------------------------------------------------------------------
# TX clock pair: I buffer against Q buffer
# ------------------------------------------------------------------------------
TX_T = np.arange(0.0, skew.TX_STOP, STEP)


def tx_plot(i_rise, i_fall, q_rise, q_fall, i_rise_b=None):
    """I and Q inputs 90 degrees apart at 1 GHz, each output delayed per input edge
    and its complement inverted."""
    q_first = skew.TX_I_FIRST + skew.TX_Q_LAG
    i_rise_b = i_rise if i_rise_b is None else i_rise_b
    vectors = {"time": TX_T,
               "v(ini)": square(TX_T, skew.TX_I_FIRST, 1e-9),
               "v(inq)": square(TX_T, q_first, 1e-9),
               "v(ck1)": square(TX_T, skew.TX_I_FIRST, 1e-9, i_rise, i_fall),
               "v(ckq)": square(TX_T, q_first, 1e-9, q_rise, q_fall),
               "v(ck1b)": square(TX_T, skew.TX_I_FIRST, 1e-9, i_rise_b, i_fall, inverted=True),
               "v(ckqb)": square(TX_T, q_first, 1e-9, q_rise, q_fall, inverted=True),
               "v(vdd)": np.full_like(TX_T, VDD)}
    return rawfile.Plot("test", "tran", "time", vectors)


def test_tx_figures_are_i_minus_q_by_input_edge():
    figures = skew.measure_tx_skew(tx_plot(121 * PS, 126 * PS, 118 * PS, 127.5 * PS))
    assert figures["i_rise_ps"] == pytest.approx(121, abs=0.1)
    assert figures["q_fall_ps"] == pytest.approx(127.5, abs=0.1)
    assert figures["iq_rise_ps"] == pytest.approx(3, abs=0.1)
    assert figures["iq_fall_ps"] == pytest.approx(-1.5, abs=0.1)
    assert figures["iq_ps"] == pytest.approx(3, abs=0.1)
    assert figures["edges_rise"] == 2 and figures["edges_fall"] == 2


def test_tx_complement_outputs_are_measured_apart():
    figures = skew.measure_tx_skew(tx_plot(121 * PS, 126 * PS, 121 * PS, 126 * PS, i_rise_b=129 * PS))
    assert figures["iq_ps"] == pytest.approx(0, abs=0.1)
    assert figures["iq_complement_rise_ps"] == pytest.approx(8, abs=0.1)


@pytest.mark.parametrize("rise, fall, expected", [(2.0, -4.5, -4.5), (-4.5, 2.0, -4.5),
                                                  (4.5, -2.0, 4.5), (-2.0, 4.5, 4.5)])
def test_tx_worse_edge_is_the_larger_magnitude_in_either_order(rise, fall, expected):
    worse, _ = skew.i_minus_q({"rise": [120.0 + rise], "fall": [120.0 + fall]}, {"rise": [120.0], "fall": [120.0]})
    assert worse == pytest.approx(expected)


def test_tx_q_slower_gives_a_negative_figure():
    figures = skew.measure_tx_skew(tx_plot(120 * PS, 120 * PS, 124 * PS, 122 * PS))
    assert figures["iq_ps"] == pytest.approx(-4, abs=0.1)


def test_tx_missing_q_edge_fails():
    data = tx_plot(121 * PS, 126 * PS, 118 * PS, 127.5 * PS)
    ckq = data.vectors["v(ckq)"]
    data.vectors["v(ckq)"] = np.where((TX_T > 2.0e-9) & (TX_T < 2.7e-9), VDD, ckq)
    with pytest.raises(skew.SkewError):
        skew.measure_tx_skew(data)


def test_tx_missing_output_vector_fails():
    data = tx_plot(121 * PS, 126 * PS, 118 * PS, 127.5 * PS)
    del data.vectors["v(ck1)"]
    with pytest.raises(rawfile.RawFileError):
        skew.measure_tx_skew(data)


@pytest.mark.parametrize("q", [{"rise": [], "fall": [1.0]}, {"rise": [1.0]}, {"rise": [1.0], "fall": [np.inf]}])
def test_tx_garbled_delays_fail(q):
    with pytest.raises(skew.SkewError):
        skew.i_minus_q({"rise": [1.0], "fall": [1.0]}, q)


def test_tx_deck_feeds_i_and_q_through_the_source_impedance_a_quarter_period_apart():
    deck = skew.tx_skew_deck("* header", "* cells")
    first = {}
    for name in ("i", "ib", "q", "qb"):
        source = next(line for line in deck.splitlines() if line.startswith(f"Vs{name} "))
        points = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()[0::2]]
        first[name] = (points[1] + points[2]) / 2
        assert points[2] - points[1] == pytest.approx(skew.EDGE)
        assert f"Rs{name} s{name} in{name} 100" in deck
    assert first["q"] - first["i"] == pytest.approx(250 * PS)
    assert first["qb"] == pytest.approx(first["q"]) and first["ib"] == pytest.approx(first["i"])
    assert "Xmux_i vdd 0 ck1 ck1b y_i vdd 0 tx_mux2 m=9" in deck
    assert "Xmux_qd 0 0 ckq ckqb y_qd vdd 0 tx_mux2 m=8" in deck
    assert "v(xclocks.xdivq.slave)={vdd}" in deck
