"""Drawing helpers shared by the cell generators and the whole block.

A Cell wraps the laygo2 Design under construction; the rest plans, draws and routes the deep
n-well frame of transistors in isolated p-wells.
"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from .. import design as design_mod
from . import export, tech, templates
from .tech import Rules

RING_NET = "vdd"
GATE_BUS_LAYER = "met1"
BUS_LAYER = "met2"


class Cell:
    """A laygo2 Design under construction, with helpers for wires and ports."""

    def __init__(self, name):
        self.design = Design(name=name, libname=templates.LIBRARY)
        self.grid = tech.placement_grid()
        self.count = 0
        self.buses = []

    def place(self, template, params, origin, name):
        if origin[0] % tech.PITCH or origin[1] % tech.PITCH:
            raise ValueError(f"{name}: origin {origin} is off the placement grid")
        instance = templates.TEMPLATES[template].generate(name=name, params=params)
        mn = [origin[0] // tech.PITCH, origin[1] // tech.PITCH]
        return self.design.place(instance, self.grid, mn)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.count += 1
        box = [[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]
        self.design.append(Rect(xy=box, layer=[layer, tech.DRAWING], netname=net,
                                name=f"wire{self.count}"))
        return box

    def port(self, net, layer, box):
        box = np.asarray(box)
        self.design.append(Pin(xy=box, layer=[layer, tech.PIN], netname=net, name=net))

    def via1(self, x, y, net=None):
        shapes = templates.Shapes()
        templates.via1_stack(shapes, x, y, net)
        for layer, b, shape_net in shapes.rects:
            self.rect(layer, b[0], b[1], b[2], b[3], shape_net)

    def mcon(self, x0, y0):
        self.rect("mcon", x0, y0, x0 + Rules.MCON, y0 + Rules.MCON)

    def cover_marker(self):
        """One thick-oxide marker over every template's own, so that no gap or notch is left."""
        boxes = [box for layer, box, kind, _ in export.shapes(self.design)
                 if kind == "rect" and layer[0] == "hvi"]
        if boxes:
            low = np.min([box[0] for box in boxes], axis=0)
            high = np.max([box[1] for box in boxes], axis=0)
            self.rect("hvi", low[0], low[1], high[0], high[1])


def pin_box(instance, name):
    return np.sort(np.asarray(instance.pins[name].xy), axis=0)


def to_nm(um):
    return int(round(um * 1000))


# transistors in isolated p-wells

def mos_params(device, size):
    return {"finger_width": to_nm(size.finger_width), "length": to_nm(size.length),
            "fingers": size.fingers,
            "nets": {"s": device.nets["s"], "d": device.nets["d"], "g": device.nets["g"]}}


def iso_plan(design, sizes, cell, devices):
    """Holes of one deep n-well frame, one per isolated p-well net, in the order of the devices."""
    wells = {}
    for device in devices:
        if not device.is_mos or not device.well.startswith("iso:"):
            raise design_mod.DesignError(f"{cell}: {device.name} is not in an isolated p-well")
        wells.setdefault(device.well.split(":", 1)[1], []).append(device)
    built = {}
    layouts = {}
    for well_net, members in wells.items():
        shapes = [templates.nfet(*_args(device, sizes)).normalised()[0] for device in members]
        built[well_net] = shapes
        layouts[well_net] = templates.hole_layout(shapes)
    hole_height = max(layout["height"] for layout in layouts.values())
    widths = [layouts[net]["width"] for net in wells]
    return {"wells": wells, "built": built, "layouts": layouts, "hole_height": hole_height,
            "widths": widths}


def iso_size(plan):
    """Width and height of the frame of an iso_plan."""
    _, inner_width, inner_height, _ = templates.side_by_side(plan["widths"], plan["hole_height"])
    return inner_width + 2 * templates.RING, inner_height + 2 * templates.RING


