"""Runs of the pass-gate decks"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from thadl import spice

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "study" / "passgate"

SETTLED_SHARE = 0.02
# "name = value" of an echo, and "name   =  value targ= ... trig= ..." of a .meas
VALUE = re.compile(r"^(\w+)\s+=\s+(\S+)(?:\s+targ=.*)?$", re.M)


class StudyError(Exception):
    pass


def say(text):
    print(text, flush=True)


@dataclass
class Run:
    """One deck at one corner, in a run folder of its own."""
    deck: str
    corner: str
    folder: Path
    files: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)


def corner_text(corner):
    return "\n".join([f"* {corner.name}"] + corner.header()) + "\n"


def read_values(text, source):
    """{name: number} of the lines 'name = number' that a deck echoes."""
    values = {}
    for name, word in VALUE.findall(text):
        try:
            number = float(word)
        except ValueError:
            raise StudyError(f"{source}: {name} is {word!r}, not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{source}: {name} is {word}")
        if name in values and values[name] != number:
            raise StudyError(f"{source}: {name} is printed twice, as {values[name]:g} and {word}")
        values[name] = number
    return values


def run_one(run):
    deck = DECKS / run.deck
    if not deck.is_file():
        raise StudyError(f"no deck {deck}")
    files = {"devices.spice": (DECKS / "devices.spice").read_text(), **run.files}
    try:
        spice.run(deck, run.folder, files)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    run.values = read_values((run.folder / "ngspice.log").read_text(errors="replace"), run.folder)
    return run


def run_all(runs, jobs):
    """Every run, at most `jobs` at once; the first failure stops the rest."""
    done = []

    def one(run):
        run_one(run)
        done.append(run)
        say(f"  [{len(done):2d}/{len(runs)}] {run.corner} {run.deck}: done")
        return run

    return spice.run_each(runs, one, jobs)


def need(values, name, source):
    if name not in values:
        raise StudyError(f"{source}: the log has no line '{name} = number'")
    return values[name]
