# ------------------------------------------------------------------------------
# test_window.py    setup plus hold window: searches read from the log
# ------------------------------------------------------------------------------
import math

import pytest

from sim import window
from sim.window import WindowError

T_CLOCK = 0.9e-9
SETTLED = {"setup_rise": 250e-12, "setup_fall": 230e-12, "hold_rise": 230e-12, "hold_fall": 250e-12}
TAU     = 8e-12


def flop_delay(settled, edge, distance):
    """Clock-to-q that grows by exactly 10 % at edge and misses 15 ps inside it."""
    if distance <= edge - 15e-12:
        return None
    return settled * (1 + 0.1 * math.exp((edge - distance) / TAU))


def latch_opening_delay(settled, edge, distance):
    """q's edge at the next opening, pulled 10 % early at edge and far ahead inside it."""
    if distance <= edge - 15e-12:
        return -300e-12
    return settled * (1 - 0.1 * math.exp((edge - distance) / TAU))


def search_log(edges, cell="rx_flop", model=None, drop=None):
    """Trial lines of the bisection that ngspice runs, on a known delay model."""
    lines = []
    for name, side, _ in window.TESTS:
        settled = SETTLED[name]
        sign = -1 if side == "setup" else 1
        opening = cell == "rx_latch" and side == "hold"
        delay_of = model or (latch_opening_delay if opening else flop_delay)

        def run(distance):
            delay = delay_of(settled, edges[name], distance)
            landed = delay is not None
            offset = sign * distance
            _, prior, _ = window.levels(cell, side, name.split("_")[1])
            lines.append(f"window_trial {name} {offset:.6e} {T_CLOCK:.6e} {T_CLOCK + offset:.6e} "
                         f"{delay if landed else 1:.6e} {int(landed)} {1.2 * prior:.4f} 0.6")
            return delay

        first = run(window.SETTLED)
        good, bad = window.BRACKET[side]
        for _ in range(window.STEPS):
            middle = 0.5 * (good + bad)
            delay = run(middle)
            if window.passes(delay, first, opening):
                good = middle
            else:
                bad = middle
    if drop is not None:
        del lines[drop]
    return "ngspice banner\n" + "\n".join(lines) + "\n"


WITHIN = window.FOUND / 2 * 1e12 + 0.1

EDGES = {"setup_rise": 30e-12, "hold_rise": -10e-12, "setup_fall": 60e-12, "hold_fall": 20e-12}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_window_of_the_flop():
    figures = window.window(window.read_trials(search_log(EDGES), "rx_flop"), "rx_flop")
    for name, edge in EDGES.items():
        assert figures[f"{name}_ps"] == pytest.approx(edge * 1e12, abs=WITHIN)
    assert figures["window_rise_ps"] == pytest.approx(20, abs=2 * WITHIN)
    assert figures["setup_hold_ps"] == pytest.approx(80, abs=2 * WITHIN)
    assert window.worse_edge(figures) == "falling"


def test_settled_delay_is_the_far_run():
    figures = window.window(window.read_trials(search_log(EDGES), "rx_flop"), "rx_flop")
    assert figures["settled_setup_rise_ps"] == pytest.approx(250, abs=0.01)
    assert figures["settled_hold_fall_ps"] == pytest.approx(250, abs=0.01)


def test_known_window_of_the_latch_at_its_opening_edge():
    edges = {"setup_rise": 35e-12, "hold_rise": -30e-12, "setup_fall": 50e-12, "hold_fall": -40e-12}
    figures = window.window(window.read_trials(search_log(edges, "rx_latch"), "rx_latch"), "rx_latch")
    assert figures["hold_rise_ps"] == pytest.approx(-30, abs=WITHIN)
    assert figures["setup_hold_ps"] == pytest.approx(10, abs=2 * WITHIN)


