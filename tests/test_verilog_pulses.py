"""Verilog models in Icarus Verilog: delays and pulses"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from thadl.circuits import cells, load
from thadl.liberty import parse, read
from thadl.views.verilog import Timing, VerilogError, check, number, read_pulses, render, table_value, timing_of
from thadl.views.verilog import main as main_verilog

ROOT = Path(__file__).resolve().parent.parent
PULSES = ROOT / "build" / "char" / "pulses.toml"
LIBERTY = ROOT / "cells" / "lib" / "thadl_typ_1p20V_25C.lib"
POINT = "input transition 0.0966 ns, load 0.0234 pF"
GAP_NS = 10.0
EVENT = re.compile(r"^(\w+) (\d+\.\d{3}) ([01xz])$")

# made-up timing, with rise above fall and below it
MADE_UP = [Timing(0.5, 0.45, POINT, 0.2, 0.25, "made up"), Timing(0.45, 0.5, POINT, 0.25, 0.2, "made up")]


def timing(**changes):
    values = dict(rise_ns=0.5, fall_ns=0.45, point=POINT, high_ns=0.2, low_ns=0.25, pulses="made up")
    return Timing(**(values | changes))


def picoseconds(value):
    return round(value, 3)


def simulate(text, cell, changes, folder, specify, inputs=("A",), outputs=("X",), driven="A", levels=None):
    """{output: its changes [(ns, level)]} while the input driven takes changes [(ns, level)], from
    every input at 0 at time 0 or at its level in levels."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.v").write_text(text)
    steps, now = [], 0.0
    for time, level in changes:
        steps.append(f"    #{time - now:.3f} {driven.lower()} = 1'b{level};")
        now = time
    pins = ", ".join(f".{name}({name.lower()})" for name in [*outputs, *inputs])
    (folder / "bench.v").write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        *(f"  reg {name.lower()} = 1'b{(levels or {}).get(name, 0)};" for name in inputs),
        *(f"  wire {name.lower()};" for name in outputs),
        f"  {cell} dut ({pins});",
        *(f'  always @({name.lower()}) $display("{name} %0.3f %b", $realtime, {name.lower()});' for name in outputs),
        "  initial begin",
        *steps,
        f"    #{GAP_NS:.3f} $finish;",
        "  end",
        "endmodule",
        ""]))
    flags = ["-gspecify"] if specify else []
    subprocess.run(["iverilog", "-g2012", "-Wall", *flags, "-o", "bench.vvp", f"{cell}.v", "bench.v"],
                   cwd=folder, check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True, text=True).stdout
    events = {name: [] for name in outputs}
    for line in output.splitlines():
        if line.split(" ", 1)[0] in events:
            found = EVENT.match(line)
            assert found, f"unread line from the bench: {line!r}"
            events[found[1]].append((float(found[2]), found[3]))
    return events


def stimulus(timing, train=False):
    """{window: (A's changes, whether they reach X, start)} for one bench."""
    windows = {}
    longer_high, shorter_high = picoseconds(1.2 * timing.high_ns), picoseconds(0.8 * timing.high_ns)
    longer_low, shorter_low = picoseconds(1.2 * timing.low_ns), picoseconds(0.8 * timing.low_ns)
    plan = [
        ("single rising edge", [(0.0, 1)], True),
        ("single falling edge", [(0.0, 0)], True),
        (f"high pulse of {longer_high} ns (1.2 x)", [(0.0, 1), (longer_high, 0)], True),
        (f"high pulse of {shorter_high} ns (0.8 x)", [(0.0, 1), (shorter_high, 0)], False),
        ("rising edge before the low pulses", [(0.0, 1)], True),
        (f"low pulse of {longer_low} ns (1.2 x)", [(0.0, 0), (longer_low, 1)], True),
        (f"low pulse of {shorter_low} ns (0.8 x)", [(0.0, 0), (shorter_low, 1)], False),
    ]
    if train:
        edges = [(0.0, 0), (longer_low, 1), (longer_low + longer_high, 0), (2 * longer_low + longer_high, 1)]
        plan.append(("train of 1.2 x pulses, low, high, low", [(picoseconds(time), level) for time, level in edges], True))
    for index, (name, edges, passes) in enumerate(plan):
        start = GAP_NS * (index + 1)
        windows[name] = ([(picoseconds(start + time), level) for time, level in edges], passes, start)
    return windows


def expected_events(windows, rise, fall, first):
    found = {"start": [(picoseconds(first), "0")]}
    for name, (edges, passes, _) in windows.items():
        found[name] = [(picoseconds(time + (rise if level else fall)), str(level)) for time, level in edges] if passes else []
    return found


def judge(circuit, text, timings, folder, train=False):
    """Run the bench with and without -gspecify, one input at a time, and compare each output,
    window by window. An output whose input stays low changes only at the start. A model with select pins
    delays its edges in both; the others follow their filter alone without -gspecify."""
    cell = circuit.cell
    misses = []
    for driven, target in ((circuit.function[name], name) for name in circuit.outputs):
        windows = stimulus(timings[target], train)
        changes = [change for edges, _, _ in windows.values() for change in edges]
        for specify in (True, False):
            mode = "-gspecify" if specify else "no -gspecify"

            def delays(output):
                timing = timings[output]
                if specify or circuit.selects:
                    return timing.rise_ns, timing.fall_ns
                return timing.high_ns, timing.low_ns

            events = simulate(text, cell, changes, folder / target / mode.replace(" ", "_"), specify,
                              circuit.inputs, circuit.outputs, driven)
            rise, fall = delays(target)
            expected = expected_events(windows, rise, fall, fall)
            starts = [("start", 0.0)] + [(name, start) for name, (_, _, start) in windows.items()]
            for (name, start), (_, end) in zip(starts, starts[1:] + [(None, math.inf)]):
                seen = [event for event in events[target] if start <= event[0] < end]
                verdict = "as expected" if seen == expected[name] else f"MISS, expected {expected[name]}"
                print(f"  {cell} {driven} to {target} {mode}, {name}: {target} {seen or 'stays'} {verdict}")
                if seen != expected[name]:
                    misses.append(f"{target} {mode} {name}")
            for other in circuit.outputs:
                if other != target:
                    still = [(picoseconds(delays(other)[1]), "0")]
                    print(f"  {cell} {driven} to {target} {mode}: {other} {events[other]}")
                    if events[other] != still:
                        misses.append(f"{other} moved while {driven} was driven, {mode}")
            print(f"  {cell} {driven} to {target} {mode}: edges after "
                  f"{'the specify' if specify else 'the filter'} delays ({number(rise)}, {number(fall)} ns)")
    assert not misses, f"{cell}: {', '.join(misses)}"


