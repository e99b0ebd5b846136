# ------------------------------------------------------------------------------
# test_toggle.py    divide-by-two verdicts and the clock search
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import rawfile, toggle
from sim.toggle import ToggleError

VDD    = 1.2
PERIOD = 0.5e-9
RISE   = 60e-12
START  = toggle.judged_start() * PERIOD
STOP   = START + (2 * toggle.PERIODS + toggle.SPARE) * PERIOD


def square(toggles, low=0.0, high=VDD, first_level=0, step=2e-12, stop=STOP):
    """Trapezoid wave that changes level at each of the toggle times (ramp centres)."""
    t = np.arange(0, stop, step)
    v = np.full(t.size, low if first_level == 0 else high)
    level = first_level
    for when in toggles:
        level = 1 - level
        ramp = np.clip((t - when) / RISE + 0.5, 0, 1)
        target = high if level else low
        v = np.where(t >= when - RISE / 2, v + (target - v) * ramp, v)
    return t, v


def divided(delay=150e-12, stop=STOP):
    """q of a divider: one change every input period after the input's edges."""
    return [PERIOD * k + delay for k in range(1, round(stop / PERIOD))]


# ------------------------------------------------------------------------------
# Known waveforms
# ------------------------------------------------------------------------------
def test_a_clean_divided_wave_passes():
    t, q = square(divided())
    ok, reason = toggle.judge(t, q, VDD, PERIOD, START)
    assert ok, reason


def test_a_wave_that_skips_a_cycle_fails():
    longer = STOP + 2 * PERIOD
    toggles = divided(stop=longer)
    skipped = [when for when in toggles if not START + 2 * PERIOD < when < START + 3 * PERIOD]
    assert len(skipped) == len(toggles) - 1
    t, q = square(skipped, stop=longer)
    ok, reason = toggle.judge(t, q, VDD, PERIOD, START)
    assert not ok and "output period" in reason


def test_reduced_swing_fails_on_each_side():
    t, q = square(divided(), low=0.15 * VDD)
    ok, reason = toggle.judge(t, q, VDD, PERIOD, START)
    assert not ok and "low level" in reason
    t, q = square(divided(), high=0.85 * VDD)
    ok, reason = toggle.judge(t, q, VDD, PERIOD, START)
    assert not ok and "high level" in reason


def test_swing_just_inside_the_band_passes():
    t, q = square(divided(), low=0.08 * VDD, high=0.92 * VDD)
    assert toggle.judge(t, q, VDD, PERIOD, START)[0]


def test_undivided_and_doubly_divided_waves_fail():
    every_half = [PERIOD / 2 * k + 100e-12 for k in range(1, round(2 * STOP / PERIOD))]
    every_second = [PERIOD * 2 * k + 100e-12 for k in range(1, round(STOP / PERIOD / 2))]
    for toggles in (every_half, every_second):
        t, q = square(toggles)
        assert not toggle.judge(t, q, VDD, PERIOD, START)[0]


def test_a_wave_that_stops_fails():
    t, q = square([when for when in divided() if when < START + 2 * PERIOD])
    ok, reason = toggle.judge(t, q, VDD, PERIOD, START)
    assert not ok and "rising edges" in reason


def test_a_runt_pulse_between_edges_fails():
    toggles = divided()
    middle = START + 3.5 * PERIOD
    t, q = square(toggles)
    runt = np.exp(-(((t - middle) / 30e-12) ** 2)) * 0.7 * VDD
    q = np.where(q < 0.5 * VDD, q + runt, q - runt)
    assert not toggle.judge(t, q, VDD, PERIOD, START)[0]


# ------------------------------------------------------------------------------
# Both outputs and the reset of one trial
# ------------------------------------------------------------------------------
def plot(q, qb, t):
    vectors = {"time": t, "v(q)": q, "v(qb)": qb, "v(vdd)": np.full(t.size, VDD), "v(clk)": np.zeros(t.size)}
    return rawfile.Plot("toggle", "tran", "time", vectors)


def held_outputs(low_first=True):
    """q low and qb high through the reset, dividing once it is released."""
    release = toggle.RELEASE * PERIOD
    toggles = [when for when in divided() if when > release]
    t, q = square(toggles)
    _, qb = square(toggles, first_level=1)
    return (t, q, qb) if low_first else (t, qb, q)


def test_a_released_divider_passes_with_both_outputs():
    t, q, qb = held_outputs()
    assert toggle.judge_trial("rx_div2", plot(q, qb, t), PERIOD) == (True, "divides")


@pytest.mark.parametrize("broken", ["q", "qb"])
def test_either_output_alone_fails_the_trial(broken):
    t, q, qb = held_outputs()
    _, weak = square([when for when in divided() if when > toggle.RELEASE * PERIOD],
                     low=0.2 * VDD, first_level=0 if broken == "q" else 1)
    waves = {"q": q, "qb": qb, broken: weak}
    ok, reason = toggle.judge_trial("tx_div2", plot(waves["q"], waves["qb"], t), PERIOD)
    assert not ok and reason.startswith(f"{broken}:")