def test_latch_trials_that_moved_before_closing_count_as_failing():
    edges = {"setup_rise": 35e-12, "hold_rise": -30e-12, "setup_fall": 50e-12, "hold_fall": -40e-12}
    lines, moved = [], 0
    for line in search_log(edges, "rx_latch").splitlines():
        fields = line.split()
        if line.startswith("window_trial hold") and float(fields[2]) < -60e-12:
            fields[5] = "1.000000e+00"
            fields[7] = "1.2000" if fields[1] == "hold_rise" else "0.0000"
            line, moved = " ".join(fields), moved + 1
        lines.append(line)
    assert moved >= 2
    figures = window.window(window.read_trials("\n".join(lines), "rx_latch"), "rx_latch")
    assert figures["hold_rise_ps"] == pytest.approx(-30, abs=WITHIN)
    assert figures["hold_fall_ps"] == pytest.approx(-40, abs=WITHIN)


def test_swapped_setup_and_hold_are_told_apart():
    swapped = {"setup_rise": -10e-12, "hold_rise": 30e-12, "setup_fall": 20e-12, "hold_fall": 60e-12}
    figures = window.window(window.read_trials(search_log(swapped), "rx_flop"), "rx_flop")
    assert figures["setup_fall_ps"] == pytest.approx(20, abs=WITHIN)
    assert figures["hold_fall_ps"] == pytest.approx(60, abs=WITHIN)


def test_a_twenty_percent_push_out_is_not_taken_for_ten():
    # Growth of 20 % lies 5.5 ps inside the 10 % point: a doubled bound would move every edge by that.
    figures = window.window(window.read_trials(search_log(EDGES), "rx_flop"), "rx_flop")
    doubled = EDGES["setup_fall"] - TAU * math.log(2)
    assert abs(figures["setup_fall_ps"] - doubled * 1e12) > 4.0


@pytest.mark.parametrize("rise, fall, worse", [(100e-12, 60e-12, "rising"), (60e-12, 100e-12, "falling")])
def test_worse_edge_in_both_orders(rise, fall, worse):
    edges = dict(EDGES, setup_rise=rise, setup_fall=fall)
    figures = window.window(window.read_trials(search_log(edges), "rx_flop"), "rx_flop")
    assert window.worse_edge(figures) == worse
    larger = max(rise + EDGES["hold_rise"], fall + EDGES["hold_fall"])
    assert figures["setup_hold_ps"] == pytest.approx(larger * 1e12, abs=2 * WITHIN)


# ------------------------------------------------------------------------------
# Searches that fail
# ------------------------------------------------------------------------------
def test_a_search_that_never_finds_the_edge_fails():
    edges = dict(EDGES, hold_rise=-200e-12)
    with pytest.raises(WindowError, match="never found"):
        window.window(window.read_trials(search_log(edges), "rx_flop"), "rx_flop")


def test_an_edge_beyond_the_passing_end_fails():
    edges = dict(EDGES, setup_fall=260e-12)
    with pytest.raises(WindowError):
        window.window(window.read_trials(search_log(edges), "rx_flop"), "rx_flop")


def test_a_settled_run_that_missed_fails():
    log = search_log(EDGES) + "window_error setup_rise settled run missed its level\n"
    with pytest.raises(WindowError, match="settled"):
        window.read_trials(log, "rx_flop")


def test_interleaved_passes_and_fails():
    def ragged(settled, edge, distance):
        return None if 40e-12 < distance < 60e-12 else settled
    with pytest.raises(WindowError):
        window.window(window.read_trials(search_log(EDGES, model=ragged), "rx_flop"), "rx_flop")


# ------------------------------------------------------------------------------
# Garbled and missing logs
# ------------------------------------------------------------------------------
def test_a_missing_trial_fails():
    with pytest.raises(WindowError, match="trials"):
        window.read_trials(search_log(EDGES, drop=3), "rx_flop")


def test_a_garbled_trial_line_fails():
    log = search_log(EDGES).replace("window_trial setup_fall", "window_trial setup_fall 1.2e-3x", 1)
    with pytest.raises(WindowError, match="unreadable"):
        window.read_trials(log, "rx_flop")


