import math
import shutil

import numpy as np
import pytest

from lodegrid_sizer import design as design_mod, grid, kit, ranges
from lodegrid_sizer.cli import main
from lodegrid_sizer.tables import table

# Synthetic tables: per um of width, ID = A VGS VDS (5 um - L) and cgg = B L, the same at
# every finger width and VSB, so that each bound can be worked by hand. A lookup is exact on
# the length nodes; between them ID is interpolated in its logarithm.
A = 1e-5
B = 2e-15
VTH = 0.8
# the design file's overlap on each side of the gate, F per um
OVERLAP = 0.3e-15
GRIDS = {"length": (0.5, 1.0, 2.0, 4.0), "width": (0.45, 1.0, 10.0), "vsb": (0.0, 3.0),
         "vds": (0.05, 1.0, 3.5), "vgs": tuple(np.round(np.arange(0, 3.5001, 0.025), 3)),
         "total_width": (0.45, 100.0)}
LIMITS = {"stress": 3.63, "junction_forward": 0.4, "pedestal": 5.0, "snr": 74.0, "area": 20000.0}
LOW_CAP = kit.mim_coefficients("low")


def write_table(folder, device, corner, scale=1.0, temp=27.0):
    mesh = np.meshgrid(*(np.array(GRIDS[axis]) for axis in table.AXES), indexing="ij")
    length, _, _, vds, vgs = mesh
    current = scale * A * vgs * vds * (5 - length)
    data = {quantity: np.zeros_like(current) for quantity in table.QUANTITIES}
    data.update(id=current, gm=scale * A * vds * (5 - length), cgg=B * length + 0 * vgs,
                vth=VTH + 0 * vgs)
    data["delvto"] = np.zeros((len(GRIDS["length"]), len(GRIDS["total_width"])))
    meta = {"device": device, "corner": corner, "process": corner.split("_")[0], "temp": temp,
            "polarity": "p" if device.startswith("pfet") else "n"}
    table.save(folder / table.file_name(device, corner), meta, GRIDS, data)


@pytest.fixture
def tables(tmp_path):
    folder = tmp_path / "tables"
    for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        write_table(folder, device, "tt")
        write_table(folder, device, "ss_hot", scale=0.5, temp=125.0)
    return folder


def point(corner="tt", vdd=3.3, passives="low", temp=27.0):
    return ranges.Point(corner, corner.split("_")[0], temp, vdd, passives, f"{corner}_{passives}")


def make_setup(design_dir, folder, points=None, **figures):
    design, genes, _ = design_mod.load(design_dir)
    roles, read = ranges.read_roles(design)
    read.update(figures)
    return ranges.Setup(design, genes, table.Tables(folder), points or [point()], read, dict(LIMITS), roles)


def set_range(engine, name, gene, low=None, high=None):
    entry = engine.ranges[(name, gene)]
    if low is not None:
        entry.low.count = low
    if high is not None:
        entry.high.count = high


def low_cap(side):
    ca, dw = LOW_CAP
    return ca * (side + dw) ** 2


def side_for(capacitance):
    ca, dw = LOW_CAP
    return math.sqrt(capacitance / ca) - dw


def counts_up(um):
    return math.ceil(um / 0.05 - 1e-9)


def counts_down(um):
    return math.floor(um / 0.05 + 1e-9)


def test_kit_mim_coefficients_against_the_kit_figures():
    # 2.0 fF/um2 and 0.15 um at the nominal corner: a 22.5 um square is 2.0 x 22.65^2 = 1026 fF
    assert kit.mim_capacitance(22.5, "nominal") == pytest.approx(1.026045e-12, rel=1e-6)
    assert kit.mim_coefficients("high") == pytest.approx((2.23e-15, 0.245))
    assert kit.mim_coefficients("low") == pytest.approx((1.78e-15, 0.055))
    with pytest.raises(kit.KitError, match="no passive corner"):
        kit.mim_coefficients("typical")


