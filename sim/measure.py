# ------------------------------------------------------------------------------
# measure.py    bit errors, eye, sampling margin and energy of a lane
# ------------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

UI = 500e-12


class MeasurementError(ValueError):
    pass


class Alignment(NamedTuple):
    bit_errors:    int
    bits_compared: int
    rotation:      int
    offset:        int


class Eye(NamedTuple):
    height: float
    width:  float
    phase:  float


class Margin(NamedTuple):
    setup:        float
    hold:         float
    worst:        float
    sample_place: float


# Input checks

def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v):
    t = _array(t, "time")
    v = _array(v, "waveform")
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points but the waveform has {v.size}")
    if t.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    if t[-1] == t[0]:
        raise MeasurementError("time spans no interval")
    return t, v


def _bits(bits, name="bits"):
    try:
        array = np.asarray(bits)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not an array of bits") from None
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} must be finite, got {value}")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, got {value}")
    return number


def _whole(value, name, least=0):
    number = _finite(value, name)
    if number != int(number) or number < least:
        raise MeasurementError(f"{name} must be a whole number >= {least}, got {value}")
    return int(number)


# Pattern

def prbs7(count, seed=0x7F):
    """PRBS7 bits of polynomial x^7 + x^6 + 1, period 127.

    The state holds the last seven bits with the oldest in bit 6. Each bit sent is
    state bit 6, and the bit shifted in at bit 0 is state bit 6 XOR state bit 5, so
    a[n] = a[n-7] XOR a[n-6]. The seed's seven bits are the first seven bits sent,
    bit 6 first.
    """
    count = _whole(count, "bit count")
    state = _whole(seed, "seed", 1)
    if state > 0x7F:
        raise MeasurementError(f"seed must be a nonzero 7-bit state, got {seed}")
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bits[n] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


# Waveform sampling