# measured pulses

@pytest.mark.parametrize("cell", cells())
def test_committed_model_passes_the_pulses_that_the_cell_passes(cell, tmp_path):
    circuit = load(cell)
    timings = timing_of(circuit, read(LIBERTY), PULSES)
    for target, timing in timings.items():
        print(f"{cell} {circuit.function[target]} to {target}: delays {timing.rise_ns} and {timing.fall_ns} ns "
              f"from {LIBERTY.relative_to(ROOT)}, shortest pulses {timing.high_ns} ns high and {timing.low_ns} ns "
              f"low from {PULSES.relative_to(ROOT)}")
    judge(circuit, (ROOT / "cells" / "verilog" / f"{cell}.v").read_text(), timings, tmp_path, train=True)


# pdly4's pulses are several times shorter than its delays (Design review, row S4): a pulse of each
# polarity, twice the shortest that the cell passes at the last code, must come out whole at the first
# and the last code. Code 0 swallows longer high pulses than the last code does, so the pulses are
# twice, not 1.2 times, the measured ones.
@pytest.mark.parametrize("code", [0, 15])
@pytest.mark.parametrize("specify", [True, False], ids=["gspecify", "no_gspecify"])
def test_committed_pdly4_passes_a_pulse_shorter_than_the_last_codes_delay(code, specify, tmp_path):
    circuit = load("thadl_pdly4_1")
    timing = timing_of(circuit, read(LIBERTY), PULSES)["X"]
    rise, fall = timing.codes[code]
    high, low = picoseconds(2 * timing.high_ns), picoseconds(2 * timing.low_ns)
    last = timing.codes[-1]
    assert high < min(rise, last[0]) and low < min(fall, last[1])
    changes = [(10.0, 1), (10.0 + high, 0), (20.0, 1), (30.0, 0), (30.0 + low, 1)]
    events = simulate((ROOT / "cells" / "verilog" / "thadl_pdly4_1.v").read_text(), circuit.cell, changes,
                      tmp_path, specify, ("A", *SELECTS), ("X",), "A", circuit.code_of(code))["X"]
    print(f"code {code}, delays {rise} and {fall} ns, pulses of {high} and {low} ns: X {events}")
    assert events == [(picoseconds(fall), "0"), (picoseconds(10.0 + rise), "1"),
                      (picoseconds(10.0 + high + fall), "0"), (picoseconds(20.0 + rise), "1"),
                      (picoseconds(30.0 + fall), "0"), (picoseconds(30.0 + low + rise), "1")]


# made-up timing

@pytest.mark.parametrize("timing", MADE_UP, ids=["rise_above_fall", "rise_below_fall"])
def test_model_with_made_up_timing(timing, tmp_path):
    print(f"thadl_tgdly4_1: made-up delays {timing.rise_ns} and {timing.fall_ns} ns, "
          f"pulses {timing.high_ns} and {timing.low_ns} ns")
    circuit = load("thadl_tgdly4_1")
    judge(circuit, render(circuit, {"X": timing}), {"X": timing}, tmp_path)


# Each line gets timing of its own, the slower one first and then second, so a model that swaps or
# shares the lines' timing misses.
@pytest.mark.parametrize("first, second", [MADE_UP, MADE_UP[::-1]], ids=["x1_rise_above_fall", "x1_rise_below_fall"])
def test_two_line_model_with_made_up_timing(first, second, tmp_path):
    circuit = load("thadl_dlypair_1")
    timings = {"X1": first, "X2": second}
    for target, timing in timings.items():
        print(f"thadl_dlypair_1 {target}: made-up delays {timing.rise_ns} and {timing.fall_ns} ns, "
              f"pulses {timing.high_ns} and {timing.low_ns} ns")
    judge(circuit, render(circuit, timings), timings, tmp_path, train=True)


def test_two_line_model_with_the_lines_swapped_misses(tmp_path):
    circuit = load("thadl_dlypair_1")
    timings = {"X1": MADE_UP[0], "X2": MADE_UP[1]}
    with pytest.raises(AssertionError, match="X1 -gspecify single rising edge"):
        judge(circuit, render(circuit, {"X1": MADE_UP[1], "X2": MADE_UP[0]}), timings, tmp_path)


def test_specify_delays_are_the_liberty_values_as_written():
    text = render(load("thadl_hold_1"), {"X": Timing(1.88534, 1.9103, POINT, 1.249, 1.381, "made up")})
    print(text)
    assert "    (A => X) = (1.88534, 1.9103);" in text
    assert f"// Delays of the typical Liberty at {POINT}" in text
    assert "`timescale 1ns/1ps" in text and "`celldefine" in text


def test_each_line_has_its_own_path_and_filter():
    text = render(load("thadl_dlypair_1"), {"X1": Timing(0.336, 0.331, POINT, 0.272, 0.251, "made up"),
                                            "X2": Timing(0.338, 0.333, POINT, 0.274, 0.252, "made up")})
    print(text)
    assert "module thadl_dlypair_1 (X1, X2, A1, A2);" in text
    assert "    (A1 => X1) = (0.336, 0.331);\n    (A2 => X2) = (0.338, 0.333);\n" in text
    assert "  buf #(0.272, 0.251) filter_x1 (passed_x1, A1);" in text
    assert "  buf #(0.274, 0.252) filter_x2 (passed_x2, A2);" in text
    assert "  assign X1 = held_x1;" in text and "  assign X2 = held_x2;" in text


