import pytest

from lodegrid_sizer import design, grid, netlist


def test_genes_to_netlist_and_back(tmp_path, design_dir):
    d, genes, sizes = design.load(design_dir)
    paths = netlist.write_all(design_dir, tmp_path)
    assert sorted(p.name for p in paths) == ["hold_cap.spice", "switch_core.spice", "track_hold.spice"]
    read = netlist.read_sizes((tmp_path / "track_hold.spice").read_text())
    assert set(read) == set(d.devices)
    back = {}
    for name, (kind, params) in read.items():
        assert kind == d.devices[name].kind
        if d.devices[name].is_mos:
            nf = int(params["nf"])
            back[name] = design.MosSize(finger_width=params["w"] / nf, length=params["l"], fingers=nf)
        else:
            assert params["w"] == params["l"]
            back[name] = design.MimSize(side=params["w"])
    assert design.encode(d, back) == genes


def test_committed_netlists_are_current(tmp_path, design_dir, root):
    netlist.write_all(design_dir, tmp_path)
    for name in ("track_hold", "switch_core", "hold_cap"):
        assert (tmp_path / f"{name}.spice").read_text() == (root / "cells" / f"{name}.spice").read_text(), name


def test_netlist_has_no_multiplier_and_no_ideal_element(design_dir, tmp_path):
    netlist.write_all(design_dir, tmp_path)
    for path in tmp_path.glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.startswith("*") or not line.strip():
                continue
            assert " m=" not in line.lower() and " mult=" not in line.lower(), line
            assert line[0].upper() in "X.", line


def test_cell_ports_match_design(design_dir, tmp_path):
    d = design.load_design(design_dir)
    netlist.write_all(design_dir, tmp_path)
    text = (tmp_path / "switch_core.spice").read_text()
    assert f".subckt switch_core {' '.join(d.cells['switch_core']['ports'])}" in text
    # the two isolated wells of the switch core stay apart
    sizes = netlist.read_sizes(text)
    assert set(sizes) == {"msw", "mbody_on", "mbot_in", "mpg_follow"}
    assert " bot bot sky130_fd_pr__nfet" in text and "Xmsw vout gate vin body sky130_fd_pr__nfet" in text


def test_diffusion_areas_follow_fingers():
    from lodegrid_sizer.layout import geometry
    ad, as_, pd, ps = geometry.mos_diffusion(2.0, 2)
    # two outer sources and one shared drain
    assert ad == pytest.approx(geometry.SD_INNER_UM * 2.0)
    assert as_ == pytest.approx(2 * geometry.SD_OUTER_UM * 2.0)
    ad1, as1, pd1, ps1 = geometry.mos_diffusion(2.0, 1)
    assert ad1 == pytest.approx(as1) and pd1 == pytest.approx(ps1)


def test_diffusion_of_the_main_switch_by_hand():
    """msw, two fingers of 2.5 um: outer regions 0.285 um, the shared one 0.28 um.

    By hand: AD = 0.28 * 2.5 = 0.7, AS = 2 * 0.285 * 2.5 = 1.425,
    PD = 2 * 0.28 + 2 * 2.5 = 5.56, PS = 2 * (2 * 0.285 + 2 * 2.5) = 11.14.
    Magic's extraction of switch_core in `signoff run signoff/track_hold.toml`
    at commit 3a15288 splits the same totals over its two finger devices
    (0.35 + 0.35 and 0.7125 + 0.7125 um2, 2.78 + 2.78 and 5.57 + 5.57 um).
    """
    from lodegrid_sizer.layout import geometry
    ad, as_, pd, ps = geometry.mos_diffusion(2.5, 2)
    assert (ad, as_, pd, ps) == pytest.approx((0.7, 1.425, 5.56, 11.14), abs=1e-9)
    # a lone finger has equal sides: 0.285 * 0.45 and 2 * 0.285 + 2 * 0.45
    assert geometry.mos_diffusion(0.45, 1) == pytest.approx((0.12825, 0.12825, 1.47, 1.47), abs=1e-9)
