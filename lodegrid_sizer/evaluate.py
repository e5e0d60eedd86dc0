"""One sizing judged on its own extracted layout through `signoff sim`.

An evaluation writes the sizing, its schematic netlists and its GDS into a
folder of its own, extracts the block and reads the genes back, and runs the
search benches with `signoff sim` from the project's root, the views reaching
signoff through the configuration's [vars]. The search runs settling, pedestal
and sfdr on an extraction with capacitance alone and holds their rows to limits
tightened by the design file's guard bands. Each expected row (a bench figure
without samples, and the block's area from the floorplan) gets its worst figure
over the corners and a normalised margin, positive when met. Whatever keeps a
figure from being trusted makes the candidate infeasible, with its reason.
"""

from dataclasses import dataclass, field
import fcntl
import math
import os
from pathlib import Path
import shlex
import shutil
import subprocess
import sys
import time
import traceback

from . import bands as bands_mod
from . import config as configuration
from . import design as design_mod
from . import extracted, netlist

MARKER = ".lodegrid-evaluation"
# the [vars] of the configuration that place the views
LAYOUT_VAR = "gds"
SCHEMATIC_VAR = "netlists"
# the [vars] entry of the block's extraction, "rc" unless an evaluation sets "c"
PARASITICS_VAR = "parasitics"
PARASITICS = ("c", "rc")
EVALUATE_KEYS = ("benches", "seconds", "scale", "capacitance_alone")
FLOORPLAN_FIGURES = ("area_um2", "width_um", "height_um")
WATCH_SECONDS = 0.5
# NumPy's BLAS starts a thread a core in every generator and post script, and evaluations share the cores
ONE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
# besides letters and digits, what a folder's path may hold
SAFE_CHARACTERS = "/._-+=,@%:"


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
    # benches that an evaluation with --parasitics c runs with capacitance alone
    capacitance_alone: list = field(default_factory=list)
    bands: bands_mod.Bands = field(default_factory=bands_mod.Bands)

    def guarded_rows(self):
        """Expected rows of the benches that may run with capacitance alone, which guard bands hold."""
        return [name for name, row in self.rows.items() if row.bench in self.capacitance_alone]

    def extraction(self, bench, parasitics):
        """The extraction that a bench runs on in an evaluation with the given parasitics."""
        return "c" if parasitics == "c" and bench in self.capacitance_alone else "rc"

    def search_corners(self):
        """tt and the corners of the design file's [search] worst, in the order first named."""
        worst = self.design.search.get("worst", {})
        return list(dict.fromkeys(["tt", *worst.values()]))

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

    def floorplan_rows(self):
        """Rows of the block's area, width or height, which the floorplan gives."""
        return [row for row in self.rows.values() if row.bench == self.design.block]

    def margin(self, row, value, band=0.0):
        """(value - limit) / scale with the sign that makes a met row positive; the least side of two.

        A guard band tightens the limit (a minimum rises by it, a maximum falls by it), while the
        scale stays the specification's limit or the stated scale.
        """
        sides = []
        if row.min is not None:
            sides.append((value - (row.min + band)) / self.scale(row, row.min))
        if row.max is not None:
            sides.append(((row.max - band) - value) / self.scale(row, row.max))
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
    # the guard band applied at the worst corner, and the extraction of the row's bench
    band: float = 0.0
    extraction: str = "rc"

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
    parasitics: str = "rc"
    # (row, corner) -> the guard band applied there
    bands: dict = field(default_factory=dict)
    # bench -> the extraction that it ran on
    extractions: dict = field(default_factory=dict)
    feasible: bool = False
    reason: str = ""
    # area_um2, width_um and height_um of the block's floorplan
    floorplan: dict = None
    rows: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    # benches whose signoff sim ran, with or without figures
    attempted: set = field(default_factory=set)

    @property
    def area_um2(self):
        return self.floorplan["area_um2"] if self.floorplan else None

    @property
    def smallest_margin(self):
        margins = [result.margin for result in self.rows.values() if not result.row.stretch]
        return min(margins) if margins else None

    def cpu(self):
        return sum(step.cpu for step in self.steps)


class Infeasible(Exception):
    """A candidate whose figures cannot be trusted or that misses a row."""


