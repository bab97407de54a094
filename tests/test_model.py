import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, monitor

CASES = Path(__file__).parent / "cases"


def ideal(balance):
    """comp_ok of a comparator with no dead band that reads high up to `balance`."""
    return lambda trial, level: trial <= balance


# trim and search

def test_offset_at_middle_and_either_side():
    assert monitor.offset_at(16, 0.5e-3, 1.2e-3) == pytest.approx(0.5e-3)
    assert monitor.offset_at(18, 0.5e-3, 1.2e-3) == pytest.approx(2.9e-3)
    assert monitor.offset_at(13, 0.5e-3, 1.2e-3) == pytest.approx(-3.1e-3)


@pytest.mark.parametrize("balance", [0, 1, 7, 15, 16, 17, 24, 30, 31])
def test_search_finds_the_balance(balance):
    assert monitor.search(ideal(balance)) == balance


def test_search_keeps_a_bit_only_where_comp_ok_is_high():
    assert monitor.search(lambda trial, level: False) == 0
    assert monitor.search(lambda trial, level: True) == 31


def test_search_passes_the_last_decision():
    seen = []

    def decide(trial, level):
        seen.append(level)
        return trial <= 20

    monitor.search(decide)
    # 16 high, 24 low, 20 high, 22 low, 21 low
    assert seen == [True, True, False, True, False]


def test_dead_band_keeps_the_last_level():
    step, dead_band = 1e-3, 1.5e-3
    # balance at code 18: offset -2 mV at 16
    assert monitor.calibration_decision(16, False, -2e-3, step, dead_band) is True
    assert monitor.calibration_decision(17, False, -2e-3, step, dead_band) is False
    assert monitor.calibration_decision(17, True, -2e-3, step, dead_band) is True
    assert monitor.calibration_decision(20, True, -2e-3, step, dead_band) is False


def test_dead_band_biases_the_search_low():
    # with no dead band the search lands on the balance, with one it stops short
    assert monitor.search(lambda t, level: monitor.calibration_decision(t, level, -2.5e-3, 1e-3, 0)) == 18
    assert monitor.search(lambda t, level: monitor.calibration_decision(t, level, -2.5e-3, 1e-3, 3e-3)) == 16


# threshold and hysteresis

def test_falling_threshold_of_an_ideal_comparator():
    assert monitor.falling_threshold(1.2, 0.0, 0.4) == pytest.approx(3.0)


def test_falling_threshold_follows_the_offset_up():
    assert monitor.falling_threshold(1.2, 1e-3, 0.4) == pytest.approx(3.0025)
    assert monitor.falling_threshold(1.2, -1e-3, 0.4) == pytest.approx(2.9975)


def test_hysteresis_at_the_rail():
    assert monitor.hysteresis(1.218, 1.2, 0.4) == pytest.approx(0.045)
    assert monitor.hysteresis(1.2, 1.218, 0.4) == pytest.approx(-0.045)


# EMI

def test_emi_shift_scales_with_the_relative_bias_change():
    # 10 nA DC and 10 nA ripple on 10 uA is 0.2%, 20 nA at the input, at 0.1 mV/uA
    shift = monitor.emi_threshold_shift(100.0, 10e-9, 10e-9, 10e-6, 10e-6, 0.4)
    assert shift == pytest.approx(100.0 * 20e-9 / 0.4)
    # half the mirror current doubles the relative change
    assert monitor.emi_threshold_shift(100.0, 10e-9, 10e-9, 5e-6, 10e-6, 0.4) == pytest.approx(2 * shift)


def test_emi_shift_counts_magnitudes():
    positive = monitor.emi_threshold_shift(100.0, 10e-9, 5e-9, 10e-6, 10e-6, 0.4)
    negative = monitor.emi_threshold_shift(100.0, -10e-9, 5e-9, 10e-6, 10e-6, 0.4)
    assert positive == pytest.approx(negative)


# noise

def test_white_noise_over_a_band():
    frequency = np.linspace(0, 1e6, 20001)
    density = np.full_like(frequency, 1e-6)
    gain = np.full_like(frequency, 10.0)
    sigma, rate = monitor.noise_at_rail(frequency, density, gain)
    assert sigma == pytest.approx(1e-6 * math.sqrt(1e6) / 10, rel=1e-6)
    assert rate == pytest.approx(1e6 / math.sqrt(3), rel=1e-4)


def test_noise_is_referred_by_the_low_frequency_gain():
    frequency = np.linspace(0, 1e6, 101)
    density = np.full_like(frequency, 1e-6)
    rolling = 10.0 / (1 + frequency / 1e5)
    sigma, _ = monitor.noise_at_rail(frequency, density, rolling)
    assert sigma == pytest.approx(1e-6 * math.sqrt(1e6) / 10, rel=1e-6)


def test_rice_rate_one_sigma_away():
    assert monitor.log10_false_trip_rate(1e-3, 1e-3, 1e6) == pytest.approx(math.log10(1e6 * math.exp(-0.5)))


def test_rice_rate_falls_with_the_margin():
    assert monitor.log10_false_trip_rate(2e-3, 1e-3, 1e6) < monitor.log10_false_trip_rate(1e-3, 1e-3, 1e6)
    assert monitor.log10_false_trip_rate(50e-3, 50e-6, 1e6) < -1e5
    with pytest.raises(ValueError):
        monitor.log10_false_trip_rate(1e-3, 0.0, 1e6)


