import json
import math
import os
from pathlib import Path
import stat
import subprocess

import numpy as np
import pytest

from lodegrid_sizer import cli
from lodegrid_sizer.tables import build, direct, plot, sweep, table

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = Path(__file__).parent / "tables"
LIMITS = ROOT / "signoff" / "track_hold.limits.toml"
NFET_TT = FIXTURE / "nfet_g5v0d10v5__tt.npz"
WEAK = FIXTURE / "weak"


def synthetic(function, shift=0.0, threshold=None, edges=()):
    """A table whose quantities all equal function(L, 1/W, VSB, VDS, VGS), and vth threshold(L, VSB)
    (0.5 V unless given)."""
    grids = {"length": (0.5, 1.0, 2.0, 3.0), "width": (0.5, 1.0, 4.0), "vsb": (0.0, 1.0, 2.0),
             "vds": (0.1, 1.0, 2.0), "vgs": (0.0, 1.0, 2.0, 3.0), "total_width": (0.5, 1.0, 4.0, 20.0)}
    mesh = list(np.meshgrid(*(np.array(grids[axis]) for axis in table.AXES), indexing="ij"))
    mesh[1] = 1 / mesh[1]
    values = function(*mesh)
    data = {quantity: values for quantity in table.QUANTITIES}
    data["vth"] = (threshold or (lambda l, vsb: 0.5 + 0 * l))(mesh[0], mesh[2]) + 0 * mesh[4]
    data["delvto"] = shift / np.array(grids["total_width"])[None, :] * np.ones((len(grids["length"]), 1))
    header = {"device": "nfet_g5v0d10v5", "corner": "tt", "polarity": "n", "format": table.FORMAT,
              "length_edges": list(edges)}
    return table.Table(header, {k: np.array(v, dtype=float) for k, v in grids.items()}, data)


def test_capacitance_lookup_is_multilinear_in_length_inverse_width_and_bias():
    entry = synthetic(lambda l, w, vsb, vds, vgs: 1 + 2 * l + 3 * w + 5 * vsb + 7 * vds + 11 * vgs)
    expected = 1 + 2 * 0.7 + 3 / 2.5 + 5 * 0.4 + 7 * 1.3 + 11 * 2.2
    assert entry.lookup("cgs", 0.7, 2.5, 2.2, 1.3, 0.4) == pytest.approx(expected, rel=1e-12)


def test_current_is_interpolated_in_its_logarithm_and_linear_in_vds():
    # ID = exp(2 L + 3/W + 5 VSB + 11 VGS) (1 + 7 VDS): exact at any point between nodes
    entry = synthetic(lambda l, w, vsb, vds, vgs: np.exp(2 * l + 3 * w + 5 * vsb + 11 * vgs) * (1 + 7 * vds))
    expected = math.exp(2 * 0.7 + 3 / 2.5 + 5 * 0.4 + 11 * 2.2) * (1 + 7 * 1.3)
    for quantity in ("id", "gm", "gmb"):
        assert entry.lookup(quantity, 0.7, 2.5, 2.2, 1.3, 0.4) == pytest.approx(expected, rel=1e-12)
    # linear in VGS alone would be e^11 / 2 = 30,000 times the geometric mean at VGS = 1.5 V
    assert entry.lookup("id", 1.0, 1.0, 1.5, 1.0, 0.0) == pytest.approx(math.exp(2 + 3 + 16.5) * 8, rel=1e-12)


def test_gds_is_interpolated_in_its_logarithm_along_vds_too():
    entry = synthetic(lambda l, w, vsb, vds, vgs: np.exp(-vds / 0.1) + 0 * l)
    assert entry.lookup("gds", 1.0, 1.0, 2.0, 0.55, 0.0) == pytest.approx(math.exp(-5.5), rel=1e-12)
    # ID stays linear along VDS: halfway between e^-1 and e^-10
    assert entry.lookup("id", 1.0, 1.0, 2.0, 0.55, 0.0) == pytest.approx((math.exp(-1) + math.exp(-10)) / 2,
                                                                          rel=1e-12)


def test_zero_at_a_node_leaves_the_logarithm_for_the_linear_form():
    # ID = VGS is zero at VGS = 0
    entry = synthetic(lambda l, w, vsb, vds, vgs: vgs + 0 * l)
    assert entry.lookup("id", 1.0, 1.0, 0.25, 1.0, 0.0) == pytest.approx(0.25, rel=1e-12)


def test_current_is_aligned_on_a_threshold_that_bends_with_vsb_and_length():
    # vth = 0.4 + 0.1 L^2 + 0.05 VSB^2, ID = exp((VGS - vth) / 0.04): a subthreshold slope of 92 mV/dec
    def threshold(l, vsb):
        return 0.4 + 0.1 * l ** 2 + 0.05 * vsb ** 2

    def current(l, w, vsb, vds, vgs):
        return np.exp((vgs - threshold(l, vsb)) / 0.04)

    entry = synthetic(current, threshold=threshold)
    vth = threshold(1.5, 0.5)
    assert entry.lookup("vth", 1.5, 1.0, 1.5, 1.0, 0.5) == pytest.approx(vth, abs=1e-12)
    assert entry.lookup("id", 1.5, 1.0, 1.5, 1.0, 0.5) == pytest.approx(math.exp((1.5 - vth) / 0.04), rel=1e-9)
    # unaligned, the logarithm would be off by the threshold's bend: 0.0125 V + 0.025 V over 0.04 V
    plain = math.exp((1.5 - (0.4 + 0.1 * (1 + 4) / 2 + 0.05 * 0.5)) / 0.04)
    assert plain / math.exp((1.5 - vth) / 0.04) == pytest.approx(math.exp(-(0.025 + 0.0125) / 0.04), rel=1e-9)


def test_threshold_does_not_reach_across_a_model_bin_edge():
    # a bin edge at 2 um: below it vth = 0.4 + 0.1 L^2, from 2 um on 0.3 + 0.1 L^2
    def threshold(l, vsb):
        return np.where(l < 2.0, 0.4, 0.3) + 0.1 * l ** 2 + 0 * vsb

    entry = synthetic(lambda l, w, vsb, vds, vgs: 1 + 0 * l, threshold=threshold, edges=(2.0,))
    # 0.5 to 1 um: the quadratic through 0.5, 1 and 2 um would take the upper bin's node; only the linear one stands
    assert entry.lookup("vth", 0.75, 1.0, 1.0, 1.0, 0.0) == pytest.approx(0.4 + 0.1 * (0.25 + 1) / 2, abs=1e-12)
    # 2 to 3 um: nothing beyond 3 um and nothing across the edge, so linear
    assert entry.lookup("vth", 2.5, 1.0, 1.0, 1.0, 0.0) == pytest.approx(0.3 + 0.1 * (4 + 9) / 2, abs=1e-12)
    without = synthetic(lambda l, w, vsb, vds, vgs: 1 + 0 * l, threshold=lambda l, vsb: 0.4 + 0.1 * l ** 2 + 0 * vsb)
    assert without.lookup("vth", 0.75, 1.0, 1.0, 1.0, 0.0) == pytest.approx(0.4 + 0.1 * 0.5625, abs=1e-12)


