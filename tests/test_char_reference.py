"""The characteriser on sg13g2_dlygate4sd3_1 against the kit's typical Liberty"""

import subprocess
from pathlib import Path

from thadl import spice
from thadl.char import reference
from thadl.char.characterise import KIT_BUFFER, REFERENCE_CELL, collect, grid_of, pin_capacitance, run_cells
from thadl.corners import corner
from thadl.liberty import kit_library

ROOT = Path(__file__).resolve().parent.parent


def test_kit_delay_cell_within_the_median_bound(tmp_path):
    print(f"extracting {REFERENCE_CELL} with signoff extract")
    subprocess.run(["signoff", "extract", "signoff/thadl.toml", REFERENCE_CELL, "--to", str(tmp_path),
                    "--out", str(tmp_path / "extract")], cwd=ROOT, check=True)
    setting = corner(reference.CORNER)
    kit = kit_library(reference.CORNER)
    grid = grid_of(kit)
    group = (REFERENCE_CELL, tmp_path / f"{REFERENCE_CELL}.spice", setting, grid, KIT_BUFFER)
    jobs = run_cells({reference.CORNER: group}, tmp_path / "runs", min(2, spice.cores()), print)[reference.CORNER]
    (tables,) = collect(REFERENCE_CELL, setting, grid, jobs, KIT_BUFFER)
    found = reference.errors(tables, kit.one("cell", REFERENCE_CELL))
    print(reference.report(found))
    pin = kit.one("cell", REFERENCE_CELL).one("pin", "A")
    for edge in ("rise", "fall"):
        ours = pin_capacitance(tables.fastest_capacitance(edge))[0]
        print(f"{edge} capacitance {ours * 1000:.3f} fF, kit {float(pin.attribute(edge + '_capacitance')) * 1000:.3f} fF")
    median, _ = reference.summary(found)
    assert median <= reference.MEDIAN_LIMIT_PCT
