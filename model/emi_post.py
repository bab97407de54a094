"""Figures of the emi bench from the waveforms that its deck writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

FREQUENCY = 1e6

# imon copies the comparator's tail, four times the mirror's comparator output
# (MPMON 8u/4u with ng=4 against the diode MPREF 2u/4u), so figures are divided by it
IMON_GAIN = 4
QUIET = (76e-6, 86e-6)
INJECTED = (143e-6, 153e-6)
HOLD = (157e-6, 207e-6)


def main(folder):
    time, (imon,) = measure.read_wrdata(folder / "emi_imon.txt", 1)
    shift = measure.dc_shift(time, imon, FREQUENCY, QUIET, INJECTED) / IMON_GAIN
    ripple = measure.amplitude(time, imon, FREQUENCY, *INJECTED) / IMON_GAIN
    time, (rst_n,) = measure.read_wrdata(folder / "emi_rst.txt", 1)
    threshold = 0.5 * float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if measure.value_at(time, rst_n, HOLD[0]) < threshold:
        raise SystemExit("rst_n is low where the hold begins, so no false reset could be seen")
    falls = measure.count_falls(time, rst_n, threshold, *HOLD)
    print(f"mirror_dc_shift_na = {abs(shift) * 1e9:.4g}")
    print(f"mirror_ripple_na = {ripple * 1e9:.4g}")
    print(f"false_resets = {falls}")
    print(f"desyncs = {measure.count_desyncs(folder / 'run.log')}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
