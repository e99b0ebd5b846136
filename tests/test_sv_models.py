# ------------------------------------------------------------------------------
# test_sv_models.py    SystemVerilog models on their own bench
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "tb/phy_model_tb.sv"
CHECKS = ROOT / "model/sv/towstack_checks.sv"
ORDER  = ROOT / "rtl/towstack_bitorder_pkg.sv"
KINDS  = ("SAMPLER_WINDOW", "TRIM_RANGE", "CLOCK_STOP")

# Front-end offsets of both signs, two of them just inside the trim's span
OFFSETS_MV = [12.0, -9.0, 30.0, -33.0, 0.4, 5.5, -20.0, 38.0, -38.5, 7.0]
TRIM_STEP_MV = 3.125
TRIM_ZERO    = 15.5


PERMUTED = ROOT / "tests/cases/towstack_bitorder_permuted_pkg.sv"


def sources(order=ORDER):
    model = sorted(p for p in (ROOT / "model/sv").glob("*.sv") if p != CHECKS)
    return [CHECKS, order] + model + [BENCH]


def compile_bench(folder, order=ORDER):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    # Icarus 12 takes no package function inside a constant function
    banner = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    version = re.search(r"Icarus Verilog version (\d+)\.", banner)
    if version is None or int(version.group(1)) < 13:
        pytest.fail(f"Icarus Verilog 13 or later is needed, found: {banner.splitlines()[:1]}")
    image = folder / "phy_model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in sources(order)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and image.is_file(), result.stdout + result.stderr
    return image


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("sv_models"))


class BenchLogError(RuntimeError):
    pass


def verdict(text, case):
    """Failures, check counts (kind -> (armed, fired)) and passes of one bench run."""
    found = re.findall(rf"^phy_model_tb: case {re.escape(case)}, (\d+) failures at", text, re.M)
    if len(found) != 1:
        raise BenchLogError(f"case {case}: {len(found)} verdict lines")
    counts = {kind: (int(armed), int(fired)) for kind, armed, fired
              in re.findall(r"^towstack_checks: (\w+)\s+armed (\d+) fired (\d+)", text, re.M)}
    if sorted(counts) != sorted(KINDS):
        raise BenchLogError(f"case {case}: check counts for {sorted(counts)}")
    failures = int(found[0])
    if failures != len(re.findall(r"^phy_model_tb: FAIL: ", text, re.M)):
        raise BenchLogError(f"case {case}: verdict disagrees with the failures listed")
    return failures, counts


def run(image, case, **knobs):
    args = [f"+case={case}"] + [f"+fe_offset_mv_{n}={value}" for n, value in enumerate(OFFSETS_MV)]
    args += [f"+{name}={value}" for name, value in knobs.items()]
    result = subprocess.run(["vvp", "-n", str(image)] + args, capture_output=True, text=True, cwd=image.parent)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    failures, counts = verdict(text, case)
    return failures, counts, text


def equation_code(offset_mv, half_step=0.0):
    """Last code at which the comparator output is high: offset plus trim below the reference."""
    high = [code for code in range(32) if offset_mv + (code - TRIM_ZERO + half_step) * TRIM_STEP_MV < 0]
    return max(high) if high else -1


# ------------------------------------------------------------------------------
# Clean bring-up
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("state", [0, 1, 2, 3])
def test_prbs_on_every_lane_from_each_divider_state(image, state):
    failures, counts, text = run(image, "link", tx_div_state=state)
    assert failures == 0, text
    for kind in KINDS:
        armed, fired = counts[kind]
        assert armed > 0 and fired == 0, (kind, armed, fired)
    rotations = [[int(r) for r in line.split()] for line in
                 re.findall(r"ps late: rotation ([\d ]+), bit errors 0 0 0 0 0 0 0 0 0,", text)]
    assert len(rotations) == 4
    assert all(len(set(row)) == 1 for row in rotations)
    common = [row[0] for row in rotations]
    assert [(r - common[0]) % 8 for r in common] == [0, 2, 4, 6]