def test_width_interpolation_is_in_inverse_width_not_width():
    entry = synthetic(lambda l, w, vsb, vds, vgs: w + 0 * l)
    # 1/W between 1 and 4 um: exact at 2 um; linear in W would give 0.667
    assert entry.lookup("cgg", 1.0, 2.0, 1.0, 1.0, 0.0) == pytest.approx(0.5, rel=1e-12)


def test_threshold_shift_of_several_fingers_moves_vgs():
    # delvto = 0.1 V um / W: one 1 um finger 0.1 V, four fingers 0.025 V, so VGS moves by 0.075 V
    entry = synthetic(lambda l, w, vsb, vds, vgs: vgs + 0 * l, shift=0.1)
    assert entry.lookup("cgs", 1.0, 1.0, 2.0, 1.0, 0.0, fingers=4) == pytest.approx(2.075, rel=1e-12)
    # the stored vth, moved back by the same shift
    assert entry.lookup("vth", 1.0, 1.0, 2.0, 1.0, 0.0, fingers=4) == pytest.approx(0.5 - 0.075, rel=1e-12)
    entry.header["polarity"] = "p"
    assert entry.lookup("cgs", 1.0, 1.0, 2.0, 1.0, 0.0, fingers=4) == pytest.approx(1.925, rel=1e-12)


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_finger_count_must_be_a_positive_integer(fingers):
    entry = synthetic(lambda l, w, vsb, vds, vgs: vgs + 0 * l)
    with pytest.raises(table.TableError, match="fingers"):
        entry.lookup("id", 1.0, 1.0, 2.0, 1.0, 0.0, fingers=fingers)


@pytest.fixture(scope="module")
def nfet_tt():
    return table.load(NFET_TT, "nfet_g5v0d10v5", "tt")


# the fixture spans L 0.5 to 0.55, W 0.45 to 0.55, VSB 0 to 0.25, VDS 0.05 to 0.0625 and VGS 0 to 3.5
@pytest.mark.parametrize("axis, outside, inside", [
    ("length", 0.499, 0.5), ("length", 0.551, 0.55), ("width", 0.449, 0.45), ("width", 0.551, 0.55),
    ("vsb", -0.001, 0.0), ("vsb", 0.251, 0.25), ("vds", 0.049, 0.05), ("vds", 0.0635, 0.0625),
    ("vgs", -0.001, 0.0), ("vgs", 3.501, 3.5)])
def test_query_just_outside_each_axis_is_refused(nfet_tt, axis, outside, inside):
    point = {"length": 0.5, "width": 0.45, "vgs": 2.0, "vds": 0.05, "vsb": 0.0}
    nfet_tt.lookup("id", **dict(point, **{axis: inside}))
    with pytest.raises(table.TableError, match=f"{axis} = .* outside the table"):
        nfet_tt.lookup("id", **dict(point, **{axis: outside}))


def test_query_across_a_model_bin_edge_refused():
    # nfet_g5v0d10v5 at ff_cold holds L 3.95 um (bin 2 to 4 um) and 4 um (bin 4 to 8 um)
    entry = table.load(FIXTURE / "nfet_g5v0d10v5__ff_cold.npz")
    assert entry.header["length_edges"] == [4.0]
    entry.lookup("id", 4.0, 0.45, 2.0, 1.5, 1.0)
    entry.lookup("id", 3.95, 0.45, 2.0, 1.5, 1.0)
    with pytest.raises(table.TableError, match="across the model-bin edge at 4 um"):
        entry.lookup("id", 3.975, 0.45, 2.0, 1.5, 1.0)


def test_fixture_grid_brackets_each_sample():
    grids = sweep.grid_file(FIXTURE / "grid.toml")
    for sample in direct.read_samples(FIXTURE / "samples.toml"):
        full = sweep.default_grid(sweep.DEVICES[sample.device])
        fixture = grids[(sample.device, sample.corner)]
        for axis, value in (("lengths", sample.length), ("widths", sample.finger_width), ("vsb", sample.vsb),
                            ("vds", sample.vds)):
            low, high = getattr(fixture, axis)
            nodes = list(getattr(full, axis))
            assert low in nodes and nodes.index(high) == nodes.index(low) + 1, (sample.label(), axis)
            assert low - 1e-9 <= value <= high + 1e-9, (sample.label(), axis)
        start, stop, _ = fixture.vgs
        assert start + 0.075 <= sample.vgs <= stop - 0.075 or stop == 3.5, sample.label()


def test_unknown_quantity_refused(nfet_tt):
    with pytest.raises(table.TableError, match="no quantity 'ids'"):
        nfet_tt.lookup("ids", 0.5, 0.45, 2.0, 0.05, 0.0)


def test_wrong_device_and_corner_refused():
    with pytest.raises(table.TableError, match="not of 'pfet_g5v0d10v5'"):
        table.load(NFET_TT, "pfet_g5v0d10v5", "tt")
    with pytest.raises(table.TableError, match="not at 'ss_hot'"):
        table.load(NFET_TT, "nfet_g5v0d10v5", "ss_hot")


