"""Stress bench: terminal voltages and junction bias of every kit device over one transient.

The bench fragment is wrapped around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, run
once in ngspice, and every terminal net of every MOSFET and MIM capacitor is
written out. The figures are the worst terminal pair, the worst forward-biased
junction, the boot nets just after each clock edge, the order of the edges, and the
extremes and delays of the clocks.
"""

from dataclasses import dataclass
from pathlib import Path
import os
import re
import subprocess
from time import monotonic

import numpy as np

from . import MeasureError, devices, plot, waves

MOS_PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "body", "top": "top", "bottom": "bottom"}
EDGE_NETS = ("bot", "pg", "gate", "top")
ORDER_NETS = ("trk_b", "trk_bg")
# the gate has taken its charge at this fraction of vdd; bot has left ground above BOT_GROUND
GATE_CHARGED = 0.7
BOT_GROUND = 0.1
# mtop_gate counts as off once pg is this close to top; the gate has begun to fall once
# it is this far below its level at the hold edge
PG_OFF = 0.8
GATE_MOVED = 0.5
# a clock net must cross vdd/2 this soon after each clk edge
CLOCK_WINDOW = 20e-9
# terminal pairs and junctions listed by name after the worst, largest first
LISTED = 10
SIMULATOR_FAILURE = re.compile(r"^\s*error\b|timestep too small|aborted|interrupted", re.IGNORECASE | re.MULTILINE)
WAVES = "stress.raw"
# One thread keeps runs repeatable, and hsa reads the kit's HSPICE-style models.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


@dataclass
class Extreme:
    value: float
    instant: float
    where: str
    nets: tuple

    def describe(self):
        return f"{self.where}, {self.value:.4f} V at {self.instant * 1e9:.2f} ns"


def level(volts, net):
    if net not in volts:
        raise MeasureError(f"no waveform of net {net}")
    return volts[net]


def extremes(time, volts, pairs, absolute):
    """Largest V(a) - V(b), or its magnitude, of each (who, name_a, net_a, name_b, net_b) pair."""
    for who, name_a, net_a, name_b, net_b in pairs:
        difference = level(volts, net_a) - level(volts, net_b)
        if absolute:
            difference = np.abs(difference)
        index = int(np.argmax(difference))
        yield Extreme(float(difference[index]), float(time[index]),
                      f"{who}, {name_a} {net_a} to {name_b} {net_b}", (net_a, net_b))


def ranked(time, volts, pairs, absolute, count):
    """The count largest extremes, largest first; the first of equal values keeps its place."""
    found = sorted(extremes(time, volts, pairs, absolute), key=lambda extreme: -extreme.value)
    if not found:
        raise MeasureError("no MOSFET or MIM capacitor to judge")
    return found[:count]


def worst(time, volts, pairs, absolute):
    """The largest extreme of all pairs."""
    return ranked(time, volts, pairs, absolute, 1)[0]


def terminal_pairs(found):
    """Every terminal pair of every instance, on the pieces that the terminals sit on.

    Parallel fingers on the same pieces, as in an extraction without wire resistance,
    give their pairs once.
    """
    seen = set()
    for device in found:
        names = (("top", "bottom"),) if device.kind == "mim" else MOS_PAIRS
        for a, b in names:
            key = (device.model, a, device.nets[a], b, device.nets[b])
            if key not in seen:
                seen.add(key)
                yield device.label, TERMINALS[a], device.nets[a], TERMINALS[b], device.nets[b]


def junctions(found, substrate, deep_nwell):
    """Every junction as (who, anode name, anode net, cathode name, cathode net).

    A well is told by the net of its body terminals, and each piece of that net on which
    a body terminal sits is judged against the deep n-well or the substrate.
    """
    pwells, nwells, seen = {}, {}, set()
    for device in found:
        nets, joined = device.nets, device.joined
        if device.kind == "nmos":
            if joined["b"] != substrate:
                pwells.setdefault(joined["b"], set()).add(nets["b"])
        elif device.kind == "pmos":
            nwells.setdefault(joined["b"], set()).add(nets["b"])
        else:
            continue
        for side in "ds":
            if device.kind == "nmos":
                junction = (device.label, "body", nets["b"], TERMINALS[side], nets[side])
            else:
                junction = (device.label, TERMINALS[side], nets[side], "body", nets["b"])
            if junction[1:] not in seen:
                seen.add(junction[1:])
                yield junction

    # wells
    for net in sorted(pwells):
        for piece in sorted(pwells[net]):
            yield "isolated p-well", "p-well", piece, "deep n-well", deep_nwell
    for net in sorted(nwells):
        for piece in sorted(nwells[net]):
            yield "n-well", "substrate", substrate, "n-well", piece
    if pwells:
        yield "deep n-well", "substrate", substrate, "deep n-well", deep_nwell