def test_triode_bound_on_the_switch_width_and_length(design_dir, tables):
    engine = ranges.Engine(make_setup(design_dir, tables))
    set_range(engine, "chold", "side", low=400)
    set_range(engine, "msw", "w", high=40)
    engine.rule_track_tau(point())
    # G >= (C(20 um, cap low) + 50 fF) / 3 ns; G = nf W A VGS (5 - L) with two fingers
    need = (low_cap(20.0) + 50e-15) / 3e-9
    finger = need / (A * 3.3 * (5 - 0.5)) / 2
    assert engine.ranges[("msw", "w")].low.count == counts_up(finger) == 18
    # at the widest fingers, 2 x 2 um: 4 A 3.3 (5 - L) >= need. Between the 2 um and 4 um nodes
    # the lookup takes ln(5 - L) on the quadratic through the nodes 1, 2 and 4 um (ln 4, ln 3
    # and 0), as nothing lies beyond 4 um: q(L) = ln 4 (L - 2)(L - 4)/3 - ln 3 (L - 1)(L - 4)/2
    target = math.log(need / (4 * A * 3.3))
    a = math.log(4) / 3 - math.log(3) / 2
    b = -6 * math.log(4) / 3 + 5 * math.log(3) / 2
    c = 8 * math.log(4) / 3 - 4 * math.log(3) / 2 - target
    longest = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    assert 2.0 < longest < 4.0
    assert engine.ranges[("msw", "l")].high.count == counts_down(longest) == 59
    assert engine.ranges[("msw", "w")].low.rule == "track_tau"


def test_pedestal_bounds_on_the_switch_and_the_hold_capacitor(design_dir, tables):
    engine = ranges.Engine(make_setup(design_dir, tables))
    set_range(engine, "chold", "side", high=500)
    set_range(engine, "msw", "w", low=60)
    engine.rule_pedestal_width(point())
    # total W <= 5 mV (C(25 um) + 50 fF) / (0.7 mV per um per pF), over two fingers
    most = 5 * (low_cap(25.0) + 50e-15) * 1e12 / 0.7
    assert engine.ranges[("msw", "w")].high.count == counts_down(most / 2) == 83
    # C >= 0.7 mV 6 um / 5 mV - 50 fF = 0.79 pF
    assert engine.ranges[("chold", "side")].low.count == counts_up(side_for(0.79e-12)) == 421


def test_kt_over_c_bound_on_the_hold_capacitor(design_dir, tables):
    engine = ranges.Engine(make_setup(design_dir, tables))
    engine.rule_kt_over_c(point(temp=125.0))
    # 74 dB below a 0.75 V sine is 106 uV rms; kT / v^2 at 125 C is 0.491 pF, less the 50 fF load
    noise = 0.75 / math.sqrt(2) * 10 ** (-74 / 20)
    least = 1.380649e-23 * 398.15 / noise ** 2 - 50e-15
    assert least == pytest.approx(0.441e-12, rel=1e-3)
    assert engine.ranges[("chold", "side")].low.count == counts_up(side_for(least)) == 314


ISLAND = {"msw": (9, 10), "mbody_on": (9, 10), "mbot_in": (9, 10), "mpg_follow": (9, 10), "mcharge": (9, 10),
          "mpg_top": (9, 10)}


def smallest_island(engine):
    for name, (w, l) in ISLAND.items():
        set_range(engine, name, "w", low=w)
        set_range(engine, name, "l", low=l)
    # the gates on the boosted net: msw two 0.45 um fingers, five others one, all 0.5 um long
    return (B * 0.5 + 2 * OVERLAP) * (2 * 0.45 + 5 * 0.45)


def test_boost_ratio_bound_on_the_boost_capacitor(design_dir, tables):
    engine = ranges.Engine(make_setup(design_dir, tables))
    island = smallest_island(engine)
    engine.rule_junction_dip(point())
    k = 1 - 0.4 / 3.3
    least = island * k / (1 - k)
    assert engine.ranges[("cboost", "side")].low.count == counts_up(side_for(least)) == 90


def test_drain_current_bound_on_the_pull_down(design_dir, tables):
    # a slew of 500 V/ns, so that the bound lands inside the range
    engine = ranges.Engine(make_setup(design_dir, tables, gate_slew=0.5e12))
    island = smallest_island(engine)
    engine.rule_gate_slew(point())
    need = island * 0.5e12
    per_um = A * 3.3 * 3.3 * (5 - 0.5)
    assert engine.ranges[("mgate_off", "w")].low.count == counts_up(need / per_um) == 103
    # mgate_casc has four fingers
    assert engine.ranges[("mgate_casc", "w")].low.count == counts_up(need / per_um / 4) == 26


def test_gate_capacitance_bound_of_the_boost_load(design_dir, tables):
    engine = ranges.Engine(make_setup(design_dir, tables))
    smallest_island(engine)
    set_range(engine, "cboost", "side", high=100)
    engine.rule_boost_load(point())
    k = 1 - 0.4 / 3.3
    share = low_cap(5.0) * (1 - k) / k - (B * 0.5 + 2 * OVERLAP) * 5 * 0.45
    # msw: 2 W (B 0.5 um + 2 overlap) <= share at its shortest, and 2 x 0.45 um (B L + 2 overlap) <= share
    # at its narrowest
    assert engine.ranges[("msw", "w")].high.count == counts_down(share / (B * 0.5 + 2 * OVERLAP) / 2) == 16
    assert engine.ranges[("msw", "l")].high.count == counts_down((share / 0.9 - 2 * OVERLAP) / B) == 23


