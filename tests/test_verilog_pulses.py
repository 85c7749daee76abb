"""Verilog models in Icarus Verilog: delays and pulses"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from thadl.char import pulse
from thadl.circuits import load
from thadl.views.verilog import Timing, VerilogError, check, number, render

ROOT = Path(__file__).resolve().parent.parent
PULSES = ROOT / "build" / "char" / "pulses.toml"
CELLS = ["thadl_tgdly4_1", "thadl_hold_1"]
POINT = "input transition 0.0966 ns, load 0.0234 pF"
GAP_NS = 10.0
EVENT = re.compile(r"^X (\d+\.\d{3}) ([01xz])$")

# made-up timing, with rise above fall and below it
MADE_UP = [Timing(0.5, 0.45, POINT, 0.2, 0.25, "made up"), Timing(0.45, 0.5, POINT, 0.25, 0.2, "made up")]


def picoseconds(value):
    return round(value, 3)


def simulate(text, cell, changes, folder, specify):
    """X's changes [(ns, level)] while A takes changes [(ns, level)], from A = 0 at time 0."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.v").write_text(text)
    steps, now = [], 0.0
    for time, level in changes:
        steps.append(f"    #{time - now:.3f} a = 1'b{level};")
        now = time
    (folder / "bench.v").write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg a = 1'b0;",
        "  wire x;",
        f"  {cell} dut (.X(x), .A(a));",
        '  always @(x) $display("X %0.3f %b", $realtime, x);',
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
    events = []
    for line in output.splitlines():
        if line.startswith("X "):
            found = EVENT.match(line)
            assert found, f"unread line from the bench: {line!r}"
            events.append((float(found[1]), found[2]))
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


def judge(cell, text, timing, folder, train=False):
    """Run the bench with and without -gspecify and compare X, window by window."""
    windows = stimulus(timing, train)
    changes = [change for edges, _, _ in windows.values() for change in edges]
    misses = []
    for specify, (rise, fall), what in ((True, (timing.rise_ns, timing.fall_ns), "the specify delays"),
                                        (False, (timing.high_ns, timing.low_ns), "the filter delays")):
        mode = "-gspecify" if specify else "no -gspecify"
        events = simulate(text, cell, changes, folder / mode.replace(" ", "_"), specify)
        expected = expected_events(windows, rise, fall, fall)
        starts = [("start", 0.0)] + [(name, start) for name, (_, _, start) in windows.items()]
        for (name, start), (_, end) in zip(starts, starts[1:] + [(None, math.inf)]):
            seen = [event for event in events if start <= event[0] < end]
            verdict = "as expected" if seen == expected[name] else f"MISS, expected {expected[name]}"
            print(f"  {cell} {mode}, {name}: X {seen or 'stays'} {verdict}")
            if seen != expected[name]:
                misses.append(f"{mode} {name}")
        print(f"  {cell} {mode}: edges after {what} ({number(rise)}, {number(fall)} ns)")
    assert not misses, f"{cell}: {', '.join(misses)}"


# measured pulses

# The delays of the longest pulses' runs stand in for the typical Liberty, which is not written yet.
# The train is exact only where the shortest high and low pulses add up to the delays or more, as here.
@pytest.mark.parametrize("cell", CELLS)
def test_model_passes_the_pulses_that_the_cell_passes(cell, tmp_path):
    found = pulse.read(PULSES, cell)
    timing = Timing(found["rise_delay_ns"], found["fall_delay_ns"], POINT, found["high_ns"], found["low_ns"],
                    "typ_1p20V_25C, extracted netlist")
    print(f"{cell}: delays {timing.rise_ns} and {timing.fall_ns} ns, shortest pulses {timing.high_ns} ns high "
          f"and {timing.low_ns} ns low, from {PULSES.relative_to(ROOT)}")
    judge(cell, render(load(cell), timing), timing, tmp_path, train=True)


# made-up timing