def test_outputs_not_held_by_the_reset_fail_the_rx_trial_only():
    t, q, qb = held_outputs(low_first=False)
    ok, reason = toggle.judge_trial("rx_div2", plot(q, qb, t), PERIOD)
    assert not ok and "reset" in reason
    assert toggle.judge_trial("tx_div2", plot(q, qb, t), PERIOD)[0]


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_garbled_waveforms_fail():
    t, q = square(divided())
    with pytest.raises(ToggleError):
        toggle.judge(t, np.where(t > START, np.nan, q), VDD, PERIOD, START)
    with pytest.raises(ToggleError):
        toggle.judge(t[:10], q, VDD, PERIOD, START)
    with pytest.raises(ToggleError):
        toggle.judge([], [], VDD, PERIOD, START)
    with pytest.raises(ToggleError):
        toggle.judge(t, q, VDD, 0.0, START)


def test_a_trial_without_an_output_fails():
    t, q, qb = held_outputs()
    data = plot(q, qb, t)
    del data.vectors["v(qb)"]
    with pytest.raises(rawfile.RawFileError):
        toggle.judge_trial("rx_div2", data, PERIOD)


# ------------------------------------------------------------------------------
# The search
# ------------------------------------------------------------------------------
def search_log(highest, verdict=None, drop=None):
    """Trial lines of ngspice's bisection on a divider that works up to highest (Hz)."""
    lines, good, bad = [], *toggle.BRACKET
    for index in range(2 + toggle.STEPS):
        freq = toggle.BRACKET[index] if index < 2 else 0.5 * (good + bad)
        ok = freq <= highest if verdict is None else verdict(freq)
        lines.append(f"toggle_trial {index} {freq:.6e} {1 / freq:.6e} {int(ok)}")
        if index >= 2:
            good, bad = (freq, bad) if ok else (good, freq)
    if drop is not None:
        del lines[drop]
    return "ngspice banner\n" + "\n".join(lines) + "\n"


def verdicts_of(trials, highest):
    return [trial.freq <= highest for trial in trials]


@pytest.mark.parametrize("highest", [1.62e9, 3.3e9])
def test_known_highest_clock(highest):
    trials = toggle.read_trials(search_log(highest))
    good, bad = toggle.highest_clock(trials, verdicts_of(trials, highest))
    assert good <= highest < bad
    assert highest - good < toggle.FOUND and bad - good < toggle.FOUND


def test_a_verdict_unlike_ngspices_fails():
    trials = toggle.read_trials(search_log(2.2e9))
    verdicts = verdicts_of(trials, 2.2e9)
    verdicts[4] = not verdicts[4]
    with pytest.raises(ToggleError, match="verdict"):
        toggle.highest_clock(trials, verdicts)


@pytest.mark.parametrize("highest, words", [(0.5e9, "no passing"), (6e9, "no failing")])
def test_a_search_without_both_ends_fails(highest, words):
    trials = toggle.read_trials(search_log(highest))
    with pytest.raises(ToggleError, match=words):
        toggle.highest_clock(trials, verdicts_of(trials, highest))


def test_interleaved_verdicts_fail():
    freqs = [1.0e9, 5.0e9, 3.0e9, 2.0e9, 2.5e9, 2.75e9, 2.875e9, 2.9375e9, 2.96875e9]
    passing = [True, False, False, False, True, True, True, True, True]
    trials = [toggle.Trial(index, freq, 1 / freq, ok) for index, (freq, ok) in enumerate(zip(freqs, passing))]
    with pytest.raises(ToggleError, match="interleave"):
        toggle.highest_clock(trials, passing)


def test_missing_or_garbled_trial_lines_fail(tmp_path):
    with pytest.raises(ToggleError, match="trials"):
        toggle.read_trials(search_log(2e9, drop=3))
    with pytest.raises(ToggleError, match="unreadable"):
        toggle.read_trials(search_log(2e9).replace("toggle_trial 2 ", "toggle_trial 2 x", 1))
    with pytest.raises(ToggleError, match="unreadable"):
        toggle.read_trials(search_log(2e9).replace("toggle_trial 5 ", "toggle_trial 5 4e9 ", 1))
    with pytest.raises(ToggleError):
        toggle.read_trials("")
    with pytest.raises(ToggleError, match="cannot read"):
        toggle.read_log(tmp_path / "toggle.log")


def test_deck_has_one_session_and_steps_by_alter():
    for cell in toggle.CELLS:
        text = toggle.deck(cell, "* header", "* cells")
        assert text.count(".control") == 1 and "alterparam" not in text
        assert text.count("\ntran ") == 2 + toggle.STEPS
    with pytest.raises(ToggleError):
        toggle.deck("rx_demux2", "* header", "* cells")