def clock_edges(time, volts, vdd, rising, window):
    """clk's mid-swing instants in one direction; each edge needs window before the transient ends."""
    phase = "track" if rising else "hold"
    edges = waves.crossings(time, level(volts, "clk"), vdd / 2, rising)
    for edge in edges:
        if edge + window > time[-1]:
            raise MeasureError(f"the transient ends within {window * 1e9:g} ns of the {phase} edge "
                               f"at {edge * 1e9:.2f} ns")
    if not len(edges):
        raise MeasureError(f"clk has no {phase} edge")
    return edges


def edge_figures(time, volts, vdd, window, prefix):
    """Boot nets within window after every track (clk rising) and hold (clk falling) edge."""
    inside = {}
    for phase, rising in (("track", True), ("hold", False)):
        mask = np.zeros(time.shape, dtype=bool)
        # a window that runs past the end of the transient is cut short
        for edge in clock_edges(time, volts, vdd, rising, 0.0):
            mask |= (time >= edge) & (time <= edge + window)
        inside[phase] = mask

    bot, pg, gate, top = (level(volts, f"{prefix}.{net}") for net in EDGE_NETS)
    dip = top - level(volts, "vdd")
    figures = {}
    for name, values, pick in (("min_bot", bot, np.min), ("min_pg", pg, np.min), ("min_gate", gate, np.min),
                               ("max_top", top, np.max), ("top_dip", dip, np.min)):
        for phase, mask in inside.items():
            figures[f"{phase}_{name}"] = float(pick(values[mask]))
    return figures


def first_crossing(time, values, level, rising, start, stop):
    """First instant within [start, stop] at which values cross level in one direction, or None."""
    index = np.nonzero((time >= start) & (time <= stop))[0]
    if len(index) < 2:
        return None
    found = waves.crossings(time[index], values[index], level, rising)
    return float(found[0]) if len(found) else None


def track_edges(time, volts, vdd, window, prefix):
    """Per track edge: instants at which the gate has charged and bot leaves ground, and the coupling.

    The coupling is the gate's undershoot plus top's overshoot above vdd while bot is still
    held, each counted from zero, so a gate that stays above ground adds nothing. Top rises
    with bot through cboost, so bot's own rise above ground is taken off top before it counts.
    """
    supply = level(volts, "vdd")
    bot, gate, top = (level(volts, f"{prefix}.{net}") for net in ("bot", "gate", "top"))
    records = []
    for edge in clock_edges(time, volts, vdd, True, window):
        stop = edge + window
        charged = first_crossing(time, gate, GATE_CHARGED * vdd, True, edge, stop)
        released = first_crossing(time, bot, BOT_GROUND, True, edge, stop)
        if charged is None:
            raise MeasureError(f"the gate does not reach {GATE_CHARGED * vdd:.3f} V within "
                               f"{window * 1e9:g} ns of the track edge at {edge * 1e9:.2f} ns")
        if released is None:
            raise MeasureError(f"bot does not rise through {BOT_GROUND} V within {window * 1e9:g} ns "
                               f"of the track edge at {edge * 1e9:.2f} ns")
        held = (time >= edge) & (time < released)
        undershoot = max(0.0, float(np.max(-gate[held])))
        lift = np.maximum(bot[held], 0.0)
        overshoot = max(0.0, float(np.max(top[held] - lift - supply[held])))
        records.append({"edge": edge, "charged": charged, "released": released,
                        "undershoot": undershoot, "overshoot": overshoot})
    return records


def hold_lags(time, volts, vdd, window, prefix):
    """Per hold edge, (edge, lag): trk_bg's rise through vdd/2 minus trk_b's."""
    fast, late = (level(volts, f"{prefix}.{net}") for net in ("trk_b", "trk_bg"))
    lags = []
    for edge in clock_edges(time, volts, vdd, False, window):
        rises = [first_crossing(time, net, vdd / 2, True, edge - window, edge + window) for net in (fast, late)]
        if None in rises:
            raise MeasureError(f"trk_b or trk_bg does not rise within {window * 1e9:g} ns of the hold edge "
                               f"at {edge * 1e9:.2f} ns")
        lags.append((edge, rises[1] - rises[0]))
    return lags


