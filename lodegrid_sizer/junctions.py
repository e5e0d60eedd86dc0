"""Source and drain junctions of every net: the drawn diffusion against an extracted netlist.

The drawn side reads the block's GDS with klayout.db, flat, removes the gate channels
(diffusion under poly) from the diffusion and finds the net of every piece that is left
through the layer stack of sky130 and the labels on metal. Each piece is an n+ junction
in the substrate or in an isolated p-well, or a p+ junction in an n-well, and the net of
its well comes from the taps in that well. The extracted side sums ad/pd and as/ps of
every MOS terminal by net and by the device's bulk, which is the net of its well. Both
count a perimeter with its gate edges, as Magic does.
"""

from dataclasses import dataclass, field
from pathlib import Path

from . import design as design_mod
from . import extracted
from .layout import layers

# Magic writes ad, as, pd and ps with five decimals, each after a single-precision
# product, so a printed value is off by at most half the fifth decimal plus far less
# than a millionth of itself.
PRINTED_DECIMAL = 1e-5
FLOAT_RELATIVE = 1e-6

# layers the generator does not draw but the stack continues with
EXTRA = {"via4": (71, 44), "met5": (72, 20)}
LABEL_DATATYPES = {"li1": (5, 16, 20), "met1": (5, 16, 20), "met2": (5, 16, 20),
                   "met3": (5, 16, 20), "met4": (5, 16, 20), "met5": (5, 16, 20)}

WELL_TYPES = ("sub", "iso", "nwell")
KIND_NAMES = {("n", "sub"): "n+ in substrate", ("n", "iso"): "n+ in isolated p-well",
              ("p", "nwell"): "p+ in n-well"}
TAP_NAMES = {("p", "sub"): "p+ tap in substrate", ("p", "iso"): "p+ tap in isolated p-well",
             ("n", "nwell"): "n+ tap in n-well"}


class JunctionError(design_mod.DesignError):
    """A GDS or an extracted netlist whose junctions cannot be read."""


@dataclass(frozen=True)
class Piece:
    """One island of source/drain diffusion or of tap, in um and um2."""
    net: str
    polarity: str
    well_type: str
    well: str
    area: float
    perimeter: float
    gate_edge: float
    gates: tuple
    box: tuple

    @property
    def kind(self):
        return KIND_NAMES.get((self.polarity, self.well_type),
                              f"{self.polarity}+ in {self.well_type}")

    @property
    def tap_kind(self):
        return TAP_NAMES.get((self.polarity, self.well_type),
                             f"{self.polarity}+ tap in {self.well_type}")


@dataclass
class Drawn:
    """The junction pieces and the taps of a GDS cell, and the type of every well net."""
    cell: str
    pieces: list
    taps: list
    wells: dict


@dataclass(frozen=True)
class Terminal:
    """The drain or source of one extracted MOS device, ad/pd or as/ps times m."""
    device: str
    line: int
    terminal: str
    net: str
    polarity: str
    well: str
    area: float
    perimeter: float
    width: float

    @property
    def area_bound(self):
        return _bound(self.area)

    @property
    def perimeter_bound(self):
        return _bound(self.perimeter)


def _bound(value):
    return PRINTED_DECIMAL / 2 + FLOAT_RELATIVE * abs(value)


@dataclass
class Row:
    """One net's junctions of one kind, drawn against extracted."""
    net: str
    polarity: str
    well: str
    kind: str
    drawn_area: float = 0.0
    drawn_perimeter: float = 0.0
    extracted_area: float = 0.0
    extracted_perimeter: float = 0.0
    area_tolerance: float = 0.0
    perimeter_tolerance: float = 0.0
    pieces: list = field(default_factory=list)
    terminals: list = field(default_factory=list)

    @property
    def area_difference(self):
        return self.extracted_area - self.drawn_area

    @property
    def perimeter_difference(self):
        return self.extracted_perimeter - self.drawn_perimeter

    @property
    def excess(self):
        """How far the larger difference lies past its tolerance (positive: a difference)."""
        return max(abs(self.area_difference) - self.area_tolerance,
                   abs(self.perimeter_difference) - self.perimeter_tolerance)

    @property
    def agrees(self):
        return self.excess <= 0


# drawn diffusion

