# ------------------------------------------------------------------------------
# link.py    eye, sampling margin and BER of the link
# ------------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np

# ------------------------------------------------------------------------------
# Stated noise, jitter and pattern
# ------------------------------------------------------------------------------
NOISE_MV        = 1.0     # Gaussian noise at the pad, input-referred, rms
JITTER_PS       = 3.0     # Gaussian jitter of sampling clock against data, rms
QUADRATURE_PS   = 0.0     # I against Q error taken into the clock launch
SEED            = 0x7F    # victim PRBS7 seed, as the lane's d3
PERIODS         = 2       # PRBS7 periods judged, so both samplers see every pattern
LEAD_BITS       = 16      # bits sent before the judged ones
LEAST_CURSOR_MV = 0.05    # coupling cursors below this are left out of the BER sum
RUN_BITS        = 7       # converter delays by the run before an edge, runs of 1 to 7 bits

# ------------------------------------------------------------------------------
# Figures read
# ------------------------------------------------------------------------------
SCALARS   = ["ui_ps", "grid_ps", "before_ps", "tier_drop_mv", "zero_code", "code_typical",
             "threshold_found_mv", "vref_mv", "trim_step_mv", "offset_mv", "gain", "bandwidth_ghz",
             "pad_swing_mv", "far_low_mv", "far_high_mv", "far_low_mv_long", "far_high_mv_long",
             "amp_low_mv", "amp_high_mv",
             "fe_clock_rise_ps", "fe_clock_fall_ps",
             "replica_rise_ps", "replica_fall_ps", "replica_late_rise_ps", "replica_late_fall_ps",
             "tree_rise_ps", "tree_fall_ps", "tree_late_rise_ps", "tree_late_fall_ps",
             "path_rise_ps", "path_fall_ps", "clock_cross_rise_ps", "clock_cross_fall_ps",
             "clock_slope_rise_mv_per_ps", "clock_slope_fall_mv_per_ps",
             "clock_edge_slope_rise_mv_per_ps", "clock_edge_slope_fall_mv_per_ps",
             "flop_setup_rise_ps", "flop_setup_fall_ps", "flop_hold_rise_ps", "flop_hold_fall_ps"]
RESPONSES = [f"{kind}_{edge}_mv{route}" for route in ("", "_long") for edge in ("rise", "fall")
             for kind in ("victim", "coupling_d2", "coupling_c")] + ["amp_rise_mv", "amp_fall_mv"]
TRANSFER  = ["transfer_pad_mv", "transfer_out_mv"]
RUNS      = ["fe_run_rise_ps", "fe_run_fall_ps"]
OPTIONAL  = {"clock_threshold_mv": "threshold_found_mv"}    # a clock-lane code apart from the data lanes


class ModelError(ValueError):
    pass


class Margin(NamedTuple):
    setup: float
    hold:  float
    worst: float
    place: float


