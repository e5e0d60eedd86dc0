"""Layout generator: GDS written, ports labelled on metal, grid, sizes and floorplan area."""

import ast
import shutil
from pathlib import Path

import klayout.db
import pytest

from lodegrid_sizer import design, grid
from lodegrid_sizer.layout import cells, layers, parts, tech, templates

CELLS = ("track_hold", "switch_core", "hold_cap")
METALS = ("met1", "met2", "met3", "met4")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = Path(__file__).resolve().parents[2]
    out = tmp_path_factory.mktemp("gds")
    paths = cells.write_all(root / "designs" / "track_hold", out)
    result = {}
    for path in paths:
        layout = klayout.db.Layout()
        layout.read(str(path))
        result[path.stem] = layout
    return result


def _region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return klayout.db.Region()
    return klayout.db.Region(top.begin_shapes_rec(index))


def test_both_cells_written_as_one_flat_top(written):
    assert sorted(written) == sorted(CELLS)
    for name, layout in written.items():
        tops = list(layout.each_top_cell())
        assert len(tops) == 1
        top = layout.cell(tops[0])
        assert top.name == name
        assert top.child_cells() == 0


def _labels(layout, name):
    """{text: [metal, ...]} of the labels in the top cell, each checked to sit on its metal."""
    top = layout.top_cell()
    found = {}
    for metal in METALS:
        index = layout.find_layer(*layers.LABELS[metal])
        if index is None:
            continue
        drawn = _region(layout, top, layers.LAYERS[metal])
        for shape in top.shapes(index).each():
            text = shape.text
            point = klayout.db.Point(text.x, text.y)
            assert drawn.interacting(klayout.db.Region(klayout.db.Box(point, point).enlarged(1))).count() > 0, \
                f"{name}: label {text.string} is not on {metal}"
            found.setdefault(text.string, []).append(metal)
    return found


def _pins(layout):
    top = layout.top_cell()
    names = set()
    for metal in METALS:
        pins = _region(layout, top, layers.PINS[metal])
        index = layout.find_layer(*layers.LABELS[metal])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            point = klayout.db.Point(shape.text.x, shape.text.y)
            if pins.interacting(klayout.db.Region(klayout.db.Box(point, point).enlarged(1))).count():
                names.add(shape.text.string)
    return names


def test_every_port_is_labelled_on_its_metal_in_the_top_cell(written, design_dir):
    d = design.load_design(design_dir)
    for name, layout in written.items():
        found = _labels(layout, name)
        assert set(d.cells[name]["ports"]) <= set(found), name
        assert _pins(layout) == set(d.cells[name]["ports"]), name


def test_inner_nets_of_the_block_are_labelled_for_probes(written, design_dir):
    """Benches probe inner nets of the extracted block, which needs a label on each."""
    d = design.load_design(design_dir)
    nets = {net for device in d.devices.values() for net in device.nets.values()}
    found = _labels(written["track_hold"], "track_hold")
    assert nets <= set(found)
    assert all(metals == ["met1"] for metals in found.values())


def test_instances_sit_on_the_placement_grid(design_dir):
    d, _, sizes = design.load(design_dir)
    for name in CELLS:
        built = cells.build(d, sizes, name)
        assert built.virtual_instances, name
        for instance in built.virtual_instances.values():
            assert all(int(v) % grid.PITCH_NM == 0 for v in instance.xy), (name, instance.name, instance.xy)


def test_an_origin_off_the_grid_is_refused():
    cell = parts.Cell("probe")
    with pytest.raises(ValueError, match="off the placement grid"):
        cell.place("ptap", {"length": 2000, "net": "vss"}, (25, 0), "tap")


def test_floorplan_area_equals_the_gds_bounding_box(written, design_dir):
    for name, layout in written.items():
        box = layout.top_cell().bbox()
        gds_area = box.width() * box.height() * layout.dbu ** 2
        assert cells.area_um2(design_dir, name) == pytest.approx(gds_area, rel=1e-9), name


def test_mim_plate_matches_the_sizing(written, design_dir):
    _, _, sizes = design.load(design_dir)
    layout = written["hold_cap"]
    capm = _region(layout, layout.top_cell(), layers.LAYERS["capm"]).merged()
    assert capm.count() == 1
    box = capm.bbox()
    side_nm = round(sizes["chold"].side * 1000)
    assert (box.width(), box.height()) == (side_nm, side_nm)


def _gates(layout):
    top = layout.top_cell()
    gates = _region(layout, top, layers.LAYERS["poly"]) & _region(layout, top, layers.LAYERS["diff"])
    return sorted((b.width(), b.height()) for b in (p.bbox() for p in gates.each()))


def _expected_gates(d, sizes, devices):
    expected = []
    for device in devices:
        if device.is_mos:
            size = sizes[device.name]
            expected += [(round(size.length * 1000), round(size.finger_width * 1000))] * size.fingers
    return sorted(expected)


