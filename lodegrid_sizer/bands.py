"""Guard bands of the rows that the search evaluates with capacitance alone.

Settling, pedestal and sfdr are cheap to judge on an extraction without wire
resistance, which reads them a little differently from the sign-off's. The band
of a row at a corner is the largest difference, over a set of sizings, by which
capacitance alone reads the row more favourably than wire resistance, and an
evaluation with capacitance alone holds the row against its limit tightened by
that band. The bands, their sizings and the runs that measured them live at the
end of the design file, which this module rewrites from its marker line down.
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
import math
from pathlib import Path
import subprocess
import threading
import tomllib

from . import design as design_mod
from . import ranges as ranges_mod

MARKER = "# Guard bands of the rows that the search evaluates with capacitance alone."
HEADER = [
    MARKER,
    "# Each band is the largest difference, over its sizings, by which capacitance alone reads the row",
    "# more favourably than wire resistance at that corner, in the row's unit, and never less than 0.",
    "# differences lists each sizing's own (c better than rc is positive). lodegrid-sizer bands and",
    "# the search's final check rewrite everything from the first line of this comment to the end.",
]
HAND = "hand"


class BandError(ValueError):
    """Bands that cannot be read, or a band that is missing."""


@dataclass
class Band:
    row: str
    corner: str
    value: float
    run: str
    sizings: list = field(default_factory=list)
    differences: list = field(default_factory=list)


@dataclass
class Bands:
    bands: dict = field(default_factory=dict)
    # name -> {command, commit, about}
    runs: dict = field(default_factory=dict)
    # name -> genes
    sizings: dict = field(default_factory=dict)

    def get(self, row, corner):
        """The band of a row at a corner; a row or corner without one is refused."""
        found = self.bands.get((row, corner))
        if found is None:
            raise BandError(f"the design file has no guard band of {row} at {corner}, so {row} cannot be "
                            "judged there with capacitance alone; run lodegrid-sizer bands with that corner "
                            "among the search corners, or evaluate with --parasitics rc")
        return found


def favourable(row, capacitance, resistance):
    """By how much capacitance alone reads the row better than wire resistance, in its unit."""
    if row.min is not None and row.max is not None:
        raise BandError(f"row {row.name} has both a minimum and a maximum, so the favourable direction "
                        "of a difference is not defined")
    if row.min is not None:
        return capacitance - resistance
    return resistance - capacitance


def band_value(differences):
    """The band of a set of favourable differences: the largest, never below 0."""
    if not differences:
        raise BandError("a band needs at least one sizing's difference")
    if not all(math.isfinite(value) for value in differences):
        raise BandError(f"the differences {differences} are not all finite")
    return max(0.0, max(differences))


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BandError(f"{what} is {value!r}, not a number")
    return float(value)


def read(design, rows):
    """The Bands of a design file, checked against the configuration's rows and the design's genes."""
    path = design.path
    found = Bands()
    for entry in design.band_runs:
        name = entry.get("name")
        if not isinstance(name, str) or not isinstance(entry.get("command"), str):
            raise BandError(f"design file {path}: every [[band_run]] needs a name and a command")
        found.runs[name] = dict(entry)
    for name, genes in design.band_sizings.items():
        try:
            found.sizings[name] = design_mod.check_genes(design, genes, f"design file {path}: band sizing {name}")
        except design_mod.DesignError as error:
            raise BandError(str(error)) from None
    for entry in design.bands:
        unknown = sorted(set(entry) - {"row", "corner", "value", "run", "sizings", "differences"})
        if unknown:
            raise BandError(f"design file {path}: a [[band]] has unknown keys {unknown}")
        row, corner = entry.get("row"), entry.get("corner")
        where = f"design file {path}: the band of {row} at {corner}"
        if row not in rows:
            raise BandError(f"{where} names no row of the configuration")
        if (row, corner) in found.bands:
            raise BandError(f"{where} is given twice")
        value = _number(entry.get("value"), f"{where}")
        if value < 0:
            raise BandError(f"{where} is {value}, and a band is never negative")
        run = entry.get("run")
        if run not in found.runs:
            raise BandError(f"{where} names the run {run!r}, which no [[band_run]] describes")
        sizings, differences = entry.get("sizings", []), entry.get("differences", [])
        if not isinstance(sizings, list) or not isinstance(differences, list) or len(sizings) != len(differences):
            raise BandError(f"{where} needs as many differences as sizings")
        strange = [name for name in sizings if name not in found.sizings]
        if strange:
            raise BandError(f"{where} names sizings {strange} that no [band_sizing] gives")
        differences = [_number(value, f"{where}: a difference") for value in differences]
        if differences and not math.isclose(band_value(differences), value, rel_tol=1e-9, abs_tol=1e-12):
            raise BandError(f"{where} is {value}, but its differences give {band_value(differences)}")
        found.bands[(row, corner)] = Band(row, corner, value, run, list(sizings), differences)
    return found


def _value_text(value):
    return f"{value:.6g}"


def _string(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def block_text(design, found):
    """The design file's block of bands, from the marker line down."""
    lines = list(HEADER)
    for name, run in found.runs.items():
        lines += ["", "[[band_run]]", f"name = {_string(name)}"]
        lines += [f"{key} = {_string(value)}" for key, value in run.items() if key != "name"]
    for band in found.bands.values():
        lines += ["", "[[band]]", f"row = {_string(band.row)}", f"corner = {_string(band.corner)}",
                  f"value = {_value_text(band.value)}", f"run = {_string(band.run)}",
                  "sizings = [" + ", ".join(_string(name) for name in band.sizings) + "]",
                  "differences = [" + ", ".join(_value_text(value) for value in band.differences) + "]"]
    for name, genes in found.sizings.items():
        lines += ["", f"[band_sizing.{_string(name)}]"]
        for device_name, device in design.devices.items():
            values = ", ".join(f"{gene} = {genes[device_name][gene]}" for gene in device.gene_names)
            lines.append(f"{device_name} = {{ {values} }}")
    return "\n".join(lines) + "\n"


