"""Whole-block layout: device groups in one row, a routing channel under it, MIM capacitors over it.

Devices are grouped by their well. The isolated p-wells share one deep n-well frame, each n-well
net gets one n-well with its n-tap along the bottom, and the substrate devices stand over a p-tap.
The groups sit side by side in the order of the design file. Every source, drain, gate and tap
drops on met2 to its net's met1 track in the channel, and each MIM plate reaches its track
through a via stack at a column that no drop comes near.
"""

from dataclasses import dataclass

from laygo2.object.physical import Text

from .. import design as design_mod
from . import tech, templates
from .parts import (Cell, RING_NET, device_regions, iso_draw, iso_plan, iso_size, mos_params,
                    pin_box, to_nm)
from .tech import Rules

# floorplan, in nm
GROUP_SPACE = 5000
MARGIN = tech.snap_up(Rules.NWELL_ENCLOSE_NTAP)
TIE_ROOM = 1000
TRACK_PITCH = 500
CHANNEL_MARGIN = 500
CHANNEL_GAP = 1000
CAP_SPACE = 1500
TAB = 600
COLUMN_CLEARANCE = 450
TIE_CLEARANCE = 600

# via1 with its landing pads: half sizes across and along the pad's long side
VIA_HALF = Rules.VIA // 2
PAD_ACROSS = VIA_HALF + Rules.M1_VIA
PAD_ALONG = VIA_HALF + Rules.M1_VIA_END
TRACK_HALF = PAD_ACROSS
STUB_HALF = Rules.M2_WIDTH // 2

# via2 landing on met2 and met3
VIA2_HALF = Rules.VIA2 // 2
M2_STACK_ACROSS = VIA2_HALF + Rules.M2_VIA2
M2_STACK_ALONG = VIA2_HALF + Rules.M2_VIA2_END
VIA3_HALF = Rules.VIA3 // 2


@dataclass
class Drop:
    """Where a net leaves a device or tap on met2: a via1 at (x, y) on a met1 bar or strip."""
    net: str
    x: int
    y: int
    along: str
    track_y: int = 0


def block_cell(design, sizes, cell):
    """The whole block: every device of the block and of its sub-cells, routed flat."""
    if cell != design.block:
        raise design_mod.DesignError(f"{cell} is not the block of {design.path}")
    devices = list(design.devices.values())
    nets = {d.name: block_nets(design, d) for d in devices}
    mos = [d for d in devices if d.is_mos]
    mims = [d for d in devices if not d.is_mos]
    if not mos:
        raise design_mod.DesignError(f"{cell}: the block has no transistor")

    result = Cell(cell)
    groups = plan_groups(design, sizes, mos, nets)
    row_y = row_bottom(groups, mims, nets)
    drops = []
    x = 0
    for group in groups:
        drops += group.draw(result, x, row_y)
        x += group.width + GROUP_SPACE

    tracks = track_order(drops, mims, nets, design.sensitive, design.shielded, design.apart)
    track_y = {net: CHANNEL_MARGIN + index * TRACK_PITCH for index, net in enumerate(tracks)}
    for drop in drops:
        drop.track_y = track_y[drop.net]
    stacks = place_caps(result, sizes, mims, nets, drops, track_y, row_y)
    route_drops(result, drops, track_y)
    draw_tracks(result, drops, stacks, track_y, design.ports)
    return result


def block_nets(design, device):
    """Device nets in the block's names; a sub-cell's inner net gets the sub-cell's prefix."""
    if device.cell == design.block:
        return dict(device.nets)
    ports = design.cells[device.cell]["ports"]
    return {terminal: net if net in ports else f"x{device.cell}_{net}"
            for terminal, net in device.nets.items()}


def row_bottom(groups, mims, nets):
    """Lower edge of the row: over the channel, which holds one track per net."""
    names = set()
    for group in groups:
        names |= group.nets
    for device in mims:
        names |= set(nets[device.name].values())
    channel_top = CHANNEL_MARGIN + (len(names) - 1) * TRACK_PITCH + TRACK_HALF
    return tech.snap_up(channel_top + CHANNEL_GAP)


# groups of the row

def plan_groups(design, sizes, devices, nets):
    keys = []
    members = {}
    for device in devices:
        key = "iso" if device.well.startswith("iso:") else device.well
        if key not in members:
            keys.append(key)
            members[key] = []
        members[key].append(device)
    groups = []
    for key in keys:
        if key == "iso":
            groups.append(IsoGroup(design, sizes, members[key], nets))
        else:
            groups.append(TapGroup(key, sizes, members[key], nets))
    return groups


