# ------------------------------------------------------------------------------
# test_frontend_delay.py    pad to dout measures of the delay deck
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sim import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "frontend_delay.sp"
INCLUDE = ".include circuits/rx/rx_frontend.sp"

# A stand-in front end for the measures alone: dout follows the pad through an early
# path and a late one, each a matched line (a delayed copy at half the swing) or an RC
# whose crossing depends on the bits before. AND rises with the later path and falls
# with the earlier one, OR the other way round.
STUB = """
.subckt rx_frontend pad vdd vdrv vss cal trim4 trim3 trim2 trim1 trim0 outp outn dout
Bcopy  copy   vss  V = v(pad, vss)
Rsend  copy   near 50
Tline  near   vss  far vss Z0=50 TD={early}
Rend   far    vss  50
Rsend2 copy   near2 50
Tline2 near2  vss  far2 vss Z0=50 TD={late}
Rend2  far2   vss  50
Rslow  copy   slow 1k
Cslow  slow   vss  {slow_c}
Bout   dout   vss  V = {output}
.ends
"""

STEP = "0.5*(1+tanh(400*({node}-{level})))"
EARLY = STEP.format(node="v(far, vss)", level="v(vdrv, vss)/4")
LATE = STEP.format(node="v(far2, vss)", level="v(vdrv, vss)/4")
SLOW = STEP.format(node="v(slow, vss)", level="v(vdrv, vss)/2")


def both(a, b):
    return f"v(vdd, vss)*{a}*{b}"


def either(a, b):
    return f"v(vdd, vss)*(1-(1-{a})*(1-{b}))"


def measure(tmp_path, output, early="100p", late="150p", slow_c="300f"):
    stub = STUB.format(early=early, late=late, slow_c=slow_c, output=output)
    text = DECK.read_text()
    assert INCLUDE in text
    deck = spice.with_header(text.replace(INCLUDE, stub), spice.header("tt"))
    log = spice.run(deck, tmp_path, "delay")
    figures = dict(re.findall(r"^(\w+_ps) = ([-\d.eE+]+)", log, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_later_path_sets_rising_edges(tmp_path):
    figures = measure(tmp_path, both(EARLY, LATE))
    assert figures["delay_rise_ps"] == pytest.approx(150, abs=1)
    assert figures["delay_fall_ps"] == pytest.approx(100, abs=1)
    assert figures["duty_distortion_ps"] == pytest.approx(50, abs=1)
    assert figures["delay_spread_ps"] < 1


def test_later_path_sets_falling_edges(tmp_path):
    figures = measure(tmp_path, either(EARLY, LATE))
    assert figures["delay_rise_ps"] == pytest.approx(100, abs=1)
    assert figures["delay_fall_ps"] == pytest.approx(150, abs=1)
    assert figures["duty_distortion_ps"] == pytest.approx(50, abs=1)


def test_spread_of_either_direction(tmp_path):
    rising = measure(tmp_path / "rising", both(EARLY, SLOW), early="20p")
    falling = measure(tmp_path / "falling", either(EARLY, SLOW), early="20p")
    assert rising["delay_fall_ps"] == pytest.approx(20, abs=1)
    assert falling["delay_rise_ps"] == pytest.approx(20, abs=1)
    assert rising["delay_spread_ps"] > 30
    assert falling["delay_spread_ps"] > 30
    assert rising["delay_spread_ps"] == pytest.approx(falling["delay_spread_ps"], rel=0.1)


def test_dout_that_never_moves_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        measure(tmp_path, "0")
