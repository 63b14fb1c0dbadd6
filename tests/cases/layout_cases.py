"""Small layouts for the rule script's tests, drawn at test time."""
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def tie(cell, layout, x0, y0, x1, y1):
    box(cell, layout, ACTIV, x0, y0, x1, y1)
    box(cell, layout, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    box(cell, layout, CONT, x0 + 0.2, y0 + 0.2, x0 + 0.36, y0 + 0.36)


def new():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def tie_far():
    """N+ square whose far edge lies 25 um from a long tie."""
    layout, cell = new()
    tie(cell, layout, 0.0, -50.0, 1.0, 50.0)
    box(cell, layout, ACTIV, 25.0, -0.5, 26.0, 0.5)
    return layout


def narrow_space():
    """A 0.4 um Metal1 line with a neighbour 0.21 um away over 5 um."""
    layout, cell = new()
    box(cell, layout, METAL1, 0.0, 0.0, 0.4, 5.0)
    box(cell, layout, METAL1, 0.61, 0.0, 0.77, 5.0)
    return layout


def clean():
    """N+ 5 um from a tie, wide lines at legal spaces."""
    layout, cell = new()
    tie(cell, layout, 0.0, 0.0, 1.0, 10.0)
    box(cell, layout, ACTIV, 5.0, 0.0, 6.0, 10.0)
    box(cell, layout, METAL1, 0.0, 20.0, 0.4, 25.0)
    box(cell, layout, METAL1, 0.7, 20.0, 0.86, 25.0)
    box(cell, layout, METAL2, 0.0, 30.0, 0.5, 35.0)
    box(cell, layout, METAL2, 0.75, 30.0, 1.25, 35.0)
    return layout


CASES = {"tie_far": tie_far, "narrow_space": narrow_space, "clean": clean}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(str(folder / f"{name}.gds"))
    empty, _ = new()
    empty.write(str(folder / "empty.gds"))
    (folder / "unreadable.gds").write_bytes(b"not a stream file\n")


if __name__ == "__main__":
    main(sys.argv[1])