def crossings(t, v, level, direction="both"):
    """Times where v crosses level, linearly interpolated between samples.

    direction is 'rising', 'falling' or 'both'. A sample exactly at the level
    counts as above it.
    """
    t, v = _waveform(t, v)
    if direction not in ("rising", "falling", "both"):
        raise MeasurementError(f"direction must be rising, falling or both, got {direction!r}")
    level = _finite(level, "level")

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rising":
        index = np.flatnonzero(rising)
    elif direction == "falling":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_bits(t, v, times, threshold):
    """Logic values (1 above threshold) of a waveform at the given times."""
    t, v = _waveform(t, v)
    times = _array(times, "sample times")
    threshold = _finite(threshold, "threshold")
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        first = times[np.argmax(outside)]
        raise MeasurementError(f"sample time {first:.4g} s lies outside the waveform "
                               f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    return (np.interp(times, t, v) > threshold).astype(np.int8)


# Bit errors

def align_and_compare(received, sent_period, word=8, warmup=40, minimum=127,
                      rotation=None, offset=None):
    """Align received demux words on the sent pattern's period and count bit errors.

    received is the demux outputs read once per word: a (words, word) array or
    their concatenation. Serial bit word*k + j is received[k, (j + rotation) % word],
    and it is compared with sent_period[(offset + word*k + j) % period], so offset is
    the period index of the first serial bit. The rotation and offset with the
    fewest errors over the bits after the warm-up are kept, ties going to the
    lowest rotation and then the lowest offset; a rotation or offset passed in is
    held instead of searched. Polarity is never inverted.
    """
    received = _bits(received, "received bits")
    sent = _bits(sent_period, "sent period").ravel()
    word = _whole(word, "word", 1)
    warmup = _whole(warmup, "warm-up")
    minimum = _whole(minimum, "minimum", 1)
    if received.ndim == 2 and received.shape[1] != word:
        raise MeasurementError(f"received words have {received.shape[1]} bits, expected {word}")
    if received.ndim > 2:
        raise MeasurementError("received bits must be a list of words or one stream")
    stream = received.ravel()
    if stream.size % word:
        raise MeasurementError(f"{stream.size} received bits are not whole {word}-bit words")
    compared = stream.size - warmup
    if compared < minimum:
        raise MeasurementError(f"{stream.size} received bits leave {compared} after a warm-up of "
                               f"{warmup}, fewer than the {minimum} asked for")

    words = stream.reshape(-1, word)
    period = sent.size
    positions = np.arange(warmup, stream.size)
    expected = sent[(np.arange(period)[:, None] + positions[None, :]) % period]

    errors = np.empty((word, period), dtype=int)
    for shift in range(word):
        serial = np.roll(words, -shift, axis=1).ravel()[warmup:]
        errors[shift] = np.count_nonzero(expected != serial[None, :], axis=1)

    allowed = np.ones_like(errors, dtype=bool)
    if rotation is not None:
        if rotation not in range(word):
            raise MeasurementError(f"rotation must be 0 to {word - 1}, got {rotation}")
        allowed[np.arange(word) != rotation] = False
    if offset is not None:
        if offset not in range(period):
            raise MeasurementError(f"offset must be 0 to {period - 1}, got {offset}")
        allowed[:, np.arange(period) != offset] = False
    errors = np.where(allowed, errors, np.iinfo(int).max)

    rotation, offset = np.unravel_index(np.argmin(errors), errors.shape)
    return Alignment(int(errors[rotation, offset]), int(compared), int(rotation), int(offset))


# Eye

PHASE_STEPS       = 1000
LEAST_CORRELATION = 0.4
LEAST_BITS        = 64


def _folded(t, v, bits, t_first, ui, skip, phases):
    bits = _bits(bits).ravel()
    skip = _whole(skip, "skip")
    t_first = _finite(t_first, "t_first")
    index = np.arange(skip, bits.size)
    used = bits[index]
    if not (np.any(used == 1) and np.any(used == 0)):
        raise MeasurementError(f"the {used.size} bits after skipping {skip} need both ones and zeros")

    times = t_first + index[:, None] * ui + phases[None, :]
    if times.min() < t[0] or times.max() > t[-1]:
        fits = int(np.floor((t[-1] - t_first - phases[-1]) / ui)) + 1
        raise MeasurementError(f"bits {skip} to {bits.size - 1} folded from t_first = {t_first:.4g} s "
                               f"need [{times.min():.4g}, {times.max():.4g}] s but the waveform "
                               f"spans [{t[0]:.4g}, {t[-1]:.4g}] s, room for {fits} bits from bit 0")
    return used, np.interp(times, t, v)


def _zero(phases, margin, inside, outside):
    fraction = margin[inside] / (margin[inside] - margin[outside])
    return phases[inside] + fraction * (phases[outside] - phases[inside])


def eye(t, v, bits, t_first, ui=UI, skip=40):
    """Inner eye of a differential waveform carrying known bits.

    Bit i occupies [t_first + i*ui, t_first + (i+1)*ui). Each bit after the first
    skip is folded from one UI before its slot to one UI after it. The height
    is the largest, over phases inside the slot, of the lowest one minus the highest
    zero (negative when closed). The width is the span of phases around that best
    phase over which every one stays above 0 V and every zero below it, that is from
    the latest 0 V crossing on the left to the earliest on the right, as a receiver
    deciding at 0 V sees it; it is 0 when 0 V is not inside the eye at the best phase.
    Returns height (V), width (s) and the best phase from the slot's start (s).
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "unit interval")
    phases = ui * np.arange(-PHASE_STEPS, 2 * PHASE_STEPS + 1) / PHASE_STEPS
    used, values = _folded(t, v, bits, t_first, ui, skip, phases)

    lowest_one = values[used == 1].min(axis=0)
    highest_zero = values[used == 0].max(axis=0)
    opening = lowest_one - highest_zero
    best = PHASE_STEPS + int(np.argmax(opening[PHASE_STEPS:2 * PHASE_STEPS + 1]))
    height = float(opening[best])

    # Open span at 0 V
    margin = np.minimum(lowest_one, -highest_zero)
    if margin[best] <= 0:
        return Eye(height, 0.0, float(phases[best]))
    closed = np.flatnonzero(margin <= 0)
    left_closed = closed[closed < best]
    right_closed = closed[closed > best]
    if left_closed.size == 0 or right_closed.size == 0:
        raise MeasurementError("the eye stays open from one UI before the slot to one UI after it: "
                               "check t_first and the bits")
    left = _zero(phases, margin, left_closed[-1] + 1, left_closed[-1])
    right = _zero(phases, margin, right_closed[0] - 1, right_closed[0])
    return Eye(height, float(right - left), float(phases[best]))


def _integral(t, v, x):
    """Integral of the piecewise-linear waveform from t[0] to each x."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    dt = t[k + 1] - t[k]
    slope = np.divide(v[k + 1] - v[k], dt, out=np.zeros_like(x), where=dt > 0)
    into = x - t[k]
    return cumulative[k] + into * v[k] + into ** 2 * slope / 2


def bit_start(t, v, bits, t_guess, ui=UI, skip=40, least_correlation=LEAST_CORRELATION):
    """Start of bit 0 (t_first for eye) within half a UI of t_guess.

    Each candidate start is scored by correlating the bits (as +1 and -1) with the
    waveform's mean over each bit's slot, over one UI of candidate starts. A best
    score at the edge of the search (the guess is off by half a UI or more) or a
    normalised correlation below least_correlation (wrong bits, wrong polarity or
    no signal) fails.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "unit interval")
    bits = _bits(bits).ravel()
    skip = _whole(skip, "skip")
    t_guess = _finite(t_guess, "t_guess")
    if skip >= bits.size:
        raise MeasurementError(f"skip of {skip} leaves none of the {bits.size} bits")
    index = np.arange(skip, bits.size)
    signs = 2.0 * bits[index] - 1.0

    offsets = ui * np.arange(-PHASE_STEPS // 2, PHASE_STEPS // 2 + 1) / PHASE_STEPS
    starts = t_guess + offsets[:, None] + index[None, :] * ui
    if starts.min() < t[0] or starts.max() + ui > t[-1]:
        raise MeasurementError(f"bits {skip} to {bits.size - 1} within half a UI of "
                               f"t_guess = {t_guess:.4g} s run outside the waveform "
                               f"[{t[0]:.4g}, {t[-1]:.4g}] s")

    means = (_integral(t, v, starts + ui) - _integral(t, v, starts)) / ui
    score = means @ signs / signs.size
    best = int(np.argmax(score))

    span = (t >= starts[0, 0]) & (t <= starts[-1, -1] + ui)
    t_span, square = t[span], v[span] ** 2
    mean_square = 0.0
    if t_span.size > 1 and t_span[-1] > t_span[0]:
        mean_square = np.sum(np.diff(t_span) * (square[1:] + square[:-1]) / 2) / (t_span[-1] - t_span[0])
    correlation = score[best] / np.sqrt(mean_square) if mean_square > 0 else 0.0
    if correlation < least_correlation:
        raise MeasurementError(f"the bits correlate with the waveform by {correlation:.2f} at best, "
                               f"below {least_correlation}")
    if best in (0, offsets.size - 1):
        raise MeasurementError(f"the best start lies at the edge of the search, half a UI from "
                               f"t_guess = {t_guess:.4g} s: guess again")
    return float(t_guess + offsets[best])


def find_delay(t, v, bits, t_min, t_max, ui=UI):
    """Start of bit 0 (t_first for eye) anywhere between t_min and t_max.

    Each candidate start on a grid of a tenth of a UI is scored by the normalised
    correlation of the bits (as +1 and -1) with the waveform sampled at each bit's
    centre, less its mean so that a DC offset does not count. The best candidate is
    refined by bit_start. A best correlation below LEAST_CORRELATION (wrong bits,
    wrong polarity or no signal), fewer than LEAST_BITS bits inside the waveform
    after t_max, or a best candidate or refined start at an end of the range (the
    delay is not inside it) fails; a delay within half a UI of an end may fail too.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "unit interval")
    bits = _bits(bits).ravel()
    t_min = _finite(t_min, "t_min")
    t_max = _finite(t_max, "t_max")
    if not t[0] <= t_min < t_max:
        raise MeasurementError(f"search range [{t_min:.4g}, {t_max:.4g}] s is empty or starts "
                               f"before the waveform at {t[0]:.4g} s")
    candidates = np.arange(t_min, t_max + ui / 100, ui / 10)

    # Keep half a UI spare after the last bit: bit_start searches that far past the best candidate
    count = min(bits.size, int(np.floor((t[-1] - candidates[-1]) / ui - 0.5)))
    if count < LEAST_BITS:
        raise MeasurementError(f"{max(count, 0)} bits fit in the waveform after t_max = {t_max:.4g} s, "
                               f"fewer than {LEAST_BITS}")
    signs = 2.0 * bits[:count] - 1.0

    # Correlation at bit centres
    samples = np.interp(candidates[:, None] + (np.arange(count) + 0.5)[None, :] * ui, t, v)
    centred = samples - samples.mean(axis=1, keepdims=True)
    norms = np.linalg.norm(centred, axis=1) * np.linalg.norm(signs)
    correlation = np.divide(centred @ signs, norms, out=np.zeros(candidates.size), where=norms > 0)
    best = int(np.argmax(correlation))
    if correlation[best] < LEAST_CORRELATION:
        raise MeasurementError(f"the bits correlate with the waveform by {correlation[best]:.2f} "
                               f"at best, below {LEAST_CORRELATION}")
    if best in (0, candidates.size - 1):
        raise MeasurementError(f"the best start lies at an end of the search range "
                               f"[{t_min:.4g}, {t_max:.4g}] s: the delay is not inside it")

    # The centre samples score alike across the open eye, so the best candidate is only good to
    # half a UI, which is what bit_start needs; a delay just past an end can still land inside.
    # Take the offset off first: bit_start counts it as signal and would fail a large one.
    t_first = bit_start(t, v - samples[best].mean(), bits[:count], candidates[best], ui)
    if not t_min < t_first < t_max:
        raise MeasurementError(f"the start found, {t_first:.4g} s, is not inside the search range "
                               f"[{t_min:.4g}, {t_max:.4g}] s")
    return t_first