def test_current_bound_on_the_release_stage(design_dir, tables):
    # 0.25 ns phases, so that the release bound lands inside the range
    engine = ranges.Engine(make_setup(design_dir, tables, period=0.5e-9))
    island = smallest_island(engine)
    engine.rule_bg_track_time(point())
    # trk_bg: cbg (3 um) and mbot_gnd's gate (three 0.45 um fingers, 0.5 um), from vdd to VTH
    load = low_cap(3.0) + (B * 0.5 + 2 * OVERLAP) * 3 * 0.45
    settle = 3 * island / (10 * A * 3.3 * 4.5)
    need = load * (3.3 - VTH) / (0.25e-9 - settle)
    # mbg_n, one 0.45 um finger: 0.45 A 3.3 3.3 (5 - L) >= need
    longest = 5 - need / (0.45 * A * 3.3 * 3.3)
    assert engine.ranges[("mbg_n", "l")].high.count == counts_down(longest) == 20


def test_area_bound_on_the_capacitors(design_dir, tables):
    engine = ranges.Engine(make_setup(design_dir, tables))
    engine.rule_mim_area(point())
    sides = {name: grid.to_um(engine.setup.genes[name]["side"]) for name in ("cbody", "cbg", "cbd", "cbsrc")}
    # chold's square beside cboost at its smallest (2 um) and the four fixed ones
    room = 20000 - 2.0 ** 2 - sum(side ** 2 for side in sides.values())
    assert engine.ranges[("chold", "side")].high.count == 600
    assert counts_down(math.sqrt(room)) > 600
    set_range(engine, "cboost", "side", low=2800)
    engine.rule_mim_area(point())
    room = 20000 - 140.0 ** 2 - sum(side ** 2 for side in sides.values())
    assert engine.ranges[("chold", "side")].high.count == counts_down(math.sqrt(room))


@pytest.mark.parametrize("ratio", [0.2, 0.5, 0.8])
def test_lead_ratio_against_its_closed_form(ratio):
    # the largest of 2.4 (x - x^(1/r)) lies at x = r^(r / (1 - r))
    x = ratio ** (ratio / (1 - ratio))
    margin = 2.4 * (x - x ** (1 / ratio))
    assert ranges.Engine.lead_ratio(margin, 2.4) == pytest.approx(ratio, rel=1e-6)
    # r = 1/2: 2.4 (1/2 - 1/4) = 0.6 V
    assert ranges.Engine.lead_ratio(0.6, 2.4) == pytest.approx(0.5, rel=1e-6)
    assert ranges.Engine.lead_ratio(2.5, 2.4) == 0


@pytest.mark.parametrize("first", ["tt", "ss_hot"])
def test_the_worst_point_sets_the_bound_in_either_order(design_dir, tables, first):
    points = [point("tt"), point("ss_hot", temp=125.0)]
    if first == "ss_hot":
        points.reverse()
    engine = ranges.Engine(make_setup(design_dir, tables, points=points))
    set_range(engine, "chold", "side", low=400)
    for each in points:
        engine.rule_track_tau(each)
    # ss_hot carries half the current, so it needs twice the width
    need = (low_cap(20.0) + 50e-15) / 3e-9
    low = engine.ranges[("msw", "w")].low
    assert low.count == counts_up(need / (0.5 * A * 3.3 * 4.5) / 2)
    assert low.point == "ss_hot_low"


@pytest.mark.parametrize("required_um, count", [(0.42, 9), (0.45, 9), (0.455, 10)])
def test_a_bound_at_the_kit_floor_is_rounded_inward(design_dir, tables, required_um, count):
    engine = ranges.Engine(make_setup(design_dir, tables))
    device = engine.design.devices["mbody_off"]
    per_um = A * 3.3 * 0.05 * 4.5 / 0.05
    engine.require("test", point(), device, lambda s: engine.conductance(point(), device, s, 3.3), ">=",
                   required_um * per_um * (1 - 1e-9), "G")
    # 0.42 um, the bin's floor, is off the grid: the range starts at 0.45 um, never 0.40 um
    assert engine.ranges[("mbody_off", "w")].low.count == count


