"""One sizing judged on its own extracted layout through `signoff sim`.

An evaluation writes the sizing, its schematic netlists and its GDS into a
folder of its own, extracts the block and reads the genes back, and runs the
search benches with `signoff sim` from the project's root, the views reaching
signoff through the configuration's [vars]. Each expected row (a bench figure
without samples, and the block's area from the floorplan) gets its worst figure
over the corners and a normalised margin, positive when met. Whatever keeps a
figure from being trusted makes the candidate infeasible, with its reason.
"""

from dataclasses import dataclass, field
import math
import os
from pathlib import Path
import shlex
import shutil
import subprocess
import time
import traceback

from . import config as configuration
from . import design as design_mod
from . import extracted, netlist
from .layout import cells, export

MARKER = ".lodegrid-evaluation"
# the [vars] of the configuration that place the views
LAYOUT_VAR = "gds"
SCHEMATIC_VAR = "netlists"
EVALUATE_KEYS = ("benches", "seconds", "scale")


class EvaluateError(Exception):
    """An evaluation that is refused before anything runs."""


@dataclass
class Setup:
    """What every evaluation of a design reads: design, configuration, rows and benches."""
    root: Path
    config: str
    design: design_mod.Design
    design_dir: Path
    corners: list
    benches: list
    # bench -> measured cost, the order of --stop-early
    seconds: dict
    rows: dict
    scales: dict

    def expected(self, corners):
        """{row: [corner, ...]} of the bench rows that an evaluation at corners must give."""
        found = {}
        for name, row in self.rows.items():
            if row.bench == self.design.block:
                continue
            at = [corner for corner in corners if not row.corners or corner in row.corners]
            if at:
                found[name] = at
        return found

    def area_rows(self):
        return [row for row in self.rows.values() if row.bench == self.design.block]

    def margin(self, row, value):
        """(value - limit) / scale with the sign that makes a met row positive; the least side of two."""
        sides = []
        if row.min is not None:
            sides.append((value - row.min) / self.scale(row, row.min))
        if row.max is not None:
            sides.append((row.max - value) / self.scale(row, row.max))
        return min(sides)

    def scale(self, row, limit):
        if limit != 0:
            return abs(limit)
        return self.scales[row.name]


@dataclass
class RowResult:
    row: configuration.Row
    figures: dict
    corner: str
    worst: float
    margin: float

    @property
    def met(self):
        return self.margin >= 0


@dataclass
class Step:
    name: str
    command: str
    seconds: float
    cpu: float
    status: int


@dataclass
class Evaluation:
    folder: Path
    genes: dict
    corners: list
    feasible: bool = False
    reason: str = ""
    area_um2: float = None
    rows: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)

    @property
    def smallest_margin(self):
        margins = [result.margin for result in self.rows.values() if not result.row.stretch]
        return min(margins) if margins else None

    def cpu(self):
        return sum(step.cpu for step in self.steps)


class Infeasible(Exception):
    """A candidate whose figures cannot be trusted or that misses a row."""