def edge_delays(time, volts, vdd, window, net):
    """Per clk edge, (edge, delay) in s to the net's mid-swing, at track and at hold edges."""
    values = level(volts, net)
    delays = {}
    for phase, rising in (("track", True), ("hold", False)):
        found = []
        for edge in clock_edges(time, volts, vdd, rising, window):
            before = np.interp(edge - window, time, values)
            after = np.interp(edge + window, time, values)
            if abs(after - before) < vdd / 2:
                raise MeasureError(f"{net} does not switch at the {phase} edge at {edge * 1e9:.2f} ns")
            instant = first_crossing(time, values, vdd / 2, after > before, edge - window, edge + window)
            if instant is None:
                raise MeasureError(f"{net} does not cross {vdd / 2:g} V near the {phase} edge "
                                   f"at {edge * 1e9:.2f} ns")
            found.append((edge, instant - edge))
        delays[phase] = found
    return delays


def hold_edges(time, volts, vdd, window, prefix):
    """Per hold edge: when the gate begins to fall, when mtop_gate is off, and cboost's droop.

    The droop is the fall of top - bot across the edge window, which is the charge
    drawn from top divided by cboost.
    """
    bot, gate, pg, top = (level(volts, f"{prefix}.{net}") for net in ("bot", "gate", "pg", "top"))
    records = []
    for edge in clock_edges(time, volts, vdd, False, window):
        stop = edge + window
        start = float(np.interp(edge, time, gate))
        moved = first_crossing(time, gate, start - GATE_MOVED, False, edge, stop)
        off = first_crossing(time, pg - top, -PG_OFF, True, edge, stop)
        if moved is None or off is None:
            raise MeasureError(f"the gate does not fall, or pg does not reach top, within {window * 1e9:g} ns "
                               f"of the hold edge at {edge * 1e9:.2f} ns")
        boost = top - bot
        inside = (time >= edge) & (time <= stop)
        droop = float(np.interp(edge, time, boost) - np.min(boost[inside]))
        records.append({"edge": edge, "moved": moved, "off": off, "droop": droop})
    return records


def clock_delays(time, volts, vdd, window, net):
    """Mean delay in s from the clk edges to the net's mid-swing, at track and at hold edges."""
    return {phase: float(np.mean([delay for _, delay in found]))
            for phase, found in edge_delays(time, volts, vdd, window, net).items()}


def edge_order(time, volts, vdd, window, prefix):
    """Figures of the edge order, worst over every edge, delays in ns."""
    records = track_edges(time, volts, vdd, window, prefix)
    holds = hold_edges(time, volts, vdd, window, prefix)
    return {
        "track_coupling_v": max(r["undershoot"] + r["overshoot"] for r in records),
        "track_gate_ns": max(r["charged"] - r["edge"] for r in records) * 1e9,
        "track_release_ns": min(r["released"] - r["edge"] for r in records) * 1e9,
        "track_release_margin_ns": min(r["released"] - r["charged"] for r in records) * 1e9,
        "hold_bg_lag_ns": min(lag for _, lag in hold_lags(time, volts, vdd, window, prefix)) * 1e9,
        "hold_mtop_gate_lead_ns": min(r["moved"] - r["off"] for r in holds) * 1e9,
        "hold_cboost_droop_v": max(r["droop"] for r in holds),
    }


def clock_nets(nets, prefix):
    return ["clk"] + [net for net in nets if net.startswith(f"{prefix}.trk")]


def analyse(time, volts, found, vdd, prefix="xdut", substrate="vss", deep_nwell="vdd", window=5e-9):
    """Figures {name: value} and the largest terminal pairs and junctions, largest first."""
    stress = ranked(time, volts, terminal_pairs(found), True, LISTED)
    forward = ranked(time, volts, junctions(found, substrate, deep_nwell), False, LISTED)
    figures = {"max_terminal_v": stress[0].value, "max_forward_v": forward[0].value}
    figures.update(edge_figures(time, volts, vdd, window, prefix))
    figures.update(edge_order(time, volts, vdd, window, prefix))

    nets = {net for device in found for net in device.joined.values()}
    for net in clock_nets(sorted(nets), prefix):
        name = re.sub(r"\W", "_", net.removeprefix(f"{prefix}."))
        figures[f"max_{name}"] = float(level(volts, net).max())
        figures[f"min_{name}"] = float(level(volts, net).min())
        if net != "clk":
            for phase, delay in clock_delays(time, volts, vdd, CLOCK_WINDOW, net).items():
                figures[f"{name}_{phase}_ns"] = delay * 1e9
    return figures, stress, forward


def stop_time(fragment):
    transients = [words for words in devices.statements(fragment) if words[0] == ".tran"]
    if len(transients) != 1 or len(transients[0]) < 3:
        raise MeasureError(f"the bench needs exactly one .tran with a stop time, not {len(transients)}")
    return devices.number(transients[0][2])


def check_log(text, path):
    failure = SIMULATOR_FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise MeasureError(f"{path}: {line.strip()}")