# Sampling margin

def sampling_margin(data_crossings, clock_edges, setup, hold, ui=UI):
    """Setup and hold margins of clock edges inside the data eyes.

    Each edge's bit is bounded by the latest data crossing at or before the edge and
    the earliest after it. A crossing more than one UI away is not this bit's: that
    side is then bounded one UI from the other side's crossing. An edge with no data
    crossing within one UI on either side sits inside a longer run and is left out.
    Returns the worst setup margin, the worst hold margin, the smaller of the two and
    the sample place, the mean of (edge - bit centre), all in seconds.
    """
    crossings = _array(data_crossings, "data crossings")
    setup = _finite(setup, "setup")
    hold = _finite(hold, "hold")
    return _margin(crossings, np.ones(crossings.size), clock_edges, {1: setup, -1: setup}, {1: hold, -1: hold}, ui)


def sampling_margin_by_edge(rising, falling, clock_edges, setup, hold, ui=UI):
    """Setup and hold margins as sampling_margin, with each data edge's own setup and hold.

    setup and hold are (rising data, falling data) pairs. A setup margin is taken
    with the setup of the crossing before the clock edge, a hold margin with the
    hold of the crossing after it. A side bounded one UI from the other side's
    crossing takes the opposite edge's figure, as the crossing it stands for has.
    """
    rising = _array(rising, "rising data crossings")
    falling = _array(falling, "falling data crossings")
    pairs = {}
    for name, pair in (("setup", setup), ("hold", hold)):
        try:
            on_rising, on_falling = pair
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} must be a pair for rising and falling data, got {pair!r}") from None
        pairs[name] = {1: _finite(on_rising, f"{name} of rising data"),
                       -1: _finite(on_falling, f"{name} of falling data")}
    crossings = np.concatenate((rising, falling))
    senses = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    return _margin(crossings, senses, clock_edges, pairs["setup"], pairs["hold"], ui)