def load_setup(design_dir, config="signoff/track_hold.toml", root=".", benches=None):
    """The setup of a design's evaluations, checked against its configuration."""
    root = Path(root).resolve()
    design = design_mod.load_design(design_dir)
    try:
        tables = configuration.load(config, root)
        corners = [corner.name for corner in configuration.corners(tables)]
        known_benches = configuration.benches(tables)
        rows = configuration.rows(tables)
        variables = configuration.variables(tables)
    except configuration.ConfigError as error:
        raise EvaluateError(f"configuration {config}: {error}") from None
    missing = [name for name in (LAYOUT_VAR, SCHEMATIC_VAR) if name not in variables]
    if missing:
        raise EvaluateError(f"configuration {config} has no [vars] {', '.join(missing)}, through which an "
                            "evaluation passes its own views")

    section = design.evaluate
    path = design.path
    unknown = sorted(set(section) - set(EVALUATE_KEYS))
    if unknown:
        raise EvaluateError(f"design file {path}: [evaluate] has unknown keys {unknown}")
    names = list(benches or section.get("benches", []))
    if not names:
        raise EvaluateError(f"design file {path}: [evaluate] names no benches")
    strange = [name for name in names if name not in known_benches]
    if strange or len(set(names)) != len(names):
        raise EvaluateError(f"benches {strange or names} are not distinct benches of {config} "
                            f"({', '.join(known_benches)})")
    seconds = section.get("seconds", {})
    for name in names:
        value = seconds.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise EvaluateError(f"design file {path}: [evaluate] seconds gives {name} {value!r}, "
                                "not a measured time in seconds")
    scales = section.get("scale", {})
    for name, value in scales.items():
        if name not in rows:
            raise EvaluateError(f"design file {path}: [evaluate] scale names {name}, which is no row of {config}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise EvaluateError(f"design file {path}: [evaluate] scale of {name} is {value!r}, not a positive number")

    chosen = {name: row for name, row in rows.items()
              if (row.bench in names and not row.samples) or row.bench == design.block}
    for row in chosen.values():
        if 0 in (row.min, row.max) and row.name not in scales:
            raise EvaluateError(f"row {row.name} has a limit of 0, so the design file's [evaluate] scale "
                                "must give the scale of its margin")
    return Setup(root=root, config=str(config), design=design, design_dir=Path(design_dir), corners=corners,
                 benches=names, seconds={name: float(seconds[name]) for name in names}, rows=chosen,
                 scales={name: float(value) for name, value in scales.items()})


def check_corners(setup, corners):
    corners = list(corners)
    unknown = [corner for corner in corners if corner not in setup.corners]
    if not corners or unknown or len(set(corners)) != len(corners):
        raise EvaluateError(f"corners {unknown or corners} are not distinct corners of {setup.config} "
                            f"({', '.join(setup.corners)})")
    return corners


def check_genes(setup, genes):
    """Decoded sizes of genes; a gene off the grid or outside the model bins is refused."""
    design = setup.design
    if set(genes) != set(design.devices):
        raise EvaluateError(f"the genes name {sorted(set(genes) ^ set(design.devices))}, "
                            "which differ from the design's devices")
    for name, device in design.devices.items():
        entry = genes[name]
        if not isinstance(entry, dict) or sorted(entry) != sorted(device.gene_names):
            raise EvaluateError(f"{name} needs genes {list(device.gene_names)}")
        for gene, value in entry.items():
            if isinstance(value, bool) or not isinstance(value, int):
                raise EvaluateError(f"{name}.{gene} = {value!r} is not an integer grid count")
    try:
        return design_mod.decode(design, genes)
    except design_mod.DesignError as error:
        raise EvaluateError(str(error)) from None


def prepare(folder):
    """Empty an evaluation folder, or make it; a folder that holds anything else is refused."""
    folder = Path(folder)
    if folder.exists():
        if not folder.is_dir():
            raise EvaluateError(f"{folder} is not a folder")
        entries = list(folder.iterdir())
        if entries and not (folder / MARKER).is_file():
            raise EvaluateError(f"{folder} holds files of something other than an evaluation, "
                                "so it is not emptied; give another --folder")
        for entry in entries:
            if entry.is_dir() and not entry.is_symlink():
                shutil.rmtree(entry)
            else:
                entry.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / MARKER).write_text("an evaluation folder: everything here is removed before each evaluation\n")
    return folder


class Log:
    """Progress to the caller and to the folder's evaluation.log, line by line."""

    def __init__(self, folder, progress):
        self.path = folder / "evaluation.log"
        self.progress = progress

    def __call__(self, text):
        with self.path.open("a") as handle:
            handle.write(text + "\n")
        if self.progress:
            self.progress(text)