def deck(fragment, header, netlist, nets, title):
    probes = [f"v({net})" for net in nets]
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "", fragment.rstrip(), ""]
    lines += [".save " + " ".join(probes[i:i + 8]) for i in range(0, len(probes), 8)]
    lines += [".control", "run", "set filetype=binary", f"write {WAVES} " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck_path, log_path):
    (folder / ".spiceinit").write_text(SPICEINIT)
    started = monotonic()
    print(f"ngspice starts on {deck_path.name}", flush=True)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise MeasureError(f"ngspice could not start: {error}") from None
    print(f"ngspice ends after {monotonic() - started:.1f} s", flush=True)
    if result.returncode:
        raise MeasureError(f"ngspice exits with {result.returncode}, see {log_path}")
    check_log(log_path.read_text(errors="replace"), log_path)


def load(path, nets, until):
    """Time and {net: voltage} from a binary raw or a wrdata file, ground included."""
    reader = waves.read_raw if Path(path).suffix == ".raw" else waves.read
    data = reader(path, needs=[f"v({net})" for net in nets], until=until)
    volts = {net: data[f"v({net})"] for net in nets}
    volts["0"] = np.zeros_like(data.time)
    return data.time, volts


def describe_count(netlist):
    mosfets, mims = netlist.count()
    return f"{mosfets} MOSFETs and {mims} MIM capacitors from {netlist.instances} instances"


def run(args):
    environment = {}
    for key in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER"):
        environment[key] = os.environ.get(f"SIGNOFF_{key}")
        if not environment[key]:
            raise MeasureError(f"SIGNOFF_{key} is not set")
    folder = Path(environment["DIR"]).resolve()
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    paths = {"bench": Path(args.fragment), "netlist": Path(environment["NETLIST"]),
             "schematic": Path(args.schematic), "header": Path(environment["HEADER"])}
    for name, path in paths.items():
        if not path.is_file():
            raise MeasureError(f"no {name} file {path}")
    fragment = paths["bench"].read_text()
    vdd = devices.number(environment["VDD"])
    until = stop_time(fragment)

    # device counts
    netlist = devices.read(paths["netlist"].read_text(), fragment, args.cell)
    schematic = devices.read(paths["schematic"].read_text(), fragment, args.cell)
    print(f"netlist: {describe_count(netlist)}")
    print(f"schematic: {describe_count(schematic)}")
    skipped = sorted(netlist.skipped.items())
    print("skipped: " + (", ".join(f"{kind} {count}" for kind, count in skipped) or "nothing"))
    if netlist.count() != schematic.count():
        raise MeasureError(f"the netlist has {describe_count(netlist)}, "
                           f"the schematic {describe_count(schematic)}")

    # transient
    prefix = netlist.prefix
    nets = sorted(set(netlist.nets()) | {"clk", "vdd"} | {f"{prefix}.{net}" for net in EDGE_NETS + ORDER_NETS})
    title = f"track_hold stress at {environment['CORNER']}, {vdd:g} V"
    deck_path = folder / "stress.sp"
    deck_path.write_text(deck(fragment, Path(environment["HEADER"]).resolve(),
                              paths["netlist"].resolve(), nets, title))
    simulate(folder, deck_path, folder / "stress.log")
    time, volts = load(folder / WAVES, nets, until)

    # figures
    figures, stress, forward = analyse(time, volts, netlist.fingers, vdd, prefix,
                                       args.substrate, args.deep_nwell, args.window)
    print(f"worst terminal pair: {stress[0].describe()}")
    print(f"worst junction: {forward[0].describe()}")
    for what, listed in (("terminal pairs", stress), ("junction forward biases", forward)):
        print(f"largest {what}, one line each:")
        for extreme in listed:
            print(f"  {extreme.describe()}")
    for name, value in figures.items():
        # round first, so that -0.00001 prints as 0.0000 and not as -0.0000
        value = round(value, 4) + 0.0
        print(f"{name} = {value:.4f}")
    plot.stress(folder / "stress.png", time, volts, stress[0], args.limit, vdd, environment["CORNER"], prefix)


def add_arguments(parser):
    parser.add_argument("fragment", help="stimulus deck fragment, e.g. benches/stress.sp")
    parser.add_argument("--schematic", required=True, help="schematic netlist whose device count must match")
    parser.add_argument("--cell", default="track_hold")
    parser.add_argument("--substrate", default="vss", help="bench net of the p-substrate")
    parser.add_argument("--deep-nwell", default="vdd", help="bench net of every deep n-well")
    parser.add_argument("--window", type=devices.number, default="5n", help="time after each clock edge")
    parser.add_argument("--limit", type=float, default=3.63, help="terminal limit drawn on stress.png, V")
    parser.set_defaults(run=run)