def _layout(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise JunctionError(f"GDS {path} cannot be read: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise JunctionError(f"GDS {path} has {len(tops)} top cells ({names}); one is expected")
    return layout, tops[0]


def _labels(layout, top):
    """(metal, text, point) of every label on a metal of the top cell, hierarchy flattened."""
    import klayout.db as db

    found = []
    for metal, datatypes in LABEL_DATATYPES.items():
        number = (layers.LAYERS.get(metal) or EXTRA[metal])[0]
        for datatype in datatypes:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            texts = db.Texts(top.begin_shapes_rec(index))
            found.extend((metal, text.string, text.position()) for text in texts.each())
    return found


def drawn(path):
    """Junction pieces and taps of the top cell of a GDS, by net, with their wells."""
    import klayout.db as db

    layout, top = _layout(path)
    labels = _labels(layout, top)
    if not labels:
        raise JunctionError(f"GDS {path}: cell {top.name} has no labels on li1 or metal, "
                            "so no diffusion can be given a net")
    um = layout.dbu

    # a frame around everything, from which the substrate is cut
    frame_index = layout.layer()
    top.shapes(frame_index).insert(top.bbox().enlarged(1000, 1000))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    named = dict(layers.LAYERS, **EXTRA)
    region = {}
    for name in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
                 "met3", "via3", "capm", "met4", "via4", "met5", "nwell", "dnwell", "nsdm", "psdm"):
        index = layout.find_layer(*named[name])
        if index is None:
            index = layout.layer(*named[name])
        region[name] = l2n.make_layer(index, name)
    frame = l2n.make_layer(frame_index, "frame")

    def derived(name, value):
        l2n.register(value, name)
        region[name] = value
        return value

    # source/drain with the channels taken out, taps by implant, wells
    channels = region["diff"] & region["poly"]
    derived("sd", region["diff"] - region["poly"])
    derived("ntap", region["tap"] & region["nsdm"])
    derived("ptap", region["tap"] & region["psdm"])
    derived("iso", region["dnwell"] - region["nwell"])
    derived("sub", frame - region["nwell"] - region["dnwell"])

    # A via3 on capm lands on the top plate, and elsewhere on met3.
    derived("via3_plate", region["via3"] & region["capm"])
    derived("via3_open", region["via3"] - region["capm"])

    stack = [("sd", "licon1"), ("ntap", "licon1"), ("ptap", "licon1"), ("poly", "licon1"),
             ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
             ("met2", "via2"), ("via2", "met3"), ("met3", "via3_open"), ("via3_open", "met4"),
             ("capm", "via3_plate"), ("via3_plate", "met4"), ("met4", "via4"), ("via4", "met5"),
             ("ntap", "nwell"), ("ptap", "iso"), ("ptap", "sub")]
    for name in {name for pair in stack for name in pair}:
        l2n.connect(region[name])
    for a, b in stack:
        l2n.connect(region[a], region[b])
    l2n.extract_netlist()
    circuit = l2n.netlist().top_circuit()

    # net names from the labels
    names = {}
    for metal, text, point in labels:
        net = l2n.probe_net(region[metal], point)
        if net is None:
            raise JunctionError(f"GDS {path}: label {text} at ({point.x * um:g}, {point.y * um:g}) um "
                                f"lies on no {metal}")
        other = names.setdefault(net.cluster_id, text)
        if other != text:
            raise JunctionError(f"GDS {path}: labels {other} and {text} name one net")

    def name_of(net, what, box):
        name = names.get(net.cluster_id)
        if name is None:
            centre = box.center()
            raise JunctionError(f"GDS {path}: {what} at ({centre.x * um:g}, {centre.y * um:g}) um "
                                "is on no labelled net")
        return name

    # every well and the net of its taps
    wells = []
    for net in circuit.each_net():
        for well_type in WELL_TYPES:
            shapes = l2n.shapes_of_net(net, region[well_type], True)
            if not shapes.is_empty():
                wells.append((well_type, names.get(net.cluster_id), shapes))

    def well_of(piece, what):
        found = [(well_type, name) for well_type, name, shapes in wells
                 if not shapes.overlapping(piece).is_empty()]
        if len(found) != 1:
            centre = piece.bbox().center()
            raise JunctionError(f"GDS {path}: {what} at ({centre.x * um:g}, {centre.y * um:g}) um "
                                f"lies in {len(found)} wells; one is expected")
        return found[0]

    def polarity_of(piece, what):
        for polarity, implant in (("n", "nsdm"), ("p", "psdm")):
            if (piece - region[implant]).is_empty():
                return polarity
        centre = piece.bbox().center()
        raise JunctionError(f"GDS {path}: {what} at ({centre.x * um:g}, {centre.y * um:g}) um "
                            "lies under neither nsdm nor psdm alone")

    # gate nets beside each piece
    gate_nets = {}
    for net in circuit.each_net():
        poly = l2n.shapes_of_net(net, region["poly"], True)
        if not poly.is_empty():
            gate_nets[net.cluster_id] = (names.get(net.cluster_id), poly)

    def gates_of(piece):
        """Gate nets next to a piece and the length of the piece's edge along them."""
        touching = channels.interacting(piece).merged()
        edge = 0
        nets = set()
        for channel in touching.each():
            channel_region = db.Region(channel)
            joined = (piece + channel_region).merged()
            edge += (piece.perimeter() + channel_region.perimeter() - joined.perimeter()) / 2
            for name, poly in gate_nets.values():
                if not poly.overlapping(channel_region).is_empty():
                    nets.add(name or "?")
        return edge, tuple(sorted(nets))

    pieces, taps = [], []
    for net in circuit.each_net():
        for layer_name, target in (("sd", pieces), ("ntap", taps), ("ptap", taps)):
            shapes = l2n.shapes_of_net(net, region[layer_name], True).merged()
            what = "diffusion" if layer_name == "sd" else "tap"
            for polygon in shapes.each():
                piece = db.Region(polygon)
                box = polygon.bbox()
                name = name_of(net, what, box)
                polarity = polarity_of(piece, what)
                well_type, well = well_of(piece, what)
                edge, gates = gates_of(piece) if layer_name == "sd" else (0, ())
                target.append(Piece(net=name, polarity=polarity, well_type=well_type,
                                    well=well or "?", area=polygon.area() * um * um,
                                    perimeter=polygon.perimeter() * um, gate_edge=edge * um,
                                    gates=gates,
                                    box=(box.left * um, box.bottom * um, box.right * um, box.top * um)))

    types = {}
    for well_type, name, _ in wells:
        if name is not None:
            types.setdefault(name, set()).add(well_type)
    def key(piece):
        return piece.net, piece.kind, piece.box

    return Drawn(cell=top.name, pieces=sorted(pieces, key=key), taps=sorted(taps, key=key),
                 wells={name: "/".join(sorted(found)) for name, found in types.items()})


# extracted terminals

def extracted_text(text, source="netlist"):
    """Drain and source terminals of every MOS device of an extracted netlist's text."""
    try:
        _, _, elements = extracted.parse(text, source)
    except extracted.ExtractedError as error:
        raise JunctionError(str(error)) from None
    terminals = []
    for element in elements:
        model = element.kind.lower()
        polarity = "n" if model.startswith("nfet") else "p" if model.startswith("pfet") else None
        if polarity is None:
            continue
        if len(element.nets) != 4:
            raise JunctionError(f"{source} {element.describe()} has {len(element.nets)} nets; "
                                "a MOS device has four")
        missing = [name for name in ("ad", "pd", "as", "ps", "w") if name not in element.params]
        if missing:
            raise JunctionError(f"{source} {element.describe()} has no {', '.join(missing)}")
        multiplier = element.params.get("m", 1.0)
        if multiplier <= 0 or any(element.params[name] < 0 for name in ("ad", "pd", "as", "ps")):
            raise JunctionError(f"{source} {element.describe()}: a negative junction or multiplier")
        drain, _, source_net, bulk = element.nets
        for terminal, net, area, perimeter in (("d", drain, "ad", "pd"), ("s", source_net, "as", "ps")):
            terminals.append(Terminal(device=element.name, line=element.line, terminal=terminal,
                                      net=net, polarity=polarity, well=bulk,
                                      area=element.params[area] * multiplier,
                                      perimeter=element.params[perimeter] * multiplier,
                                      width=element.params["w"] * multiplier))
    if not terminals:
        raise JunctionError(f"{source} holds no MOS device")
    return terminals


def extracted_terminals(path):
    """Drain and source terminals of every MOS device of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"extracted netlist {path} does not exist")
    return extracted_text(path.read_text(), str(path))


# comparison

def compare(drawn_cell, terminals):
    """Rows of every net and junction kind, drawn against extracted, ordered by net."""
    rows = {}

    def row(net, polarity, well):
        key = (net, polarity, well)
        if key not in rows:
            well_type = drawn_cell.wells.get(well, "?")
            kind = KIND_NAMES.get((polarity, well_type), f"{polarity}+ in {well_type}")
            rows[key] = Row(net=net, polarity=polarity, well=well, kind=kind)
        return rows[key]

    for piece in drawn_cell.pieces:
        entry = row(piece.net, piece.polarity, piece.well)
        entry.drawn_area += piece.area
        entry.drawn_perimeter += piece.perimeter
        entry.pieces.append(piece)
    for terminal in terminals:
        entry = row(terminal.net, terminal.polarity, terminal.well)
        entry.extracted_area += terminal.area
        entry.extracted_perimeter += terminal.perimeter
        entry.area_tolerance += terminal.area_bound
        entry.perimeter_tolerance += terminal.perimeter_bound
        entry.terminals.append(terminal)
    return [rows[key] for key in sorted(rows)]


def by_net(rows):
    """{net: its rows}."""
    result = {}
    for entry in rows:
        result.setdefault(entry.net, []).append(entry)
    return result


def worst(rows):
    """The row furthest past its tolerance, or None for no rows."""
    return max(rows, key=lambda entry: entry.excess, default=None)


def net_totals(rows):
    """Drawn and extracted area and perimeter of a net over all its kinds."""
    return (sum(entry.drawn_area for entry in rows), sum(entry.drawn_perimeter for entry in rows),
            sum(entry.extracted_area for entry in rows),
            sum(entry.extracted_perimeter for entry in rows))


# report

def table(rows, drawn_cell=None, details=False):
    """Text of the comparison, one block per net."""
    lines = [f"{'net':8s} {'kind':22s} {'well':6s} {'drawn A':>9s} {'extr. A':>9s} {'diff':>9s} "
             f"{'tol':>8s} {'drawn P':>9s} {'extr. P':>9s} {'diff':>9s} {'tol':>8s}  result",
             "         (areas in um2, perimeters in um with their gate edges)"]
    for net, entries in by_net(rows).items():
        for entry in entries:
            lines.append(
                f"{net:8s} {entry.kind:22s} {entry.well:6s} {entry.drawn_area:9.5f} "
                f"{entry.extracted_area:9.5f} {entry.area_difference:+9.5f} {entry.area_tolerance:8.6f} "
                f"{entry.drawn_perimeter:9.4f} {entry.extracted_perimeter:9.4f} "
                f"{entry.perimeter_difference:+9.4f} {entry.perimeter_tolerance:8.6f}  "
                f"{'agrees' if entry.agrees else 'DIFFERS'}")
            if details:
                for piece in entry.pieces:
                    x0, y0, x1, y1 = piece.box
                    lines.append(f"{'':8s}   drawn piece ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}): "
                                 f"A = {piece.area:.5f}, P = {piece.perimeter:.4f} of which "
                                 f"{piece.gate_edge:g} along the gates of {', '.join(piece.gates) or 'none'}")
                for terminal in entry.terminals:
                    a, p = ("ad", "pd") if terminal.terminal == "d" else ("as", "ps")
                    lines.append(f"{'':8s}   line {terminal.line}: {terminal.device} {terminal.terminal} "
                                 f"{a} = {terminal.area:g}, {p} = {terminal.perimeter:g}, w = {terminal.width:g}")
    if drawn_cell is not None:
        shown = {entry.net for entry in rows}
        taps = {}
        for piece in drawn_cell.taps:
            if piece.net in shown:
                area, perimeter = taps.get((piece.net, piece.tap_kind, piece.well), (0.0, 0.0))
                taps[(piece.net, piece.tap_kind, piece.well)] = (area + piece.area, perimeter + piece.perimeter)
        if taps:
            lines.append("")
            lines.append("taps, drawn, no junctions:")
            for (net, kind, well), (area, perimeter) in sorted(taps.items()):
                lines.append(f"{net:8s} {kind:26s} {well:6s} A = {area:.5f} um2, P = {perimeter:.4f} um")
    return "\n".join(lines)


def add_arguments(commands):
    sub = commands.add_parser("junctions", help="drawn source/drain diffusion of every net against "
                                                "the ad/pd and as/ps of an extracted netlist")
    sub.add_argument("gds", help="GDS of the block, such as build/gds/track_hold.gds")
    sub.add_argument("netlist", help="netlist that signoff extract wrote for the block")
    sub.add_argument("--net", action="append", help="only this net, with its pieces and terminals "
                                                    "(repeatable)")
    sub.set_defaults(run=run)


def run(args):
    drawn_cell = drawn(args.gds)
    terminals = extracted_terminals(args.netlist)
    rows = compare(drawn_cell, terminals)
    if args.net:
        known = {entry.net for entry in rows} | {piece.net for piece in drawn_cell.taps}
        unknown = [net for net in args.net if net not in known]
        if unknown:
            raise JunctionError(f"net {', '.join(unknown)} has no diffusion in {args.gds} "
                                f"nor a terminal in {args.netlist}")
        rows = [entry for entry in rows if entry.net in args.net]
    print(table(rows, drawn_cell, details=bool(args.net)))
    differing = [net for net, entries in by_net(rows).items()
                 if not all(entry.agrees for entry in entries)]
    print()
    if differing:
        furthest = worst(rows)
        print(f"{len(differing)} of {len(by_net(rows))} nets differ: {', '.join(differing)} "
              f"(furthest: {furthest.net} {furthest.kind}, area {furthest.area_difference:+.5f} um2, "
              f"perimeter {furthest.perimeter_difference:+.4f} um)")
        return 1
    print(f"all {len(by_net(rows))} nets agree")
    return 0