@pytest.mark.parametrize("bad", [
    (np.array([1.0, 2.0]), np.array([1e-6]), np.array([1.0, 1.0])),
    (np.array([2.0, 1.0]), np.array([1e-6, 1e-6]), np.array([1.0, 1.0])),
    (np.array([1.0, 2.0]), np.array([np.nan, 1e-6]), np.array([1.0, 1.0])),
    (np.array([1.0, 2.0]), np.array([1e-6, 1e-6]), np.array([0.0, 1.0])),
])
def test_noise_rejects_garbled_input(bad):
    with pytest.raises(ValueError):
        monitor.noise_at_rail(*bad)


# fits

def test_fit_trim_recovers_known_parameters():
    rng = np.random.default_rng(3)
    codes = np.arange(10, 23)
    trips = 1.2 + monitor.offset_at(codes, 0.7e-3, 1.15e-3) + rng.normal(0, 5e-6, len(codes))
    offset_mid, step = monitor.fit_trim(codes, trips, 1.2)
    assert offset_mid == pytest.approx(0.7e-3, abs=10e-6)
    assert step == pytest.approx(1.15e-3, rel=0.01)


def test_fit_trim_sign_of_the_offset():
    offset_mid, step = monitor.fit_trim([16, 17], [1.1995, 1.2007], 1.2)
    assert offset_mid == pytest.approx(-0.5e-3)
    assert step == pytest.approx(1.2e-3)


def test_fit_trim_needs_two_codes():
    with pytest.raises(ValueError):
        monitor.fit_trim([16, 16], [1.2, 1.2001], 1.2)
    with pytest.raises(ValueError):
        monitor.fit_trim([16, 17], [1.2, float("nan")], 1.2)


def decisions(cal_offset_mid, step, dead_band, level, codes=range(8, 28)):
    return {code: monitor.calibration_decision(code, level, cal_offset_mid, step, dead_band) for code in codes}


def test_fit_calibration_recovers_known_parameters():
    step = 1.2e-3
    after_high = decisions(-2.4e-3, step, 3.0e-3, True)
    after_low = decisions(-2.4e-3, step, 3.0e-3, False)
    cal_offset_mid, dead_band = monitor.fit_calibration(after_high, after_low, step)
    assert cal_offset_mid == pytest.approx(-2.4e-3, abs=step / 2)
    assert dead_band == pytest.approx(3.0e-3, abs=step / 2)
    assert decisions(cal_offset_mid, step, dead_band, True) == after_high
    assert decisions(cal_offset_mid, step, dead_band, False) == after_low


def test_fit_calibration_rejects_bad_records():
    step = 1e-3
    good = decisions(0.0, step, 0.0, True)
    broken = dict(good)
    broken[10] = False
    with pytest.raises(ValueError):
        monitor.fit_calibration(broken, good, step)
    gap = dict(good)
    del gap[15]
    with pytest.raises(ValueError):
        monitor.fit_calibration(gap, good, step)
    with pytest.raises(ValueError):
        monitor.fit_calibration({code: True for code in range(8, 28)}, good, step)
    with pytest.raises(ValueError):
        monitor.fit_calibration(good, good, -step)
    # high after a low decision where it reads low after a high one
    with pytest.raises(ValueError):
        monitor.fit_calibration(decisions(2e-3, step, 0, True), decisions(-2e-3, step, 0, False), step)


def test_predict_on_synthetic_figures():
    step, ratio = 1.2e-3, 0.4
    figures = {
        "ratio": ratio,
        "fall16": 0.5e-3,
        "fall17": 0.5e-3 + step,
        "fall16_ramp": 0.5e-3 - 1e-3,
        "rise16": 18e-3,
        "after_high": decisions(-2.5e-3, step, 0.0, True),
        "after_low": decisions(-2.5e-3, step, 0.0, False),
    }
    prediction = monitor.predict(figures, 1.2)
    # no dead band: the balance in calibration lies at code 18
    assert prediction["code"] == 18
    assert prediction["offset"] == pytest.approx(0.5e-3 + 2 * step - 1e-3)
    assert prediction["vfall"] == pytest.approx((1.2 + 0.5e-3 + 2 * step - 1e-3) / ratio)
    # the ramp's 1 mV delay moves the rising trip up and the falling trip down
    assert prediction["hysteresis"] == pytest.approx((18e-3 - 0.5e-3 + 2e-3) / ratio)


# the bench's reader

def test_read_front_reads_a_record():
    figures = bench.read_front(CASES / "model_front.txt")
    assert figures["ratio"] == pytest.approx(0.400074)
    assert figures["after_high"][20] is True and figures["after_high"][21] is False
    assert figures["after_low"][15] is True and figures["after_low"][16] is False


def test_read_front_fails_on_garbled_record():
    with pytest.raises(SystemExit):
        bench.read_front(CASES / "model_front_garbled.txt")


def test_read_front_fails_on_missing_record(tmp_path):
    with pytest.raises(SystemExit):
        bench.read_front(tmp_path / "front.txt")


def test_read_front_fails_on_a_figure_left_out(tmp_path):
    text = (CASES / "model_front.txt").read_text().splitlines()
    (tmp_path / "front.txt").write_text("\n".join(line for line in text if not line.startswith("fall17")))
    with pytest.raises(SystemExit):
        bench.read_front(tmp_path / "front.txt")