def test_permuted_bit_order_tables_are_followed(tmp_path, image):
    _, _, identity = run(image, "link")
    failures, counts, text = run(compile_bench(tmp_path, PERMUTED), "link")
    assert failures == 0, text
    rotations = lambda log: re.findall(r"ps late: rotation ([\d ]+), bit errors 0 0 0 0 0 0 0 0 0,", log)
    assert len(rotations(text)) == 4 and rotations(text) == rotations(identity)


def test_search_ends_on_the_equation_code(image):
    failures, _, text = run(image, "link")
    assert failures == 0, text
    for lane, offset in enumerate(OFFSETS_MV):
        assert f"search on lane {lane} with {offset:.2f} mV ends at code {equation_code(offset)} " in text


# ------------------------------------------------------------------------------
# Divider release
# ------------------------------------------------------------------------------
def sweep(text):
    """Common rotations by release delay, and the release's distance to the leaf rising edges."""
    rows = re.findall(r"^phy_model_tb: release (\d+) ps late: rotation ([\d ]+), bit errors", text, re.M)
    rotations = {int(delay): [int(r) for r in row.split()] for delay, row in rows}
    distance = {name: float(value) for name, value in
                re.findall(r"^phy_model_tb: release_(after|before)_leaf_rise_ps = ([-\d.]+)$", text, re.M)}
    return rotations, distance


def test_release_swept_over_a_period_takes_one_divider_start(image):
    failures, counts, text = run(image, "release_sweep")
    assert failures == 0, text
    assert counts["SAMPLER_WINDOW"][1] == 0 and counts["CLOCK_STOP"][1] == 0
    rotations, distance = sweep(text)
    assert sorted(rotations) == list(range(0, 1001, 125))
    assert all(len(set(row)) == 1 for row in rotations.values())
    moved = [(rotations[delay][0] - rotations[0][0]) % 8 for delay in sorted(rotations)]
    assert set(moved) == {0, 2} and moved == sorted(moved)
    # the release lands the model's default retime_delay_ps after a leaf rising edge
    assert distance == pytest.approx({"after": 280.0, "before": 720.0}, abs=0.5)


def test_release_follows_the_leaf_rising_edge(image):
    failures, _, text = run(image, "release_sweep", retime_delay_ps=120.0, pattern_ps=-60.0, duty_error_ps=80.0)
    assert failures == 0, text
    _, distance = sweep(text)
    assert distance == pytest.approx({"after": 120.0, "before": 880.0}, abs=0.5)


@pytest.mark.parametrize("retime", [0.0, 10.0])
def test_release_near_the_leaf_edge_fails_the_sweep(image, retime):
    failures, _, text = run(image, "release_sweep", retime_delay_ps=retime)
    assert failures == 1, text
    assert "FAIL: leaf_rstb released at least 20 ps from every leaf rising edge" in text
    _, distance = sweep(text)
    assert distance["after"] == pytest.approx(retime, abs=0.5)


def test_sweep_over_two_periods_fails_the_rotation_check(image):
    failures, _, text = run(image, "release_sweep", sweep_step_ps=250.0)
    missed = re.findall(r"^phy_model_tb: FAIL: release (\d+) ps late: common rotation moved by 4,", text, re.M)
    assert failures == len(missed) > 0, text


# ------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------
TIMING_CASES = [
    ({}, {"path": 900.0, "clock_after_data": 250.0, "leaf_high": 500.0, "place_rise": 0.0, "place_fall": 0.0}),
    # Q 7 ps late moves both leaf edges late; the pattern term moves both early
    # and the duty term splits between them
    ({"path_delay_ps": 700.0, "duty_error_ps": 30.0, "pattern_ps": 12.0, "quadrature_error_ps": 7.0},
     {"path": 700.0, "clock_after_data": 257.0, "leaf_high": 530.0, "place_rise": -20.0, "place_fall": 10.0}),
]