def test_gates_of_the_switch_core_match_the_sizing(written, design_dir):
    """Each poly over diffusion is one finger: count, length and width of every finger."""
    d, _, sizes = design.load(design_dir)
    assert _gates(written["switch_core"]) == _expected_gates(d, sizes, d.cell_devices("switch_core"))


def test_gates_of_the_whole_block_match_the_sizing(written, design_dir):
    """The block holds every transistor of the design file, its sub-cells' too."""
    d, _, sizes = design.load(design_dir)
    assert _gates(written["track_hold"]) == _expected_gates(d, sizes, d.devices.values())


def test_mim_plates_of_the_whole_block_match_the_sizing(written, design_dir):
    d, _, sizes = design.load(design_dir)
    layout = written["track_hold"]
    capm = _region(layout, layout.top_cell(), layers.LAYERS["capm"]).merged()
    found = sorted((b.width(), b.height()) for b in (p.bbox() for p in capm.each()))
    sides = [round(sizes[dev.name].side * 1000) for dev in d.devices.values() if not dev.is_mos]
    assert found == sorted((side, side) for side in sides)


def test_diffusion_lengths_agree_with_the_netlister():
    """The template's source and drain lengths are the ones the netlister uses for AD and AS."""
    row = templates.mos_row("nfet", 1000, 500, 3, {"s": "s", "d": "d", "g": "g"})
    diff = [box for layer, box, _ in row.rects if layer == "diff"]
    poly = sorted(box for layer, box, _ in row.rects if layer == "poly")
    assert len(diff) == 1 and len(poly) == 3
    x0, x1 = diff[0][0], diff[0][2]
    edges = [x0] + [v for box in poly for v in (box[0], box[2])] + [x1]
    regions = [edges[i + 1] - edges[i] for i in range(0, len(edges), 2)]
    assert regions == [templates.SD_OUTER, templates.SD_INNER, templates.SD_INNER, templates.SD_OUTER]


def test_an_unknown_cell_is_refused(design_dir, tmp_path):
    with pytest.raises(design.DesignError, match="unknown cells: nocell"):
        cells.write_all(design_dir, tmp_path, cells=["nocell"])


def _copy_design(design_dir, tmp_path):
    copy = tmp_path / "track_hold"
    shutil.copytree(design_dir, copy)
    return copy


def test_a_cell_of_mixed_devices_has_no_generator(design_dir, tmp_path):
    copy = _copy_design(design_dir, tmp_path)
    path = copy / "design.toml"
    text = path.read_text()
    start = text.index("[device.chold]")
    path.write_text(text[:start] + text[start:].replace('cell = "hold_cap"', 'cell = "switch_core"', 1))
    d, _, sizes = design.load(copy)
    with pytest.raises(design.DesignError, match="no layout generator for cell switch_core"):
        cells.build(d, sizes, "switch_core")


def _edited(design_dir, tmp_path, old, new):
    """Design and sizes of a copy of the design file with one line of nets changed."""
    copy = _copy_design(design_dir, tmp_path)
    path = copy / "design.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    d, _, sizes = design.load(copy)
    return d, sizes


def test_a_bulk_off_its_well_is_refused_in_the_block(design_dir, tmp_path):
    d, sizes = _edited(design_dir, tmp_path, 'nets = { d = "trk", g = "trk_b", s = "vdd", b = "vdd" }',
                       'nets = { d = "trk", g = "trk_b", s = "vdd", b = "top" }')
    with pytest.raises(design.DesignError, match="nwell:vdd devices have bulks"):
        cells.build(d, sizes, "track_hold")


def test_a_well_without_its_own_net_on_a_strip_is_refused(design_dir, tmp_path):
    """The tap of an isolated well is tied only through a source or drain on the well's net."""
    d, sizes = _edited(design_dir, tmp_path, 'nets = { d = "gate", g = "vdd", s = "mid", b = "mid" }',
                       'nets = { d = "gate", g = "vdd", s = "vss", b = "mid" }')
    with pytest.raises(design.DesignError, match="its tap has no tie"):
        cells.build(d, sizes, "track_hold")


