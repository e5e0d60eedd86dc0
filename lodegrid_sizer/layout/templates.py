"""laygo2 templates for the SKY130 5 V devices, taps, isolated wells and the MIM capacitor.

Each template is a laygo2 UserDefinedTemplate whose instance is a VirtualInstance of Rect
and Pin objects. Shapes are built in nanometres on the 5 nm grid, then shifted so that the
template's bounding box starts at the origin and spans whole placement pitches.
"""

import klayout.db
import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import tech
from .geometry import SD_INNER_UM, SD_OUTER_UM
from .tech import Rules

LIBRARY = "lodegrid_sky130"

SD_INNER = round(SD_INNER_UM * 1000)
SD_OUTER = round(SD_OUTER_UM * 1000)

# layers that set a template's bounding box (implants and markers may spill over)
OUTLINE_LAYERS = ("diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "nwell", "dnwell")


def snap(value):
    return int(value) // tech.MANUFACTURING * tech.MANUFACTURING


def cuts(start, stop, size, space):
    """Start coordinates of as many cuts as fit in [start, stop], centred on the span."""
    count = max(1, (stop - start - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    first = start + snap((stop - start - span) / 2)
    return [first + i * (size + space) for i in range(count)]


class Shapes:
    """Rectangles and pins of one template or cell, before they become laygo2 objects."""

    def __init__(self):
        self.rects = []
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects.append((layer, box, net))
        return box

    def pin(self, name, layer, box, net):
        self.pins[name] = (layer, tuple(box), net)

    def add(self, other, dx=0, dy=0, prefix=""):
        for layer, box, net in other.rects:
            self.rects.append((layer, _moved(box, dx, dy), net))
        for name, (layer, box, net) in other.pins.items():
            self.pins[prefix + name] = (layer, _moved(box, dx, dy), net)

    def moved(self, dx, dy):
        result = Shapes()
        result.add(self, dx, dy)
        return result

    def extent(self, layers=OUTLINE_LAYERS):
        boxes = [box for layer, box, _ in self.rects if layer in layers]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def normalised(self):
        """Shapes shifted so that the grid-rounded outline starts at the origin, and that outline."""
        x0, y0, x1, y1 = self.extent()
        dx, dy = -tech.snap_down(x0), -tech.snap_down(y0)
        width = tech.snap_up(x1 + dx)
        height = tech.snap_up(y1 + dy)
        return self.moved(dx, dy), (dx, dy), np.array([[0, 0], [width, height]])


def _moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def laygo_pins(shapes):
    return {name: Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=[layer, tech.PIN], netname=net, name=name)
            for name, (layer, b, net) in shapes.pins.items()}


def virtual_instance(shapes, cellname, name=None, shape=None, pitch=None, transform="R0",
                     outline=None):
    elements = {}
    for index, (layer, b, net) in enumerate(shapes.rects):
        elements[f"{layer}_{index}"] = Rect(xy=[[b[0], b[1]], [b[2], b[3]]],
                                            layer=[layer, tech.DRAWING], netname=net)
    size = outline[1] if outline is not None else np.array(shapes.extent()[2:])
    return VirtualInstance(name=name, libname=LIBRARY, cellname=cellname, xy=np.array([0, 0]),
                           native_elements=elements, shape=shape, pitch=pitch,
                           transform=transform, unit_size=size, pins=laygo_pins(shapes))


def user_template(cellname, build):
    """A UserDefinedTemplate from build(params) -> Shapes, normalised to the grid."""

    def made(params):
        return build(params).normalised()

    def bbox(params):
        return made(params)[2]

    def pins(params):
        return laygo_pins(made(params)[0])

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes, _, outline = made(params)
        return virtual_instance(shapes, cellname, name, shape, pitch, transform, outline)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cellname)


# contacts and vias

def via1_stack(shapes, x, y, net=None):
    """via1 centred on (x, y) with its met1 and met2 landing pads."""
    half = Rules.VIA // 2
    shapes.rect("via", x - half, y - half, x + half, y + half)
    shapes.rect("met1", x - half - Rules.M1_VIA_END, y - half - Rules.M1_VIA,
                x + half + Rules.M1_VIA_END, y + half + Rules.M1_VIA, net)
    shapes.rect("met2", x - half - Rules.M2_VIA_END, y - half - Rules.M2_VIA,
                x + half + Rules.M2_VIA_END, y + half + Rules.M2_VIA, net)


def mcon_column(shapes, x0, y0, y1):
    """mcons stacked in [y0, y1] at x0 (li must already cover them); returns their span."""
    starts = cuts(y0, y1, Rules.MCON, Rules.MCON_SPACE)
    for y in starts:
        shapes.rect("mcon", x0, y, x0 + Rules.MCON, y + Rules.MCON)
    return starts[0], starts[-1] + Rules.MCON


def mcon_row(shapes, x0, x1, y0):
    starts = cuts(x0, x1, Rules.MCON, Rules.MCON_SPACE)
    for x in starts:
        shapes.rect("mcon", x, y0, x + Rules.MCON, y0 + Rules.MCON)
    return starts[0], starts[-1] + Rules.MCON


def met1_strip(shapes, x0, x1, y0, y1, net, grow="down"):
    """met1 of at least the minimum area, grown along y in the given direction."""
    width = x1 - x0
    need = -(-Rules.M1_AREA // width)
    if y1 - y0 < need:
        if grow == "down":
            y0 = y1 - snap(need + tech.MANUFACTURING - 1)
        else:
            y1 = y0 + snap(need + tech.MANUFACTURING - 1)
    return shapes.rect("met1", x0, y0, x1, y1, net)


# transistors

def mos_row(kind, finger_width, length, fingers, nets):
    """Finger row of an nfet_g5v0d10v5 or pfet_g5v0d10v5, diffusion from (0, 0).

    Regions alternate source and drain from the left, starting with the source, and the
    gates are contacted above the diffusion. Pins: g (met1 gate bar), gate0 (the first gate's
    contact), sd0 .. sdN (met1).
    """
    shapes = Shapes()
    is_n = kind.startswith("nfet")
    implant = "nsdm" if is_n else "psdm"
    gate_contact = Rules.GATE_CONTACT_NDIFF if is_n else Rules.GATE_CONTACT_PDIFF
    width = finger_width

    # regions and gates along x
    regions = []
    x = 0
    for index in range(fingers + 1):
        outer = index in (0, fingers)
        size = SD_OUTER if outer else SD_INNER
        regions.append((x, x + size))
        x += size
        if index < fingers:
            x += length
    diff_right = x
    gates = [(regions[i][1], regions[i + 1][0]) for i in range(fingers)]

    shapes.rect("diff", 0, 0, diff_right, width)
    shapes.rect(implant, -Rules.IMPLANT_ENCLOSE, -Rules.IMPLANT_ENCLOSE,
                diff_right + Rules.IMPLANT_ENCLOSE, width + Rules.IMPLANT_ENCLOSE)

    # source and drain contacts
    licon_y = cuts(Rules.DIFF_LICON, width - Rules.DIFF_LICON, Rules.LICON, Rules.LICON_SPACE)
    li_y0 = licon_y[0] - Rules.LI_LICON_END
    li_y1 = licon_y[-1] + Rules.LICON + Rules.LI_LICON_END
    gate_licon_y0 = width + gate_contact
    gate_met1_y0 = gate_licon_y0 - Rules.M1_MCON
    met1_top = min(gate_met1_y0 - Rules.M1_SPACE, li_y1 + Rules.M1_MCON_END)
    for index, (left, right) in enumerate(regions):
        if index == 0:
            licon_x = right - Rules.LICON_GATE - Rules.LICON
        elif index == fingers:
            licon_x = left + Rules.LICON_GATE
        else:
            licon_x = left + (right - left - Rules.LICON) // 2
        net = nets["s"] if index % 2 == 0 else nets["d"]
        for y in licon_y:
            shapes.rect("licon1", licon_x, y, licon_x + Rules.LICON, y + Rules.LICON)
        shapes.rect("li1", licon_x, li_y0, licon_x + Rules.LICON, li_y1, net)
        mcon_y0, mcon_y1 = mcon_column(shapes, licon_x, li_y0, met1_top - Rules.M1_MCON_END)
        box = met1_strip(shapes, licon_x - Rules.M1_MCON, licon_x + Rules.LICON + Rules.M1_MCON,
                         mcon_y0 - Rules.M1_MCON_END, mcon_y1 + Rules.M1_MCON_END, net)
        shapes.pin(f"sd{index}", "met1", box, net)

    # gates, their contacts and the gate bar
    gate_licon_y1 = gate_licon_y0 + Rules.LICON
    poly_top = gate_licon_y1 + Rules.POLY_LICON
    centres = []
    for left, right in gates:
        shapes.rect("poly", left, -Rules.POLY_ENDCAP, right, poly_top, nets["g"])
        licon_x = left + (right - left - Rules.LICON) // 2
        shapes.rect("licon1", licon_x, gate_licon_y0, licon_x + Rules.LICON, gate_licon_y1)
        shapes.rect("mcon", licon_x, gate_licon_y0, licon_x + Rules.MCON, gate_licon_y1)
        centres.append(licon_x)
    first, last = centres[0], centres[-1] + Rules.LICON
    shapes.pin("gate0", "li1", (first, gate_licon_y0, first + Rules.LICON, gate_licon_y1), nets["g"])
    shapes.rect("npc", first - Rules.NPC_LICON, gate_licon_y0 - Rules.NPC_LICON,
                last + Rules.NPC_LICON, gate_licon_y1 + Rules.NPC_LICON)
    shapes.rect("li1", first - Rules.LI_LICON_END, gate_licon_y0, last + Rules.LI_LICON_END,
                gate_licon_y1, nets["g"])
    bar_x0, bar_x1 = first - Rules.M1_MCON_END, last + Rules.M1_MCON_END
    bar_height = Rules.LICON + 2 * Rules.M1_MCON
    need = -(-Rules.M1_AREA // bar_height)
    if bar_x1 - bar_x0 < need:
        grow = snap((need - (bar_x1 - bar_x0)) // 2 + tech.MANUFACTURING)
        bar_x0, bar_x1 = bar_x0 - grow, bar_x1 + grow
    box = shapes.rect("met1", bar_x0, gate_met1_y0, bar_x1, gate_licon_y1 + Rules.M1_MCON, nets["g"])
    shapes.pin("g", "met1", box, nets["g"])
    return shapes


def tap_strip(kind, length, net, metal=True):
    """Contacted p-tap (kind "p") or n-tap (kind "n") strip along x from (0, 0)."""
    shapes = Shapes()
    height = Rules.LICON + 2 * Rules.TAP_LICON_SIDE
    shapes.rect("tap", 0, 0, length, height, net)
    shapes.rect("psdm" if kind == "p" else "nsdm", -Rules.IMPLANT_ENCLOSE, -Rules.IMPLANT_ENCLOSE,
                length + Rules.IMPLANT_ENCLOSE, height + Rules.IMPLANT_ENCLOSE)
    y0 = Rules.TAP_LICON_SIDE
    starts = cuts(Rules.TAP_LICON_END, length - Rules.TAP_LICON_END, Rules.LICON, Rules.LICON_SPACE)
    for x in starts:
        shapes.rect("licon1", x, y0, x + Rules.LICON, y0 + Rules.LICON)
    li = shapes.rect("li1", starts[0] - Rules.LI_LICON_END, y0, starts[-1] + Rules.LICON + Rules.LI_LICON_END,
                     y0 + Rules.LICON, net)
    shapes.pin("li", "li1", li, net)
    if metal:
        x0, x1 = mcon_row(shapes, li[0], li[2], y0)
        box = shapes.rect("met1", x0 - Rules.M1_MCON_END, y0 - Rules.M1_MCON, x1 + Rules.M1_MCON_END,
                          y0 + Rules.LICON + Rules.M1_MCON, net)
        shapes.pin("tie", "met1", box, net)
    return shapes


TAP_HEIGHT = Rules.LICON + 2 * Rules.TAP_LICON_SIDE


def nfet(finger_width, length, fingers, nets):
    """nfet_g5v0d10v5 row under its thick-oxide marker and hvntm."""
    shapes = mos_row("nfet", finger_width, length, fingers, nets)
    x0, _, x1, _ = shapes.extent(("diff",))
    shapes.rect("hvntm", x0 - Rules.HVNTM_ENCLOSE, -Rules.HVNTM_ENCLOSE, x1 + Rules.HVNTM_ENCLOSE,
                finger_width + Rules.HVNTM_ENCLOSE)
    _marker(shapes)
    return shapes


def pfet(finger_width, length, fingers, nets, well_net):
    """pfet_g5v0d10v5 row in its own n-well, with an n-tap on well_net below it."""
    shapes = mos_row("pfet", finger_width, length, fingers, nets)
    x0, _, x1, _ = shapes.extent(("diff",))
    tap_y = -Rules.POLY_ENDCAP - Rules.DIFF_TAP - TAP_HEIGHT
    shapes.add(tap_strip("n", x1 - x0, well_net), x0, tap_y, prefix="well_")
    enclose = Rules.NWELL_ENCLOSE_PDIFF
    top = shapes.extent(("poly", "met1"))[3]
    shapes.rect("nwell", x0 - enclose, tap_y - Rules.NWELL_ENCLOSE_NTAP, x1 + enclose,
                max(finger_width + enclose, top), well_net)
    _marker(shapes)
    return shapes


def bare_pfet(finger_width, length, fingers, nets):
    """pfet_g5v0d10v5 row under its thick-oxide marker, for an n-well and tap drawn around a group."""
    shapes = mos_row("pfet", finger_width, length, fingers, nets)
    _marker(shapes)
    return shapes


def _marker(shapes, margin=0):
    x0, y0, x1, y1 = shapes.extent()
    shapes.rect("hvi", x0 - margin, y0 - margin, x1 + margin, y1 + margin)


# isolated p-well

RING = tech.snap_up(Rules.NWELL_OVER_DNWELL_OUT + Rules.NWELL_OVER_DNWELL_IN)
BAR = tech.snap_up(Rules.NWELL_WIDTH)
HOLE_MINIMUM = Rules.HV_NWELL_SPACE


def iso_frame(holes, inner_width, inner_height, ring_net, tap_span):
    """Deep n-well with p-well holes, and n-well over the rest of the frame.

    The n-well covers the deep n-well edge 0.4 um outside and 1.03 um inside. holes are
    rectangles from the frame's origin (a hole may take several), and the n-tap on ring_net
    runs along tap_span (x0, x1, y).
    """
    shapes = Shapes()
    width = inner_width + 2 * RING
    height = inner_height + 2 * RING
    out = Rules.NWELL_OVER_DNWELL_OUT
    shapes.rect("dnwell", out, out, width - out, height - out, ring_net)

    # klayout cuts the holes out and splits what is left into rectangles
    well = klayout.db.Region(klayout.db.Box(0, 0, width, height))
    well -= klayout.db.Region([klayout.db.Box(*hole) for hole in holes])
    for polygon in well.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            shapes.rect("nwell", box.left, box.bottom, box.right, box.top, ring_net)

    x0, x1, y = tap_span
    shapes.add(tap_strip("n", x1 - x0, ring_net), x0, y, prefix="ring_")
    shapes.rect("hvi", 0, 0, width, height)
    return shapes


def side_by_side(hole_widths, hole_height):
    """Holes in a row split by n-well bars, with the ring's n-tap along the top.

    Returns the hole rectangles, the frame's inner size and the n-tap's span.
    """
    holes = []
    x = RING
    for hole in hole_widths:
        holes.append((x, RING, x + hole, RING + hole_height))
        x += hole + BAR
    inner_width = x - BAR - RING
    tap_span = (RING, RING + inner_width, RING + hole_height + Rules.NWELL_ENCLOSE_NTAP)
    return holes, inner_width, hole_height, tap_span


def well_fill(shapes, hole, tap_top, devices_box):
    """Implant and hvntm over a whole hole, so that no narrow gaps remain between devices."""
    x0, y0, x1, y1 = hole
    middle = tap_top + Rules.DIFF_TAP // 2
    dx0, dy0, dx1, dy1 = devices_box
    shapes.rect("psdm", x0 + Rules.NWELL_PTAP - Rules.IMPLANT_ENCLOSE, y0 + Rules.NWELL_PTAP - Rules.IMPLANT_ENCLOSE,
                x1 - Rules.NWELL_PTAP + Rules.IMPLANT_ENCLOSE, middle)
    shapes.rect("nsdm", dx0 - Rules.IMPLANT_ENCLOSE, middle, dx1 + Rules.IMPLANT_ENCLOSE,
                dy1 + Rules.IMPLANT_ENCLOSE)
    shapes.rect("hvntm", dx0 - Rules.HVNTM_ENCLOSE, tap_top + Rules.HVNTM_ENCLOSE,
                dx1 + Rules.HVNTM_ENCLOSE, dy1 + Rules.HVNTM_ENCLOSE)


# MIM capacitor

def mim(side, top_net, bottom_net):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 array and met4 top plate."""
    shapes = Shapes()
    enclose = Rules.M3_ENCLOSE_CAPM
    total = side + 2 * enclose
    shapes.rect("met3", 0, 0, total, total, bottom_net)
    capm = (enclose, enclose, enclose + side, enclose + side)
    shapes.rect("capm", *capm, top_net)
    inner = Rules.CAPM_ENCLOSE_VIA3
    starts = cuts(capm[0] + inner, capm[2] - inner, Rules.VIA3, Rules.VIA3_SPACE)
    for x in starts:
        for y in starts:
            shapes.rect("via3", x, y, x + Rules.VIA3, y + Rules.VIA3)
    top = shapes.rect("met4", *capm, top_net)
    shapes.pin("top", "met4", top, top_net)
    shapes.pin("bottom", "met3", (0, 0, enclose, total), bottom_net)
    return shapes


# templates

def mos_template(kind):
    def build(params):
        nets = params.get("nets", {"s": "s", "d": "d", "g": "g"})
        args = (params["finger_width"], params["length"], params["fingers"], nets)
        if kind == "nfet_g5v0d10v5":
            return nfet(*args)
        if not params.get("well_tap", True):
            return bare_pfet(*args)
        return pfet(*args, params.get("well_net", "vdd"))
    return user_template(kind, build)


def tap_template(kind):
    def build(params):
        shapes = tap_strip(kind, params["length"], params.get("net", "vss"), params.get("metal", True))
        _marker(shapes, Rules.IMPLANT_ENCLOSE)
        if kind == "n":
            x0, y0, x1, y1 = shapes.extent(("tap",))
            shapes.rect("nwell", x0 - Rules.NWELL_ENCLOSE_NTAP, y0 - Rules.NWELL_ENCLOSE_NTAP,
                        x1 + Rules.NWELL_ENCLOSE_NTAP, y1 + Rules.NWELL_ENCLOSE_NTAP, params.get("net"))
            _marker(shapes)
        return shapes
    return user_template(f"{kind}tap", build)


def mim_template():
    def build(params):
        return mim(params["side"], params.get("top", "top"), params.get("bottom", "bottom"))
    return user_template("cap_mim_m3_1", build)


def row_origins(devices, left, tap_top):
    """Grid origins of device rows set left to right over a tap, and their diffusion's right edge.

    devices are normalised Shapes. Each diffusion starts left or a diffusion space after the one
    before, and a tap-to-diffusion space above tap_top.
    """
    origins = []
    x = left
    for device in devices:
        diff_left, diff_bottom, diff_right, _ = device.extent(("diff",))
        origin = (tech.snap_up(x - diff_left), tech.snap_up(tap_top + Rules.DIFF_TAP - diff_bottom))
        origins.append(origin)
        x = origin[0] + diff_right + Rules.DIFF_SPACE
    return origins, x - Rules.DIFF_SPACE


def row_top(devices, origins, diff_margin):
    """Highest edge of the placed rows: their outline, or their diffusion plus diff_margin."""
    return max(max(origin[1] + device.extent()[3], origin[1] + device.extent(("diff",))[3] + diff_margin)
               for device, origin in zip(devices, origins))


def hole_layout(devices):
    """Places in one hole of an isolated well: a p-tap strip along the bottom, then the row.

    devices are normalised Shapes. Returns the tap's place and each device's origin, relative
    to the hole's lower-left corner and on the placement grid, with the hole's size.
    """
    tap_y = tech.snap_up(Rules.NWELL_PTAP)
    tap_top = tap_y + TAP_HEIGHT
    origins, right = row_origins(devices, Rules.NWELL_NDIFF, tap_top)
    height = row_top(devices, origins, Rules.NWELL_NDIFF)
    # Magic applies the 2 um spacing of HV n-wells across a hole as well
    width = max(HOLE_MINIMUM, tech.snap_up(right + Rules.NWELL_NDIFF))
    return {"tap_y": tap_y, "tap_top": tap_top, "origins": origins, "width": width,
            "height": max(HOLE_MINIMUM, tech.snap_up(height))}


def hole_tap_place(hole, layout):
    """Length and origin in the frame of the p-tap strip along the bottom of a hole."""
    margin = tech.snap_up(Rules.NWELL_PTAP)
    return (hole[2] - hole[0]) - 2 * margin, (hole[0] + margin, hole[1] + layout["tap_y"])


def hole_tap(hole, layout, well_net, metal=False):
    """The p-tap strip of a hole, at its place in the frame."""
    length, origin = hole_tap_place(hole, layout)
    return tap_strip("p", length, well_net, metal), origin


def iso_nfet(finger_width, length, fingers, nets, well_net, ring_net):
    """One nfet_g5v0d10v5 in its own isolated p-well, with the p-tap on well_net."""
    device = nfet(finger_width, length, fingers, nets).normalised()[0]
    layout = hole_layout([device])
    holes, inner_width, inner_height, tap_span = side_by_side([layout["width"]], layout["height"])
    frame = iso_frame(holes, inner_width, inner_height, ring_net, tap_span)
    hole = holes[0]
    tap, (tap_x, tap_y) = hole_tap(hole, layout, well_net, metal=True)
    frame.add(tap, tap_x, tap_y, prefix="well_")
    dx, dy = layout["origins"][0]
    frame.add(device, hole[0] + dx, hole[1] + dy)
    left, bottom, right, top = device.moved(hole[0] + dx, hole[1] + dy).extent(("diff",))
    well_fill(frame, hole, hole[1] + layout["tap_top"], (left, bottom, right, top))
    return frame


def iso_nfet_template():
    def build(params):
        return iso_nfet(params["finger_width"], params["length"], params["fingers"],
                        params.get("nets", {"s": "s", "d": "d", "g": "g"}),
                        params.get("well_net", "b"), params.get("ring_net", "vdd"))
    return user_template("nfet_g5v0d10v5_iso", build)


def iso_frame_template():
    def build(params):
        holes, inner_width, inner_height, tap_span = side_by_side(params["hole_widths"],
                                                                  params["hole_height"])
        return iso_frame(holes, inner_width, inner_height, params["ring_net"], tap_span)
    return user_template("iso_well", build)


TEMPLATES = {
    "nfet_g5v0d10v5": mos_template("nfet_g5v0d10v5"),
    "pfet_g5v0d10v5": mos_template("pfet_g5v0d10v5"),
    "nfet_g5v0d10v5_iso": iso_nfet_template(),
    "iso_well": iso_frame_template(),
    "ptap": tap_template("p"),
    "ntap": tap_template("n"),
    "cap_mim_m3_1": mim_template(),
}