def test_truncated_file_refused(tmp_path):
    content = NFET_TT.read_bytes()
    broken = tmp_path / "nfet_g5v0d10v5__tt.npz"
    broken.write_bytes(content[: len(content) // 2])
    with pytest.raises(table.TableError, match="truncated"):
        table.load(broken, "nfet_g5v0d10v5", "tt")


def _rewrite(tmp_path, change):
    with np.load(NFET_TT) as archive:
        contents = {key: archive[key] for key in archive.files}
    change(contents)
    path = tmp_path / "changed.npz"
    np.savez(path, **contents)
    return path


def test_nan_in_a_quantity_refused(tmp_path):
    def plant(contents):
        contents["gm"] = contents["gm"].copy()
        contents["gm"][0, 0, 0, 0, 5] = np.nan
    with pytest.raises(table.TableError, match="gm holds NaN"):
        table.load(_rewrite(tmp_path, plant))


def test_nan_in_a_grid_refused(tmp_path):
    def plant(contents):
        contents["vds"] = np.array([0.05, np.nan])
    with pytest.raises(table.TableError, match="vds grid holds NaN"):
        table.load(_rewrite(tmp_path, plant))


def test_other_format_version_refused(tmp_path):
    def plant(contents):
        header = json.loads(str(contents["header"]))
        header["format"] = "lodegrid-table 0"
        contents["header"] = np.array(json.dumps(header))
    with pytest.raises(table.TableError, match="format 'lodegrid-table 0'"):
        table.load(_rewrite(tmp_path, plant))


def test_missing_quantity_refused(tmp_path):
    with pytest.raises(table.TableError, match="no cdd array"):
        table.load(_rewrite(tmp_path, lambda contents: contents.pop("cdd")))


def test_save_refuses_nan(tmp_path, nfet_tt):
    data = {quantity: nfet_tt.values(quantity) for quantity in table.QUANTITIES}
    data["delvto"] = nfet_tt.data["delvto"]
    data["id"] = np.full_like(data["id"], np.nan)
    with pytest.raises(table.TableError, match="id holds NaN"):
        table.save(tmp_path / "t.npz", nfet_tt.header, nfet_tt.grids, data)
    assert not (tmp_path / "t.npz").exists()


def test_header_names_the_kit_models_relative_to_pdk_root(nfet_tt):
    assert nfet_tt.header["kit"] == "sky130A"
    assert "sky130A/libs.tech/combined/continuous/models_fet.spice" in nfet_tt.header["models"]
    assert all(not path.startswith("/") for path in nfet_tt.header["models"])
    assert nfet_tt.header["process"] == "tt" and nfet_tt.header["temp"] == 27


TERMINAL_MISS = ("listed miss: gm and gds are ngspice's values for the device inside the kit's default "
                 "source and drain resistance (nrd = nrs = 0.14/W, as in the extracted netlists), not the "
                 "terminal slopes of ID; see doc/tables.md, Quantities")


@pytest.mark.xfail(strict=True, reason=TERMINAL_MISS)
def test_gm_is_the_slope_of_id(nfet_tt):
    # central difference over the stored VGS grid at 2.5 V, against the stored gm
    grid = nfet_tt.grids["vgs"]
    index = int(np.argmin(abs(grid - 2.5)))
    current = nfet_tt.curve("id", 0.5, 0.45, 0.05, 0.0)
    slope = (current[index + 1] - current[index - 1]) / (grid[index + 1] - grid[index - 1])
    assert nfet_tt.curve("gm", 0.5, 0.45, 0.05, 0.0)[index] == pytest.approx(slope, rel=0.01)


@pytest.mark.xfail(strict=True, reason=TERMINAL_MISS)
def test_gds_is_the_slope_of_id_in_triode(nfet_tt):
    # triode at VGS = 3 V: ID grows almost linearly from VDS 0.05 to 0.0625 V
    difference = (nfet_tt.lookup("id", 0.5, 0.45, 3.0, 0.0625, 0.0)
                  - nfet_tt.lookup("id", 0.5, 0.45, 3.0, 0.05, 0.0)) / 0.0125
    middle = nfet_tt.lookup("gds", 0.5, 0.45, 3.0, 0.05625, 0.0)
    assert middle == pytest.approx(difference, rel=0.02)


def test_gm_id_form_returns_to_its_own_curve(nfet_tt):
    vgs, ratio = nfet_tt.gm_id_curve(0.5, 0.45, 0.05, 0.0)
    index = int(np.argmin(abs(vgs - 2.0)))
    assert nfet_tt.vgs_at_gm_id(ratio[index], 0.5, 0.45, 0.05, 0.0) == pytest.approx(vgs[index], abs=1e-9)
    assert nfet_tt.at_gm_id("id_w", ratio[index], 0.5, 0.45, 0.05, 0.0) == pytest.approx(
        nfet_tt.lookup("id", 0.5, 0.45, vgs[index], 0.05, 0.0), rel=1e-9)


def test_gm_id_form_takes_the_falling_side_of_the_peak():
    # gm/ID = 20 exp(-(VGS - p)^2) /V: its logarithm is a quadratic, which the lookup holds exactly,
    # and 15 /V lies at p - 0.536 V and p + 0.536 V
    entry = synthetic(lambda l, w, vsb, vds, vgs: 1e-6 + 0 * vgs)
    entry.data = dict(entry.data)
    shape = entry.data["gm"].shape
    vgs = np.array([0.0, 1.0, 2.0, 3.0])
    offset = math.sqrt(math.log(20 / 15))
    for peak in (1.2, 1.8):
        entry.data["gm"] = np.broadcast_to(20e-6 * np.exp(-(vgs - peak) ** 2), shape).copy()
        assert entry.vgs_at_gm_id(15.0, 1.0, 1.0, 1.0, 0.0) == pytest.approx(peak + offset, abs=1e-4)


def _gm_id_table(ratio, current=1e-6, shift=0.0):
    """A synthetic table whose gm/ID over VGS 0, 1, 2 and 3 V is ratio, at ID/W current (a value or
    one per VGS point)."""
    entry = synthetic(lambda l, w, vsb, vds, vgs: 1e-6 + 0 * vgs, shift=shift)
    entry.data = dict(entry.data)
    shape = entry.data["id"].shape
    entry.data["id"] = np.broadcast_to(np.array(current, dtype=float) * np.ones(4), shape).copy()
    entry.data["gm"] = entry.data["id"] * np.broadcast_to(np.array(ratio, dtype=float), shape)
    return entry


@pytest.mark.parametrize("ratio, bottom", [
    ([30.0, 28.0, 20.0, 5.0], None),        # peak above 25 /V: where gm/ID falls to 25 /V
    ([16.2, 16.2, 16.6, 5.0], 0.0),         # a plateau at 0.976 of the peak: all of it
    ([15.7, 16.2, 16.6, 5.0], 1.0),         # 15.7 /V is 0.946 of the peak: the plateau ends at 1 V
])
def test_region_starts_at_25_per_volt_or_at_the_bottom_of_the_plateau(ratio, bottom):
    entry = _gm_id_table(ratio)
    found = direct.region_bottom(entry, 1.0, 1.0, 1.0, 0.0)
    if bottom is None:
        assert found == pytest.approx(entry.vgs_at_gm_id(25.0, 1.0, 1.0, 1.0, 0.0), abs=1e-12)
        assert 1.0 < found < 2.0
    else:
        assert found == pytest.approx(bottom, abs=1e-12)


def test_region_and_peak_count_currents_from_1_pa_per_um():
    # ID/W of 0.5 pA/um at 0 V and 2 pA/um at 1 V: only the point at 0 V is left out
    entry = _gm_id_table([24.0, 20.0, 18.0, 5.0], current=[0.5e-12, 2e-12, 1e-9, 1e-6])
    assert entry.gm_id_peak(1.0, 1.0, 1.0, 0.0) == (pytest.approx(1.0), pytest.approx(20.0))
    assert direct.region_bottom(entry, 1.0, 1.0, 1.0, 0.0) == pytest.approx(1.0)


def test_gm_id_peak_and_region_move_with_the_threshold_shift_of_several_fingers():
    # delvto = 0.1 V um / W: four 1 um fingers sit 0.075 V lower in threshold than one, and so in VGS
    entry = _gm_id_table([16.2, 16.2, 16.6, 5.0], shift=0.1)
    assert entry.gm_id_peak(1.0, 1.0, 1.0, 0.0, fingers=4)[0] == pytest.approx(1.925, abs=1e-12)
    assert direct.region_bottom(entry, 1.0, 1.0, 1.0, 0.0, fingers=4) == pytest.approx(-0.075, abs=1e-12)


def test_threshold_shift_is_interpolated_in_length():
    # delvto = 0.1 V um / W at 0.5 and 1 um, 0.3 V um / W at 2 um: at 1.5 um four 1 um fingers sit
    # 0.15 V lower in threshold than one, so the table is read at 2.15 V, not at 2.075 V or 2.225 V
    # as with the shift of the nearest length
    entry = synthetic(lambda l, w, vsb, vds, vgs: vgs + 0 * l, shift=0.1)
    entry.data = dict(entry.data)
    factor = np.array([1.0, 1.0, 3.0, 3.0])[:, None]
    entry.data["delvto"] = entry.data["delvto"] * factor
    assert entry.lookup("cgs", 1.5, 1.0, 2.0, 1.0, 0.0, fingers=4) == pytest.approx(2.15, rel=1e-12)


@pytest.mark.parametrize("gm_id", [0.01, 80.0])
def test_gm_id_outside_the_curve_refused(nfet_tt, gm_id):
    with pytest.raises(table.TableError, match="gm/ID = .* outside the table"):
        nfet_tt.at_gm_id("id_w", gm_id, 0.5, 0.45, 0.05, 0.0)


def test_gm_id_form_against_a_direct_operating_point(nfet_tt, tmp_path):
    """gm/ID of 8 /V from the table, then ngspice at that VGS with 3 fingers of 0.45 um."""
    vgs = nfet_tt.vgs_at_gm_id(8.0, 0.5, 0.45, 0.05, 0.0, fingers=3)
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 3, round(vgs, 6), 0.05, 0.0)
    corner = sweep.Corner("tt", "tt", 27.0)
    values = direct.run_direct(sweep.DEVICES["nfet_g5v0d10v5"], corner, [sample], tmp_path)[0]
    assert values["gm"] / values["id"] == pytest.approx(8.0, rel=0.02)
    id_w = nfet_tt.at_gm_id("id_w", 8.0, 0.5, 0.45, 0.05, 0.0, fingers=3)
    assert values["id"] / sample.width == pytest.approx(id_w, rel=0.02)


def test_samples_cover_every_device_and_corner_and_the_named_points():
    samples = direct.read_samples(FIXTURE / "samples.toml")
    corners = [corner.name for corner in sweep.corners_of(LIMITS)]
    assert {(s.device, s.corner) for s in samples} == {(d, c) for d in sweep.DEVICES for c in corners}
    assert any(math.isclose(s.vsb, 2.4) for s in samples)
    assert any(math.isclose(s.vgs, 3.465) for s in samples)
    assert any(math.isclose(s.finger_width, 0.45) for s in samples)
    assert all(s.fingers > 1 for s in samples)


def test_lookups_against_direct_operating_points(tmp_path):
    """Every sample of samples.toml, each quantity within its tolerance, and ID within 2 % of the drain current."""
    samples = direct.read_samples(FIXTURE / "samples.toml")
    results = direct.compare(samples, FIXTURE, tmp_path, os.cpu_count() or 1, LIMITS)
    terminal = sum(sample.vds <= direct.TERMINAL_MAX_VDS for sample in samples)
    assert len(results) == len(samples) * len(table.QUANTITIES) + terminal
    misses = [f"{r.sample.label()} {r.quantity} {100 * r.error:.2f} %" for r in results if not r.passed]
    assert not misses


def test_weak_samples_cover_every_device_and_corner_between_nodes():
    samples = direct.read_samples(WEAK / "samples.toml")
    corners = {corner.name for corner in sweep.corners_of(LIMITS)}
    assert {s.device for s in samples} == set(sweep.DEVICES) and {s.corner for s in samples} == corners
    for sample in samples:
        full = sweep.default_grid(sweep.DEVICES[sample.device])
        for nodes, value in ((full.lengths, sample.length), (full.widths, sample.finger_width),
                             (full.vsb, sample.vsb)):
            assert min(abs(node - value) for node in nodes) > 0.01, sample.label()
        assert sample.fingers > 1


def test_weak_fixture_holds_every_node_that_the_full_grid_would_read():
    """The fixture's lookups at its samples read the same nodes as the full tables would."""
    grids = sweep.grid_file(WEAK / "grid.toml")
    for sample in direct.read_samples(WEAK / "samples.toml"):
        device = sweep.DEVICES[sample.device]
        full, fixture = sweep.default_grid(device), grids[(sample.device, sample.corner)]
        length_edges, _ = sweep.model_bins(device)
        for axis, value, edges in (("lengths", sample.length, length_edges), ("vsb", sample.vsb, ())):
            nodes = np.array(getattr(full, axis))
            read = [float(nodes[index]) for index, _ in table._smooth(nodes, value, axis, edges)]
            assert list(getattr(fixture, axis)) == pytest.approx(read), (sample.label(), axis)
        for axis, value in (("widths", sample.finger_width), ("vds", sample.vds)):
            nodes = list(getattr(full, axis))
            low, high = getattr(fixture, axis)
            assert nodes.index(high) == nodes.index(low) + 1 and low <= value <= high, sample.label()
        start, stop, _ = fixture.vgs
        assert start + 0.1 <= sample.vgs <= stop - 0.1, sample.label()


def test_lookups_in_weak_and_moderate_inversion_against_direct_operating_points(tmp_path):
    """Every sample of weak/samples.toml, at gm/ID of 8 /V or more, each quantity within its tolerance."""
    samples = direct.read_samples(WEAK / "samples.toml")
    results = direct.compare(samples, WEAK, tmp_path, os.cpu_count() or 1, LIMITS)
    assert len({result.sample for result in results}) == len(samples)
    assert all(result.gm_id >= direct.WEAK_GM_ID for result in results)
    misses = [f"{r.sample.label()} {r.quantity} {100 * r.error:.2f} %" for r in results if not r.passed]
    assert not misses


def _subthreshold_table(folder, device, corner):
    """A table of an EKV-like device: gm/ID of 1 / (1.3 Ut) = 29.7 /V in weak inversion, falling
    towards strong inversion, and vth = 0.7 V + 0.1 VSB."""
    grids = {"length": (0.5, 1.0, 2.0), "width": (0.45, 1.0, 10.0), "vsb": (0.0, 1.0, 2.0),
             "vds": (0.05, 0.1, 1.0, 3.5), "vgs": tuple(np.round(np.arange(0, 3.5001, 0.025), 3)),
             "total_width": (0.45, 100.0)}
    length, _, vsb, vds, vgs = np.meshgrid(*(np.array(grids[axis]) for axis in table.AXES), indexing="ij")
    slope, vth = 1.3 * 0.02585, 0.7 + 0.1 * vsb
    x = (vgs - vth) / (2 * slope)
    soft = np.logaddexp(0, x)
    current = 1e-6 / length * soft ** 2 * (1 - np.exp(-vds / 0.02585))
    data = {quantity: np.ones_like(current) * 1e-15 for quantity in table.QUANTITIES}
    data.update(id=current, gm=current / slope / soft * (1 / (1 + np.exp(-x))), vth=vth + 0 * vgs)
    data["delvto"] = np.zeros((3, 2))
    meta = {"device": device, "corner": corner, "process": corner, "temp": 27.0,
            "polarity": "p" if device.startswith("pfet") else "n"}
    table.save(folder / table.file_name(device, corner), meta, grids, data)


def test_random_draw_covers_weak_moderate_and_strong_inversion(tmp_path):
    for device in sweep.DEVICES:
        _subthreshold_table(tmp_path, device, "tt")
    samples = direct.random_samples(tmp_path, ["tt"], 60, 3)
    tables = table.Tables(tmp_path)
    ratios = []
    for sample in samples:
        entry = tables.get(sample.device, sample.corner)
        args = (sample.length, sample.finger_width, sample.vgs, sample.vds, sample.vsb, sample.fingers)
        ratios.append(entry.lookup("gm", *args) / entry.lookup("id", *args))
        assert 1 <= sample.fingers <= 8
    assert max(ratios) <= direct.GM_ID_TOP + 0.1
    assert sum(ratio >= 15 for ratio in ratios) >= 10 and sum(ratio < 5 for ratio in ratios) >= 10
    # most sizes and biases lie between nodes
    assert sum(sample.vsb not in (0.0, 1.0, 2.0) for sample in samples) >= 50
    assert sum(sample.length not in (0.5, 1.0, 2.0) for sample in samples) >= 30


def test_random_draw_gives_up_on_tables_without_the_region(tmp_path):
    # ID/W below 1 pA/um everywhere: no gm/ID curve, so no sample can be drawn
    for device in sweep.DEVICES:
        _subthreshold_table(tmp_path, device, "tt")
        path = tmp_path / table.file_name(device, "tt")
        entry = table.load(path)
        data = {quantity: entry.values(quantity) for quantity in table.QUANTITIES}
        data["id"] = data["id"] * 1e-12
        data["delvto"] = entry.data["delvto"]
        table.save(path, entry.header, entry.grids, data)
    with pytest.raises(table.TableError, match="drew 0 of 5 samples inside the region in 500 attempts"):
        direct.random_samples(tmp_path, ["tt"], 5, 1)


@pytest.mark.xfail(strict=True, reason="listed miss: cgg is ngspice's intrinsic gate capacitance, without the "
                                       "overlap and junction parts that an AC run sees; see doc/tables.md")
def test_cgg_is_the_gate_capacitance_of_an_ac_run(nfet_tt, tmp_path):
    """ngspice AC at 1 MHz on three 0.45 um fingers at VGS = 3 V, VDS = 0.05 V: the gate current's
    imaginary part over 2 pi f against the table's cgg."""
    deck = ["* gate capacitance at 1 MHz"] + sweep.model_lines(sweep.Corner("tt", "tt", 27.0))
    deck += ["vg g 0 dc 3.0 ac 1", "vd d 0 0.05", "vb b 0 0",
             "X1 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.35 nf=3 ad=0.3861 as=0.3848 pd=4.2 ps=4.18",
             ".control", "ac lin 1 1meg 1meg", "print -imag(i(vg))/(2*pi*1e6)", "quit 0", ".endc", ".end"]
    (tmp_path / "ac.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(build.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    line = next(line for line in result.stdout.splitlines() if "imag" in line and "=" in line)
    measured = abs(float(line.split("=")[1].split(",")[0]))
    assert nfet_tt.lookup("cgg", 0.5, 0.45, 3.0, 0.05, 0.0, fingers=3) * 1.35 == pytest.approx(measured, rel=0.05, abs=0)


def test_sample_below_the_weak_inversion_region_refused(tmp_path):
    # VGS = 0, where ID/W lies below 1 pA/um; the plateau of gm/ID at 16.2 /V starts at 25 mV
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, 0.0, 0.05, 0.0)
    with pytest.raises(table.TableError, match=r"outside the region .*region from VGS 0\.025 V"):
        direct.compare([sample], FIXTURE, tmp_path, 1, LIMITS)


@pytest.mark.parametrize("vgs, vds, gm_id, bottom, inside", [
    (1.0, 0.05, 24.99, 0.8, True), (1.0, 0.05, 25.01, 0.8, False),  # gm/ID either side of 25 /V
    (0.801, 0.05, 20.0, 0.8, True), (0.799, 0.05, 20.0, 0.8, False),  # VGS either side of the region's bottom
    (2.0, 0.099, 5.0, 0.8, True), (2.0, 0.101, 5.0, 0.8, False),  # triode limit, off the nodes
    (2.0, 0.25, 5.0, 0.8, True), (2.0, 0.26, 5.0, 0.8, False),  # on a node, then just off it
    (2.0, 2.01, 5.0, 0.8, True), (2.0, 1.99, 5.0, 0.8, False),  # 1 V beyond VGS - vth, either side
])
def test_region_of_the_tolerances_has_sharp_edges(vgs, vds, gm_id, bottom, inside):
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, vgs, vds, 0.0)
    nodes = sweep.default_grid(sweep.DEVICES["nfet_g5v0d10v5"]).vds
    measured = {"id": 1e-6, "gm": gm_id * 1e-6, "vth": 1.0}
    assert direct.in_region(sample, measured, bottom, nodes) is inside


