"""Design files and sizings.

A design file names each device, its kind, nets, well and cell. A sizing gives
each device its genes: finger width, length and finger count of a transistor,
or the side of a square MIM capacitor, all as integer counts of the placement
grid. Decoding multiplies by the pitch and nothing else.
"""

from dataclasses import dataclass, field
from pathlib import Path
import tomllib

from . import grid

MOS_TERMINALS = ("d", "g", "s", "b")
MIM_TERMINALS = ("top", "bottom")
MOS_GENES = ("w", "l", "nf")
MIM_GENES = ("side",)


class DesignError(ValueError):
    """A design file or sizing that cannot be used."""


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    cell: str
    role: str
    well: str = ""

    @property
    def is_mos(self):
        return self.kind in grid.MOS_DEVICES

    @property
    def gene_names(self):
        return MOS_GENES if self.is_mos else MIM_GENES


@dataclass
class Design:
    path: Path
    kit: str
    block: str
    ports: list
    cells: dict
    devices: dict = field(default_factory=dict)
    sensitive: list = field(default_factory=list)
    shielded: list = field(default_factory=list)
    apart: list = field(default_factory=list)
    # the ranges step's roles and figures, read by lodegrid_sizer.ranges
    ranges: dict = field(default_factory=dict)
    # benches, their cost and the margins' scales, read by lodegrid_sizer.evaluate
    evaluate: dict = field(default_factory=dict)
    # the search corners and the runs that named them
    search: dict = field(default_factory=dict)
    # guard bands, the runs that measured them and their sizings, read by lodegrid_sizer.bands
    bands: list = field(default_factory=list)
    band_runs: list = field(default_factory=list)
    band_sizings: dict = field(default_factory=dict)

    def cell_devices(self, cell):
        return [d for d in self.devices.values() if d.cell == cell]

    def genes(self):
        """(device, gene, role) for every gene of the design."""
        return [(d.name, g, d.role) for d in self.devices.values() for g in d.gene_names]


@dataclass(frozen=True)
class MosSize:
    finger_width: float
    length: float
    fingers: int

    @property
    def width(self):
        return self.finger_width * self.fingers


@dataclass(frozen=True)
class MimSize:
    side: float

    @property
    def area(self):
        return self.side * self.side


def _read_toml(path, what):
    path = Path(path)
    if path.is_dir():
        raise DesignError(f"{what} {path} is a folder, not a file")
    if not path.is_file():
        raise DesignError(f"{what} {path} does not exist")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{what} {path} is not valid TOML: {error}") from None


def load_design(directory):
    """Read designs/NAME/design.toml."""
    directory = Path(directory)
    path = directory / "design.toml" if directory.is_dir() else directory
    data = _read_toml(path, "design file")
    for key in ("kit", "block", "ports", "device"):
        if key not in data:
            raise DesignError(f"design file {path} has no '{key}'")
    try:
        grid.check_kit(data["kit"])
    except grid.SizeError as error:
        raise DesignError(f"design file {path}: {error}") from None

    block = data["block"]
    cells = {block: {"ports": list(data["ports"]), "about": "the whole block"}}
    for name, cell in data.get("cell", {}).items():
        if "ports" not in cell:
            raise DesignError(f"design file {path}: cell {name} has no ports")
        cells[name] = {"ports": list(cell["ports"]), "about": cell.get("about", "")}

    design = Design(path=path, kit=data["kit"], block=block, ports=list(data["ports"]),
                    cells=cells)
    for name, entry in data["device"].items():
        for key in ("kind", "nets", "cell", "role"):
            if key not in entry:
                raise DesignError(f"design file {path}: device {name} has no '{key}'")
        kind = entry["kind"]
        if kind in grid.MOS_DEVICES:
            terminals = MOS_TERMINALS
            well = entry.get("well", "")
            if not (well == "sub" or well.startswith("nwell:") or well.startswith("iso:")):
                raise DesignError(f"design file {path}: device {name} needs a well of "
                                  f"'sub', 'nwell:NET' or 'iso:NET', not {well!r}")
            if kind.startswith("pfet") != well.startswith("nwell:"):
                raise DesignError(f"design file {path}: device {name} ({kind}) cannot sit in {well}")
        elif kind in grid.MIM_DEVICES:
            terminals = MIM_TERMINALS
            well = ""
        else:
            raise DesignError(f"design file {path}: device {name} has unknown kind {kind!r}")
        nets = entry["nets"]
        if sorted(nets) != sorted(terminals):
            raise DesignError(f"design file {path}: device {name} needs nets {list(terminals)}, "
                              f"has {sorted(nets)}")
        if entry["cell"] not in cells:
            raise DesignError(f"design file {path}: device {name} is in unknown cell {entry['cell']!r}")
        design.devices[name] = Device(name=name, kind=kind, nets=dict(nets), cell=entry["cell"],
                                      role=entry["role"], well=well)

    # layout hints
    layout = data.get("layout", {})
    unknown = sorted(set(layout) - {"sensitive", "shielded", "apart"})
    if unknown:
        raise DesignError(f"design file {path}: [layout] has unknown keys {unknown}")
    sensitive = list(layout.get("sensitive", []))
    nets = {net for device in design.devices.values() for net in device.nets.values()}
    strange = [net for net in sensitive if net not in nets]
    if strange or len(set(sensitive)) != len(sensitive):
        raise DesignError(f"design file {path}: [layout] sensitive names {strange or sensitive}, "
                          "which are not distinct nets of its devices")
    design.sensitive = sensitive
    design.shielded = shielded_pairs(layout.get("shielded", []), nets, sensitive, path)
    design.apart = apart_pairs(layout.get("apart", []), nets, path)
    design.ranges = data.get("ranges", {})
    design.evaluate = data.get("evaluate", {})
    design.search = data.get("search", {})
    design.bands = data.get("band", [])
    design.band_runs = data.get("band_run", [])
    design.band_sizings = data.get("band_sizing", {})
    for key, wanted in (("search", dict), ("band", list), ("band_run", list), ("band_sizing", dict)):
        if not isinstance(data.get(key, wanted()), wanted):
            raise DesignError(f"design file {path}: {key} must be a {'table' if wanted is dict else 'list of tables'}")
    return design