def _margin(crossings, senses, clock_edges, setup, hold, ui):
    order = np.argsort(crossings, kind="stable")
    crossings, senses = crossings[order], senses[order]
    edges = _array(clock_edges, "clock edges")
    ui = _positive(ui, "unit interval")

    after = np.searchsorted(crossings, edges, side="right")
    before = after - 1
    has_before = before >= 0
    has_after = after < crossings.size
    left = np.where(has_before, crossings[np.clip(before, 0, None)], -np.inf)
    right = np.where(has_after, crossings[np.clip(after, None, crossings.size - 1)], np.inf)
    left_sense = np.where(has_before, senses[np.clip(before, 0, None)], 0)
    right_sense = np.where(has_after, senses[np.clip(after, None, crossings.size - 1)], 0)
    left_bounded = edges - left <= ui
    right_bounded = right - edges <= ui

    inside = left_bounded | right_bounded
    if not np.any(inside):
        raise MeasurementError(f"none of the {edges.size} clock edges has a data crossing within one UI")
    left, right = (np.where(left_bounded, left, right - ui)[inside],
                   np.where(right_bounded, right, left + ui)[inside])
    left_sense, right_sense = (np.where(left_bounded, left_sense, -right_sense)[inside],
                               np.where(right_bounded, right_sense, -left_sense)[inside])
    edges = edges[inside]

    setup_needed = np.where(left_sense > 0, setup[1], setup[-1])
    hold_needed = np.where(right_sense > 0, hold[1], hold[-1])
    setup_margin = float(np.min(edges - left - setup_needed))
    hold_margin = float(np.min(right - edges - hold_needed))
    place = float(np.mean(edges - (left + right) / 2))
    return Margin(setup_margin, hold_margin, min(setup_margin, hold_margin), place)