def test_a_wrong_prior_level_fails():
    log = search_log(EDGES).splitlines()
    fields = log[3].split()
    fields[7] = "1.2000" if float(fields[7]) < 0.6 else "0.0000"
    log[3] = " ".join(fields)
    with pytest.raises(WindowError, match="other level"):
        window.window(window.read_trials("\n".join(log), "rx_flop"), "rx_flop")


def test_an_empty_or_missing_log_fails(tmp_path):
    with pytest.raises(WindowError):
        window.read_trials("", "rx_flop")
    with pytest.raises(WindowError, match="cannot read"):
        window.read_log(tmp_path / "window.log")


def test_deck_has_one_session_and_no_scale():
    text = window.deck("rx_flop", "* header", "* cells")
    assert text.count(".control") == 1 and "scale=" not in text
    assert text.count("tran 1p") == 2 * len(window.TESTS)
    with pytest.raises(WindowError):
        window.deck("rx_demux2", "* header", "* cells")


# ------------------------------------------------------------------------------
# tx_mux2: both pins' searches, two tests a transient
# ------------------------------------------------------------------------------
MUX_SHIFT = -100e-12                 # the pins' offset from the sources' offset
MUX_EDGES = {"setup_rise_d0": 120e-12, "hold_rise_d0": -95e-12, "setup_fall_d0": 150e-12,
             "hold_fall_d0": -100e-12, "setup_rise_d1": 110e-12, "hold_rise_d1": -110e-12,
             "setup_fall_d1": 112e-12, "hold_fall_d1": -111e-12}
MUX_SETTLED = {name: 130e-12 + 5e-12 * k for k, (name, _, _, _) in enumerate(window.MUX_TESTS)}


def mux_search_log(edges, model=None, drop=None):
    """Trial lines of the mux's paired bisections on a known delay model."""
    lines = []
    delay_of = model or flop_delay
    tests = {name: (side, edge) for name, side, edge, _ in window.MUX_TESTS}
    for names in window.MUX_PAIRS:
        pair = [f"{name}_{pin}" for name, pin in zip(names, window.MUX_INPUTS)]
        state = {}

        def run(name, source):
            side, edge = tests[name]
            sign = -1 if side == "setup" else 1
            offset = sign * source + MUX_SHIFT
            distance = -offset if side == "setup" else offset
            delay = delay_of(MUX_SETTLED[name], edges[name], distance)
            _, final = window.mux_levels(side, edge)
            lines.append(f"window_trial {name} {sign * source:.6e} {T_CLOCK:.6e} {T_CLOCK + offset:.6e} "
                         f"{delay if delay is not None else 1:.6e} {int(delay is not None)} {1.2 * (1 - final):.4f} 0.6")
            return delay

        for name in pair:
            side, _ = tests[name]
            state[name] = [run(name, window.SETTLED), *window.MUX_BRACKET[side]]
        for _ in range(window.MUX_STEPS):
            for name in pair:
                settled, good, bad = state[name]
                middle = 0.5 * (good + bad)
                if window.passes(run(name, middle), settled, False):
                    state[name][1] = middle
                else:
                    state[name][2] = middle
    if drop is not None:
        del lines[drop]
    return "ngspice banner\n" + "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# rx_demux2: both capture edges in one search of eight tests
# ------------------------------------------------------------------------------
DEMUX_SETTLED = {"even": 290e-12, "odd": 270e-12}
DEMUX_EDGES = {"even_setup_rise": 30e-12, "even_hold_rise": -5e-12,
               "even_setup_fall": 95e-12, "even_hold_fall": 35e-12,
               "odd_setup_rise":  45e-12, "odd_hold_rise": -15e-12,
               "odd_setup_fall": 120e-12, "odd_hold_fall": 5e-12}


