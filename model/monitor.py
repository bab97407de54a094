"""The monitor's falling threshold, hysteresis, EMI-induced shift and noise, from block figures."""

import math

import numpy as np
from scipy import integrate

TRIM_BITS = 5
TRIM_MID = 16


# trim and search

def offset_at(code, offset_mid, step):
    """Comparator input offset at a trim code, linear in the code about the middle code."""
    return offset_mid + step * (code - TRIM_MID)


def search(decide, bits=TRIM_BITS, level=True):
    """ctrl's successive approximation: MSB first, a trial bit kept where comp_ok reads high.

    decide(trial, level) gives comp_ok for a trial code after a decision of `level`. The
    search starts with comp_ok high, as WAIT leaves it.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        level = bool(decide(trial, level))
        if level:
            code = trial
    return code


def calibration_decision(code, level, cal_offset_mid, step, dead_band):
    """comp_ok with both inputs on vref after a decision of `level`.

    It reads high where the offset in calibration is below -dead_band and low above
    +dead_band. In between, the three resolve clocks are too few and comp_ok keeps its level.
    """
    offset = offset_at(code, cal_offset_mid, step)
    if offset < -dead_band:
        return True
    if offset > dead_band:
        return False
    return level


# threshold and hysteresis at the rail

def falling_threshold(vref, offset, ratio):
    """Rail level at which the tap meets vref plus the comparator's offset."""
    return (vref + offset) / ratio


def hysteresis(rise, fall, ratio):
    """Rising minus falling trip at the rail, from the trips at the comparator's input.

    On a slow ramp each trip comes late by the same dynamic offset, which widens the
    hysteresis by twice that offset.
    """
    return (rise - fall) / ratio


# EMI

def emi_threshold_shift(sensitivity, dc_shift, ripple, mirror_current, reference_current, ratio):
    """Falling threshold shift at the rail under injection.

    The comparator's bias follows the mirror, so a relative change of the mirror's output acts
    like the same relative change of the 10 uA input. The rail ramps slowly against the 1 MHz
    ripple, so the trip comes at the ripple's peak, and the ripple adds to the DC shift.
    """
    relative = (abs(dc_shift) + abs(ripple)) / mirror_current
    return sensitivity * relative * reference_current / ratio


# noise

def noise_at_rail(frequency, output_density, gain):
    """rms noise at the decision node, referred to the rail by the low-frequency gain.

    output_density is V/sqrt(Hz) at the first stage's output, gain the rail-to-output gain.
    """
    frequency, output_density, gain = (np.asarray(values, float) for values in (frequency, output_density, gain))
    if frequency.ndim != 1 or frequency.shape != output_density.shape or frequency.shape != gain.shape:
        raise ValueError("frequency, density and gain must be vectors of one length")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must rise")
    if not (np.all(np.isfinite(output_density)) and np.all(np.isfinite(gain))) or gain[0] <= 0:
        raise ValueError("the noise or the gain holds a value that is not a positive number")
    power = output_density ** 2
    total = integrate.trapezoid(power, frequency)
    crossing_rate = math.sqrt(integrate.trapezoid(frequency ** 2 * power, frequency) / total)
    return math.sqrt(total) / gain[0], crossing_rate


def log10_false_trip_rate(margin, sigma, crossing_rate):
    """Rice's rate of upward crossings of a level `margin` by Gaussian noise of rms sigma.

    It is returned as a power of ten of crossings per second, which stays finite where the
    rate itself underflows.
    """
    if sigma <= 0 or crossing_rate <= 0:
        raise ValueError("the noise and its crossing rate must be positive")
    return math.log10(crossing_rate) - margin ** 2 / (2 * sigma ** 2) / math.log(10)


# fits

def fit_trim(codes, trips, vref):
    """Offset at the middle code and step per code, least squares over the trips at the input."""
    codes = np.asarray(codes, float)
    offsets = np.asarray(trips, float) - vref
    if codes.shape != offsets.shape or len(codes) < 2 or len(set(codes)) < 2:
        raise ValueError("the trim fit needs trips at two codes or more")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("a trip is not a number")
    step, offset_mid = np.polyfit(codes - TRIM_MID, offsets, 1)
    return float(offset_mid), float(step)


def first_low(decisions):
    """The lowest code that reads low, from comp_ok at consecutive codes that fall once."""
    codes = sorted(decisions)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("decisions are needed at consecutive codes")
    levels = [bool(decisions[code]) for code in codes]
    if levels != sorted(levels, reverse=True):
        raise ValueError("the decisions are not monotonic in the code")
    if levels[0] is False or levels[-1] is True:
        raise ValueError(f"the balance lies outside codes {codes[0]} to {codes[-1]}")
    return codes[levels.index(False)]


def fit_calibration(after_high, after_low, step):
    """Offset in calibration at the middle code and the dead band, from comp_ok at each code.

    after_high and after_low map a code to comp_ok when the code follows a high and a low
    decision. Each balance is placed halfway between the codes on either side of it.
    """
    if step <= 0:
        raise ValueError("the trim step must be positive, a higher code raising the trip")
    high_edge = first_low(after_high) - 0.5
    low_edge = first_low(after_low) - 0.5
    if low_edge > high_edge:
        raise ValueError("comp_ok reads high after a low decision where it reads low after a high one")
    cal_offset_mid = -step * ((high_edge + low_edge) / 2 - TRIM_MID)
    dead_band = step * (high_edge - low_edge) / 2
    return cal_offset_mid, dead_band


def predict(figures, vref):
    """The model's falling threshold and its parts, from the block figures at one corner.

    The trips in `figures` are offsets from vref at the comparator's input.
    """
    offset_mid, step = fit_trim([16, 17], [figures["fall16"], figures["fall17"]], 0.0)
    cal_offset_mid, dead_band = fit_calibration(figures["after_high"], figures["after_low"], step)
    code = search(lambda trial, level: calibration_decision(trial, level, cal_offset_mid, step, dead_band))
    dynamic = figures["fall16_ramp"] - figures["fall16"]
    offset = offset_at(code, offset_mid, step) + dynamic
    return {
        "offset_mid": offset_mid,
        "step": step,
        "cal_offset_mid": cal_offset_mid,
        "dead_band": dead_band,
        "code": code,
        "dynamic": dynamic,
        "offset": offset,
        "vfall": falling_threshold(vref, offset, figures["ratio"]),
        "hysteresis": hysteresis(figures["rise16"] - dynamic, figures["fall16"] + dynamic, figures["ratio"]),
    }
