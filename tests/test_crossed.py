# ------------------------------------------------------------------------------
# test_crossed.py    crossed-corner headers, readers and figures
# ------------------------------------------------------------------------------
import json

import numpy as np
import pytest

from sim import bitorder, crossed, measure, spice
from sim.crossed import CrossedError

NS = 1e-9
PS = 1e-12


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------
@pytest.fixture
def kit(tmp_path, monkeypatch):
    (tmp_path / spice.MODELS).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def test_named_corner_header_is_its_settings_header(kit):
    for corner, values in spice.CORNERS.items():
        assert spice.header(corner, seed=3) == spice.settings_header(corner, seed=3, **values)


def test_ss_hot_header_lines(kit):
    lines = spice.header("ss_hot").splitlines()
    assert lines[0] == "* ss_hot"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[3].endswith("cornerRES.lib res_wcs")
    assert lines[6].endswith("cornerDIO.lib dio_ss")
    assert lines[-3:] == [".temp 125", ".param vdd=1.14", ".param vdrv=0.38"]


def test_crossing_header_keeps_its_own_settings(kit):
    text = crossed.case_header("ff_wcs_hot")
    assert "mos_ff" in text and "res_wcs" in text and "cap_wcs" in text and "dio_ff" in text
    assert ".param vdd=1.26" in text and ".param vdrv=0.42" in text and ".temp 125" in text
    text = crossed.case_header("ss_cold_lo_hi")
    assert ".param vdd=1.14" in text and ".param vdrv=0.42" in text and ".temp -40" in text


@pytest.mark.parametrize("change", [dict(process="sf"), dict(res="worst"), dict(cap=""),
                                    dict(temp="hot"), dict(vdd=float("nan")), dict(dio="xx")])
def test_garbled_settings_fail(kit, change):
    values = dict(spice.CORNERS["tt"], **change)
    with pytest.raises(spice.SimulationError):
        spice.settings_header("bad", **values)


def test_unknown_case_fails():
    with pytest.raises(CrossedError):
        crossed.settings("ss_warm")


def test_every_crossing_is_inside_the_ranges_and_no_locked_corner():
    for name, values in crossed.CROSSINGS.items():
        assert 1.14 <= values["vdd"] <= 1.26 and 0.38 <= values["vdrv"] <= 0.42
        assert -40 <= values["temp"] <= 125
        assert values not in spice.CORNERS.values(), name


# ------------------------------------------------------------------------------
# Log and wrdata readers
# ------------------------------------------------------------------------------
def test_figure_reads_the_last_value():
    log = "bit_errors = 3\npad_delay_ps = 269.017\nbit_errors = 0\nxbit_errors = 9\n"
    assert crossed.figure(log, "bit_errors") == 0
    assert crossed.figure(log, "pad_delay_ps") == pytest.approx(269.017)
    assert crossed.figure("amp_input_farad     =  6.268238e-14 at= 1e9\n", "amp_input_farad") == pytest.approx(6.268238e-14)


@pytest.mark.parametrize("log", ["", "bit_errors = \n", "bit_errors = nan\n", "bit_errors = out of interval\n"])
def test_figure_missing_or_garbled_fails(log):
    with pytest.raises(CrossedError):
        crossed.figure(log, "bit_errors")


