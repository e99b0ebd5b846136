# ------------------------------------------------------------------------------
# test_channel.py    channel pulse response against its ac response
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import spice
from sim.channel_check import (ChannelDataError, compare, pulse_from_ac, pulse_spectrum,
                                 read_wrdata, uniform_step)

PS = 1e-12

# One 500 ps bit of 0.4 V with 30 ps edges
AMPLITUDE = 0.4
WIDTH     = 500 * PS
EDGE      = 30 * PS
START     = 100 * PS

# Agreement of transient and inverse FFT: a factor of 2 or a wrong sign is off by 100 %
PEAK_TOLERANCE      = 0.02
PEAK_TIME_TOLERANCE = 5 * PS
RMS_TOLERANCE       = 0.01
WINDOW              = 6e-9

# Linear 15 fF stand-ins for the amplifier inputs keep this check on the channel alone.
CHANNEL_DECK = f"""channel pulse response against ac
{{header}}.include circuits/channel/tsv_path.sp
Vdd vdd 0 {{{{vdd}}}}
Vd3 near_d3 0 dc 0.2 ac 1 pulse(0 {AMPLITUDE} {START} {EDGE} {EDGE} {WIDTH - EDGE} 40n)
Xrow 0 far_d2 near_d3 far_d3 0 far_c 0 far_d4 vdd 0 vdd 0 tsv_row4
Cin_d2 far_d2 0 15f
Cin_d3 far_d3 0 15f
Cin_c  far_c  0 15f
Cin_d4 far_d4 0 15f
.option noinit
.control
set wr_singlescale
set wr_vecnames
ac lin 1001 1 50g
wrdata ac.txt v(near_d3) v(far_d3)
tran 0.5p {WINDOW} 0 1p
wrdata tran.txt v(far_d3)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Channel at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_tt")
    spice.run(CHANNEL_DECK.format(header=spice.header("tt")), folder, "channel")
    return folder


def test_pulse_response_matches_inverse_fft(channel_run):
    frequency, ac = read_wrdata(channel_run / "ac.txt", ["v(near_d3)", "v(far_d3)"])
    time, tran = read_wrdata(channel_run / "tran.txt", ["v(far_d3)"])
    response = ac["v(far_d3)"] / ac["v(near_d3)"]
    assert 0.6 < np.interp(1e9, frequency, np.abs(response)) < 0.85
    assert abs(response[-1]) < 0.01

    fft_time, fft_voltage = pulse_from_ac(frequency, response, AMPLITUDE, WIDTH, EDGE, START)
    result = compare(time, tran["v(far_d3)"], fft_time, fft_voltage, WINDOW)
    assert 0.3 < result.peak_reference < 0.4
    assert abs(result.peak_error) < PEAK_TOLERANCE
    assert abs(result.peak_time_error) < PEAK_TIME_TOLERANCE
    assert result.rms_error < RMS_TOLERANCE


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def trapezoid(time):
    rise = np.clip((time - START) / EDGE, 0, 1)
    fall = np.clip((time - START - WIDTH) / EDGE, 0, 1)
    return AMPLITUDE * (rise - fall)


def test_pulse_spectrum_matches_numeric_transform():
    step = 0.05 * PS
    time = np.arange(0, 2e-9, step)
    frequency = np.array([0, 1e8, 1e9, 2.5e9, 1e10, 3e10])
    numeric = np.array([np.sum(trapezoid(time) * np.exp(-2j * np.pi * f * time)) * step
                        for f in frequency])
    analytic = pulse_spectrum(frequency, AMPLITUDE, WIDTH, EDGE, START)
    assert np.allclose(analytic, numeric, atol=1e-4 * AMPLITUDE * WIDTH)


def test_flat_channel_returns_the_pulse():
    frequency = np.arange(2001) * 50e6
    time, voltage = pulse_from_ac(frequency, np.ones(frequency.size), AMPLITUDE, WIDTH,
                                  EDGE, START)
    keep = time < 2e-9
    assert np.max(np.abs(voltage[keep] - trapezoid(time[keep]))) < 0.03 * AMPLITUDE


def test_single_pole_matches_exact_response():
    tau = 100 * PS
    frequency = np.arange(2001) * 50e6
    response = 1 / (1 + 2j * np.pi * frequency * tau)
    time, voltage = pulse_from_ac(frequency, response, AMPLITUDE, WIDTH, EDGE, START)

    # ramp response of a single pole, superposed for the four corners of the trapezoid
    def ramp(t):
        t = np.maximum(t, 0)
        return (t - tau * (1 - np.exp(-t / tau))) * AMPLITUDE / EDGE

    exact = (ramp(time - START) - ramp(time - START - EDGE)
             - ramp(time - START - WIDTH) + ramp(time - START - WIDTH - EDGE))
    result = compare(time, voltage, time, exact, 3e-9)
    assert abs(result.peak_error) < 0.002
    assert result.rms_error < 0.002


def test_compare_catches_factor_of_two_sign_and_shift():
    time = np.arange(0, 4e-9, PS)
    reference = trapezoid(time)
    assert compare(time, reference, time, reference, 3e-9).rms_error == 0
    for wrong in (2 * reference, 0.5 * reference, -reference,
                  trapezoid(time - 50 * PS)):
        result = compare(time, wrong, time, reference, 3e-9)
        assert (abs(result.peak_error) > PEAK_TOLERANCE or result.rms_error > RMS_TOLERANCE)
    late = compare(time, trapezoid(time - 40 * PS), time, reference, 3e-9)
    early = compare(time, reference, time, trapezoid(time - 40 * PS), 3e-9)
    assert late.rms_error > RMS_TOLERANCE and early.rms_error > RMS_TOLERANCE


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

AC_TEXT = (" frequency       v(far_d3)       v(far_d3)      \n"
           " 1.00000000e+00  1.00000000e+00 -1.00000000e-09 \n"
           " 5.00000000e+07  9.99000000e-01 -3.00000000e-02 \n"
           " 1.00000000e+08  9.97000000e-01 -6.00000000e-02 \n")


def test_reads_complex_vector(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TEXT)
    frequency, columns = read_wrdata(path, ["v(far_d3)"])
    assert frequency[1] == 5e7
    assert columns["v(far_d3)"][2] == pytest.approx(0.997 - 0.06j)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (AC_TEXT.replace("v(far_d3)", "v(far_d2)"), "v(far_d3) missing"),
    (" 1.0 2.0 3.0\n 2.0 3.0 4.0\n", "not a wrdata header"),
    (AC_TEXT.replace("9.99000000e-01 ", ""), "line 3 has 2 columns"),
    (AC_TEXT.replace("9.97000000e-01", "nan"), "not finite"),
    (AC_TEXT.replace("9.97000000e-01", "9.97O0e-01"), "line 4 is not numeric"),
    (AC_TEXT.splitlines()[0] + "\n" + AC_TEXT.splitlines()[1] + "\n", "1 data rows"),
])
def test_garbled_ac_file_fails(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ChannelDataError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_wrdata(path, ["v(far_d3)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ChannelDataError, match="no such file"):
        read_wrdata(tmp_path / "ac.txt", ["v(far_d3)"])


def test_vector_missing_in_simulation_fails(tmp_path):
    deck = ("missing vector\n" + spice.header("tt") +
            "Vin a 0 dc 0 ac 1\nRload a b 1k\nCload b 0 1p\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            "ac lin 11 1 1g\nwrdata ac.txt v(nothere)\n.endc\n.end\n")
    with pytest.raises((spice.SimulationError, ChannelDataError)):
        spice.run(deck, tmp_path, "missing")
        read_wrdata(tmp_path / "ac.txt", ["v(nothere)"])


@pytest.mark.parametrize("frequency, message", [
    (np.array([0, 1e8, 3e8, 4e8]), "not a rising linear sweep"),
    (np.array([4e8, 3e8, 2e8, 1e8]), "not a rising linear sweep"),
    (np.array([1e8, 2e8, 3e8, 4e8]), "not near DC"),
    (np.array([0, 1e8]), "at least 3 points"),
])
def test_unusable_sweep_fails(frequency, message):
    with pytest.raises(ChannelDataError, match=message):
        uniform_step(frequency)