def write(design, found):
    """Rewrite the design file's block of bands; everything above the marker line stays as it was."""
    path = Path(design.path)
    text = path.read_text()
    start = text.find(MARKER)
    head = (text if start < 0 else text[:start]).rstrip("\n") + "\n\n"
    new = head + block_text(design, found)
    try:
        tomllib.loads(new)
    except tomllib.TOMLDecodeError as error:
        raise BandError(f"the bands would leave {path} unreadable: {error}") from None
    partial = path.with_name(path.name + ".partial")
    partial.write_text(new)
    partial.replace(path)
    return path


def raise_band(design, rows, row, corner, candidate, genes, difference, run, command):
    """Raise a row's band at a corner to a candidate's own favourable difference, and write it back.

    The candidate joins the band's sizings with its difference, whether or not the band grows, and
    its genes join the design file's band sizings. run names the check that found the difference.
    """
    found = read(design, rows)
    band = found.get(row, corner)
    if candidate in found.sizings and found.sizings[candidate] != genes:
        raise BandError(f"a band sizing named {candidate} with other genes is already in {design.path}")
    difference = _number(difference, f"the difference of {candidate}")
    try:
        found.sizings[candidate] = design_mod.check_genes(design, genes, f"the genes of {candidate}")
    except design_mod.DesignError as error:
        raise BandError(str(error)) from None
    found.runs.setdefault(run, {"name": run, "command": command})
    if candidate not in band.sizings:
        band.sizings.append(candidate)
        band.differences.append(difference)
    else:
        band.differences[band.sizings.index(candidate)] = difference
    band.value = band_value(band.differences)
    band.run = run
    write(design, found)
    return band


# measurement

