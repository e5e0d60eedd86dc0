"""Placement grid, model bins and the integer genes.

Every width, length and MIM side is an integer count of the one 50 nm placement grid,
and decoding only multiplies by the pitch. A size that no model bin of the kit covers
is refused, and bounds are rounded inward to the grid and to the bins.
"""

from dataclasses import dataclass
import math

PITCH_NM = 50
KIT = "sky130"


class SizeError(ValueError):
    """A size or gene that the grid or the kit's model bins cannot hold."""


@dataclass(frozen=True)
class ModelBins:
    """Sizes the kit models, in um per finger.

    A continuous device covers min..max in both axes. A device with discrete
    models (the native NMOS) has only the listed lengths and widths, within
    the kit's 5 nm tolerance.
    """

    min_l: float
    max_l: float
    min_w: float
    max_w: float
    lengths: tuple = ()
    widths: tuple = ()


# From the kit's model cards (sky130_fd_pr, *.pm3.spice and corner files)
MODEL_BINS = {
    "nfet_g5v0d10v5": ModelBins(min_l=0.5, max_l=100.0, min_w=0.42, max_w=100.0),
    "pfet_g5v0d10v5": ModelBins(min_l=0.5, max_l=100.0, min_w=0.42, max_w=100.0),
    "nfet_05v0_nvt": ModelBins(min_l=0.9, max_l=25.0, min_w=0.42, max_w=10.0,
                               lengths=(0.9, 1.0, 2.0, 4.0, 8.0, 25.0),
                               widths=(0.42, 0.7, 1.0, 10.0)),
}

# Bin edges inside which a finite-difference stencil must stay
LENGTH_EDGES = {
    "nfet_g5v0d10v5": (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0, 20.0, 100.0),
    "pfet_g5v0d10v5": (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0, 20.0, 100.0),
}
WIDTH_EDGES = {
    "nfet_g5v0d10v5": (0.42, 0.7, 0.75, 1.0, 1.5, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0, 100.0),
    "pfet_g5v0d10v5": (0.42, 0.7, 0.75, 1.0, 1.5, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0, 100.0),
}

DISCRETE_TOLERANCE_UM = 0.005

# cap_mim_m3_1 side, within the bounds of the kit's Magic device parameters
MIM_MIN_SIDE_UM = 2.0
MIM_MAX_SIDE_UM = 30.0

MOS_DEVICES = tuple(MODEL_BINS)
MIM_DEVICES = ("cap_mim_m3_1",)


def check_kit(kit):
    if kit != KIT:
        raise SizeError(f"kit {kit!r} is not supported; lodegrid-sizer knows only {KIT!r}")
    return kit


def to_um(count):
    """Grid count to um, by multiplication only."""
    if isinstance(count, bool) or not isinstance(count, int):
        raise SizeError(f"a gene must be an integer grid count, not {count!r}")
    return count * PITCH_NM / 1000.0


def to_count(um):
    """um to grid count; the size must already lie on the grid."""
    counts = um * 1000.0 / PITCH_NM
    nearest = round(counts)
    if abs(counts - nearest) > 1e-6:
        raise SizeError(f"{um} um is not on the {PITCH_NM} nm placement grid")
    return int(nearest)


def _bins(device):
    try:
        return MODEL_BINS[device]
    except KeyError:
        raise SizeError(f"no model bins for device {device!r}") from None


def _on_discrete(value, allowed):
    return any(abs(value - a) <= DISCRETE_TOLERANCE_UM for a in allowed)


def check_mos(device, finger_width_um, length_um, fingers):
    """Refuse a transistor size that no model bin covers."""
    bins = _bins(device)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizeError(f"{device}: finger count must be a positive integer, not {fingers!r}")
    eps = 1e-9
    if not bins.min_l - eps <= length_um <= bins.max_l + eps:
        raise SizeError(f"{device}: L = {length_um:g} um is outside the model bins "
                        f"({bins.min_l:g} to {bins.max_l:g} um)")
    if not bins.min_w - eps <= finger_width_um <= bins.max_w + eps:
        raise SizeError(f"{device}: finger W = {finger_width_um:g} um is outside the model bins "
                        f"({bins.min_w:g} to {bins.max_w:g} um)")
    if bins.lengths and not _on_discrete(length_um, bins.lengths):
        raise SizeError(f"{device}: L = {length_um:g} um has no model; the kit models only "
                        f"L in {list(bins.lengths)} um")
    if bins.widths and not _on_discrete(finger_width_um, bins.widths):
        raise SizeError(f"{device}: finger W = {finger_width_um:g} um has no model; the kit "
                        f"models only W in {list(bins.widths)} um")


def check_mim(side_um, name="cap_mim_m3_1"):
    if not MIM_MIN_SIDE_UM - 1e-9 <= side_um <= MIM_MAX_SIDE_UM + 1e-9:
        raise SizeError(f"{name}: side {side_um:g} um is outside {MIM_MIN_SIDE_UM:g} to "
                        f"{MIM_MAX_SIDE_UM:g} um")


def round_inward(low_um, high_um, device=None, axis=None):
    """Round a bound pair inward to the grid, and to the model bins of device.

    Returns (low, high) in grid counts. axis is "length" or "width" when a
    device is given. An empty range raises SizeError.
    """
    low = math.ceil(low_um * 1000.0 / PITCH_NM - 1e-9)
    high = math.floor(high_um * 1000.0 / PITCH_NM + 1e-9)
    if device is not None:
        bins = _bins(device)
        if axis == "length":
            lo_bin, hi_bin, allowed = bins.min_l, bins.max_l, bins.lengths
        elif axis == "width":
            lo_bin, hi_bin, allowed = bins.min_w, bins.max_w, bins.widths
        else:
            raise SizeError(f"axis must be 'length' or 'width', not {axis!r}")
        low = max(low, math.ceil(lo_bin * 1000.0 / PITCH_NM - 1e-9))
        high = min(high, math.floor(hi_bin * 1000.0 / PITCH_NM + 1e-9))
        if allowed:
            on_grid = [c for c in range(low, high + 1) if _on_discrete(to_um(c), allowed)]
            if not on_grid:
                raise SizeError(f"{device}: no modelled {axis} on the grid between "
                                f"{low_um:g} and {high_um:g} um")
            low, high = on_grid[0], on_grid[-1]
    if low > high:
        raise SizeError(f"empty range: {low_um:g} to {high_um:g} um holds no grid point"
                        + (f" inside the model bins of {device}" if device else ""))
    return low, high
