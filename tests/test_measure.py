# ------------------------------------------------------------------------------
# test_measure.py    lane measurements on signals of known answer
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim.measure import (MeasurementError, align_and_compare, bit_start, crossings, divider_release,
                           energy_per_bit, eye, find_delay, prbs7, sample_bits, sampling_margin,
                           sampling_margin_by_edge)

UI = 500e-12
PS = 1e-12


# Synthetic lanes

def trapezoid(bits, t_first, amplitude, rise, fall, offset=0.0, lead=0.0):
    """NRZ with linear edges; each edge starts lead * edge before its bit boundary."""
    levels = amplitude * (2.0 * np.asarray(bits) - 1.0) + offset
    times, values = [t_first - UI], [levels[0]]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            edge = rise if bits[i] else fall
            start = t_first + i * UI - lead * edge
            times += [start, start + edge]
            values += [levels[i - 1], levels[i]]
    times.append(t_first + (len(bits) + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def rc_filtered(bits, t_first, amplitude, tau, step=1 * PS):
    """Ideal NRZ through a first-order RC, solved exactly at each sample."""
    levels = amplitude * (2.0 * np.append(bits, [bits[-1], bits[-1]]) - 1.0)
    starts = np.empty(levels.size)
    state = -amplitude
    for i, level in enumerate(levels):
        starts[i] = state
        state = level + (state - level) * np.exp(-UI / tau)

    per_ui = round(UI / step)
    sample = np.arange(-per_ui, levels.size * per_ui)
    bit, phase = sample // per_ui, (sample % per_ui) * step
    k = np.clip(bit, 0, None)
    v = levels[k] + (starts[k] - levels[k]) * np.exp(-phase / tau)
    v[bit < 0] = -amplitude
    return t_first + sample * step, v


# PRBS7

def test_prbs7_first_bits_from_seed_7f():
    hand = "1111111" "0000001" "0000011" "0000101" "0001111"
    assert "".join(map(str, prbs7(35, 0x7F))) == hand


def test_prbs7_period_and_balance():
    bits = prbs7(2 * 127, 0x45)
    assert np.array_equal(bits[:127], bits[127:])
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))
    assert np.count_nonzero(bits[:127]) == 64
    assert np.count_nonzero(bits[:127] == 0) == 63


@pytest.mark.parametrize("seed", [0, 128, -1, 2.5])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(MeasurementError):
        prbs7(10, seed)


# Crossings and sampling

def test_crossings_of_a_sine():
    t = np.arange(0, 3001) * PS
    v = np.sin(2 * np.pi * 1e9 * t)
    rising = crossings(t, v, 0.5, "rising")
    falling = crossings(t, v, 0.5, "falling")
    assert rising == pytest.approx((np.arange(3) + 1 / 12) * 1e-9, abs=0.01 * PS)
    assert falling == pytest.approx((np.arange(3) + 5 / 12) * 1e-9, abs=0.01 * PS)
    assert np.array_equal(crossings(t, v, 0.5), np.sort(np.concatenate([rising, falling])))


def test_crossing_on_a_sample_is_counted_once():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    v = np.array([0.0, 0.5, 1.0, 0.0])
    assert crossings(t, v, 0.5, "rising") == pytest.approx([1e-9])
    assert crossings(t, v, 0.5, "falling") == pytest.approx([2.5e-9])


