"""Figures that every whole-monitor bench prints from its own log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402


def main(folder):
    print(f"desyncs = {measure.count_desyncs(folder / 'run.log')}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