def load_setup(design_dir, config="signoff/track_hold.toml", root=".", benches=None, capacitance_only=False):
    """The setup of a design's evaluations, checked against its configuration.

    capacitance_only keeps the benches that run with capacitance alone, as the bands need.
    """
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
    missing = [name for name in (LAYOUT_VAR, SCHEMATIC_VAR, PARASITICS_VAR) if name not in variables]
    if missing:
        raise EvaluateError(f"configuration {config} has no [vars] {', '.join(missing)}, through which an "
                            "evaluation passes its own views")

    section = design.evaluate
    path = design.path
    unknown = sorted(set(section) - set(EVALUATE_KEYS))
    if unknown:
        raise EvaluateError(f"design file {path}: [evaluate] has unknown keys {unknown}")
    if variables[PARASITICS_VAR] != "rc":
        raise EvaluateError(f"configuration {config}: [vars] {PARASITICS_VAR} is "
                            f"{variables[PARASITICS_VAR]!r}, and the sign-off extracts with wire resistance, \"rc\"")
    names = list(benches or section.get("benches", []))
    if not names:
        raise EvaluateError(f"design file {path}: [evaluate] names no benches")
    strange = [name for name in names if name not in known_benches]
    if strange or len(set(names)) != len(names):
        raise EvaluateError(f"benches {strange or names} are not distinct benches of {config} "
                            f"({', '.join(known_benches)})")
    alone = section.get("capacitance_alone", [])
    if not isinstance(alone, list) or not all(name in section.get("benches", []) for name in alone):
        raise EvaluateError(f"design file {path}: [evaluate] capacitance_alone {alone!r} must list benches "
                            "of its benches")
    if capacitance_only:
        names = [name for name in names if name in alone]
        if not names:
            raise EvaluateError(f"design file {path}: [evaluate] names no bench that runs with capacitance alone")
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
        if 0 not in (rows[name].min, rows[name].max):
            raise EvaluateError(f"design file {path}: [evaluate] scale names {name}, whose limit is not 0, "
                                "so its margin takes the limit as its scale")

    chosen = {name: row for name, row in rows.items()
              if (row.bench in names and not row.samples) or row.bench == design.block}
    for row in chosen.values():
        if row.bench == design.block and row.figure.split(".", 1)[1] not in FLOORPLAN_FIGURES:
            raise EvaluateError(f"row {row.name}: the figure {row.figure} of the block comes from no bench, "
                                f"and the floorplan gives only {', '.join(FLOORPLAN_FIGURES)}")
        if 0 in (row.min, row.max) and row.name not in scales:
            raise EvaluateError(f"row {row.name} has a limit of 0, so the design file's [evaluate] scale "
                                "must give the scale of its margin")
    search = design.search.get("worst", {})
    if not isinstance(search, dict) or not all(row in rows and corner in corners for row, corner in search.items()):
        raise EvaluateError(f"design file {path}: [search] worst {search!r} must map rows of {config} "
                            "to its corners")
    try:
        found_bands = bands_mod.read(design, rows)
    except bands_mod.BandError as error:
        raise EvaluateError(str(error)) from None
    strange = sorted({corner for _, corner in found_bands.bands if corner not in corners})
    if strange:
        raise EvaluateError(f"design file {path}: bands at {strange}, which are no corners of {config}")
    return Setup(root=root, config=str(config), design=design, design_dir=Path(design_dir).resolve(),
                 corners=corners, benches=names, seconds={name: float(seconds[name]) for name in names}, rows=chosen,
                 scales={name: float(value) for name, value in scales.items()}, capacitance_alone=list(alone),
                 bands=found_bands)


def check_corners(setup, corners):
    corners = list(corners)
    unknown = [corner for corner in corners if corner not in setup.corners]
    if not corners or unknown or len(set(corners)) != len(corners):
        raise EvaluateError(f"corners {unknown or corners} are not distinct corners of {setup.config} "
                            f"({', '.join(setup.corners)})")
    return corners


def check_genes(setup, genes):
    """Decoded sizes of genes; a gene off the grid or outside the model bins is refused."""
    try:
        return design_mod.decode(setup.design, design_mod.check_genes(setup.design, genes))
    except design_mod.DesignError as error:
        raise EvaluateError(str(error)) from None


