"""One list of cells: the circuit descriptions"""

import tomllib
from pathlib import Path

from thadl.circuits import cells
from thadl.build import LIMITS

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_names_exactly_the_described_cells():
    config = tomllib.loads((ROOT / "signoff" / "thadl.toml").read_text())
    named = config["library"]["cells"]
    print("signoff:", named, "descriptions:", cells())
    assert sorted(named) == cells()
    assert len(set(named)) == len(named)


def test_every_described_cell_has_a_solve_limit():
    limits = tomllib.loads(Path(LIMITS).read_text())
    assert sorted(limits) == cells()


def test_liberty_holds_exactly_the_described_cells():
    from thadl.liberty import read
    for path in sorted((ROOT / "cells" / "lib").glob("*.lib")):
        names = sorted(cell.args[0] for cell in read(path).find("cell"))
        print(path.name, names)
        assert names == cells()
