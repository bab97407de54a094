import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parent.parent / "model" / "core_emi_post.py"


def write_bench(folder, shift=20e-9, ripple=75e-9, comp_ok_low_at=None, rail=2.7):
    time = np.arange(0, 42e-6 + 1e-12, 5e-9)
    current = 0.49e-6 + np.where(time >= 22e-6, shift + ripple * np.sin(2 * np.pi * 1e6 * (time - 22e-6)), 0.0)
    comp_ok = np.full_like(time, rail)
    if comp_ok_low_at is not None:
        comp_ok[np.abs(time - comp_ok_low_at) < 0.2e-6] = 0.0
    avdd = np.full_like(time, rail)
    np.savetxt(folder / "core_emi_dly.txt", np.column_stack([time, current]))
    np.savetxt(folder / "core_emi_comp.txt", np.column_stack([time, comp_ok, time, avdd]))


def run_post(folder):
    return subprocess.run(
        [sys.executable, str(POST)], capture_output=True, text=True, timeout=60,
        env=dict(os.environ, SIGNOFF_DIR=str(folder)),
    )


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.mark.parametrize("shift", [20e-9, -20e-9, 45e-9])
def test_known_shift_and_ripple(tmp_path, shift):
    write_bench(tmp_path, shift=shift)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["mirror_dc_shift_na"] == pytest.approx(abs(shift) * 1e9, abs=0.2)
    assert values["mirror_ripple_na"] == pytest.approx(75, rel=0.01)


def test_ripple_alone_gives_no_shift(tmp_path):
    write_bench(tmp_path, shift=0)
    values = figures(run_post(tmp_path).stdout)
    assert values["mirror_dc_shift_na"] < 0.2


@pytest.mark.parametrize("moment", [15e-6, 37e-6])
def test_comparator_low_in_a_window_fails(tmp_path, moment):
    write_bench(tmp_path, comp_ok_low_at=moment)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mirror_dc_shift_na" not in result.stdout


def test_missing_waveform_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "core_emi_dly.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mirror_dc_shift_na" not in result.stdout


def test_garbled_waveform_fails(tmp_path):
    write_bench(tmp_path)
    text = (tmp_path / "core_emi_dly.txt").read_text().splitlines()
    text[100] = text[100][:10] + "#" + text[100][11:]
    (tmp_path / "core_emi_dly.txt").write_text("\n".join(text))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mirror_dc_shift_na" not in result.stdout
