"""Waveforms written by ngspice, and what is read from them"""

import math
from pathlib import Path

from thadl.char import CharError


class Waveforms:
    """Vectors of one wrdata file with a single time scale and vector names."""

    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        if name not in self.vectors:
            raise CharError(f"no vector {name}; the file holds {', '.join(self.vectors)}")
        return self.vectors[name]


def columns(text, source):
    """{vector: [values]} of wrdata text with one time column and a header of vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CharError(f"{source} is empty")
    names = lines[0]
    if names[0].lower() != "time" or len(set(names)) != len(names):
        raise CharError(f"{source} starts with {' '.join(names[:4])!r}, not a header of vector names after 'time'")
    found = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise CharError(f"{source} line {number} has {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharError(f"{source} line {number} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CharError(f"{source} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            found[name].append(value)
    time = found[names[0]]
    if len(time) < 2:
        raise CharError(f"{source} holds {len(time)} time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise CharError(f"{source}: time does not rise at every point")
    return found


def read(path, names, stop):
    """The named vectors of a wrdata file; a missing, garbled or short file fails."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no waveform file {path}")
    found = columns(path.read_text(errors="replace"), path)
    header = [name.lower() for name in found]
    expected = ["time"] + [name.lower() for name in names]
    if header != expected:
        raise CharError(f"{path}: columns are {' '.join(header)}, not {' '.join(expected)}")
    time, *vectors = found.values()
    if time[-1] < stop * (1 - 1e-6):
        raise CharError(f"{path} ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s")
    return Waveforms(time, dict(zip(names, vectors)))


def crossing(time, values, level, rising, start, end):
    """First time in [start, end) at which the values cross the level in one sense."""
    for n in range(1, len(time)):
        if time[n] <= start:
            continue
        if time[n - 1] >= end:
            break
        before, after = values[n - 1] - level, values[n] - level
        crossed = before < 0 <= after if rising else before > 0 >= after
        if crossed:
            at = time[n - 1] + (time[n] - time[n - 1]) * before / (before - after)
            if start <= at < end:
                return at
    sense = "rise" if rising else "fall"
    raise CharError(f"no {sense} through {level:.4g} between {start:.4g} s and {end:.4g} s")


def at(time, values, instant):
    """Value at an instant, interpolated."""
    if not time[0] <= instant <= time[-1]:
        raise CharError(f"{instant:.4g} s is outside the waveform")
    for n in range(1, len(time)):
        if time[n] >= instant:
            share = (instant - time[n - 1]) / (time[n] - time[n - 1])
            return values[n - 1] + share * (values[n] - values[n - 1])
    return values[-1]


def integral(time, values, start, end):
    """Trapezoidal integral over [start, end], with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise CharError(f"[{start:.4g}, {end:.4g}] s is not within the waveform")
    points = [(start, at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def edge(time, a, x, vdd, rising, start, end, thresholds):
    """Delay and transition of one output edge in [start, end).

    thresholds are the delay level and the two transition levels, as shares of vdd.
    """
    middle, lower, upper = thresholds
    input_at = crossing(time, a, middle * vdd, rising, start, end)
    output_at = crossing(time, x, middle * vdd, rising, start, end)
    first = crossing(time, x, (lower if rising else upper) * vdd, rising, start, end)
    second = crossing(time, x, (upper if rising else lower) * vdd, rising, start, end)
    return output_at - input_at, second - first