def draw_sizings(design, hand, span, count, seed, spread=None, attempts=100):
    """count sizings drawn inside the ranges, in a fixed order from seed.

    Without spread each gene is uniform over its range. With spread, each gene is log-uniform
    between the hand value divided and multiplied by spread, within its range, because most
    sizings drawn over the whole ranges do not work at all (the gate never turns the switch
    off), and a band needs figures.
    """
    import numpy as np

    generator = np.random.default_rng(seed)
    drawn = []
    for index in range(count):
        for _ in range(attempts):
            genes = {name: dict(entry) for name, entry in hand.items()}
            for (name, gene), (low, high) in span.items():
                if spread and low < high:
                    value = hand[name][gene]
                    low, high = max(low, math.ceil(value / spread)), min(high, math.floor(value * spread))
                    if low >= high:
                        genes[name][gene] = min(max(value, low), high)
                        continue
                    picked = math.exp(generator.uniform(math.log(low - 0.5), math.log(high + 0.5)))
                    genes[name][gene] = min(max(round(picked), low), high)
                    continue
                genes[name][gene] = int(generator.integers(low, high + 1))
            try:
                design_mod.decode(design, genes)
            except design_mod.DesignError:
                continue
            drawn.append(genes)
            break
        else:
            raise BandError(f"sizing {index + 1} of {count}: no draw of {attempts} lies inside the model bins")
    return drawn


def git_commit(root):
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True)
    if run.returncode:
        return "unknown"
    return run.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def measure(setups, sizings, corners, folder, jobs, progress=print):
    """{(sizing, bench, parasitics): Evaluation} of each sizing, bench and extraction.

    Each bench is an evaluation of its own, so that a bench that fails leaves the others' figures.
    The longest runs start first.
    """
    from . import evaluate

    tasks = [(name, bench, parasitics) for name in sizings for bench in setups for parasitics in ("c", "rc")]
    tasks.sort(key=lambda task: -setups[task[1]].seconds[task[1]] * (3 if task[2] == "rc" else 1))

    def one(task):
        name, bench, parasitics = task
        return task, evaluate.evaluate(setups[bench], sizings[name], corners,
                                       Path(folder) / name / f"{bench}-{parasitics}", parasitics=parasitics,
                                       guard=False,
                                       progress=lambda text: progress(f"{name} {bench} {parasitics}: {text}"))

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return dict(pool.map(one, tasks))


def differences_of(setups, results, sizings, corners):
    """{(row, corner): [(sizing, difference or None, why)]} over the rows that run with capacitance alone."""
    table = {}
    for bench, setup in setups.items():
        for row_name in setup.guarded_rows():
            row = setup.rows[row_name]
            if row.stretch:
                continue
            for corner in corners:
                if row.corners and corner not in row.corners:
                    continue
                entries = []
                for name in sizings:
                    runs = [results[(name, bench, parasitics)] for parasitics in ("c", "rc")]
                    values = [run.rows[row_name].figures.get(corner) if row_name in run.rows else None
                              for run in runs]
                    if None in values:
                        reasons = [run.reason for run in runs if run.reason]
                        entries.append((name, None, "; ".join(reasons) or "no figure"))
                    else:
                        entries.append((name, favourable(row, *values), ""))
                table[(row_name, corner)] = entries
    return table


