"""Devices, corners, sweep grids and kit models of the gm/ID tables."""

from dataclasses import dataclass, replace
from pathlib import Path
import re
import tomllib

from .. import config as configuration, grid as placement, kit
from .table import TableError

PDK = kit.PDK
KIT_LIBRARY = kit.LIBRARY


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    min_length: float
    # finger widths inside the model bins; the bin edges are added from the kit
    widths: tuple
    # lengths beside the common ones
    lengths: tuple = ()

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def sign(self):
        return 1 if self.polarity == "n" else -1


# Finger widths besides 0.45 and 10 um and the bin edges. Inside a bin the per-width
# quantities bend in 1/W, most near the lower edge of the 1 to 3 um bin and, for the
# native device and the PMOS, below 0.6 um, so these keep 1/W interpolation within
# about 1 % in ID and gm at every corner. The PMOS current rises and falls again just
# above the 2 um length edge, so its grid holds 2.05 to 2.15 um as well.
DEVICES = {
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", "n", 0.5, (0.55, 0.85, 1.1, 1.25, 1.5, 2.0, 3.75, 5.85, 8.25)),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", "p", 0.5, (0.5, 0.55, 0.85, 1.1, 1.25, 1.5, 2.0, 4.0, 5.0, 8.25),
                             (2.05, 2.1, 2.15)),
    "nfet_05v0_nvt": Device("nfet_05v0_nvt", "n", 0.9, (0.5, 0.55, 0.6, 0.75, 1.25, 1.5, 2.0, 3.0, 4.6, 7.0)),
}
TABLE_WIDTHS = (0.45, 10.0)
MAX_LENGTH = 4.0
PITCH = placement.PITCH_NM / 1000


def _steps(start, stop, step):
    count = round((stop - start) / step)
    return tuple(round(start + k * step, 6) for k in range(count + 1))


# Lengths rise by 10 % or less from one to the next, so linear interpolation of a
# 1/L quantity between two of them is off by 0.25 % or less; the bin edges join them.
LENGTHS = _steps(0.5, 1.0, 0.05) + _steps(1.1, 2.0, 0.1) + _steps(2.2, 4.0, 0.2)


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    widths: tuple
    vsb: tuple = _steps(0.0, 3.0, 0.25)
    # 12.5 mV steps up to 0.1 V: below strong inversion the triode current rises as
    # 1 - exp(-VDS/Ut), which 50 mV steps interpolate 4 % to 6 % off
    vds: tuple = _steps(0.05, 0.1, 0.0125) + _steps(0.25, 3.5, 0.25)
    # VGS is one DC sweep: start, stop and step. It starts below 0 V because a lookup
    # moves each node's VGS by its threshold's distance from the query's, and at hot
    # corners the region of the tolerances reaches down to VGS = 0.
    vgs: tuple = (-0.3, 3.5, 0.025)
    # total widths (finger width times fingers) of the threshold shift
    total_widths: tuple = (0.45, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0, 30.0, 50.0, 100.0)

    @property
    def vgs_points(self):
        return _steps(*self.vgs)

    def shape(self):
        return (len(self.lengths), len(self.widths), len(self.vsb), len(self.vds), len(self.vgs_points))


def _with_edges(values, edges, low, high):
    """values, and every bin edge between low and high with the grid size just below it.

    The kit's bins do not meet: a size at an edge takes the upper bin, and the next
    grid size down the lower one, so both are nodes and no lookup at a grid size
    interpolates across an edge.
    """
    points = {round(v, 6) for v in values if low - 1e-9 <= v <= high + 1e-9}
    for edge in edges:
        if low + 1e-9 < edge <= high + 1e-9:
            points |= {round(edge, 6), round(edge - PITCH, 6)}
    return tuple(sorted(points))


def default_grid(device):
    """The table grid: lengths on the placement grid from the kit minimum to 4 um."""
    length_edges, width_edges = model_bins(device)
    lengths = _with_edges(LENGTHS + (device.min_length,) + device.lengths, length_edges, device.min_length,
                          MAX_LENGTH)
    widths = _with_edges(TABLE_WIDTHS + device.widths, width_edges, TABLE_WIDTHS[0], TABLE_WIDTHS[-1])
    return Grid(lengths=lengths, widths=widths)


