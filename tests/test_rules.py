import collections
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = sorted((Path(__file__).parent / "cases" / "rules").glob("*.txt"))

# GDS numbers typed in from the kit's layer table, apart from the script's own reading of it
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def read_case(path):
    """Rectangles in um by layer name, and the violations expected of each rule."""
    rectangles, expected = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "expect":
            expected[words[1]] = int(words[2])
        elif words[0] in LAYERS and len(words) == 5:
            rectangles.append((words[0], *map(float, words[1:])))
        else:
            raise ValueError(f"{path.name}:{number}: not a rectangle or an expectation: {line!r}")
    return rectangles, expected


def write_gds(rectangles, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for name, *corners in rectangles:
        left, bottom, right, top_edge = (round(value / layout.dbu) for value in corners)
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(left, bottom, right, top_edge))
    layout.write(str(path))


def run_rules(*arguments, environment=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, env=environment, timeout=300,
    )


def counted(output):
    return collections.Counter(re.findall(r"^(\S+): ", output, re.M))


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    rectangles, expected = read_case(case)
    gds = tmp_path / f"{case.stem}.gds"
    write_gds(rectangles, gds)
    result = run_rules(gds)
    assert counted(result.stdout) == collections.Counter(expected), result.stdout + result.stderr
    assert f"violations = {sum(expected.values())}" in result.stdout
    assert result.returncode == (1 if expected else 0)


def test_every_rule_has_a_passing_and_a_failing_case():
    names = {case.stem for case in CASES}
    for group in ["lu_b", "m1_e", "m1_f", "mn_e", "mn_f", "tm2"]:
        assert {f"{group}_pass", f"{group}_fail"} <= names


def test_missing_layout_fails(tmp_path):
    result = run_rules(tmp_path / "core.gds")
    assert result.returncode == 2
    assert "violations = 0" not in result.stdout


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "core.gds"
    gds.write_text("HEADER 600\nBGNLIB\n")
    result = run_rules(gds)
    assert result.returncode == 2
    assert "violations = 0" not in result.stdout


def test_empty_layout_fails(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds([], gds)
    assert run_rules(gds).returncode == 2


def test_missing_kit_fails(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds([("Metal1", 0, 0, 10, 0.4)], gds)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_rules(gds, environment=environment)
    assert result.returncode == 2
    assert "layer table" in result.stderr
