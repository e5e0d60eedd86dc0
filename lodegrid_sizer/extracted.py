"""Genes read back from the netlist that `signoff extract` writes for a cell.

Magic writes the cell flat, with the schematic's port order and net names and
with its devices numbered anew: one device for every finger, each with its own
finger width, and a MIM capacitor as one device with its top plate first. Each
extracted device is matched to the design file's device of the same kind and
terminal nets, and the fingers of a transistor are counted. The wiring
capacitors and the substrate's resistors carry no gene and are passed over.
With wire resistance, each terminal sits on a piece of its net, which is
taken back to the net through the resistors (see lodegrid_sizer.pieces).
"""

from dataclasses import dataclass, replace
import math
from pathlib import Path
import re

from . import design as design_mod
from . import grid
from . import pieces

PREFIX = "sky130_fd_pr__"

# finger parameters that carry no gene
GEOMETRY = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")

_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[afpnumkgt])?", re.IGNORECASE)


class ExtractedError(design_mod.DesignError):
    """An extracted netlist that cannot be read back into genes."""


@dataclass(frozen=True)
class Element:
    line: int
    name: str
    kind: str
    nets: tuple
    params: dict

    def describe(self):
        return f"line {self.line}: {self.name} {' '.join(self.nets)} {self.kind}"


