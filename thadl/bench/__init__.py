"""Figures of the sign-off benches, computed from what their decks print"""

from pathlib import Path


class BenchError(Exception):
    pass


def run_folder(environ):
    """The run's folder that signoff gives a post script in SIGNOFF_DIR."""
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; signoff runs this after the deck")
    return Path(folder)
