"""Figures of the sign-off benches, computed from what their decks print"""

import time
from pathlib import Path

from thadl import spice


class BenchError(Exception):
    pass


def run_folder(environ):
    """The run's folder that signoff gives a bench's script in SIGNOFF_DIR."""
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; signoff sets it for a bench's post script or command")
    return Path(folder)


def given_file(environ, name):
    """A file that signoff gives a bench's command, such as SIGNOFF_HEADER or SIGNOFF_NETLIST."""
    value = environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a bench given as a command")
    path = Path(value)
    if not path.is_file():
        raise BenchError(f"{name} names {path}, which does not exist")
    return path


def workers(environ, runs):
    """ngspice runs at once: no more than there are runs, JOBS or the cores."""
    try:
        return min(runs, spice.cores(environ))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def run_decks(deck, runs, given, output, workers, say, what):
    """Run one deck once for each of runs, {name: {file: text}}, in a folder of its own under
    given["folder"] with the given files beside; {name: text of the run's output file}. A failed
    run fails the bench and names its entry, as what(name) words it."""
    folder = given["folder"]
    shared = {name: text for name, text in given.items() if name != "folder"}
    found = {}

    def one(name):
        started = time.monotonic()
        try:
            spice.run(deck, folder / name, {**shared, **runs[name]})
        except spice.SpiceError as error:
            raise BenchError(f"the run of {what(name)} failed: {error}") from None
        path = folder / name / output
        if not path.is_file():
            raise BenchError(f"the run of {what(name)} wrote no {output}")
        found[name] = path.read_text(errors="replace")
        say(f"{Path(deck).stem}: {what(name)} done in {time.monotonic() - started:.1f} s")

    say(f"{Path(deck).stem}: {len(runs)} runs, {workers} at a time, in {folder}")
    spice.run_each(list(runs), one, workers)
    return found