@pytest.mark.parametrize("current", [0.0, -1e-9, math.nan])
def test_region_refuses_a_direct_run_without_current(current):
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, 2.0, 0.05, 0.0)
    measured = {"id": current, "gm": 1e-6, "vth": 1.0}
    assert direct.in_region(sample, measured, 0.8, (0.05, 0.1)) is False


@pytest.mark.parametrize("quantity", sorted(direct.TOLERANCE))
@pytest.mark.parametrize("sense", [1, -1])
def test_each_tolerance_has_a_sharp_edge(quantity, sense):
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, 3.0, 0.05, 0.0)
    tolerance = direct.TOLERANCE[quantity]
    # vth is judged in volts below 1 V and relative above it, so the direct value is 2 V
    judge = lambda share: direct.Result(sample, quantity, 2.0 * (1 + sense * share * tolerance), 2.0,
                                        tolerance, 1e-30).passed
    assert judge(0.99) and not judge(1.01)


def test_comparison_catches_a_factor_of_two():
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, 3.0, 0.05, 0.0)
    assert direct.Result(sample, "id", 2e-4, 1e-4, direct.TOLERANCE["id"], 1e-10).passed is False
    assert direct.Result(sample, "id", 1e-4, 2e-4, direct.TOLERANCE["id"], 1e-10).passed is False
    assert direct.Result(sample, "id", 1.019e-4, 1e-4, direct.TOLERANCE["id"], 1e-10).passed is True
    assert direct.Result(sample, "id", 1.021e-4, 1e-4, direct.TOLERANCE["id"], 1e-10).passed is False


