"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from dataclasses import dataclass
from pathlib import Path
import math
import os

import numpy as np

from . import MeasureError


@dataclass
class Waves:
    time: np.ndarray
    columns: dict
    path: Path

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"{self.path}: no vector {name!r} (has {', '.join(self.columns)})")
        return self.columns[key]

    def at(self, name, instants):
        """Values of a vector at the given instants, by linear interpolation."""
        instants = np.asarray(instants, dtype=float)
        if instants.size and (instants.min() < self.time[0] or instants.max() > self.time[-1]):
            raise MeasureError(f"{self.path}: instant outside the simulated "
                               f"{self.time[0]:g} s to {self.time[-1]:g} s")
        return np.interp(instants, self.time, self[name])


def data_path(given, name):
    """The wrdata file of a post script: --data when given, else name in $SIGNOFF_DIR."""
    if given is not None:
        return given
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no --data and no SIGNOFF_DIR: nothing to read")
    return Path(directory) / name


def read(path, needs=(), until=None):
    """Read a wrdata file; refuse a missing, empty, garbled or short one.

    needs lists vectors that must be present. until, in seconds, is the time
    that the transient must have reached.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the simulator wrote no waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: the waveform file is empty")
    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line is not a header of vector names "
                           f"starting with time: {lines[0][:80]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:80]!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {name: data[:, i] for i, name in enumerate(names) if i}
    waves = Waves(time=time, columns=columns, path=path)
    for name in needs:
        waves[name]
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise MeasureError(f"{path}: the transient stops at {time[-1]:g} s, before {until:g} s")
    return waves


def crossings(time, values, level, rising):
    """Instants at which values cross level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
