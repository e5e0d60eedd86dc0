"""gm/ID table files and lookups.

A table holds the operating-point quantities of one device at one corner on a
grid of length, finger width, VSB, VDS and VGS. Every quantity but vth is per um
of width, so a device of nf fingers of width W carries nf W times the stored
value. PMOS tables are stored with mirrored signs: the bias axes are VSG, VSD
and VBS, and the quantities are those that ngspice reports for the PMOS.

A lookup interpolates at equal distance from the threshold. It weighs the grid
nodes around the query smoothly in L and VSB (a blend of the two quadratics
through the nodes around it, inside one model bin) and linearly in 1/W and in
VDS, and takes the threshold of the query with the same weights. At each node
the VGS is moved by that node's threshold less the query's, so that the
exponential dependence of the current on L and VSB below strong inversion,
which runs through the threshold, is not interpolated across. ID, gm, gmb and
gds are interpolated in their logarithm along VGS, L, 1/W and VSB. Along VDS,
ID, gm and gmb stay linear (in triode they rise as 1 - exp(-VDS/Ut)) and gds is
logarithmic. The capacitances are linear. Along VGS a Catmull-Rom cubic through
four grid points stands in for the straight line, because in moderate
inversion the logarithm of ID bends within one 25 mV step. A query outside the
grid is refused.

The kit shifts the threshold of a corner by an amount that follows the total
width of an instance, so the table also holds that shift (delvto) over length
and total width, and a lookup for one instance of several fingers (nf, as the
schematic writes it) moves VGS by the difference. The extracted layout has one
device per finger, which is a lookup with one finger.
"""

from dataclasses import dataclass
import json
import math
from pathlib import Path
import zipfile

import numpy as np

FORMAT = "lodegrid-table 1"
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd")
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "vth": "V",
         "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdd": "F/um",
         "length": "um", "width": "um", "vsb": "V", "vds": "V", "vgs": "V",
         "total_width": "um", "delvto": "V"}
AXES = ("length", "width", "vsb", "vds", "vgs")
# grid values that agree to this are one point
TOLERANCE = 1e-9
# the least ID/W at which gm/ID is taken, A/um
MIN_CURRENT = 1e-12
# interpolated in their logarithm, where every node around the query holds a positive value
LOG_QUANTITIES = ("id", "gm", "gmb", "gds")
# of those, linear along VDS
LINEAR_IN_VDS = ("id", "gm", "gmb")
# points per VGS step at which the gm/ID form finds its crossing
GM_ID_POINTS = 50


class TableError(ValueError):
    """A table file or a query that the lookup cannot use."""


def file_name(device, corner):
    return f"{device}__{corner}.npz"


def save(path, meta, grids, data):
    """Write a table; meta holds device, corner, process, temp, polarity and models."""
    for axis in AXES + ("total_width",):
        if axis not in grids:
            raise TableError(f"no {axis} grid")
    shape = tuple(len(grids[axis]) for axis in AXES)
    shift = np.asarray(data["delvto"], dtype=np.float64)
    if shift.shape != (len(grids["length"]), len(grids["total_width"])) or not np.all(np.isfinite(shift)):
        raise TableError("delvto must be finite over length and total width")
    arrays = {"total_width": np.asarray(grids["total_width"], dtype=np.float64), "delvto": shift}
    for quantity in QUANTITIES:
        values = np.asarray(data[quantity], dtype=np.float32)
        if values.shape != shape:
            raise TableError(f"{quantity} has shape {values.shape}, the grids {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{quantity} holds NaN or infinite values")
        arrays[quantity] = values
    header = dict(meta, format=FORMAT, units=UNITS, quantities=list(QUANTITIES))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Uncompressed: zlib saves a fifth of the size at ten seconds a table.
    # Written beside and renamed, so an interrupted save never leaves a half table.
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(header, sort_keys=True)),
                 **{axis: np.asarray(grids[axis], dtype=np.float64) for axis in AXES}, **arrays)
    partial.replace(path)
    return path