def test_vth_is_judged_within_3_mv_below_1_v():
    sample = direct.Sample("nfet_05v0_nvt", "tt", 0.9, 0.45, 2, 1.0, 0.05, 0.0)
    scale, share = direct.FLOOR["vth"]
    judge = lambda table_vth, direct_vth: direct.Result(sample, "vth", table_vth, direct_vth,
                                                         direct.TOLERANCE["vth"], share).passed
    assert judge(0.0129, 0.010) and not judge(0.0131, 0.010)
    assert judge(1.5044, 1.5) and not judge(1.5046, 1.5)


def test_worst_picks_the_largest_error_in_either_order():
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, 3.0, 0.05, 0.0)
    small = direct.Result(sample, "gm", 1.001, 1.0, 0.02, 1e-9)
    large = direct.Result(sample, "gm", 1.01, 1.0, 0.02, 1e-9)
    assert direct.worst([small, large])["gm"] is large
    assert direct.worst([large, small])["gm"] is large


@pytest.mark.parametrize("text, message", [
    ("[[sample]]\ndevice = \"nokit_fet\"\ncorner = \"tt\"\nlength = 1\nfinger_width = 1\nfingers = 2\n"
     "vgs = 2\nvds = 1\nvsb = 0\n", "unknown device"),
    ("[[sample]]\ndevice = \"nfet_g5v0d10v5\"\ncorner = \"tt\"\nlength = 1\n", "KeyError"),
    ("[[sample]\n", "samples"),
    ("", "holds no"),
])
def test_garbled_samples_refused(tmp_path, text, message):
    path = tmp_path / "samples.toml"
    path.write_text(text)
    with pytest.raises(table.TableError, match=message):
        direct.read_samples(path)