@pytest.mark.parametrize("timing", MADE_UP, ids=["rise_above_fall", "rise_below_fall"])
def test_model_with_made_up_timing(timing, tmp_path):
    print(f"thadl_tgdly4_1: made-up delays {timing.rise_ns} and {timing.fall_ns} ns, "
          f"pulses {timing.high_ns} and {timing.low_ns} ns")
    judge("thadl_tgdly4_1", render(load("thadl_tgdly4_1"), timing), timing, tmp_path)


def test_specify_delays_are_the_liberty_values_as_written():
    text = render(load("thadl_hold_1"), Timing(1.88534, 1.9103, POINT, 1.249, 1.381, "made up"))
    print(text)
    assert "    (A => X) = (1.88534, 1.9103);" in text
    assert f"// Delays of the typical Liberty at {POINT}" in text
    assert "`timescale 1ns/1ps" in text and "`celldefine" in text


@pytest.mark.parametrize("value, text", [(0.61234, "0.61234"), (1e-05, "0.00001"), (100.0, "100"), (2, "2")])
def test_numbers_are_plain_decimals(value, text):
    assert number(value) == text


def test_zero_delay_view_without_timing_is_unchanged():
    text = render(load("thadl_tgdly4_1"))
    assert "  assign X = A;" in text
    assert "specify" not in text


def test_model_follows_a_in_steps_like_the_logic_check(tmp_path):
    timing = MADE_UP[0]
    changes = [(10.0 * (index + 1), level) for index, level in enumerate([1, 0, 1, 1, 0])]
    events = simulate(render(load("thadl_tgdly4_1"), timing), "thadl_tgdly4_1", changes, tmp_path, specify=False)
    print(events)
    levels = [next((level for time, level in reversed(events) if time < start + 10.0), None) for start, _ in changes]
    assert levels == [str(level) for _, level in changes]


# limits of the timing

def timing(**changes):
    values = dict(rise_ns=0.5, fall_ns=0.45, point=POINT, high_ns=0.2, low_ns=0.25, pulses="made up")
    return Timing(**(values | changes))


@pytest.mark.parametrize("changes", [dict(high_ns=0.5), dict(low_ns=0.45), dict(high_ns=0.0501),
                                     dict(rise_ns=0.45, fall_ns=0.6999)])
def test_timing_at_each_limit_is_taken(changes):
    check(load("thadl_tgdly4_1"), timing(**changes))


@pytest.mark.parametrize("changes, message", [
    (dict(high_ns=0.5001), "shortest high pulse, 0.5001 ns, is longer than the rise delay"),
    (dict(low_ns=0.4501), "shortest low pulse, 0.4501 ns, is longer than the fall delay"),
    (dict(high_ns=0.05), "differ by a shortest pulse or more"),
    (dict(rise_ns=0.45, fall_ns=0.7), "differ by a shortest pulse or more"),
])
def test_timing_just_past_each_limit_fails(changes, message):
    with pytest.raises(VerilogError, match=re.escape(message)):
        check(load("thadl_tgdly4_1"), timing(**changes))


@pytest.mark.parametrize("changes", [dict(rise_ns=0.0), dict(fall_ns=-0.1), dict(high_ns=float("nan")),
                                     dict(low_ns=None), dict(rise_ns="0.5"), dict(high_ns=True)])
def test_garbled_timing_fails(changes):
    with pytest.raises(VerilogError, match="not a time in ns"):
        render(load("thadl_tgdly4_1"), timing(**changes))


def test_cell_that_is_not_a_buffer_fails():
    circuit = load("thadl_tgdly4_1")
    circuit.function = {"X": "!A"}
    with pytest.raises(VerilogError, match="needs X = A"):
        render(circuit, timing())
    circuit.function, circuit.inputs = {"X": "A"}, ["A", "B"]
    with pytest.raises(VerilogError, match="one input and one output"):
        render(circuit, timing())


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
    seen = simulate(PATH.format(body=body), "probe", PROBE_CHANGES, tmp_path, specify)
    print(f"{body} {'-gspecify' if specify else 'no -gspecify'}: {seen}")
    assert seen == events
