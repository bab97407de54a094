"""DC shift and ripple of a waveform under periodic interference."""

import math
from pathlib import Path

import numpy as np


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file as (time, [signal, ...]).

    wrdata writes a time column before every signal, so a line of n signals has 2n numbers.
    """
    text = Path(path).read_text()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * columns or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: expected {2 * columns} finite numbers, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def whole_periods(time, signal, frequency, start, stop, points_per_period=200):
    """The signal resampled uniformly over the most whole periods that fit in [start, stop]."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the waveform holds a value that is not a number")
    if frequency <= 0 or stop <= start:
        raise ValueError("the window and the frequency must be positive")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise ValueError("the window holds no whole period")
    count = periods * points_per_period
    grid = start + np.arange(count) / (points_per_period * frequency)
    return np.interp(grid, time, signal), periods


def dc_level(time, signal, frequency, start, stop):
    """Mean over whole periods of the interference, which a moving average of one period gives exactly."""
    samples, _ = whole_periods(time, signal, frequency, start, stop)
    return float(np.mean(samples))


def moving_average(time, signal, frequency, start, stop, points_per_period=200):
    """Running mean over one period, sampled once a period, across the window."""
    samples, periods = whole_periods(time, signal, frequency, start, stop, points_per_period)
    return samples.reshape(periods, points_per_period).mean(axis=1)


def amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of the component at the interference frequency, from the FFT over whole periods."""
    samples, periods = whole_periods(time, signal, frequency, start, stop)
    spectrum = np.fft.rfft(samples - np.mean(samples))
    return float(2 * abs(spectrum[periods]) / len(samples))


def ripple_fraction(time, signal, frequency, start, stop):
    """Amplitude at the interference frequency over the mean, both over the same whole periods."""
    level = dc_level(time, signal, frequency, start, stop)
    if level == 0:
        raise ValueError("the mean is zero, so the ripple has no scale")
    return amplitude(time, signal, frequency, start, stop) / abs(level)


def dc_shift(time, signal, frequency, quiet, injected):
    """DC level in the injected window minus that in the quiet window; each window is (start, stop)."""
    return dc_level(time, signal, frequency, *injected) - dc_level(time, signal, frequency, *quiet)


def largest_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values or not all(map(math.isfinite, values)):
        raise ValueError("no finite values to choose from")
    return max(values, key=abs)


def value_at(time, signal, instant):
    """The signal at one instant, interpolated linearly."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and signal must be vectors of one length")
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} s lies outside the waveform")
    return float(np.interp(instant, time, signal))


def count_falls(time, signal, threshold, start, stop):
    """Falling crossings of the threshold inside [start, stop]."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and signal must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the waveform holds a value that is not a number")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    high = signal[inside] > threshold
    return int(np.count_nonzero(high[:-1] & ~high[1:]))


def count_desyncs(log):
    """Lines in an ngspice log where a co-simulated digital part ran ahead of a rejected step."""
    text = Path(log).read_text(errors="replace")
    return sum("behind vtime" in line for line in text.splitlines())
