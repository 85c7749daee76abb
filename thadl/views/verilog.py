"""Verilog model from a circuit description"""

import argparse
import math
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from thadl.char import pulse
from thadl.char.pulse import PulseError
from thadl.circuits import CircuitError, load
from thadl.liberty import LibertyError, line_table, read, related, sdf_condition, table
from thadl.views import write_view

ROOT = Path(__file__).resolve().parents[2]
CORNER = "typ_1p20V_25C"
EDGES = ("rise", "fall")
SENSES = {"rise": ("rising", "posedge", "rose"), "fall": ("falling", "negedge", "fell")}
POINT = (0.0966, 0.0234)    # input transition in ns and load in pF, as in the pulse runs
PULSE_KEYS = ("high_ns", "low_ns")


class VerilogError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    rise_ns: float      # input to output delays of the typical Liberty
    fall_ns: float
    point: str          # the table point of those delays
    high_ns: float      # shortest high and low pulses on the input that reach the output
    low_ns: float
    pulses: str         # where the pulses were measured
    codes: tuple = ()   # (rise_ns, fall_ns) of each code of the select pins, in code order
    windows: tuple = ()  # Window of each select pin and pair of edges whose change gives a pulse


@dataclass(frozen=True)
class Window:
    """Changes of a select pin from start to end ns after an edge of the input give a pulse on the output."""
    pin: str
    input_edge: str     # "rise" or "fall"
    pin_edge: str
    start: float
    end: float


def number(value):
    """A plain decimal with every digit of the value and no exponent."""
    return format(Decimal(repr(float(value))).normalize(), "f")


def arcs(circuit):
    """{output: input} of a cell whose every output follows one input of its own."""
    try:
        return circuit.lines()
    except CircuitError as error:
        raise VerilogError(f"the pulse model needs one line for each output: {error}") from None


def check(circuit, target, timing):
    """The input of one output, with that arc's timing checked."""
    source = arcs(circuit).get(target)
    if source is None:
        raise VerilogError(f"{circuit.cell} has no output {target}")
    where = circuit.cell if len(circuit.outputs) == 1 else f"{circuit.cell} {source} to {target}"
    for name in ("rise_ns", "fall_ns", "high_ns", "low_ns"):
        value = getattr(timing, name)
        if not is_time(value):
            raise VerilogError(f"{where}: {name} is {value!r}, not a time in ns")
    delays = [(where, timing.rise_ns, timing.fall_ns)]

    # check that the delays of every code are given, and that none is slower than the path without a code
    if len(timing.codes) != len(circuit.codes):
        raise VerilogError(f"{where}: delays of {len(timing.codes)} codes, the select pins "
                           f"({', '.join(circuit.selects) or 'none'}) give {len(circuit.codes)}")
    for code, pair in zip(circuit.codes, timing.codes):
        if len(pair) != 2 or not all(is_time(value) for value in pair):
            raise VerilogError(f"{where}: the delays of code {code} are {pair!r}, not two times in ns")
        for edge, delay, slowest in zip(("rise", "fall"), pair, (timing.rise_ns, timing.fall_ns)):
            if delay > slowest:
                raise VerilogError(f"{where}: the {edge} delay of code {code}, {delay:g} ns, is longer than "
                                   f"the {slowest:g} ns of the arc without a code")
        delays.append((f"{where} at code {code}", *pair))

    # A pulse is known to pass only once it has lasted the shortest pulse, and X must not move before then
    for name, rise, fall in delays:
        for pulse, edge, delay in (("high", "rise", rise), ("low", "fall", fall)):
            width = getattr(timing, f"{pulse}_ns")
            if width > delay:
                raise VerilogError(f"{name}: the shortest {pulse} pulse, {width:g} ns, is longer than "
                                   f"the {edge} delay of {delay:g} ns")

        # Keep every pulse that passes wider than zero at X, to avoid a glitch of zero width
        difference = round(rise - fall, 6)
        if timing.high_ns <= difference or timing.low_ns <= -difference:
            raise VerilogError(f"{name}: the rise and fall delays ({rise:g}, {fall:g} ns) differ by a "
                               f"shortest pulse or more ({timing.high_ns:g}, {timing.low_ns:g} ns)")

    # check that each window belongs to a select pin, once, and opens after the edge of the input
    seen = set()
    for window in timing.windows:
        label = f"{where}: the window of {window.pin} {window.pin_edge} after the {window.input_edge} of {source}"
        if window.pin not in circuit.selects:
            raise VerilogError(f"{label}: {window.pin} is no select pin")
        if window.input_edge not in EDGES or window.pin_edge not in EDGES:
            raise VerilogError(f"{label}: the edges are rise or fall")
        if (window.pin, window.input_edge, window.pin_edge) in seen:
            raise VerilogError(f"{label} is given twice")
        seen.add((window.pin, window.input_edge, window.pin_edge))
        if not (is_time(window.start) and is_time(window.end) and window.start < window.end):
            raise VerilogError(f"{label} runs from {window.start!r} to {window.end!r} ns, not from a time after "
                               f"the edge to a later one")

        # X is unknown after a flagged change until the slowest code's edge would have come out
        slowest = timing.rise_ns if window.input_edge == "rise" else timing.fall_ns
        if window.end >= slowest:
            raise VerilogError(f"{label} ends at {window.end:g} ns, not before the slowest code's delay of "
                               f"{slowest:g} ns")
    return source