def load(path, device=None, corner=None, verify=True):
    """A Table from path, refused if it is of another device, corner or format, truncated or NaN.

    The quantities are read when first used; verify reads each of them once here
    to refuse NaN or a wrong shape before any lookup.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    try:
        with np.load(path, allow_pickle=False) as archive:
            files = set(archive.files)
            contents = {key: archive[key] for key in files if key in AXES + ("header", "total_width", "delvto")}
    except (zipfile.BadZipFile, EOFError, OSError, ValueError) as error:
        raise TableError(f"{path}: not a readable table file ({error}); it may be truncated") from None
    if "header" not in contents:
        raise TableError(f"{path}: no header, not a lodegrid table")
    try:
        header = json.loads(str(contents["header"]))
    except json.JSONDecodeError:
        raise TableError(f"{path}: garbled header") from None
    if header.get("format") != FORMAT:
        raise TableError(f"{path}: format {header.get('format')!r}, this lookup reads {FORMAT!r}")
    if device is not None and header.get("device") != device:
        raise TableError(f"{path}: a table of {header.get('device')!r}, not of {device!r}")
    if corner is not None and header.get("corner") != corner:
        raise TableError(f"{path}: a table at corner {header.get('corner')!r}, not at {corner!r}")
    for key in AXES + QUANTITIES + ("total_width", "delvto"):
        if key not in files:
            raise TableError(f"{path}: no {key} array; the file is incomplete")
    grids = {}
    for axis in AXES + ("total_width",):
        values = np.asarray(contents[axis], dtype=np.float64)
        if values.ndim != 1 or len(values) < 2:
            raise TableError(f"{path}: the {axis} grid needs two or more points")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: the {axis} grid holds NaN")
        if not np.all(np.diff(values) > 0):
            raise TableError(f"{path}: the {axis} grid does not rise")
        grids[axis] = values
    shift = contents["delvto"]
    if shift.shape != (len(grids["length"]), len(grids["total_width"])):
        raise TableError(f"{path}: delvto has shape {shift.shape}, not length by total width")
    if not np.all(np.isfinite(shift)):
        raise TableError(f"{path}: delvto holds NaN or infinite values")
    entry = Table(header, grids, {"delvto": shift}, path)
    if verify:
        for quantity in QUANTITIES:
            entry.values(quantity)
            entry.data.pop(quantity)
    return entry


def _bracket(grid, value, axis, edges=()):
    """Index i and weight t with value = (1 - t) grid[i] + t grid[i + 1]; refuses outside.

    A value strictly between two nodes on either side of a model-bin edge is refused,
    because the kit's bins do not meet there.
    """
    if not math.isfinite(value):
        raise TableError(f"{axis} = {value} is not a number")
    low, high = grid[0], grid[-1]
    if value < low - TOLERANCE or value > high + TOLERANCE:
        raise TableError(f"{axis} = {value:g} {UNITS[axis]} is outside the table "
                         f"({low:g} to {high:g} {UNITS[axis]})")
    index = int(np.searchsorted(grid, value, side="right")) - 1
    index = min(max(index, 0), len(grid) - 2)
    t = min(max((value - grid[index]) / (grid[index + 1] - grid[index]), 0.0), 1.0)
    if TOLERANCE < value - grid[index] and TOLERANCE < grid[index + 1] - value:
        for edge in edges:
            if grid[index] + TOLERANCE < edge <= grid[index + 1] + TOLERANCE:
                raise TableError(f"{axis} = {value:g} {UNITS[axis]} lies across the model-bin edge at "
                                 f"{edge:g} {UNITS[axis]}, between the nodes {grid[index]:g} and "
                                 f"{grid[index + 1]:g}")
    return index, t


def _smooth(grid, value, axis, edges=()):
    """(index, weight) pairs of a smooth interpolation in one axis, inside one model bin.

    Between nodes i and i + 1 at fraction t it blends the quadratic through
    i - 1, i and i + 1 (weight 1 - t) with the one through i, i + 1 and i + 2
    (weight t); a node across a bin edge or past the grid's end is not used,
    and the linear form stands where neither quadratic can. Exact on a node and
    continuous between nodes.
    """
    index, t = _bracket(grid, value, axis, edges)

    def same_bin(low, high):
        return not any(grid[low] + TOLERANCE < edge <= grid[high] + TOLERANCE for edge in edges)

    def quadratic(nodes):
        pairs = []
        for node in nodes:
            weight = 1.0
            for other in nodes:
                if other != node:
                    weight *= (value - grid[other]) / (grid[node] - grid[other])
            pairs.append((node, weight))
        return pairs

    linear = [(index, 1 - t), (index + 1, t)]
    left = quadratic((index - 1, index, index + 1)) if index >= 1 and same_bin(index - 1, index) else None
    right = (quadratic((index, index + 1, index + 2))
             if index + 2 < len(grid) and same_bin(index + 1, index + 2) else None)
    if left is None and right is None:
        return linear
    left, right = left or right, right or left
    weights = {}
    for share, pairs in ((1 - t, left), (t, right)):
        for node, weight in pairs:
            weights[node] = weights.get(node, 0.0) + share * weight
    return sorted(weights.items())


def _quadratic(x, nodes, values):
    """The quadratic through three (node, value) pairs at x, elementwise."""
    (xa, xb, xc), (ya, yb, yc) = nodes, values
    return (ya * (x - xb) * (x - xc) / ((xa - xb) * (xa - xc))
            + yb * (x - xa) * (x - xc) / ((xb - xa) * (xb - xc))
            + yc * (x - xa) * (x - xb) / ((xc - xa) * (xc - xb)))


def _blend(grid, values, x, index, t):
    """Between grid points i and i + 1 the quadratics through i - 1, i, i + 1 and through
    i, i + 1, i + 2 blended with weights 1 - t and t (a Catmull-Rom cubic on an even grid),
    one quadratic at the ends, and the straight line beyond them.

    values holds one curve over the grid per row, and x, index and t one row of
    points per curve.
    """
    last = len(grid) - 1

    def at(points):
        return np.take_along_axis(values, points, axis=1)

    before, after = np.clip(index - 1, 0, last), np.clip(index + 2, 0, last)
    low, high = index, index + 1
    line = at(low) + t * (at(high) - at(low))
    if last < 2:
        return line
    with np.errstate(divide="ignore", invalid="ignore"):
        left = _quadratic(x, (grid[before], grid[low], grid[high]), (at(before), at(low), at(high)))
        right = _quadratic(x, (grid[low], grid[high], grid[after]), (at(low), at(high), at(after)))
    has_left, has_right = index >= 1, index + 2 <= last
    smooth = np.where(has_left & has_right, (1 - t) * left + t * right,
                      np.where(has_left, left, np.where(has_right, right, line)))
    return np.where((t >= 0) & (t <= 1), smooth, line)


def _along_vgs(grid, curves, vgs, logarithmic):
    """Each node's curve (a row of curves) at its row of VGS values, smooth between grid points,
    or smooth in its logarithm.

    Beyond the ends of the grid the two last points are extended, which the
    threshold alignment needs for a few steps at most. Where any of the four values
    around a point is not positive the form in the values themselves stands; the
    second array says where the logarithmic one was taken.
    """
    last = len(grid) - 1
    index = np.clip(np.searchsorted(grid, vgs, side="right") - 1, 0, last - 1)
    t = (vgs - grid[index]) / (grid[index + 1] - grid[index])
    values = curves.astype(np.float64)
    plain = _blend(grid, values, vgs, index, t)
    if not logarithmic:
        return plain, np.zeros(vgs.shape, dtype=bool)
    around = [np.clip(index + step, 0, last) for step in (-1, 0, 1, 2)]
    positive = np.logical_and.reduce([np.take_along_axis(values, at, axis=1) > 0 for at in around])
    logs = np.log(np.where(values > 0, values, 1.0))
    return np.where(positive, np.exp(_blend(grid, logs, vgs, index, t)), plain), positive


@dataclass
class Table:
    header: dict
    grids: dict
    data: dict
    path: Path = None

    def values(self, quantity):
        """The stored array of a quantity, read from the file at first use."""
        if quantity not in QUANTITIES:
            raise TableError(f"no quantity {quantity!r}; a table holds {', '.join(QUANTITIES)}")
        if quantity not in self.data:
            try:
                with np.load(self.path, allow_pickle=False) as archive:
                    values = archive[quantity]
            except (zipfile.BadZipFile, EOFError, OSError, ValueError, KeyError) as error:
                raise TableError(f"{self.path}: {quantity} cannot be read ({error})") from None
            shape = tuple(len(self.grids[axis]) for axis in AXES)
            if values.shape != shape:
                raise TableError(f"{self.path}: {quantity} has shape {values.shape}, the grids {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {quantity} holds NaN or infinite values")
            self.data[quantity] = values
        return self.data[quantity]

    @property
    def device(self):
        return self.header["device"]

    @property
    def corner(self):
        return self.header["corner"]

    def _weights(self, length, width, vsb, vds):
        """(index tuple, weight) pairs of the grid points around a point of the first four axes:
        smooth in L and VSB (up to four nodes each, inside one model bin), linear in 1/W and VDS."""
        edges = self.header.get("length_edges", ())
        index, t = _bracket(self.grids["vds"], vds, "vds")
        axes = [_smooth(self.grids["length"], length, "length", edges), self._inverse_width(width),
                _smooth(self.grids["vsb"], vsb, "vsb"), [(index, 1 - t), (index + 1, t)]]
        points = [((), 1.0)]
        for pairs in axes:
            points = [(at + (node,), weight * share) for at, weight in points for node, share in pairs if share]
        return points

    def _inverse_width(self, width):
        """(index, weight) of the two finger widths around width, linear in 1/W."""
        widths = self.grids["width"]
        index, _ = _bracket(widths, width, "width", self.header.get("width_edges", ()))
        t = (1 / width - 1 / widths[index]) / (1 / widths[index + 1] - 1 / widths[index])
        t = min(max(t, 0.0), 1.0)
        return [(index, 1 - t), (index + 1, t)]

    def _nodes(self, quantity, length, width, vds, vsb):
        """The index tuples, weights and stored curves over VGS of the nodes around a point."""
        pairs = [(at, weight) for at, weight in self._weights(length, width, vsb, vds) if weight]
        where = tuple(np.array([at for at, _ in pairs]).T)
        return [at for at, _ in pairs], np.array([weight for _, weight in pairs]), self.values(quantity)[where]

    def _node_thresholds(self, length, width, vds, vsb, vgs):
        """vth of each node around a point at the VGS values given, one row per node, and the weights."""
        ats, weights, curves = self._nodes("vth", length, width, vds, vsb)
        grid = self.grids["vgs"]
        index = np.clip(np.searchsorted(grid, vgs, side="right") - 1, 0, len(grid) - 2)
        t = np.clip((vgs - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0)
        return ats, weights, curves[:, index] * (1 - t) + curves[:, index + 1] * t

    def threshold(self, length, width, vds, vsb, vgs):
        """vth at the VGS values given (the table's own, one finger)."""
        vgs = np.atleast_1d(np.asarray(vgs, dtype=np.float64))
        _, weights, rows = self._node_thresholds(length, width, vds, vsb, vgs)
        return weights @ rows

    def _interpolate(self, quantity, length, width, vds, vsb, vgs):
        """The quantity at the VGS values given (the table's own, one finger), aligned on the threshold."""
        if quantity not in QUANTITIES:
            raise TableError(f"no quantity {quantity!r}; a table holds {', '.join(QUANTITIES)}")
        vgs = np.atleast_1d(np.asarray(vgs, dtype=np.float64))
        ats, weights, thresholds = self._node_thresholds(length, width, vds, vsb, vgs)
        query = weights @ thresholds
        if quantity == "vth":
            return query
        _, _, curves = self._nodes(quantity, length, width, vds, vsb)
        # each node at the same distance from its own threshold as the query from its own
        moved = vgs[None, :] + thresholds - query[None, :]
        logarithmic = quantity in LOG_QUANTITIES
        values, positive = _along_vgs(self.grids["vgs"], curves, moved, logarithmic)
        linear = weights @ values
        if not logarithmic:
            return linear
        every = np.all(positive & (values > 0), axis=0)
        logs = np.log(np.where(every[None, :], values, 1.0))
        if quantity in LINEAR_IN_VDS:
            # logarithmic over L, 1/W and VSB at each of the two VDS nodes, linear between them
            combined = np.zeros(len(vgs))
            for vds_index in sorted({at[3] for at in ats}):
                members = np.array([at[3] == vds_index for at in ats])
                share = weights[members].sum()
                combined += share * np.exp(weights[members] @ logs[members] / share)
        else:
            combined = np.exp(weights @ logs)
        return np.where(every, combined, linear)

    def curve(self, quantity, length, width, vds, vsb):
        """The quantity over the whole VGS grid at one length, finger width, VDS and VSB."""
        return self._interpolate(quantity, length, width, vds, vsb, self.grids["vgs"])

    @property
    def sign(self):
        return 1 if self.header.get("polarity") == "n" else -1

    def delvto(self, length, total_width):
        """The kit's corner threshold shift of a device of this total width, in V."""
        i_l, t_l = _bracket(self.grids["length"], length, "length")
        widths = self.grids["total_width"]
        i_w, _ = _bracket(widths, total_width, "total_width")
        t_w = (1 / total_width - 1 / widths[i_w]) / (1 / widths[i_w + 1] - 1 / widths[i_w])
        t_w = min(max(t_w, 0.0), 1.0)
        shift = self.data["delvto"]
        return float((1 - t_l) * ((1 - t_w) * shift[i_l, i_w] + t_w * shift[i_l, i_w + 1])
                     + t_l * ((1 - t_w) * shift[i_l + 1, i_w] + t_w * shift[i_l + 1, i_w + 1]))

    def vgs_shift(self, length, width, fingers):
        """How far the table's VGS lies from the device's: the threshold moves with the total width.

        The kit adds delvto to vth0, which is negative for a PMOS, so the mirrored
        VSG moves the other way.
        """
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise TableError(f"fingers must be a positive integer, not {fingers!r}")
        if fingers == 1:
            return 0.0
        return self.sign * (self.delvto(length, fingers * width) - self.delvto(length, width))

    def lookup(self, quantity, length, width, vgs, vds, vsb, fingers=1):
        """One quantity at a point, per um of width (vth in V), for fingers of width W."""
        shift = self.vgs_shift(length, width, fingers)
        if quantity not in QUANTITIES:
            raise TableError(f"no quantity {quantity!r}; a table holds {', '.join(QUANTITIES)}")
        try:
            _bracket(self.grids["vgs"], vgs - shift, "vgs")
        except TableError:
            if shift:
                raise TableError(f"vgs = {vgs:g} V is {vgs - shift:g} V at one finger, outside the table "
                                 f"({self.grids['vgs'][0]:g} to {self.grids['vgs'][-1]:g} V)") from None
            raise
        value = float(self._interpolate(quantity, length, width, vds, vsb, [vgs - shift])[0])
        return value + shift if quantity == "vth" else value

    def gm_id_curve(self, length, width, vds, vsb):
        """VGS and gm/ID where ID/W is 1 pA/um or more; below that gm/ID is numerical noise."""
        gm = self.curve("gm", length, width, vds, vsb)
        current = self.curve("id", length, width, vds, vsb)
        keep = current >= MIN_CURRENT
        if keep.sum() < 2:
            raise TableError(f"{self.device} at {self.corner}: ID/W stays below {MIN_CURRENT:g} A/um")
        return self.grids["vgs"][keep], gm[keep] / current[keep]

    def gm_id_peak(self, length, width, vds, vsb, fingers=1):
        """The VGS (the device's, with the threshold shift of its fingers) and the value of the peak
        of gm/ID over the VGS grid."""
        shift = self.vgs_shift(length, width, fingers)
        vgs, ratio = self.gm_id_curve(length, width, vds, vsb)
        peak = int(np.argmax(ratio))
        return float(vgs[peak] + shift), float(ratio[peak])

    def vgs_at_gm_id(self, gm_id, length, width, vds, vsb, fingers=1):
        """The VGS at which gm/ID equals gm_id, on the falling side of its peak.

        A peak at the first point kept may lie below the grid, so a target above
        that point's gm/ID is refused, not placed there.
        """
        shift = self.vgs_shift(length, width, fingers)
        vgs, ratio = self.gm_id_curve(length, width, vds, vsb)
        vgs = vgs + shift
        peak = int(np.argmax(ratio))
        falling_vgs, falling = vgs[peak:], ratio[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside the table at L = {length:g} um, "
                             f"W = {width:g} um, VDS = {vds:g} V, VSB = {vsb:g} V "
                             f"({falling[-1]:.3g} to {falling[0]:.3g} /V)")
        # gm/ID falls with VGS beyond its peak; a rare flat step keeps the first crossing. Inside the
        # step the crossing is found on the lookup's own interpolation, at GM_ID_POINTS points.
        for index in range(len(falling) - 1):
            high, low = falling[index], falling[index + 1]
            if low <= gm_id <= high:
                inside = np.linspace(falling_vgs[index], falling_vgs[index + 1], GM_ID_POINTS + 1) - shift
                ratio = (self._interpolate("gm", length, width, vds, vsb, inside)
                         / self._interpolate("id", length, width, vds, vsb, inside))
                ratio[0], ratio[-1] = high, low
                for step in range(GM_ID_POINTS):
                    above, below = ratio[step], ratio[step + 1]
                    if below <= gm_id <= above:
                        t = 0.0 if above == below else (above - gm_id) / (above - below)
                        return float(inside[step] + shift + t * (inside[step + 1] - inside[step]))
        raise TableError(f"gm/ID = {gm_id:g} /V is not crossed on the VGS grid")

    def at_gm_id(self, quantity, gm_id, length, width, vds, vsb, fingers=1):
        """A quantity, or the forms id_w (ID/W), gm_gds and vgs, at a given gm/ID."""
        vgs = self.vgs_at_gm_id(gm_id, length, width, vds, vsb, fingers)
        if quantity == "vgs":
            return vgs
        if quantity == "id_w":
            return self.lookup("id", length, width, vgs, vds, vsb, fingers)
        if quantity == "gm_gds":
            return (self.lookup("gm", length, width, vgs, vds, vsb, fingers)
                    / self.lookup("gds", length, width, vgs, vds, vsb, fingers))
        return self.lookup(quantity, length, width, vgs, vds, vsb, fingers)


class Tables:
    """The table files of a folder, loaded once each, keyed by device and corner."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self._loaded = {}

    def get(self, device, corner):
        key = (device, corner)
        if key not in self._loaded:
            self._loaded[key] = load(self.folder / file_name(device, corner), device, corner)
        return self._loaded[key]


def lookup(folder, device, corner, quantity, length, width, vgs, vds, vsb, fingers=1):
    """One quantity of device at corner from the tables in folder, per um of width (vth in V).

    W is the finger width. Biases are magnitudes in the device's own sense (VSG,
    VSD and VBS for a PMOS).
    """
    return Tables(folder).get(device, corner).lookup(quantity, length, width, vgs, vds, vsb, fingers)


def at_gm_id(folder, device, corner, quantity, gm_id, length, width, vds, vsb, fingers=1):
    """ID/W (id_w), gm/gds (gm_gds), VGS or any stored quantity at a given gm/ID."""
    return Tables(folder).get(device, corner).at_gm_id(quantity, gm_id, length, width, vds, vsb, fingers)
