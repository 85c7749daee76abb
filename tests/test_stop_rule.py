"""Stop rule of the transient decks, on ngspice"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thadl import spice
from thadl.char import characterise, pulse

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# last point of A's drive in ps: that of the pulse deck's 4.1 ns pulse, and one off the 1 ps grid
BREAKPOINTS = (4461.0, 400.3)
COUNTS = (3500, 5999, 6500, 8000)
# stop past the breakpoint's grid, in steps: on it (the rule), just off it, and half a step off
PHASES = (0.0, 0.001, -0.001, 0.5)
RULE_PHASES = (0.0, 0.001, -0.001)

# (deck, step, stop) that fail though the rule says they pass; none so far
MISSES = set()


def tran_steps(text):
    """(step, maximum step) in ps of every tran line of a deck."""
    found = []
    for step, maximum in re.findall(r"^\s*\.?tran\s+(\d+)p\s+\S+(?:\s+\S+\s+(\d+)p)?\s*$", text, re.M):
        found.append((int(step), int(maximum or step)))
    if not found:
        raise AssertionError("the deck has no tran line with steps in ps")
    return found


def project_steps():
    """Every (step, maximum step) in ps that a deck of the project runs with."""
    found = {(pulse.STEP_PS, pulse.STEP_PS),
             (round(characterise.STEP_NS * 1000), round(characterise.MAX_STEP_NS * 1000))}
    for deck in ("delay_cells.sp", "ring_jitter.sp"):
        found |= set(tran_steps((ROOT / "benches" / deck).read_text()))
    return sorted(found)


STEPS = project_steps()


def deck(kind, step, stop, breakpoint):
    """A ramp up and down on A ending at the breakpoint, into one resistor or the kit's sg13g2_buf_1."""
    load = {"resistor": "R1 a 0 1k",
            "buffer": f".include {Path(os.environ['PDK_ROOT']) / KIT_SPICE}\nX1 x a vdd 0 sg13g2_buf_1\nC1 x 0 23.4f"}
    return (f"stop rule: {kind}, steps of {step[0]} and {step[1]} ps, stop at {stop:.6f} ps\n"
            ".lib cornerMOSlv.lib mos_tt\n"
            "Vdd vdd 0 1.2\n"
            f"Va a 0 pwl(0 0 100p 0 {breakpoint - 161:.6f}p 1.2 {breakpoint:.6f}p 0)\n"
            f"{load[kind]}\n"
            f".tran {step[0]}p {stop:.6f}p 0 {step[1]}p\n"
            ".control\nrun\n.endc\n.end\n")


def cases():
    found = []
    for step in STEPS:
        for breakpoint in BREAKPOINTS:
            for count in COUNTS:
                # the rule's stop for a run that must reach a third of a step short of count steps
                on_grid = spice.stop_time(breakpoint, breakpoint + (count - 0.3) * step[1], step[1])
                for phase in PHASES:
                    for kind in ("resistor", "buffer"):
                        found.append((kind, step, round(on_grid + phase * step[1], 6), breakpoint, phase))
    return found


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """{case: None when ngspice ended, else its fault}, one run a case, as many at once as there are cores."""
    folder = tmp_path_factory.mktemp("stop_rule")
    found = {}

    def run(case):
        kind, step, stop, breakpoint, _ = case
        name = f"{kind}_{step[0]}_{step[1]}_{stop:.6f}".replace(".", "p")
        path = folder / f"{name}.sp"
        path.write_text(deck(kind, step, stop, breakpoint))
        try:
            spice.run(path, folder / name)
        except spice.SpiceError as error:
            return case, str(error)
        return case, None

    todo = cases()
    workers = spice.cores()
    print(f"stop rule: {len(todo)} ngspice runs, {workers} at once")
    with ThreadPoolExecutor(workers) as pool:
        for case, fault in pool.map(run, todo):
            found[case] = fault
            kind, step, stop, breakpoint, phase = case
            print(f"  {kind:8} steps {step[0]}/{step[1]} ps, breakpoint {breakpoint:g} ps, stop {stop:.3f} ps "
                  f"(phase {phase:+g}): {'ended' if fault is None else fault}")
    return found


def test_every_step_of_the_project_is_tried():
    print("steps (step, maximum step) in ps:", STEPS)
    assert (1, 1) in STEPS and (1, 5) in STEPS and (2, 2) in STEPS and (2, 5) in STEPS


def test_at_least_twenty_stop_times_for_each_step():
    for step in STEPS:
        stops = {case[2] for case in cases() if case[1] == step}
        assert len(stops) >= 20


def test_stop_on_or_just_off_the_breakpoint_grid_ends(outcomes):
    failed = {(kind, step, stop) for (kind, step, stop, _, phase), fault in outcomes.items()
              if phase in RULE_PHASES and fault is not None}
    print("failed:", sorted(failed), "listed misses:", sorted(MISSES))
    assert failed == MISSES


def test_resistor_deck_ends_at_every_stop(outcomes):
    # a linear deck converges on any remainder, so it cannot show the hazard alone
    assert [case for case, fault in outcomes.items() if case[0] == "resistor" and fault is not None] == []


def test_buffer_deck_shows_the_hazard_half_a_step_off(outcomes):
    for step in STEPS:
        faults = [fault for (kind, other, _, _, phase), fault in outcomes.items()
                  if kind == "buffer" and other == step and phase == 0.5 and fault is not None]
        print(f"steps {step}: {len(faults)} of {len(BREAKPOINTS) * len(COUNTS)} half-step stops failed")
        assert faults and all("Timestep too small" in fault for fault in faults)


# the rule itself

@pytest.mark.parametrize("needed, count", [(4461 + 6000, 6000), (4461 + 6000.001, 6001), (4461 + 5999.999, 6000),
                                           (4461, 0)])
def test_stop_is_the_first_grid_point_that_reaches_the_need(needed, count):
    assert spice.stop_time(4461, needed, 1) == pytest.approx(4461 + count)


def test_stop_on_a_grid_off_the_absolute_one():
    assert spice.stop_time(400.3, 10000, 5) == pytest.approx(400.3 + 1920 * 5)


@pytest.mark.parametrize("breakpoint, needed, step, words", [
    (4461, 4460, 1, "before the last breakpoint"), (0, 10, 0, "not above zero"), (0, 10, -1, "not above zero"),
    (0, float("nan"), 1, "before the last breakpoint")])
def test_impossible_stop_fails(breakpoint, needed, step, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.stop_time(breakpoint, needed, step)
