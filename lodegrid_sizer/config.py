"""The signoff configuration as the sizer reads it: corners, benches, rows and limits.

A configuration names the file it includes, so the locked limits file and the
project's own corners and rows resolve into one list of tables, the outermost
first. Every sizer step reads its corners, rows and limits here, so the search
and the sign-off never disagree on them.
"""

from dataclasses import dataclass
import csv
import math
from pathlib import Path
import tomllib

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# supplies that agree to this count as one
VDD_TOLERANCE = 1e-6


class ConfigError(Exception):
    """A configuration or a table of figures that the sizer cannot use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = None
    cap: str = None

    def same_point(self, other):
        return (self.process == other.process and math.isclose(self.vdd, other.vdd, abs_tol=VDD_TOLERANCE)
                and self.temp == other.temp and self.res == other.res and self.cap == other.cap)

    def toml(self):
        return (f'[[corner]]\nname = "{self.name}"\nprocess = "{self.process}"\nvdd = {self.vdd:g}\n'
                f'temp = {self.temp:g}\nres = "{self.res}"\ncap = "{self.cap}"\n')


@dataclass(frozen=True)
class Row:
    """One [[spec]] row: its figure, its limits and where it was written."""
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    samples: int = 0
    stretch: bool = False
    corners: tuple = ()
    # written in the project's own file and not in the locked limits
    own: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def meets(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def limit_text(self):
        return bounds_text(self.min, self.max)


def bounds_text(minimum=None, maximum=None):
    parts = []
    if minimum is not None:
        parts.append(f"≥ {minimum:g}")
    if maximum is not None:
        parts.append(f"≤ {maximum:g}")
    return " and ".join(parts)


def load(path, root):
    """The configuration at path with its included files, as a list of tables, the outermost first."""
    path = Path(path)
    root = Path(root)
    tables, seen = [], set()
    while path is not None:
        full = (root / path).resolve()
        if full in seen:
            raise ConfigError(f"{path} includes itself")
        seen.add(full)
        if not full.is_file():
            raise ConfigError(f"no configuration {path} under {root}")
        try:
            data = tomllib.loads(full.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{path}: {error}") from None
        tables.append(data)
        path = data.get("include")
    return tables


def corners(tables):
    """Every corner of the configuration and its included files."""
    found = []
    for data in tables:
        for entry in data.get("corner", []):
            try:
                found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                    entry.get("res"), entry.get("cap")))
            except (KeyError, TypeError, ValueError) as error:
                raise ConfigError(f"corner {entry.get('name', '?')} cannot be read: {error!r}") from None
    if not found:
        raise ConfigError("the configuration has no corner")
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise ConfigError(f"corner names repeat: {', '.join(sorted(names))}")
    for corner in found:
        if corner.process not in PROCESSES:
            raise ConfigError(f"corner {corner.name} has unknown process {corner.process!r}")
    return found


def benches(tables):
    """Names of every bench of the configuration and its included files."""
    names = [entry["name"] for data in tables for entry in data.get("bench", [])]
    if not names:
        raise ConfigError("the configuration has no bench")
    return names


def specs(tables):
    """Rows of the configuration, {name: its [[spec]] table}, the included rows first."""
    found = {}
    for data in reversed(tables):
        for entry in data.get("spec", []):
            found[entry["name"]] = entry
    return found


def rows(tables):
    """Every row as a Row, {name: Row}, the included rows first."""
    found = {}
    own = {entry.get("name") for entry in tables[0].get("spec", [])} if len(tables) > 1 else set()
    for name, entry in specs(tables).items():
        try:
            if not isinstance(entry["figure"], str) or "." not in entry["figure"]:
                raise ValueError(f"figure {entry['figure']!r} is not BENCH.NAME")
            limits = {key: float(entry[key]) for key in ("min", "max") if key in entry}
            if not limits:
                raise ValueError("it has neither min nor max")
            found[name] = Row(name=name, figure=entry["figure"], unit=entry.get("unit", ""),
                              samples=int(entry.get("samples", 0)), stretch=bool(entry.get("stretch", False)),
                              corners=tuple(entry.get("corners", ())), own=name in own, **limits)
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"row {name} cannot be read: {error}") from None
    return found


def variables(tables):
    """The [vars] of the configuration and its included files."""
    found = {}
    for data in reversed(tables):
        found.update(data.get("vars", {}))
    return found


def read_values(path):
    """(row, corner) -> value from a values.csv of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no {path}")
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ConfigError(f"{path} has no row, where and value columns")
            for record in reader:
                if None in record or any(record[key] is None for key in ("row", "where", "value")):
                    raise ConfigError(f"{path} line {reader.line_num}: the columns do not match the header")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise ConfigError(f"{path}: {record['row']} at {record['where']} is "
                                      f"{record['value']!r}, not a number") from None
                if not math.isfinite(value):
                    raise ConfigError(f"{path}: {record['row']} at {record['where']} is {record['value']!r}")
                key = (record["row"], record["where"])
                if key in values:
                    raise ConfigError(f"{path}: {record['row']} at {record['where']} twice")
                values[key] = value
    except (UnicodeDecodeError, csv.Error) as error:
        raise ConfigError(f"{path} cannot be read as a table: {error}") from None
    return values
