"""ngspice sweeps that fill the gm/ID tables.

A run is one device, corner and finger width: one deck with an instance per
length, all on the same four nodes, whose control script sweeps VGS at every
VDS and VSB and appends the operating-point quantities of every instance to one
raw file. One more run of each table reads the kit's threshold shift of every
length at every total width. Runs go to a pool of workers that share the cores,
one ngspice thread each, and every run has its own folder. A finished run keeps its parsed data
beside its deck, so an interrupted build starts again where it stopped, and a
table is written only when every run of it has succeeded.
"""

from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
import datetime
import hashlib
import json
import os
from pathlib import Path
import resource
import shlex
import subprocess
import time
import zipfile

import numpy as np

from ..layout import geometry
from . import sweep, table

# ngspice's names of the stored quantities
OP_NAMES = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "vth": "vth",
            "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdd": "cdd"}
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class RunError(table.TableError):
    """An ngspice run that failed or left data that cannot be read."""


@dataclass(frozen=True)
class Run:
    """The sweeps at one finger width, or with width None the threshold shift of the total width."""

    device: sweep.Device
    corner: sweep.Corner
    width: float
    grid: sweep.Grid

    @property
    def label(self):
        if self.width is None:
            return f"{self.device.name} {self.corner.name} threshold shift"
        return f"{self.device.name} {self.corner.name} W={self.width:g} um"

    def folder(self, runs):
        leaf = "shift" if self.width is None else f"w{self.width:g}"
        return Path(runs) / self.device.name / self.corner.name / leaf


def vector(device, index, quantity):
    return f"@m.xm{index}.m{device.model}[{OP_NAMES[quantity]}]"


def _number(value):
    return f"{value:.6g}"


def _models(run):
    return ["* kit models, process section " + run.corner.process] + sweep.model_lines(run.corner)


def shift_instance(device, length_index, width_index):
    return f"m.xm{length_index}_{width_index}.m{device.model}"


def shift_deck(run):
    """The kit's corner threshold shift (delvto) of every length at every total width.

    The kit's model wrappers scale their corner shift of vth0 with the instance's total
    width W, not with its finger width, so a device of several fingers sits at another
    threshold than one finger of the same width; the lookup corrects VGS by the
    difference.
    """
    device, grid = run.device, run.grid
    lines = [f"* gm/ID table threshold shift: {device.name} at {run.corner.name}", ""] + _models(run)
    lines += ["vg g 0 0", "vd d 0 0", "vb b 0 0", ""]
    for i, length in enumerate(grid.lengths):
        for j, width in enumerate(grid.total_widths):
            lines.append(f"Xm{i}_{j} d g 0 b {device.model} L={_number(length)} W={_number(width)} nf=1 "
                         f"sa=0 sb=0 sd=0")
    lines += ["", ".control", "op"]
    for i in range(len(grid.lengths)):
        for j in range(len(grid.total_widths)):
            lines.append(f"print @{shift_instance(device, i, j)}[delvto]")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_shift(run, text):
    """delvto in V over (length, total width) from the printout of a shift deck."""
    printed = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().startswith("@"):
            try:
                printed[name.strip().lower()] = float(value)
            except ValueError:
                raise RunError(f"{run.label}: unparsed line {line.strip()[:60]!r}") from None
    grid = run.grid
    shift = np.empty((len(grid.lengths), len(grid.total_widths)))
    for i in range(len(grid.lengths)):
        for j in range(len(grid.total_widths)):
            key = f"@{shift_instance(run.device, i, j)}[delvto]".lower()
            if key not in printed:
                raise RunError(f"{run.label}: no value of {key}")
            shift[i, j] = printed[key]
    if not np.all(np.isfinite(shift)):
        raise RunError(f"{run.label}: NaN in the threshold shift")
    return {"delvto": shift}