@pytest.mark.parametrize("timings, message", [
    ({"X1": timing()}, r"timing for \['X1'\], outputs are \['X1', 'X2'\]"),
    ({"X1": timing(), "X2": timing(), "X3": timing()}, r"timing for \['X1', 'X2', 'X3'\]"),
    (timing(), "outputs are"),
    ({"X1": timing(), "X2": timing(point="input transition 0.0186 ns, load 0.0234 pF")}, "different table points"),
], ids=["one_line_missing", "one_line_too_many", "not_by_output", "two_table_points"])
def test_two_line_timing_that_does_not_fit_fails(timings, message):
    with pytest.raises(VerilogError, match=message):
        render(load("thadl_dlypair_1"), timings)


@pytest.mark.parametrize("value, text", [(0.61234, "0.61234"), (1e-05, "0.00001"), (100.0, "100"), (2, "2")])
def test_numbers_are_plain_decimals(value, text):
    assert number(value) == text


@pytest.mark.parametrize("cell, assigns", [("thadl_tgdly4_1", ["  assign X = A;"]),
                                           ("thadl_dlypair_1", ["  assign X1 = A1;", "  assign X2 = A2;"])])
def test_zero_delay_view_without_timing_is_unchanged(cell, assigns):
    text = render(load(cell))
    assert all(line in text for line in assigns)
    assert "specify" not in text


def test_model_follows_a_in_steps_like_the_logic_check(tmp_path):
    timing = MADE_UP[0]
    changes = [(10.0 * (index + 1), level) for index, level in enumerate([1, 0, 1, 1, 0])]
    events = simulate(render(load("thadl_tgdly4_1"), {"X": timing}), "thadl_tgdly4_1", changes, tmp_path,
                      specify=False)["X"]
    print(events)
    levels = [next((level for time, level in reversed(events) if time < start + 10.0), None) for start, _ in changes]
    assert levels == [str(level) for _, level in changes]


# limits of the timing

@pytest.mark.parametrize("changes", [dict(high_ns=0.5), dict(low_ns=0.45), dict(high_ns=0.0501),
                                     dict(rise_ns=0.45, fall_ns=0.6999)])
def test_timing_at_each_limit_is_taken(changes):
    check(load("thadl_tgdly4_1"), "X", timing(**changes))


@pytest.mark.parametrize("changes, message", [
    (dict(high_ns=0.5001), "shortest high pulse, 0.5001 ns, is longer than the rise delay"),
    (dict(low_ns=0.4501), "shortest low pulse, 0.4501 ns, is longer than the fall delay"),
    (dict(high_ns=0.05), "differ by a shortest pulse or more"),
    (dict(rise_ns=0.45, fall_ns=0.7), "differ by a shortest pulse or more"),
])
def test_timing_just_past_each_limit_fails(changes, message):
    with pytest.raises(VerilogError, match=re.escape(message)):
        check(load("thadl_tgdly4_1"), "X", timing(**changes))


# A fault in the second line alone fails and names that line's arc
@pytest.mark.parametrize("changes, message", [
    (dict(high_ns=0.5001), "A2 to X2: the shortest high pulse, 0.5001 ns"),
    (dict(rise_ns=0.45, fall_ns=0.7), "A2 to X2: the rise and fall delays"),
    (dict(low_ns=None), "A2 to X2: low_ns is None"),
])
def test_second_line_just_past_a_limit_fails(changes, message):
    with pytest.raises(VerilogError, match=re.escape(message)):
        render(load("thadl_dlypair_1"), {"X1": timing(), "X2": timing(**changes)})


@pytest.mark.parametrize("changes", [dict(rise_ns=0.0), dict(fall_ns=-0.1), dict(high_ns=float("nan")),
                                     dict(low_ns=None), dict(rise_ns="0.5"), dict(high_ns=True)])
def test_garbled_timing_fails(changes):
    with pytest.raises(VerilogError, match="not a time in ns"):
        render(load("thadl_tgdly4_1"), {"X": timing(**changes)})


def test_cell_that_is_not_a_buffer_fails():
    circuit = load("thadl_tgdly4_1")
    circuit.function = {"X": "!A"}
    with pytest.raises(VerilogError, match="X = '!A' does not follow one input"):
        render(circuit, {"X": timing()})
    circuit.function, circuit.inputs = {"X": "A"}, ["A", "B"]
    with pytest.raises(VerilogError, match="input B drives 0 outputs"):
        render(circuit, {"X": timing()})


def test_two_outputs_of_one_input_fail():
    circuit = load("thadl_dlypair_1")
    circuit.function = {"X1": "A1", "X2": "A1"}
    with pytest.raises(VerilogError, match="input A1 drives 2 outputs"):
        render(circuit, {"X1": timing(), "X2": timing()})


# path delays in Icarus Verilog, which the model is built around

PATH = """`timescale 1ns/1ps
module probe (X, A);
  output X;
  input A;
  {body}
  specify
    (A => X) = (1.0, 1.0);
  endspecify
endmodule
"""

PROBE_CHANGES = [(10.0, 1), (20.0, 0), (30.0, 1), (30.6, 0), (40.0, 1), (41.2, 0)]