def prepare(folder):
    """Lock an evaluation folder and empty it, or make it; returns the open lock.

    A folder that holds anything else, or that another evaluation holds, is refused and left
    as it is. The lock is the marker file, which stays, so it lasts until the lock is closed.
    """
    folder = Path(folder)
    unsafe = sorted(set(char for char in str(folder) if not (char.isalnum() or char in SAFE_CHARACTERS)))
    if unsafe:
        raise EvaluateError(f"the folder {str(folder)!r} holds {''.join(unsafe)!r}, which signoff passes "
                            "unquoted into the stress bench's command line; give another --folder")
    try:
        if folder.exists() and not folder.is_dir():
            raise EvaluateError(f"{folder} is not a folder")
        if folder.exists() and any(folder.iterdir()) and not (folder / MARKER).is_file():
            raise EvaluateError(f"{folder} holds files of something other than an evaluation, "
                                "so it is not emptied; give another --folder")
        folder.mkdir(parents=True, exist_ok=True)
        lock = open(folder / MARKER, "a+")
    except OSError as error:
        raise EvaluateError(f"the folder {folder} cannot be made or read: {error}") from None
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        lock.seek(0)
        holder = lock.read().strip().splitlines()[-1:] or ["?"]
        lock.close()
        raise EvaluateError(f"{folder} is in use by another evaluation ({holder[0]})") from None
    for entry in folder.iterdir():
        if entry.name == MARKER:
            continue
        if entry.is_dir() and not entry.is_symlink():
            shutil.rmtree(entry)
        else:
            entry.unlink()
    lock.truncate(0)
    lock.write("an evaluation folder: everything here is removed before each evaluation\n"
               f"process {os.getpid()}\n")
    lock.flush()
    return lock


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


def run_command(command, root, log_path, watch=None):
    """Run a command from the project's root; (status, wall seconds, CPU seconds of it and its children).

    Its output goes to log_path. signoff buffers its printout, so progress comes from watch, which
    is called twice a second while the command runs.
    """
    started = time.monotonic()
    with open(log_path, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=root, stdout=handle, stderr=subprocess.STDOUT,
                                       env={**os.environ, **ONE_THREAD})
        except OSError as error:
            handle.write(f"{command[0]} cannot start: {error}\n")
            return 127, 0.0, 0.0
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG if watch else 0)
            if pid:
                break
            watch()
            time.sleep(WATCH_SECONDS)
        process.returncode = os.waitstatus_to_exitcode(status)
    if watch:
        watch()
    return process.returncode, time.monotonic() - started, usage.ru_utime + usage.ru_stime


def write_views(setup, genes, folder, schematic, result, log):
    """The sizing, its netlists and (unless schematic) its GDS in the folder, each generator a child process."""
    design = setup.design
    sizing = folder / "sizing.toml"
    sizing.write_text(design_mod.sizing_text(design, genes, "the genes of this evaluation"))
    generator = [sys.executable, "-m", "lodegrid_sizer.cli"]
    steps = [("netlist", generator + ["netlist", str(setup.design_dir), "--sizing", str(sizing),
                                      "--out", str(folder / "netlists")])]
    if not schematic:
        steps.append(("layout", generator + ["layout", str(setup.design_dir), "--sizing", str(sizing),
                                             "--out", str(folder / "gds"), "--floorplan"]))
    for name, command in steps:
        printout = folder / f"{name}.txt"
        status, seconds, cpu = run_command(command, setup.root, printout)
        result.steps.append(Step(name, shlex.join(command), seconds, cpu, status))
        if status:
            lines = printout.read_text(errors="replace").strip().splitlines()
            raise Infeasible(f"the {name} generator exited {status}: {lines[-1] if lines else 'no output'} "
                             f"(see {printout})")
    if not schematic:
        result.floorplan = read_floorplan(folder / "layout.txt", design.block)
    log(f"views written in {sum(step.seconds for step in result.steps):.1f} s"
        + (f", floorplan {result.area_um2:.1f} um2" if result.floorplan else ""))


def read_floorplan(path, cell):
    """{area_um2, width_um, height_um} of a cell from the layout generator's printout."""
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == ["floorplan", cell]:
            try:
                found = dict(word.split("=", 1) for word in words[2:])
                width, height = float(found["width_um"]), float(found["height_um"])
            except (KeyError, ValueError) as error:
                raise Infeasible(f"{path}: cannot read the floorplan line {line!r} ({error})") from None
            if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
                raise Infeasible(f"{path}: the floorplan of {cell} is {width} by {height} um")
            return {"area_um2": width * height, "width_um": width, "height_um": height}
    raise Infeasible(f"the layout generator printed no floorplan of {cell} (see {path})")


def check_floorplan(setup, result):
    """Rows of the floorplan, judged before any simulation."""
    if not result.floorplan:
        return
    for row in setup.floorplan_rows():
        value = result.floorplan[row.figure.split(".", 1)[1]]
        if not row.stretch and setup.margin(row, value) < 0:
            raise Infeasible(f"{row.name} misses: floorplan {value:.5g} {row.unit} ({row.limit_text()})")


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


