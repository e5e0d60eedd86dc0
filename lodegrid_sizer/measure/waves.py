"""Waveforms that ngspice writes, as wrdata text (wr_singlescale, wr_vecnames) or as a binary raw file."""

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
    return checked(path, names, np.array(rows).T.copy(), needs, until)


def checked(path, names, columns, needs, until):
    """Waves from one row of values per vector, time first, after the checks common to both files."""
    time = columns[0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = Waves(time=time, columns={name: columns[i] for i, name in enumerate(names) if i}, path=path)
    for name in needs:
        waves[name]
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise MeasureError(f"{path}: the transient stops at {time[-1]:g} s, before {until:g} s")
    return waves


def raw_header(path, text):
    """Vector names and point count from the header of a binary raw file."""
    lines = text.split("\n")
    fields = {}
    for number, line in enumerate(lines, start=1):
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}:{number}: not a header line: {line[:80]!r}")
        fields[key.strip().lower()] = value.strip()
    else:
        raise MeasureError(f"{path}: the header lists no variables")
    flags = fields.get("flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise MeasureError(f"{path}: the data are not real (flags {fields.get('flags')!r})")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header has no variable or point count") from None

    # vectors, one line each
    names = []
    for index, line in enumerate(lines[number:], start=0):
        words = line.split()
        if not words:
            continue
        if len(words) < 3 or words[0] != str(index):
            raise MeasureError(f"{path}: variable {index} is not listed in order: {line[:80]!r}")
        names.append(words[1].lower())
    if len(names) != count or not names or names[0] != "time" or len(set(names)) != count:
        raise MeasureError(f"{path}: {len(names)} distinct variables starting with time, "
                           f"where the header counts {count}")
    return names, points


def read_raw(path, needs=(), until=None):
    """Read a binary raw file of ngspice's write; refuse a missing, empty, garbled or truncated one.

    needs and until are as in read. The values are little-endian doubles, point by point.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the simulator wrote no waveform file")
    content = path.read_bytes()
    if not content:
        raise MeasureError(f"{path}: the waveform file is empty")
    marker = b"\nBinary:\n"
    end = content.find(marker)
    if end < 0:
        raise MeasureError(f"{path}: no header ending in a Binary: line")
    names, points = raw_header(path, content[:end].decode("ascii", errors="replace"))
    body = memoryview(content)[end + len(marker):]
    size = points * len(names) * 8
    if len(body) != size:
        raise MeasureError(f"{path}: {len(body)} bytes of values where {points} points of "
                           f"{len(names)} vectors take {size}")
    if points < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    columns = np.frombuffer(body, dtype="<f8").reshape(points, len(names)).T.copy()
    if not np.all(np.isfinite(columns)):
        raise MeasureError(f"{path}: a value is not finite")
    return checked(path, names, columns, needs, until)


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