class Eye(NamedTuple):
    height: float
    width:  float
    phase:  float


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def checked(figures):
    """The figures the model reads, each present and finite; responses of one length."""
    if not isinstance(figures, dict):
        raise ModelError("block figures must be a dict of named figures")
    missing = [name for name in SCALARS + RESPONSES + TRANSFER + RUNS if name not in figures]
    if missing:
        raise ModelError(f"block figures lack {', '.join(missing)}")
    clean = {}
    for name in SCALARS:
        try:
            value = float(figures[name])
        except (TypeError, ValueError):
            raise ModelError(f"block figure {name} is not a number: {figures[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"block figure {name} is not finite")
        clean[name] = value
    for name in RESPONSES + TRANSFER:
        try:
            array = np.asarray(figures[name], dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"block figure {name} is not an array of numbers") from None
        if array.ndim != 1 or array.size < 8 or not np.all(np.isfinite(array)):
            raise ModelError(f"block figure {name} is not a finite waveform")
        clean[name] = array
    for name in RUNS:
        clean[name] = run_table(figures[name], name)
    for name, default in OPTIONAL.items():
        value = figures.get(name, clean[default])
        try:
            clean[name] = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"block figure {name} is not a number: {value!r}") from None
        if not math.isfinite(clean[name]):
            raise ModelError(f"block figure {name} is not finite")
    lengths = {clean[name].size for name in RESPONSES}
    if len(lengths) != 1:
        raise ModelError(f"responses differ in length: {sorted(lengths)}")
    if clean["transfer_pad_mv"].size != clean["transfer_out_mv"].size or np.any(np.diff(clean["transfer_pad_mv"]) <= 0):
        raise ModelError("front-end transfer is not a rising sweep with one output a point")
    for name in ("ui_ps", "grid_ps", "gain", "bandwidth_ghz", "pad_swing_mv", "trim_step_mv",
                 "clock_slope_rise_mv_per_ps", "clock_slope_fall_mv_per_ps",
                 "clock_edge_slope_rise_mv_per_ps", "clock_edge_slope_fall_mv_per_ps"):
        if clean[name] <= 0:
            raise ModelError(f"block figure {name} must be positive, got {clean[name]}")
    if abs(clean["ui_ps"] / clean["grid_ps"] - round(clean["ui_ps"] / clean["grid_ps"])) > 1e-6:
        raise ModelError("the unit interval is not a whole number of grid steps")
    if clean["far_high_mv"] - clean["far_low_mv"] < 10:
        raise ModelError("the far pad's settled levels are less than 10 mV apart")
    return clean


# ------------------------------------------------------------------------------
# Pattern and superposition
# ------------------------------------------------------------------------------
def prbs7(count, seed=SEED):
    """PRBS7 of x^7 + x^6 + 1: a[n] = a[n-7] XOR a[n-6], the seed's bit 6 sent first."""
    bits, state = np.empty(count, dtype=int), seed
    for n in range(count):
        bits[n] = state >> 6 & 1
        state = (state << 1 | ((state >> 6) ^ (state >> 5)) & 1) & 0x7F
    return bits


def superpose(low, rise, fall, bits, step, delay=0):
    """Waveform of a bit stream from its edge responses.

    v[n] = low + sum over k of (b_k - b_{k-1})+ r[n - k*step - delay]
                             + (b_{k-1} - b_k)+ f[n - k*step - delay],  b_{-1} = 0,
    with r and f held past their window at values that cancel, r(end) - d/2 and
    f(end) - d/2 with d = r(end) + f(end), so that a long pattern keeps its levels
    where a slow tail outlasts the window. For r = -f this is
    low + sum_k b_k p[n - k*step] with the pulse response p = r - r[. - step].
    """
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    drift = (rise[-1] + fall[-1]) / 2
    held = {1: rise[-1] - drift, 0: fall[-1] - drift}
    total = delay + len(bits) * step + rise.size
    values = np.full(total, float(low))
    previous = 0
    for k, bit in enumerate(bits):
        if bit != previous:
            response = rise if bit else fall
            start = delay + k * step
            values[start:start + response.size] += response
            values[start + response.size:] += held[bit]
        previous = bit
    return values


def pulse(rise, fall, step):
    """Response to one isolated bit: p[n] = r[n] + f[n - step]."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    values = rise.copy()
    values[step:] += fall[: rise.size - step]
    return values


def cursor_sums(values, step):
    """Worst sums of a free aggressor's cursors at each phase of the unit interval.

    With aggressor bits a_j free in {0, 1} and pulse q, the coupled term sum_j a_j q[n - j*step]
    lies between S-[n] = sum_j min(0, q[n - j*step]) and S+[n] = sum_j max(0, q[n - j*step]).
    Returns S+ and S- as functions of n mod step.
    """
    values = np.asarray(values, float)
    padded = np.zeros(-(-values.size // step) * step)
    padded[: values.size] = values
    folded = padded.reshape(-1, step)
    return np.clip(folded, 0, None).sum(axis=0), np.clip(folded, None, 0).sum(axis=0)


def one_pole(values, grid_ps, bandwidth_ghz):
    """Single pole at the amplifier's -3 dB frequency: tau dy/dt = x - y, tau = 1/(2 pi f3dB), y[0] = x[0]."""
    tau = 1e3 / (2 * math.pi * bandwidth_ghz)
    weight = 1 - math.exp(-grid_ps / tau)
    out = np.empty_like(values)
    out[0] = values[0]
    for n in range(1, values.size):
        out[n] = out[n - 1] + weight * (values[n] - out[n - 1])
    return out