@pytest.mark.parametrize("knobs, expected", TIMING_CASES)
def test_edge_times_follow_the_knobs(image, knobs, expected):
    failures, _, text = run(image, "timing", **knobs)
    assert failures == 0, text
    measured = {name: float(value) for name, value in re.findall(r"^phy_model_tb: (\w+)_ps = ([-\d.]+)$", text, re.M)}
    assert measured == pytest.approx(expected, abs=0.5)


# ------------------------------------------------------------------------------
# Front-end threshold
# ------------------------------------------------------------------------------
def test_threshold_equation_in_cal_and_half_step_with_cal_low(image):
    failures, counts, text = run(image, "trim_sweep", open_pad_mv=200.0)
    assert failures == 0, text
    assert counts["TRIM_RANGE"][0] > 0 and counts["TRIM_RANGE"][1] == 0
    # +12 mV lasts to code 11, -9 mV to 18; with cal low a step's half moves each one lower
    assert equation_code(12.0) == 11 and equation_code(-9.0) == 18
    for lane, offset in enumerate(OFFSETS_MV):
        code = equation_code(offset)
        assert f"lane {lane}, offset {offset:.2f} mV: cal-mode dout last high at code {code} " in text
        low = equation_code(offset, half_step=0.5)
        assert f"lane {lane}, pad at the reference with cal low: last high at code {low} " in text
    assert equation_code(12.0, half_step=0.5) == 11 and equation_code(10.0, half_step=0.5) == 11
    assert equation_code(10.0) == 12


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def test_open_clock_channel_fires_clock_stop_once_when_armed(image):
    failures, counts, text = run(image, "clock_stop")
    assert failures == 0, text
    assert counts["CLOCK_STOP"][1] == 1
    assert len(re.findall(r"^towstack_checks: CLOCK_STOP fired on lane 9 at ", text, re.M)) == 1


def test_disarmed_clock_stop_stays_quiet(image):
    failures, counts, text = run(image, "clock_stop_disarmed")
    assert failures == 0, text
    assert counts["CLOCK_STOP"] == (0, 0)
    assert "fired on lane" not in text


# Leaf edges 10 ps from the data edges at the samplers: the pattern term moves
# both edges early, a longer tree both late, and the duty term the rising edge
# early and the falling edge late.
WINDOW_CASES = [
    ({"pattern_ps": 240.0},    {"setup before the rising", "setup before the falling"}),
    ({"pattern_ps": -240.0},   {"hold after the rising", "hold after the falling"}),
    ({"tree_delay_ps": 590.0}, {"hold after the rising", "hold after the falling"}),
    ({"duty_error_ps": 480.0}, {"setup before the rising", "hold after the falling"}),
    ({"duty_error_ps": -480.0}, {"hold after the rising", "setup before the falling"}),
]


@pytest.mark.parametrize("knobs, expected", WINDOW_CASES)
def test_clock_on_the_data_edges_fires_the_sampler_window(image, knobs, expected):
    failures, counts, text = run(image, "window", **knobs)
    assert failures == 0, text
    assert counts["SAMPLER_WINDOW"][1] > 0
    kinds = set(re.findall(r"SAMPLER_WINDOW fired on lane \d at [\d.]+ ns: data changed within the [\d.]+ ps "
                           r"(setup before the \w+|hold after the \w+) edge", text))
    assert kinds == expected


@pytest.mark.parametrize("knobs", [{"pattern_ps": 200.0}, {"pattern_ps": -200.0}, {"duty_error_ps": 400.0},
                                   {"tree_delay_ps": 550.0}])
