from pathlib import Path

import numpy as np
import pytest

from model import measure

FREQUENCY = 1e6
CASES = Path(__file__).parent / "cases"


def waveform(offset, amplitude, step=None, stop=20e-6, points=20001):
    time = np.linspace(0, stop, points)
    signal = offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    if step is not None:
        signal = signal + np.where(time >= step[0], step[1], 0.0)
    return time, signal


def test_dc_level_ignores_the_sine_over_whole_periods():
    time, signal = waveform(10e-6, 5e-6)
    assert measure.dc_level(time, signal, FREQUENCY, 2e-6, 9.5e-6) == pytest.approx(10e-6, abs=1e-9)


def test_amplitude_of_a_known_sine():
    time, signal = waveform(10e-6, 5e-6)
    assert measure.amplitude(time, signal, FREQUENCY, 1e-6, 19e-6) == pytest.approx(5e-6, rel=1e-3)


def test_amplitude_tells_half_from_whole():
    time, signal = waveform(0, 2.5e-6)
    assert measure.amplitude(time, signal, FREQUENCY, 1e-6, 19e-6) == pytest.approx(2.5e-6, rel=1e-3)


def test_amplitude_ignores_other_frequencies():
    time = np.linspace(0, 20e-6, 20001)
    signal = 3e-6 * np.sin(2 * np.pi * 2e6 * time) + 1e-6 * np.sin(2 * np.pi * FREQUENCY * time)
    assert measure.amplitude(time, signal, FREQUENCY, 0, 20e-6) == pytest.approx(1e-6, rel=1e-3)


def test_ripple_fraction_of_a_known_sine():
    time, signal = waveform(1e-6, 10e-9)
    assert measure.ripple_fraction(time, signal, FREQUENCY, 1e-6, 19e-6) == pytest.approx(0.01, rel=1e-3)


def test_ripple_fraction_of_an_output_that_is_off_fails():
    time, signal = waveform(0, 0)
    with pytest.raises(ValueError):
        measure.ripple_fraction(time, signal, FREQUENCY, 1e-6, 19e-6)


def test_dc_shift_has_the_sign_of_the_change():
    time, signal = waveform(10e-6, 0, step=(10e-6, 40e-9))
    up = measure.dc_shift(time, signal, FREQUENCY, (1e-6, 9e-6), (11e-6, 19e-6))
    assert up == pytest.approx(40e-9, rel=1e-3)
    time, signal = waveform(10e-6, 0, step=(10e-6, -40e-9))
    down = measure.dc_shift(time, signal, FREQUENCY, (1e-6, 9e-6), (11e-6, 19e-6))
    assert down == pytest.approx(-40e-9, rel=1e-3)


def test_moving_average_follows_a_step_period_by_period():
    time, signal = waveform(1.0, 0.5, step=(10e-6, 0.2))
    averages = measure.moving_average(time, signal, FREQUENCY, 0, 20e-6)
    assert len(averages) == 20
    assert averages[:10] == pytest.approx([1.0] * 10, abs=1e-4)
    assert averages[10:] == pytest.approx([1.2] * 10, abs=1e-4)


@pytest.mark.parametrize("values", [[-7.0, 3.0], [3.0, -7.0]])
def test_largest_magnitude_in_either_order(values):
    assert measure.largest_magnitude(values) == -7.0


@pytest.mark.parametrize("values", [[2.0, 5.0], [5.0, 2.0]])
def test_largest_magnitude_of_positives_in_either_order(values):
    assert measure.largest_magnitude(values) == 5.0


def test_window_outside_the_waveform_fails():
    time, signal = waveform(0, 1)
    with pytest.raises(ValueError):
        measure.dc_level(time, signal, FREQUENCY, 15e-6, 25e-6)


def test_window_shorter_than_a_period_fails():
    time, signal = waveform(0, 1)
    with pytest.raises(ValueError):
        measure.amplitude(time, signal, FREQUENCY, 1e-6, 1.5e-6)


def test_not_a_number_fails():
    time, signal = waveform(0, 1)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        measure.dc_level(time, signal, FREQUENCY, 0, 10e-6)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, (first, second) = measure.read_wrdata(path, 2)
    assert time.tolist() == [0.0, 1e-9]
    assert first.tolist() == [1.0, 1.5]
    assert second.tolist() == [2.0, 2.5]


def test_garbled_wrdata_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "garbled_wrdata.txt", 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", 2)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 2)


def test_count_falls_counts_each_dip_in_the_window():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.full_like(time, 1.2)
    for begin in (2e-6, 5e-6, 8.5e-6):
        signal[(time >= begin) & (time < begin + 0.2e-6)] = 0.0
    assert measure.count_falls(time, signal, 0.6, 1e-6, 9e-6) == 3
    assert measure.count_falls(time, signal, 0.6, 1e-6, 6e-6) == 2


def test_count_falls_ignores_rises():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time > 5e-6, 1.2, 0.0)
    assert measure.count_falls(time, signal, 0.6, 0, 10e-6) == 0
    assert measure.count_falls(time, 1.2 - signal, 0.6, 0, 10e-6) == 1


def test_desyncs_counted_from_a_log():
    assert measure.count_desyncs(CASES / "desync.log") == 2


def test_desyncs_of_a_missing_log_fail():
    with pytest.raises(OSError):
        measure.count_desyncs(CASES / "no_such.log")


def test_value_at_interpolates():
    time, signal = np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 3.0])
    assert measure.value_at(time, signal, 1.5) == pytest.approx(2.0)


def test_value_outside_the_waveform_fails():
    with pytest.raises(ValueError):
        measure.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)
