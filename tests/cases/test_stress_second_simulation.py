"""The stress bench against a second simulation: the same deck with ngspice .meas.

signoff takes the stress figures as the bench prints them, so the worst
terminal pair, the worst junction and min(bot) after each clock edge are
measured again by ngspice itself on the same stimulus at tt, 3.3 V, 27 C, and
so are the edge-order figures at the track and hold edges after the 2.4 V step.
"""

import os
from pathlib import Path
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from lodegrid_sizer.measure import stress

# One pytest-xdist worker runs every real simulation in turn, so that the 120 s time-outs
# of these ngspice runs never share two cores with eight evaluations at once.
pytestmark = pytest.mark.xdist_group("simulation")

ROOT = Path(__file__).resolve().parents[2]
FRAGMENT = ROOT / "benches" / "stress.sp"
NETLIST = ROOT / "cells" / "track_hold.spice"

# clk edges at mid-swing: pulse from 0 with 0.5 ns edges, 49.5 ns high, 100 ns period
PERIOD = 100e-9
EDGES = {"track": 0.25e-9, "hold": 50.25e-9}
WINDOW = 5e-9
STOP = 8.2e-6
VDD = 3.3
# the track edge of the 0.9 V to 2.4 V step and the hold edge after it
STEP_TRACK = 7600.25e-9
STEP_HOLD = 7650.25e-9
# instants in s: the runs share their time points, so 2 ps is interpolation only
INSTANT = 2e-12

# The bench prints 0.1 mV steps and .meas seven digits. Both runs share
# stimulus, header and netlist, so anything above rounding is a measurement
# error; 1 mV is still a thousand times finer than a factor of 2 or a swapped sign.
TOLERANCE = 1e-3

PAIR = re.compile(r"^worst terminal pair: (?P<who>\S+) \((?P<model>\w+)\), (?P<name_a>\w+) (?P<net_a>\S+) "
                  r"to (?P<name_b>\w+) (?P<net_b>\S+), (?P<value>\S+) V at", re.MULTILINE)
JUNCTION = re.compile(r"^worst junction: (?P<who>\S+) \((?P<model>\w+)\), (?P<name_a>\w+) (?P<net_a>\S+) "
                      r"to (?P<name_b>\w+) (?P<net_b>\S+), (?P<value>\S+) V at", re.MULTILINE)
POSITIONS = {"drain": 0, "gate": 1, "source": 2, "body": 3, "top": 0, "bottom": 1}


def header(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set; the second simulation needs the sky130A kit")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no kit library {library}")
    options = tomllib.loads((ROOT / "signoff" / "track_hold.toml").read_text())["spice"]["options"]
    path = folder / "header.spice"
    path.write_text(f'.lib "{library}" tt\n.option seed=1 {options}\n.temp 27\n.param vdd=3.3\n')
    return path