def device_drops(instance, size, nets):
    """A drop for the gate and for every source and drain strip of a placed transistor."""
    gate = pin_box(instance, "g")
    contact = pin_box(instance, "gate0")
    result = [Drop(nets["g"], int(contact[0][0] + contact[1][0]) // 2,
                   int(gate[0][1]) + PAD_ACROSS, "x")]
    for index in range(device_regions(size)):
        name = f"sd{index}"
        terminal = "s" if index % 2 == 0 else "d"
        box = pin_box(instance, name)
        result.append(Drop(nets[terminal], int(box[0][0] + box[1][0]) // 2,
                           int(box[0][1]) + PAD_ALONG, "y"))
    return result


def tie_drop(net, tie, others):
    """A drop on a tap's met1 tie, at the first column clear of every other drop."""
    y = int(tie[0][1]) + PAD_ACROSS
    x0, x1 = int(tie[0][0]) + PAD_ALONG, int(tie[1][0]) - PAD_ALONG
    for x in range(tech.snap_up(x0, tech.MANUFACTURING), x1 + 1, tech.MANUFACTURING):
        if all(abs(x - drop.x) >= TIE_CLEARANCE for drop in others):
            return Drop(net, x, y, "x")
    raise design_mod.DesignError(f"no column on the {net} tie is clear of the drops beside it")


class IsoGroup:
    """The isolated p-wells in one deep n-well frame, with the n-well ring on vdd."""

    def __init__(self, design, sizes, devices, nets):
        for device in devices:
            if nets[device.name]["b"] != device.well.split(":", 1)[1]:
                raise design_mod.DesignError(f"{device.name}: bulk {device.nets['b']} is not its "
                                             f"well {device.well}")
        self.sizes = sizes
        self.devices = devices
        self.device_nets = nets
        self.plan = iso_plan(design, sizes, design.block, devices)
        self.width, self.height = iso_size(self.plan)
        self.nets = {RING_NET} | {net for d in devices for net in nets[d.name].values()}

    def draw(self, result, x, y):
        frame, _, _, _ = iso_draw(result, self.sizes, self.plan, (x, y))
        drops = []
        for device in self.devices:
            instance = result.design.virtual_instances[device.name]
            drops += device_drops(instance, self.sizes[device.name], self.device_nets[device.name])
        drops.append(tie_drop(RING_NET, pin_box(frame, "ring_tie"), drops))
        return drops


class TapGroup:
    """Transistors in a row over one tap strip: pfets in a shared n-well, or nfets on the substrate."""

    def __init__(self, key, sizes, devices, nets):
        self.key = key
        self.sizes = sizes
        self.devices = devices
        self.device_nets = nets
        self.is_nwell = key.startswith("nwell:")
        bulks = {nets[d.name]["b"] for d in devices}
        if len(bulks) != 1:
            raise design_mod.DesignError(f"the {key} devices have bulks {sorted(bulks)}, not one net")
        self.tap_net = bulks.pop()
        if self.is_nwell and self.tap_net != key.split(":", 1)[1]:
            raise design_mod.DesignError(f"the {key} devices have bulk {self.tap_net}")

        # devices from the left over the tap, as in a hole of an isolated well
        self.tap_top = MARGIN + templates.TAP_HEIGHT
        self.shapes = [self.build(self.params(device)) for device in devices]
        self.origins, self.devices_right = templates.row_origins(self.shapes, MARGIN, self.tap_top)
        top = templates.row_top(self.shapes, self.origins, MARGIN)
        self.tap_length = tech.snap_up(self.devices_right + TIE_ROOM - MARGIN)
        self.width = MARGIN + self.tap_length + MARGIN
        self.height = tech.snap_up(top + MARGIN)
        self.nets = {self.tap_net} | {net for d in devices for net in nets[d.name].values()}

    @property
    def template(self):
        return "pfet_g5v0d10v5" if self.is_nwell else "nfet_g5v0d10v5"

    def params(self, device):
        params = mos_params(device, self.sizes[device.name])
        params["nets"] = {t: self.device_nets[device.name][t] for t in ("s", "d", "g")}
        if self.is_nwell:
            params["well_tap"] = False
        return params

    def build(self, params):
        args = (params["finger_width"], params["length"], params["fingers"], params["nets"])
        shapes = templates.bare_pfet(*args) if self.is_nwell else templates.nfet(*args)
        return shapes.normalised()[0]

    def draw(self, result, x, y):
        name = self.key.replace(":", "_")
        if self.is_nwell:
            tap = result.place("ntap", {"length": self.tap_length, "net": self.tap_net}, (x, y),
                               f"tap_{name}")
        else:
            tap = result.place("ptap", {"length": self.tap_length, "net": self.tap_net},
                               (x + MARGIN, y + MARGIN), f"tap_{name}")
        drops = []
        boxes = []
        for device, shapes, (dx, dy) in zip(self.devices, self.shapes, self.origins):
            instance = result.place(self.template, self.params(device), (x + dx, y + dy), device.name)
            left, bottom, right, top = shapes.extent(("diff",))
            boxes.append((x + dx + left, y + dy + bottom, x + dx + right, y + dy + top))
            drops += device_drops(instance, self.sizes[device.name], self.device_nets[device.name])
        drops.append(tie_drop(self.tap_net, pin_box(tap, "tie"), drops))

        # one implant over the devices and one over the tap, and the group's n-well
        box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
               max(b[2] for b in boxes), max(b[3] for b in boxes))
        fill = templates.Shapes()
        group = (x, y, x + self.width, y + self.height)
        if self.is_nwell:
            middle = y + self.tap_top + Rules.DIFF_TAP // 2
            enclose = Rules.IMPLANT_ENCLOSE
            fill.rect("nsdm", x + MARGIN - enclose, y + MARGIN - enclose,
                      x + self.width - MARGIN + enclose, middle)
            fill.rect("psdm", box[0] - enclose, middle, box[2] + enclose, box[3] + enclose)
            fill.rect("nwell", *group, self.tap_net)
        else:
            templates.well_fill(fill, group, y + self.tap_top, box)
        fill.rect("hvi", *group)
        for layer, b, net in fill.rects:
            result.rect(layer, *b, net)
        return drops