def amplifier(pad_mv, transfer_pad, transfer_out, grid_ps, bandwidth_ghz):
    """Front end as its static transfer G followed by one pole: y = pole(G(v_pad))."""
    return one_pole(np.interp(pad_mv, transfer_pad, transfer_out), grid_ps, bandwidth_ghz)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
def eye(values, bits, first, step, grid_ps, low_shift=0.0, high_shift=0.0, level=0.0):
    """Inner eye of a sampled waveform carrying known bits, as the lane measures it.

    Bit k is folded from index first + k*step over two unit intervals of phases. At
    each phase the opening is min over ones (v + low_shift) minus max over zeros
    (v + high_shift), where the shifts are the worst coupled terms at that phase.
    The height is the largest opening, the width the span of phases around the
    best one over which every one stays above level and every zero below it.
    """
    bits = np.asarray(bits)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ModelError("the judged bits need both ones and zeros")
    phases = np.arange(2 * step)
    index = first + np.arange(bits.size)[:, None] * step + phases[None, :]
    if index.max() >= values.size:
        raise ModelError("the waveform is too short for the judged bits")
    samples = values[index]
    low = np.broadcast_to(low_shift, values.shape)[index]
    high = np.broadcast_to(high_shift, values.shape)[index]
    lowest_one = (samples + low)[bits == 1].min(axis=0)
    highest_zero = (samples + high)[bits == 0].max(axis=0)
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    margin = np.minimum(lowest_one - level, level - highest_zero)
    if margin[best] <= 0:
        return Eye(float(opening[best]), 0.0, best * grid_ps)
    closed = np.flatnonzero(margin <= 0)
    left, right = closed[closed < best], closed[closed > best]
    left = left[-1] if left.size else 0
    right = right[0] if right.size else phases[-1]
    return Eye(float(opening[best]), float((right - left - 1) * grid_ps), best * grid_ps)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def crossings(values, level, grid_ps):
    """Times (ps, from index 0) and directions (+1 rising, -1 falling) of level crossings."""
    above = values >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return (index + fraction) * grid_ps, np.where(above[index + 1], 1, -1)


def slope_at(values, times_ps, grid_ps):
    """|dv/dt| in mV/ps at the given times."""
    gradient = np.gradient(values, grid_ps)
    return np.abs(np.interp(times_ps / grid_ps, np.arange(values.size), gradient))