def _statements(text, source):
    """(line number, text) of each statement, continuation lines joined."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ExtractedError(f"{source} line {number}: a continuation line opens the netlist")
            first, previous = statements[-1]
            statements[-1] = (first, previous + " " + line[1:].strip())
        else:
            statements.append((number, line))
    return statements


def _device(number, tokens, source):
    positional = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if len(positional) < 4 or tokens[:len(positional)] != positional:
        raise ExtractedError(f"{source} line {number}: cannot read device {' '.join(tokens)!r}")
    params = {}
    for token in named:
        key, _, value = token.partition("=")
        try:
            params[key.lower()] = float(value)
            if not math.isfinite(params[key.lower()]):
                raise ValueError(value)
        except ValueError:
            raise ExtractedError(f"{source} line {number}: {positional[0]} has "
                                 f"{key} = {value!r}, not a number") from None
    model = positional[-1].lower()
    kind = model[len(PREFIX):] if model.startswith(PREFIX) else model
    nets = tuple(net.lower() for net in positional[1:-1])
    return Element(line=number, name=positional[0], kind=kind, nets=nets, params=params)


def parse(text, source="netlist"):
    """Name, ports and device elements of the one subcircuit of an extracted netlist."""
    if not text.strip():
        raise ExtractedError(f"{source} is empty")
    header = None
    ended = False
    elements = []
    nodes, resistors = set(), []
    for number, statement in _statements(text, source):
        tokens = statement.split()
        first = tokens[0].lower()
        if first == ".subckt":
            if header is not None or len(tokens) < 2:
                raise ExtractedError(f"{source} line {number}: cannot read {statement!r}; "
                                     "one .subckt with a name is expected")
            header = (tokens[1].lower(), [port.lower() for port in tokens[2:]])
            continue
        if first == ".ends":
            if header is None or ended:
                raise ExtractedError(f"{source} line {number}: .ends without its .subckt")
            ended = True
            continue
        if header is None or ended:
            raise ExtractedError(f"{source} line {number}: {statement!r} stands outside the .subckt")

        # wiring capacitors, and the resistors of the wires and the substrate
        if first[0] in "cr":
            if len(tokens) != 4 or not _NUMBER.fullmatch(tokens[3]):
                raise ExtractedError(f"{source} line {number}: cannot read {statement!r}")
            nodes.update(node.lower() for node in tokens[1:3])
            if first[0] == "r":
                resistors.append((tokens[1].lower(), tokens[2].lower()))
            continue
        if first[0] == "x":
            elements.append(_device(number, tokens, source))
            continue
        raise ExtractedError(f"{source} line {number}: cannot read {statement!r}")

    if header is None:
        raise ExtractedError(f"{source} holds no .subckt")
    if not ended:
        raise ExtractedError(f"{source}: .subckt {header[0]} has no .ends")

    # terminals on pieces of their nets
    nodes.update(header[1])
    for element in elements:
        nodes.update(element.nets)
    try:
        wiring = pieces.Wiring(nodes, resistors)
        elements = [replace(element, nets=tuple(map(wiring.net, element.nets))) for element in elements]
    except pieces.PieceError as error:
        raise ExtractedError(f"{source}: {error}") from None
    return header[0], header[1], elements


def devices_in(design, cell):
    """Devices of a cell's flat netlist, {device: nets by terminal as extracted}.

    The block holds every device of the design. A sub-cell's port takes the
    name of the block's net, and its inner net n becomes xSUB_n.
    """
    if cell not in design.cells:
        raise ExtractedError(f"cell {cell} is not in design file {design.path}")
    result = {}
    for device in design.devices.values():
        if device.cell == cell or cell == design.block:
            ports = design.cells[device.cell]["ports"]
            inner = device.cell != cell
            result[device.name] = {
                terminal: (f"x{device.cell}_{net}" if inner and net not in ports else net).lower()
                for terminal, net in device.nets.items()}
    if not result:
        raise ExtractedError(f"cell {cell} has no devices in design file {design.path}")
    return result


def _key(kind, nets):
    """What a device is matched by: kind, gate, drain and source in either order, bulk."""
    if kind in grid.MOS_DEVICES:
        return (kind, nets["g"], tuple(sorted((nets["d"], nets["s"]))), nets["b"])
    return (kind, nets["top"], nets["bottom"])


def _element_key(element, source):
    terminals = (design_mod.MOS_TERMINALS if element.kind in grid.MOS_DEVICES
                 else design_mod.MIM_TERMINALS if element.kind in grid.MIM_DEVICES else None)
    if terminals is None:
        return (element.kind,) + element.nets
    if len(element.nets) != len(terminals):
        raise ExtractedError(f"{source} {element.describe()} has {len(element.nets)} nets; "
                             f"a {element.kind} has {len(terminals)}")
    return _key(element.kind, dict(zip(terminals, element.nets)))


def _count(element, param, source):
    if param not in element.params:
        raise ExtractedError(f"{source} {element.describe()} has no {param}")
    value = element.params[param]
    try:
        return grid.to_count(value)
    except grid.SizeError:
        raise ExtractedError(f"{source} {element.describe()}: {param} = {value:g} um is off "
                             f"the {grid.PITCH_NM} nm grid") from None


def _multiplier(element, source):
    value = element.params.get("m", 1.0)
    if value < 1 or value != int(value):
        raise ExtractedError(f"{source} {element.describe()}: m = {value:g} is not a "
                             "positive whole number")
    return int(value)


def _check_params(element, allowed, source):
    unknown = sorted(set(element.params) - set(allowed))
    if unknown:
        raise ExtractedError(f"{source} {element.describe()}: parameter {', '.join(unknown)} "
                             "is not read")


def _mos_genes(name, fingers, source):
    sizes = {}
    count = 0
    for element in fingers:
        _check_params(element, ("w", "l", "m") + GEOMETRY, source)
        size = (_count(element, "w", source), _count(element, "l", source))
        sizes.setdefault(size, []).append(element.line)
        count += _multiplier(element, source)
    if len(sizes) > 1:
        found = "; ".join(f"w = {grid.to_um(w):g} um, l = {grid.to_um(l):g} um on "
                          f"line{'s' if len(lines) > 1 else ''} {', '.join(map(str, lines))}"
                          for (w, l), lines in sorted(sizes.items()))
        raise ExtractedError(f"{source}: the fingers of {name} differ in size ({found})")
    (width, length), = sizes
    return {"w": width, "l": length, "nf": count}


def _mim_genes(name, plates, source):
    if len(plates) != 1 or _multiplier(plates[0], source) != 1:
        lines = ", ".join(str(element.line) for element in plates)
        raise ExtractedError(f"{source}: {name} is drawn as more than one capacitor "
                             f"(lines {lines}); the design has one square")
    element = plates[0]
    _check_params(element, ("w", "l", "m"), source)
    width, length = _count(element, "w", source), _count(element, "l", source)
    if width != length:
        raise ExtractedError(f"{source} {element.describe()}: w = {grid.to_um(width):g} um and "
                             f"l = {grid.to_um(length):g} um, not a square")
    return {"side": width}


def read_text(text, design, cell, source="netlist"):
    """Genes of every device of a cell from the text of its extracted netlist."""
    expected = devices_in(design, cell)
    name, ports, elements = parse(text, source)
    if name != cell.lower():
        raise ExtractedError(f"{source} holds cell {name}, not {cell}")
    design_ports = [port.lower() for port in design.cells[cell]["ports"]]
    if ports != design_ports:
        raise ExtractedError(f"{source}: ports {' '.join(ports)} differ from the design's "
                             f"{' '.join(design_ports)}")

    # design devices by what they match
    claims = {}
    for device, nets in expected.items():
        claims.setdefault(_key(design.devices[device].kind, nets), []).append(device)
    shared = [devices for devices in claims.values() if len(devices) > 1]
    if shared:
        pairs = "; ".join(" and ".join(devices) for devices in shared)
        raise ExtractedError(f"cell {cell}: {pairs} have the same kind and nets, so either "
                             f"could claim the same extracted device of {source}")

    # extracted devices by what they match
    groups = {}
    for element in elements:
        groups.setdefault(_element_key(element, source), []).append(element)

    missing = []
    genes = {}
    for key, (device,) in claims.items():
        found = groups.pop(key, None)
        if found is None:
            missing.append(device)
        elif design.devices[device].is_mos:
            genes[device] = _mos_genes(device, found, source)
        else:
            genes[device] = _mim_genes(device, found, source)
    problems = []
    if missing:
        problems.append(f"no extracted device matches {', '.join(missing)}")
    unmatched = [element.describe() for found in groups.values() for element in found]
    if unmatched:
        problems.append("no design device matches " + "; ".join(unmatched))
    if problems:
        raise ExtractedError(f"{source}, cell {cell}: " + ". ".join(problems))
    return {device: genes[device] for device in expected}


def read(path, design, cell):
    """Genes of every device of a cell from build/extracted/CELL.spice."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"extracted netlist {path} does not exist")
    return read_text(path.read_text(), design, cell, str(path))