# Without -gspecify the path is dropped. With it, the path alone drops the 0.6 ns pulse, a shorter
# transport delay is absorbed, and a transport delay as long as the path gives a glitch of zero width,
# because the path counts from the last change of A and X takes the latest value when it runs out.
@pytest.mark.parametrize("body, specify, events", [
    ("buf (X, A);", False, [(10.0, "1"), (20.0, "0"), (30.0, "1"), (30.6, "0"), (40.0, "1"), (41.2, "0")]),
    ("buf (X, A);", True, [(1.0, "0"), (11.0, "1"), (21.0, "0"), (41.0, "1"), (42.2, "0")]),
    ("reg held; assign X = held; always @(A) held <= #0.5 A;", True,
     [(11.0, "1"), (21.0, "0"), (31.0, "1"), (31.6, "0"), (41.0, "1"), (42.2, "0")]),
    ("reg held; assign X = held; always @(A) held <= #1.0 A;", True,
     [(11.0, "1"), (21.0, "0"), (31.6, "1"), (31.6, "0"), (41.0, "1"), (42.2, "0")]),
    ("buf #(1.5) (X, A);", True, [(1.5, "0"), (11.5, "1"), (21.5, "0")]),
], ids=["no_specify", "path_alone", "transport_0p5_and_path", "transport_1p0_and_path", "gate_1p5_and_path"])
def test_icarus_path_delay(body, specify, events, tmp_path):
    seen = simulate(PATH.format(body=body), "probe", PROBE_CHANGES, tmp_path, specify)["X"]
    print(f"{body} {'-gspecify' if specify else 'no -gspecify'}: {seen}")
    assert seen == events


# delays from the Liberty

TABLE = '{kind} (t) {{ index_1 ("0.0186, {slew}"); index_2 ("0.001, 0.0234"); values ("1, 2", "3, {value}"); }}'


def arc(pin, function, related, value=4, slew="0.0966", fall=None):
    tables = TABLE.format(kind="cell_rise", slew=slew, value=value)
    if fall is not None:
        tables += " " + TABLE.format(kind="cell_fall", slew=slew, value=fall)
    return f'pin ({pin}) {{ function : "{function}"; timing () {{ related_pin : "{related}"; {tables} }} }}'


def pair(*pins):
    return parse(f"library (x) {{ cell (c) {{ {' '.join(pins)} }} }}").one("cell", "c")


def test_delay_is_the_table_entry_at_the_stated_point():
    assert table_value(pair(arc("X", "A", "A")), "cell_rise", (0.0966, 0.0234)) == 4


def test_delay_off_the_table_points_fails():
    with pytest.raises(VerilogError, match="no index point"):
        table_value(pair(arc("X", "A", "A", slew="0.1")), "cell_rise", (0.0966, 0.0234))


# the two lines given different delays in both orders, so a swap shows
@pytest.mark.parametrize("first, second", [(4, 5), (5, 4)])
def test_each_arc_reads_its_own_pin(first, second):
    group = pair(arc("X1", "A1", "A1", first), arc("X2", "A2", "A2", second))
    found = [table_value(group, "cell_rise", (0.0966, 0.0234), target, source)
             for target, source in (("X1", "A1"), ("X2", "A2"))]
    print(found)
    assert found == [first, second]


@pytest.mark.parametrize("pins, message", [
    ([arc("X1", "A1", "A1")], "0 groups pin \\(X2\\)"),
    ([arc("X1", "A1", "A1"), arc("X2", "A2", "A1")], "pin X2 has 0 timing groups from A2"),
    ([arc("X1", "A1", "A1"), arc("X2", "A1", "A2")], "the Liberty gives X2 = A1"),
    ([arc("X1", "A1", "A1"), arc("X2", "A2", "A2").replace("} } }", "} } timing () { related_pin : A2; } }")],
     "pin X2 has 2 timing groups from A2"),
], ids=["no_pin", "arc_from_the_other_input", "function_of_the_other_input", "two_arcs"])
def test_garbled_second_arc_fails(pins, message):
    with pytest.raises(VerilogError, match=message):
        table_value(pair(*pins), "cell_rise", (0.0966, 0.0234), "X2", "A2")


# pulses file

def pulse_table(cell, target, source, high=0.27, low=0.25):
    return f'[{cell}.{target}]\nhigh_ns = {high}\nlow_ns = {low}\ncorner = "typ_1p20V_25C"\ninput = "{source}"\n'


PAIR_ARCS = {"X1": "A1", "X2": "A2"}


@pytest.mark.parametrize("first, second", [(0.27, 0.28), (0.28, 0.27)])
def test_pulses_are_read_for_each_arc(first, second, tmp_path):
    path = tmp_path / "pulses.toml"
    path.write_text(pulse_table("c", "X2", "A2", high=second) + pulse_table("c", "X1", "A1", high=first))
    found = read_pulses(path, "c", PAIR_ARCS)
    print(found)
    assert found == {"X1": {"high_ns": first, "low_ns": 0.25}, "X2": {"high_ns": second, "low_ns": 0.25}}


@pytest.mark.parametrize("text, message", [
    (None, "no pulses file"),
    ("[c.X1\nhigh_ns = 1", "cannot be read"),
    (pulse_table("d", "X1", "A1"), "has no entry for c"),
    (pulse_table("c", "X1", "A1"), r"has no table \[c.X2\]"),
    ('[c]\nhigh_ns = 0.27\nlow_ns = 0.25\ninput = "A1"\n', r"entries \['high_ns', 'input', 'low_ns'\]"),
    (pulse_table("c", "X1", "A1") + pulse_table("c", "X2", "A1"), "c.X2.input is 'A1', not 'A2'"),
    (pulse_table("c", "X1", "A1") + pulse_table("c", "X2", "A2").replace('input = "A2"\n', ""),
     "c.X2.input is None"),
    (pulse_table("c", "X1", "A1") + pulse_table("c", "X2", "A2") + pulse_table("c", "X3", "A2"),
     r"entries \['X3'\]"),
    (pulse_table("c", "X1", "A1") + pulse_table("c", "X2", "A2", low='"0.25"'), "c.X2.low_ns is '0.25'"),
    (pulse_table("c", "X1", "A1") + pulse_table("c", "X2", "A2", high=0), "c.X2.high_ns is 0"),
    (pulse_table("c", "X1", "A1") + pulse_table("c", "X2", "A2", high="inf"), "c.X2.high_ns is inf"),
], ids=["missing", "garbled", "other_cell", "one_line_missing", "flat_table", "input_of_the_other_line",
        "no_input", "no_such_output", "text", "zero", "infinite"])