def demux_log(edges, drop=None, model=flop_delay, moved=lambda step: 0.0):
    """Trial lines of the search that ngspice runs, on a known delay model, with
    the pin offset where it was placed plus moved(step). Falling data settle 10 ps
    slower."""
    names = {window.demux_name(test): test for test in window.DEMUX_TESTS}
    brackets = {name: list(window.DEMUX_BRACKET[side]) for name, (_, side, _) in names.items()}
    lines = []

    def run(distances, step):
        delays = {}
        for name, (flop, side, edge) in names.items():
            settled = DEMUX_SETTLED[flop] + (10e-12 if edge == "fall" else 0)
            delays[name] = delay = model(settled, edges[name], distances[name])
            offset = (-1 if side == "setup" else 1) * distances[name]
            _, prior, _ = window.demux_levels(side, edge)
            pin = offset + moved(step)
            lines.append(f"demux_trial {name} {offset:.6e} {T_CLOCK:.6e} {T_CLOCK + pin:.6e} "
                         f"{delay if delay is not None else 1:.6e} {int(delay is not None)} {1.2 * prior:.4f} 0.6")
        return delays

    first = run({name: window.SETTLED for name in names}, 0)
    for step in range(window.DEMUX_STEPS):
        middle = {name: 0.5 * sum(bracket) for name, bracket in brackets.items()}
        delays = run(middle, step + 1)
        for name, bracket in brackets.items():
            bracket[0 if window.passes(delays[name], first[name], False) else 1] = middle[name]
    if drop is not None:
        del lines[drop]
    return "ngspice banner\n" + "\n".join(lines) + "\n"


def mux_figures(edges, **options):
    return window.mux_window(window.mux_read_trials(mux_search_log(edges, **options)))


def test_mux_levels_take_the_edge_near_the_clock():
    assert window.mux_levels("setup", "rise") == ((0, 1), 1)
    assert window.mux_levels("hold", "rise") == ((0, 1), 0)
    assert window.mux_levels("setup", "fall") == ((1, 0), 0)
    assert window.mux_levels("hold", "fall") == ((1, 0), 1)


def test_mux_pairs_fix_y_before_each_shown_edge():
    # y before d0's edge is d1's level before its test; y before d1's edge is d0's level after its test
    tests = {name: (side, edge) for name, side, edge, _ in window.MUX_TESTS}
    covered = []
    for names in window.MUX_PAIRS:
        (d1_before, _), d1_final = window.mux_levels(*tests[f"{names[1]}_d1"])
        (_, d0_after), d0_final = window.mux_levels(*tests[f"{names[0]}_d0"])
        assert d1_before != d0_final and d0_after != d1_final
        covered += [f"{names[0]}_d0", f"{names[1]}_d1"]
    assert sorted(covered) == sorted(tests)


def test_known_window_of_the_mux():
    figures = mux_figures(MUX_EDGES)
    for name, edge in MUX_EDGES.items():
        assert figures[f"{name}_ps"] == pytest.approx(edge * 1e12, abs=WITHIN)
    assert figures["window_fall_d0_ps"] == pytest.approx(50, abs=2 * WITHIN)
    assert figures["window_rise_d1_ps"] == pytest.approx(0, abs=2 * WITHIN)
    assert figures["setup_hold_ps"] == pytest.approx(50, abs=2 * WITHIN)
    assert window.mux_worst(figures) == ("d0", "fall")
    assert figures["settled_hold_fall_d1_ps"] == pytest.approx(MUX_SETTLED["hold_fall_d1"] * 1e12, abs=0.01)


def test_mux_setup_and_hold_are_told_apart():
    swapped = dict(MUX_EDGES, setup_fall_d0=60e-12, hold_fall_d0=-10e-12)
    figures = mux_figures(swapped)
    assert figures["setup_fall_d0_ps"] == pytest.approx(60, abs=WITHIN)
    assert figures["hold_fall_d0_ps"] == pytest.approx(-10, abs=WITHIN)


@pytest.mark.parametrize("d0, d1, worst", [(170e-12, 130e-12, ("d0", "rise")), (130e-12, 170e-12, ("d1", "rise"))])
def test_mux_widest_window_in_both_orders(d0, d1, worst):
    edges = dict(MUX_EDGES, setup_rise_d0=d0, setup_rise_d1=d1, setup_fall_d0=120e-12)
    figures = mux_figures(edges)
    assert window.mux_worst(figures) == worst
    larger = max(d0 + MUX_EDGES["hold_rise_d0"], d1 + MUX_EDGES["hold_rise_d1"])
    assert figures["setup_hold_ps"] == pytest.approx(larger * 1e12, abs=2 * WITHIN)


