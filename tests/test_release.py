# ------------------------------------------------------------------------------
# test_release.py    divider starts of the release bench
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import rawfile, release, spice
from sim.release import ReleaseError, Start

VDD  = 1.2
STEP = 1e-12
STOP = 6e-9
EDGE = 40e-12


def levels(changes, first=0):
    """Ramps of EDGE centred on the change times, from level first."""
    t = np.arange(0, STOP, STEP)
    v = np.full(t.size, first * VDD, dtype=float)
    level = first
    for when in changes:
        level = 1 - level
        ramp = np.clip((t - when) / EDGE + 0.5, 0, 1)
        v = np.where(t >= when - EDGE / 2, v + (level * VDD - v) * ramp, v)
    return t, v


def clock(first_rise=0.5e-9):
    """1 GHz leaf clock rising at first_rise and each ns after, falling half a period later."""
    return levels(sorted([first_rise + k * 1e-9 for k in range(6)] + [first_rise + 0.5e-9 + k * 1e-9
                                                                      for k in range(6)]))[1]


def lane(release_at=1.7e-9, c2_first=2.75e-9, c4_first=3.0e-9):
    t, rstb = levels([release_at])
    _, c2 = levels([c2_first, c2_first + 1e-9, c2_first + 2e-9])
    _, c4 = levels([c4_first])
    return t, clock(), rstb, c2, c4


# ------------------------------------------------------------------------------
# One lane
# ------------------------------------------------------------------------------
def test_known_start():
    start = release.lane_start(*lane(), VDD, 1.6e-9)
    assert start.leaf_edges == 3                       # edges at 0.5, 1.5 and 2.5 ns
    assert start.c2_edges == 1
    assert start.c2_delay == pytest.approx(0.25e-9, abs=2e-12)
    assert start.release_after == pytest.approx(0.2e-9, abs=2e-12)


def test_a_start_one_leaf_edge_later_counts_one_more_edge():
    early = release.lane_start(*lane(), VDD, 1.6e-9)
    late = release.lane_start(*lane(c2_first=3.75e-9, c4_first=4.0e-9), VDD, 1.6e-9)
    assert late.leaf_edges == early.leaf_edges + 1


def test_c4_on_the_second_c2_edge_is_told_apart():
    start = release.lane_start(*lane(c4_first=5.0e-9), VDD, 1.6e-9)  # c2 rises at 2.75 and 4.75 ns
    assert start.c2_edges == 2


def test_falling_leaf_edges_are_not_counted():
    # with the clock inverted its rising edges fall at 1.0, 2.0 ns before c2
    t, clk, rstb, c2, c4 = lane()
    start = release.lane_start(t, VDD - clk, rstb, c2, c4, VDD, 1.6e-9)
    assert start.leaf_edges == 2
    assert start.c2_delay == pytest.approx(0.75e-9, abs=2e-12)


def test_a_lane_that_never_starts_is_none():
    t, clk, rstb, _, c4 = lane()
    assert release.lane_start(t, clk, rstb, np.zeros(t.size), c4, VDD, 1.6e-9) is None
    assert release.lane_start(t, clk, np.zeros(t.size), *lane()[3:], VDD, 1.6e-9) is None


def test_a_garbled_waveform_fails():
    t, clk, rstb, c2, c4 = lane()
    with pytest.raises(ReleaseError):
        release.lane_start(t, clk[:-3], rstb, c2, c4, VDD, 1.6e-9)
    clk = clk.copy()
    clk[100] = np.nan
    with pytest.raises(ReleaseError):
        release.lane_start(t, clk, rstb, c2, c4, VDD, 1.6e-9)


# ------------------------------------------------------------------------------
# Nine lanes
# ------------------------------------------------------------------------------
def start(leaf_edges, c2_edges=1):
    return Start(leaf_edges, c2_edges, 0.25e-9, 0.2e-9)


def test_lanes_apart_in_both_orders():
    together = [start(4)] * 7
    assert release.lanes_apart(together + [start(5), start(5)]) == (2, (4, 1))
    assert release.lanes_apart([start(5), start(5)] + together) == (2, (4, 1))
    assert release.lanes_apart([start(5)] * 7 + [start(4)] * 2) == (2, (5, 1))


def test_a_lane_started_on_another_c2_edge_or_not_at_all_is_apart():
    assert release.lanes_apart([start(4)] * 7 + [start(4, 2), None]) == (2, (4, 1))


def test_no_lane_started_is_undecided():
    assert release.lanes_apart([None] * 9) == (None, None)


def test_a_trial_with_no_start_fails(monkeypatch, tmp_path):
    t, clk, rstb, c2, c4 = lane()
    vectors = {"time": t, "v(vdd)": np.full(t.size, VDD)}
    for k in range(release.LANES):
        for node, wave in (("clk", clk), ("rstb", rstb), ("c2", np.zeros(t.size)), ("c4", c4)):
            vectors[release.probe(k, node)] = wave
    plot = rawfile.Plot("bench", "Transient Analysis", "time", vectors)
    monkeypatch.setattr(rawfile, "read", lambda path, analysis=None: plot)
    with pytest.raises(ReleaseError, match="no lane"):
        release.read_trial(tmp_path / "none.raw", 1.6e-9)


# ------------------------------------------------------------------------------
# Sweep and header
# ------------------------------------------------------------------------------
def test_fine_steps_only_where_the_start_moves():
    instants = [1e-9, 1.05e-9, 1.1e-9, 1.15e-9]
    commons = [(4, 1), (4, 1), (5, 1), (5, 1)]
    fine = release.fine_instants(instants, commons, [0, 0, 0, 0])
    assert len(fine) == 19
    assert fine[0] == pytest.approx(1.05e-9 + release.FINE)
    assert fine[-1] == pytest.approx(1.1e-9 - release.FINE)
    assert release.fine_instants(instants, [(4, 1)] * 4, [0, 0, 0, 0]) == []
    assert len(release.fine_instants(instants, [(4, 1)] * 4, [0, 0, 0, 3])) == 19


def test_trial_lines_are_read_in_order():
    log = "release_trial 0 1.500000e-09\nnoise\nrelease_trial 1 1.550000e-09\n"
    assert release.read_instants(log, 2) == [1.5e-9, 1.55e-9]
    with pytest.raises(ReleaseError):
        release.read_instants(log, 3)
    with pytest.raises(ReleaseError):
        release.read_instants("release_trial 1 1.5e-9\n", 1)
    with pytest.raises(ReleaseError):
        release.read_instants("release_trial 0 soon\n", 1)


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=7
.temp 27
"""


def test_mismatch_sections_and_seed():
    text = spice.with_mismatch(HEADER, 1)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=1" in text and "seed=7" not in text


def test_a_header_without_its_sections_or_seed_fails():
    with pytest.raises(spice.SimulationError):
        spice.with_mismatch(HEADER.replace(".lib /kit/cornerMOShv.lib mos_tt\n", ""), 1)
    with pytest.raises(spice.SimulationError):
        spice.with_mismatch(HEADER.replace(".option seed=7\n", ""), 1)