def test_missing_or_garbled_pulses_fail(text, message, tmp_path):
    path = tmp_path / "pulses.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(VerilogError, match=message):
        read_pulses(path, "c", PAIR_ARCS)


def test_timing_of_both_lines_from_small_files(tmp_path):
    library = parse("library (x) { cell (thadl_dlypair_1) { " + arc("X1", "A1", "A1", 0.5, fall=0.4)
                    + arc("X2", "A2", "A2", 0.55, fall=0.45) + " } }")
    path = tmp_path / "pulses.toml"
    path.write_text(pulse_table("thadl_dlypair_1", "X1", "A1", 0.2, 0.25)
                    + pulse_table("thadl_dlypair_1", "X2", "A2", 0.21, 0.26))
    found = timing_of(load("thadl_dlypair_1"), library, path)
    print(found)
    assert [(timing.rise_ns, timing.fall_ns, timing.high_ns, timing.low_ns) for timing in found.values()] == \
        [(0.5, 0.4, 0.2, 0.25), (0.55, 0.45, 0.21, 0.26)]
    assert list(found) == ["X1", "X2"]


# cells with select pins

CASE = ROOT / "tests" / "cases" / "pdly4"
CASE_LIBERTY = CASE / "thadl_typ_1p20V_25C.lib"
CASE_PULSES = CASE / "pulses.toml"
SELECTS = ("S0", "S1", "S2", "S3")


def case_timing(library=None):
    circuit = load("thadl_pdly4_1")
    return circuit, timing_of(circuit, library or read(CASE_LIBERTY), CASE_PULSES)


def code_group(library, code):
    """The timing group of one code of the case's thadl_pdly4_1."""
    levels = load("thadl_pdly4_1").code_of(code)
    pin = library.one("cell", "thadl_pdly4_1").one("pin", "X")
    return next(group for group in pin.find("timing")
                if group.attributes.get("when") == "&".join(("" if level else "!") + name
                                                            for name, level in levels.items()))


def test_select_model_from_the_case_has_a_path_for_each_code():
    circuit, timings = case_timing()
    text = render(circuit, timings)
    print(text)
    assert "module thadl_pdly4_1 (X, A, S0, S1, S2, S3);" in text
    assert "  input S3;" in text
    # code 0, code 5 and the unknown code at 0.0966 ns and 23.4 fF of the case
    assert "      4'b0000: begin rise = 0.53778; fall = 0.49778; end" in text
    assert "      4'b0101: begin rise = 0.83578; fall = 0.76578; end" in text
    assert "      default: begin rise = 1.40678; fall = 1.32078; end" in text
    assert ("    if (S0 == 1'b0 && S1 == 1'b0 && S2 == 1'b0 && S3 == 1'b0 && PATHS) (A => X) = (0.53778, 0.49778);"
            in text)
    assert ("    if (S0 == 1'b1 && S1 == 1'b0 && S2 == 1'b1 && S3 == 1'b0 && PATHS) (A => X) = (0.83578, 0.76578);"
            in text)
    assert text.count("(A => X)") == 16 and "ifnone" not in text and "  localparam PATHS = 1'b0;" in text
    assert "  buf #(0.3, 0.28) filter (passed, A);" in text
    assert "    line <= #(passed === 1'b1 ? rise - 0.3 : fall - 0.28) passed;" in text


@pytest.mark.parametrize("codes", [(0, 11), (11, 0), (7, 8)])
def test_select_model_delay_follows_the_code(codes, tmp_path):
    circuit, timings = case_timing()
    text = render(circuit, timings)
    delays = {}
    for code in codes:
        events = simulate(text, circuit.cell, [(10.0, 1), (20.0, 0)], tmp_path / f"code_{code}", True,
                          ("A", *SELECTS), ("X",), "A", circuit.code_of(code))["X"]
        rise, fall = timings["X"].codes[code]
        print(f"code {code}: X {events}, Liberty delays {rise} and {fall} ns")
        assert events == [(picoseconds(fall), "0"), (picoseconds(10.0 + rise), "1"), (picoseconds(20.0 + fall), "0")]
        delays[code] = (events[1][0] - 10.0, events[2][0] - 20.0)
    first, second = codes
    assert all((delays[second][edge] > delays[first][edge]) == (second > first) for edge in (0, 1))


# Icarus takes the ifnone path, the slowest code's, while a select pin is unknown
@pytest.mark.parametrize("pin", ["S0", "S3"])
def test_select_model_with_an_unknown_select_takes_the_slowest_delays(pin, tmp_path):
    circuit, timings = case_timing()
    events = simulate(render(circuit, timings), circuit.cell, [(10.0, 1), (20.0, 0)], tmp_path, True,
                      ("A", *SELECTS), ("X",), "A", {pin: "x"})["X"]
    rise, fall = timings["X"].rise_ns, timings["X"].fall_ns
    print(f"{pin} unknown: X {events}, delays without a code {rise} and {fall} ns")
    assert events == [(picoseconds(fall), "0"), (picoseconds(10.0 + rise), "1"), (picoseconds(20.0 + fall), "0")]


@pytest.mark.parametrize("code", [0, 5, 15])
def test_select_model_without_the_timing_of_one_code_fails(code):
    library = read(CASE_LIBERTY)
    pin = library.one("cell", "thadl_pdly4_1").one("pin", "X")
    pin.groups.remove(code_group(library, code))
    with pytest.raises(VerilogError, match=rf"0 timing groups from A when \S+, one expected \(the timing of "
                                           rf"code {code}\)"):
        case_timing(library)