def sampling_margin(data_times, data_spread, edge_times, edge_spread, setup, hold, ui, data_sense=None):
    """Setup and hold margins of clock edges in the data eyes, as the lane measures them.

    Each edge's bit is bounded by the latest data crossing at or before it and the
    earliest after it; a crossing more than one UI away is replaced by one UI from
    the other side's crossing, and an edge with neither side within one UI is left
    out. Crossings and edges carry a spread s (coupling), taken against the margin:
        setup margin = (t_edge - s_edge) - (t_left + s_left) - t_setup(left)
        hold margin  = (t_right - s_right) - (t_edge + s_edge) - t_hold(right)
    setup and hold are numbers, or (rising data, falling data) pairs taken by the
    direction at the sampler's pin of the crossing they follow or precede, given
    by data_sense (+1 rising, -1 falling). A replaced side has the direction
    opposite to the other side's. The place is the mean of t_edge - (t_left + t_right) / 2.
    """
    order = np.argsort(data_times, kind="stable")
    times, spread = np.asarray(data_times, float)[order], np.broadcast_to(data_spread, np.shape(data_times))[order]
    setup, hold = by_edge(setup, "setup"), by_edge(hold, "hold")
    if data_sense is None:
        if setup[1] != setup[-1] or hold[1] != hold[-1]:
            raise ModelError("setup and hold differ by data edge, but the crossings carry no direction")
        sense = np.ones(times.size)
    else:
        sense = np.asarray(data_sense, float)
        if sense.shape != np.shape(data_times) or not np.all(np.abs(sense) == 1):
            raise ModelError("data crossing directions must be +1 or -1, one a crossing")
        sense = sense[order]
    edges = np.asarray(edge_times, float)
    edge_spread = np.broadcast_to(edge_spread, edges.shape)
    after = np.searchsorted(times, edges, side="right")
    before = after - 1
    has_left, has_right = before >= 0, after < times.size
    left = np.where(has_left, times[np.clip(before, 0, None)], -np.inf)
    right = np.where(has_right, times[np.clip(after, None, times.size - 1)], np.inf)
    left_spread = np.where(has_left, spread[np.clip(before, 0, None)], 0.0)
    right_spread = np.where(has_right, spread[np.clip(after, None, times.size - 1)], 0.0)
    left_sense = np.where(has_left, sense[np.clip(before, 0, None)], 0.0)
    right_sense = np.where(has_right, sense[np.clip(after, None, times.size - 1)], 0.0)
    left_in, right_in = edges - left <= ui, right - edges <= ui
    inside = left_in | right_in
    if not np.any(inside):
        raise ModelError("no clock edge has a data crossing within one UI")
    left_spread = np.where(left_in, left_spread, right_spread)
    right_spread = np.where(right_in, right_spread, left_spread)
    left_sense, right_sense = np.where(left_in, left_sense, -right_sense), np.where(right_in, right_sense, -left_sense)
    left, right = np.where(left_in, left, right - ui), np.where(right_in, right, left + ui)
    left, right, edges, edge_spread = left[inside], right[inside], edges[inside], edge_spread[inside]
    left_spread, right_spread = left_spread[inside], right_spread[inside]
    setup_needed = np.where(left_sense[inside] > 0, setup[1], setup[-1])
    hold_needed = np.where(right_sense[inside] > 0, hold[1], hold[-1])
    setup_margin = float(np.min(edges - edge_spread - left - left_spread - setup_needed))
    hold_margin = float(np.min(right - right_spread - edges - edge_spread - hold_needed))
    place = float(np.mean(edges - (left + right) / 2))
    return Margin(setup_margin, hold_margin, min(setup_margin, hold_margin), place)


def by_edge(value, name):
    """A setup or hold time by data edge, {+1: rising, -1: falling}, from a number or a pair."""
    try:
        on_rising, on_falling = (value, value) if np.ndim(value) == 0 else value
        pair = {1: float(on_rising), -1: float(on_falling)}
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number or a pair for rising and falling data, got {value!r}") from None
    if not all(math.isfinite(number) for number in pair.values()):
        raise ModelError(f"{name} is not finite: {value!r}")
    return pair


# ------------------------------------------------------------------------------
# Error rate
# ------------------------------------------------------------------------------
def log10_q(x):
    """log10 of Q(x) = erfc(x / sqrt 2) / 2, with the asymptote where erfc underflows."""
    x = np.asarray(x, float)
    out = np.empty_like(x)
    small = x < 30
    erfc = np.array([math.erfc(value / math.sqrt(2)) for value in x[small]])
    out[small] = np.log10(np.maximum(0.5 * erfc, 1e-320))
    large = x[~small]
    out[~small] = (-large ** 2 / 2 - np.log(large * math.sqrt(2 * math.pi))) / math.log(10)
    return out


def log10_mean(log_values):
    """log10 of the mean of 10**log_values, without underflow."""
    top = np.max(log_values)
    return float(top + np.log10(np.mean(10.0 ** (log_values - top))))


def coupled_patterns(values, n, step):
    """Every sum sum_j a_j q[n - j*step] over free aggressor bits a_j, one a pattern."""
    cursors = [values[m] for m in range(n % step, values.size, step) if abs(values[m]) >= LEAST_CURSOR_MV]
    sums = np.zeros(1)
    for cursor in cursors:
        sums = np.concatenate((sums, sums + cursor))
    return sums


