# ------------------------------------------------------------------------------
# channel_check.py    channel pulse response against its ac response
# ------------------------------------------------------------------------------
from pathlib import Path
from typing import NamedTuple

import numpy as np


class ChannelDataError(ValueError):
    pass


class Agreement(NamedTuple):
    peak_reference:  float
    peak_error:      float
    peak_time_error: float
    rms_error:       float


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns the scale and one array a name, complex where the file holds a real
    and an imaginary column for it.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: no such file, so ngspice did not write it")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ChannelDataError(f"{path}: file is empty")

    header = lines[0].split()
    if not header or header[0] not in ("frequency", "time"):
        raise ChannelDataError(f"{path}: first line is not a wrdata header: {lines[0][:60]!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise ChannelDataError(f"{path}: vector {', '.join(missing)} missing, "
                               f"the file holds {', '.join(header[1:]) or 'none'}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ChannelDataError(f"{path}: line {number} has {len(fields)} columns, "
                                   f"the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelDataError(f"{path}: line {number} is not numeric: {line[:60]!r}") from None
    if len(rows) < 2:
        raise ChannelDataError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ChannelDataError(f"{path}: holds values that are not finite")

    columns = {}
    for name in names:
        where = [index for index, title in enumerate(header) if title == name]
        if len(where) == 1:
            columns[name] = table[:, where[0]]
        elif len(where) == 2:
            columns[name] = table[:, where[0]] + 1j * table[:, where[1]]
        else:
            raise ChannelDataError(f"{path}: vector {name} appears {len(where)} times")
    return table[:, 0], columns


def pulse_spectrum(frequency, amplitude, width, edge, start):
    """Fourier transform of a trapezoidal pulse.

    The pulse leaves 0 at start, takes edge to reach amplitude, and is width
    wide at half amplitude, as ngspice's pulse(0 A start edge edge width-edge).
    """
    frequency = np.asarray(frequency, dtype=float)
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def uniform_step(frequency):
    """Spacing of an ac sweep that starts at or near DC on a uniform grid."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise ChannelDataError("ac sweep needs at least 3 points")
    step = (frequency[-1] - frequency[0]) / (frequency.size - 1)
    if step <= 0 or np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise ChannelDataError("ac sweep is not a rising linear sweep")
    if frequency[0] > 1e-3 * step:
        raise ChannelDataError(f"ac sweep starts at {frequency[0]:.3g} Hz, not near DC")
    return step


def pulse_from_ac(frequency, response, amplitude, width, edge, start, time_step=1e-12):
    """Pulse response by inverse FFT of the ac response times the pulse's spectrum.

    The spectrum is zero-padded above the sweep so the result comes out on a
    grid of time_step or finer.
    """
    response = np.asarray(response, dtype=complex)
    step = uniform_step(frequency)
    if response.shape != np.shape(frequency):
        raise ChannelDataError("ac response and frequency differ in length")

    bins = np.arange(response.size) * step
    product = response * pulse_spectrum(bins, amplitude, width, edge, start)
    product[0] = product[0].real

    padded_bins = max(response.size, int(np.ceil(1 / (2 * time_step * step))) + 1)
    padded = np.zeros(padded_bins, dtype=complex)
    padded[:response.size] = product
    points = 2 * (padded_bins - 1)
    voltage = np.fft.irfft(padded, points) * points * step
    time = np.arange(points) / (points * step)
    return time, voltage


def compare(time, voltage, reference_time, reference, until):
    """Agreement of a waveform with a reference over 0 to until.

    Errors are relative to the reference's peak, and the peak time error is in
    seconds, positive when the waveform peaks late.
    """
    grid = np.asarray(reference_time, dtype=float)
    keep = grid <= until
    if np.count_nonzero(keep) < 10:
        raise ChannelDataError("fewer than 10 reference points before the end of the window")
    time = np.asarray(time, dtype=float)
    if time[0] > 0 or time[-1] < until:
        raise ChannelDataError(f"waveform covers {time[0]:.3g} to {time[-1]:.3g} s, "
                               f"not 0 to {until:.3g} s")

    grid = grid[keep]
    expected = np.asarray(reference)[keep]
    measured = np.interp(grid, time, voltage)
    peak_index = np.argmax(np.abs(expected))
    peak = expected[peak_index]
    if peak == 0:
        raise ChannelDataError("reference is zero over the window")
    measured_index = np.argmax(np.abs(measured))
    return Agreement(
        peak_reference=peak,
        peak_error=(measured[measured_index] - peak) / abs(peak),
        peak_time_error=grid[measured_index] - grid[peak_index],
        rms_error=np.sqrt(np.mean((measured - expected) ** 2)) / abs(peak),
    )