def test_direct_printout_without_a_value_refused():
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, 3.0, 0.05, 0.0)
    with pytest.raises(table.TableError, match="no value of"):
        direct.parse("@m.xs0.msky130_fd_pr__nfet_g5v0d10v5[id] = 1e-4\n", sweep.DEVICES["nfet_g5v0d10v5"],
                     [sample])


def _printout(device, skip=None):
    names = [build.OP_NAMES[quantity] for quantity in table.QUANTITIES] + list(direct.BODY_CURRENTS)
    lines = [f"@m.xs0.m{device.model}[{name}] = 1e-6" for name in names if name != skip]
    return "\n".join(lines + ["i(vd0) = -2e-6"]) + "\n"


def test_direct_printout_reads_the_body_currents_and_refuses_one_missing():
    device = sweep.DEVICES["nfet_g5v0d10v5"]
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, 3.0, 0.05, 0.0)
    values = direct.parse(_printout(device), device, [sample])[0]
    assert values["isub"] == values["ibd"] == 1e-6 and values["terminal"] == 2e-6
    with pytest.raises(table.TableError, match=r"no value of .*\[ibd\]"):
        direct.parse(_printout(device, skip="ibd"), device, [sample])


def test_terminal_current_is_id_and_the_body_currents(tmp_path):
    """A second reading of the drain current: the source's current against id + isub - ibd, where
    impact ionisation (PMOS at sf) and drain leakage (NMOS at ss_hot, 40 pA) are large."""
    corners = {corner.name: corner for corner in sweep.corners_of(LIMITS)}
    cases = [direct.Sample("pfet_g5v0d10v5", "sf", 1.9, 6.55, 3, 1.627, 2.5, 0.0),
             direct.Sample("nfet_g5v0d10v5", "ss_hot", 2.25, 6.05, 4, 0.702, 1.0, 2.318)]
    shares = []
    for index, sample in enumerate(cases):
        values = direct.run_direct(sweep.DEVICES[sample.device], corners[sample.corner], [sample],
                                   tmp_path / str(index))[0]
        assert values["terminal"] == pytest.approx(values["id"] + values["isub"] - values["ibd"], rel=1e-3)
        shares.append((values["isub"] / values["id"], -values["ibd"] / values["id"]))
    assert shares[0][0] > 0.1 and shares[1][1] > 0.5


