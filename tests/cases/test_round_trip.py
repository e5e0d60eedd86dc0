"""Genes to layout to the sizes that Magic extracts, and the reader of the extracted netlists."""

from pathlib import Path
import tomllib

import pytest

from lodegrid_sizer import design, extracted

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/track_hold.toml"


def laid_out_cells():
    """Cells of the sign-off configuration whose layout is not switched off."""
    data = tomllib.loads((ROOT / CONFIG).read_text())
    library = data["library"]
    layouts = {cell: library.get("layout", "") for cell in library.get("cells", [])}
    for entry in data.get("cell", []):
        layouts[entry["name"]] = entry.get("layout", library.get("layout", ""))
    return [cell for cell, layout in layouts.items() if layout]


def test_some_cell_is_laid_out():
    assert laid_out_cells()


@pytest.mark.parametrize("cell", laid_out_cells())
def test_genes_survive_layout_and_extraction(extraction, design_dir, cell):
    copy, problem = extraction
    assert not problem, problem
    d, genes, _ = design.load(design_dir)
    expected = {device: genes[device] for device in extracted.devices_in(d, cell)}
    assert expected
    assert extracted.read(copy / "build" / "extracted" / f"{cell}.spice", d, cell) == expected


# reader on hand-written netlists

SWITCH_CORE = """\
* switch_core, extracted by Magic
.subckt switch_core vin vout gate body bot pg vdd
X0 pg gate bot bot sky130_fd_pr__nfet_g5v0d10v5 ad=0.12825 pd=1.47 as=0.12825 ps=1.47 w=0.45 l=0.5
X1 vout gate vin body sky130_fd_pr__nfet_g5v0d10v5 ad=0.7125 pd=5.57 as=0.35 ps=2.78 w=2.5 l=0.5
X2 vin gate bot bot sky130_fd_pr__nfet_g5v0d10v5 ad=0.12825 pd=1.47 as=0.12825 ps=1.47 w=0.45 l=2
X3 vin gate vout body sky130_fd_pr__nfet_g5v0d10v5 ad=0.35 pd=2.78 as=0.7125 ps=5.57 w=2.5 l=0.5
X4 vin gate body body sky130_fd_pr__nfet_g5v0d10v5 ad=0.12825 pd=1.47 as=0.12825 ps=1.47 w=0.45 l=4
Cw0 body bot 8.51e-18
Cw1 body gate 1.25287e-15
Cw2 body untied_substrate 2.536e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends switch_core
"""

HOLD_CAP = """\
* hold_cap, extracted by Magic
.subckt hold_cap vout vss
X0 vout vss sky130_fd_pr__cap_mim_m3_1 l=22.5 w=22.5
Cw0 untied_substrate vout 3.24813e-15
Cw2 vout vss 4.35379e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends hold_cap
"""

# two devices with the same nets in the block, one in a sub-cell with an inner net
SMALL_DESIGN = """\
kit = "sky130"
block = "pair"
ports = ["a", "b", "g", "vss"]

[cell.inner]
ports = ["a", "g", "vss"]

[device.first]
kind = "nfet_g5v0d10v5"
nets = {{ d = "a", g = "g", s = "b", b = "vss" }}
well = "sub"
cell = "pair"
role = "first"

[device.second]
kind = "nfet_g5v0d10v5"
nets = {{ d = "{second_drain}", g = "g", s = "a", b = "vss" }}
well = "sub"
cell = "pair"
role = "second"

[device.third]
kind = "nfet_g5v0d10v5"
nets = {{ d = "a", g = "g", s = "n", b = "vss" }}
well = "sub"
cell = "inner"
role = "third, to an inner net of its cell"
"""

PAIR = """\
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 {second_drain} g a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 xinner_n g a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1
.ends pair
"""


@pytest.fixture
def track_hold(design_dir):
    return design.load_design(design_dir)


def small_design(tmp_path, second_drain):
    path = tmp_path / "design.toml"
    path.write_text(SMALL_DESIGN.format(second_drain=second_drain))
    return design.load_design(path)


def test_fingers_counted_and_parasitics_passed_over(track_hold, design_dir):
    _, genes, _ = design.load(design_dir)
    assert extracted.read_text(SWITCH_CORE, track_hold, "switch_core") == {
        name: genes[name] for name in ("msw", "mbody_on", "mbot_in", "mpg_follow")}
    assert extracted.read_text(HOLD_CAP, track_hold, "hold_cap") == {"chold": genes["chold"]}


# switch_core as with parasitics "rc": msw's two fingers sit on pieces of vin and gate
SWITCH_CORE_RC = SWITCH_CORE.replace(
    "X1 vout gate vin body", "X1 vout gate__label1xt0 vin__label2xt0 body").replace(
    "X3 vin gate vout body", "X3 vin__label2xt1 gate__label1xt1 vout body").replace(
    "Cw0 body bot", "Rw0 gate gate__label1xt0 120.5\nRw1 gate__label1xt0 gate__label1xt1 80\n"
                    "Rw2 vin vin__label2xt0 4.2\nRw3 vin vin__label2xt1 3.9\nCw0 body bot")


