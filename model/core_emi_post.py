"""Figures of the core_emi bench from the waveforms that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

FREQUENCY = 1e6
QUIET = (10e-6, 20e-6)
INJECTED = (32e-6, 42e-6)


def main(folder):
    time, (comp_ok, avdd) = measure.read_wrdata(folder / "core_emi_comp.txt", 2)
    for start, stop in [QUIET, INJECTED]:
        inside = (time >= start) & (time <= stop)
        if not inside.any() or np.any(comp_ok[inside] < 0.5 * avdd[inside]):
            sys.exit(f"comp_ok is not high throughout {start * 1e6:g} to {stop * 1e6:g} us, so the state is not the one measured")

    time, (current,) = measure.read_wrdata(folder / "core_emi_dly.txt", 1)
    shift = measure.dc_shift(time, current, FREQUENCY, QUIET, INJECTED)
    ripple = measure.amplitude(time, current, FREQUENCY, *INJECTED)
    print(f"mirror_dc_shift_na = {abs(shift) * 1e9:.4g}")
    print(f"mirror_ripple_na = {ripple * 1e9:.4g}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
