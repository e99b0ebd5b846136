# ------------------------------------------------------------------------------
# test_tx_driver_swing.py    pad swing read from known waveforms
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from sim import tx_driver_swing as swing
from sim.tx_driver_swing import SwingError

UI     = swing.UI
STEP   = 1e-12
DIN_AT = [4e-9, 6e-9, 8e-9]          # din edges: rising, falling, rising
STOP   = 9e-9


def din_wave(t, edges=DIN_AT, vdd=1.2, ramp=40e-12):
    """Logic input toggling at edges, starting low, with linear ramps."""
    v = np.zeros_like(t)
    level = 0.0
    for when in edges:
        target = vdd - level
        v = np.where(t >= when - ramp / 2, level + (target - level) * np.clip((t - when + ramp / 2) / ramp, 0, 1), v)
        level = target
    return v


def pad_wave(t, high=0.38, low=0.0, delay=(150e-12, 150e-12), tau=(50e-12, 50e-12), edges=DIN_AT):
    """Pad settling exponentially to each level after its din edge plus a delay.

    The edge starts at its delay less tau ln 2, so it crosses its midpoint at
    exactly the delay after din.
    """
    v = np.full_like(t, low)
    level = low
    for index, when in enumerate(edges):
        rising = index % 2 == 0
        target = high if rising else low
        wait, constant = (delay[0], tau[0]) if rising else (delay[1], tau[1])
        start = when + wait - constant * math.log(2)
        moving = t >= start
        v = np.where(moving, target + (level - target) * np.exp(-(t - start) / constant), v)
        level = target
    return v


def waves(**pad):
    t = np.arange(0, STOP, STEP)
    return t, pad_wave(t, **pad), din_wave(t)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_settled_swing_and_levels():
    figures = swing.pad_swing(*waves(high=0.38, low=0.0))
    assert figures["pad_swing_mv"] == pytest.approx(380.0, abs=0.1)
    assert figures["pad_high_mv"] == pytest.approx(380.0, abs=0.1)
    assert figures["pad_low_mv"] == pytest.approx(0.0, abs=0.1)


def test_levels_off_the_rails():
    figures = swing.pad_swing(*waves(high=0.36, low=0.02))
    assert figures["pad_swing_mv"] == pytest.approx(340.0, abs=0.1)
    assert figures["pad_low_mv"] == pytest.approx(20.0, abs=0.1)


def test_unsettled_level_is_read_as_din_turns():
    # A 500 ps time constant behind a 400 ps delay: each run starts 53 ps after its
    # din edge and has 4 UI less that before din turns again.
    tau, delay = 500e-12, 400e-12
    figures = swing.pad_swing(*waves(tau=(tau, tau), delay=(delay, delay)))
    shortfall = math.exp(-(4 * UI - delay + tau * math.log(2)) / tau)
    high = 0.38 * (1 - shortfall)
    assert 5 < shortfall * 380 < 10
    assert figures["pad_high_mv"] == pytest.approx(high * 1e3, abs=0.2)
    assert figures["pad_low_mv"] == pytest.approx(high * shortfall * 1e3, abs=0.2)
    assert figures["pad_swing_mv"] == pytest.approx(high * (1 - shortfall) * 1e3, abs=0.3)


@pytest.mark.parametrize("rise_tau, fall_tau", [(50e-12, 20e-12), (20e-12, 50e-12)])
def test_edges_are_told_apart(rise_tau, fall_tau):
    figures = swing.pad_swing(*waves(tau=(rise_tau, fall_tau)))
    assert figures["rise_ps"] == pytest.approx(rise_tau * math.log(4) * 1e12, abs=1.0)
    assert figures["fall_ps"] == pytest.approx(fall_tau * math.log(4) * 1e12, abs=1.0)


@pytest.mark.parametrize("rise, fall", [(150e-12, 190e-12), (190e-12, 150e-12)])
def test_delays_and_their_sign(rise, fall):
    figures = swing.pad_swing(*waves(delay=(rise, fall)))
    assert figures["delay_rise_ps"] == pytest.approx(rise * 1e12, abs=1.0)
    assert figures["delay_fall_ps"] == pytest.approx(fall * 1e12, abs=1.0)
    assert figures["delay_mismatch_ps"] == pytest.approx((rise - fall) * 1e12, abs=1.5)


# ------------------------------------------------------------------------------
# Waveforms that must fail
# ------------------------------------------------------------------------------
def test_a_pad_running_against_din_fails():
    t, pad, din = waves()
    with pytest.raises(SwingError, match="rising, falling"):
        swing.pad_swing(t, 0.38 - pad, din)


def test_swapped_pad_and_din_fail():
    t, pad, din = waves()
    with pytest.raises(SwingError):
        swing.pad_swing(t, din, pad)


def test_a_run_of_three_bits_fails():
    t = np.arange(0, STOP, STEP)
    edges = [4e-9, 5.5e-9, 7.5e-9]
    with pytest.raises(SwingError, match="UI"):
        swing.pad_swing(t, pad_wave(t, edges=edges), din_wave(t, edges=edges))


def test_a_pad_that_never_moves_fails():
    t, _, din = waves()
    with pytest.raises(SwingError):
        swing.pad_swing(t, np.full_like(t, 0.2), din)


def test_a_pad_edge_later_than_one_ui_fails():
    with pytest.raises(SwingError, match="one UI"):
        swing.pad_swing(*waves(delay=(600e-12, 150e-12)))


def test_a_glitch_on_the_pad_fails():
    t, pad, din = waves()
    pad = np.where((t > 5.0e-9) & (t < 5.05e-9), 0.0, pad)
    with pytest.raises(SwingError, match="midpoint"):
        swing.pad_swing(t, pad, din)


def test_garbled_waveforms_fail():
    t, pad, din = waves()
    broken = pad.copy()
    broken[1000] = np.nan
    with pytest.raises(SwingError):
        swing.pad_swing(t, broken, din)
    with pytest.raises(SwingError):
        swing.pad_swing(t, pad[:-5], din)
    with pytest.raises(SwingError):
        swing.pad_swing(t[::-1], pad, din)


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(SwingError, match="cannot read"):
        swing.read_run(tmp_path / "swing.raw")
    (tmp_path / "swing.raw").write_text("Title: swing\nPlotname: Transient Analysis\ngarbage\n")
    with pytest.raises(SwingError, match="cannot read"):
        swing.read_run(tmp_path / "swing.raw")


def test_deck_has_the_pattern_and_the_lane_pins():
    text = swing.deck("* header", "* cells")
    assert text.count(".tran") == 1 and "Xmux  d0 d1 ck ckb din vdd 0 tx_mux2" in text
    assert "tsv_path" in text and "rx_frontend" in text
    assert swing.PAD_BITS == [bit for level in swing.CYCLES[1:] for bit in (level, level)]


def test_the_mux_schematic_comes_in_only_when_missing():
    added = swing.with_sources(".subckt tx_driver din pad vdd vdrv vss\n.ends tx_driver")
    assert added.count(".subckt tx_mux2") == 1
    drawn = ".subckt tx_mux2 d0 d1 clk clkb y vdd vss\nCw0 y vss 1f\n.ends tx_mux2"
    assert swing.with_sources(drawn).count(".subckt tx_mux2") == 1
