"""Figures of the sign-off benches, computed from what their decks print"""

from pathlib import Path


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
