"""The noise bench at tt on the schematic: held noise against kT/C, and the hold capacitance.

The deck runs once as signoff runs it, quiet and then with noise, and the post
reads both runs. The hold capacitance that the deck derives from a charge step
is checked against chold's size in the design's sizing and the kit's MIM
coefficients, plus the bench's load.
"""

import os
from pathlib import Path
import re
import shutil
import tomllib

import pytest

from lodegrid_sizer import grid
from test_settling_pedestal_second_simulation import run_post, signoff_deck, simulate
from test_stress_second_simulation import header

# One pytest-xdist worker runs every real simulation in turn, so that the 120 s time-outs
# of these ngspice runs never share two cores with eight evaluations at once.
pytestmark = pytest.mark.xdist_group("simulation")

ROOT = Path(__file__).resolve().parents[2]
LOAD_F = 50e-15

# The held noise is the rms of 64 samples of Gaussian noise of rms sqrt(kT/C), passed by
# a switch that settles fully in track. Its square over kT/C is chi-square with 64 degrees
# of freedom over 64, so the ratio scatters about 1 by 1 / sqrt(128), 8.8 %. The band
# holds a draw with 99.8 % odds, and shuts out both 1 / sqrt(2) and sqrt(2), the factors
# of a variance taken for an rms or of noise counted twice.
RATIO_BAND = (0.75, 1.30)
# The switch's drain junction and overlap add a few fF to vout, well under 3 % of 1.08 pF,
# while a lost load of 50 fF (4.6 %) or a side 2 % off (4 % of area) is more.
CAPACITANCE = 0.03


def kit_parameter(name):
    """A MIM parameter of the kit's nominal cap corner, as in parameters_cap_nom.spice."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set; the hand calculation needs the sky130A kit")
    path = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([0-9.eE+-]+)\+corner_factor\*", path.read_text(),
                      re.MULTILINE)
    if not match:
        pytest.fail(f"no {name} in {path}")
    return float(match[1])


def hand_hold_capacitance():
    """chold of cap_mim_m3_1 with area coefficient ca and edge growth dw: ca (side + dw)^2, plus the load."""
    sizing = tomllib.loads((ROOT / "designs" / "track_hold" / "sizing.toml").read_text())
    side_um = sizing["genes"]["chold"]["side"] * grid.PITCH_NM * 1e-3
    area_f = kit_parameter("sw_cap_mim_ca")
    grow_um = kit_parameter("sw_cap_mim_dw") * 1e6
    # 2 fF/um^2 times (22.5 + 0.15)^2 um^2 is 1.0260 pF, and 1.0760 pF with the load
    return area_f * (side_um + grow_um) ** 2 + LOAD_F


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("noise")
    simulate(folder / "bench", signoff_deck(ROOT / "benches" / "noise.sp", header(folder)))
    found = run_post("noise", folder / "bench")
    found["png"] = (folder / "bench" / "noise.png").stat().st_size
    return found


def test_held_noise_lies_near_kt_over_c(figures):
    low, high = RATIO_BAND
    assert low <= figures["noise_ratio"] <= high
    assert figures["held_noise_uv"] == pytest.approx(figures["noise_ratio"] * figures["ktc_uv"], rel=1e-3)


def test_hold_capacitance_agrees_with_the_sizing(figures):
    assert figures["hold_cap_pf"] == pytest.approx(hand_hold_capacitance() * 1e12, rel=CAPACITANCE)


def test_spectrum_plot_is_written(figures):
    assert figures["png"] > 0