@pytest.mark.parametrize("t, v, direction", [
    ([0, 1, 2], [0, 1], "both"),
    ([], [], "both"),
    ([0, 1, 2], [0, np.nan, 1], "both"),
    ([0, 2, 1], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_reject_garbled_input(t, v, direction):
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.5, direction)


def test_sample_bits_of_known_pattern():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    t, v = trapezoid(bits, 0.0, 0.2, 50 * PS, 50 * PS)
    centres = (np.arange(bits.size) + 0.5) * UI
    assert np.array_equal(sample_bits(t, v, centres, 0.0), bits)


def test_sample_bits_rejects_time_outside_waveform():
    t, v = trapezoid([0, 1, 0], 0.0, 0.2, 50 * PS, 50 * PS)
    with pytest.raises(MeasurementError, match="outside"):
        sample_bits(t, v, [0.25e-9, 5e-9], 0.0)


# Bit errors

PERIOD = prbs7(127)


def demux_words(rotation, offset, words, period=PERIOD):
    serial = period[(offset + np.arange(8 * words)) % period.size]
    return np.roll(serial.reshape(words, 8), rotation, axis=1)


def test_exact_match_at_known_rotation_and_offset():
    received = demux_words(3, 50, 30)
    assert align_and_compare(received, PERIOD) == (0, 200, 3, 50)
    assert align_and_compare(received.ravel(), PERIOD) == (0, 200, 3, 50)


def test_one_flipped_bit_counts_one():
    received = demux_words(5, 100, 30)
    received[12, 2] ^= 1
    assert align_and_compare(received, PERIOD) == (1, 200, 5, 100)


def test_flipped_warmup_bit_is_not_counted():
    received = demux_words(5, 100, 30)
    received[1, 2] ^= 1
    assert align_and_compare(received, PERIOD) == (0, 200, 5, 100)


def test_inverted_stream_counts_every_bit_at_its_alignment():
    received = 1 - demux_words(3, 50, 30)
    assert align_and_compare(received, PERIOD, rotation=3, offset=50) == (200, 200, 3, 50)


def test_inverted_stream_is_not_matched_by_polarity():
    received = 1 - demux_words(3, 50, 30)
    result = align_and_compare(received, PERIOD)
    assert result.bit_errors > 0.35 * result.bits_compared
    held = align_and_compare(received, PERIOD, rotation=result.rotation, offset=result.offset)
    assert held == result


@pytest.mark.xfail(strict=True, reason="an inverted PRBS7 agrees with some other shift of PRBS7 on "
                   "about half its bits (shift-and-add), so the best alignment counts about 43 % "
                   "errors, not all")
def test_inverted_stream_search_counts_every_bit():
    received = 1 - demux_words(3, 50, 30)
    result = align_and_compare(received, PERIOD)
    assert result.bit_errors == result.bits_compared


def test_unrelated_stream_reports_best_alignment_honestly():
    received = np.random.default_rng(7).integers(0, 2, size=(25, 8))
    serial = received.ravel()
    best = min((np.count_nonzero(np.roll(received, -r, axis=1).ravel()[40:]
                                 != PERIOD[(o + np.arange(40, serial.size)) % 127]), r, o)
               for r in range(8) for o in range(127))
    result = align_and_compare(received, PERIOD)
    assert (result.bit_errors, result.rotation, result.offset) == best
    assert result.bit_errors > 40


def test_too_short_or_empty_input_fails():
    with pytest.raises(MeasurementError, match="fewer than"):
        align_and_compare(demux_words(0, 0, 20), PERIOD)
    with pytest.raises(MeasurementError, match="empty"):
        align_and_compare([], PERIOD)
    with pytest.raises(MeasurementError, match="whole"):
        align_and_compare(np.zeros(170, dtype=int), PERIOD)
    with pytest.raises(MeasurementError, match="other than"):
        align_and_compare(2 * demux_words(0, 0, 30), PERIOD)


# Eye

BITS = prbs7(175)
T_FIRST = 1.3e-9


def test_trapezoid_eye_height_and_width():
    t, v = trapezoid(BITS, T_FIRST, 0.15, 60 * PS, 100 * PS)
    result = eye(t, v, BITS, T_FIRST)
    assert result.height == pytest.approx(0.300, abs=0.5e-3)
    assert result.width == pytest.approx(480 * PS, abs=0.5 * PS)
    assert 100 * PS <= result.phase <= 500 * PS


def test_trapezoid_eye_width_moves_with_offset():
    t, v = trapezoid(BITS, T_FIRST, 0.15, 60 * PS, 100 * PS, offset=0.03)
    result = eye(t, v, BITS, T_FIRST)
    assert result.height == pytest.approx(0.300, abs=0.5e-3)
    assert result.width == pytest.approx(464 * PS, abs=0.5 * PS)


def test_rc_eye_is_analytic_worst_case():
    tau, amplitude = 250 * PS, 0.15
    decay = np.exp(-UI / tau)
    t, v = rc_filtered(BITS, T_FIRST, amplitude, tau)
    result = eye(t, v, BITS, T_FIRST)

    # A lone bit after an endless run sets both; PRBS7's runs of six and seven come within 1 uV
    assert result.height == pytest.approx(2 * amplitude * (1 - 2 * decay), abs=0.05e-3)
    assert result.width == pytest.approx(UI + tau * np.log(1 - decay), abs=0.5 * PS)
    assert result.phase == pytest.approx(UI, abs=0.5 * PS)


def test_closed_eye_has_negative_height():
    t, v = rc_filtered(BITS, T_FIRST, 0.15, 1e-9)
    result = eye(t, v, BITS, T_FIRST)
    assert result.height < -0.03
    assert result.width == 0.0


def test_eye_fails_on_bits_beyond_waveform():
    t, v = trapezoid(BITS, T_FIRST, 0.15, 60 * PS, 60 * PS)
    with pytest.raises(MeasurementError, match="spans"):
        eye(t, v, np.append(BITS, [0, 1, 0]), T_FIRST)


def test_bit_start_finds_channel_delay():
    t, v = trapezoid(BITS, T_FIRST, 0.15, 60 * PS, 60 * PS, lead=0.5)
    assert bit_start(t, v, BITS, T_FIRST + 0.3 * UI) == pytest.approx(T_FIRST, abs=1 * PS)
    assert bit_start(t, v, BITS, T_FIRST - 0.45 * UI) == pytest.approx(T_FIRST, abs=1 * PS)


def test_bit_start_fails_on_wrong_guess_or_polarity():
    t, v = trapezoid(BITS, T_FIRST, 0.15, 60 * PS, 60 * PS, lead=0.5)
    with pytest.raises(MeasurementError):
        bit_start(t, v, BITS, T_FIRST + 0.7 * UI)
    with pytest.raises(MeasurementError):
        bit_start(t, -v, BITS, T_FIRST)


# Channel delay

DELAY = 7.37e-9
LONG  = prbs7(300)


def from_zero(t, v):
    """The waveform held at its first value back to t = 0, as a simulation starts."""
    return np.insert(t, 0, 0.0), np.insert(v, 0, v[0])


def delayed(bits, delay):
    return from_zero(*trapezoid(bits, delay, 0.15, 40 * PS, 40 * PS, lead=0.5))


def test_find_delay_of_trapezoid():
    t, v = delayed(LONG, DELAY)
    assert find_delay(t, v, LONG, 2e-9, 15e-9) == pytest.approx(DELAY, abs=2 * PS)


def test_find_delay_of_rc_with_offset():
    tau = 250 * PS
    t, v = from_zero(*rc_filtered(LONG, DELAY, 0.15, tau))

    # Slot means of random bits through an RC correlate best tau * ln(2 - exp(-UI/tau)) late
    expected = DELAY + tau * np.log(2 - np.exp(-UI / tau))
    assert find_delay(t, v + 0.2, LONG, 2e-9, 15e-9) == pytest.approx(expected, abs=2 * PS)


@pytest.mark.parametrize("delay", [1.83e-9, 15.17e-9])
def test_find_delay_fails_outside_range(delay):
    t, v = delayed(LONG, delay)
    with pytest.raises(MeasurementError, match="not inside"):
        find_delay(t, v, LONG, 2e-9, 15e-9)


def test_find_delay_fails_on_inverted_waveform():
    t, v = delayed(LONG, DELAY)
    with pytest.raises(MeasurementError, match="correlate"):
        find_delay(t, -v, LONG, 2e-9, 15e-9)


def test_find_delay_fails_on_short_waveform():
    t, v = delayed(LONG[:60], DELAY)
    with pytest.raises(MeasurementError, match="fewer than 64"):
        find_delay(t, v, LONG[:60], 2e-9, 15e-9)


# Sampling margin

def test_margin_of_regular_crossings():
    data = np.arange(8) * UI
    setup_worse = sampling_margin(data, data[:-1] + 200 * PS, 30 * PS, 20 * PS)
    assert setup_worse == pytest.approx((170 * PS, 280 * PS, 170 * PS, -50 * PS))
    hold_worse = sampling_margin(data, data[:-1] + 300 * PS, 30 * PS, 20 * PS)
    assert hold_worse == pytest.approx((270 * PS, 180 * PS, 180 * PS, 50 * PS))


@pytest.mark.parametrize("data, edges, setup, hold, place", [
    ([0, 510, 990, 1500], [260, 740, 1240], 230, 250, -10 / 3),
    ([0, 510, 990, 1500], [260, 760, 1240], 250, 230, 10 / 3),
    ([0, 480, 1000, 1500], [250, 750, 1250], 250, 230, 20 / 3),
    ([0, 500, 1000, 1480], [250, 750, 1250], 250, 230, 10 / 3),
    ([20, 500, 1000, 1500], [250, 750, 1250], 230, 250, -10 / 3),
    ([0, 500, 1020, 1500], [250, 750, 1250], 230, 250, -20 / 3),
])
def test_margin_picks_worst_edge_and_side(data, edges, setup, hold, place):
    result = sampling_margin(np.array(data) * PS, np.array(edges) * PS, 10 * PS, 20 * PS)
    expected = ((setup - 10) * PS, (hold - 20) * PS, (min(setup - 10, hold - 20)) * PS, place * PS)
    assert result == pytest.approx(expected)


def test_margin_bounds_bit_without_transition_by_ui():
    data = np.array([0, 1000]) * PS
    edges = np.array([220, 780]) * PS
    result = sampling_margin(data, edges, 10 * PS, 10 * PS)
    assert result == pytest.approx((210 * PS, 210 * PS, 210 * PS, 0.0))


def test_margin_of_edges_before_first_and_after_last_crossing():
    data = np.array([1000, 1500]) * PS
    before = sampling_margin(data, [700 * PS], 10 * PS, 10 * PS)
    assert before == pytest.approx((190 * PS, 290 * PS, 190 * PS, -50 * PS))
    after = sampling_margin(data, [1800 * PS], 10 * PS, 10 * PS)
    assert after == pytest.approx((290 * PS, 190 * PS, 190 * PS, 50 * PS))
    far = sampling_margin(data, [700 * PS, 1800 * PS, 3000 * PS], 10 * PS, 10 * PS)
    assert far == pytest.approx((190 * PS, 190 * PS, 190 * PS, 0.0))
    with pytest.raises(MeasurementError, match="within one UI"):
        sampling_margin(data, [3000 * PS], 10 * PS, 10 * PS)


def test_margin_fails_on_missing_input():
    with pytest.raises(MeasurementError):
        sampling_margin([], [1e-9], 0.0, 0.0)
    with pytest.raises(MeasurementError):
        sampling_margin([0.0, 5e-10], [], 0.0, 0.0)


# Rising data at 0 and 1000 ps, falling at 500 and 1500; rising data need 60 ps of
# setup and -60 of hold, falling data -40 and 40.
RISING, FALLING = np.array([0, 1000]) * PS, np.array([500, 1500]) * PS
SETUP, HOLD = (60 * PS, -40 * PS), (-60 * PS, 40 * PS)


@pytest.mark.parametrize("rising, falling, setup, hold", [(RISING, FALLING, 190, 210), (FALLING, RISING, 290, 310)])
def test_margin_by_edge_takes_each_crossings_own_window(rising, falling, setup, hold):
    # the worse edge's pair, 60 and 40 ps, would give 190 and 210 in both orders
    result = sampling_margin_by_edge(rising, falling, np.array([250, 1250]) * PS, SETUP, HOLD)
    assert result == pytest.approx((setup * PS, hold * PS, min(setup, hold) * PS, 0.0))


def test_margin_by_edge_of_a_long_run_takes_the_opposite_edge():
    # the bit from the rising crossing at 1000 ps lasts to 2000; its right side stands for a falling one
    result = sampling_margin_by_edge(RISING, np.array([500, 2000]) * PS, [1250 * PS], (0, 0), (30 * PS, -30 * PS))
    assert result.hold == pytest.approx(280 * PS)


@pytest.mark.parametrize("setup", [60 * PS, (60 * PS,), (60 * PS, None), (60 * PS, float("nan"))])
def test_margin_by_edge_without_a_pair_fails(setup):
    with pytest.raises(MeasurementError):
        sampling_margin_by_edge(RISING, FALLING, [250 * PS], setup, HOLD)


def test_margin_by_edge_without_crossings_of_one_edge_fails():
    with pytest.raises(MeasurementError, match="falling"):
        sampling_margin_by_edge(RISING, [], [250 * PS], SETUP, HOLD)


# Divider release

def ramp(t, times, rising, vdd=1.2, edge=40 * PS):
    """A logic signal starting at the other level, with linear edges centred on times."""
    level = np.zeros_like(t) if rising[0] else np.full_like(t, vdd)
    for when, up in zip(times, rising):
        step = np.clip((t - when) / edge + 0.5, 0.0, 1.0)
        level = level + (step * vdd if up else -step * vdd)
    return level


def divider_run(release, start_edge, period=1e-9, stop=12e-9):
    """Leaf clock rising at 0.3 ns plus whole periods, a reset rising at release and a
    divide-by-two output whose first rise comes 200 ps after start_edge."""
    t = np.arange(0.0, stop, 1 * PS)
    rises = 0.3e-9 + period * np.arange(int(stop / period))
    clock = np.where(((t - 0.3e-9) % period < period / 2) & (t >= 0.3e-9), 1.2, 0.0)
    first = start_edge + 0.2e-9
    toggles = first + period * np.arange(int((stop - first) / period) + 1)
    output = ramp(t, toggles, [k % 2 == 0 for k in range(toggles.size)])
    return t, clock, ramp(t, [release], [True]), output, rises


@pytest.mark.parametrize("release, start", [(4.6e-9, 5.3e-9), (4.9e-9, 5.3e-9), (4.2e-9, 4.3e-9)])
def test_divider_release_of_known_edges(release, start):
    t, clock, reset, output, rises = divider_run(release, start)
    found = divider_release(t, clock, reset, output, 0.6)
    assert found.pin == pytest.approx(release, abs=1 * PS)
    assert found.after == pytest.approx(release - rises[rises < release][-1], abs=2 * PS)
    assert found.start == pytest.approx(start, abs=2 * PS)


def test_divider_starting_a_leaf_edge_late_is_seen():
    t, clock, reset, output, _ = divider_run(4.6e-9, 6.3e-9)
    assert divider_release(t, clock, reset, output, 0.6).start == pytest.approx(6.3e-9, abs=2 * PS)


@pytest.mark.parametrize("garble", ["reset_twice", "reset_falls", "never_released", "runs_in_reset",
                                    "never_starts", "starts_before_release", "no_edge_before", "nan"])
def test_garbled_divider_release_fails(garble):
    t, clock, reset, output, _ = divider_run(4.6e-9, 5.3e-9)
    if garble == "reset_twice":
        reset = ramp(t, [4.6e-9, 6e-9, 7e-9], [True, False, True])
    elif garble == "reset_falls":
        reset = 1.2 - reset
    elif garble == "never_released":
        reset = np.zeros_like(t)
    elif garble == "runs_in_reset":
        output = divider_run(4.6e-9, 2.3e-9)[3]
    elif garble == "never_starts":
        output = np.zeros_like(t)
    elif garble == "starts_before_release":
        reset = ramp(t, [5.45e-9], [True])
    elif garble == "no_edge_before":
        reset = ramp(t, [0.1e-9], [True])
    else:
        reset = np.where(t > 8e-9, np.nan, reset)
    with pytest.raises(MeasurementError):
        divider_release(t, clock, reset, output, 0.6)


# Energy

def test_energy_of_constant_current_both_signs():
    t = np.linspace(0, 10e-9, 101)
    delivering = np.full_like(t, -2e-3)
    assert energy_per_bit(t, delivering, 1.2, 1e-9, 9e-9) == pytest.approx(1.2, rel=1e-9)
    assert energy_per_bit(t, -delivering, 1.2, 1e-9, 9e-9) == pytest.approx(-1.2, rel=1e-9)


def test_energy_of_pulsed_current():
    times, values = [0.0], [0.0]
    for bit in range(20):
        start = bit * UI + 200 * PS
        times += [start, start + 10 * PS, start + 100 * PS, start + 110 * PS]
        values += [0.0, -10e-3, -10e-3, 0.0]
    times.append(20 * UI)
    values.append(0.0)
    charge_per_bit = 10e-3 * 100 * PS
    result = energy_per_bit(np.array(times), np.array(values), 0.4, 2 * UI, 18 * UI)
    assert result == pytest.approx(charge_per_bit * 0.4 * 1e12, rel=1e-9)


def test_energy_needs_whole_bits_inside_waveform():
    t = np.linspace(0, 10e-9, 101)
    current = np.full_like(t, -1e-3)
    with pytest.raises(MeasurementError, match="whole"):
        energy_per_bit(t, current, 1.2, 1e-9, 1.3e-9)
    with pytest.raises(MeasurementError, match="outside"):
        energy_per_bit(t, current, 1.2, 1e-9, 11e-9)