def is_time(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def select_condition(circuit, code):
    """The Verilog condition of one code of the select pins."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in circuit.code_of(code).items())


def body(circuit, timings):
    if timings is None:
        return [f"  assign {name} = {circuit.function[name]};" for name in circuit.outputs]
    if not isinstance(timings, dict) or sorted(timings) != sorted(circuit.outputs):
        given = sorted(timings) if isinstance(timings, dict) else timings
        raise VerilogError(f"{circuit.cell}: timing for {given}, outputs are {circuit.outputs}")
    sources = {target: check(circuit, target, timings[target]) for target in circuit.outputs}
    points = {timing.point for timing in timings.values()}
    if len(points) != 1:
        raise VerilogError(f"{circuit.cell}: the delays come from different table points {sorted(points)}")
    if circuit.selects:
        if circuit.outputs != ["X"]:
            raise VerilogError(f"{circuit.cell}: a cell with select pins takes one output X, not {circuit.outputs}")
        return select_body(circuit, timings["X"], sources["X"], points.pop())

    # name each line's parts after its output where the cell has more than one
    def named(name, target):
        return name if len(circuit.outputs) == 1 else f"{name}_{target.lower()}"

    lines = []
    for target in circuit.outputs:
        lines += [f"  wire {named('passed', target)};", f"  reg {named('held', target)};"]
    for target, source in sources.items():
        timing = timings[target]
        high, low = number(timing.high_ns), number(timing.low_ns)
        on = "" if len(circuit.outputs) == 1 else f" on {source}"
        lines += ["",
                  f"  // Drop high pulses under {high} ns and low pulses under {low} ns{on} ({timing.pulses})",
                  f"  buf #({high}, {low}) {named('filter', target)} ({named('passed', target)}, {source});"]
    lines += ["",
              "  // Hold each change until X has taken the one before. With -gspecify, Icarus gives X the latest",
              "  // value when a path delay runs out, so without the hold a pulse shorter than the delay can be lost.",
              "  // Without -gspecify the path is dropped and X follows the filter alone."]
    for target in circuit.outputs:
        held, passed = named("held", target), named("passed", target)
        lines += [f"  always @({passed} or {target})",
                  f"    if ({target} === {held})",
                  f"      {held} = {passed};",
                  f"  assign {target} = {held};"]
    lines += ["", f"  // Delays of the typical Liberty at {points.pop()}", "  specify"]
    for target, source in sources.items():
        rise, fall = number(timings[target].rise_ns), number(timings[target].fall_ns)
        lines.append(f"    ({source} => {target}) = ({rise}, {fall});")
    return lines + ["  endspecify"]


def select_body(circuit, timing, source, point, target="X"):
    """A cell whose select pins set its delay. A delay line carries every code's delays, since its pulses
    are several times shorter than its delays, and flags a change of a select pin inside its window."""
    high, low = number(timing.high_ns), number(timing.low_ns)
    pins = ", ".join(reversed(circuit.selects))
    slowest = (number(timing.rise_ns), number(timing.fall_ns))
    lines = ["  wire passed;", "  reg line;", "  realtime rise, fall;",
             "",
             f"  // Drop high pulses under {high} ns and low pulses under {low} ns ({timing.pulses})",
             f"  buf #({high}, {low}) filter (passed, {source});",
             "",
             "  // Delay each change that passes by its code's delay less the filter's, as a transport delay, so",
             "  // that a train of pulses shorter than the delay comes out whole. An unknown code takes the",
             "  // slowest delays.",
             "  always @(passed) begin",
             f"    case ({{{pins}}})"]
    width = len(circuit.selects)
    for code, (rise, fall) in zip(circuit.codes, timing.codes):
        lines.append(f"      {width}'b{code:0{width}b}: begin rise = {number(rise)}; fall = {number(fall)}; end")
    lines += [f"      default: begin rise = {slowest[0]}; fall = {slowest[1]}; end",
              "    endcase",
              f"    line <= #(passed === 1'b1 ? rise - {high} : fall - {low}) passed;",
              "  end"]
    monitor = window_monitor(circuit, timing, source, slowest, target)
    lines += monitor or [f"  assign {target} = line;"]
    lines += ["",
              f"  // Delays of the typical Liberty at {point}, one path for each code",
              "  // The delay line carries them. Icarus runs a path as an inertial delay from the latest change",
              f"  // of {source}, which would drop a train of pulses, so no path is ever enabled (PATHS).",
              "  localparam PATHS = 1'b0;",
              "  specify"]
    for code, (rise, fall) in zip(circuit.codes, timing.codes):
        lines.append(f"    if ({select_condition(circuit, code)} && PATHS) ({source} => {target}) = "
                     f"({number(rise)}, {number(fall)});")
    for window in timing.windows:
        _, reference, _ = SENSES[window.input_edge]
        _, data, _ = SENSES[window.pin_edge]
        lines.append(f"    $setuphold({reference} {source}, {data} {window.pin}, {number(-window.start)}, "
                     f"{number(window.end)});")
    return lines + ["  endspecify"]


def window_monitor(circuit, timing, source, slowest, target):
    """Checks that flag a change of a select pin inside its window and hold X unknown until the slowest
    code's edge would have come out, ending in the assignment of X; Icarus Verilog does not run the timing
    checks of the specify block. No windows give no lines, and the caller assigns X the delay line."""
    if not timing.windows:
        return []
    lines = ["",
             f"  // Flag a change of a select pin inside its window after an edge of {source}, where the cell can",
             "  // put a pulse on X, and hold X unknown until the slowest code's edge would have come out; of",
             "  // several flagged changes, the latest such time ends the hold. The hold masks X and the delay",
             "  // line goes on beneath it, so an edge that the line still carries does not end it.",
             "  realtime rose_at = -1.0e9, fell_at = -1.0e9, unknown_until = -1.0e9, released = -1.0e9;",
             "  reg unknown = 1'b0;",
             f"  always @(posedge {source}) rose_at = $realtime;",
             f"  always @(negedge {source}) fell_at = $realtime;",
             "",
             "  task hold_unknown(input real end_time);",
             "    begin",
             "      unknown = 1'b1;",
             "      if (end_time > unknown_until) unknown_until = end_time;",
             "      released <= #(end_time - $realtime) end_time;",
             "    end",
             "  endtask",
             "",
             "  // A release lands within half of the 1 ps precision of its time; the latest one ends the hold",
             "  always @(released) if ($realtime > unknown_until - 0.001) unknown = 1'b0;",
             f"  assign {target} = unknown ? 1'bx : line;"]
    for pin in circuit.selects:
        for pin_edge in EDGES:
            windows = [window for window in timing.windows if window.pin == pin and window.pin_edge == pin_edge]
            if not windows:
                continue
            _, data, moved = SENSES[pin_edge]
            lines.append(f"  always @({data} {pin}) begin")
            for window in windows:
                _, _, edge = SENSES[window.input_edge]
                at = f"{'rose' if window.input_edge == 'rise' else 'fell'}_at"
                delay = slowest[0] if window.input_edge == "rise" else slowest[1]
                start, end = number(window.start), number(window.end)
                lines += [f"    if ($realtime - {at} > {start} && $realtime - {at} < {end}) begin",
                          f'      $display("%m: {pin} {moved} %0.3f ns after {source} {edge}, inside its window of '
                          f'{start} to {end} ns", $realtime - {at});',
                          f"      hold_unknown({at} + {delay});",
                          "    end"]
            lines.append("  end")
    return lines


def render(circuit, timings=None, generator="thadl/views/verilog.py"):
    """The model of a cell, with timings {output: Timing}. With no timing it is X = A with no delay,
    which the build writes until the typical Liberty gives the delays."""
    source = Path(circuit.source).name if circuit.source else circuit.cell
    signals = circuit.outputs + circuit.inputs + circuit.selects
    lines = [f"// {circuit.cell}: generated by {generator} from {source}",
             "`timescale 1ns/1ps", "`celldefine",
             f"module {circuit.cell} ({', '.join(signals)});"]
    lines += [f"  output {name};" for name in circuit.outputs]
    lines += [f"  input {name};" for name in circuit.inputs + circuit.selects]
    lines += body(circuit, timings)
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write(circuit, folder, timings=None):
    return write_view(folder, f"{circuit.cell}.v", render(circuit, timings))


# inputs

def arc_timing(cell_group, target, source, when=None):
    """The timing group of one output pin whose related pin is source, checked against the function:
    the group without a when, or the group of the select levels when ({pin: level})."""
    cell = cell_group.args[0]
    try:
        pin = cell_group.one("pin", target)
        function = pin.attribute("function")
    except LibertyError as error:
        raise VerilogError(f"{cell}: {error}") from None
    if function != source:
        raise VerilogError(f"{cell}: the Liberty gives {target} = {function}, the circuit description "
                           f"{target} = {source}")
    try:
        return related(pin, "timing", source, when)
    except LibertyError as error:
        raise VerilogError(f"{cell}: {error}") from None


def code_timing(cell_group, circuit, code, target="X", source="A"):
    """The timing group of one code of the select pins, whose sdf_cond must give the same levels."""
    levels = circuit.code_of(code)
    try:
        group = arc_timing(cell_group, target, source, levels)
    except VerilogError as error:
        raise VerilogError(f"{error} (the timing of code {code})") from None
    try:
        given = sdf_condition(group.attribute("sdf_cond"))
    except LibertyError as error:
        raise VerilogError(f"{circuit.cell} code {code}: {error}") from None
    if given != levels:
        raise VerilogError(f"{circuit.cell} code {code}: sdf_cond {group.attributes['sdf_cond']!r} differs "
                           f"from when {group.attributes['when']!r}")
    return group


def table_value(cell_group, kind, point, target="X", source="A", group=None):
    """One entry of a delay table of one arc, at an index point of the table; group is the arc's timing
    group where it is not the one without a when."""
    try:
        slews, loads, rows = table((group or arc_timing(cell_group, target, source)).one(kind))
    except LibertyError as error:
        raise VerilogError(f"{cell_group.args[0]} {source} to {target}: {error}") from None
    slew, load = point
    if slew not in slews or load not in loads:
        raise VerilogError(f"{cell_group.args[0]}: {kind} of {target} has no index point at {slew} ns, {load} pF")
    return rows[slews.index(slew)][loads.index(load)]


def windows_of(cell_group, circuit, source="A"):
    """The Window of each select pin and pair of edges that the Liberty checks, at the input transition of
    POINT: a non-sequential setup and hold on the pin, related to the input, whose constraints of the
    pin's edge give the window as (-setup, hold)."""
    cell = cell_group.args[0]
    found = []
    for pin in circuit.selects:
        try:
            groups = cell_group.one("pin", pin).find("timing")
        except LibertyError as error:
            raise VerilogError(f"{cell}: {error}") from None
        checks = {}
        for group in groups:
            kind = group.attributes.get("timing_type", "combinational")
            related_pin = group.attributes.get("related_pin")
            if related_pin != source or kind not in [f"non_seq_{check}_{sense}" for check in ("setup", "hold")
                                                      for sense in ("rising", "falling")]:
                raise VerilogError(f"{cell}: select pin {pin} has a timing group {kind} from {related_pin}; it takes "
                                   f"only non-sequential setup and hold from {source}")
            if kind in checks:
                raise VerilogError(f"{cell}: select pin {pin} has two {kind} groups")
            checks[kind] = group
        for input_edge in EDGES:
            sense = SENSES[input_edge][0]
            setup, hold = (checks.get(f"non_seq_{check}_{sense}") for check in ("setup", "hold"))
            if (setup is None) != (hold is None):
                raise VerilogError(f"{cell}: select pin {pin} has a {'setup' if setup else 'hold'} on the {sense} "
                                   f"edge of {source} without a {'hold' if setup else 'setup'}")
            if setup is None:
                continue
            for pin_edge in EDGES:
                tables = [group.find(f"{pin_edge}_constraint") for group in (setup, hold)]
                if not any(tables):
                    continue
                if [len(each) for each in tables] != [1, 1]:
                    raise VerilogError(f"{cell}: the {sense} setup and hold of {pin} do not each hold one "
                                       f"{pin_edge}_constraint")
                values = []
                for (table_group,) in tables:
                    try:
                        slews, row = line_table(table_group)
                    except LibertyError as error:
                        raise VerilogError(f"{cell} {pin}: {error}") from None
                    if POINT[0] not in slews:
                        raise VerilogError(f"{cell}: {pin_edge}_constraint of {pin} has no index point at "
                                           f"{POINT[0]} ns")
                    values.append(row[slews.index(POINT[0])])
                found.append(Window(pin, input_edge, pin_edge, -values[0], values[1]))
    return tuple(found)


def read_pulses(path, cell, arcs_of):
    """{output: {high_ns, low_ns}} of one cell from a pulses file, one table [CELL.OUTPUT] an arc."""
    try:
        found = pulse.outputs_of(pulse.read_file(path), cell, arcs_of, PULSE_KEYS, str(path))
    except PulseError as error:
        raise VerilogError(str(error)) from None
    return {output: {key: entry[key] for key in PULSE_KEYS} for output, entry in found.items()}


def timing_of(circuit, library, pulses_path):
    """{output: Timing} of one cell: delays of the typical Liberty and the measured shortest pulses."""
    try:
        group = library.one("cell", circuit.cell)
    except LibertyError as error:
        raise VerilogError(str(error)) from None
    arcs_of = arcs(circuit)
    pulses = read_pulses(pulses_path, circuit.cell, arcs_of)
    slew, load = POINT

    def codes(target, source):
        found = []
        for code in circuit.codes:
            timing = code_timing(group, circuit, code, target, source)
            found.append(tuple(table_value(group, kind, POINT, target, source, timing)
                               for kind in ("cell_rise", "cell_fall")))
        return tuple(found)

    return {target: Timing(table_value(group, "cell_rise", POINT, target, source),
                           table_value(group, "cell_fall", POINT, target, source),
                           f"input transition {slew} ns, load {load} pF",
                           pulses[target]["high_ns"], pulses[target]["low_ns"],
                           f"measured at {CORNER} on the extracted netlist", codes(target, source),
                           windows_of(group, circuit, source))
            for target, source in arcs_of.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the timed Verilog models.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib" / f"thadl_{CORNER}.lib"))
    parser.add_argument("--pulses", default=str(ROOT / "build" / "char" / "pulses.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "views" / "verilog"))
    args = parser.parse_args(argv)
    try:
        library = read(args.lib)
        for cell in args.cells:
            circuit = load(cell)
            path = write(circuit, args.out, timing_of(circuit, library, args.pulses))
            print(f"verilog: wrote {path}")
    except (CircuitError, LibertyError, VerilogError) as error:
        print(f"verilog: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
