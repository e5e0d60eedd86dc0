"""Drawn source/drain junctions of every net against the ad/pd and as/ps that Magic extracts."""

from pathlib import Path
import shutil
import subprocess

import klayout.db
import pytest

from lodegrid_sizer import cli, design, junctions
from lodegrid_sizer.layout import layers

CONFIG = "signoff/track_hold.toml"
DESIGN = Path(__file__).resolve().parents[2] / "designs" / "track_hold"


# one nfet_g5v0d10v5 finger in the substrate, W = 2 um and L = 0.5 um, with a substrate tap

def _box(cell, layout, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layers.LAYERS[name])).insert(klayout.db.Box(x0, y0, x1, y1))


def _label(cell, layout, metal, text, x, y):
    cell.shapes(layout.layer(*layers.LABELS[metal])).insert(klayout.db.Text(text, klayout.db.Trans(x, y)))


def write_finger(path, labels=("d", "g", "s", "vss"), stray_label=False):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("finger")
    box = lambda name, *xy: _box(cell, layout, name, *xy)

    # diffusion 0.285 + 0.5 + 0.285 um under one gate
    box("diff", 0, 0, 1070, 2000)
    box("nsdm", -125, -125, 1195, 2125)
    box("poly", 285, -130, 785, 2500)

    # drain on li1, source up to met1, gate contact above the diffusion
    box("licon1", 60, 915, 230, 1085)
    box("li1", 20, 830, 265, 1170)
    box("licon1", 840, 915, 1010, 1085)
    box("li1", 805, 830, 1050, 1170)
    box("mcon", 845, 915, 1015, 1085)
    box("met1", 800, 850, 1060, 1150)
    box("licon1", 450, 2250, 620, 2420)
    box("li1", 400, 2200, 670, 2470)

    # substrate tap
    box("tap", 0, -1000, 1070, -700)
    box("psdm", -125, -1125, 1195, -575)
    box("licon1", 450, -935, 620, -765)
    box("li1", 400, -985, 670, -715)

    places = {"d": ("li1", 142, 1000), "s": ("met1", 930, 1000), "g": ("li1", 535, 2335),
              "vss": ("li1", 535, -850)}
    for text in labels:
        metal, x, y = places[text]
        _label(cell, layout, metal, text, x, y)
    if stray_label:
        _label(cell, layout, "met2", "stray", 5000, 5000)
    layout.write(str(path))
    return path


FINGER = """\
* finger, extracted by Magic
.subckt finger d g s vss
X0 d g s vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.5
.ends finger
"""


@pytest.fixture(scope="module")
def finger(tmp_path_factory):
    return junctions.drawn(write_finger(tmp_path_factory.mktemp("finger") / "finger.gds"))


def _rows(drawn, text):
    return {entry.net: entry for entry in junctions.compare(drawn, junctions.extracted_text(text))}


def test_hand_calculation_of_a_drawn_strip(finger):
    # each strip is 0.285 um by 2 um beside the gate: A = 0.57 um2, P = 2 (0.285 + 2) = 4.57 um
    strips = {piece.net: piece for piece in finger.pieces}
    assert sorted(strips) == ["d", "s"]
    for piece in strips.values():
        assert piece.kind == "n+ in substrate" and piece.well == "vss"
        assert piece.area == pytest.approx(0.285 * 2, abs=1e-12)
        assert piece.perimeter == pytest.approx(2 * (0.285 + 2), abs=1e-12)
        assert piece.gate_edge == pytest.approx(2)
        assert piece.gates == ("g",)

    # the tap is 1.07 um by 0.3 um and no junction
    (tap,) = finger.taps
    assert (tap.net, tap.tap_kind) == ("vss", "p+ tap in substrate")
    assert tap.area == pytest.approx(1.07 * 0.3) and tap.perimeter == pytest.approx(2 * (1.07 + 0.3))
    assert finger.wells == {"vss": "sub"}


def test_finger_agrees_with_gate_edges_counted(finger):
    rows = _rows(finger, FINGER)
    assert sorted(rows) == ["d", "s"]
    assert all(entry.agrees for entry in rows.values())

    # Magic's pd of 4.57 um holds the 2 um gate edge: without it the strip would read 2.57 um
    without = _rows(finger, FINGER.replace("pd=4.57", "pd=2.57"))
    assert not without["d"].agrees and without["d"].perimeter_difference == pytest.approx(-2)


