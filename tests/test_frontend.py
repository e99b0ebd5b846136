# ------------------------------------------------------------------------------
# test_frontend.py    trim search and threshold measurement of the front end
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import frontend
from sim.frontend import FrontendError

HEADER = """* ss_hot sample 7
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.option seed=7
.temp 125
.param vdd=1.14
.param vdrv=0.38
"""


def comparator(flip):
    """Cal-mode decisions of a comparator whose threshold lies between codes flip-1 and flip."""
    return [code < flip for code in range(frontend.CODES)]


# Search

@pytest.mark.parametrize("flip, code", [(17, 16), (5, 4), (27, 26), (16, 15), (1, 0)])
def test_search_ends_below_the_flip(flip, code):
    assert frontend.binary_search(comparator(flip)) == (code, False)


def test_search_fails_at_both_ends():
    assert frontend.binary_search(comparator(0)) == (0, True)
    assert frontend.binary_search(comparator(frontend.CODES)) == (31, True)


def test_search_needs_every_code():
    with pytest.raises(FrontendError):
        frontend.binary_search(comparator(10)[:31])


# Threshold and residual from a sweep

def sweep(flip, vdd=1.2, start=0.15, stop=0.25, step=250e-6, width=40e-6):
    pad = np.arange(start, stop + step / 2, step)
    dout = vdd / 2 * (1 + np.tanh((pad - flip) / width))
    return pad, dout


# A flip sharper than the sweep step is placed within half a step.
@pytest.mark.parametrize("flip, width, within", [(0.2037, 40e-6, 125e-6), (0.1952, 40e-6, 125e-6),
                                                 (0.2037, 1e-3, 10e-6), (0.1952, 1e-3, 10e-6)])
def test_threshold_and_residual_of_a_known_sweep(flip, width, within):
    pad, dout = sweep(flip, width=width)
    found = frontend.threshold(pad, dout, 1.2)
    assert found == pytest.approx(flip, abs=within)
    assert frontend.residual(found, 0.4) == pytest.approx(flip - 0.2, abs=within)


def test_threshold_misses_and_doubles():
    pad, dout = sweep(0.30)
    assert frontend.threshold(pad, dout, 1.2) is None
    pad, dout = sweep(0.2)
    with pytest.raises(FrontendError):
        frontend.threshold(pad, 1.2 - dout, 1.2)
    twice = np.where(pad < 0.22, dout, 1.2 - dout)
    with pytest.raises(FrontendError):
        frontend.threshold(pad, twice, 1.2)


def test_window_guess_follows_the_found_code():
    step = 0.4 / frontend.LADDER_STEPS
    assert frontend.guess(16, 16, 0.4) == pytest.approx(0.2)
    assert frontend.guess(20, 16, 0.4) - frontend.guess(12, 16, 0.4) == pytest.approx(8 * step)


# ngspice output files

def test_read_sweep(tmp_path):
    pad, dout = sweep(0.2)
    columns = np.column_stack([pad, dout, pad, np.full_like(pad, 1.2), pad, np.full_like(pad, 0.4)])
    path = tmp_path / "sweep0.txt"
    np.savetxt(path, columns)
    read_pad, read_dout, vdd, vdrv = frontend.read_sweep(path)
    assert np.allclose(read_pad, pad) and np.allclose(read_dout, dout)
    assert (vdd, vdrv) == pytest.approx((1.2, 0.4))


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(FrontendError):
        frontend.read_sweep(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("0.1 0.0 0.1\nnot a number\n")
    with pytest.raises(FrontendError):
        frontend.read_sweep(path)
    path.write_text("0.1 nan 0.1 1.2 0.1 0.4\n0.2 1.2 0.2 1.2 0.2 0.4\n")
    with pytest.raises(FrontendError):
        frontend.read_sweep(path)


def write_decisions(path, high, vdd=1.26):
    rows = [(code, vdd if up else 0.0, code, vdd) for code, up in enumerate(high)]
    np.savetxt(path, rows)


def test_read_decisions_both_signs(tmp_path):
    path = tmp_path / "decisions.txt"
    for flip in (9, 23):
        write_decisions(path, comparator(flip))
        assert frontend.read_decisions(path) == comparator(flip)


def test_missing_or_garbled_decisions_fail(tmp_path):
    with pytest.raises(FrontendError):
        frontend.read_decisions(tmp_path / "absent.txt")
    path = tmp_path / "decisions.txt"
    write_decisions(path, comparator(9)[:30])
    with pytest.raises(FrontendError):
        frontend.read_decisions(path)
    path.write_text("0 1.2 0\ngarbage\n")
    with pytest.raises(FrontendError):
        frontend.read_decisions(path)


# Conditions

def test_search_conditions_are_opposite():
    assert frontend.search_conditions(125, 1) == [(-40, 1.14, 0.38)]
    assert frontend.search_conditions(-40, 4) == [(125, 1.26, 0.42)]
    assert frontend.search_conditions(27, 2) == [(-40, 1.14, 0.42), (125, 1.14, 0.42)]


def test_supply_pairs_taken_in_turn():
    assert [frontend.supply_pair(seed) for seed in (1, 2, 3, 4, 5)] == [
        (1.14, 0.38), (1.14, 0.42), (1.26, 0.38), (1.26, 0.42), (1.14, 0.38)]
    pairs = [frontend.supply_pair(seed) for seed in range(1, 31)]
    assert [pairs.count(pair) for pair in frontend.SUPPLY_PAIRS] == [8, 8, 7, 7]


@pytest.mark.parametrize("seed", [0, -3, 2.0, True, "3", None])
def test_supply_pair_needs_a_seed_from_one(seed):
    with pytest.raises(FrontendError):
        frontend.supply_pair(seed)


def test_sample_seed_from_the_environment():
    assert frontend.sample_seed("17") == 17
    for text in (None, "", "seven", "-2", "1.5"):
        with pytest.raises(FrontendError):
            frontend.sample_seed(text)


def test_retarget_keeps_sections_and_seed():
    text = frontend.retarget(HEADER, -40, 1.26, 0.42)
    assert ".temp -40" in text and ".param vdd=1.26" in text and ".param vdrv=0.42" in text
    assert "mos_ss_mismatch" in text and ".option seed=7" in text
    assert ".temp 125" not in text


def test_retarget_needs_each_line_once():
    with pytest.raises(FrontendError):
        frontend.retarget(HEADER.replace(".temp 125\n", ""), -40, 1.26, 0.42)
    with pytest.raises(FrontendError):
        frontend.retarget(HEADER + ".param vdd=1.2\n", -40, 1.26, 0.42)
