"""Known answers of layout/rules.py on small drawings made here."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def drawing(shapes):
    """A layout of one cell from (layer, (x1, y1, x2, y2)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for key, box in shapes:
        cell.shapes(layout.layer(*key)).insert(db.DBox(*box))
    return layout, cell


def sheet(slit, run):
    """Two TopMetal2 bars 20 um wide and run um long, joined at both ends, slit um apart."""
    return [(rules.TM2, (0, 0, run, 20)), (rules.TM2, (0, 20 + slit, run, 40 + slit)),
            (rules.TM2, (0, 0, 6, 40 + slit)), (rules.TM2, (run - 6, 0, run, 40 + slit))]


@pytest.mark.parametrize("shapes, hits", [
    (sheet(3, 100), 1),            # slit inside one sheet, run of 88 um
    (sheet(5, 100), 0),            # slit at the rule
    (sheet(3, 60), 0),             # run between the end bars of 48 um
    ([(rules.TM2, (0, 0, 80, 10)), (rules.TM2, (0, 13, 80, 23))], 1),    # two wide lines
    ([(rules.TM2, (0, 0, 80, 10)), (rules.TM2, (0, 13, 80, 17))], 1),    # one wide line
    ([(rules.TM2, (0, 0, 80, 4)), (rules.TM2, (0, 7, 80, 11))], 0),      # neither wider than 5 um
    ([(rules.TM2, (0, 0, 50, 10)), (rules.TM2, (0, 13, 50, 23))], 0),    # run of exactly 50 um
    ([(rules.TM2, (0, 0, 80, 10)), (rules.TM2, (0, 13, 80, 23)), (rules.IND, (-1, -1, 81, 24))], 0),
])
def test_tm2_br(shapes, hits):
    assert len(rules.tm2_br(*drawing(shapes))) == hits


def tie_and_active(top):
    """A pSD tie from y = 0 to 1 and an n+ active from y = 5 to top."""
    return [(rules.ACTIV, (0, 0, 10, 1)), (rules.PSD, (-0.5, -0.5, 10.5, 1.5)), (rules.ACTIV, (0, 5, 2, top))]


@pytest.mark.parametrize("shapes, hits", [
    (tie_and_active(20.9), 0),                                   # far end 19.9 um from the tie
    (tie_and_active(21.2), 1),                                   # far end 20.2 um from the tie
    (tie_and_active(21.2) + [(rules.NWELL, (-3, 4, 5, 30))], 0),  # the active is in NWell
    ([(rules.ACTIV, (0, 0, 2, 2))], 1),                          # no tie at all
])
def test_lu_b(shapes, hits):
    assert len(rules.lu_b(*drawing(shapes))) == hits


def test_diagonal_distance_is_a_circle():
    # the active's corner is 15 um right and 15 um up from the tie's corner: 21.2 um away
    shapes = [(rules.ACTIV, (0, 0, 1, 1)), (rules.PSD, (-0.5, -0.5, 1.5, 1.5)), (rules.ACTIV, (16, 16, 17, 17))]
    assert len(rules.lu_b(*drawing(shapes))) == 1


def test_command_line(tmp_path):
    layout, _ = drawing(sheet(3, 100))
    gds = tmp_path / "bad.gds"
    layout.write(str(gds))
    run = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "TM2.bR: 1 hits" in run.stdout
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
