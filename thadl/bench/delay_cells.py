"""The delay_cells bench: one ngspice run a cell, and its figures"""

import os
import re
import sys
from pathlib import Path

from thadl.bench import (BenchError, check_ports, given_file, lines, ports, printed_number, run_decks, run_folder,
                         workers)
from thadl.bench_cells import BENCH_SETTLE_NS, CELLS, KIT_LEF
from thadl.views.lef import LefError, file_size

REFERENCE = "dlygate4sd3_1"
COPY = "copy"                      # X loaded by a second copy of the same cell
CAPACITORS = {"c23p4f": "23.4f", "c300f": "300f"}
LOADS = (COPY, *CAPACITORS)
SLEW_LOADS = tuple(CAPACITORS)
RISE_FALL_LOAD = "c23p4f"
EDGES = ("rise", "fall")
KINDS = ("delay", "slew")

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "delay_cells.sp"
CELL = "cell.spice"
LOG = "ngspice.log"

VALUE = re.compile(r"^\s*(\w+_ps)\s*=(.*)$", re.M)


# cell.spice

def lines_of(short):
    """{line: (output, input)} of a cell of the bench; each line is named by its output in lower case."""
    if short not in CELLS:
        raise BenchError(f"{short} is not a cell of the bench")
    return {output.lower(): (output, source) for output, source in lines(CELLS[short]).items()}


def prefix(short, line):
    """The start of the names that the bench prints for one line: the short name, and the line
    where the cell has more than one."""
    return short if len(lines_of(short)) == 1 else f"{short}_{line}"


def cell_text(short):
    """cell.spice of one cell: a copy on each load, every input driven from A, and the lines that the
    deck measures."""
    by_line = lines_of(short)
    cell = CELLS[short]
    if ports(cell) is None:
        raise BenchError(f"the benches do not know the ports of {cell}")

    def instance(name, inputs, outputs):
        pins = {"VDD": "vdd", "VSS": "0"}
        for line, (output, source) in by_line.items():
            pins |= {source: inputs(line), output: outputs(line)}
        return f"X{short}_{name} {' '.join(pins[port] for port in ports(cell))} {cell}"

    if short not in BENCH_SETTLE_NS:
        raise BenchError(f"{cell} has no windows in BENCH_SETTLE_NS of thadl/bench_cells.py")
    rise, fall = BENCH_SETTLE_NS[short]
    opened = "open" if len(by_line) == 1 else "open_{}"
    text = [f"* {cell} on the loads of the delay_cells bench, written by thadl/bench/delay_cells.py",
            f".param settle_rise = {rise:g}n",
            f".param settle_fall = {fall:g}n",
            instance(COPY, lambda line: "a", lambda line: f"{line}_{COPY}"),
            instance(f"{COPY}_load", lambda line: f"{line}_{COPY}", opened.format)]
    for load, capacitance in CAPACITORS.items():
        text.append(instance(load, lambda line: "a", lambda line: f"{line}_{load}"))
        text += [f"C{prefix(short, line)}_{load} {line}_{load} 0 {capacitance}" for line in by_line]
    text += [".control", f"set lines = ( {' '.join(by_line)} )", ".endc"]
    return "\n".join(text) + "\n"


# reading

def read_values(text, source=LOG):
    """{name: ps} of the lines 'NAME_ps = number'; a value that is not one finite number is an error."""
    values = {}
    for name, word in VALUE.findall(text):
        word = word.strip()
        try:
            value = printed_number(word, name, source)
        except BenchError as error:
            raise BenchError(f"{error} (did its measure fail?)") from None
        if name in values and values[name] != value:
            raise BenchError(f"{source}: {name} is printed twice, as {values[name]:g} and {word}")
        values[name] = value
    return values


def cell_values(text, short):
    """The twelve values of each line of one cell's log, under the names that the bench prints."""
    source = f"{short}/{LOG}"
    printed = read_values(text, source)
    values = {}
    wanted = set()
    for line in lines_of(short):
        for load in LOADS:
            for kind in KINDS:
                for edge in EDGES:
                    name = f"{line}_{load}_{edge}_{kind}_ps"
                    if name not in printed:
                        raise BenchError(f"{source} has no line '{name} = number'")
                    wanted.add(name)
                    values[f"{prefix(short, line)}_{load}_{edge}_{kind}_ps"] = printed[name]
    extra = sorted(set(printed) - wanted)
    if extra:
        raise BenchError(f"{source} prints {', '.join(extra)}, which is no line of {CELLS[short]}")
    return values


def value(values, cell, load, edge, kind):
    """One delay or transition in ps; it must be there and above zero."""
    name = f"{cell}_{load}_{edge}_{kind}_ps"
    if name not in values:
        raise BenchError(f"no value {name}")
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
    """The five judged figures, from the runs' values and {short name: um2}."""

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


def line_figures(values):
    """Figures of each line of the cells with more than one, reported and not judged: the slew ratio
    and the rise and fall ratio of the judged cells, under names with the line in them."""

    def both(name, load, kind):
        return tuple(value(values, name, load, edge, kind) for edge in EDGES)

    reference = {load: both(REFERENCE, load, "slew") for load in SLEW_LOADS}
    found = {}
    for short in CELLS:
        if short == REFERENCE or len(lines_of(short)) == 1:
            continue
        for line in lines_of(short):
            name = prefix(short, line)
            found[f"{name}_slew_ratio"] = slew_ratio({load: both(name, load, "slew") for load in SLEW_LOADS},
                                                     reference)
            found[f"{name}_rise_fall"] = rise_fall(*both(name, RISE_FALL_LOAD, "delay"))
    return found


def bench_areas(root=".", pdk_root=None):
    """{short name: um2} of the cells whose areas the figures use."""
    return {cell: area(CELLS[cell], root, pdk_root) for cell in ("hold_1", REFERENCE)}


def report(logs, areas):
    """The lines that the bench prints, from {short name: log text}: every value, the areas, then the figures."""
    values = {}
    for short in CELLS:
        if short not in logs:
            raise BenchError(f"the run of {CELLS[short]} has no log")
        values |= cell_values(logs[short], short)
    found = figures(values, areas) | line_figures(values)
    return ([f"{name} = {number:.10g}" for name, number in values.items()]
            + [f"{cell}_area_um2 = {um2:.6g}" for cell, um2 in areas.items()]
            + [f"{name} = {number:.10g}" for name, number in found.items()])


# runs

def run_cells(cells, folder, header, netlist, workers, say):
    """One ngspice run a cell, each in its own folder; {short name: log text}. A failed run fails
    the bench and names its cell."""
    shared = {"header.spice": header.read_text(), "cells.spice": netlist.read_text()}
    for short in cells:
        check_ports(shared["cells.spice"], CELLS[short], netlist.name)
    runs = {short: {CELL: cell_text(short)} for short in cells}
    return run_decks(DECK, folder, shared, runs, LOG, workers, say, lambda short: CELLS[short])


def main(environ=None, root=ROOT, run=run_cells):
    """The bench as signoff runs it at one corner: prints every value and the figures, or fails loudly."""
    environ = os.environ if environ is None else environ

    def say(text):
        print(text, file=sys.stderr, flush=True)

    try:
        folder = run_folder(environ)
        header = given_file(environ, "SIGNOFF_HEADER")
        netlist = given_file(environ, "SIGNOFF_NETLIST")
        areas = bench_areas(root, environ.get("PDK_ROOT"))
        logs = run(list(CELLS), folder, header, netlist, workers(environ, len(CELLS)), say)
        lines = report(logs, areas)
    except BenchError as error:
        print(f"delay_cells error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