def model_bins(device):
    """The length and width edges (um) of the kit's model bins of device, from its model cards."""
    try:
        bins = placement.model_bins(device.name)
    except placement.SizeError as error:
        raise TableError(str(error)) from None
    return bins.length_edges, bins.width_edges


def _on_pitch(value, what):
    try:
        placement.to_count(value)
    except placement.SizeError as error:
        raise TableError(f"{what}: {error}") from None


def check_grid(device, grid):
    for name in ("lengths", "widths", "vsb", "vds", "total_widths"):
        values = getattr(grid, name)
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
            raise TableError(f"{device.name}: the {name} of a table must be two or more rising values")
    for length in grid.lengths:
        _on_pitch(length, "L")
        if length < device.min_length - 1e-9:
            raise TableError(f"{device.name}: L = {length:g} um is below the kit minimum "
                             f"{device.min_length:g} um")
    for width in grid.widths:
        _on_pitch(width, "finger W")
        if width < 0.42 - 1e-9:
            raise TableError(f"{device.name}: finger W = {width:g} um is below the kit minimum 0.42 um")
    if min(grid.vds) <= 0 or min(grid.vsb) < 0:
        raise TableError(f"{device.name}: VDS must be positive and VSB not negative (magnitudes)")
    start, stop, step = grid.vgs
    if step <= 0 or stop <= start or abs((stop - start) / step - round((stop - start) / step)) > 1e-6:
        raise TableError(f"{device.name}: VGS sweep {grid.vgs} is no whole number of steps")
    return grid


def grid_file(path):
    """Table grids from a TOML file: [[table]] entries with device, corner and the grids.

    Each entry gives lengths, widths, vsb, vds and vgs = [start, stop, step]; an axis
    that an entry leaves out takes the default grid's.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"grid file {path}: {error}") from None
    grids = {}
    for entry in data.get("table", []):
        try:
            device = DEVICES[entry["device"]]
            corner = entry["corner"]
        except KeyError as error:
            raise TableError(f"grid file {path}: an entry without a known device or corner ({error})") from None
        unknown = set(entry) - {"device", "corner", "lengths", "widths", "vsb", "vds", "vgs"}
        if unknown:
            raise TableError(f"grid file {path}: unknown keys {sorted(unknown)}")
        changes = {key: tuple(float(v) for v in entry[key])
                   for key in ("lengths", "widths", "vsb", "vds", "vgs") if key in entry}
        grids[(device.name, corner)] = check_grid(device, replace(default_grid(device), **changes))
    if not grids:
        raise TableError(f"grid file {path} has no [[table]] entry")
    return grids


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def corners_of(config):
    """Every [[corner]] of a signoff configuration or limits file and the files it includes."""
    config = Path(config)
    # includes are relative to the project's root, the folder above signoff/
    try:
        tables = configuration.load(config.resolve(), config.resolve().parent.parent)
        found = configuration.corners(tables)
    except configuration.ConfigError as error:
        raise TableError(f"configuration {config}: {error}") from None
    return [Corner(corner.name, corner.process, corner.temp) for corner in found]


def model_lines(corner):
    """The .param and .include lines of the kit's models at a corner, and its temperature."""
    params, files = model_files(corner.process)
    root = pdk_root()
    return params + [f".include {root / path}" for path in files] + [f".temp {corner.temp:g}", ""]


def pdk_root():
    try:
        return kit.pdk_root()
    except kit.KitError as error:
        raise TableError(str(error)) from None


_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE)


def model_files(process):
    """The kit's model files of a process section, relative to $PDK_ROOT, and its .param lines."""
    root = pdk_root()
    library = root / PDK / KIT_LIBRARY
    lines = library.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".lib", process])
    except StopIteration:
        raise TableError(f"{library} has no section {process!r}") from None
    params, files = [], []
    for line in lines[start + 1:]:
        words = line.split()
        if words[:1] == [".endl"]:
            break
        if words[:1] == [".param"]:
            params.append(line.strip())
        match = _INCLUDE.match(line)
        if match:
            path = (library.parent / match.group(1)).resolve()
            if not path.is_file():
                raise TableError(f"{library}, section {process}: no file {match.group(1)}")
            files.append(str(path.relative_to(root.resolve())))
    else:
        raise TableError(f"{library}: section {process!r} has no .endl")
    if not files:
        raise TableError(f"{library}: section {process!r} includes no model file")
    return params, files