def apart_pairs(entries, nets, path):
    """[[net, net], ...] of the [layout] apart hint: nets whose channel tracks must not be neighbours."""
    if not isinstance(entries, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in entries):
        raise DesignError(f"design file {path}: [layout] apart must be a list of [net, net] pairs")
    strange = sorted({net for pair in entries for net in pair if net not in nets})
    same = [pair for pair in entries if pair[0] == pair[1]]
    if strange or same:
        raise DesignError(f"design file {path}: [layout] apart names {strange or same[0]}, "
                          "which are not two distinct nets of its devices")
    return [list(pair) for pair in entries]


def shielded_pairs(entries, nets, sensitive, path):
    """[[net, shield], ...] of the [layout] shielded hint, each a pair of distinct nets."""
    if not isinstance(entries, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in entries):
        raise DesignError(f"design file {path}: [layout] shielded must be a list of [net, shield] pairs")
    named = [net for pair in entries for net in pair]
    strange = [net for net in named if net not in nets]
    if strange or len(set(named)) != len(named):
        raise DesignError(f"design file {path}: [layout] shielded names {strange or named}, "
                          "which are not distinct nets of its devices")
    both = [net for net in named if net in sensitive]
    if both:
        raise DesignError(f"design file {path}: [layout] names {both} both shielded and sensitive")
    return [list(pair) for pair in entries]


def load_sizing(path, design):
    """Read a sizing file and return its genes, {device: {gene: count}}.

    Every device of the design must have exactly its genes, each an integer.
    """
    data = _read_toml(path, "sizing file")
    genes = data.get("genes")
    if not isinstance(genes, dict):
        raise DesignError(f"sizing file {path} has no [genes] table")
    return check_genes(design, genes, f"sizing file {path}")


def check_genes(design, genes, source="the genes"):
    """A copy of genes, {device: {gene: count}}, once every device has exactly its integer genes."""
    missing = sorted(set(design.devices) - set(genes))
    extra = sorted(set(genes) - set(design.devices))
    if missing:
        raise DesignError(f"{source} has no genes for {', '.join(missing)}")
    if extra:
        raise DesignError(f"{source} names devices the design lacks: {', '.join(extra)}")
    result = {}
    for name, device in design.devices.items():
        entry = genes[name]
        if not isinstance(entry, dict) or sorted(entry) != sorted(device.gene_names):
            raise DesignError(f"{source}: {name} needs genes {list(device.gene_names)}")
        for gene, value in entry.items():
            if isinstance(value, bool) or not isinstance(value, int):
                raise DesignError(f"{source}: {name}.{gene} = {value!r} is not an integer grid count")
        result[name] = dict(entry)
    return result


def decode(design, genes):
    """Genes to sizes in um, {device: MosSize | MimSize}, checked against the bins."""
    sizes = {}
    for name, device in design.devices.items():
        entry = genes[name]
        try:
            if device.is_mos:
                size = MosSize(finger_width=grid.to_um(entry["w"]), length=grid.to_um(entry["l"]),
                               fingers=entry["nf"])
                grid.check_mos(device.kind, size.finger_width, size.length, size.fingers)
            else:
                size = MimSize(side=grid.to_um(entry["side"]))
                grid.check_mim(size.side, name)
        except grid.SizeError as error:
            raise DesignError(f"{name}: {error}") from None
        sizes[name] = size
    return sizes


def encode(design, sizes):
    """Sizes in um back to genes; the inverse of decode."""
    genes = {}
    for name, device in design.devices.items():
        size = sizes[name]
        if device.is_mos:
            genes[name] = {"w": grid.to_count(size.finger_width), "l": grid.to_count(size.length),
                           "nf": size.fingers}
        else:
            genes[name] = {"side": grid.to_count(size.side)}
    return genes


def load(directory, sizing=None):
    """Design, genes and decoded sizes of designs/NAME (sizing.toml by default)."""
    design = load_design(directory)
    sizing_path = Path(sizing) if sizing else design.path.parent / "sizing.toml"
    genes = load_sizing(sizing_path, design)
    return design, genes, decode(design, genes)


def sizing_text(design, genes, about):
    """A sizing file of genes, in the design file's device order."""
    lines = [f"# {design.block} sizing: {about}",
             "# w and l: finger width and length in 50 nm grid counts; nf: fingers; side: MIM side in grid counts",
             "", "[genes]"]
    for name, device in design.devices.items():
        values = ", ".join(f"{gene} = {genes[name][gene]}" for gene in device.gene_names)
        lines.append(f"{name} = {{ {values} }}")
    return "\n".join(lines) + "\n"
