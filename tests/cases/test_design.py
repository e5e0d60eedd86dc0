from pathlib import Path
import shutil

import pytest

from lodegrid_sizer import design, grid
from lodegrid_sizer.cli import main


def copy_design(tmp_path, design_dir):
    target = tmp_path / "track_hold"
    shutil.copytree(design_dir, target)
    return target


def test_every_device_has_genes(design_dir):
    d, genes, sizes = design.load(design_dir)
    assert len([x for x in d.devices.values() if x.is_mos]) == 22
    assert len([x for x in d.devices.values() if not x.is_mos]) == 6
    assert {name for name, _, _ in d.genes()} == set(d.devices)
    assert all(role for _, _, role in d.genes())


def test_decode_and_encode_round_trip(design_dir):
    d, genes, sizes = design.load(design_dir)
    assert design.encode(d, sizes) == genes
    assert sizes["msw"].width == pytest.approx(grid.to_um(genes["msw"]["w"]) * genes["msw"]["nf"])
    assert sizes["chold"].side == pytest.approx(grid.to_um(genes["chold"]["side"]))


def test_missing_sizing_refused(tmp_path, design_dir):
    d = design.load_design(design_dir)
    with pytest.raises(design.DesignError, match="does not exist"):
        design.load_sizing(tmp_path / "nothing.toml", d)


def test_garbled_sizing_refused(tmp_path, design_dir):
    d = design.load_design(design_dir)
    path = tmp_path / "sizing.toml"
    path.write_text("[genes]\nmsw = { w = 50, l = \n")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load_sizing(path, d)


def test_sizing_without_a_device_refused(tmp_path, design_dir):
    target = copy_design(tmp_path, design_dir)
    text = (target / "sizing.toml").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("mpg_top ")]
    (target / "sizing.toml").write_text("\n".join(lines) + "\n")
    with pytest.raises(design.DesignError, match="no genes for mpg_top"):
        design.load(target)


def test_fractional_gene_refused(tmp_path, design_dir):
    target = copy_design(tmp_path, design_dir)
    text = (target / "sizing.toml").read_text()
    (target / "sizing.toml").write_text(text.replace("msw = { w = 50,", "msw = { w = 40.5,"))
    with pytest.raises(design.DesignError, match="msw.w = 40.5 is not an integer"):
        design.load(target)


def test_size_below_bin_refused(tmp_path, design_dir):
    target = copy_design(tmp_path, design_dir)
    text = (target / "sizing.toml").read_text()
    # 0.40 um finger, just under the 0.42 um bin floor
    (target / "sizing.toml").write_text(text.replace("mpg_follow = { w = 9,", "mpg_follow = { w = 8,"))
    with pytest.raises(design.DesignError, match="mpg_follow: .*outside the model bins"):
        design.load(target)


def test_wrong_kit_refused(tmp_path, design_dir):
    target = copy_design(tmp_path, design_dir)
    text = (target / "design.toml").read_text()
    (target / "design.toml").write_text(text.replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(design.DesignError, match="kit 'nokit' is not supported"):
        design.load(target)


def test_device_without_role_refused(tmp_path, design_dir):
    target = copy_design(tmp_path, design_dir)
    text = (target / "design.toml").read_text()
    start = text.index("[device.mgate_off]")
    end = text.index("role", start)
    stop = text.index("\n", end)
    (target / "design.toml").write_text(text[:end] + text[stop + 1:])
    with pytest.raises(design.DesignError, match="mgate_off has no 'role'"):
        design.load_design(target)


def test_pfet_in_substrate_refused(tmp_path, design_dir):
    target = copy_design(tmp_path, design_dir)
    text = (target / "design.toml").read_text()
    start = text.index("[device.mcharge]")
    end = text.index('well = "nwell:top"', start)
    text = text[:end] + 'well = "sub"' + text[end + len('well = "nwell:top"'):]
    (target / "design.toml").write_text(text)
    with pytest.raises(design.DesignError, match="mcharge .* cannot sit in sub"):
        design.load_design(target)


def test_cli_reports_error(tmp_path, design_dir, capsys):
    target = copy_design(tmp_path, design_dir)
    (target / "sizing.toml").write_text("garbage = [\n")
    assert main(["netlist", str(target), "--out", str(tmp_path / "cells")]) == 2
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


SENSITIVE = 'sensitive = ["mid", "top", "pg", "gate"]'
SHIELDED = 'shielded = [["vout", "vss"], ["trk_bd", "vdd"]]'
APART = 'apart = [["trk", "trk_b"], ["trk", "trk_bg"], ["trk_b", "clk"], ["clk", "mid"]]'


@pytest.mark.parametrize("old, line, message", [
    (SENSITIVE, 'sensitive = ["gate", "nonet"]', r"\['nonet'\]"),
    (SENSITIVE, 'sensitive = ["gate", "gate"]', "not distinct nets"),
    (SENSITIVE, 'sensitve = ["gate"]', "unknown keys"),
    (SHIELDED, 'shielded = [["vout", "nonet"]]', r"\['nonet'\]"),
    (SHIELDED, 'shielded = [["vout", "vss"], ["vss", "vdd"]]', "not distinct nets"),
    (SHIELDED, 'shielded = [["vout", "vss", "vdd"]]', r"\[net, shield\] pairs"),
    (SHIELDED, 'shielded = ["vout", "vss"]', r"\[net, shield\] pairs"),
    (SHIELDED, 'shielded = [["gate", "vss"]]', r"\['gate'\] both shielded and sensitive"),
    (APART, 'apart = [["trk", "nonet"]]', r"\['nonet'\]"),
    (APART, 'apart = [["trk", "trk"]]', "not two distinct nets"),
    (APART, 'apart = [["trk", "trk_b", "trk_bg"]]', r"\[net, net\] pairs"),
    (APART, 'apart = "trk"', r"\[net, net\] pairs"),
])
def test_a_bad_layout_hint_is_refused(tmp_path, design_dir, old, line, message):
    target = copy_design(tmp_path, design_dir)
    path = target / "design.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, line))
    with pytest.raises(design.DesignError, match=message):
        design.load_design(target)


def test_the_shield_hint_is_read(design_dir):
    assert design.load_design(design_dir).shielded == [["vout", "vss"], ["trk_bd", "vdd"]]


def test_the_layout_hint_is_read(design_dir):
    assert design.load_design(design_dir).sensitive == ["mid", "top", "pg", "gate"]
