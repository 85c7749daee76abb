"""Corners of the sign-off"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "thadl.limits.toml"
KNOWN = {"name", "process", "vdd", "temp"}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def header(self):
        """Model, temperature and supply lines of a deck at this corner."""
        return [f".lib cornerMOSlv.lib mos_{self.process}", f".temp {self.temp:g}",
                f".param vdd = {self.vdd:g}"]


def corners(path=LIMITS):
    """The locked corners, in their order: {name: Corner}."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no corner file {path}")
    found = {}
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        extra = set(entry) - KNOWN
        missing = KNOWN - set(entry)
        if extra or missing:
            raise CornerError(f"{path}: corner {entry.get('name')} sets {sorted(extra)} "
                              f"and lacks {sorted(missing)}; only {sorted(KNOWN)} are applied")
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]))
    if not found:
        raise CornerError(f"{path}: no [[corner]] entries")
    return found


def corner(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise CornerError(f"no corner {name} in {path}; the corners are {', '.join(found)}")
    return found[name]