def simulate(setup, genes, folder, name, benches, corners, schematic, result, figures, log, extraction="rc"):
    """One signoff sim of benches at corners; adds their figures, raises Infeasible on a failure.

    Returns the misses, judged against the limits tightened by the evaluation's guard bands.
    """
    out = folder / "signoff" / name
    command = (["signoff", "sim", setup.config, *benches, "--corner", ",".join(corners), "--samples", "0",
                "-j", "1", "--out", str(out)] + variables(folder)
               + (["--schematic"] if schematic else ["-D", f"{PARASITICS_VAR}={extraction}"] if extraction != "rc"
                  else []))
    for bench in benches:
        result.extractions[bench] = "schematic" if schematic else extraction
    log(f"[{name}] {' '.join(benches)} at {','.join(corners)}"
        + ("" if schematic else f", extracted with {'capacitance alone' if extraction == 'c' else 'wire resistance'}"))

    # each bench run as signoff opens its folder
    runs = len(benches) * len(corners)
    seen = []

    def watch():
        for bench in benches:
            for corner in corners:
                if (bench, corner) not in seen and (out / "spec" / bench / corner).is_dir():
                    seen.append((bench, corner))
                    log(f"[{name}] {bench} at {corner} ({len(seen)} of {runs})")

    status, seconds, cpu = run_command(command, setup.root, folder / "signoff" / f"{name}.txt",
                                       watch if runs > 1 else None)
    result.steps.append(Step(name, shlex.join(command), seconds, cpu, status))
    result.attempted.update(benches)
    printout = folder / "signoff" / f"{name}.txt"
    if status not in (0, 1):
        raise Infeasible(f"signoff sim exited {status} (see {printout})")
    try:
        values = configuration.read_values(out / "spec" / "values.csv")
    except configuration.ConfigError as error:
        raise Infeasible(f"signoff sim exited {status}, and its figures cannot be read: {error} "
                         f"(see {printout})") from None

    # every expected row of these benches at every corner
    expected = {row: at for row, at in setup.expected(corners).items() if setup.rows[row].bench in benches}
    missing = [f"{row} at {corner}" for row, at in expected.items() for corner in at if (row, corner) not in values]
    if missing:
        raise Infeasible(f"no figure for {', '.join(missing)} (signoff sim exited {status}, see {printout})")

    # the netlist that each run simulated
    for bench in benches:
        for corner in corners:
            cells_file = out / "spec" / bench / corner / "cells.spice"
            read_back(setup, genes, cells_file, folder / "netlists" if schematic else None)

    for row, at in expected.items():
        for corner in at:
            figures[(row, corner)] = values[(row, corner)]
    misses = [(row, corner) for row, at in expected.items() if not setup.rows[row].stretch for corner in at
              if setup.margin(setup.rows[row], figures[(row, corner)], result.bands.get((row, corner), 0.0)) < 0]
    # signoff judges every row at every corner it is given against its own limit, also a row that
    # names fewer corners, and knows no guard band
    judged = [(row, corner) for (row, corner) in values if row in expected and not setup.rows[row].stretch
              and setup.margin(setup.rows[row], values[(row, corner)]) < 0]
    unbanded = [(row, corner) for row, at in expected.items() if not setup.rows[row].stretch for corner in at
                if setup.margin(setup.rows[row], figures[(row, corner)]) < 0]
    log(f"[{name}] done in {seconds:.0f} s ({cpu:.0f} CPU-s), "
        + (f"{len(misses)} misses" if misses else "every row met"))
    if status == 1 and not judged:
        raise Infeasible(f"signoff sim exited 1 though every row of {', '.join(benches)} is met (see {printout})")
    if status == 0 and unbanded:
        raise Infeasible(f"signoff sim exited 0 though {unbanded[0][0]} misses at {unbanded[0][1]} (see {printout})")
    return misses


def tabulate(setup, figures, result):
    """Each row's worst figure over its corners, by least margin with its bands; the first corner wins a tie."""
    for name in setup.rows:
        row = setup.rows[name]
        if row.bench == setup.design.block:
            if result.floorplan:
                value = result.floorplan[row.figure.split(".", 1)[1]]
                result.rows[name] = RowResult(row, {"floorplan": value}, "floorplan", value,
                                              setup.margin(row, value))
            continue
        at = {corner: figures[(name, corner)] for corner in result.corners if (name, corner) in figures}
        if at:
            bands = {corner: result.bands.get((name, corner), 0.0) for corner in at}
            corner = min(at, key=lambda where: setup.margin(row, at[where], bands[where]))
            result.rows[name] = RowResult(row, at, corner, at[corner], setup.margin(row, at[corner], bands[corner]),
                                          bands[corner], result.extractions.get(row.bench, "rc"))


