"""The characteriser on sg13g2_dlygate4sd3_1 against the kit's own Liberty"""

import argparse
import statistics
import sys
from pathlib import Path

from thadl.char import CharError
from thadl.char.characterise import KIT_BUFFER, REFERENCE_CELL, collect, grid_of, run_cells
from thadl.corners import CornerError, corner
from thadl.liberty import LibertyError, kit_library, table

ROOT = Path(__file__).resolve().parents[2]
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CORNER = "typ_1p20V_25C"
MEDIAN_LIMIT_PCT = 5.0


def errors(tables, kit_cell):
    """{kind: rows of the error in % of the kit's value} over the whole grid."""
    try:
        timing = kit_cell.one("pin", "X").one("timing")
    except LibertyError as error:
        raise CharError(f"the kit's cell has no single timing group on X: {error}") from None
    found = {}
    for kind in KINDS:
        try:
            slews, loads, kit_rows = table(timing.one(kind))
        except LibertyError as error:
            raise CharError(f"the kit's {kind}: {error}") from None
        if tuple(slews) != tuple(tables.grid.slews) or tuple(loads) != tuple(tables.grid.loads):
            raise CharError(f"the kit's {kind} has another index than the characterisation")
        ours = getattr(tables, kind)
        if len(ours) != len(kit_rows) or any(len(row) != len(kit_row) for row, kit_row in zip(ours, kit_rows)):
            raise CharError(f"{kind} is not {len(kit_rows)} x {len(kit_rows[0])}")
        found[kind] = [[100 * (value - kit) / kit for value, kit in zip(row, kit_row)]
                       for row, kit_row in zip(ours, kit_rows)]
    return found


def summary(found):
    """Median and largest error in %, by size, over every table."""
    values = [abs(value) for rows in found.values() for row in rows for value in row]
    if not values:
        raise CharError("no errors to summarise")
    return statistics.median(values), max(values)


def report(found):
    lines = []
    for kind, rows in found.items():
        lines.append(f"{kind}, error in % of the kit's value (rows: input transition, columns: load)")
        lines += ["  " + " ".join(f"{value:+6.2f}" for value in row) for row in rows]
    median, largest = summary(found)
    lines.append(f"median error {median:.2f} %, largest {largest:.2f} % (bound on the median: "
                 f"{MEDIAN_LIMIT_PCT:g} %)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{REFERENCE_CELL}.spice"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "char" / "reference"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        setting = corner(CORNER)
        kit = kit_library(CORNER)
        grid = grid_of(kit)
        jobs = run_cells({CORNER: (REFERENCE_CELL, args.netlist, setting, grid, KIT_BUFFER)}, args.runs, args.jobs,
                         lambda text: print(text, flush=True))[CORNER]
        (tables,) = collect(REFERENCE_CELL, setting, grid, jobs, KIT_BUFFER)
        found = errors(tables, kit.one("cell", REFERENCE_CELL))
    except (CharError, CornerError, LibertyError) as error:
        print(f"reference: FAILED: {error}", file=sys.stderr)
        return 1
    print(report(found))
    median, _ = summary(found)
    if median > MEDIAN_LIMIT_PCT:
        print(f"reference: FAILED: the median error is above {MEDIAN_LIMIT_PCT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