def test_select_model_with_a_code_twice_fails():
    library = read(CASE_LIBERTY)
    pin = library.one("cell", "thadl_pdly4_1").one("pin", "X")
    pin.groups.append(code_group(library, 9))
    with pytest.raises(VerilogError, match=r"2 timing groups from A when S0&!S1&!S2&S3, one expected \(the timing "
                                           r"of code 9\)"):
        case_timing(library)


@pytest.mark.parametrize("key, value, message", [
    ("when", "S0|S1", "'S0|S1' is no pin or negated pin"),
    ("when", "S0&!S0&S1&S2", "names S0 twice"),
    ("sdf_cond", "S0==1'b1 && S1==1'b0 && S2==1'b0 && S3==1'b1", "code 3: sdf_cond .* differs from when"),
    ("sdf_cond", "S0==1 && S1==1'b1 && S2==1'b0 && S3==1'b0", "'S0==1' is no pin==1'b0 or pin==1'b1"),
    ("sdf_cond", None, "has no sdf_cond"),
], ids=["when_or", "when_twice", "sdf_cond_of_another_code", "sdf_cond_garbled", "sdf_cond_missing"])
def test_select_model_with_a_garbled_condition_fails(key, value, message):
    library = read(CASE_LIBERTY)
    group = code_group(library, 3)
    if value is None:
        del group.attributes[key]
    else:
        group.attributes[key] = value
    with pytest.raises(VerilogError, match=message):
        case_timing(library)