def test_pieces_of_a_net_are_read_as_the_net(track_hold, design_dir):
    _, genes, _ = design.load(design_dir)
    assert "vin__label2xt1" in SWITCH_CORE_RC
    assert extracted.read_text(SWITCH_CORE_RC, track_hold, "switch_core") == {
        name: genes[name] for name in ("msw", "mbody_on", "mbot_in", "mpg_follow")}


@pytest.mark.parametrize("old, new, message", [
    ("Rw1 gate__label1xt0 gate__label1xt1 80", "Rw1 vout gate__label1xt1 80",
     "gate__label1xt1 is not joined by resistors to net gate"),
    ("X3 vin__label2xt1", "X3 vim__label2xt1", "vim__label2xt1 belongs to no net"),
])
def test_piece_that_belongs_to_no_net_refused(track_hold, old, new, message):
    assert old in SWITCH_CORE_RC
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read_text(SWITCH_CORE_RC.replace(old, new), track_hold, "switch_core")


def test_inner_net_of_a_sub_cell_in_the_block(tmp_path):
    d = small_design(tmp_path, second_drain="vss")
    assert extracted.read_text(PAIR.format(second_drain="vss"), d, "pair") == {
        "first": {"w": 20, "l": 10, "nf": 1},
        "second": {"w": 20, "l": 10, "nf": 1},
        "third": {"w": 10, "l": 20, "nf": 1}}


def test_missing_file_refused(tmp_path, track_hold):
    with pytest.raises(extracted.ExtractedError, match="does not exist"):
        extracted.read(tmp_path / "switch_core.spice", track_hold, "switch_core")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_refused(tmp_path, track_hold, text):
    path = tmp_path / "switch_core.spice"
    path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match="is empty"):
        extracted.read(path, track_hold, "switch_core")


@pytest.mark.parametrize("old, new, message", [
    ("X4 vin gate body body sky130_fd_pr__nfet_g5v0d10v5 ad=0.12825 pd=1.47 as=0.12825 ps=1.47 w=0.45 l=4",
     "X4 vin gate", "cannot read device"),
    ("w=0.45 l=4", "w=0.45 l=four", "not a number"),
    ("Cw1 body gate 1.25287e-15", "Cw1 body gate", "cannot read"),
    ("Cw1 body gate 1.25287e-15", "V1 body 0 1", "cannot read"),
    ("w=0.45 l=4", "w=0.45 l=4 nf=2", "parameter nf is not read"),
    (".ends switch_core", "", "has no .ends"),
])
def test_garbled_line_refused(track_hold, old, new, message):
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read_text(SWITCH_CORE.replace(old, new), track_hold, "switch_core")


def test_design_device_without_match_refused(track_hold):
    text = SWITCH_CORE.replace("X4 vin gate body body", "X4 vin gate vdd body")
    with pytest.raises(extracted.ExtractedError,
                       match=r"no extracted device matches mbody_on\. no design device matches "
                             r"line 7: X4 vin gate vdd body"):
        extracted.read_text(text, track_hold, "switch_core")


def test_extracted_device_matching_nothing_refused(track_hold):
    extra = "X5 pg gate vdd bot sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=0.5\n"
    with pytest.raises(extracted.ExtractedError, match="no design device matches line 8: X5 pg gate vdd bot"):
        extracted.read_text(SWITCH_CORE.replace("Cw0", extra + "Cw0"), track_hold, "switch_core")


@pytest.mark.parametrize("text, message", [
    (SWITCH_CORE.replace("w=0.45 l=2", "w=0.47 l=2"), "w = 0.47 um is off the 50 nm grid"),
    (HOLD_CAP.replace("l=22.5", "l=22.52"), "l = 22.52 um is off the 50 nm grid"),
])
def test_size_off_the_grid_refused(track_hold, text, message):
    cell = "hold_cap" if "hold_cap" in text else "switch_core"
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read_text(text, track_hold, cell)


def test_two_design_devices_with_one_match_refused(tmp_path):
    d = small_design(tmp_path, second_drain="b")
    with pytest.raises(extracted.ExtractedError, match="first and second have the same kind and nets"):
        extracted.read_text(PAIR.format(second_drain="b"), d, "pair")


@pytest.mark.parametrize("first, second", [("2.5", "2"), ("2", "2.5")])
def test_fingers_of_unequal_width_refused(track_hold, first, second):
    text = (SWITCH_CORE.replace("ps=2.78 w=2.5", f"ps=2.78 w={first}")
            .replace("ps=5.57 w=2.5", f"ps=5.57 w={second}"))
    with pytest.raises(extracted.ExtractedError,
                       match=r"fingers of msw differ in size \(w = 2 um, l = 0.5 um on line \d; "
                             r"w = 2.5 um, l = 0.5 um on line \d\)"):
        extracted.read_text(text, track_hold, "switch_core")


@pytest.mark.parametrize("old, new, message", [
    ("l=22.5 w=22.5", "l=22.5 w=20", "not a square"),
    ("Cw0", "X1 vout vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nCw0", "more than one capacitor"),
])
def test_capacitor_not_one_square_refused(track_hold, old, new, message):
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read_text(HOLD_CAP.replace(old, new), track_hold, "hold_cap")


def test_netlist_of_another_cell_refused(track_hold):
    with pytest.raises(extracted.ExtractedError, match="holds cell hold_cap, not switch_core"):
        extracted.read_text(HOLD_CAP, track_hold, "switch_core")
