"""Kit devices of a SPICE netlist, flattened below the bench's instance of a cell.

A schematic is hierarchical, while an extracted netlist is flat, carries
parasitics and may split a multi-finger device into parallel instances. With
wire resistance, each terminal of each instance sits on its own piece of its
net (see lodegrid_sizer.pieces). Both are reduced to the same list of MOSFETs
and MIM capacitors, with their nets named as ngspice names them (xdut.net,
xdut.xsub.net), so that the two device counts can be compared, and every
instance keeps the pieces on which its terminals are probed.
"""

from collections import Counter
from dataclasses import dataclass
import re

from . import MeasureError
from .. import pieces

KIT = "sky130_fd_pr__"
MIMS = ("cap_mim_m3_1", "cap_mim_m3_2")
GROUND = ("0", "gnd")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def number(text):
    """A SPICE number such as 0.5, 8.2u or 1meg."""
    match = _NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


@dataclass
class Device:
    """A kit device instance.

    nets are the pieces that its terminals sit on, and joined the nets of those pieces.
    """
    path: str
    model: str
    nets: dict
    length: object = None
    joined: dict = None

    def __post_init__(self):
        if self.joined is None:
            self.joined = dict(self.nets)

    @property
    def kind(self):
        name = self.model[len(KIT):]
        if name in MIMS:
            return "mim"
        return "nmos" if name.startswith("nfet_") else "pmos"

    @property
    def label(self):
        return f"{self.path} ({self.model[len(KIT):]})"


@dataclass
class Netlist:
    """devices: one for each set of parallel instances; fingers: every instance."""
    devices: list
    fingers: list
    skipped: Counter
    prefix: str

    @property
    def instances(self):
        return len(self.fingers)

    def count(self):
        mosfets = sum(device.kind != "mim" for device in self.devices)
        return mosfets, len(self.devices) - mosfets

    def nets(self):
        """Every piece and every net of a terminal, ground left out."""
        return sorted({net for device in self.fingers
                       for nets in (device.nets, device.joined) for net in nets.values()} - {"0"})