def deck(run):
    """The ngspice deck of a run."""
    if run.width is None:
        return shift_deck(run)
    device, grid, sign = run.device, run.grid, run.device.sign
    lines = [f"* gm/ID table sweep: {device.name} at {run.corner.name}, finger W {run.width:g} um", ""]
    lines += _models(run)

    # PMOS biases are mirrored: the sources drive -VGS, -VDS and +VSB. nrd and nrs
    # keep the kit's default, as in the extracted netlists, which carry neither.
    lines += ["vg g 0 0", f"vd d 0 {_number(sign * grid.vds[0])}", "vb b 0 0", ""]
    ad, as_, pd, ps = geometry.mos_diffusion(run.width, 1)
    for index, length in enumerate(grid.lengths):
        lines.append(f"Xm{index} d g 0 b {device.model} L={_number(length)} W={_number(run.width)} nf=1 "
                     f"ad={_number(ad)} as={_number(as_)} pd={_number(pd)} ps={_number(ps)} "
                     f"sa=0 sb=0 sd=0")
    vectors = [vector(device, index, quantity)
               for index in range(len(grid.lengths)) for quantity in table.QUANTITIES]
    lines += ["", ".save " + " ".join(vectors), ""]

    start, stop, step = grid.vgs
    lines += [".control", "set filetype=binary", "set appendwrite",
              "foreach vsb " + " ".join(_number(v) for v in grid.vsb),
              f"  alter vb dc = {'-' if sign > 0 else ''}$vsb",
              "  foreach vds " + " ".join(_number(v) for v in grid.vds),
              f"    alter vd dc = {'' if sign > 0 else '-'}$vds",
              f"    dc vg {_number(sign * start)} {_number(sign * stop)} {_number(sign * step)}",
              "    write sweep.raw " + " ".join(vectors),
              "    destroy all",
              "  end",
              "end",
              "quit 0",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """The plots of an ngspice binary raw file: a list of (variable names, points x variables)."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise RunError(f"no data file {path} ({error})") from None
    plots, position = [], 0
    while position < len(content):
        marker = content.find(b"Binary:\n", position)
        if marker < 0:
            raise RunError(f"{path}: text after the last plot at byte {position}")
        header = content[position:marker].decode(errors="replace").splitlines()
        fields = {}
        names = []
        for index, line in enumerate(header):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
            if key.strip() == "Variables":
                names = [entry.split()[1] for entry in header[index + 1:] if entry.strip()]
                break
        try:
            variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RunError(f"{path}: garbled plot header at byte {position}") from None
        if fields.get("Flags") != "real" or len(names) != variables:
            raise RunError(f"{path}: plot at byte {position} is not {variables} real variables")
        start = marker + len(b"Binary:\n")
        end = start + 8 * variables * points
        if end > len(content):
            raise RunError(f"{path}: truncated, the plot at byte {position} needs {end - start} bytes")
        data = np.frombuffer(content[start:end], dtype="<f8").reshape(points, variables)
        plots.append((names, data))
        position = end
    return plots


def _bare(name):
    # ngspice wraps a device current in i( ) and the sweep in v( )
    name = name.lower()
    for wrapper in ("i(", "v("):
        if name.startswith(wrapper) and name.endswith(")"):
            return name[len(wrapper):-1]
    return name


def parse(run, path):
    """Arrays {quantity: (length, vsb, vds, vgs)} per um of width from a run's raw file."""
    grid, sign = run.grid, run.device.sign
    vgs = np.array(grid.vgs_points)
    count = len(grid.lengths)
    names = ["v-sweep"] + [vector(run.device, index, quantity).lower()
                           for index in range(count) for quantity in table.QUANTITIES]
    try:
        plots = read_raw(path)
    except RunError as error:
        raise RunError(f"{run.label}: {error}") from None
    sweeps = len(grid.vsb) * len(grid.vds)
    if len(plots) != sweeps:
        raise RunError(f"{run.label}: {len(plots)} of {sweeps} VGS sweeps in {path}")
    for number, (plot_names, data) in enumerate(plots, 1):
        if [_bare(name) for name in plot_names] != names:
            raise RunError(f"{run.label}: sweep {number} in {path} holds other vectors than the deck asked for")
        if len(data) != len(vgs):
            raise RunError(f"{run.label}: sweep {number} has {len(data)} of {len(vgs)} VGS points")
    data = np.stack([plot[1] for plot in plots])
    if not np.allclose(sign * data[:, :, 0], vgs[None, :], atol=1e-6):
        raise RunError(f"{run.label}: the VGS points in {path} are not the grid's")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{run.label}: NaN in {path}")
    shape = (len(grid.vsb), len(grid.vds), len(vgs), count, len(table.QUANTITIES))
    values = data[:, :, 1:].reshape(shape)
    arrays = {}
    for position, quantity in enumerate(table.QUANTITIES):
        array = np.moveaxis(values[..., position], 3, 0)
        arrays[quantity] = (array if quantity == "vth" else array / run.width).astype(np.float32)
    return arrays


def _stamp(text):
    return hashlib.sha256(text.encode()).hexdigest()


def execute(run, runs):
    """Run one sweep in its folder under runs; returns (arrays, seconds, reused)."""
    folder = run.folder(runs)
    text = deck(run)
    stamp = _stamp(text)
    done, saved = folder / "done", folder / "run.npz"
    if done.is_file() and saved.is_file() and done.read_text().strip() == stamp:
        with np.load(saved) as archive:
            return {key: archive[key] for key in archive.files}, 0.0, True

    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("done", "run.npz", "sweep.raw", "sweep.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "sweep.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(folder / "sweep.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    seconds = time.monotonic() - started
    if result.returncode != 0:
        raise RunError(f"{run.label}: ngspice exited with {result.returncode}; deck {folder / 'sweep.sp'}, "
                       f"log {folder / 'sweep.log'}:\n{_tail(folder / 'sweep.log')}")
    errors = [line for line in (folder / "sweep.log").read_text(errors="replace").splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise RunError(f"{run.label}: ngspice reported {errors[0]!r}; deck {folder / 'sweep.sp'}")
    try:
        if run.width is None:
            arrays = parse_shift(run, (folder / "sweep.log").read_text(errors="replace"))
        else:
            arrays = parse(run, folder / "sweep.raw")
    except RunError as error:
        raise RunError(f"{error}; deck {folder / 'sweep.sp'}, log {folder / 'sweep.log'}") from None
    partial = folder / "run.npz.partial"
    with open(partial, "wb") as stream:
        np.savez(stream, **arrays)
    partial.replace(saved)
    done.write_text(stamp + "\n")
    # the raw data is kept only until it is parsed
    (folder / "sweep.raw").unlink(missing_ok=True)
    return arrays, seconds, False


def _tail(path, count=8):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-count:])
    except OSError:
        return "(no log)"


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise table.TableError("ngspice is not on the PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise table.TableError("ngspice --version printed no version")


def assemble(device, corner, grid, per_width, version, command, stamps):
    """A table's header, grids and data from its runs' arrays, in the grid's width order."""
    params, files = sweep.model_files(corner.process)
    length_edges, width_edges = sweep.model_bins(device)
    meta = {"length_edges": [e for e in length_edges if grid.lengths[0] < e <= grid.lengths[-1]],
            "width_edges": [e for e in width_edges if grid.widths[0] < e <= grid.widths[-1]],
            "device": device.name, "corner": corner.name, "process": corner.process,
            "temp": corner.temp, "polarity": device.polarity, "kit": sweep.PDK,
            "models": files, "model_section": corner.process, "ngspice": version,
            "command": command, "runs": stamps,
            "created": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
            "bias_sense": "VGS, VDS and VSB" if device.polarity == "n" else "VSG, VSD and VBS"}
    grids = {"length": grid.lengths, "width": grid.widths, "vsb": grid.vsb, "vds": grid.vds,
             "vgs": grid.vgs_points, "total_width": grid.total_widths}
    data = {quantity: np.stack([per_width[width][quantity] for width in grid.widths], axis=1)
            for quantity in table.QUANTITIES}
    data["delvto"] = per_width[None]["delvto"]
    return meta, grids, data


def _cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def current_stamps(path):
    """The run stamps in the header of an existing table, or None."""
    try:
        with np.load(path, allow_pickle=False) as archive:
            return json.loads(str(archive["header"])).get("runs")
    except (OSError, KeyError, ValueError, EOFError, zipfile.BadZipFile, json.JSONDecodeError):
        return None


def build(devices, corners, grids, out, jobs, command, runs=None, log=print):
    """Every table of devices at corners; returns (written paths, failures, record).

    A table whose file already holds the stamps of the decks that would be run now
    is up to date and is not swept again.
    """
    out = Path(out)
    runs = Path(runs) if runs else out / "runs"
    version = ngspice_version()
    pending, stamps, current = [], {}, []
    for device in devices:
        for corner in corners:
            # a grid file may hold some of the tables only
            if (device.name, corner.name) not in grids:
                continue
            grid = grids[(device.name, corner.name)]
            table_runs = [Run(device, corner, width, grid) for width in grid.widths + (None,)]
            stamps[(device.name, corner.name)] = [_stamp(deck(run)) for run in table_runs]
            path = out / table.file_name(device.name, corner.name)
            if current_stamps(path) == stamps[(device.name, corner.name)]:
                current.append(path)
                log(f"{path} is up to date", flush=True)
            else:
                pending += table_runs
    log(f"{len(pending)} runs of {len(devices)} devices at {len(corners)} corners, {jobs} workers",
        flush=True)

    started, cpu_before = time.monotonic(), _cpu_seconds()
    results, failures, reused, written = {}, [], 0, []
    remaining = {}
    for run in pending:
        remaining.setdefault((run.device, run.corner), set()).add(run.width)

    def finish(device, corner):
        # a table is written as soon as its last run is in, and its runs' data let go
        grid = grids[(device.name, corner.name)]
        per_width = {width: results.pop((device.name, corner.name, width)) for width in grid.widths + (None,)}
        meta, table_grids, data = assemble(device, corner, grid, per_width, version, command,
                                           stamps[(device.name, corner.name)])
        path = table.save(out / table.file_name(device.name, corner.name), meta, table_grids, data)
        written.append(path)
        log(f"wrote {path}", flush=True)
        for width in grid.widths + (None,):
            folder = Run(device, corner, width, grid).folder(runs)
            (folder / "run.npz").unlink(missing_ok=True)
            (folder / "done").unlink(missing_ok=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(execute, run, runs): run for run in pending}
        for finished, future in enumerate(as_completed(futures), 1):
            run = futures[future]
            key = (run.device, run.corner)
            try:
                arrays, seconds, was_reused = future.result()
            except table.TableError as error:
                failures.append(str(error))
                log(f"[{finished}/{len(pending)}] {run.label}: FAILED\n{error}", flush=True)
                log(f"{run.device.name} at {run.corner.name}: not written, a run failed", flush=True)
                remaining[key] = None
                continue
            reused += was_reused
            what = "reused" if was_reused else f"{seconds:.1f} s"
            log(f"[{finished}/{len(pending)}] {run.label}: {len(run.grid.lengths)} lengths, {what}",
                flush=True)
            if remaining[key] is None:
                continue
            results[(run.device.name, run.corner.name, run.width)] = arrays
            remaining[key].discard(run.width)
            if not remaining[key]:
                finish(*key)

    record = {"command": command, "runs": len(pending), "reused": reused, "failed": len(failures),
              "workers": jobs, "cores": os.cpu_count(), "ngspice": version,
              "wall_s": round(time.monotonic() - started, 1),
              "cpu_s": round(_cpu_seconds() - cpu_before, 1),
              "finished": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
              "written": [path.name for path in written], "up_to_date": [path.name for path in current]}
    return written + current, failures, record


def record_text(record):
    """The build record as TOML; JSON's strings and lists are TOML's too."""
    lines = ["# gm/ID table build, written by lodegrid-sizer tables"]
    for key, value in record.items():
        lines.append(f"{key} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


def command_line(argv):
    return "lodegrid-sizer " + shlex.join(argv)