def report_text(rows, table, results):
    """A Markdown table of the favourable differences, a line per row and corner."""
    names = list(dict.fromkeys(name for entries in table.values() for name, _, _ in entries))
    lines = ["| row | corner | band | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for (row, corner), entries in table.items():
        values = [value for _, value, _ in entries if value is not None]
        band = f"{band_value(values):.4g}" if values else "none"
        cells = [f"{value:+.4g}" if value is not None else "no figure" for _, value, _ in entries]
        lines.append(f"| {row} ({rows[row].unit}) | {corner} | {band} | " + " | ".join(cells) + " |")
    misses = [f"{name} {bench} {parasitics}: {result.reason}"
              for (name, bench, parasitics), result in results.items() if result.reason]
    if misses:
        lines += ["", "Evaluations that missed a row or gave no figure (their figures still count where given):", ""]
        lines += [f"- {text}" for text in misses]
    return "\n".join(lines) + "\n"


def run(args):
    from . import evaluate

    setup = evaluate.load_setup(args.design, args.config, args.root, capacitance_only=True)
    setups = {bench: evaluate.load_setup(args.design, args.config, args.root, benches=[bench])
              for bench in setup.benches}
    design = setup.design
    hand = design_mod.load_sizing(Path(args.sizing) if args.sizing else design.path.parent / "sizing.toml", design)
    try:
        span = ranges_mod.load(args.ranges, design)
    except ranges_mod.RangeError as error:
        raise BandError(str(error)) from None
    corners = evaluate.check_corners(setup, setup.search_corners())
    sizings = {HAND: hand}
    for index, genes in enumerate(draw_sizings(design, hand, span, args.draws, args.seed, args.spread), start=1):
        sizings[f"draw{args.seed}_{index}"] = genes
    folder = Path(args.folder) if args.folder else setup.root / "build" / design.block / "bands"
    commit = git_commit(setup.root)
    print(f"bands of {', '.join(setup.guarded_rows())} at {', '.join(corners)}: {len(sizings)} sizings, "
          f"each with c and rc, {args.jobs} at once, in {folder}", flush=True)
    lock = threading.Lock()

    def progress(text):
        with lock:
            print(text, flush=True)

    results = measure(setups, sizings, corners, folder, args.jobs, progress)
    table = differences_of(setups, results, sizings, corners)
    report = report_text(setup.rows, table, results)
    (folder / "bands.md").write_text(report)
    print()
    print(report)

    empty = [f"{row} at {corner}" for (row, corner), entries in table.items()
             if all(value is None for _, value, _ in entries)]
    if empty:
        raise BandError(f"no sizing gave both figures of {', '.join(empty)}, so the design file is left as it was")
    run_name = f"draw{args.seed}"
    found = read(design, setup.rows)
    found.runs[run_name] = {"name": run_name, "command": " ".join(["lodegrid-sizer"] + args.argv),
                            "commit": commit}
    for name in sizings:
        found.sizings[name] = sizings[name]
    for (row, corner), entries in table.items():
        given = [(name, value) for name, value, _ in entries if value is not None]
        found.bands[(row, corner)] = Band(row, corner, band_value([value for _, value in given]), run_name,
                                          [name for name, _ in given], [value for _, value in given])
    print(f"wrote the bands to {write(design, found)}")
    return 0


def add_arguments(commands):
    sub = commands.add_parser("bands", help="measure the guard bands of the rows evaluated with capacitance alone")
    sub.add_argument("design", nargs="?", default="designs/track_hold")
    sub.add_argument("--sizing", help="the hand sizing, the first of the band's sizings (default: DESIGN/sizing.toml)")
    sub.add_argument("--ranges", default="build/track_hold/ranges.toml", help="ranges of the drawn sizings")
    sub.add_argument("--draws", type=int, default=8, help="sizings drawn inside the ranges besides the hand sizing")
    sub.add_argument("--seed", type=int, default=1)
    sub.add_argument("--spread", type=float, default=1.5,
                     help="each searched gene within the hand value divided and multiplied by this, and within "
                          "its range; 0 draws over the whole ranges")
    sub.add_argument("--jobs", type=int, default=1, help="evaluations at once, one core each")
    sub.add_argument("--folder", help="the runs' folder (default: build/BLOCK/bands)")
    sub.add_argument("--config", default="signoff/track_hold.toml")
    sub.add_argument("--root", default=".", help="the project's root, from which signoff runs")
    sub.set_defaults(run=run)