def test_select_model_of_a_garbled_liberty_fails(tmp_path, capsys):
    text = CASE_LIBERTY.read_text().replace('when : "S0&S1&!S2&!S3";', 'when : "S0&S1&!S2&!S3"', 1)
    (tmp_path / "thadl_typ_1p20V_25C.lib").write_text(text)
    code = main_verilog(["thadl_pdly4_1", "--lib", str(tmp_path / "thadl_typ_1p20V_25C.lib"), "--pulses",
                         str(CASE_PULSES), "--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    print(err)
    assert code == 1 and "verilog: FAILED" in err and "expected ';'" in err
    assert not (tmp_path / "out").exists()


# A code may be as slow as the path without a code, which is the slowest code's, and no slower
@pytest.mark.parametrize("edge, extra, fails", [(0, 0.0, False), (0, 0.0001, True), (1, 0.0, False),
                                                (1, 0.0001, True)])
def test_code_slower_than_the_path_without_a_code_fails(edge, extra, fails):
    circuit, timings = case_timing()
    given = timings["X"]
    codes = list(given.codes)
    slowest = (given.rise_ns, given.fall_ns)
    codes[14] = tuple(slowest[index] + (extra if index == edge else 0.0) for index in (0, 1))
    changed = Timing(given.rise_ns, given.fall_ns, given.point, given.high_ns, given.low_ns, given.pulses,
                     tuple(codes))
    if fails:
        with pytest.raises(VerilogError, match=f"delay of code 14, .* is longer than the .* ns of the arc without "
                                               f"a code"):
            check(circuit, "X", changed)
    else:
        check(circuit, "X", changed)


@pytest.mark.parametrize("changes, message", [
    (dict(codes=()), r"delays of 0 codes, the select pins \(S0, S1, S2, S3\) give 16"),
    (dict(high_ns=0.5379), "at code 0: the shortest high pulse, 0.5379 ns, is longer than the rise delay of 0.53778"),
], ids=["no_codes", "pulse_longer_than_code_0"])
def test_select_timing_that_does_not_fit_fails(changes, message):
    circuit, timings = case_timing()
    values = {name: getattr(timings["X"], name) for name in Timing.__dataclass_fields__} | changes
    with pytest.raises(VerilogError, match=message):
        check(circuit, "X", Timing(**values))


def test_cell_without_select_pins_takes_no_codes():
    with pytest.raises(VerilogError, match=r"delays of 1 codes, the select pins \(none\) give 0"):
        check(load("thadl_tgdly4_1"), "X", timing(codes=((0.5, 0.45),)))


# The models of the cells without select pins are those committed, from the committed Liberty and pulses
@pytest.mark.parametrize("cell", ["thadl_tgdly4_1", "thadl_hold_1", "thadl_dlypair_1"])
def test_models_without_select_pins_are_unchanged(cell):
    circuit = load(cell)
    text = render(circuit, timing_of(circuit, read(LIBERTY), ROOT / "cells" / "bench" / "pulses.toml"))
    assert text == (ROOT / "cells" / "verilog" / f"{cell}.v").read_text()


# windows of the select pins

def run_bench(text, cell, steps, folder, specify, levels):
    """(X's changes, the lines that the model printed) while the inputs take steps [(ns, pin, level)]."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.v").write_text(text)
    pins = ("A", *SELECTS)
    lines, now = [], 0.0
    for time, pin, level in sorted(steps):
        lines.append(f"    #{time - now:.3f} {pin.lower()} = 1'b{level};")
        now = time
    (folder / "bench.v").write_text("\n".join([
        "`timescale 1ns/1ps", "module bench;",
        *(f"  reg {pin.lower()} = 1'b{levels.get(pin, 0)};" for pin in pins),
        "  wire x;",
        f"  {cell} dut (.X(x), {', '.join(f'.{pin}({pin.lower()})' for pin in pins)});",
        '  always @(x) $display("X %0.3f %b", $realtime, x);',
        "  initial begin", *lines, f"    #{GAP_NS:.3f} $finish;", "  end", "endmodule", ""]))
    subprocess.run(["iverilog", "-g2012", "-Wall", *(["-gspecify"] if specify else []), "-o", "bench.vvp",
                    f"{cell}.v", "bench.v"], cwd=folder, check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True,
                            text=True).stdout.splitlines()
    events = [(float(found[2]), found[3]) for found in map(EVENT.match, output) if found and found[1] == "X"]
    return events, [line for line in output if "inside its window" in line]


# The case's windows at 0.0966 ns: S3 rising 0.5 to 1.1 ns after A rises and 0.45 to 1.05 ns after it
# falls, and S2 rising 0.4 to 0.6 ns after A falls. A change 1 ps inside a limit is flagged, 1 ps
# outside it is not.
@pytest.mark.parametrize("pin, a_level, after, flagged", [
    ("S3", 1, 0.499, False), ("S3", 1, 0.501, True), ("S3", 1, 0.8, True), ("S3", 1, 1.099, True),
    ("S3", 1, 1.101, False), ("S3", 0, 0.449, False), ("S3", 0, 0.451, True), ("S3", 0, 1.049, True),
    ("S3", 0, 1.051, False), ("S2", 0, 0.5, True), ("S2", 1, 0.5, False), ("S1", 1, 0.8, False),
])
@pytest.mark.parametrize("specify", [True, False], ids=["gspecify", "no_gspecify"])
def test_select_change_inside_its_window_is_flagged(pin, a_level, after, flagged, specify, tmp_path):
    circuit, timings = case_timing()
    levels = {"A": 1 - a_level}
    events, flags = run_bench(render(circuit, timings), circuit.cell, [(10.0, "A", a_level), (10.0 + after, pin, 1)],
                              tmp_path, specify, levels)
    print(f"{pin} rises {after} ns after A goes to {a_level}: {flags or 'not flagged'}, X {events}")
    edge = "rose" if a_level else "fell"
    assert flags == ([f"bench.dut: {pin} rose {after:.3f} ns after A {edge}, inside its window of "
                      f"{'0.5 to 1.1' if (pin, a_level) == ('S3', 1) else '0.45 to 1.05' if pin == 'S3' else '0.4 to 0.6'}"
                      f" ns"] if flagged else [])


# A flagged change makes X unknown until the slowest code's edge would have come out, where X takes A
def test_x_is_unknown_after_a_flagged_change(tmp_path):
    circuit, timings = case_timing()
    events, flags = run_bench(render(circuit, timings), circuit.cell, [(10.0, "A", 1), (10.8, "S3", 1)], tmp_path,
                              True, {})
    print(flags, events)
    rise = timings["X"].codes[0][0]
    assert len(flags) == 1
    assert events == [(picoseconds(timings["X"].codes[0][1]), "0"), (picoseconds(10.0 + rise), "1"), (10.8, "x"),
                      (picoseconds(10.0 + timings["X"].rise_ns), "1")]


# A flagged change that comes before the present code's edge: that edge is still in the delay line and
# must not end the unknown X. On the committed model at code 0, S2 rises 0.9 ns after A rises, inside
# its window and before code 0's edge; X is unknown until 10 ns + the slowest code's rise delay.
@pytest.mark.parametrize("specify", [True, False], ids=["gspecify", "no_gspecify"])
def test_committed_pdly4_x_stays_unknown_past_the_present_codes_edge(specify, tmp_path):
    circuit = load("thadl_pdly4_1")
    timing = timing_of(circuit, read(LIBERTY), ROOT / "cells" / "bench" / "pulses.toml")["X"]
    assert timing.codes[0][0] > 0.9
    events, flags = run_bench((ROOT / "cells" / "verilog" / "thadl_pdly4_1.v").read_text(), circuit.cell,
                              [(10.0, "A", 1), (10.9, "S2", 1)], tmp_path, specify, {})
    print(flags, events)
    assert len(flags) == 1
    assert events == [(picoseconds(timing.codes[0][1]), "0"), (10.9, "x"), (picoseconds(10.0 + timing.rise_ns), "1")]


# The same on the case model, after each edge of A: S3 rises 0.52 ns after A rises (code 0's rise is
# 0.53778 ns) and S2 rises 0.45 ns after A falls (code 0's fall is 0.49778 ns)
@pytest.mark.parametrize("a_level, pin, after", [(1, "S3", 0.52), (0, "S2", 0.45)], ids=["a_rises", "a_falls"])
@pytest.mark.parametrize("specify", [True, False], ids=["gspecify", "no_gspecify"])
def test_x_stays_unknown_past_the_present_codes_edge(a_level, pin, after, specify, tmp_path):
    circuit, timings = case_timing()
    timing = timings["X"]
    first, slowest = (timing.codes[0][1], timing.rise_ns) if a_level else (timing.codes[0][0], timing.fall_ns)
    assert after < timing.codes[0][1 - a_level]
    events, flags = run_bench(render(circuit, timings), circuit.cell, [(10.0, "A", a_level), (10.0 + after, pin, 1)],
                              tmp_path, specify, {"A": 1 - a_level})
    print(flags, events)
    assert len(flags) == 1
    assert events == [(picoseconds(first), str(1 - a_level)), (picoseconds(10.0 + after), "x"),
                      (picoseconds(10.0 + slowest), str(a_level))]


# Two flagged changes after the two edges of a pulse on A that the filter drops, A rising at 10 ns and
# falling at 10.1 ns: S3 rises inside its window after the rise (0.5 to 1.1 ns) and before its window
# after the fall (0.45 ns), and S2 rises inside its window after the fall (0.4 to 0.6 ns). X stays
# unknown until the later of the two ends (the fall's, 10.1 + 1.32078 ns, against the rise's,
# 10 + 1.40678 ns), whichever change comes first.
@pytest.mark.parametrize("steps", [
    [(10.52, "S3", 1), (10.55, "S2", 1)],
    [(10.51, "S2", 1), (10.53, "S3", 1)],
], ids=["later_end_flagged_last", "later_end_flagged_first"])
def test_x_stays_unknown_until_the_latest_end_of_two_flagged_changes(steps, tmp_path):
    circuit, timings = case_timing()
    timing = timings["X"]
    assert 10.1 + timing.fall_ns > 10.0 + timing.rise_ns
    events, flags = run_bench(render(circuit, timings), circuit.cell,
                              [(10.0, "A", 1), (10.1, "A", 0), *steps], tmp_path, True, {})
    print(flags, events)
    assert len(flags) == 2
    assert events == [(picoseconds(timing.codes[0][1]), "0"), (steps[0][0], "x"),
                      (picoseconds(10.1 + timing.fall_ns), "0")]


# The window check times a change from the latest edge of A of each sense alone. On the committed model
# at code 0, A rises at 10 ns, falls at 10.3 ns and rises again at 10.5 ns (pulses that pass the filter),
# and S3 rises at 11.0 ns: 1.0 ns after the first rise, inside S3's window of 0.922 to 1.869 ns while
# that edge is still in the cell, but 0.5 ns after the second rise and 0.7 ns after the fall, outside
# both of their windows. The change should be flagged; the model does not flag it (a listed miss).
@pytest.mark.xfail(strict=True, reason="the window check times a select change from the latest edge of A "
                                       "of each sense only, not from earlier edges still in the cell")
def test_change_inside_the_window_of_an_earlier_edge_still_in_the_cell_is_flagged(tmp_path):
    circuit = load("thadl_pdly4_1")
    events, flags = run_bench((ROOT / "cells" / "verilog" / "thadl_pdly4_1.v").read_text(), circuit.cell,
                              [(10.0, "A", 1), (10.3, "A", 0), (10.5, "A", 1), (11.0, "S3", 1)], tmp_path, True, {})
    print(flags, events)
    assert len(flags) == 1


def test_select_model_holds_the_checks_for_other_simulators():
    circuit, timings = case_timing()
    text = render(circuit, timings)
    print(text)
    assert "    $setuphold(posedge A, posedge S3, -0.5, 1.1);" in text
    assert "    $setuphold(negedge A, posedge S3, -0.45, 1.05);" in text
    assert "    $setuphold(negedge A, posedge S2, -0.4, 0.6);" in text
    assert text.count("$setuphold") == 3


def test_windows_are_read_at_the_point_of_the_delays():
    _, timings = case_timing()
    found = {(window.pin, window.input_edge, window.pin_edge): (window.start, window.end)
             for window in timings["X"].windows}
    assert found == {("S3", "rise", "rise"): (0.5, 1.1), ("S3", "fall", "rise"): (0.45, 1.05),
                     ("S2", "fall", "rise"): (0.4, 0.6)}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("timing_type : non_seq_hold_falling;", "timing_type : combinational;", 1),
     "select pin S2 has a timing group combinational from A"),
    (lambda text: text.replace('timing_type : non_seq_hold_rising;', 'timing_type : non_seq_setup_rising;', 1),
     "select pin S3 has two non_seq_setup_rising groups"),
    (lambda text: text.replace('related_pin : "A";\n        timing_type : non_seq_hold_rising;',
                               'related_pin : "S0";\n        timing_type : non_seq_hold_rising;', 1),
     "select pin S3 has a timing group non_seq_hold_rising from S0"),
    (lambda text: text.replace("timing_type : non_seq_hold_falling;", "timing_type : non_seq_hold_rising;", 1),
     "select pin S2 has a hold on the rising edge of A without a setup"),
    (lambda text: text.replace('index_1 ("0.0186, 0.0966, 0.174, 0.3294, 2.5074");\n          values ("-0.4766',
                               'index_1 ("0.0186, 0.097, 0.174, 0.3294, 2.5074");\n          values ("-0.4766', 1),
     "rise_constraint of S3 has no index point at 0.0966 ns"),
    (lambda text: text.replace('values ("-0.4766, -0.5, -0.52322, -0.56984, -1.22324");',
                               'values ("-0.4766, -0.5, -0.52322, -0.56984");', 1), "4 values for 5 index points"),
], ids=["delay_arc", "two_setups", "other_reference", "setup_without_hold", "off_the_point", "short_table"])
def test_garbled_checks_of_a_select_pin_fail(change, message, tmp_path):
    text = change(CASE_LIBERTY.read_text())
    assert text != CASE_LIBERTY.read_text()
    (tmp_path / "case.lib").write_text(text)
    with pytest.raises(VerilogError, match=message):
        case_timing(read(tmp_path / "case.lib"))


def window(**changes):
    from thadl.views.verilog import Window
    return Window(**(dict(pin="S3", input_edge="rise", pin_edge="rise", start=0.5, end=1.1) | changes))


# A window ends before the slowest code's delay of its edge (1.40678 ns rising in the case), and no later
@pytest.mark.parametrize("changes, message", [
    (dict(end=1.40678), "ends at 1.40678 ns, not before the slowest code's delay of 1.40678 ns"),
    (dict(start=0.0), "runs from 0.0 to 1.1 ns"),
    (dict(start=1.2), "runs from 1.2 to 1.1 ns"),
    (dict(pin="A"), "A is no select pin"),
    (dict(pin_edge="up"), "the edges are rise or fall"),
], ids=["end_at_the_slowest_delay", "start_at_the_edge", "start_after_end", "not_a_select_pin", "garbled_edge"])
def test_window_that_does_not_fit_fails(changes, message):
    circuit, timings = case_timing()
    given = timings["X"]
    with pytest.raises(VerilogError, match=re.escape(message)):
        check(circuit, "X", Timing(**({name: getattr(given, name) for name in Timing.__dataclass_fields__}
                                      | dict(windows=(window(**changes),)))))


def test_window_just_before_the_slowest_delay_is_taken():
    circuit, timings = case_timing()
    given = timings["X"]
    check(circuit, "X", Timing(**({name: getattr(given, name) for name in Timing.__dataclass_fields__}
                                  | dict(windows=(window(end=1.40677),)))))


def test_window_given_twice_fails():
    circuit, timings = case_timing()
    given = timings["X"]
    with pytest.raises(VerilogError, match="is given twice"):
        check(circuit, "X", Timing(**({name: getattr(given, name) for name in Timing.__dataclass_fields__}
                                      | dict(windows=(window(), window(end=1.0))))))