def device_nets(path):
    """Model and nets of a kit device from its ngspice path, read from the netlist and the fragment."""
    cells, body = {}, None
    for line in NETLIST.read_text().lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            body = []
            cells[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append([word for word in words if "=" not in word])
    instance = next(line.lower().split() for line in FRAGMENT.read_text().splitlines()
                    if line.lower().startswith("xdut "))

    # walk down the hierarchy
    cell, prefix = instance[-1], "xdut"
    mapping = dict(zip(cells[cell][0], instance[1:-1]))
    for name in path.split(".")[1:]:
        words = next(words for words in cells[cell][1] if words[0] == name)
        nets = [mapping.get(net, f"{prefix}.{net}") for net in words[1:-1]]
        if words[-1] not in cells:
            return words[-1], nets
        cell, prefix = words[-1], f"{prefix}.{name}"
        mapping = dict(zip(cells[cell][0], nets))
    pytest.fail(f"{path} is a subcircuit, not a kit device")


def check_names(found):
    """The bench's terminal names must be the netlist's nets for that device."""
    model, nets = device_nets(found["who"])
    assert model.endswith(found["model"])
    for name, net in ((found["name_a"], found["net_a"]), (found["name_b"], found["net_b"])):
        assert nets[POSITIONS[name]] == net, f"{found['who']}: {name} is {nets[POSITIONS[name]]}, not {net}"


def run_bench(folder, head):
    folder.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(head),
                       SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "lodegrid_sizer.measure", "stress", str(FRAGMENT),
                             "--schematic", str(NETLIST)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def second_deck(head, pair, junction):
    lines = ["* track_hold stress, second simulation", f'.include "{head}"', f'.include "{NETLIST}"', "",
             FRAGMENT.read_text().rstrip(), ""]

    # ngspice's .meas takes no v(a,b), so differences go through par()
    difference = f"par('v({pair[0]})-v({pair[1]})')"
    lines += [f".meas tran pair_max MAX {difference}", f".meas tran pair_min MIN {difference}",
              f".meas tran forward MAX par('v({junction[0]})-v({junction[1]})')"]
    for phase, offset in EDGES.items():
        count = 0
        while count * PERIOD + offset < STOP:
            start = count * PERIOD + offset
            lines.append(f".meas tran {phase}_bot_{count} MIN v(xdut.bot) "
                         f"from={start * 1e9:.4f}n to={(start + WINDOW) * 1e9:.4f}n")
            count += 1

    # edge order at one track and one hold edge
    track, hold = f"{STEP_TRACK * 1e9:.2f}n", f"{STEP_HOLD * 1e9:.2f}n"
    before = f"{(STEP_HOLD - WINDOW) * 1e9:.2f}n"
    lines += [f".meas tran charged TRIG AT={track} TARG v(xdut.gate) VAL={stress.GATE_CHARGED * VDD:g} "
              f"RISE=1 TD={track}",
              f".meas tran bg_lag TRIG v(xdut.trk_b) VAL={VDD / 2:g} RISE=1 TD={before} "
              f"TARG v(xdut.trk_bg) VAL={VDD / 2:g} RISE=1 TD={before}",
              f".meas tran bd_delay TRIG AT={hold} TARG v(xdut.trk_bd) VAL={VDD / 2:g} RISE=1 TD={before}",
              ".control", "run",
              f"meas tran released trig at={track} targ v(xdut.bot) val={stress.BOT_GROUND} rise=1 td={track}",
              f"let stop = {STEP_TRACK:g} + released",
              "let lifted = v(xdut.top) - v(xdut.bot) * (v(xdut.bot) gt 0) - v(vdd)",
              f"meas tran gate_low min v(xdut.gate) from={track} to=$&stop",
              f"meas tran top_high max lifted from={track} to=$&stop",
              f"meas tran gate_start find v(xdut.gate) at={hold}",
              f"let moved_level = gate_start - {stress.GATE_MOVED}",
              f"meas tran moved trig at={hold} targ v(xdut.gate) val=$&moved_level fall=1 td={hold}",
              "let gap = v(xdut.pg) - v(xdut.top)",
              f"meas tran pg_off trig at={hold} targ gap val=-{stress.PG_OFF} rise=1 td={hold}",
              "let boost = v(xdut.top) - v(xdut.bot)",
              f"meas tran boost_start find boost at={hold}",
              f"meas tran boost_low min boost from={hold} to={(STEP_HOLD + WINDOW) * 1e9:.2f}n",
              ".endc"]
    return "\n".join(lines + [".end"]) + "\n"


def run_second(folder, deck):
    folder.mkdir()
    (folder / ".spiceinit").write_text(stress.SPICEINIT)
    (folder / "second.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    (folder / "second.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exits with {result.returncode}, see {folder / 'second.log'}"
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)(?: (?:at|targ)=|$)", result.stdout, re.MULTILINE):
        values[name] = float(value)
    wanted = re.findall(r"^\.?meas tran (\w+)", deck, re.MULTILINE | re.IGNORECASE)
    missing = [name for name in wanted if name not in values]
    assert not missing, f"measurements missing from {folder / 'second.log'}: {missing[:5]}"
    return values


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("second_simulation")
    head = header(folder)
    printed = run_bench(folder / "bench", head)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE)}
    pair, junction = PAIR.search(printed), JUNCTION.search(printed)
    assert pair and junction, printed

    # anode first, from the device's kind rather than from the bench
    kind = junction["model"][:4]
    names = (junction["name_a"], junction["name_b"])
    assert (kind == "pfet" and names in (("drain", "body"), ("source", "body"))
            or kind == "nfet" and names in (("body", "drain"), ("body", "source"))), junction[0]
    anode, cathode = junction["net_a"], junction["net_b"]

    deck = second_deck(head, (pair["net_a"], pair["net_b"]), (anode, cathode))
    measured = run_second(folder / "second", deck)
    nets = ["clk", "vdd"] + [f"xdut.{net}" for net in ("bot", "gate", "pg", "top", "trk_b", "trk_bg", "trk_bd")]
    time, volts = stress.load(folder / "bench" / stress.WAVES, nets, STOP)
    return {"figures": figures, "pair": pair, "junction": junction, "measured": measured,
            "png": folder / "bench" / "stress.png", "waves": (time, volts)}