@pytest.mark.parametrize("allowed_um, count", [(3.95, 79), (4.0, 80), (4.2, 80)])
def test_a_bound_at_the_tables_top_stays_inside_them(design_dir, tables, allowed_um, count):
    engine = ranges.Engine(make_setup(design_dir, tables))
    device = engine.design.devices["mbody_on"]
    engine.require("test", point(), device, lambda s: s[1], "<=", allowed_um, "L", rises_with_length=True)
    assert engine.ranges[("mbody_on", "l")].high.count == count
    assert engine.ranges[("mbody_on", "l")].high.rule == ("tables" if allowed_um >= 4.0 else "test")


def test_an_empty_range_names_both_rules(design_dir, tables):
    # a 0.3 ns track and 2 mV per um per pF: track_tau wants 8.3 um of switch with the smallest hold
    # capacitor that kT/C allows, and the pedestal allows 4.1 um with the largest
    setup = make_setup(design_dir, tables, track_tau=0.3e-9, pedestal_per_width=2.0)
    with pytest.raises(ranges.RangeError, match=r"msw\.w has an empty range: track_tau .* pedestal_width"):
        ranges.derive(setup)


def test_an_advisory_rule_is_reported_and_not_applied(design_dir, tables):
    result = ranges.derive(make_setup(design_dir, tables))
    assert not ranges.RULES["body_ahead"][1]
    assert all(entry.low.rule != "body_ahead" and entry.high.rule != "body_ahead"
               for entry in result.ranges.values())
    advice = result.advice[("body_ahead", "mbody_on", "w", "high")]
    assert advice.count < result.ranges[("mbody_on", "w")].high.count


def test_derive_keeps_the_fixed_genes_and_reaches_a_fixed_point(design_dir, tables):
    setup = make_setup(design_dir, tables, points=[point("tt"), point("ss_hot", temp=125.0)])
    result = ranges.derive(setup)
    searched = sorted(f"{name}.{gene}" for (name, gene), entry in result.ranges.items() if entry.searched)
    assert len(searched) == 16
    assert result.ranges[("mpg_on", "w")].low.count == result.ranges[("mpg_on", "w")].high.count == 9
    assert all(not entry.empty for entry in result.ranges.values())
    again = ranges.Engine(setup, result.ranges)
    for each in setup.points:
        again.run(each)
    assert not again.changed


def test_a_sizing_just_past_a_rule_is_a_miss(design_dir, tables):
    setup = make_setup(design_dir, tables)
    setup.genes = {name: dict(genes) for name, genes in setup.genes.items()}
    side = grid.to_um(setup.genes["chold"]["side"])
    most = counts_down(5 * (low_cap(side) + 50e-15) * 1e12 / 0.7 / 2)

    def misses():
        return [m[2:4] for m in ranges.check(setup) if m[0] == "pedestal_width" and m[2] == "msw"]

    setup.genes["msw"]["w"] = most
    assert misses() == []
    setup.genes["msw"]["w"] = most + 1
    assert misses() == [("msw", "w")]


def copy_design(tmp_path, design_dir):
    target = tmp_path / "track_hold"
    shutil.copytree(design_dir, target)
    return target


@pytest.mark.parametrize("old, new, message", [
    ('bot_lift = "mbot_in"\n', "", "has no bot_lift, which the rules bg_track_time, bot_ahead, bot_settle need"),
    ('main_switch = "msw"', 'main_switch = "mcharge"', "main_switch needs a device of kind nfet"),
    ('hold_cap = "chold"', 'hold_cap = "nodevice"', "names 'nodevice', which is no device"),
    ('hold_cap = "chold"', 'hold_cap = "chold"\nspare_cap = "cbody"', "unknown roles"),
    ('pg_top = "mpg_top"', 'pg_top = "mcharge"', "mcharge has more than one role"),
    ("track_tau = 3e-9", "track_tau = -3e-9", "track_tau must be a positive number"),
    ("track_tau = 3e-9", 'track_tau = "3 ns"', "track_tau must be a positive number"),
    ("input = [0.9, 2.4]", "input = [2.4, 0.9]", r"input must be \[low, high\]"),
    ("period = 100e-9\n", "", "period must be a positive number"),
    ("[ranges.roles]", "tau = 1\n[ranges.roles]", "unknown keys"),
])
def test_a_bad_ranges_section_is_refused(tmp_path, design_dir, old, new, message):
    target = copy_design(tmp_path, design_dir)
    path = target / "design.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    design = design_mod.load_design(target)
    with pytest.raises(ranges.RangeError, match=message):
        ranges.read_roles(design)


