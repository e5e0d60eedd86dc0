"""Kit devices of a SPICE netlist, flattened below the bench's instance of a cell.

A schematic is hierarchical, while an extracted netlist is flat, carries
parasitics and may split a multi-finger device into parallel instances. Both
are reduced to the same list of MOSFETs and MIM capacitors, with their nets
named as ngspice names them (xdut.net, xdut.xsub.net), so that the two device
counts can be compared and every terminal can be probed.
"""

from collections import Counter
from dataclasses import dataclass
import re

from . import MeasureError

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
    path: str
    model: str
    nets: dict
    length: object = None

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
    devices: list
    instances: int
    skipped: Counter
    prefix: str

    def count(self):
        mosfets = sum(device.kind != "mim" for device in self.devices)
        return mosfets, len(self.devices) - mosfets

    def nets(self):
        return sorted({net for device in self.devices for net in device.nets.values()} - {"0"})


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


def flatten(cells, cell, prefix, ports, found, skipped):
    """Append the kit devices below one instance of cell to found, counting the rest in skipped."""
    body = cells[cell][1]

    def net(name):
        if name in GROUND:
            return "0"
        return ports.get(name, f"{prefix}.{name}")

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
            found.append(Device(path, model, dict(zip("dgsb", map(net, terminals))), length))
        elif kind in MIMS:
            if len(terminals) != 2:
                raise MeasureError(f"{path}: a MIM capacitor with {len(terminals)} nets")
            found.append(Device(path, model, dict(zip(("top", "bottom"), map(net, terminals)))))
        else:
            skipped[model] += 1


def merge(instances):
    """One device for each set of parallel fingers or plates, the first instance standing for all."""
    merged = {}
    for device in instances:
        nets = device.nets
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
    return Netlist(merge(found), len(found), skipped, words[0])