def describe_misses(setup, misses, figures, bands):
    texts = []
    for row, corner in misses:
        band = bands.get((row, corner), 0.0)
        texts.append(f"{row} misses at {corner}: {figures[(row, corner)]:.4g} {setup.rows[row].unit} "
                     f"({setup.rows[row].limit_text()}" + (f", guard band {band:.4g}" if band else "") + ")")
    return "; ".join(texts)


def check_parasitics(parasitics):
    if parasitics not in PARASITICS:
        raise EvaluateError(f"parasitics {parasitics!r} is neither {' nor '.join(PARASITICS)}")
    return parasitics


def guard_bands(setup, corners, parasitics, guard):
    """(row, corner) -> band of the guarded rows that run with capacitance alone; a missing band is refused."""
    if parasitics != "c" or not guard:
        return {}
    found = {}
    expected = setup.expected(corners)
    for row in setup.guarded_rows():
        if setup.rows[row].stretch:
            continue
        for corner in expected.get(row, []):
            try:
                found[(row, corner)] = setup.bands.get(row, corner).value
            except bands_mod.BandError as error:
                raise EvaluateError(str(error)) from None
    return found


def evaluate(setup, genes, corners, folder, stop_early=False, schematic=False, progress=print, parasitics="rc",
             guard=True):
    """Judge one sizing in folder; returns its Evaluation. Refusals raise EvaluateError before anything runs.

    With parasitics "c" the benches of [evaluate] capacitance_alone run with capacitance alone, and
    their rows are held to the guard bands, unless guard is False, as when the bands are measured.
    """
    corners = check_corners(setup, corners)
    check_genes(setup, genes)
    check_parasitics(parasitics)
    if schematic and parasitics != "rc":
        raise EvaluateError("the schematic has no extraction, so it takes no parasitics")
    bands = guard_bands(setup, corners, parasitics, guard)
    folder = Path(folder).resolve()
    lock = prepare(folder)
    try:
        return run_evaluation(setup, genes, corners, folder, stop_early, schematic, progress, parasitics, bands)
    finally:
        lock.close()


def run_evaluation(setup, genes, corners, folder, stop_early, schematic, progress, parasitics="rc", bands=None):
    log = Log(folder, progress)
    (folder / "signoff").mkdir()
    result = Evaluation(folder=folder, genes=genes, corners=corners, parasitics=parasitics, bands=dict(bands or {}))
    figures = {}
    log(f"evaluation in {folder}: corners {','.join(corners)}, benches {','.join(setup.benches)}"
        + (", schematic" if schematic else f", parasitics {parasitics}") + (", stop early" if stop_early else ""))
    try:
        write_views(setup, genes, folder, schematic, result, log)
        check_floorplan(setup, result)
        if not schematic:
            extract(setup, genes, folder, result, log)
        extraction = {bench: setup.extraction(bench, parasitics) for bench in setup.benches}
        if not stop_early:
            # one signoff sim for each extraction, and every figure before any verdict
            misses = []
            for kind in ("c", "rc"):
                group = [bench for bench in setup.benches if extraction[bench] == kind]
                if group:
                    name = "all" if len(group) == len(setup.benches) else f"all-{kind}"
                    misses += simulate(setup, genes, folder, name, group, corners, schematic, result, figures, log,
                                       kind)
            if misses:
                raise Infeasible(describe_misses(setup, misses, figures, result.bands))
        else:
            first = "tt" if "tt" in corners else corners[0]
            stages = [(first, [first]), ("others", [c for c in corners if c != first])]
            cheapest = sorted(setup.benches, key=lambda bench: setup.seconds[bench])
            for stage, at in stages:
                for bench in cheapest if at else []:
                    misses = simulate(setup, genes, folder, f"{stage}-{bench}", [bench], at, schematic, result,
                                      figures, log, extraction[bench])
                    if misses:
                        raise Infeasible(describe_misses(setup, misses, figures, result.bands))
        result.feasible = True
    except Infeasible as error:
        result.reason = str(error)
    except Exception as error:
        # A fault of the evaluation itself stops this candidate, not a search around it.
        (folder / "crash.log").write_text(traceback.format_exc())
        result.reason = f"the evaluation crashed: {type(error).__name__}: {error} (traceback in {folder / 'crash.log'})"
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
             f"config = {toml_string(setup.config)}", f"parasitics = {toml_string(result.parasitics)}",
             "extractions = {" + ", ".join(f"{bench} = {toml_string(kind)}"
                                           for bench, kind in result.extractions.items()) + "}"]
    if result.floorplan:
        lines += [f"{key} = {value:.4f}" for key, value in result.floorplan.items()]
    if result.smallest_margin is not None:
        lines.append(f"smallest_margin = {result.smallest_margin:.6g}")
    for name, row in result.rows.items():
        lines += ["", f"[row.{name}]", f"worst = {row.worst:.6g}", f"corner = {toml_string(row.corner)}",
                  f"margin = {row.margin:.6g}", f"stretch = {str(row.row.stretch).lower()}",
                  f"extraction = {toml_string(row.extraction)}",
                  "figures = {" + ", ".join(f"{toml_string(c)} = {v:.6g}" for c, v in row.figures.items()) + "}"]
        applied = {corner: result.bands[(name, corner)] for corner in row.figures if (name, corner) in result.bands}
        if applied:
            lines.append("bands = {" + ", ".join(f"{toml_string(c)} = {v:.6g}" for c, v in applied.items()) + "}")
    for step in result.steps:
        lines += ["", "[[step]]", f"name = {toml_string(step.name)}", f"command = {toml_string(step.command)}",
                  f"seconds = {step.seconds:.2f}", f"cpu = {step.cpu:.2f}", f"status = {step.status}"]
    (result.folder / "evaluation.toml").write_text("\n".join(lines) + "\n")