def test_a_design_without_a_ranges_section_is_refused(tmp_path, design_dir):
    target = copy_design(tmp_path, design_dir)
    path = target / "design.toml"
    text = path.read_text()
    path.write_text(text[:text.index("# The ranges step")])
    with pytest.raises(ranges.RangeError, match=r"has no \[ranges\] section"):
        ranges.read_roles(design_mod.load_design(target))


def test_a_missing_table_fails(design_dir, tables):
    (tables / table.file_name("pfet_g5v0d10v5", "tt")).unlink()
    with pytest.raises(table.TableError, match="no table"):
        ranges.derive(make_setup(design_dir, tables))


def test_points_of_the_configuration(root):
    points = ranges.make_points("signoff/track_hold.toml", root)
    names = [p.name for p in points]
    assert len(points) == 20
    # the tables' five corners at both supply ends and both passive corners; those that are
    # corners of the configuration keep their names
    for known in ("ss_hot", "ff_cold", "ff_cold_caplow", "ss_hot_3v465_low", "ss_hot_3v465_high"):
        assert known in names
    assert "tt_3v135_low" in names and "fs_3v465_high" in names
    assert {p.vdd for p in points} == {3.135, 3.465}


def test_limits_are_read_from_the_configuration(root, tmp_path):
    assert ranges.read_limits("signoff/track_hold.toml", root) == LIMITS
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "bare.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(ranges.RangeError, match="no row stress"):
        ranges.read_limits("signoff/bare.toml", tmp_path)


def write_project_tables(folder):
    for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        for corner, temp in (("tt", 27.0), ("ss_hot", 125.0), ("ff_cold", -40.0), ("sf", 27.0), ("fs", 27.0)):
            write_table(folder, device, corner, temp=temp)


def test_the_command_writes_a_ranges_file_that_reads_back(root, design_dir, tmp_path, capsys):
    folder = tmp_path / "tables"
    write_project_tables(folder)
    out = tmp_path / "ranges.toml"
    picture = tmp_path / "ranges.png"
    older = tmp_path / "older.toml"
    older.write_text('[genes]\nmsw = { w = 50, l = 10, nf = 2 }\nchold = { side = 450 }\n')
    assert main(["ranges", str(design_dir), "--tables", str(folder), "--root", str(root), "--out", str(out),
                 "--against", str(older), "--plot", str(picture)]) == 0
    printed = capsys.readouterr().out
    assert "| msw.w |" in printed and "the rules at the sizing:" in printed and "absent" in printed
    assert picture.stat().st_size > 1000
    design = design_mod.load_design(design_dir)
    read = ranges.load(out, design)
    assert read[("mpg_on", "w")] == (9, 9)
    assert len(read) == sum(len(device.gene_names) for device in design.devices.values())


@pytest.mark.parametrize("text, message", [
    (None, "no ranges file"),
    ("[genes\n", "cannot be read"),
    ("x = 1\n", r"has no \[genes\]"),
    ("[genes.msw.w]\nlow = 9\nhigh = 8\n", "needs integer low <= high"),
])
def test_a_garbled_ranges_file_is_refused(design_dir, tmp_path, text, message):
    path = tmp_path / "ranges.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ranges.RangeError, match=message):
        ranges.load(path, design_mod.load_design(design_dir))


def test_a_ranges_file_missing_a_gene_is_refused(root, design_dir, tmp_path):
    folder = tmp_path / "tables"
    write_project_tables(folder)
    out = tmp_path / "ranges.toml"
    assert main(["ranges", str(design_dir), "--tables", str(folder), "--root", str(root), "--out", str(out)]) == 0
    text = out.read_text()
    start = text.index("[genes.mbg_n.l]")
    out.write_text(text[:start] + text[text.index("\n\n", start) + 2:])
    with pytest.raises(ranges.RangeError, match=r"no range of mbg_n\.l"):
        ranges.load(out, design_mod.load_design(design_dir))


def test_a_bound_across_a_dip_in_strength_is_the_projection(design_dir, tables):
    # a strength that dips at the 1 um bin edge, as a PMOS in saturation does at ss_hot: 1 um meets
    # "at most 0.92" while 0.95 um does not, so the greatest width that meets it is 1 um
    engine = ranges.Engine(make_setup(design_dir, tables))
    device = engine.design.devices["mbody_off"]

    def strength(size):
        return 0.9 if abs(size[0] - 1.0) < 1e-9 else size[0]

    engine.require("test", point(), device, strength, "<=", 0.92, "W")
    assert engine.ranges[("mbody_off", "w")].high.count == 20