# Divider release

class Release(NamedTuple):
    pin:   float
    after: float
    start: float


def divider_release(t, clock, reset, output, level):
    """A divider's reset release at its pin and the clock rising edge it starts on.

    The reset must rise once and stay high, and the output must stay low until
    then. Returns the pin's rising crossing, its time after the clock rising edge
    before it, and the last clock rising edge before the output's first rise
    after the release, which must come after the release.
    """
    level = _finite(level, "level")
    resets = crossings(t, reset, level, "both")
    clock_rises = crossings(t, clock, level, "rising")
    output_rises = crossings(t, output, level, "rising")
    if resets.size != 1 or not np.asarray(reset, dtype=float)[-1] >= level:
        raise MeasurementError(f"the reset crosses {resets.size} times, one rise expected")
    pin = float(resets[0])
    if np.any(output_rises < pin):
        raise MeasurementError(f"the divider's output rises at {output_rises[0]:.4g} s, "
                               f"before its release at {pin:.4g} s")
    before = clock_rises[clock_rises < pin]
    if before.size == 0:
        raise MeasurementError(f"no clock rising edge before the release at {pin:.4g} s")
    if output_rises.size == 0:
        raise MeasurementError(f"the divider's output never rises after its release at {pin:.4g} s")
    edges = clock_rises[clock_rises < output_rises[0]]
    if edges[-1] <= pin:
        raise MeasurementError(f"the divider's output rises at {output_rises[0]:.4g} s without a clock "
                               f"rising edge after its release at {pin:.4g} s")
    return Release(pin, pin - float(before[-1]), float(edges[-1]))


# Energy

def energy_per_bit(t, current, volts, t_start, t_stop, bit_rate=2e9):
    """Energy a supply delivers per bit, in pJ/bit, over a window of whole bits.

    ngspice gives a voltage source's current flowing into its positive terminal
    from the circuit, so a source delivering power has a negative current. The
    delivered power is therefore -current * volts, and a delivering supply gives a
    positive energy. volts is the source voltage, a number or a waveform on t.
    """
    t, current = _waveform(t, current)
    if np.ndim(volts) == 0:
        volts = np.full_like(t, _finite(volts, "supply voltage"))
    else:
        _, volts = _waveform(t, volts)
    bit_rate = _positive(bit_rate, "bit rate")
    t_start = _finite(t_start, "window start")
    t_stop = _finite(t_stop, "window stop")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasurementError(f"window [{t_start:.4g}, {t_stop:.4g}] s is empty or outside "
                               f"the waveform [{t[0]:.4g}, {t[-1]:.4g}] s")
    bits = (t_stop - t_start) * bit_rate
    if abs(bits - round(bits)) > 1e-6 * max(1.0, bits):
        raise MeasurementError(f"window holds {bits:.6g} bits, not a whole number")

    inside = (t > t_start) & (t < t_stop)
    window = np.concatenate(([t_start], t[inside], [t_stop]))
    power = -np.interp(window, t, current) * np.interp(window, t, volts)
    energy = np.sum(np.diff(window) * (power[1:] + power[:-1]) / 2)
    return float(energy / round(bits) * 1e12)
