import numpy as np
import pytest

from model import injection

RESISTANCE = 1.18e6
RATIO = 0.4


def quiet_path(**changes):
    values = dict(
        ratio=RATIO, resistance=RESISTANCE, line=0.0, top=0.0, tap=0.0,
        gate_level=0.0, gate_corner=1e15, vref_level=0.0, vref_corner=1e15,
        conductance=0.0, capacitance=0.0, bias_sensitivity=0.0, gain=0.0, corner=30e6,
    )
    values.update(changes)
    return injection.RailPath(**values)


# divider

def test_divider_without_capacitance_is_its_ratio():
    transfer = injection.divider_transfer(np.array([1e3, 1e6, 1e9]), RATIO, RESISTANCE, 0, 0, 0)
    assert np.allclose(transfer, RATIO)


def test_compensated_divider_is_flat():
    # top over tap equal to the lower resistance over the upper one
    transfer = injection.divider_transfer(np.geomspace(1e3, 1e10, 8), RATIO, RESISTANCE, 0, 1e-12, 1.5e-12)
    assert np.allclose(transfer, RATIO, rtol=1e-9)


def test_divider_tends_to_its_capacitive_ratio():
    transfer = injection.divider_transfer(1e13, RATIO, RESISTANCE, 0, 1e-12, 3e-12)
    assert transfer == pytest.approx(0.25, rel=1e-4)


def test_divider_as_a_bare_line_matches_the_line_equation():
    frequency = np.array([1e5, 3e6, 1e8])
    line = 3e-12
    theta = np.sqrt(2j * np.pi * frequency * RESISTANCE * line)
    expected = np.sinh(theta * RATIO) / np.sinh(theta)
    assert np.allclose(injection.divider_transfer(frequency, RATIO, RESISTANCE, line, 0, 0), expected, rtol=1e-9)


# comparator input, bias, rectification, margin

def test_gate_pull_at_its_corner():
    assert injection.gate_pull(50e6, 0.0, 1.0, 50e6) == pytest.approx((1 + 1j) / 2)
    assert injection.gate_pull(1.0, 0.3, 1.0, 50e6) == pytest.approx(0.3, abs=1e-7)


def test_input_is_tap_side_minus_vref():
    path = quiet_path(vref_level=0.1, vref_corner=1.0)
    assert injection.input_transfer(1e6, path) == pytest.approx(0.3, abs=1e-6)


def test_bias_admittance_at_its_corner():
    conductance, capacitance = 10e-9, 1e-15
    corner = conductance / (2 * np.pi * capacitance)
    assert abs(injection.bias_admittance(corner, conductance, capacitance)) == pytest.approx(conductance * np.sqrt(2))


def test_rectification_is_square_law_with_its_sign():
    low = injection.rectification(0.025, 30e6, -0.12, 30e6)
    high = injection.rectification(0.05, 30e6, -0.12, 30e6)
    assert low == pytest.approx(-0.12 * 0.025**2 / np.sqrt(2))
    assert high == pytest.approx(4 * low)


def test_peak_is_the_rail_ripple_at_the_dc_ratio_plus_the_bias_term():
    path = quiet_path(conductance=1e-6, bias_sensitivity=1e3)
    assert injection.peak(0.05, 1e6, path) == pytest.approx(0.05 + 1e3 * 0.05 * 1e-6, rel=1e-6)


def test_margin_subtracts_peak_and_shift():
    path = quiet_path(gain=-0.1, corner=1e12)
    expected = 0.05 - 0.05 - (-0.1 * 0.05**2)
    assert injection.margin(0.05, 1e6, path) == pytest.approx(expected, abs=1e-9)
    assert injection.margin(0.05, 1e6, quiet_path(gain=0.1, corner=1e12)) == pytest.approx(-expected, abs=1e-9)


# fits on synthetic data

def test_divider_fit_recovers_its_capacitances():
    frequency = np.geomspace(0.5e6, 600e6, 40)
    measured = injection.divider_transfer(frequency, RATIO, RESISTANCE, 3e-12, 1.2e-12, 0.25e-12)
    line, top, tap, error = injection.fit_divider(frequency, measured, RATIO, RESISTANCE)
    assert (line, top, tap) == pytest.approx((3e-12, 1.2e-12, 0.25e-12), rel=1e-3)
    assert error < 1e-4


def test_gate_and_bias_fits_recover_their_parameters():
    frequency = np.geomspace(0.5e6, 600e6, 40)
    source = injection.divider_transfer(frequency, RATIO, RESISTANCE, 3e-12, 1.2e-12, 0.25e-12)
    level, corner, _ = injection.fit_gate(frequency, injection.gate_pull(frequency, source, 0.7, 80e6), source)
    assert (level, corner) == pytest.approx((0.7, 80e6), rel=1e-4)
    conductance, capacitance, _ = injection.fit_bias(frequency, injection.bias_admittance(frequency, 10e-9, 0.8e-15))
    assert (conductance, capacitance) == pytest.approx((10e-9, 0.8e-15), rel=1e-6)


def test_rectification_fit_recovers_gain_and_corner():
    amplitude = np.array([0.025, 0.05] * 3)
    frequency = np.repeat([30e6, 100e6, 300e6], 2)
    shifts = injection.rectification(amplitude, frequency, -0.12, 30e6)
    gain, corner, error = injection.fit_rectification(amplitude, frequency, shifts)
    assert (gain, corner) == pytest.approx((-0.12, 30e6), rel=1e-4)
    assert error < 1e-9


# inputs that must fail

def test_rectification_fit_refuses_a_missing_point():
    amplitude = np.array([0.025, 0.05, 0.05])
    frequency = np.array([30e6, 30e6, 100e6])
    with pytest.raises(ValueError):
        injection.fit_rectification(amplitude, frequency, np.array([-1e-4, np.nan, -1e-4]))
    with pytest.raises(ValueError):
        injection.fit_rectification(amplitude, np.full(3, 30e6), np.array([-1e-4, -4e-4, -4e-4]))


def test_divider_fit_refuses_vectors_of_two_lengths():
    with pytest.raises(ValueError):
        injection.fit_divider(np.geomspace(1e6, 1e8, 5), np.full(4, 0.4 + 0j), RATIO, RESISTANCE)


def test_printed_value_missing_or_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ratio = 4.000696e-01\nvfall_low = 3.00x\n")
    assert injection.printed(log, "ratio") == pytest.approx(0.4000696)
    with pytest.raises(ValueError):
        injection.printed(log, "vfall_low")
    with pytest.raises(ValueError):
        injection.printed(log, "vfall_high")


def test_first_fall_found_or_refused():
    time = np.linspace(0, 10e-6, 1001)
    rail = 3.01 - 2e3 * time
    comp_ok = np.where(rail > 3.0, rail, 0.0)
    level, _ = injection.first_fall(time, comp_ok, rail, rail, 0)
    assert level == pytest.approx(3.0, abs=1e-4)
    with pytest.raises(ValueError):
        injection.first_fall(time, rail, rail, rail, 0)


def test_deck_without_the_parameter_fails(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text("* bench\n.param amp=0\n.end\n")
    monkeypatch.setattr(injection, "BENCHES", tmp_path)
    with pytest.raises(ValueError):
        injection.deck("bench", {"freq": 1e6}, tmp_path / "run")
    with pytest.raises(OSError):
        injection.deck("nobench", {"amp": 0.05}, tmp_path / "run")


def test_build_without_netlists_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(injection, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        injection.build([])