def test_mux_twenty_percent_push_out_is_not_taken_for_ten():
    figures = mux_figures(MUX_EDGES)
    doubled = MUX_EDGES["setup_rise_d0"] - TAU * math.log(2)
    assert abs(figures["setup_rise_d0_ps"] - doubled * 1e12) > 4.0


def test_mux_search_that_never_finds_the_edge_fails():
    with pytest.raises(WindowError, match="never found"):
        mux_figures(dict(MUX_EDGES, hold_rise_d1=-250e-12))


def test_mux_missing_garbled_or_unprimed_trials_fail():
    with pytest.raises(WindowError, match="trials"):
        window.mux_read_trials(mux_search_log(MUX_EDGES, drop=5))
    garbled = mux_search_log(MUX_EDGES).replace("window_trial hold_rise_d1", "window_trial hold_rise_d1 x", 1)
    with pytest.raises(WindowError, match="unreadable"):
        window.mux_read_trials(garbled)
    lines = mux_search_log(MUX_EDGES).splitlines()
    fields = lines[3].split()
    fields[7] = "1.2000" if float(fields[7]) < 0.6 else "0.0000"
    lines[3] = " ".join(fields)
    with pytest.raises(WindowError, match="other level"):
        window.mux_window(window.mux_read_trials("\n".join(lines)))
    with pytest.raises(WindowError, match="settled"):
        window.mux_read_trials(mux_search_log(MUX_EDGES) + "window_error setup_rise_d0 settled run missed its level\n")
    with pytest.raises(WindowError):
        window.mux_read_trials("")


def test_mux_deck_measures_d0_at_the_rise_and_d1_at_the_fall():
    text = window.mux_deck("* header", "* cells")
    assert text.count(".control") == 1 and "scale=" not in text
    assert text.count("tran 1p") == 2 * len(window.MUX_PAIRS)
    timing = window.TIMING["tx_mux2"]
    assert f"meas tran tshow when v(clk)=$&vmid rise={timing.measured}" in text
    assert f"meas tran tshow when v(clk)=$&vmid fall={timing.measured + 1}" in text
    assert "Xdut    d0       d1       clk  clkb y" in text and "Xbuf    in       inb      clk  clkb" in text


def test_known_window_of_the_demux():
    figures = window.demux_window(window.demux_trials(demux_log(DEMUX_EDGES)))
    for name, edge in DEMUX_EDGES.items():
        assert figures[f"{name}_ps"] == pytest.approx(edge * 1e12, abs=WITHIN)
    assert figures["even_window_fall_ps"] == pytest.approx(130, abs=2 * WITHIN)
    assert figures["odd_window_rise_ps"] == pytest.approx(30, abs=2 * WITHIN)
    assert figures["setup_hold_ps"] == pytest.approx(130, abs=2 * WITHIN)
    assert window.demux_worse(figures) == ("even", "fall")
    assert figures["odd_settled_hold_fall_ps"] == pytest.approx(280, abs=0.01)


@pytest.mark.parametrize("even, odd, worse", [(150e-12, 120e-12, ("even", "fall")),
                                              (95e-12, 150e-12, ("odd", "fall"))])
def test_worse_flop_in_both_orders(even, odd, worse):
    edges = dict(DEMUX_EDGES, even_setup_fall=even, odd_setup_fall=odd)
    figures = window.demux_window(window.demux_trials(demux_log(edges)))
    assert window.demux_worse(figures) == worse
    larger = max(even + DEMUX_EDGES["even_hold_fall"], odd + DEMUX_EDGES["odd_hold_fall"])
    assert figures["setup_hold_ps"] == pytest.approx(larger * 1e12, abs=2 * WITHIN)