def test_corners_come_from_the_limits_file():
    corners = sweep.corners_of(LIMITS)
    assert [(c.name, c.process, c.temp) for c in corners] == [
        ("tt", "tt", 27), ("ss_hot", "ss", 125), ("ff_cold", "ff", -40), ("sf", "sf", 27), ("fs", "fs", 27)]


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 3.3\ntemp = 27\n", "unknown process"),
    ("[[corner]]\nname = \"x\"\nvdd = 3.3\n", "corner x cannot be read"),
    ("[[corner]\n", "configuration"),
    ("kind = \"analog\"\n", "has no corner"),
])
def test_garbled_configuration_refused(tmp_path, text, message):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "x.toml"
    path.write_text(text)
    with pytest.raises(table.TableError, match=message):
        sweep.corners_of(path)


@pytest.mark.parametrize("entry, message", [
    ("lengths = [0.45, 0.5]", "below the kit minimum"),
    ("lengths = [0.5, 0.52]", "not on the 50 nm placement grid"),
    ("widths = [0.4, 1.0]", "below the kit minimum"),
    ("vds = [0.1, 0.05]", "rising"),
    ("vgs = [0, 1, 0.3]", "whole number of steps"),
    ("colour = 1", "unknown keys"),
])
def test_garbled_grid_file_refused(tmp_path, entry, message):
    path = tmp_path / "grid.toml"
    path.write_text(f"[[table]]\ndevice = \"nfet_g5v0d10v5\"\ncorner = \"tt\"\n{entry}\n")
    with pytest.raises(table.TableError, match=message):
        sweep.grid_file(path)


def test_grid_file_of_some_tables_builds_those_alone(tmp_path, monkeypatch, capsys):
    """The weak-inversion fixture names seven tables; a table named on the command line must be in it."""
    monkeypatch.chdir(ROOT)
    grid = FIXTURE / "weak" / "grid.toml"
    named = set(sweep.grid_file(grid))
    # a stand-in ngspice that fails every deck: the committed tables are up to date and nothing runs
    monkeypatch.setenv("PATH", _stand_in_ngspice(tmp_path / "bin", 'case "$1" in --version) '
                                                 'echo "** ngspice-45 : stand-in";; *) exit 1;; esac\n'))
    out = tmp_path / "weak"
    out.mkdir()
    for device, corner in named:
        (out / table.file_name(device, corner)).write_bytes((FIXTURE / "weak" / table.file_name(device, corner))
                                                            .read_bytes())
    assert cli.main(["tables", "--grid", str(grid), "--out", str(out), "--runs", str(tmp_path / "runs")]) == 0
    printed = capsys.readouterr().out
    assert printed.count("is up to date") == len(named) and "0 runs" in printed
    absent = next((d, c) for d in sweep.DEVICES for c in ("tt", "ss_hot", "ff_cold", "sf", "fs")
                  if (d, c) not in named)
    assert cli.main(["tables", "--grid", str(grid), "--device", absent[0], "--corner", absent[1],
                     "--out", str(out)]) == 2
    assert f"has no entry for {absent[0]} at {absent[1]}" in capsys.readouterr().err


def test_grid_file_with_a_corner_of_no_configuration_refused(tmp_path, capsys):
    path = tmp_path / "grid.toml"
    path.write_text("[[table]]\ndevice = \"nfet_g5v0d10v5\"\ncorner = \"nocorner\"\n")
    assert cli.main(["tables", "--grid", str(path), "--config", str(LIMITS), "--out", str(tmp_path)]) == 2
    assert "names corners that" in capsys.readouterr().err


def test_native_device_starts_at_its_own_minimum_length():
    grid = sweep.default_grid(sweep.DEVICES["nfet_05v0_nvt"])
    assert grid.lengths[0] == 0.9 and grid.lengths[-1] == 4.0
    assert sweep.default_grid(sweep.DEVICES["pfet_g5v0d10v5"]).lengths[0] == 0.5


def test_default_grid_is_the_specified_one():
    grid = sweep.default_grid(sweep.DEVICES["nfet_g5v0d10v5"])
    assert len(grid.vgs_points) == 153 and grid.vgs_points[0] == -0.3 and grid.vgs_points[-1] == 3.5
    assert grid.vds[:6] == (0.05, 0.0625, 0.075, 0.0875, 0.1, 0.25) and grid.vds[-1] == 3.5 and len(grid.vds) == 19
    assert grid.vsb == tuple(0.25 * k for k in range(13))
    assert {0.45, 1.0, 3.0, 10.0} <= set(grid.widths)
    assert {0.5, 0.55} <= set(sweep.default_grid(sweep.DEVICES["nfet_05v0_nvt"]).widths)
    assert {2.05, 2.1, 2.15} <= set(sweep.default_grid(sweep.DEVICES["pfet_g5v0d10v5"]).lengths)
    assert all(abs(length * 20 - round(length * 20)) < 1e-9 for length in grid.lengths)