# channel and routing

def track_order(drops, mims, nets, sensitive=(), shielded=(), apart=()):
    """Nets from the bottom of the channel up: the shielded pairs, by leftmost drop, the sensitive nets.

    A sensitive net's track lies next to the row, where its drops are short and few others
    cross it; the last one named lies closest. Each shielded net lies under the track of its
    shield, a quiet net, the first pair at the bottom of the channel, so that no switching
    track runs beside it. Two nets named apart are never neighbours: the nets between the
    shielded and the sensitive ones take the first order, by leftmost drop, that has no two
    partners side by side.
    """
    first = {}
    for drop in drops:
        first[drop.net] = min(first.get(drop.net, drop.x), drop.x)
    order = sorted(first, key=lambda net: (first[net], net))
    for device in mims:
        for terminal in ("top", "bottom"):
            net = nets[device.name][terminal]
            if net not in order:
                order.append(net)
    bottom = [net for pair in shielded for net in pair if net in order]
    middle = [net for net in order if net not in sensitive and net not in bottom]
    top = [net for net in sensitive if net in order]

    partners = {}
    for a, b in apart:
        partners.setdefault(a, set()).add(b)
        partners.setdefault(b, set()).add(a)

    def arrange(rest, below):
        """The rest in the first order, by leftmost drop, with no two partners side by side."""
        if not rest:
            return [] if not (top and top[0] in partners.get(below, ())) else None
        for net in rest:
            if below in partners.get(net, ()):
                continue
            tail = arrange([other for other in rest if other != net], net)
            if tail is not None:
                return [net] + tail
        return None

    spread = arrange(middle, bottom[-1] if bottom else None) if partners else middle
    if spread is None:
        pairs = "; ".join(f"{a} and {b}" for a, b in apart)
        raise design_mod.DesignError(f"the channel cannot keep {pairs} apart, as the [layout] apart "
                                     "hint asks")
    return bottom + spread + top


def place_caps(result, sizes, mims, nets, drops, track_y, row_y):
    """Capacitors left to right over the row, each where both plates find a clear column.

    Returns the via stacks as (net, x). The top plate comes down on a met4 tab and the
    bottom plate on a met3 tab, each to a via stack on its net's track.
    """
    stacks = []
    cursor = 0
    for device in mims:
        side = to_nm(sizes[device.name].side)
        total = side + 2 * Rules.M3_ENCLOSE_CAPM
        top_net, bottom_net = nets[device.name]["top"], nets[device.name]["bottom"]
        x = cursor
        while True:
            columns = cap_columns(x, side, total, track_y[top_net], track_y[bottom_net], drops,
                                  stacks)
            if columns:
                break
            x += tech.PITCH
            if x > cursor + 20 * total:
                raise design_mod.DesignError(f"{device.name}: no place over the row where both "
                                             "plates reach their tracks clear of the drops")
        result.place("cap_mim_m3_1", {"side": side, "top": top_net, "bottom": bottom_net},
                     (x, row_y), device.name)
        top_x, bottom_x = columns
        half = TAB // 2
        top_y, bottom_y = track_y[top_net], track_y[bottom_net]
        plate = row_y + Rules.M3_ENCLOSE_CAPM
        result.rect("met4", top_x - half, top_y - half, top_x + half, plate + half, top_net)
        result.rect("via3", top_x - VIA3_HALF, top_y - VIA3_HALF, top_x + VIA3_HALF, top_y + VIA3_HALF)
        result.rect("met3", top_x - half, top_y - half, top_x + half, top_y + half, top_net)
        result.rect("met3", bottom_x - half, bottom_y - half, bottom_x + half, row_y + half, bottom_net)
        for net, column, y in ((top_net, top_x, top_y), (bottom_net, bottom_x, bottom_y)):
            result.rect("via2", column - VIA2_HALF, y - VIA2_HALF, column + VIA2_HALF, y + VIA2_HALF)
            result.rect("met2", column - M2_STACK_ACROSS, y - M2_STACK_ALONG,
                        column + M2_STACK_ACROSS, y + M2_STACK_ALONG, net)
            result.rect("via", column - VIA_HALF, y - VIA_HALF, column + VIA_HALF, y + VIA_HALF)
            stacks.append((net, column))
        cursor = x + total + CAP_SPACE
    return stacks