def test_wrdata_pairs(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9 2.5\n 2e-9 1.2 2e-9 0.1\n")
    t, columns = crossed.read_wrdata(path, ["a", "b"])
    assert list(t) == [0, 1e-9, 2e-9]
    assert list(columns["a"]) == [1.0, 1.5, 1.2] and list(columns["b"]) == [2.0, 2.5, 0.1]


@pytest.mark.parametrize("text", [" 0 1 0 2\n 1e-9 1 2e-9 2\n",      # time columns differ
                                  " 0 1 0\n 1e-9 1 1e-9\n",            # a column short
                                  " 0 1 0 x\n 1e-9 1 1e-9 2\n",        # not a number
                                  " 2e-9 1 2e-9 2\n 1e-9 1 1e-9 2\n",  # time runs back
                                  " 0 1 0 2\n"])                       # one line
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(CrossedError):
        crossed.read_wrdata(path, ["a", "b"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(CrossedError):
        crossed.read_wrdata(tmp_path / "none.txt", ["a"])


# ------------------------------------------------------------------------------
# Duty and swing
# ------------------------------------------------------------------------------
def clock(high_share, period=1 * NS, stop=80 * NS, edge=40 * PS, low=0.0, high=0.4, delay=0.13 * NS):
    times, values = [0.0], [low]
    start = delay
    while start + period < stop:
        fall = start + high_share * period
        times += [start, start + edge, fall, fall + edge]
        values += [low, high, high, low]
        start += period
    times.append(stop)
    values.append(low)
    return np.array(times), np.array(values)


@pytest.mark.parametrize("share", [0.30, 0.50, 0.62])
def test_duty_of_known_clocks(share):
    t, v = clock(share)
    assert crossed.duty(t, v, 0.2, 20 * NS, 70 * NS) == pytest.approx(share, abs=1e-9)


def test_duty_of_the_inverted_clock_is_the_complement():
    t, v = clock(0.30)
    assert crossed.duty(t, 0.4 - v, 0.2, 20 * NS, 70 * NS) == pytest.approx(0.70, abs=1e-9)


def test_duty_moves_with_the_level_on_slow_edges():
    t, v = clock(0.5, edge=200 * PS)
    assert crossed.duty(t, v, 0.1, 20 * NS, 70 * NS) == pytest.approx(0.6, abs=1e-9)
    assert crossed.duty(t, v, 0.3, 20 * NS, 70 * NS) == pytest.approx(0.4, abs=1e-9)


def test_duty_of_a_flat_or_short_signal_fails():
    t = np.linspace(0, 80 * NS, 100)
    with pytest.raises(CrossedError):
        crossed.duty(t, np.full(t.size, 0.4), 0.2, 20 * NS, 70 * NS)
    tc, vc = clock(0.5)
    with pytest.raises(CrossedError):
        crossed.duty(tc, vc, 0.2, 20 * NS, 20.5 * NS)


def test_duty_with_a_glitch_fails():
    t, v = clock(0.5)
    glitch = np.searchsorted(t, 30.7 * NS)
    t = np.insert(t, glitch, [30.70 * NS, 30.71 * NS, 30.72 * NS])
    v = np.insert(v, glitch, [0.0, 0.4, 0.0])
    with pytest.raises(CrossedError):
        crossed.duty(t, v, 0.2, 20 * NS, 70 * NS)


def test_swing_in_window_only():
    t = np.array([0, 5, 10, 20, 30, 70, 80]) * NS
    v = np.array([0.9, -0.5, 0.01, 0.37, 0.02, 0.30, 0.8])
    assert crossed.swing(t, v, 10 * NS, 70 * NS) == pytest.approx(0.36)
    with pytest.raises(CrossedError):
        crossed.swing(t, v, 40 * NS, 60 * NS)


# ------------------------------------------------------------------------------
# Demux words and bit errors
# ------------------------------------------------------------------------------
VDD = 1.2
START = 4.75 * NS                     # leaf edge on which demux()'s dividers start


def demux(serial, first_fall=5.0 * NS, step=5 * PS, clock_to_q=300 * PS):
    """ck4 and eight outputs that change just after ck4 falls, word w holding serial bits 8w to 8w+7."""
    words = len(serial) // bitorder.WORD
    t = np.arange(0, first_fall + words * 4 * NS, step)
    phase = ((t - first_fall) % (4 * NS)) / (4 * NS)
    ck4 = np.where(phase < 0.5, 0.0, VDD)
    index = np.clip(np.floor((t - first_fall - clock_to_q) / (4 * NS)).astype(int), -1, words - 1)
    outputs = {}
    for k, name in enumerate(bitorder.RX_OUTPUT):
        column = np.array([serial[w * bitorder.WORD + k] for w in range(words)])
        outputs[name] = np.where(index < 0, 0.0, VDD * column[np.clip(index, 0, None)])
    return t, outputs, ck4


def test_clean_prbs_has_no_errors():
    serial = measure.prbs7(8 * 24, 0x7F)
    t, outputs, ck4 = demux(serial)
    result = crossed.rx_bit_errors(t, outputs, ck4, VDD, START)
    assert result.bit_errors == 0
    assert result.bits_compared >= 127


def test_words_are_read_on_the_rising_edge_after_the_release():
    serial = measure.prbs7(8 * 24, 0x7F)
    t, outputs, ck4 = demux(serial)
    bits = crossed.demux_bits(t, outputs, ck4, VDD, START)
    # ck4 rises at 7, 11, 15 ns; the first read after 8.75 ns is word 1
    assert bits.size == 8 * 23
    assert np.array_equal(bits, serial[8:])
    # dividers that start a word later read from word 2
    assert np.array_equal(crossed.demux_bits(t, outputs, ck4, VDD, START + 4 * NS), serial[16:])


def test_swapped_clock_edge_reads_other_words():
    serial = measure.prbs7(8 * 24, 0x7F)
    t, outputs, ck4 = demux(serial)
    bits = crossed.demux_bits(t, outputs, VDD - ck4, VDD, START)
    assert not np.array_equal(bits[:64], serial[8:72])
    assert np.array_equal(bits[:64], serial[:64])


def test_flipped_bits_are_counted():
    serial = measure.prbs7(8 * 24, 0x7F)
    for flips in ([100], [90, 130, 170]):
        broken = serial.copy()
        broken[flips] ^= 1
        t, outputs, ck4 = demux(broken)
        assert crossed.rx_bit_errors(t, outputs, ck4, VDD, START).bit_errors == len(flips)


def test_swapped_outputs_are_counted():
    serial = measure.prbs7(8 * 24, 0x7F)
    t, outputs, ck4 = demux(serial)
    outputs["q2"], outputs["q3"] = outputs["q3"], outputs["q2"]
    assert crossed.rx_bit_errors(t, outputs, ck4, VDD, START).bit_errors > 10


def test_short_or_missing_demux_output_fails():
    serial = measure.prbs7(8 * 12, 0x7F)
    t, outputs, ck4 = demux(serial)
    with pytest.raises(measure.MeasurementError, match="fewer than"):
        crossed.rx_bit_errors(t, outputs, ck4, VDD, START)
    serial = measure.prbs7(8 * 24, 0x7F)
    t, outputs, ck4 = demux(serial)
    del outputs["q5"]
    with pytest.raises(CrossedError, match="q5"):
        crossed.rx_bit_errors(t, outputs, ck4, VDD, START)
    with pytest.raises(CrossedError):
        crossed.rx_bit_errors(t, {**outputs, "q5": outputs["q4"]}, np.zeros(t.size), VDD, START)


# ------------------------------------------------------------------------------
# RX lane bench: its deck and the dividers' start
# ------------------------------------------------------------------------------
FLOP = {"flop_setup_ps": 23.8, "flop_hold_ps": -20.2}


def rx_lane_log():
    lines = [f"flop_setup_ps = {FLOP['flop_setup_ps']}", f"flop_hold_ps = {FLOP['flop_hold_ps']}"]
    lines += [f"{name}_{side}_slack_ps = 100" for name in crossed.RX_SLACKS for side in ("setup", "hold")]
    lines += ["tree_delay_ps = 260", "tree_minus_replica_ps = 3.1", "fall_tree_minus_replica_ps = 2.9",
              "lane_energy_pj_per_bit = 0.4"]
    return "\n".join(lines) + "\n"


def write_columns(path, t, columns):
    np.savetxt(path, np.column_stack([value for column in columns for value in (t, column)]))


def rx_lane_files(folder, release):
    """Output and clock files of demux()'s lane, the reset reaching the dividers at release."""
    serial = measure.prbs7(8 * 24, 0x7F)
    t, outputs, ck4 = demux(serial)
    write_columns(folder / "rx_lane_outputs.txt", t,
                  [ck4] + [outputs[name] for name in bitorder.RX_OUTPUT] + [np.zeros(t.size)])
    leaf = np.where((t - 0.75 * NS) % NS < 0.5 * NS, VDD, 0.0)
    start = 0.75 * NS + NS * np.ceil((release - 0.75 * NS) / NS)
    c2 = np.where((t >= start + 0.25 * NS) & ((t - start - 0.25 * NS) % (2 * NS) < NS), VDD, 0.0)
    write_columns(folder / "crossed_clocks.txt", t, [leaf, VDD - leaf, np.where(t >= release, VDD, 0.0), c2])


def test_rx_lane_words_are_read_from_the_dividers_start(tmp_path):
    values = crossed.settings("tt")
    rx_lane_files(tmp_path, 4.05 * NS)
    figures = crossed.rx_lane_figures(rx_lane_log(), tmp_path, values, FLOP)
    assert figures["bit_errors"] == 0 and figures["bits_compared"] == 8 * 23 - crossed.WARMUP
    # a start a word later reads one word fewer
    rx_lane_files(tmp_path, 8.05 * NS)
    later = crossed.rx_lane_figures(rx_lane_log(), tmp_path, values, FLOP)
    assert later["bit_errors"] == 0 and later["bits_compared"] == figures["bits_compared"] - 8


def test_rx_lane_clocks_without_the_release_fail(tmp_path):
    rx_lane_files(tmp_path, 4.05 * NS)
    t, clocks = crossed.read_wrdata(tmp_path / "crossed_clocks.txt", ["clkl", "clkf", "rstbl", "c2"])
    write_columns(tmp_path / "crossed_clocks.txt", t, [clocks["clkl"], clocks["clkf"]])
    with pytest.raises(CrossedError, match="columns"):
        crossed.rx_lane_figures(rx_lane_log(), tmp_path, crossed.settings("tt"), FLOP)
    write_columns(tmp_path / "crossed_clocks.txt", t, [clocks["clkl"], clocks["clkf"], np.zeros(t.size), clocks["c2"]])
    with pytest.raises(measure.MeasurementError):
        crossed.rx_lane_figures(rx_lane_log(), tmp_path, crossed.settings("tt"), FLOP)


def test_rx_lane_deck_takes_the_standard_cells_and_writes_the_release(kit, tmp_path, monkeypatch):
    (kit / spice.STDCELLS).parent.mkdir(parents=True)
    (kit / spice.STDCELLS).write_text("* standard cells\n")
    decks = []

    def no_simulation(text, folder, name):
        decks.append(text)
        raise spice.SimulationError("no simulation in this test")

    monkeypatch.setattr(spice, "run", no_simulation)
    with pytest.raises(spice.SimulationError):
        crossed.run_rx_lane(spice.header("tt"), tmp_path, crossed.settings("tt"), FLOP)
    lines = decks[0].splitlines()
    tree = lines.index(".include circuits/rx/rx_clock_tree.sp")
    assert lines[tree + 1] == spice.stdcell_include()
    written = lines.index("wrdata crossed_clocks.txt xlane.clkl xlane.clkf xlane.rstbl xlane.c2")
    assert lines[written - 1].startswith("wrdata rx_lane_outputs.txt ")
    assert any(line.startswith("save ") and "xlane.rstbl" in line.split() for line in lines)
    assert ".csparam flop_setup_ps = 23.8" in lines


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
def results_with(values):
    """Results whose tx_lane pad delay takes the given values, by case."""
    base = {"bit_errors": 0, "bits_compared": 136, "pad_delay_ps": 0.0, "clock_lag_ps": 250.0,
            "clock_lag_min_ps": 240.0, "clock_lag_max_ps": 260.0, "pad_swing_v": 0.38,
            "clock_duty_pct": 50.0}
    return {case: {"tx_lane": dict(base, pad_delay_ps=value)} for case, value in values.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_min_and_max_in_either_order(order):
    delays = dict(zip(crossed.LOCKED, [269.0, 331.0, 318.0, 229.0, 221.0][::order]))
    results = results_with({**delays, "tt_lo_hi": 335.0, "tt_hi_lo": 250.0})
    assert crossed.spread(results, "tx_lane", "pad_delay_ps") == (221.0, 331.0)
    misses, outside = crossed.judge(results)
    assert misses == []
    assert [(case, name) for case, _, name, _, _ in outside] == [("tt_lo_hi", "pad_delay_ps")]


def test_spread_needs_every_locked_corner():
    results = results_with({"tt": 269.0, "ss_hot": 331.0, "tt_lo_hi": 400.0})
    assert crossed.spread(results, "tx_lane", "pad_delay_ps") is None
    assert crossed.judge(results)[1] == []


def test_misses_of_rows_and_budgets():
    assert crossed.check("zero", 0, "tx_lane", {"bits_compared": 136}) is None
    assert "1 bit errors" in crossed.check("zero", 1, "tx_lane", {"bits_compared": 136})
    assert "bits compared" in crossed.check("zero", 0, "rx_lane", {"bits_compared": 100})
    assert crossed.check("slack", 0.0, "rx_lane", {}) is None
    assert crossed.check("slack", -0.5, "rx_lane", {})
    assert crossed.check("swing", 0.361, "tx_lane", {}) is None
    assert crossed.check("swing", 0.359, "tx_lane", {})
    assert crossed.check("aperture", 99.9, "rx_flop_setup", {}) is None
    assert crossed.check("aperture", 100.1, "rx_flop_setup", {})
    assert crossed.check("skew", -9.9, "rx_lane", {}) is None
    assert crossed.check("skew", -10.1, "rx_lane", {})
    assert crossed.check("skew", 10.1, "rx_lane", {})


def test_a_missed_row_is_listed_and_marked():
    results = results_with({case: 250.0 for case in crossed.LOCKED})
    results["ss_cold_lo_hi"] = {"tx_lane": dict(results["tt"]["tx_lane"], bit_errors=2)}
    misses, _ = crossed.judge(results)
    assert misses == [("ss_cold_lo_hi", "tx_lane", "bit_errors", "2 bit errors")]
    assert "2!" in crossed.table(results)


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------
def test_insert_after_one_line_only():
    text = "title\nrun\nlet a = 1\n"
    assert crossed.insert_after(text, r"run", "wrdata x v(a)") == "title\nrun\nwrdata x v(a)\nlet a = 1\n"
    with pytest.raises(CrossedError):
        crossed.insert_after("title\nrun\nrun\n", r"run", "x")
    with pytest.raises(CrossedError):
        crossed.insert_after("title\ntran 1p 1n\n", r"run", "x")


def test_a_failed_bench_is_a_miss_and_printed():
    results = results_with({case: 250.0 for case in crossed.LOCKED})
    results["ff_hot_lv"] = {"tx_lane": {"failed": "ngspice failed on tx_lane.sp"}}
    misses, _ = crossed.judge(results)
    assert misses == [("ff_hot_lv", "tx_lane", "run", "ngspice failed on tx_lane.sp")]
    assert "ff_hot_lv      FAILED: ngspice failed" in crossed.table(results)


def test_a_failed_locked_corner_gives_no_spread():
    results = results_with({case: 250.0 for case in crossed.LOCKED})
    results["ss_hot"]["tx_lane"] = {"failed": "timed out"}
    assert crossed.spread(results, "tx_lane", "pad_delay_ps") is None


# ------------------------------------------------------------------------------
# Receiver runs shared across vdrv
# ------------------------------------------------------------------------------
def saved_case(folder, case, values, figures):
    (folder / case).mkdir(parents=True)
    (folder / case / "figures.json").write_text(json.dumps({"settings": values, "rx_lane": figures}))


def test_receiver_run_is_shared_only_across_vdrv(tmp_path):
    ss_cold = dict(spice.CORNERS["ss_cold"])
    saved_case(tmp_path, "ss_cold", ss_cold, {"bit_errors": 0})
    saved_case(tmp_path, "ss_cold_hv", crossed.CROSSINGS["ss_cold_hv"], {"bit_errors": 5})
    source, figures = crossed.same_receiver(tmp_path, "ss_cold_lo_hi", crossed.CROSSINGS["ss_cold_lo_hi"], "rx_lane")
    assert source == "ss_cold" and figures == {"bit_errors": 0}
    assert crossed.same_receiver(tmp_path, "tt_lo_hi", crossed.CROSSINGS["tt_lo_hi"], "rx_lane") == (None, None)
    assert crossed.same_receiver(tmp_path, "ss_cold", ss_cold, "rx_lane") == (None, None)


def test_failed_or_borrowed_receiver_runs_are_not_shared(tmp_path):
    saved_case(tmp_path, "ss_cold", dict(spice.CORNERS["ss_cold"]), {"failed": "no log"})
    saved_case(tmp_path, "x", dict(spice.CORNERS["ss_cold"]), {"bit_errors": 0, "same_as": "y"})
    assert crossed.same_receiver(tmp_path, "ss_cold_lo_hi", crossed.CROSSINGS["ss_cold_lo_hi"], "rx_lane") == (None, None)


# ------------------------------------------------------------------------------
# Figures read again from earlier logs
# ------------------------------------------------------------------------------
CHANNEL_LOG = """loss_db = 3.05039
loss_long_db = 5.05028
amp_input_farad     =  6.268238e-14
pulse_peak_v        =  3.804171e-01 at=  6.130000e-10
"""


def earlier_run(folder, case, log, header):
    where = folder / case / "channel"
    where.mkdir(parents=True)
    (where / "channel.sp").write_text("channel deck\n" + header + ".end\n")
    (where / "channel.log").write_text(log)


def test_channel_figures_from_an_earlier_log(kit, tmp_path):
    earlier_run(tmp_path, "tt", CHANNEL_LOG, spice.header("tt"))
    figures = crossed.case_from_logs("tt", tmp_path)["channel"]
    assert figures["loss_db"] == pytest.approx(3.05039)
    assert figures["amp_input_ff"] == pytest.approx(62.68238)
    assert figures["pulse_peak_v"] == pytest.approx(0.3804171)


def test_a_log_of_another_corner_is_refused(kit, tmp_path):
    earlier_run(tmp_path, "tt", CHANNEL_LOG, spice.header("ss_hot"))
    with pytest.raises(CrossedError, match="not run at tt"):
        crossed.case_from_logs("tt", tmp_path)


def test_a_failed_or_short_log_is_recorded_as_failed(kit, tmp_path):
    earlier_run(tmp_path, "tt", "Error: unknown subckt\n" + CHANNEL_LOG, spice.header("tt"))
    assert "ngspice failed" in crossed.case_from_logs("tt", tmp_path)["channel"]["failed"]
    earlier_run(tmp_path, "ss_hot", CHANNEL_LOG.replace("loss_long_db", "x"), spice.header("ss_hot"))
    assert "loss_long_db" in crossed.case_from_logs("ss_hot", tmp_path)["channel"]["failed"]


def test_only_the_slack_loop_measures_may_fail_in_the_rx_log():
    log = ("Error: measure  tdat  when(WHEN) : out of interval\n"
           "Error: measure  tclk  when(WHEN) : out of interval\n")
    assert not spice.FATAL.search(crossed.RX_EXPECTED.sub("", log))
    other = log + "Error: measure  tree_fall  when(WHEN) : out of interval\n"
    assert spice.FATAL.search(crossed.RX_EXPECTED.sub("", other))


def test_spread_tolerance_of_a_column():
    delays = dict(zip(crossed.LOCKED, [269.0, 331.0, 318.0, 229.0, 221.0]))
    results = results_with({**delays, "tt_lo_hi": 332.5, "tt_hi_lo": 219.5, "ff_hot_lv": 333.5})
    outside = [case for case, _, name, _, _ in crossed.judge(results)[1]]
    assert outside == ["ff_hot_lv"]