@pytest.mark.parametrize("old, new, agrees", [
    # half the fifth decimal plus a millionth of the value: 5.57e-6 um2 at 0.57 um2
    ("as=0.57 ", "as=0.5700055 ", True),
    ("as=0.57 ", "as=0.570006 ", False),
    ("as=0.57 ", "as=0.569994 ", False),
    # and 9.57e-6 um at 4.57 um
    ("ps=4.57 ", "ps=4.570009 ", True),
    ("ps=4.57 ", "ps=4.57001 ", False),
    ("ps=4.57 ", "ps=4.56999 ", False),
])
def test_net_just_past_its_tolerance_differs(finger, old, new, agrees):
    rows = _rows(finger, FINGER.replace(old, new))
    assert rows["d"].agrees
    assert rows["s"].agrees is agrees


def test_terminal_on_another_well_differs(finger):
    # the drawn strip sits in the substrate of vss; a bulk of d moves it to another well
    rows = junctions.compare(finger, junctions.extracted_text(FINGER.replace("s vss sky130", "s d sky130")))
    assert not any(entry.agrees for entry in rows)


def _row(net, drawn_area, extracted_area, drawn_perimeter=1.0, extracted_perimeter=1.0):
    entry = junctions.Row(net=net, polarity="n", well="vss", kind="n+ in substrate")
    entry.drawn_area, entry.extracted_area = drawn_area, extracted_area
    entry.drawn_perimeter, entry.extracted_perimeter = drawn_perimeter, extracted_perimeter
    entry.area_tolerance = entry.perimeter_tolerance = 1e-5
    return entry


@pytest.mark.parametrize("first, second", [
    (_row("a", 1.0, 1.1), _row("b", 1.0, 0.7)),
    (_row("b", 1.0, 0.7), _row("a", 1.0, 1.1)),
    (_row("a", 1.0, 1.0, 2.0, 2.2), _row("b", 1.0, 1.0, 2.0, 1.5)),
    (_row("b", 1.0, 1.0, 2.0, 1.5), _row("a", 1.0, 1.0, 2.0, 2.2)),
])
def test_worst_row_in_either_order(first, second):
    assert junctions.worst([first, second]).net == "b"
    assert not first.agrees and not second.agrees


@pytest.mark.parametrize("bad_first", [True, False])
def test_net_differs_when_either_kind_differs(bad_first):
    good, bad = _row("n", 1.0, 1.0), _row("n", 1.0, 1.2)
    bad.well, bad.kind = "body", "n+ in isolated p-well"
    rows = [bad, good] if bad_first else [good, bad]
    (entries,) = junctions.by_net(rows).values()
    assert not all(entry.agrees for entry in entries)
    assert junctions.worst(rows) is bad


def test_missing_files_refused(tmp_path):
    with pytest.raises(junctions.JunctionError, match="does not exist"):
        junctions.drawn(tmp_path / "none.gds")
    with pytest.raises(junctions.JunctionError, match="does not exist"):
        junctions.extracted_terminals(tmp_path / "none.spice")


