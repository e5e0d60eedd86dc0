"""Table lookups against direct ngspice operating points.

Each sample is a device of nf fingers at one bias, simulated on its own with an
operating-point analysis and compared with the table's per-width value times the
total width. The samples of one device and corner share a deck, with sources of
their own, and the decks run in the same pool of one-thread workers as the sweeps.
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
import math
import os
import random
from pathlib import Path
import re
import subprocess
import tomllib

import numpy as np

from ..layout import geometry
from . import build, sweep, table

# Relative tolerance of each quantity, and the floor below which a difference
# counts as zero, as a share of the scale named beside it
TOLERANCE = {"id": 0.02, "gm": 0.02, "gds": 0.05, "gmb": 0.03, "vth": 0.003,
             "cgg": 0.02, "cgs": 0.03, "cgd": 0.05, "cdd": 0.05, "terminal": 0.02}
# (vth: 3 mV, or 0.3 % above 1 V, since the native device's vth crosses zero)
FLOOR = {"id": ("id", 1e-6), "gm": ("gm", 1e-6), "gds": ("gm", 0.01), "gmb": ("gm", 0.01),
         "vth": (None, 1.0), "cgg": ("cgg", 0.0), "cgs": ("cgg", 0.02), "cgd": ("cgg", 0.02),
         "cdd": ("cgg", 0.02), "terminal": ("id", 1e-6)}
SAMPLE_KEYS = {"device", "corner", "length", "finger_width", "fingers", "vgs", "vds", "vsb", "note"}

# The tolerances hold from strong inversion down to weak inversion, to a gm/ID of
# 25 /V or the peak of gm/ID where the device reaches less, away from the knee of the
# output curve: VDS on a grid node, at 0.1 V or below, or 1 V or more beyond VGS - vth.
GM_ID_TOP = 25.0
TRIODE_VDS = 0.1
PAST_KNEE = 1.0
# Where a device stays below 25 /V, the region reaches down the plateau of gm/ID
# around its peak, to where gm/ID falls below this share of the peak.
PLATEAU = 0.95
# gm/ID from which a sample counts as moderate or weak inversion in the summary, 1/V
WEAK_GM_ID = 8.0
# attempts of the random draw per sample asked for, before it gives up
DRAW_ATTEMPTS = 100
# Above this the drain terminal also carries the impact-ionisation current to the
# body, which ID leaves out, so the terminal current is compared only up to it.
# The drain's currents to the body besides ID, which the tables leave out: the
# terminal current is id + isub - ibd in the device's own sense.
BODY_CURRENTS = ("isub", "ibd")
TERMINAL_MAX_VDS = 2.5


@dataclass(frozen=True)
class Sample:
    device: str
    corner: str
    length: float
    finger_width: float
    fingers: int
    vgs: float
    vds: float
    vsb: float
    note: str = ""

    @property
    def width(self):
        return self.finger_width * self.fingers

    def label(self):
        return (f"{self.device} {self.corner} L={self.length:g} W={self.fingers}x{self.finger_width:g} "
                f"VGS={self.vgs:g} VDS={self.vds:g} VSB={self.vsb:g}")


@dataclass(frozen=True)
class Result:
    sample: Sample
    quantity: str
    table: float
    direct: float
    tolerance: float
    floor: float
    # the direct run's gm/ID, 1/V
    gm_id: float = math.nan
    # of a terminal comparison: the direct run's isub - ibd, as a share of its id
    body: float = math.nan

    @property
    def error(self):
        """Relative difference, with the floor keeping near-zero values from dividing."""
        return abs(self.table - self.direct) / max(abs(self.direct), self.floor)

    @property
    def passed(self):
        return math.isfinite(self.table) and math.isfinite(self.direct) and self.error <= self.tolerance


def read_samples(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise table.TableError(f"samples {path}: {error}") from None
    samples = []
    for number, entry in enumerate(data.get("sample", []), 1):
        unknown = set(entry) - SAMPLE_KEYS
        if unknown:
            raise table.TableError(f"samples {path}, entry {number}: unknown keys {sorted(unknown)}")
        try:
            sample = Sample(str(entry["device"]), str(entry["corner"]), float(entry["length"]),
                            float(entry["finger_width"]), int(entry["fingers"]), float(entry["vgs"]),
                            float(entry["vds"]), float(entry["vsb"]), str(entry.get("note", "")))
        except (KeyError, TypeError, ValueError) as error:
            raise table.TableError(f"samples {path}, entry {number}: {error!r}") from None
        if sample.device not in sweep.DEVICES:
            raise table.TableError(f"samples {path}, entry {number}: unknown device {sample.device!r}")
        if sample.fingers < 1:
            raise table.TableError(f"samples {path}, entry {number}: fingers must be 1 or more")
        samples.append(sample)
    if not samples:
        raise table.TableError(f"samples {path} holds no [[sample]]")
    return samples


def _instance(device, index):
    return f"m.xs{index}.m{device.model}"


def deck(device, corner, samples):
    sign = device.sign
    lines = [f"* direct operating points: {device.name} at {corner.name}", ""] + sweep.model_lines(corner)
    for index, sample in enumerate(samples):
        ad, as_, pd, ps = geometry.mos_diffusion(sample.finger_width, sample.fingers)
        lines += [f"vg{index} g{index} 0 {sign * sample.vgs:.6g}",
                  f"vd{index} d{index} 0 {sign * sample.vds:.6g}",
                  f"vb{index} b{index} 0 {-sign * sample.vsb:.6g}",
                  f"Xs{index} d{index} g{index} 0 b{index} {device.model} L={sample.length:.6g} "
                  f"W={sample.width:.6g} nf={sample.fingers} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} "
                  f"ps={ps:.6g} sa=0 sb=0 sd=0"]
    lines += ["", ".control", "op"]
    for index in range(len(samples)):
        for name in [build.OP_NAMES[quantity] for quantity in table.QUANTITIES] + list(BODY_CURRENTS):
            lines.append(f"print @{_instance(device, index)}[{name}]")
        lines.append(f"print i(vd{index})")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def parse(text, device, samples):
    """{index: {quantity: value}} from the printout of a direct deck; every value must be there."""
    printed = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match:
            try:
                printed[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    values = {}
    for index in range(len(samples)):
        entry = {}
        for quantity in table.QUANTITIES:
            key = f"@{_instance(device, index)}[{build.OP_NAMES[quantity]}]".lower()
            if key not in printed:
                raise table.TableError(f"direct run of {device.name}: no value of {key}")
            entry[quantity] = printed[key]
        for name in BODY_CURRENTS:
            key = f"@{_instance(device, index)}[{name}]".lower()
            if key not in printed:
                raise table.TableError(f"direct run of {device.name}: no value of {key}")
            entry[name] = printed[key]
        key = f"i(vd{index})"
        if key not in printed:
            raise table.TableError(f"direct run of {device.name}: no value of {key}")
        # the source's current flows into its + node, out of the drain of an NMOS
        entry["terminal"] = -device.sign * printed[key]
        values[index] = entry
    return values


def run_direct(device, corner, samples, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "direct.sp").write_text(deck(device, corner, samples))
    (folder / ".spiceinit").write_text(build.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "direct.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise table.TableError(f"direct run of {device.name} at {corner.name} exited with "
                               f"{result.returncode}; deck {folder / 'direct.sp'}")
    return parse(result.stdout, device, samples)


def region_bottom(entry, length, width, vds, vsb, fingers=1):
    """The lowest VGS (the device's) of the region of the tolerances at one size and bias.

    Where gm/ID peaks above 25 /V it is the VGS of 25 /V on the falling side.
    Otherwise it is the bottom of the plateau around the peak: the lowest VGS
    from which gm/ID stays at PLATEAU of the peak or more up to the peak, among
    the points where ID/W is 1 pA/um or more.
    """
    shift = entry.vgs_shift(length, width, fingers)
    vgs, ratio = entry.gm_id_curve(length, width, vds, vsb)
    peak = int(np.argmax(ratio))
    if ratio[peak] > GM_ID_TOP:
        return entry.vgs_at_gm_id(GM_ID_TOP, length, width, vds, vsb, fingers)
    bottom = peak
    while bottom > 0 and ratio[bottom - 1] >= PLATEAU * ratio[peak]:
        bottom -= 1
    return float(vgs[bottom] + shift)


def in_region(sample, measured, bottom_vgs, vds_nodes):
    """True where the tolerances hold.

    measured holds the direct run's id, gm and vth, and bottom_vgs is the
    region's lowest VGS at the sample's size and bias (region_bottom): the
    sample's gm/ID is 25 /V or less and its VGS at or above that bottom, and VDS
    is on a grid node, at 0.1 V or below, or 1 V or more beyond VGS - vth.
    """
    current = measured["id"]
    if not current > 0 or not measured["gm"] / current <= GM_ID_TOP:
        return False
    if sample.vgs < bottom_vgs - table.TOLERANCE:
        return False
    overdrive = sample.vgs - measured["vth"]
    on_node = any(abs(sample.vds - node) <= table.TOLERANCE for node in vds_nodes)
    return on_node or sample.vds <= TRIODE_VDS + table.TOLERANCE or sample.vds >= overdrive + PAST_KNEE


def compare(samples, tables_folder, out, jobs, config="signoff/track_hold.limits.toml", drop_outside=False):
    """Results of every quantity of every sample, the table against the direct run.

    A sample outside the region of the tolerances is refused, or left out when
    drop_outside is set (for drawn samples, whose vth is known only afterwards).
    """
    corners = {corner.name: corner for corner in sweep.corners_of(config)}
    groups = {}
    for sample in samples:
        if sample.corner not in corners:
            raise table.TableError(f"sample {sample.label()}: no corner {sample.corner} in {config}")
        groups.setdefault((sample.device, sample.corner), []).append(sample)
    tables = table.Tables(tables_folder)
    looked_up = {}
    for key, members in groups.items():
        entry = tables.get(*key)
        for sample in members:
            looked_up[sample] = {quantity: entry.lookup(quantity, sample.length, sample.finger_width,
                                                        sample.vgs, sample.vds, sample.vsb, sample.fingers)
                                 for quantity in table.QUANTITIES}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_direct, sweep.DEVICES[key[0]], corners[key[1]], members,
                                    Path(out) / f"{key[0]}__{key[1]}")
                   for key, members in groups.items()}
        direct = {key: future.result() for key, future in futures.items()}
    outside, dropped = [], set()
    for key, members in groups.items():
        entry = tables.get(*key)
        nodes = entry.grids["vds"]
        for index, sample in enumerate(members):
            measured = direct[key][index]
            bottom = region_bottom(entry, sample.length, sample.finger_width, sample.vds, sample.vsb,
                                   sample.fingers)
            if not in_region(sample, measured, bottom, nodes):
                ratio = measured["gm"] / measured["id"] if measured["id"] > 0 else math.inf
                outside.append(f"{sample.label()} (gm/ID {ratio:.1f} /V, vth {measured['vth']:.3f} V, "
                               f"region from VGS {bottom:.3f} V)")
                dropped.add(sample)
    if outside and not drop_outside:
        raise table.TableError(f"outside the region where the tolerances hold (gm/ID <= {GM_ID_TOP:g} /V, VGS "
                               "at or above the bottom of the gm/ID plateau; VDS on a grid node, <= 0.1 V or "
                               ">= VGS - vth + 1 V): " + "; ".join(outside))
    results = []
    for key, members in groups.items():
        for index, sample in enumerate(members):
            if sample in dropped:
                continue
            measured = direct[key][index]
            scaled = {quantity: value * (1 if quantity == "vth" else sample.width)
                      for quantity, value in looked_up[sample].items()}
            scaled["terminal"] = scaled["id"]
            compared = table.QUANTITIES + (("terminal",) if sample.vds <= TERMINAL_MAX_VDS else ())
            for quantity in compared:
                scale, share = FLOOR[quantity]
                floor = share if scale is None else max(share * abs(measured[scale]), 1e-30)
                body = ((measured["isub"] - measured["ibd"]) / measured["id"] if quantity == "terminal"
                        else math.nan)
                results.append(Result(sample, quantity, scaled[quantity], measured[quantity],
                                      TOLERANCE[quantity], floor, measured["gm"] / measured["id"], body))
    return results


def random_samples(tables_folder, corners, count, seed):
    """count samples drawn with a fixed seed inside every table's grid and the region of the tolerances.

    Sizes lie on the 50 nm placement grid and VSB anywhere on its axis, so most
    samples fall between nodes. Half of the lengths are drawn within 0.2 um
    above a model-bin edge or the shortest length, and half of the finger widths
    uniform in 1/W, which favours narrow fingers; one to eight fingers. VGS is
    drawn in three equal shares: uniform from the bottom of the region to the top
    of the grid, at a gm/ID uniform over the same span, and within 0.1 V above
    the bottom. A sample whose VDS would lie near the knee is drawn again; the
    region is judged once more on the direct run.
    """
    generator = random.Random(seed)
    tables = table.Tables(tables_folder)
    samples = []
    attempts = 0
    while len(samples) < count:
        attempts += 1
        if attempts > DRAW_ATTEMPTS * count:
            raise table.TableError(f"drew {len(samples)} of {count} samples inside the region in {attempts - 1} "
                                   f"attempts; the tables in {tables_folder} hold too little of it")
        device = generator.choice(sorted(sweep.DEVICES))
        corner = generator.choice(corners)
        entry = tables.get(device, corner)
        grids = entry.grids
        lengths, widths = grids["length"], grids["width"]
        if generator.random() < 0.5:
            starts = [lengths[0]] + [edge for edge in entry.header.get("length_edges", ()) if edge < lengths[-1]]
            low = generator.choice(starts)
            length = _on_pitch(generator.uniform(low, low + 0.2))
        else:
            length = _on_pitch(generator.uniform(lengths[0], lengths[-1]))
        if generator.random() < 0.5:
            width = _on_pitch(1 / generator.uniform(1 / widths[-1], 1 / widths[0]))
        else:
            width = _on_pitch(generator.uniform(widths[0], widths[-1]))
        length = min(max(length, lengths[0]), lengths[-1])
        width = min(max(width, widths[0]), widths[-1])
        fingers = generator.randint(1, 8)
        vsb = round(generator.uniform(grids["vsb"][0], grids["vsb"][-1]), 3)
        kind = generator.choice(("node", "triode", "saturation"))
        if kind == "node":
            vds = float(generator.choice(list(grids["vds"])))
        elif kind == "triode":
            vds = round(generator.uniform(grids["vds"][0], TRIODE_VDS), 4)
        else:
            vds = round(generator.uniform(grids["vds"][0], grids["vds"][-1]), 3)
        try:
            shift = entry.vgs_shift(length, width, fingers)
            bottom = region_bottom(entry, length, width, vds, vsb, fingers)
            top = grids["vgs"][-1] + min(shift, 0.0)
            draw = generator.choice(("vgs", "gm_id", "bottom"))
            if draw == "vgs":
                vgs = generator.uniform(bottom, top)
            elif draw == "bottom":
                vgs = generator.uniform(bottom, min(bottom + 0.1, top))
            else:
                highest = entry.lookup("gm", length, width, bottom, vds, vsb, fingers) / entry.lookup(
                    "id", length, width, bottom, vds, vsb, fingers)
                lowest = entry.lookup("gm", length, width, top, vds, vsb, fingers) / entry.lookup(
                    "id", length, width, top, vds, vsb, fingers)
                vgs = entry.vgs_at_gm_id(generator.uniform(lowest, min(highest, GM_ID_TOP)), length, width, vds,
                                         vsb, fingers)
            vgs = min(max(math.ceil(vgs * 1000) / 1000, math.ceil(bottom * 1000) / 1000),
                      math.floor(top * 1000) / 1000)
            vth = entry.lookup("vth", length, width, vgs, vds, vsb, fingers)
        except table.TableError:
            continue
        if kind == "saturation" and vds < vgs - vth + PAST_KNEE + 0.05:
            continue
        samples.append(Sample(device, corner, length, width, fingers, vgs, vds, vsb, f"random, seed {seed}"))
    return samples


def _on_pitch(value):
    return round(value / sweep.PITCH) * sweep.PITCH


def worst(results):
    """The largest error of each quantity, with its sample."""
    found = {}
    for result in results:
        if result.quantity not in found or result.error > found[result.quantity].error:
            found[result.quantity] = result
    return found


def bands(results):
    """{band: results} by the direct run's gm/ID: strong inversion below WEAK_GM_ID, moderate and
    weak inversion at or above it."""
    strong = [result for result in results if result.gm_id < WEAK_GM_ID]
    weak = [result for result in results if result.gm_id >= WEAK_GM_ID]
    return {f"gm/ID below {WEAK_GM_ID:g} /V": strong, f"gm/ID {WEAK_GM_ID:g} /V or more": weak}


def report(results, markdown=False):
    """The comparisons as text or a Markdown table; a terminal comparison also gives the direct
    run's isub - ibd as a share of its id."""
    lines = []
    if markdown:
        lines += ["| sample | gm/ID (1/V) | quantity | table | direct | error | tolerance | isub - ibd |",
                  "|---|---|---|---|---|---|---|---|"]
    for result in results:
        verdict = "" if result.passed else "  MISS"
        body = f"{100 * result.body:.2f} %" if math.isfinite(result.body) else ""
        if markdown:
            lines.append(f"| {result.sample.label()} | {result.gm_id:.1f} | {result.quantity} | {result.table:.5g} | "
                         f"{result.direct:.5g} | {100 * result.error:.2f} % | "
                         f"{100 * result.tolerance:g} %{' miss' if verdict else ''} | {body} |")
        else:
            lines.append(f"{result.sample.label():70s} {result.gm_id:5.1f} {result.quantity:8s} {result.table:12.5g} "
                         f"{result.direct:12.5g} {100 * result.error:7.2f} % (<= {100 * result.tolerance:g} %)"
                         f"{verdict}{'  isub - ibd ' + body if body else ''}")
    return "\n".join(lines)