def cap_columns(x, side, total, top_y, bottom_y, drops, stacks):
    """Columns of the top and bottom plate tabs of a capacitor at x, or None."""
    half = TAB // 2
    inset = Rules.M3_ENCLOSE_CAPM
    tops = [c for c in range(x + inset + half, x + inset + side - half + 1, tech.PITCH)
            if column_clear(c, top_y, drops, stacks)]
    bottoms = [c for c in range(x + half, x + total - half + 1, tech.PITCH)
               if column_clear(c, bottom_y, drops, stacks)]
    for top in tops:
        for bottom in bottoms:
            if abs(top - bottom) >= TAB + Rules.M3_SPACE + 100:
                return top, bottom
    return None


def column_clear(column, y, drops, stacks):
    """True where a via stack at (column, y) keeps clear of every drop and every other stack."""
    reach = M2_STACK_ALONG + PAD_ALONG + Rules.M2_SPACE
    for drop in drops:
        if abs(column - drop.x) < COLUMN_CLEARANCE and drop.y + reach > y > drop.track_y - reach:
            return False
    return all(abs(column - other) >= TAB + Rules.M3_SPACE + 100 for _, other in stacks)


def route_drops(result, drops, track_y):
    """A met2 stub from each drop's via down to a via on its net's track."""
    for drop in drops:
        if drop.along == "x":
            across, along = PAD_ALONG, PAD_ACROSS
        else:
            across, along = PAD_ACROSS, PAD_ALONG
        result.rect("met1", drop.x - across, drop.y - along, drop.x + across, drop.y + along, drop.net)
        result.rect("met2", drop.x - across, drop.y - along, drop.x + across, drop.y + along, drop.net)
        result.rect("via", drop.x - VIA_HALF, drop.y - VIA_HALF, drop.x + VIA_HALF, drop.y + VIA_HALF)
        y = track_y[drop.net]
        result.rect("met2", drop.x - STUB_HALF, y, drop.x + STUB_HALF, drop.y, drop.net)
        result.rect("met2", drop.x - PAD_ACROSS, y - PAD_ALONG, drop.x + PAD_ACROSS, y + PAD_ALONG,
                    drop.net)
        result.rect("via", drop.x - VIA_HALF, y - VIA_HALF, drop.x + VIA_HALF, y + VIA_HALF)

    # pads of one net that nearly touch on a track are joined
    by_track = {}
    for drop in drops:
        by_track.setdefault(drop.net, []).append(drop.x)
    for net, columns in by_track.items():
        columns.sort()
        y = track_y[net]
        for left, right in zip(columns, columns[1:]):
            if 0 < right - left < 2 * PAD_ACROSS + Rules.M2_SPACE:
                result.rect("met2", left, y - PAD_ALONG, right, y + PAD_ALONG, net)


def draw_tracks(result, drops, stacks, track_y, ports):
    """One met1 track per net across its drops and stacks, a pin on each port, a label on each."""
    columns = {}
    for drop in drops:
        columns.setdefault(drop.net, []).append(drop.x)
    for net, column in stacks:
        columns.setdefault(net, []).append(column)
    for net, y in track_y.items():
        xs = columns.get(net)
        if not xs:
            raise design_mod.DesignError(f"net {net} has a track but nothing to join")
        x0 = min(xs) - PAD_ALONG - tech.PITCH
        x1 = max(max(xs) + PAD_ALONG + tech.PITCH, x0 + 2 * PAD_ALONG + 2 * tech.PITCH)
        box = result.rect("met1", x0, y - TRACK_HALF, x1, y + TRACK_HALF, net)
        if net in ports:
            result.port(net, "met1", box)
        else:
            centre = [(box[0][0] + box[1][0]) // 2, y]
            result.design.append(Text(xy=centre, layer=["met1", tech.LABEL], text=net,
                                      name=f"label_{net}"))
    missing = [net for net in ports if net not in track_y]
    if missing:
        raise design_mod.DesignError(f"ports {missing} reach no device of the block")