def test_demux_setup_and_hold_are_not_swapped():
    edges = dict(DEMUX_EDGES, odd_setup_rise=-10e-12, odd_hold_rise=60e-12)
    figures = window.demux_window(window.demux_trials(demux_log(edges)))
    assert figures["odd_setup_rise_ps"] == pytest.approx(-10, abs=WITHIN)
    assert figures["odd_hold_rise_ps"] == pytest.approx(60, abs=WITHIN)


def test_each_flop_is_timed_on_its_own_clock_edge():
    # c2 rises after even source edges, c2b after odd ones; ngspice counts from 1
    assert window.demux_rise("even", 2) == 2 and window.demux_rise("even", 16) == 9
    assert window.demux_rise("odd", 3) == 2 and window.demux_rise("odd", 15) == 8
    trial = "\n".join(window.demux_trial(window.demux_plan()))
    assert "tclk0 when v(c2)=$&vmid rise=2" in trial
    assert "tclk1 when v(c2b)=$&vmid rise=2" in trial
    assert "qprior0 find v(xdut.s0)" in trial and "qprior1 find v(q1)" in trial


def test_demux_search_that_never_finds_the_edge_fails():
    edges = dict(DEMUX_EDGES, even_hold_fall=-200e-12)
    with pytest.raises(WindowError, match="even flop.*never found"):
        window.demux_window(window.demux_trials(demux_log(edges)))


def test_demux_missing_or_garbled_log_fails():
    with pytest.raises(WindowError, match="trials"):
        window.demux_trials(demux_log(DEMUX_EDGES, drop=5))
    garbled = demux_log(DEMUX_EDGES).replace("demux_trial odd_hold_fall", "demux_trial odd_hold_fall x", 1)
    with pytest.raises(WindowError, match="unreadable"):
        window.demux_trials(garbled)
    with pytest.raises(WindowError, match="settled"):
        window.demux_trials(demux_log(DEMUX_EDGES) + "window_error odd_setup_rise settled run missed its level\n")
    with pytest.raises(WindowError):
        window.demux_trials("")


def test_demux_deck_is_one_session_of_eight_transients():
    text = window.demux_deck("* header", "* cells")
    assert text.count(".control") == 1 and "scale=" not in text
    assert text.count("\ntran ") + text.count("  tran ") == 2
    assert f"while step lt {window.DEMUX_STEPS}" in text
    for test in window.DEMUX_TESTS:
        assert text.count(f"echo demux_trial {window.demux_name(test)} ") == 2


def test_every_test_comes_once_and_searches_fit_their_slots():
    assert sorted(window.DEMUX_TESTS) == sorted((flop, side, edge) for flop in ("even", "odd")
                                                for side in ("setup", "hold") for edge in ("rise", "fall"))
    swapped = [((hold, setup), base) for (setup, hold), base in window.DEMUX_SEARCHES]
    original = window.DEMUX_SEARCHES
    try:
        window.DEMUX_SEARCHES = swapped
        with pytest.raises(WindowError, match="cannot share"):
            window.demux_plan()
    finally:
        window.DEMUX_SEARCHES = original


def test_demux_edges_are_read_at_the_pins():
    # Every trial's data crossing lands 8 ps late: setup shrinks and hold grows by that
    log = demux_log(DEMUX_EDGES, moved=lambda step: 8e-12 if step else 30e-12)
    figures = window.demux_window(window.demux_trials(log))
    assert figures["even_setup_fall_ps"] == pytest.approx(95 - 8, abs=WITHIN)
    assert figures["odd_hold_fall_ps"] == pytest.approx(5 + 8, abs=WITHIN)


def test_pin_crossings_that_wander_keep_the_bisection_order():
    log = demux_log(DEMUX_EDGES, moved=lambda step: (-1) ** step * 2e-12)
    figures = window.demux_window(window.demux_trials(log))
    assert figures["even_setup_rise_ps"] == pytest.approx(30, abs=WITHIN + 2)


def test_a_data_edge_far_from_its_place_fails():
    log = demux_log(DEMUX_EDGES, moved=lambda step: 30e-12 if step == 4 else 0.0)
    with pytest.raises(WindowError, match="placed at"):
        window.demux_window(window.demux_trials(log))