def test_unreadable_gds_refused(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a GDS stream\n")
    with pytest.raises(junctions.JunctionError, match="cannot be read"):
        junctions.drawn(path)


@pytest.mark.parametrize("old, new, message", [
    ("as=0.57", "as=zero", "not a number"),
    ("X0 d g s vss sky130_fd_pr__nfet_g5v0d10v5", "X0 d g", "cannot read device"),
    (" as=0.57", "", "has no as"),
    (".ends finger", "Q1 d g s", "cannot read"),
    (".ends finger", "", "has no .ends"),
    ("X0 d g s vss", "X0 e__1 g s vss", "there is no node e"),
])
def test_garbled_netlist_refused(old, new, message):
    with pytest.raises(junctions.JunctionError, match=message):
        junctions.extracted_text(FINGER.replace(old, new))


def test_gds_without_labels_refused(tmp_path):
    with pytest.raises(junctions.JunctionError, match="has no labels"):
        junctions.drawn(write_finger(tmp_path / "bare.gds", labels=()))


def test_unlabelled_diffusion_and_stray_label_refused(tmp_path):
    with pytest.raises(junctions.JunctionError, match="diffusion at .* is on no labelled net"):
        junctions.drawn(write_finger(tmp_path / "no_d.gds", labels=("g", "s", "vss")))
    with pytest.raises(junctions.JunctionError, match="label stray .* lies on no met2"):
        junctions.drawn(write_finger(tmp_path / "stray.gds", stray_label=True))


def test_command_exit_status(tmp_path, capsys):
    gds = write_finger(tmp_path / "finger.gds")
    good, bad = tmp_path / "good.spice", tmp_path / "bad.spice"
    good.write_text(FINGER)
    bad.write_text(FINGER.replace("as=0.57", "as=0"))
    assert cli.main(["junctions", str(gds), str(good)]) == 0
    assert cli.main(["junctions", str(gds), str(bad), "--net", "s"]) == 1
    assert "1 of 1 nets differ: s" in capsys.readouterr().out
    assert cli.main(["junctions", str(gds), str(good), "--net", "nothing"]) == 2


# the hand sizing, extracted with capacitance alone and with wire resistance

def _junction_nets():
    block = design.load_design(DESIGN)
    return sorted({device.nets[terminal] for device in block.devices.values() if device.is_mos
                   for terminal in ("d", "s")})


MISSES = {
    ("c", "mid"): "listed miss: with capacitance alone Magic gives mgate_dummy's source (d = s = mid, "
                  "in the substrate) as = 3.41 um2 and ps = 27.41 um, the whole n+ of net mid, where one "
                  "0.57 um2, 4.57 um strip is drawn; mid's n+ in the substrate reads 4.55 um2 and 36.55 um "
                  "against 1.71 um2 and 13.71 um drawn, with mgate_casc's 1.70 um2 in the isolated "
                  "p-well counted a second time",
    ("rc", "mid"): "listed miss: with wire resistance Magic gives mgate_dummy's source (d = s = mid, in "
                   "the substrate) as = 0 and ps = 0, so mid's n+ in the substrate reads 1.14 um2 and "
                   "9.14 um against 1.71 um2 and 13.71 um drawn",
}


def _cases():
    for parasitics in ("c", "rc"):
        for net in _junction_nets():
            reason = MISSES.get((parasitics, net))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(parasitics, net, marks=marks, id=f"{parasitics}-{net}")


@pytest.fixture(scope="module")
def hand_sizing(built_copy):
    """The drawn block, and the rows of each extraction or what went wrong."""
    if shutil.which("signoff") is None:
        return None, "signoff is not on PATH, so the layout cannot be extracted"
    block = junctions.drawn(built_copy / "build" / "gds" / "track_hold.gds")
    rows = {}
    for parasitics in ("c", "rc"):
        out = built_copy / "build" / f"junctions_{parasitics}"
        run = subprocess.run(["signoff", "extract", CONFIG, "track_hold", "-D", f"parasitics={parasitics}",
                              "--out", str(out / "signoff"), "--to", str(out)],
                             cwd=built_copy, capture_output=True, text=True, timeout=600)
        if run.returncode:
            return None, f"signoff extract -D parasitics={parasitics} exited {run.returncode}:\n{run.stderr}"
        rows[parasitics] = junctions.compare(block, junctions.extracted_terminals(out / "track_hold.spice"))
    return rows, ""


def test_every_junction_net_is_checked(hand_sizing):
    rows, problem = hand_sizing
    assert not problem, problem
    for parasitics in ("c", "rc"):
        assert sorted(junctions.by_net(rows[parasitics])) == _junction_nets()


@pytest.mark.parametrize("parasitics, net", list(_cases()))
def test_extracted_junctions_match_the_drawn_diffusion(hand_sizing, parasitics, net):
    rows, problem = hand_sizing
    assert not problem, problem
    entries = junctions.by_net(rows[parasitics])[net]
    assert all(entry.agrees for entry in entries), junctions.table(entries, details=True)
