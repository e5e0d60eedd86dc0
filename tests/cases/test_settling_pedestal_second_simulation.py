"""The settling and pedestal posts against a second simulation of each deck with ngspice's meas.

Each deck runs once as signoff runs it, and its post reads the waveforms. The
same deck runs again at tt, 3.3 V, 27 C with a control script of its own, which
measures vout - vin and the hold-edge delays at instants taken from the deck's
stimulus rather than from the post.
"""

import os
from pathlib import Path
import re
import shutil
import subprocess
import sys

import pytest

from lodegrid_sizer.measure import stress
from test_stress_second_simulation import header, run_second

# One pytest-xdist worker runs every real simulation in turn, so that the 120 s time-outs
# of these ngspice runs never share two cores with eight evaluations at once.
pytestmark = pytest.mark.xdist_group("simulation")

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "cells" / "track_hold.spice"
NS = 1e-9
VDD = 3.3
VT = 0.75

# hold edges at clk mid-swing: before each step and at the end of the track phase after it
STEPS = {"up": (250.25, 350.25), "down": (750.25, 850.25)}
# the last two clean holds of level j start at 250.25 + 400 j and 350.25 + 400 j ns
LEVELS = 9
BEFORE = 2.0

# Both runs share deck, header and time points, so the post and .meas differ by the
# rounding of the printed figures and of wrdata's nine digits: 5e-7 % of error, 0.05 uV
# of pedestal, 0.05 ps of an instant. The bounds sit 20 to 40 times above that and far
# below the figures (3e-3 % of error, 15 mV of pedestal, 0.3 ns of turn-off). vout - vin
# moves by 3.5 uV a ps at the hold edge, so a factor of 2, an edge read a few ps off, a
# swapped edge or a swapped sign all fail.
ERROR_PCT = 2e-5
PEDESTAL_MV = 1e-3
VIN_V = 1e-4
INSTANT_NS = 2e-3


def signoff_deck(bench, head):
    """The bench as signoff runs it: its title, then the header and the schematic, then the rest."""
    title, body = bench.read_text().split("\n", 1)
    return "\n".join([title, f'.include "{head}"', f'.include "{NETLIST}"', body])


def bare(deck):
    """The deck without its control script and its .end."""
    deck = re.sub(r"^\.control\b.*?^\.endc\b.*?$", "", deck, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return re.sub(r"^\.end\s*$", "", deck, flags=re.MULTILINE | re.IGNORECASE).rstrip()


def run_post(bench, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "lodegrid_sizer.measure", bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def simulate(folder, deck):
    """Run a deck in its own folder with one thread; the values that its meas lines print."""
    values = run_second(folder, deck)
    stress.check_log((folder / "second.log").read_text(errors="replace"), folder / "second.log")
    return values


def settling_lines():
    # par() in a .meas line adds a source to the circuit and moves the time points, so the
    # differences are vectors of the control script
    lines = [".control", "run", "let difference = v(vout) - v(vin)"]
    for name, (before, end) in STEPS.items():
        lines += [f"meas tran {name}_before find v(vin) at={before}n",
                  f"meas tran {name}_after find v(vin) at={end}n",
                  f"meas tran {name}_difference find difference at={end}n"]
    return lines + [".endc"]


def pedestal_lines():
    lines = [".control", "run", "let difference = v(vout) - v(vin)", "let drive = v(xdut.gate) - v(vout)"]
    for j in range(LEVELS):
        last = 350.25 + 400 * j
        for name, edge in (("previous", last - 100), ("last", last)):
            lines.append(f"meas tran {name}_{j} find difference at={edge + 50 - BEFORE:.2f}n")
        edge = f"{last:.2f}n"
        lines += [f"meas tran vin_{j} find v(vin) at={last + 50 - BEFORE:.2f}n",
                  f"meas tran off_{j} trig at={edge} targ drive val={VT} fall=1 td={edge}",
                  f"meas tran raised_{j} trig at={edge} targ v(xdut.trk_bd) val={VDD / 2} rise=1 td={edge}",
                  f"meas tran body_{j} find v(xdut.body) at={edge}",
                  f"let half = body_{j} / 2",
                  f"meas tran fall_{j} trig at={edge} targ v(xdut.body) val=$&half fall=1 td={edge}"]
    return lines + [".endc"]


def both_runs(folder, name, lines):
    bench = ROOT / "benches" / f"{name}.sp"
    head = header(folder)
    deck = signoff_deck(bench, head)
    simulate(folder / "bench", deck)
    figures = run_post(name, folder / "bench")
    measured = simulate(folder / "second", "\n".join([bare(deck), "", *lines, ".end"]) + "\n")
    return figures, measured, folder / "bench" / f"{name}.png"


@pytest.fixture(scope="module")
def settling_runs(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    return both_runs(tmp_path_factory.mktemp("settling"), "settling", settling_lines())


@pytest.fixture(scope="module")
def pedestal_runs(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    return both_runs(tmp_path_factory.mktemp("pedestal"), "pedestal", pedestal_lines())


# settling
@pytest.mark.parametrize("direction", STEPS)
def test_settling_error_agrees(settling_runs, direction):
    figures, measured, _ = settling_runs
    step = measured[f"{direction}_after"] - measured[f"{direction}_before"]
    assert (step > 0) == (direction == "up")
    assert figures[f"step_{direction}_v"] == pytest.approx(abs(step), abs=VIN_V)
    error = abs(measured[f"{direction}_difference"]) / abs(step) * 100
    assert figures[f"error_{direction}_pct"] == pytest.approx(error, abs=ERROR_PCT)


def test_settling_worst_direction_agrees(settling_runs):
    figures, measured, png = settling_runs
    errors = [abs(measured[f"{d}_difference"] / (measured[f"{d}_after"] - measured[f"{d}_before"])) * 100
              for d in STEPS]
    assert figures["error_pct"] == pytest.approx(max(errors), abs=ERROR_PCT)
    assert png.stat().st_size > 0


# pedestal
def test_pedestal_per_level_agrees(pedestal_runs):
    figures, measured, _ = pedestal_runs
    for j in range(LEVELS):
        name = f"level{j + 1}"
        assert figures[f"{name}_vin_v"] == pytest.approx(measured[f"vin_{j}"], abs=VIN_V)
        assert figures[f"{name}_pedestal_mv"] == pytest.approx(measured[f"last_{j}"] * 1e3, abs=PEDESTAL_MV)
        assert figures[f"{name}_turnoff_ns"] == pytest.approx(measured[f"off_{j}"] / NS, abs=INSTANT_NS)
        ground = max(measured[f"fall_{j}"], measured[f"raised_{j}"])
        assert figures[f"{name}_body_ground_ns"] == pytest.approx(ground / NS, abs=INSTANT_NS)


def test_pedestal_summary_agrees(pedestal_runs):
    figures, measured, png = pedestal_runs
    last = [measured[f"last_{j}"] * 1e3 for j in range(LEVELS)]
    drift = max(abs(measured[f"last_{j}"] - measured[f"previous_{j}"]) * 1e3 for j in range(LEVELS))
    margin = min(max(measured[f"fall_{j}"], measured[f"raised_{j}"]) - measured[f"off_{j}"]
                 for j in range(LEVELS))
    assert figures["variation_mv"] == pytest.approx(max(last) - min(last), abs=PEDESTAL_MV)
    assert figures["drift_mv"] == pytest.approx(drift, abs=PEDESTAL_MV)
    assert figures["body_after_turnoff_ns"] == pytest.approx(margin / NS, abs=INSTANT_NS)
    assert png.stat().st_size > 0
