"""Figures of the mirror_emi bench from the output currents that its deck writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

FREQUENCY = 1e6
QUIET = (40e-6, 80e-6)
INJECTED = (180e-6, 220e-6)
OUTPUTS = ("cmp", "dly")


def main(folder):
    time, currents = measure.read_wrdata(folder / "mirror_emi.txt", len(OUTPUTS))
    ripples = []
    shifts = []
    for name, current in zip(OUTPUTS, currents):
        quiet = measure.dc_level(time, current, FREQUENCY, *QUIET)
        ripple = measure.ripple_fraction(time, current, FREQUENCY, *INJECTED) * 100
        shift = measure.dc_shift(time, current, FREQUENCY, QUIET, INJECTED)
        print(f"i_{name}_na = {quiet * 1e9:.5g}")
        print(f"ripple_{name}_pct = {ripple:.4g}")
        print(f"dc_shift_{name}_na = {shift * 1e9:.4g}")
        ripples.append(ripple)
        shifts.append(shift * 1e9)

    # worst output; the shift as a magnitude, since a negative value would pass a lone max
    print(f"ripple_pct = {max(ripples):.4g}")
    print(f"dc_shift_na = {abs(measure.largest_magnitude(shifts)):.4g}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