def statements(text):
    """Lowercased statements as word lists, with continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # parameters as name=value
    return [re.sub(r"\s*=\s*", "=", line).split() for line in lines]


def split(text):
    """The .subckt definitions of a netlist, {name: (ports, body)}, and its top-level statements."""
    cells, top, body = {}, [], None
    for words in statements(text):
        head = words[0]
        if head == ".subckt":
            if body is not None or len(words) < 2:
                raise MeasureError(f"a nested or nameless .subckt: {' '.join(words)}")
            body = []
            cells[words[1]] = ([w for w in words[2:] if "=" not in w and w != "params:"], body)
        elif head == ".ends":
            if body is None:
                raise MeasureError(".ends without .subckt")
            body = None
        elif head in (".include", ".inc", ".lib"):
            # Refuse an include: the devices behind it would go uncounted.
            raise MeasureError(f"the netlist includes another file: {' '.join(words)}")
        else:
            (top if body is None else body).append(words)
    if body is not None:
        raise MeasureError("a .subckt has no .ends")
    return cells, top


def nodes_of(words):
    """The nodes of an element: those before the model of a subcircuit instance or MOSFET, the two
    of a resistor, capacitor, inductor or diode, and none of any other kind."""
    nodes = [w for w in words[1:] if "=" not in w]
    kind = words[0][0]
    if kind == "x":
        return nodes[:-1]
    if kind == "m":
        return nodes[:4]
    if kind in "rcld":
        return nodes[:2]
    return []


def wiring(cell, ports, body):
    """The pieces of a subcircuit body and the resistors that join them."""
    nodes, resistors = set(ports), []
    for words in body:
        if words[0].startswith("."):
            continue
        ends = nodes_of(words)
        nodes.update(ends)
        if words[0].startswith("r") and len(ends) == 2:
            resistors.append(ends)
    try:
        return pieces.Wiring(nodes, resistors)
    except pieces.PieceError as error:
        raise MeasureError(f"subcircuit {cell}: {error}") from None


def flatten(cells, cell, prefix, ports, found, skipped):
    """Append the kit devices below one instance of cell to found, counting the rest in skipped."""
    body = cells[cell][1]
    pieces_of = wiring(cell, cells[cell][0], body)

    def net(name):
        if name in GROUND:
            return "0"
        return ports.get(name, f"{prefix}.{name}")

    def joined(name):
        try:
            return net(pieces_of.net(name))
        except pieces.PieceError as error:
            raise MeasureError(f"subcircuit {cell}: {error}") from None

    for words in body:
        name = words[0]
        if name.startswith("."):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        path = f"{prefix}.{name}"
        if name[0] in "xm" and len(nodes) < (2 if name[0] == "x" else 5):
            raise MeasureError(f"{path}: too few nets and no model in {' '.join(words)}")
        if name[0] == "x":
            model, terminals = nodes[-1], nodes[:-1]
            if model in cells:
                if len(terminals) != len(cells[model][0]):
                    raise MeasureError(f"{path}: {len(terminals)} nets for the "
                                       f"{len(cells[model][0])} ports of {model}")
                flatten(cells, model, path, dict(zip(cells[model][0], map(net, terminals))),
                        found, skipped)
                continue
            if not model.startswith(KIT):
                raise MeasureError(f"{path}: no subcircuit {model} in the netlist")
        elif name[0] == "m":
            model, terminals = nodes[4], nodes[:4]
        else:
            skipped[name[0].upper()] += 1
            continue

        # kit devices
        kind = model[len(KIT):]
        if not model.startswith(KIT):
            skipped[name[0].upper()] += 1
        elif kind.startswith(("nfet_", "pfet_")):
            if len(terminals) != 4:
                raise MeasureError(f"{path}: a MOSFET with {len(terminals)} nets")
            # a length given as an expression is compared as written
            length = parameters.get("l", "")
            try:
                length = number(length)
            except MeasureError:
                pass
            found.append(Device(path, model, dict(zip("dgsb", map(net, terminals))), length,
                                dict(zip("dgsb", map(joined, terminals)))))
        elif kind in MIMS:
            if len(terminals) != 2:
                raise MeasureError(f"{path}: a MIM capacitor with {len(terminals)} nets")
            names = ("top", "bottom")
            found.append(Device(path, model, dict(zip(names, map(net, terminals))), None,
                                dict(zip(names, map(joined, terminals)))))
        else:
            skipped[model] += 1


def merge(instances):
    """One device for each set of parallel fingers or plates, the first instance standing for all.

    Instances are parallel when their terminals are on the same nets, whichever pieces they sit on.
    """
    merged = {}
    for device in instances:
        nets = device.joined
        if device.kind == "mim":
            key = (device.model, nets["top"], nets["bottom"])
        else:
            key = (device.model, nets["g"], nets["b"], frozenset((nets["d"], nets["s"])), device.length)
        merged.setdefault(key, device)
    return list(merged.values())


def read(text, bench, cell="track_hold"):
    """Kit devices of the netlist text, below the one instance of cell in the bench text."""
    cells, _ = split(text)
    if cell not in cells:
        raise MeasureError(f"the netlist has no .subckt {cell}")

    # bench instance
    instances = [words for words in split(bench)[1]
                 if words[0].startswith("x") and [w for w in words if "=" not in w][-1] == cell]
    if len(instances) != 1:
        raise MeasureError(f"the bench has {len(instances)} instances of {cell}, not one")
    words = [w for w in instances[0] if "=" not in w]
    terminals = ["0" if w in GROUND else w for w in words[1:-1]]
    ports = cells[cell][0]
    if len(terminals) != len(ports):
        raise MeasureError(f"{words[0]}: {len(terminals)} nets for the {len(ports)} ports of {cell}")

    # devices below it
    found, skipped = [], Counter()
    flatten(cells, cell, words[0], dict(zip(ports, terminals)), found, skipped)
    return Netlist(merge(found), found, skipped, words[0])