def table_text(setup, result):
    """Every expected row with its worst figure, corner, guard band, extraction and margin."""
    lines = [f"{'row':24s} {'worst':>10s} {'unit':5s} {'corner':20s} {'limit':>10s} {'band':>8s} "
             f"{'extraction':10s} {'margin':>8s}"]
    for name, row in setup.rows.items():
        if row.bench == setup.design.block and not result.floorplan:
            continue
        label = name + (" (stretch)" if row.stretch else "")
        if name not in result.rows:
            state = "no figure" if row.bench in result.attempted else "not run"
            lines.append(f"{label:24s} {state:>10s} {row.unit:5s}")
            continue
        found = result.rows[name]
        flag = "" if found.met else "  miss"
        where = "floorplan" if found.corner == "floorplan" else found.extraction
        banded = (name, found.corner) in result.bands
        band = f"{found.band:8.4g}" if banded else f"{'-':>8s}"
        lines.append(f"{label:24s} {found.worst:10.5g} {row.unit:5s} {found.corner:20s} "
                     f"{row.limit_text():>10s} {band} {where:10s} {found.margin:+8.3f}{flag}")
    return "\n".join(lines)


def default_folder(setup, sizing):
    """build/BLOCK/evaluate/NAME, where NAME is the sizing's path with its folders joined by _."""
    sizing = Path(sizing).resolve()
    try:
        parts = sizing.relative_to(setup.root).with_suffix("").parts
    except ValueError:
        parts = sizing.with_suffix("").parts[1:]
    return setup.root / "build" / setup.design.block / "evaluate" / "_".join(parts)


def run(args):
    setup = load_setup(args.design, args.config, args.root,
                       args.benches.split(",") if args.benches else None)
    sizing = Path(args.sizing) if args.sizing else setup.design.path.parent / "sizing.toml"
    try:
        genes = design_mod.load_sizing(sizing, setup.design)
    except design_mod.DesignError as error:
        raise EvaluateError(str(error)) from None
    corners = [corner.strip() for corner in args.corners.split(",")]
    folder = Path(args.folder) if args.folder else default_folder(setup, sizing)
    result = evaluate(setup, genes, corners, folder, stop_early=args.stop_early, schematic=args.schematic,
                      parasitics=args.parasitics)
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
    sub.add_argument("--parasitics", default="rc", choices=PARASITICS,
                     help="c: the benches of [evaluate] capacitance_alone run with capacitance alone and their "
                          "rows are held to the guard bands; stress always runs with wire resistance (default rc)")
    sub.add_argument("--benches", help="these benches, with commas between them (default: the design file's)")
    sub.add_argument("--config", default="signoff/track_hold.toml")
    sub.add_argument("--root", default=".", help="the project's root, from which signoff runs")
    sub.set_defaults(run=run)