def ber_log10(margins_mv, slopes_mv_per_ps, coupled_mv):
    """Statistical eye at the decision instants: log10 of the mean error probability.

    For bit k with signed margin x_k (pad voltage less the threshold, positive when
    correct), a free neighbour's coupled term c and the stated noise and jitter,
        P_k = mean over c of Q((x_k + s_k c) / sigma_k),
        sigma_k^2 = sigma_v^2 + (|dv/dt|_k sigma_t)^2,
    where s_k is the bit's sign, so that the coupling counts against and for it alike.
    """
    terms = []
    for margin, slope, coupled in zip(margins_mv, slopes_mv_per_ps, coupled_mv):
        sigma = math.hypot(NOISE_MV, slope * JITTER_PS)
        terms.append(log10_q((margin + coupled) / sigma))
    return log10_mean(np.concatenate(terms))


# ------------------------------------------------------------------------------
# Link
# ------------------------------------------------------------------------------
def predict(figures, shift_ps=0.0):
    """Eye, sampling margins, terms and BER of the link from the block figures at one corner.

    shift_ps moves both samplers' decision instants for the BER (a bathtub scan).
    """
    f = checked(figures)
    grid, ui = f["grid_ps"], f["ui_ps"]
    step, before = int(round(ui / grid)), int(round(f["before_ps"] / grid))
    bits = prbs7(LEAD_BITS + PERIODS * 127 + 8)
    judged = np.arange(LEAD_BITS, LEAD_BITS + PERIODS * 127)
    result = {}

    for route in ("", "_long"):
        lane = route_model(f, route, bits, judged, step, before, shift_ps)
        if route == "":
            result.update(lane)
        result[f"ber_log10{route}"] = lane["ber_log10"]
    return result