def iso_draw(result, sizes, plan, origin=(0, 0)):
    """Frame, taps, devices and fill of an iso_plan, the frame's lower-left corner at origin.

    Returns the frame instance, the gate bars, the source and drain strips and the
    lowest diffusion edge. The strips of each well's own net drop onto its p-tap.
    """
    ox, oy = origin
    frame = result.place("iso_well", {"hole_widths": plan["widths"],
                                      "hole_height": plan["hole_height"],
                                      "ring_net": RING_NET}, origin, "well")
    holes = [(h[0] + ox, h[1] + oy, h[2] + ox, h[3] + oy)
             for h in templates.side_by_side(plan["widths"], plan["hole_height"])[0]]

    # taps, devices and fill
    strips = []
    gates = []
    diff_bottoms = []
    for (well_net, devices), hole in zip(plan["wells"].items(), holes):
        layout = plan["layouts"][well_net]
        tap_length, tap_origin = templates.hole_tap_place(hole, layout)
        tap = result.place("ptap", {"length": tap_length, "net": well_net, "metal": False},
                           tap_origin, f"tap_{well_net}")
        tap_li = pin_box(tap, "li")
        boxes = []
        for device, shapes, (dx, dy) in zip(devices, plan["built"][well_net], layout["origins"]):
            device_origin = (hole[0] + dx, hole[1] + dy)
            instance = result.place("nfet_g5v0d10v5", mos_params(device, sizes[device.name]),
                                    device_origin, device.name)
            left, bottom, right, top = shapes.extent(("diff",))
            boxes.append((device_origin[0] + left, device_origin[1] + bottom,
                          device_origin[0] + right, device_origin[1] + top))
            gates.append((device.nets["g"], pin_box(instance, "g"), instance))
            for index in range(device_regions(sizes[device.name])):
                name = f"sd{index}"
                strips.append((instance.pins[name].netname, pin_box(instance, name), well_net, tap_li))
        if not any(net == well_net for net, _, strip_well, _ in strips if strip_well == well_net):
            raise design_mod.DesignError(f"{result.design.name}: no source or drain of the "
                                         f"{well_net} well is on {well_net}, so its tap has no tie")
        box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
               max(b[2] for b in boxes), max(b[3] for b in boxes))
        fill = templates.Shapes()
        templates.well_fill(fill, hole, hole[1] + layout["tap_top"], box)
        for layer, b, net in fill.rects:
            result.rect(layer, *b, net)
        diff_bottoms.append(box[1])
    drop_well_strips(result, strips)
    return frame, gates, strips, min(diff_bottoms)


def _args(device, sizes):
    params = mos_params(device, sizes[device.name])
    return params["finger_width"], params["length"], params["fingers"], params["nets"]


def device_regions(size):
    return size.fingers + 1


def route_gates(result, gates):
    """One met1 bus per gate net at the height of the tallest gate bar, with stubs up to it."""
    nets = sorted({net for net, _ in gates})
    if len(nets) > 1:
        raise design_mod.DesignError(f"{result.design.name}: one gate net per row, not {nets}")
    for net in nets:
        bars = [box for gate_net, box in gates if gate_net == net]
        y0 = max(box[0][1] for box in bars)
        y1 = max(box[1][1] for box in bars)
        x0 = min(box[0][0] for box in bars)
        x1 = max(box[1][0] for box in bars)
        bus = result.rect(GATE_BUS_LAYER, x0, y0, x1, y1, net)
        for box in bars:
            if box[1][1] < y1:
                result.rect(GATE_BUS_LAYER, box[0][0], box[0][1], box[1][0], y1, net)
        result.buses.append((net, GATE_BUS_LAYER, bus))


def drop_well_strips(result, strips):
    """Each strip on its well's own net drops on met1 onto the well's p-tap."""
    for net, box, well_net, tap_li in strips:
        if net == well_net:
            x = box[0][0] + Rules.M1_MCON
            y = tap_li[0][1]
            result.mcon(x, y)
            result.rect("met1", box[0][0], y - Rules.M1_MCON_END, box[1][0], box[1][1], net)


def route_strips(result, strips, diff_bottom):
    """Source and drain strips off their well's own net meet on met2.

    A net with one strip keeps it as its port. The met2 buses run below the row, the first
    one just under the diffusion and each next one a track lower.
    """
    half_pad = Rules.VIA // 2 + Rules.M2_VIA
    track_pitch = 2 * half_pad + Rules.M2_SPACE
    by_net = {}
    for net, box, well_net, _ in strips:
        if net != well_net:
            by_net.setdefault(net, []).append(box)
    track = 0
    for net, boxes in by_net.items():
        if len(boxes) < 2:
            continue
        y = tech.snap_down(diff_bottom - half_pad - Rules.M1_SPACE, tech.MANUFACTURING) \
            - track * track_pitch
        track += 1
        centres = []
        for box in boxes:
            x = (box[0][0] + box[1][0]) // 2
            centres.append(x)
            result.rect("met1", box[0][0], y - half_pad, box[1][0], box[1][1], net)
            result.via1(x, y, net)
        reach = Rules.VIA // 2 + Rules.M2_VIA_END
        bus = result.rect(BUS_LAYER, min(centres) - reach, y - half_pad, max(centres) + reach,
                          y + half_pad, net)
        result.buses.append((net, BUS_LAYER, bus))