def run_command(command, root, log_path):
    """Run a command from the project's root; (status, wall seconds, CPU seconds of it and its children)."""
    started = time.monotonic()
    with open(log_path, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=root, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            handle.write(f"{command[0]} cannot start: {error}\n")
            return 127, 0.0, 0.0
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, time.monotonic() - started, usage.ru_utime + usage.ru_stime


def write_views(setup, genes, sizes, folder, schematic, result, log):
    """The sizing, its netlists and (unless schematic) its GDS in the folder; sets the floorplan area."""
    design = setup.design
    sizing = folder / "sizing.toml"
    sizing.write_text(design_mod.sizing_text(design, genes, "the genes of this evaluation"))
    started, cpu = time.monotonic(), time.thread_time()
    try:
        netlist.write_all(setup.design_dir, folder / "netlists", sizing)
        if not schematic:
            for cell in cells.layout_cells(design):
                drawn = cells.build(design, sizes, cell)
                export.write_gds(drawn, folder / "gds" / f"{cell}.gds")
                if cell == design.block:
                    box = export.bounding_box(drawn)
                    width, height = (box[1] - box[0]) / 1000.0
                    result.area_um2 = float(width * height)
    except Exception as error:
        (folder / "generator.log").write_text(traceback.format_exc())
        raise Infeasible(f"the generator refused the sizing: {type(error).__name__}: {error} "
                         f"(traceback in {folder / 'generator.log'})") from None
    finally:
        result.steps.append(Step("views" if not schematic else "netlists", "lodegrid_sizer.netlist and layout",
                                 time.monotonic() - started, time.thread_time() - cpu, 0))
    log(f"views written in {result.steps[-1].seconds:.1f} s"
        + (f", floorplan {result.area_um2:.1f} um2" if result.area_um2 is not None else ""))


def variables(folder):
    return ["-D", f"{LAYOUT_VAR}={folder / 'gds'}", "-D", f"{SCHEMATIC_VAR}={folder / 'netlists'}"]


def extract(setup, genes, folder, result, log):
    """signoff extract of the block into the folder, and the genes read back from it."""
    design = setup.design
    out = folder / "extraction"
    command = ["signoff", "extract", setup.config, design.block, "-j", "1", "--out", str(out / "signoff"),
               "--to", str(out)] + variables(folder)
    status, seconds, cpu = run_command(command, setup.root, folder / "extraction.txt")
    result.steps.append(Step("extraction", shlex.join(command), seconds, cpu, status))
    if status:
        raise Infeasible(f"signoff extract exited {status} (see {folder / 'extraction.txt'})")
    read_back(setup, genes, out / f"{design.block}.spice")
    log(f"extracted in {seconds:.1f} s, the genes read back")


def read_back(setup, genes, path, schematic_of=None):
    """The genes in a simulated or extracted netlist must be the candidate's."""
    design = setup.design
    if schematic_of is not None:
        if not path.is_file():
            raise Infeasible(f"no netlist {path}")
        found = netlist.read_sizes(path.read_text())
        expected = {}
        for cell in design.cells:
            expected.update(netlist.read_sizes((schematic_of / f"{cell}.spice").read_text()))
        if found != expected:
            raise Infeasible(f"the schematic in {path} is not the one this evaluation wrote")
        return
    try:
        found = extracted.read(path, design, design.block)
    except design_mod.DesignError as error:
        raise Infeasible(f"the sizes cannot be read back: {error}") from None
    wanted = {device: genes[device] for device in extracted.devices_in(design, design.block)}
    if found != wanted:
        differ = [f"{device}.{gene} {wanted[device][gene]} read back as {found.get(device, {}).get(gene)}"
                  for device in wanted for gene in wanted[device]
                  if found.get(device, {}).get(gene) != wanted[device][gene]]
        raise Infeasible(f"the sizes read back from {path} differ from the genes: {', '.join(differ)}")


def simulate(setup, genes, folder, name, benches, corners, schematic, result, figures, log):
    """One signoff sim of benches at corners; adds their figures, raises Infeasible on a failure or a miss."""
    out = folder / "signoff" / name
    command = (["signoff", "sim", setup.config, *benches, "--corner", ",".join(corners), "--samples", "0",
                "-j", "1", "--out", str(out)] + variables(folder) + (["--schematic"] if schematic else []))
    log(f"[{name}] {' '.join(benches)} at {','.join(corners)}")
    status, seconds, cpu = run_command(command, setup.root, folder / "signoff" / f"{name}.txt")
    result.steps.append(Step(name, shlex.join(command), seconds, cpu, status))
    printout = folder / "signoff" / f"{name}.txt"
    if status not in (0, 1):
        raise Infeasible(f"signoff sim exited {status} (see {printout})")
    try:
        values = configuration.read_values(out / "spec" / "values.csv")
    except configuration.ConfigError as error:
        raise Infeasible(f"signoff sim exited {status}, and its figures cannot be read: {error} "
                         f"(see {printout})") from None

    # every expected row of these benches at every corner
    expected = setup.expected(corners)
    missing = [f"{row} at {corner}" for row, at in expected.items() if setup.rows[row].bench in benches
               for corner in at if (row, corner) not in values]
    if missing:
        raise Infeasible(f"no figure for {', '.join(missing)} (signoff sim exited {status}, see {printout})")
    for row, at in expected.items():
        if setup.rows[row].bench in benches:
            for corner in at:
                figures[(row, corner)] = values[(row, corner)]

    # the netlist that each run simulated
    for bench in benches:
        for corner in corners:
            cells_file = out / "spec" / bench / corner / "cells.spice"
            read_back(setup, genes, cells_file, folder / "netlists" if schematic else None)

    misses = [(row, corner) for row, at in expected.items() if setup.rows[row].bench in benches
              and not setup.rows[row].stretch for corner in at
              if setup.margin(setup.rows[row], figures[(row, corner)]) < 0]
    log(f"[{name}] done in {seconds:.0f} s ({cpu:.0f} CPU-s), "
        + (f"{len(misses)} misses" if misses else "every row met"))
    if status == 1 and not misses:
        raise Infeasible(f"signoff sim exited 1 though every row of {', '.join(benches)} is met (see {printout})")
    if status == 0 and misses:
        raise Infeasible(f"signoff sim exited 0 though {misses[0][0]} misses at {misses[0][1]} (see {printout})")
    return misses


def tabulate(setup, figures, result):
    """Each row's worst figure over its corners, by least margin; the first corner wins a tie."""
    for name in setup.rows:
        row = setup.rows[name]
        if row.bench == setup.design.block:
            if result.area_um2 is not None:
                value = result.area_um2
                result.rows[name] = RowResult(row, {"floorplan": value}, "floorplan", value,
                                              setup.margin(row, value))
            continue
        at = {corner: figures[(name, corner)] for corner in result.corners if (name, corner) in figures}
        if at:
            corner = min(at, key=lambda where: setup.margin(row, at[where]))
            result.rows[name] = RowResult(row, at, corner, at[corner], setup.margin(row, at[corner]))


def describe_misses(setup, misses, figures):
    return "; ".join(f"{row} misses at {corner}: {figures[(row, corner)]:.4g} {setup.rows[row].unit} "
                     f"({setup.rows[row].limit_text()})" for row, corner in misses)


def evaluate(setup, genes, corners, folder, stop_early=False, schematic=False, progress=print):
    """Judge one sizing in folder; returns its Evaluation. Refusals raise EvaluateError before anything runs."""
    corners = check_corners(setup, corners)
    sizes = check_genes(setup, genes)
    folder = prepare(Path(folder).resolve())
    log = Log(folder, progress)
    (folder / "signoff").mkdir()
    result = Evaluation(folder=folder, genes=genes, corners=corners)
    figures = {}
    log(f"evaluation in {folder}: corners {','.join(corners)}, benches {','.join(setup.benches)}"
        + (", schematic" if schematic else "") + (", stop early" if stop_early else ""))
    try:
        write_views(setup, genes, sizes, folder, schematic, result, log)
        if not schematic:
            extract(setup, genes, folder, result, log)
        if not stop_early:
            misses = simulate(setup, genes, folder, "all", setup.benches, corners, schematic, result, figures, log)
            if misses:
                raise Infeasible(describe_misses(setup, misses, figures))
        else:
            first = "tt" if "tt" in corners else corners[0]
            stages = [(first, [first]), ("others", [c for c in corners if c != first])]
            cheapest = sorted(setup.benches, key=lambda bench: setup.seconds[bench])
            for stage, at in stages:
                for bench in cheapest if at else []:
                    misses = simulate(setup, genes, folder, f"{stage}-{bench}", [bench], at, schematic, result,
                                      figures, log)
                    if misses:
                        raise Infeasible(describe_misses(setup, misses, figures))
        for row in setup.area_rows():
            if result.area_um2 is not None and not row.stretch and setup.margin(row, result.area_um2) < 0:
                raise Infeasible(f"{row.name} misses: floorplan {result.area_um2:.1f} um2 ({row.limit_text()})")
        result.feasible = True
    except Infeasible as error:
        result.reason = str(error)
    tabulate(setup, figures, result)
    write_record(result, setup)
    log("feasible" if result.feasible else f"infeasible: {result.reason}")
    return result


def toml_string(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"').replace("\n", "\\n") + '"'


def write_record(result, setup):
    """evaluation.toml: the verdict, each row's worst figure and margin, and each step's time."""
    lines = ["# Written by lodegrid-sizer evaluate.", f"feasible = {str(result.feasible).lower()}",
             f"reason = {toml_string(result.reason)}", f"corners = {list(result.corners)!r}".replace("'", '"'),
             f"config = {toml_string(setup.config)}"]
    if result.area_um2 is not None:
        lines.append(f"area_um2 = {result.area_um2:.4f}")
    if result.smallest_margin is not None:
        lines.append(f"smallest_margin = {result.smallest_margin:.6g}")
    for name, row in result.rows.items():
        lines += ["", f"[row.{name}]", f"worst = {row.worst:.6g}", f"corner = {toml_string(row.corner)}",
                  f"margin = {row.margin:.6g}", f"stretch = {str(row.row.stretch).lower()}",
                  "figures = {" + ", ".join(f"{toml_string(c)} = {v:.6g}" for c, v in row.figures.items()) + "}"]
    for step in result.steps:
        lines += ["", "[[step]]", f"name = {toml_string(step.name)}", f"command = {toml_string(step.command)}",
                  f"seconds = {step.seconds:.2f}", f"cpu = {step.cpu:.2f}", f"status = {step.status}"]
    (result.folder / "evaluation.toml").write_text("\n".join(lines) + "\n")


def table_text(setup, result):
    """Every expected row with its worst figure, corner and margin."""
    lines = [f"{'row':24s} {'worst':>10s} {'unit':5s} {'corner':20s} {'limit':>10s} {'margin':>8s}"]
    for name, row in setup.rows.items():
        if row.bench == setup.design.block and result.area_um2 is None:
            continue
        label = name + (" (stretch)" if row.stretch else "")
        if name not in result.rows:
            lines.append(f"{label:24s} {'not run':>10s} {row.unit:5s}")
            continue
        found = result.rows[name]
        flag = "" if found.met else "  miss"
        lines.append(f"{label:24s} {found.worst:10.4g} {row.unit:5s} {found.corner:20s} "
                     f"{row.limit_text():>10s} {found.margin:+8.3f}{flag}")
    return "\n".join(lines)


def run(args):
    setup = load_setup(args.design, args.config, args.root,
                       args.benches.split(",") if args.benches else None)
    sizing = Path(args.sizing) if args.sizing else setup.design.path.parent / "sizing.toml"
    try:
        genes = design_mod.load_sizing(sizing, setup.design)
    except design_mod.DesignError as error:
        raise EvaluateError(str(error)) from None
    corners = [corner.strip() for corner in args.corners.split(",")]
    folder = Path(args.folder) if args.folder else setup.root / "build" / setup.design.block / "evaluate" / sizing.stem
    result = evaluate(setup, genes, corners, folder, stop_early=args.stop_early, schematic=args.schematic)
    print()
    print(table_text(setup, result))
    print()
    cpu = result.cpu()
    print(("feasible" if result.feasible else f"infeasible: {result.reason}")
          + f" ({cpu:.0f} CPU-s; record in {result.folder / 'evaluation.toml'})")
    return 0 if result.feasible else 1


def add_arguments(commands):
    sub = commands.add_parser("evaluate", help="judge one sizing on its own extracted layout with signoff sim")
    sub.add_argument("design", nargs="?", default="designs/track_hold")
    sub.add_argument("--sizing", help="sizing file (default: DESIGN/sizing.toml)")
    sub.add_argument("--corners", default="tt", help="corners of the configuration, with commas between them")
    sub.add_argument("--folder", help="the evaluation's own folder, emptied first "
                                      "(default: build/BLOCK/evaluate/SIZING)")
    sub.add_argument("--stop-early", action="store_true",
                     help="tt first and one bench at a time, cheapest first, stopping at the first miss")
    sub.add_argument("--schematic", action="store_true", help="simulate the schematic netlists, not the layout")
    sub.add_argument("--benches", help="these benches, with commas between them (default: the design file's)")
    sub.add_argument("--config", default="signoff/track_hold.toml")
    sub.add_argument("--root", default=".", help="the project's root, from which signoff runs")
    sub.set_defaults(run=run)