def _raw(names, blocks):
    """Bytes of an ngspice binary raw file with one real plot per block."""
    content = b""
    for block in blocks:
        header = ["Title: test", "Date: now", "Plotname: DC transfer characteristic", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {len(block)}", "Variables:"]
        header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
        content += ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(block, dtype="<f8").tobytes()
    return content


def _tiny_run():
    grid = sweep.Grid(lengths=(0.5, 1.0), widths=(2.0, 3.0), vsb=(0.0, 1.0), vds=(0.1, 1.0), vgs=(0.0, 0.1, 0.05))
    return build.Run(sweep.DEVICES["nfet_g5v0d10v5"], sweep.Corner("tt", "tt", 27.0), 2.0, grid)


def _tiny_blocks(run):
    names = ["v(v-sweep)"] + [build.vector(run.device, i, q) for i in range(2) for q in table.QUANTITIES]
    blocks = []
    for vsb in range(2):
        for vds in range(2):
            rows = []
            for k, vgs in enumerate(run.grid.vgs_points):
                # value = 1000 vsb + 100 vds + 10 vgs + length index + quantity / 100
                rows.append([vgs] + [1000 * vsb + 100 * vds + 10 * k + i + q / 100
                                     for i in range(2) for q in range(len(table.QUANTITIES))])
            blocks.append(rows)
    return names, blocks


def test_raw_parse_puts_every_value_in_its_place(tmp_path):
    run = _tiny_run()
    names, blocks = _tiny_blocks(run)
    (tmp_path / "sweep.raw").write_bytes(_raw(names, blocks))
    arrays = build.parse(run, tmp_path / "sweep.raw")
    # quantity gm (index 1) of length 1 at vsb 1, vds 0 and the third VGS point, per um of 2 um
    assert arrays["gm"].shape == (2, 2, 2, 3)
    assert arrays["gm"][1, 1, 0, 2] == pytest.approx((1000 + 20 + 1 + 0.01) / 2.0)
    # vth is not per width
    assert arrays["vth"][0, 0, 1, 1] == pytest.approx(100 + 10 + 0.04)


def test_truncated_raw_file_refused(tmp_path):
    run = _tiny_run()
    names, blocks = _tiny_blocks(run)
    content = _raw(names, blocks)
    (tmp_path / "sweep.raw").write_bytes(content[:-100])
    with pytest.raises(build.RunError, match="truncated"):
        build.parse(run, tmp_path / "sweep.raw")


def test_raw_file_with_a_sweep_short_refused(tmp_path):
    run = _tiny_run()
    names, blocks = _tiny_blocks(run)
    blocks[2] = blocks[2][:2]
    (tmp_path / "sweep.raw").write_bytes(_raw(names, blocks))
    with pytest.raises(build.RunError, match="sweep 3 has 2 of 3 VGS points"):
        build.parse(run, tmp_path / "sweep.raw")


def test_raw_file_with_columns_out_of_order_refused(tmp_path):
    run = _tiny_run()
    names, blocks = _tiny_blocks(run)
    names[1], names[2] = names[2], names[1]
    (tmp_path / "sweep.raw").write_bytes(_raw(names, blocks))
    with pytest.raises(build.RunError, match="other vectors"):
        build.parse(run, tmp_path / "sweep.raw")


def test_raw_file_missing_refused(tmp_path):
    with pytest.raises(build.RunError, match="no data file"):
        build.parse(_tiny_run(), tmp_path / "sweep.raw")


def _stand_in_ngspice(folder, script):
    """A program named ngspice on a PATH of its own, in front of the real one."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return f"{folder}:{os.environ['PATH']}"


def test_failed_run_is_reported_with_its_deck_and_no_table_is_written(tmp_path, monkeypatch):
    path = _stand_in_ngspice(tmp_path / "bin", 'case "$1" in --version) echo "** ngspice-45 : stand-in";; '
                                                 '*) echo "Error: stand-in failure"; exit 1;; esac\n')
    monkeypatch.setenv("PATH", path)
    device = sweep.DEVICES["nfet_g5v0d10v5"]
    corner = sweep.Corner("tt", "tt", 27.0)
    grid = sweep.Grid(lengths=(0.5, 0.55), widths=(0.45, 1.0), vsb=(0.0, 0.25), vds=(0.05, 0.1),
                      vgs=(0.0, 0.05, 0.025))
    lines = []
    written, failures, record = build.build([device], [corner], {(device.name, "tt"): grid}, tmp_path / "out",
                                            1, "test", log=lambda *a, **k: lines.append(a[0]))
    assert written == [] and len(failures) == 3 and record["failed"] == 3
    assert all("sweep.sp" in failure and "exited with 1" in failure for failure in failures)
    assert not list((tmp_path / "out").glob("*.npz"))
    assert not list((tmp_path / "out").rglob("run.npz"))
    assert any("not written" in line for line in lines)


def test_missing_ngspice_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(table.TableError, match="ngspice is not on the PATH"):
        build.ngspice_version()


def test_missing_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(table.TableError, match="PDK_ROOT is not set"):
        sweep.model_files("tt")


def test_build_resumes_and_matches_the_committed_fixture(tmp_path, monkeypatch, capsys):
    """The fixture's command rebuilds two of its tables alike; a second build finds them up to date."""
    monkeypatch.chdir(ROOT)
    out, runs = tmp_path / "tables", tmp_path / "runs"
    argv = ["tables", "--grid", str(FIXTURE / "grid.toml"), "--device", "pfet_g5v0d10v5", "--corner", "ss_hot",
            "--corner", "fs", "--out", str(out), "--runs", str(runs), "--jobs", "2"]
    assert cli.main(argv) == 0
    for name in ("pfet_g5v0d10v5__ss_hot.npz", "pfet_g5v0d10v5__fs.npz"):
        built, committed = table.load(out / name), table.load(FIXTURE / name)
        for key in table.QUANTITIES:
            np.testing.assert_allclose(built.values(key), committed.values(key), rtol=1e-6, atol=1e-30)
        np.testing.assert_allclose(built.data["delvto"], committed.data["delvto"], rtol=1e-6, atol=1e-12)
    # a second build sweeps nothing: a stand-in ngspice that fails every deck is never asked to
    monkeypatch.setenv("PATH", _stand_in_ngspice(tmp_path / "bin", 'case "$1" in --version) '
                                                 'echo "** ngspice-45 : stand-in";; *) exit 1;; esac\n'))
    record = (out / "build.toml").read_text()
    assert cli.main(argv) == 0
    assert "up to date" in capsys.readouterr().out
    assert (out / "build.toml").read_text() == record


def test_lookup_command_prints_a_value_and_refuses_outside(capsys):
    assert cli.main(["tables", "lookup", "nfet_g5v0d10v5", "tt", "gm", "--l", "0.5", "--w", "0.45",
                     "--vgs", "3.0", "--vds", "0.05", "--tables", str(FIXTURE)]) == 0
    assert capsys.readouterr().out.startswith("gm = ")
    assert cli.main(["tables", "lookup", "nfet_g5v0d10v5", "tt", "gm", "--l", "0.6", "--w", "0.45",
                     "--vgs", "3.0", "--vds", "0.05", "--tables", str(FIXTURE)]) == 2
    assert "length = 0.6 um is outside the table" in capsys.readouterr().err


def test_check_chart_is_written_and_refuses_no_comparisons(tmp_path):
    sample = direct.Sample("nfet_g5v0d10v5", "tt", 0.5, 0.45, 2, 3.0, 0.05, 0.0)
    results = [direct.Result(sample, quantity, 1.01, 1.0, direct.TOLERANCE[quantity], 1e-9, 12.0)
               for quantity in direct.TOLERANCE]
    assert plot.check_chart(results, tmp_path / "check.png").stat().st_size > 10000
    with pytest.raises(table.TableError, match="no comparisons"):
        plot.check_chart([], tmp_path / "none.png")


def test_plots_are_written(tmp_path, nfet_tt):
    path = plot.write(nfet_tt, tmp_path / "nfet.png", 0.0625, 0.0, 0.45)
    assert path.stat().st_size > 10000
    assert plot.chart_lengths(nfet_tt) == [0.5]