def test_clock_clear_of_the_window_stays_quiet(image, knobs):
    failures, counts, text = run(image, "window", **knobs)
    assert failures == 1 and counts["SAMPLER_WINDOW"][0] > 0 and counts["SAMPLER_WINDOW"][1] == 0
    assert "FAIL: sampler window fired 0 times" in text


# The flop's hold is negative at every corner: the window then closes before the
# edge, so a data change 10 ps after the edge is clear, and one 10 ps before it is
# caught only while the window still reaches it.
@pytest.mark.parametrize("knobs", [{"pattern_ps": -240.0, "flop_hold_ps": -20.0},
                                   {"pattern_ps": 240.0, "flop_hold_ps": -20.0}])
def test_negative_hold_closes_the_window_before_the_edge(image, knobs):
    failures, counts, text = run(image, "window", **knobs)
    assert failures == 1 and counts["SAMPLER_WINDOW"][0] > 0 and counts["SAMPLER_WINDOW"][1] == 0
    assert "FAIL: sampler window fired 0 times" in text


def test_negative_hold_still_catches_a_change_inside_the_window(image):
    failures, counts, text = run(image, "window", pattern_ps=240.0, flop_hold_ps=-5.0)
    assert failures == 0, text
    kinds = set(re.findall(r"SAMPLER_WINDOW fired on lane \d at [\d.]+ ns: data changed within the [\d.]+ ps "
                           r"(setup before the \w+|hold after the \w+) edge", text))
    assert kinds == {"setup before the rising", "setup before the falling"}


def test_unknown_trim_code_fires_trim_range(image):
    failures, counts, text = run(image, "trim_unknown")
    assert failures == 0, text
    assert counts["TRIM_RANGE"][1] == 1
    assert re.search(r"TRIM_RANGE fired on lane 2 at [\d.]+ ns: trim code x0101 taken", text)


# ------------------------------------------------------------------------------
# Lane faults
# ------------------------------------------------------------------------------
def test_skewed_lane_rotates_by_two_and_stuck_lane_holds(image):
    failures, _, text = run(image, "lane_faults", lane_skew_ui_3=2)
    assert failures == 0, text
    found = re.search(r"stuck at 1: rotation ([\d ]+), bit errors ([\d ]+),", text)
    rotation = [int(r) for r in found.group(1).split()]
    errors = [int(e) for e in found.group(2).split()]
    assert (rotation[0] - rotation[3]) % 8 == 2
    assert errors[5] > 50 and errors[:5] + errors[6:] == [0] * 8


# ------------------------------------------------------------------------------
# Bench inputs and log
# ------------------------------------------------------------------------------
def test_unknown_case_fails(image):
    failures, _, text = run(image, "no_such_case")
    assert failures == 1
    assert "FAIL: case 'no_such_case' exists" in text


LOG = """\
phy_model_tb: pass: search on lane 0 with 12.00 mV ends at code 11 (equation: 11)
towstack_checks: SAMPLER_WINDOW armed 10 fired 0 disarmed lanes 0x000
towstack_checks: TRIM_RANGE     armed 3 fired 0 disarmed lanes 0x000
towstack_checks: CLOCK_STOP     armed 2 fired 0 disarmed lanes 0x000
phy_model_tb: case link, 0 failures at 949.5 ns
"""


def test_log_parser_reads_counts():
    failures, counts = verdict(LOG, "link")
    assert failures == 0
    assert counts == {"SAMPLER_WINDOW": (10, 0), "TRIM_RANGE": (3, 0), "CLOCK_STOP": (2, 0)}


@pytest.mark.parametrize("text", ["", LOG.replace("case link", "case soak"), LOG + LOG.splitlines()[-1] + "\n",
                                  LOG.replace("towstack_checks: CLOCK_STOP     armed 2 fired 0 disarmed lanes 0x000\n", ""),
                                  LOG.replace("0 failures", "2 failures")])
def test_log_parser_rejects_missing_or_garbled_logs(text):
    with pytest.raises(BenchLogError):
        verdict(text, "link")