def route_model(f, route, bits, judged, step, before, shift_ps=0.0):
    """Eye, timing and BER of one route length."""
    grid, ui = f["grid_ps"], f["ui_ps"]
    low, high = f[f"far_low_mv{route}"], f[f"far_high_mv{route}"]
    mid = (low + high) / 2
    threshold = f["threshold_found_mv"]
    rise, fall = f[f"victim_rise_mv{route}"], f[f"victim_fall_mv{route}"]

    # Victim pad: own pattern plus the clock lane's 1010 launched half a UI later
    clock_bits = np.arange(bits.size + 2) % 2 == 0
    pad = superpose(low, rise, fall, bits, step)
    coupled_clock = superpose(0.0, f[f"coupling_c_rise_mv{route}"], f[f"coupling_c_fall_mv{route}"],
                              clock_bits.astype(int), step, delay=step // 2)
    pad = pad + coupled_clock[: pad.size]

    # Free neighbour d2 at the pad and through the amplifier's pole
    neighbour = pulse(f[f"coupling_d2_rise_mv{route}"], f[f"coupling_d2_fall_mv{route}"], step)
    upper, lower = cursor_sums(neighbour, step)
    phase = np.arange(pad.size) % step
    filtered = one_pole(neighbour, grid, f["bandwidth_ghz"])
    upper_out, lower_out = cursor_sums(filtered, step)

    # Amplifier output and its eye
    out = amplifier(pad, f["transfer_pad_mv"], f["transfer_out_mv"], grid, f["bandwidth_ghz"])
    local_gain = np.interp(pad, f["transfer_pad_mv"][1:], np.diff(f["transfer_out_mv"]) / np.diff(f["transfer_pad_mv"]))
    first = before + LEAD_BITS * step
    amp_eye = eye(out, bits[judged], first, step, grid,
                  low_shift=local_gain * lower_out[phase], high_shift=local_gain * upper_out[phase])
    result = {"eye_height_mv": amp_eye.height, "eye_width_ps": amp_eye.width,
              "eye_phase_ps": amp_eye.phase}
    if route == "":
        linear = superpose(f["amp_low_mv"], f["amp_rise_mv"], f["amp_fall_mv"], bits, step)
        result["eye_linear_mv"] = eye(linear, bits[judged], first, step, grid).height
        static = np.interp(pad, f["transfer_pad_mv"], f["transfer_out_mv"])
        result["eye_static_mv"] = eye(static, bits[judged], first, step, grid,
                                      low_shift=local_gain * lower[phase], high_shift=local_gain * upper[phase]).height
        pad_eye = eye(pad, bits[judged], first, step, grid, low_shift=lower[phase], high_shift=upper[phase],
                      level=threshold)
        result.update(pad_figures(f, rise, fall, neighbour, pad_eye, step))

    # Clock lane's 1010 at its pad: summed from the same path's responses, since d3
    # and the clock lane sit alike in the row
    clock = superpose(low, rise, fall, clock_bits[: bits.size].astype(int), step)
    clock_threshold = f["clock_threshold_mv"]
    clock_times, clock_sense = crossings(clock, clock_threshold, grid)
    clock_mid_times, clock_mid_sense = crossings(clock, mid, grid)
    reference = edge_delay(rise, mid - low, grid, before)
    settled = lambda times: times > (LEAD_BITS * step + before) * grid
    cross = {}
    for sense, name in ((1, "rise"), (-1, "fall")):
        keep = settled(clock_mid_times) & (clock_mid_sense == sense)
        cross[f"superposed_{name}"] = float(np.mean(after_launch(clock_mid_times[keep], reference, before, grid, ui)))
        keep = settled(clock_times) & (clock_sense == sense)
        cross[name] = float(np.mean(after_launch(clock_times[keep], reference, before, grid, ui)))
        cross[f"mid_{name}"] = cross[f"superposed_{name}"]

    # On the routes the clock row ran, its own mid-swing crossings, moved to the threshold
    # that the converter delays were measured at along the pad's edge. A clock-lane
    # threshold apart from that one moves the edges by the duty-cycle term, whose slope
    # is the one where the converter decides.
    if route == "":
        found = threshold - mid
        later, earlier = threshold_edge_shift(f, clock_threshold - threshold)
        cross["mid_rise"], cross["mid_fall"] = f["clock_cross_rise_ps"], f["clock_cross_fall_ps"]
        cross["rise"] = cross["mid_rise"] + found / f["clock_slope_rise_mv_per_ps"] + later
        cross["fall"] = cross["mid_fall"] - found / f["clock_slope_fall_mv_per_ps"] - earlier
    clock_spread = {name: (coupled_peak(f, route, step, before, cross[name] + ui / 2)
                           / f[f"clock_slope_{name}_mv_per_ps"]) for name in ("rise", "fall")}

    # Data crossings at the pad, with the free neighbour's spread
    data_times, data_sense = crossings(pad, threshold, grid)
    keep = (data_times > first * grid - ui / 2) & (data_times < (first + judged.size * step) * grid + ui)
    data_times, data_sense = data_times[keep], data_sense[keep]
    index = np.clip(np.round(data_times / grid).astype(int), 0, pad.size - 1)
    data_slope = slope_at(pad, data_times, grid)
    data_spread = np.maximum(upper[phase[index]], -lower[phase[index]]) / np.maximum(data_slope, 1e-3)
    mid_times, mid_sense = crossings(pad, mid, grid)
    keep = (mid_times > first * grid - ui / 2) & (mid_times < (first + judged.size * step) * grid + ui)
    mid_delay = after_launch(mid_times[keep], reference, before, grid, ui)

    # Converter delay of each data crossing by the run before it; the data path's
    # figure is the mean over the pattern's crossings of each direction
    launched = np.round((data_times - before * grid - reference) / ui).astype(int)
    runs = run_before(bits)[np.clip(launched, 1, bits.size - 1)]
    converter = converter_delays(f, data_sense, runs)

    # Terms apart: pattern, duty cycle, path delays
    data_centre = (mid_delay.min() + mid_delay.max()) / 2
    clock_mid = (cross["mid_rise"] + cross["mid_fall"]) / 2
    converter_data = (converter[data_sense == 1].mean() + converter[data_sense == -1].mean()) / 2
    converter_clock = (f["fe_clock_rise_ps"] + f["fe_clock_fall_ps"]) / 2
    replica = (f["replica_rise_ps"] + f["replica_fall_ps"]) / 2
    tree = (f["tree_rise_ps"] + f["tree_fall_ps"]) / 2
    result.update({
        "pattern_ps": data_centre - clock_mid,
        "clock_cross_rise_ps": cross["mid_rise"],
        "clock_cross_fall_ps": cross["mid_fall"],
        "clock_cross_superposed_rise_ps": cross["superposed_rise"],
        "clock_cross_superposed_fall_ps": cross["superposed_fall"],
        "duty_edge_ps": float(np.mean(threshold_edge_shift(f, clock_threshold - mid))),
        "offset_residual_mv": clock_threshold - f["vref_mv"],
        "threshold_error_mv": f["vref_mv"] - mid,
        "converter_data_ps": converter_data,
        "converter_clock_ps": converter_clock,
        "replica_ps": replica,
        "tree_ps": tree,
        "data_path_ps": converter_data + replica,
        "clock_path_ps": converter_clock + tree,
    })

    # Samplers: the rising one on the clock pad's falling edges, the falling one on its rising edges.
    # The replica inverts the rising sampler's data and not the falling one's, so a
    # pad crossing reaches the pins in opposite directions.
    replicas = {"rise": {1: f["replica_rise_ps"], -1: f["replica_fall_ps"]},
                "fall": {1: f["replica_late_rise_ps"], -1: f["replica_late_fall_ps"]}}
    clock_edge = {"rise": cross["fall"] + f["fe_clock_fall_ps"] + f["tree_fall_ps"],
                  "fall": cross["rise"] + f["fe_clock_rise_ps"] + f["tree_late_rise_ps"]}
    clock_spreads = {"rise": clock_spread["fall"], "fall": clock_spread["rise"]}
    result["duty_error_ps"] = ((cross["rise"] + f["fe_clock_rise_ps"] + f["tree_rise_ps"])
                               - (cross["fall"] + f["fe_clock_fall_ps"] + f["tree_fall_ps"]))
    launch = (before + judged * step) * grid
    # clock source edge k sits half a UI into bit k; even k rise, odd k fall
    parity = {"fall": judged % 2 == 0, "rise": judged % 2 == 1}
    pin_sense = {"rise": -1, "fall": 1}
    setup = (f["flop_setup_rise_ps"], f["flop_setup_fall_ps"])
    hold = (f["flop_hold_rise_ps"], f["flop_hold_fall_ps"])
    decisions = {}
    for sampler in ("rise", "fall"):
        times = data_times + converter + np.array([replicas[sampler][s] for s in data_sense])
        edges = launch[parity[sampler]] + ui / 2 + QUADRATURE_PS + clock_edge[sampler]
        margin = sampling_margin(times, data_spread, edges, clock_spreads[sampler], setup, hold, ui,
                                 data_sense=pin_sense[sampler] * data_sense)
        result.update({f"margin_{sampler}_ps": margin.worst, f"setup_{sampler}_ps": margin.setup,
                       f"hold_{sampler}_ps": margin.hold, f"place_{sampler}_ps": margin.place})
        data_path = converter_data + (replicas[sampler][1] + replicas[sampler][-1]) / 2
        decisions[sampler] = (judged[parity[sampler]], edges - data_path + shift_ps)
    result["sampling_margin_ps"] = min(result["margin_rise_ps"], result["margin_fall_ps"])

    # BER at the decision instants, pad-referred
    margins, slopes, coupled = [], [], []
    for bit_index, instants in decisions.values():
        sign = 2 * bits[bit_index] - 1
        values = np.interp(instants / grid, np.arange(pad.size), pad)
        margins.append((values - threshold) * sign)
        slopes.append(slope_at(pad, instants, grid))
        patterns = [coupled_patterns(neighbour, int(round(t / grid)), step) for t in instants]
        coupled.append(np.array(patterns, dtype=object))
    flat = lambda parts: [item for part in parts for item in part]
    signs = flat([(2 * bits[index] - 1) for index, _ in decisions.values()])
    result["ber_log10"] = ber_log10(flat(margins), flat(slopes),
                                    [c * s for c, s in zip(flat(coupled), signs)])
    return result


def threshold_edge_shift(f, change_mv):
    """Clock-lane dout edges' shift for a threshold change: rising edges later, falling earlier (ps).

    shift = change / s, with s the edge's slope referred to the pad where the converter
    decides (clock rows with the code moved), not the pad's own slope.
    """
    return (change_mv / f["clock_edge_slope_rise_mv_per_ps"],
            change_mv / f["clock_edge_slope_fall_mv_per_ps"])


def run_before(bits):
    """Length of the run of equal bits that ends just before each bit: r[k] for bits[k - 1]."""
    runs = np.zeros(len(bits), dtype=int)
    for k in range(1, len(bits)):
        runs[k] = runs[k - 1] + 1 if k > 1 and bits[k - 1] == bits[k - 2] else 1
    return runs


def run_table(values, name):
    """Converter delays after runs of 1 to RUN_BITS bits, every entry a positive number."""
    if isinstance(values, (str, bytes, dict)) or np.ndim(values) != 1:
        raise ModelError(f"block figure {name} is not a list of delays by run")
    if len(values) != RUN_BITS:
        raise ModelError(f"block figure {name} holds {len(values)} runs, {RUN_BITS} expected (runs of 1 to "
                         f"{RUN_BITS} bits)")
    try:
        table = np.array([float(value) for value in values])
    except (TypeError, ValueError):
        raise ModelError(f"block figure {name} holds an entry that is not a number: {list(values)!r}") from None
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError(f"block figure {name} holds an entry that is not a finite positive delay")
    return table


def converter_delays(f, sense, runs):
    """Converter delay of each data crossing by its direction and the run before it (ps).

    A run longer than the table takes the longest run's delay: PRBS7 holds none, and
    the delay after a settled level is reached only over nanoseconds of one level.
    """
    tables = {1: f["fe_run_rise_ps"], -1: f["fe_run_fall_ps"]}
    runs = np.asarray(runs, int)
    if np.any(runs < 1):
        raise ModelError("a data crossing has no run before it")
    row = np.clip(runs, 1, RUN_BITS) - 1
    return np.array([tables[s][r] for s, r in zip(np.asarray(sense, int), row)])


def edge_delay(rise, level, grid, before):
    """Time (ps) from the source edge to the first crossing of level by a rise response."""
    times, sense = crossings(np.asarray(rise), level, grid)
    if not np.any(sense == 1):
        raise ModelError("the rise response never reaches the pad's mid level")
    return float(times[sense == 1][0] - before * grid)


def after_launch(times, reference, before, grid, ui):
    """Delay of each crossing after the launch it belongs to, the one nearest its time less reference."""
    since = np.asarray(times) - before * grid
    return since - np.round((since - reference) / ui) * ui


def coupled_peak(f, route, step, before, delay_ps):
    """Worst coupled term of both free neighbours of the clock lane at a crossing delay_ps after a data launch."""
    grid = f["grid_ps"]
    total = 0.0
    for lane in ("d2", "c"):
        upper, lower = cursor_sums(pulse(f[f"coupling_{lane}_rise_mv{route}"], f[f"coupling_{lane}_fall_mv{route}"],
                                         step), step)
        n = (before + int(round(delay_ps / grid))) % step
        total += max(upper[n], -lower[n])
    return total


def pad_figures(f, rise, fall, neighbour, pad_eye, step):
    """Far-pad items of the swing budget: main cursor, residual ISI and crosstalk, inner eye."""
    swing = f["pad_swing_mv"]
    victim = pulse(rise, fall, step)
    peak = int(np.argmax(victim))
    cursors = victim[peak % step::step]
    isi = np.sum(np.abs(cursors)) - victim[peak]
    clock = pulse(f["coupling_c_rise_mv"], f["coupling_c_fall_mv"], step)
    crosstalk = (np.sum(np.abs(neighbour[peak % step::step]))
                 + np.sum(np.abs(clock[(peak + step // 2) % step::step])))
    return {"main_cursor": victim[peak] / swing, "residual_isi_xt": (isi + crosstalk) / swing,
            "pad_eye_mv": pad_eye.height, "pad_isi_mv": isi, "pad_crosstalk_mv": crosstalk}
