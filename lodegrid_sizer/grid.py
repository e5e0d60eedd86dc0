"""Placement grid, model bins and the integer genes.

Every width, length and MIM side is an integer count of the one 50 nm placement grid,
and decoding only multiplies by the pitch. A size that no model bin of the kit covers
is refused, and bounds are rounded inward to the grid and to the bins. The bins are
read from the kit's model cards.
"""

from dataclasses import dataclass
import math

from . import kit

PITCH_NM = 50
KIT = "sky130"


class SizeError(ValueError):
    """A size or gene that the grid or the kit's model bins cannot hold."""


@dataclass(frozen=True)
class ModelBins:
    """The kit's model bins of a device, in um per finger.

    Each bin is (lmin, lmax, wmin, wmax). A size at an edge takes the upper bin, so a
    bin holds lmin <= L < lmax and wmin <= W < wmax, and the largest edges are outside.
    """

    bins: tuple

    @property
    def min_l(self):
        return min(b[0] for b in self.bins)

    @property
    def max_l(self):
        return max(b[1] for b in self.bins)

    @property
    def min_w(self):
        return min(b[2] for b in self.bins)

    @property
    def max_w(self):
        return max(b[3] for b in self.bins)

    @property
    def length_edges(self):
        return tuple(sorted({edge for b in self.bins for edge in b[:2]}))

    @property
    def width_edges(self):
        return tuple(sorted({edge for b in self.bins for edge in b[2:]}))

    def covers(self, length_um, finger_width_um):
        eps = 1e-9
        return any(lmin - eps <= length_um < lmax - eps and wmin - eps <= finger_width_um < wmax - eps
                   for lmin, lmax, wmin, wmax in self.bins)


MOS_DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")

# cap_mim_m3_1 side, within the bounds of the kit's Magic device parameters
MIM_MIN_SIDE_UM = 2.0
MIM_MAX_SIDE_UM = 30.0

MIM_DEVICES = ("cap_mim_m3_1",)


def check_kit(name):
    if name != KIT:
        raise SizeError(f"kit {name!r} is not supported; lodegrid-sizer knows only {KIT!r}")
    return name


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


def model_bins(device):
    """The kit's model bins of device, read from its model cards."""
    if device not in MOS_DEVICES:
        raise SizeError(f"no model bins for device {device!r}")
    try:
        return ModelBins(kit.model_bins(device))
    except kit.KitError as error:
        raise SizeError(f"{device}: {error}") from None


def check_mos(device, finger_width_um, length_um, fingers):
    """Refuse a transistor size that no model bin of the kit covers."""
    bins = model_bins(device)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizeError(f"{device}: finger count must be a positive integer, not {fingers!r}")
    if not bins.covers(length_um, bins.min_w):
        raise SizeError(f"{device}: L = {length_um:g} um is outside the model bins "
                        f"({bins.min_l:g} um up to {bins.max_l:g} um)")
    if not bins.covers(length_um, finger_width_um):
        raise SizeError(f"{device}: finger W = {finger_width_um:g} um is outside the model bins "
                        f"({bins.min_w:g} um up to {bins.max_w:g} um)")


def check_mim(side_um, name="cap_mim_m3_1"):
    if not MIM_MIN_SIDE_UM - 1e-9 <= side_um <= MIM_MAX_SIDE_UM + 1e-9:
        raise SizeError(f"{name}: side {side_um:g} um is outside {MIM_MIN_SIDE_UM:g} to "
                        f"{MIM_MAX_SIDE_UM:g} um")


def round_inward(low_um, high_um, device=None, axis=None):
    """Round a bound pair inward to the grid, and to the model bins of device.

    Returns (low, high) in grid counts. axis is "length" or "width" when a
    device is given. The largest bin edge is outside the bins, so an upper
    bound at it becomes the grid count below. An empty range raises SizeError.
    """
    low = math.ceil(low_um * 1000.0 / PITCH_NM - 1e-9)
    high = math.floor(high_um * 1000.0 / PITCH_NM + 1e-9)
    if device is not None:
        bins = model_bins(device)
        if axis == "length":
            lo_bin, hi_bin = bins.min_l, bins.max_l
        elif axis == "width":
            lo_bin, hi_bin = bins.min_w, bins.max_w
        else:
            raise SizeError(f"axis must be 'length' or 'width', not {axis!r}")
        low = max(low, math.ceil(lo_bin * 1000.0 / PITCH_NM - 1e-9))
        high = min(high, math.ceil(hi_bin * 1000.0 / PITCH_NM - 1e-9) - 1)
    if low > high:
        raise SizeError(f"empty range: {low_um:g} to {high_um:g} um holds no grid point"
                        + (f" inside the model bins of {device}" if device else ""))
    return low, high