def _imports(path, other):
    """Import statements of a layout module, at any depth, that reach its sibling module other."""
    target = f"lodegrid_sizer.layout.{other}"
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names = {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            package = ["lodegrid_sizer", "layout"][:3 - node.level] if node.level else []
            module = ".".join(package + ([node.module] if node.module else []))
            names = {module} | {f"{module}.{alias.name}" for alias in node.names}
        else:
            continue
        if any(name == target or name.startswith(target + ".") for name in names):
            found.append(node)
    return found


def test_block_and_cells_do_not_import_each_other():
    """The block imports nothing of cells, and cells imports the block only at the top."""
    folder = Path(cells.__file__).parent
    assert not _imports(folder / "block.py", "cells")
    assert all(node.col_offset == 0 for node in _imports(folder / "cells.py", "block"))


def test_only_the_block_takes_the_block_generator(design_dir):
    from lodegrid_sizer.layout import block
    d, _, sizes = design.load(design_dir)
    with pytest.raises(design.DesignError, match="hold_cap is not the block"):
        block.block_cell(d, sizes, "hold_cap")


def test_the_marker_covers_every_device(written):
    """Thick-oxide devices only: every gate lies inside the hvi marker."""
    for name in ("switch_core", "track_hold"):
        layout = written[name]
        top = layout.top_cell()
        gates = _region(layout, top, layers.LAYERS["poly"]) & _region(layout, top, layers.LAYERS["diff"])
        hvi = _region(layout, top, layers.LAYERS["hvi"])
        assert gates.count() > 0
        assert (gates - hvi).is_empty(), name


def test_rule_values_sit_on_the_manufacturing_grid():
    for name, value in vars(tech.Rules).items():
        if name.isupper() and not name.endswith("AREA"):
            assert value % tech.MANUFACTURING == 0, name


def test_a_picture_is_drawn_and_a_missing_gds_refused(written, tmp_path):
    from lodegrid_sizer.layout import plot
    gds = tmp_path / "hold_cap.gds"
    written["hold_cap"].write(str(gds))
    png = plot.write_png(gds, tmp_path / "hold_cap.png", 200, 120)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(design.DesignError, match="no such GDS file"):
        plot.write_png(tmp_path / "nocell.gds", tmp_path / "nocell.png")


def _track_heights(layout):
    """{net: y} of the labels on the channel's met1 tracks, in nm."""
    top = layout.top_cell()
    index = layout.find_layer(*layers.LABELS["met1"])
    return {shape.text.string: shape.text.y for shape in top.shapes(index).each()}


def test_sensitive_nets_lie_next_to_the_row_in_their_order(written, design_dir):
    d = design.load_design(design_dir)
    heights = _track_heights(written["track_hold"])
    ranked = sorted(heights, key=heights.get)
    assert ranked[-len(d.sensitive):] == d.sensitive


def test_the_track_order_follows_the_hint_and_not_the_names():
    from lodegrid_sizer.layout import block
    drops = [block.Drop("b", 0, 0, "y"), block.Drop("a", 100, 0, "y"), block.Drop("c", 200, 0, "y")]
    assert block.track_order(drops, [], {}, ["a", "b"]) == ["c", "a", "b"]
    assert block.track_order(drops, [], {}, ["b", "a"]) == ["c", "b", "a"]
    assert block.track_order(drops, [], {}) == ["b", "a", "c"]


def test_shielded_nets_lie_at_the_bottom_under_their_shields():
    from lodegrid_sizer.layout import block
    drops = [block.Drop(net, x, 0, "y") for x, net in enumerate(["b", "a", "q", "c", "s", "t", "u"])]
    order = block.track_order(drops, [], {}, ["c"], [["q", "s"], ["u", "t"]])
    assert order == ["q", "s", "u", "t", "b", "a", "c"]
    # the pairs in the other order swap places, and the rest keeps its order
    order = block.track_order(drops, [], {}, ["c"], [["u", "t"], ["q", "s"]])
    assert order == ["u", "t", "q", "s", "b", "a", "c"]


def test_nets_apart_are_never_neighbours():
    from lodegrid_sizer.layout import block
    drops = [block.Drop(net, x, 0, "y") for x, net in enumerate(["v", "a", "t", "b", "c", "d", "g"])]
    assert block.track_order(drops, [], {}, ["g"], [["v", "d"]]) == ["v", "d", "a", "t", "b", "c", "g"]
    order = block.track_order(drops, [], {}, ["g"], [["v", "d"]], [["t", "a"], ["t", "b"]])
    assert order == ["v", "d", "a", "b", "c", "t", "g"]
    # a partner of the last shielded net, or of the first sensitive one, moves up
    order = block.track_order(drops, [], {}, ["g"], [["v", "d"]], [["a", "d"], ["c", "g"]])
    assert order == ["v", "d", "t", "a", "c", "b", "g"]
    with pytest.raises(design.DesignError, match="cannot keep v and a apart"):
        block.track_order(drops[:2], [], {}, [], [], [["v", "a"]])


def test_the_block_keeps_its_nets_apart(written, design_dir):
    d = design.load_design(design_dir)
    heights = _track_heights(written["track_hold"])
    ranked = sorted(heights, key=heights.get)
    assert d.apart
    for a, b in d.apart:
        assert abs(ranked.index(a) - ranked.index(b)) > 1


def test_the_block_lays_its_shielded_nets_under_their_shields(written, design_dir):
    d = design.load_design(design_dir)
    heights = _track_heights(written["track_hold"])
    ranked = sorted(heights, key=heights.get)
    pairs = [net for pair in d.shielded for net in pair]
    assert pairs and ranked[:len(pairs)] == pairs