def at_edge(found, edge):
    """The record or value of the clk edge nearest to edge."""
    return min(found, key=lambda item: abs((item["edge"] if isinstance(item, dict) else item[0]) - edge))


def test_worst_pair_is_named_after_the_netlist(runs):
    check_names(runs["pair"])
    check_names(runs["junction"])


def test_terminal_stress_agrees(runs):
    measured = runs["measured"]
    second = max(measured["pair_max"], -measured["pair_min"])
    bench = runs["figures"]["max_terminal_v"]
    assert bench == pytest.approx(float(runs["pair"]["value"]), abs=1e-4)
    assert bench == pytest.approx(second, abs=TOLERANCE)


def test_forward_bias_agrees(runs):
    bench = runs["figures"]["max_forward_v"]
    second = runs["measured"]["forward"]
    assert bench == pytest.approx(second, abs=TOLERANCE)


@pytest.mark.parametrize("phase", EDGES)
def test_bot_after_clock_edges_agrees(runs, phase):
    measured = runs["measured"]
    second = min(value for name, value in measured.items() if name.startswith(f"{phase}_bot_"))
    assert runs["figures"][f"{phase}_min_bot"] == pytest.approx(second, abs=TOLERANCE)


def test_plot_of_the_run_is_written(runs):
    assert runs["png"].stat().st_size > 0


def test_track_edge_order_agrees(runs):
    time, volts = runs["waves"]
    records = stress.track_edges(time, volts, VDD, WINDOW, "xdut")
    record = at_edge(records, STEP_TRACK)
    measured = runs["measured"]
    assert record["charged"] - record["edge"] == pytest.approx(measured["charged"], abs=INSTANT)
    assert record["released"] - record["edge"] == pytest.approx(measured["released"], abs=INSTANT)
    assert record["undershoot"] == pytest.approx(max(0.0, -measured["gate_low"]), abs=TOLERANCE)
    assert record["overshoot"] == pytest.approx(max(0.0, measured["top_high"]), abs=TOLERANCE)

    # the printed figures are the worst of these records
    figures = runs["figures"]
    assert figures["track_release_margin_ns"] == pytest.approx(
        min(r["released"] - r["charged"] for r in records) * 1e9, abs=1e-4)
    assert figures["track_coupling_v"] == pytest.approx(
        max(r["undershoot"] + r["overshoot"] for r in records), abs=1e-4)


def test_hold_edge_order_and_clock_delay_agree(runs):
    time, volts = runs["waves"]
    lag = at_edge(stress.hold_lags(time, volts, VDD, WINDOW, "xdut"), STEP_HOLD)[1]
    assert lag == pytest.approx(runs["measured"]["bg_lag"], abs=INSTANT)
    delay = at_edge(stress.edge_delays(time, volts, VDD, WINDOW, "xdut.trk_bd")["hold"], STEP_HOLD)[1]
    assert delay == pytest.approx(runs["measured"]["bd_delay"], abs=INSTANT)


def test_hold_edge_mtop_gate_and_droop_agree(runs):
    time, volts = runs["waves"]
    record = at_edge(stress.hold_edges(time, volts, VDD, WINDOW, "xdut"), STEP_HOLD)
    measured = runs["measured"]
    assert record["moved"] - record["edge"] == pytest.approx(measured["moved"], abs=INSTANT)
    assert record["off"] - record["edge"] == pytest.approx(measured["pg_off"], abs=INSTANT)
    assert record["droop"] == pytest.approx(measured["boost_start"] - measured["boost_low"], abs=TOLERANCE)


@pytest.mark.xfail(strict=True, reason="listed miss on a withdrawn rule: the plan once asked mtop_gate to be "
                   "off before the hold-edge pull-down draws charge from top, and no longer does, since that "
                   "order puts top on mpg_on's drain with its gate and body at 0 (design review, finding 32); "
                   "the built circuit lets the gate fall first and pulls bot down with it (doc/track_hold.md, "
                   "The edge order), and junction_forward bounds the dip of top")
def test_mtop_gate_is_off_before_the_gate_falls(runs):
    lead = runs["figures"]["hold_mtop_gate_lead_ns"]
    assert lead >= 0, f"mtop_gate turns off {-lead:.3f} ns after the gate has begun to fall, at tt"
