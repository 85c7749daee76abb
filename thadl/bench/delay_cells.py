"""Figures of the delay_cells bench"""

import math
import os
import re
import sys
from pathlib import Path

from thadl.bench import BenchError, run_folder
from thadl.bench_cells import CELLS, KIT_LEF
from thadl.views.lef import LefError, file_size

REFERENCE = "dlygate4sd3_1"
COPY = "copy"                      # X loaded by a second copy of the same cell
SLEW_LOADS = ("c23p4f", "c300f")   # 23.4 fF and 300 fF
RISE_FALL_LOAD = "c23p4f"
EDGES = ("rise", "fall")

VALUE = re.compile(r"^\s*(\w+_ps)\s*=(.*)$", re.M)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


# reading

def read_values(text):
    """{name: ps} of the lines 'NAME_ps = number'; a value that is not one finite number is an error."""
    values = {}
    for name, word in VALUE.findall(text):
        word = word.strip()
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise BenchError(f"{name} is {word!r}, not a number (did its measure fail?)")
        if name in values and values[name] != float(word):
            raise BenchError(f"{name} is printed twice, as {values[name]:g} and {word}")
        values[name] = float(word)
    return values


def value(values, cell, load, edge, kind):
    """One delay or transition in ps; it must be there and above zero."""
    name = f"{cell}_{load}_{edge}_{kind}_ps"
    if name not in values:
        raise BenchError(f"the log has no line '{name} = number'")
    if values[name] <= 0:
        raise BenchError(f"{name} is {values[name]:g}: a measure that caught the wrong edge")
    return values[name]


def lef_path(cell, root=".", pdk_root=None):
    """cells/lef/CELL.lef for a thadl cell, the kit's LEF for a kit cell."""
    if cell.startswith("sg13g2_"):
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set, so the kit's LEF can't be found")
        return Path(pdk_root) / KIT_LEF
    return Path(root) / "cells" / "lef" / f"{cell}.lef"


def area(cell, root=".", pdk_root=None):
    try:
        width, height = file_size(lef_path(cell, root, pdk_root), cell)
    except LefError as error:
        raise BenchError(str(error)) from None
    return width * height


# figures

def rise_fall(rise, fall):
    """Larger over smaller of two delays."""
    return max(rise, fall) / min(rise, fall)


def area_ratio(delays, cell_area, reference_delays, reference_area):
    """Shorter delay per um2 of a cell over the same of the reference: how hold repair ranks a buffer."""
    return (min(delays) / cell_area) / (min(reference_delays) / reference_area)


def slew_ratio(slews, reference_slews):
    """Worst over the loads of the slower transition over the reference's slower one at that load.

    Both are {load: (rise, fall)} with the same loads."""
    if set(slews) != set(reference_slews) or not slews:
        raise BenchError(f"transitions at loads {sorted(slews)} against {sorted(reference_slews)}")
    return max(max(slews[load]) / max(reference_slews[load]) for load in slews)


def figures(values, areas):
    """The five judged figures, from the deck's values and {short name: um2}."""

    def both(cell, load, kind):
        return tuple(value(values, cell, load, edge, kind) for edge in EDGES)

    def slews(cell):
        return {load: both(cell, load, "slew") for load in SLEW_LOADS}

    for cell in ("hold_1", REFERENCE):
        if cell not in areas:
            raise BenchError(f"no area for {CELLS[cell]}")
    return {
        "hold_1_area_ratio": area_ratio(both("hold_1", COPY, "delay"), areas["hold_1"],
                                        both(REFERENCE, COPY, "delay"), areas[REFERENCE]),
        "hold_1_slew_ratio": slew_ratio(slews("hold_1"), slews(REFERENCE)),
        "tgdly4_1_slew_ratio": slew_ratio(slews("tgdly4_1"), slews(REFERENCE)),
        "hold_1_rise_fall": rise_fall(*both("hold_1", RISE_FALL_LOAD, "delay")),
        "tgdly4_1_rise_fall": rise_fall(*both("tgdly4_1", RISE_FALL_LOAD, "delay")),
    }


def report(log_text, root=".", pdk_root=None):
    """The lines that the post script prints: the areas used, then the figures."""
    values = read_values(log_text)
    areas = {cell: area(CELLS[cell], root, pdk_root) for cell in ("hold_1", REFERENCE)}
    found = figures(values, areas)
    return [f"{cell}_area_um2 = {um2:.6g}" for cell, um2 in areas.items()] + [f"{name} = {number:.10g}" for name, number in found.items()]


def main(environ=None, root="."):
    """Post script of the bench: reads $SIGNOFF_DIR/run.log and prints the figures, or fails loudly."""
    environ = os.environ if environ is None else environ
    try:
        folder = run_folder(environ)
        log = folder / "run.log"
        if not log.is_file():
            raise BenchError(f"there is no {log}")
        lines = report(log.read_text(errors="replace"), root, environ.get("PDK_ROOT"))
    except BenchError as error:
        print(f"delay_cells error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
