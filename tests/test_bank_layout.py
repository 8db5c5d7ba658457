import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

# Mn.e of the kit's rules, in nm
WIDE = 390
WIDE_SPACE = 240
RUN = 1000


def draw(root, out):
    subprocess.run([sys.executable, str(root / "layout" / "bank.py"), str(out)], cwd=root, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return out


def wide_space_pairs(gds):
    """(metal, x, y, space in um) of every pair closer than Mn.e's space beside a wide line.

    The kit deck's Mn.e reports a narrow line beside a wide one, but not two wide lines
    side by side, so this check stands in for that case.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pairs = []
    for metal, (layer, kind) in METALS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(layer, kind))).merged()
        wide = region.sized(-WIDE // 2).sized(WIDE // 2)
        close = region.space_check(WIDE_SPACE, False, db.Metrics.Projection, None, RUN + 1, None)
        for pair in close.each():
            gap = pair.bbox().enlarged(1, 1)
            if wide.interacting(db.Region(gap)).count():
                centre = gap.center()
                pairs.append((metal, centre.x / 1000, centre.y / 1000, pair.distance() / 1000))
    return sorted(pairs)


def test_drawn_bank_keeps_the_wide_line_space(tmp_path):
    assert wide_space_pairs(draw(ROOT, tmp_path / "bank.gds")) == []


def test_plates_at_the_plain_space_are_found(tmp_path):
    patch = ROOT / "tests" / "faults" / "bank_plate_gap_narrow.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    for folder in ("layout", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, stdout=subprocess.DEVNULL)
    pairs = wide_space_pairs(draw(tmp_path, tmp_path / "bank.gds"))
    assert [(metal, x, abs(y), space) for metal, x, y, space in pairs] == \
        [("Metal5", pytest.approx(368.55), pytest.approx(6.65), pytest.approx(0.21))] * 2
