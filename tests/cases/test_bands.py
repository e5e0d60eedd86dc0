"""Evaluation with capacitance alone: the extraction variable, guard bands and their write-back."""

import copy
import dataclasses
import shutil
import subprocess
import sys
import tomllib

import pytest

from lodegrid_sizer import bands, config, design, evaluate
from test_evaluate import CONFIG, DESIGN, ROOT, StandIn, extracted_block, genes, run_quietly, setup  # noqa: F401


def design_with_bands(tmp_path, entries, sizings=None):
    """A copy of the design whose bands are entries of (row, corner, differences)."""
    folder = tmp_path / "design"
    shutil.copytree(DESIGN, folder)
    found_design = design.load_design(folder)
    rows = config.rows(config.load(CONFIG, ROOT))
    hand = design.load_sizing(folder / "sizing.toml", found_design)
    found = bands.Bands(runs={"probe": {"name": "probe", "command": "written by the test"}},
                        sizings=sizings or {"hand": hand})
    for row, corner, differences in entries:
        names = list(found.sizings)[:len(differences)]
        found.bands[(row, corner)] = bands.Band(row, corner, bands.band_value(differences), "probe", names,
                                                list(differences))
    bands.read(found_design, rows)
    bands.write(found_design, found)
    return folder


# the extraction variable

def test_the_configurations_extraction_defaults_to_wire_resistance():
    tables = config.load(CONFIG, ROOT)
    assert config.variables(tables)["parasitics"] == "rc"
    cells = {entry["name"]: entry for data in tables for entry in data.get("cell", [])}
    assert cells["track_hold"]["parasitics"] == "$parasitics"


def test_a_configuration_whose_extraction_default_is_not_rc_is_refused(tmp_path):
    (tmp_path / "signoff").mkdir()
    text = (ROOT / CONFIG).read_text()
    assert 'parasitics = "rc"\n' in text
    (tmp_path / CONFIG).write_text(text.replace('parasitics = "rc"\n', 'parasitics = "c"\n', 1))
    shutil.copy(ROOT / "signoff" / "track_hold.limits.toml", tmp_path / "signoff")
    with pytest.raises(evaluate.EvaluateError, match=r"\[vars\] parasitics is 'c'"):
        evaluate.load_setup(DESIGN, CONFIG, tmp_path)
    (tmp_path / CONFIG).write_text(text.replace('parasitics = "rc"\n', "", 1))
    with pytest.raises(evaluate.EvaluateError, match=r"no \[vars\] parasitics"):
        evaluate.load_setup(DESIGN, CONFIG, tmp_path)


def sims(stand_in):
    """(benches, corners, the -D parasitics value or None) of each signoff sim call."""
    found = []
    for call in stand_in.calls():
        if call[0] != "sim":
            continue
        benches = []
        for word in call[2:]:
            if word.startswith("-"):
                break
            benches.append(word)
        defines = [call[i + 1] for i in range(len(call) - 1) if call[i] == "-D"]
        value = [entry.split("=", 1)[1] for entry in defines if entry.startswith("parasitics=")]
        found.append((benches, call[call.index("--corner") + 1], value[0] if value else None))
    return found


@pytest.mark.parametrize("stop_early", [False, True])
def test_capacitance_alone_reaches_three_benches_and_never_stress(tmp_path, monkeypatch, extracted_block, genes,
                                                                   stop_early):
    folder = design_with_bands(tmp_path, [(row, "tt", [0.0]) for row in ("sfdr", "settling",
                                                                         "pedestal_every_corner")])
    setup = evaluate.load_setup(folder, CONFIG, ROOT)
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation", stop_early=stop_early, parasitics="c")
    assert result.feasible, result.reason
    calls = sims(stand_in)
    by_bench = {bench: value for benches, _, value in calls for bench in benches}
    assert by_bench == {"settling": "c", "pedestal": "c", "sfdr": "c", "stress": None}
    assert result.extractions == {"settling": "c", "pedestal": "c", "sfdr": "c", "stress": "rc"}
    assert result.rows["stress"].extraction == "rc" and result.rows["sfdr"].extraction == "c"
    record = tomllib.loads((tmp_path / "evaluation" / "evaluation.toml").read_text())
    assert record["parasitics"] == "c" and record["extractions"]["stress"] == "rc"
    assert record["row"]["sfdr"]["bands"] == {"tt": 0.0} and "bands" not in record["row"]["stress"]


def test_wire_resistance_passes_no_extraction_variable(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert result.feasible and result.bands == {}
    assert [value for _, _, value in sims(stand_in)] == [None]
    assert set(result.extractions.values()) == {"rc"}


def test_an_unknown_extraction_is_refused(setup, genes, tmp_path):
    with pytest.raises(evaluate.EvaluateError, match="parasitics 'r' is neither c nor rc"):
        run_quietly(setup, genes, ["tt"], tmp_path / "evaluation", parasitics="r")
    assert not (tmp_path / "evaluation").exists()
    run = subprocess.run([sys.executable, "-m", "lodegrid_sizer.cli", "evaluate", str(DESIGN), "--parasitics", "cc",
                          "--folder", str(tmp_path / "evaluation")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2 and "invalid choice: 'cc'" in run.stderr


# bands against limits and margins

@pytest.mark.parametrize("row, value, band", [
    ("sfdr", 60.1, 0.17), ("pedestal_every_corner", 4.995, 0.010),
    # design review, finding 96
    ("stress", 3.626, 0.0046), ("hold_edge_order", 0.005, 0.011),
])
def test_a_band_makes_a_figure_near_its_limit_miss(setup, row, value, band):
    assert setup.margin(setup.rows[row], value) > 0
    assert setup.margin(setup.rows[row], value, band) < 0


def test_a_band_never_changes_a_margins_scale(setup):
    assert setup.margin(setup.rows["sfdr"], 66.0, 0.17) == pytest.approx((66 - 60.17) / 60, rel=1e-12)
    assert setup.margin(setup.rows["pedestal_every_corner"], 4.0, 0.010) == pytest.approx((4.99 - 4.0) / 5,
                                                                                          rel=1e-12)
    # a limit of 0 keeps its stated scale of 0.5 ns, not the band's 11 ps
    assert setup.margin(setup.rows["hold_edge_order"], 0.030, 0.011) == pytest.approx(0.038, rel=1e-9)


@pytest.mark.parametrize("row, bench, value, band", [
    ("sfdr", "sfdr", 60.1, 0.17), ("pedestal_every_corner", "pedestal", 4.995, 0.010),
])
def test_an_evaluation_with_capacitance_alone_holds_the_band(tmp_path, monkeypatch, extracted_block, genes, row,
                                                           bench, value, band):
    entries = [(name, "tt", [0.0]) for name in ("sfdr", "settling", "pedestal_every_corner")]
    entries = [(name, corner, [band] if name == row else differences) for name, corner, differences in entries]
    setup = evaluate.load_setup(design_with_bands(tmp_path, entries), CONFIG, ROOT)
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["change"] = {"tt": {row: value}}
    stand_in.save()
    guarded = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation", parasitics="c")
    assert not guarded.feasible
    assert guarded.reason.startswith(f"{row} misses at tt: {value:.4g}") and f"guard band {band:.4g}" in guarded.reason
    assert guarded.rows[row].band == band and guarded.rows[row].margin < 0
    plain = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation", parasitics="rc")
    assert plain.feasible, plain.reason
    assert plain.rows[row].band == 0.0 and plain.rows[row].margin > 0


def test_the_worst_corner_counts_each_corners_own_band(tmp_path, genes):
    entries = [("sfdr", "tt", [0.5]), ("sfdr", "ss_hot", [0.0])]
    setup = evaluate.load_setup(design_with_bands(tmp_path, entries), CONFIG, ROOT)
    for order in (["tt", "ss_hot"], ["ss_hot", "tt"]):
        result = evaluate.Evaluation(folder=tmp_path, genes={}, corners=order, parasitics="c",
                                     bands={("sfdr", "tt"): 0.5, ("sfdr", "ss_hot"): 0.0},
                                     extractions={"sfdr": "c"})
        # 66.2 dB at tt less its 0.5 dB band is worse than 66.0 dB at ss_hot
        evaluate.tabulate(setup, {("sfdr", "tt"): 66.2, ("sfdr", "ss_hot"): 66.0}, result)
        assert (result.rows["sfdr"].corner, result.rows["sfdr"].band) == ("tt", 0.5)
        assert result.rows["sfdr"].margin == pytest.approx((66.2 - 60.5) / 60)


def test_a_band_at_a_corner_that_has_none_is_refused(tmp_path, genes):
    entries = [(row, "tt", [0.0]) for row in ("sfdr", "settling", "pedestal_every_corner")]
    setup = evaluate.load_setup(design_with_bands(tmp_path, entries), CONFIG, ROOT)
    with pytest.raises(evaluate.EvaluateError, match="no guard band of sfdr at ss_hot"):
        run_quietly(setup, genes, ["tt", "ss_hot"], tmp_path / "evaluation", parasitics="c")
    assert not (tmp_path / "evaluation").exists()
    with pytest.raises(bands.BandError, match="no guard band of settling at ff_cold"):
        setup.bands.get("settling", "ff_cold")


# the bands' arithmetic

@pytest.mark.parametrize("row, capacitance, resistance, difference", [
    ("sfdr", 66.17, 66.0, 0.17), ("sfdr", 66.0, 66.17, -0.17),
    ("pedestal_every_corner", 3.990, 4.000, 0.010), ("pedestal_every_corner", 4.000, 3.990, -0.010),
])
def test_favourable_is_c_reading_better_than_rc(setup, row, capacitance, resistance, difference):
    assert bands.favourable(setup.rows[row], capacitance, resistance) == pytest.approx(difference)


@pytest.mark.parametrize("differences, band", [
    ([0.1, 0.3, -0.2], 0.3), ([0.3, 0.1, -0.2], 0.3), ([-0.2, 0.1, 0.3], 0.3), ([-0.1, -0.4], 0.0),
])
def test_a_band_is_the_greatest_favourable_difference_and_never_negative(differences, band):
    assert bands.band_value(differences) == band


@pytest.mark.parametrize("differences, message", [([], "at least one"), ([0.1, float("nan")], "not all finite")])
def test_a_band_of_no_figures_is_refused(differences, message):
    with pytest.raises(bands.BandError, match=message):
        bands.band_value(differences)


def test_a_row_with_both_limits_has_no_favourable_direction():
    row = config.Row("window", "settling.error_pct", min=1.0, max=3.0)
    with pytest.raises(bands.BandError, match="both a minimum and a maximum"):
        bands.favourable(row, 2.0, 2.1)


# the design file's block of bands

@pytest.mark.parametrize("change, message", [
    (('value = 0.17', 'value = -0.17'), "never negative"),
    (('value = 0.17', 'value = 0.2'), "its differences give 0.17"),
    (('run = "probe"\nsizings', 'run = "other"\nsizings'), "no \\[\\[band_run\\]\\] describes"),
    (('sizings = ["hand"]', 'sizings = ["hand", "lost"]'), "as many differences as sizings"),
    (('row = "sfdr"', 'row = "nokit"'), "names no row"),
    (('value = 0.17', 'value = "wide"'), "not a number"),
    (('[band_sizing."hand"]\n', '[band_sizing."hand"]\nnokit = { side = 40 }\n'), "names devices the design lacks"),
])
def test_a_garbled_band_is_refused(tmp_path, change, message):
    folder = design_with_bands(tmp_path, [("sfdr", "tt", [0.17])])
    path = folder / "design.toml"
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(evaluate.EvaluateError, match=message):
        evaluate.load_setup(folder, CONFIG, ROOT)


def test_a_band_given_twice_is_refused(tmp_path):
    folder = design_with_bands(tmp_path, [("sfdr", "tt", [0.17])])
    path = folder / "design.toml"
    text = path.read_text()
    block = text[text.index("[[band]]"):text.index('[band_sizing."hand"]')]
    path.write_text(text.replace(block, block + block))
    with pytest.raises(evaluate.EvaluateError, match="sfdr at tt is given twice"):
        evaluate.load_setup(folder, CONFIG, ROOT)


def test_a_raised_band_and_its_candidate_are_written_back(tmp_path, genes):
    folder = design_with_bands(tmp_path, [("sfdr", "tt", [0.17]), ("sfdr", "ss_hot", [0.05])])
    path = folder / "design.toml"
    above = path.read_text()[:path.read_text().index(bands.MARKER)]
    setup = evaluate.load_setup(folder, CONFIG, ROOT)
    candidate = copy.deepcopy(genes)
    candidate["msw"]["w"] = 44
    band = bands.raise_band(setup.design, setup.rows, "sfdr", "ss_hot", "final 1", candidate, 0.31,
                            "final check 1", "lodegrid-sizer search designs/track_hold")
    assert band.value == 0.31
    again = evaluate.load_setup(folder, CONFIG, ROOT)
    assert again.bands.get("sfdr", "ss_hot").value == 0.31
    assert again.bands.get("sfdr", "ss_hot").sizings == ["hand", "final 1"]
    assert again.bands.get("sfdr", "ss_hot").differences == [0.05, 0.31]
    assert again.bands.get("sfdr", "ss_hot").run == "final check 1"
    assert again.bands.get("sfdr", "tt").value == 0.17
    assert again.bands.sizings["final 1"]["msw"]["w"] == 44
    assert again.bands.runs["final check 1"]["command"] == "lodegrid-sizer search designs/track_hold"
    # everything above the block stays as it was
    assert path.read_text().startswith(above)
    # a smaller difference adds the candidate and keeps the band
    other = copy.deepcopy(genes)
    other["msw"]["w"] = 46
    assert bands.raise_band(again.design, again.rows, "sfdr", "tt", "final2", other, 0.02, "final check 2",
                            "lodegrid-sizer search").value == 0.17
    assert evaluate.load_setup(folder, CONFIG, ROOT).bands.get("sfdr", "tt").sizings == ["hand", "final2"]


def test_a_band_can_only_be_raised_where_one_was_measured(tmp_path, genes):
    setup = evaluate.load_setup(design_with_bands(tmp_path, [("sfdr", "tt", [0.17])]), CONFIG, ROOT)
    with pytest.raises(bands.BandError, match="no guard band of sfdr at ff_cold"):
        bands.raise_band(setup.design, setup.rows, "sfdr", "ff_cold", "final1", genes, 0.3, "run", "command")


# the drawn sizings

def test_drawn_sizings_lie_inside_the_ranges_and_repeat_with_the_seed(genes):
    found_design = design.load_design(DESIGN)
    span = {(name, gene): (value, value) for name, entry in genes.items() for gene, value in entry.items()}
    span[("msw", "w")] = (9, 60)
    span[("chold", "side")] = (320, 600)
    first = bands.draw_sizings(found_design, genes, span, 8, seed=1)
    assert first == bands.draw_sizings(found_design, genes, span, 8, seed=1)
    assert first != bands.draw_sizings(found_design, genes, span, 8, seed=2)
    assert all(9 <= sizing["msw"]["w"] <= 60 and 320 <= sizing["chold"]["side"] <= 600 for sizing in first)
    assert len({sizing["msw"]["w"] for sizing in first}) > 1
    assert all(sizing["mbg_n"] == genes["mbg_n"] for sizing in first)


def test_a_range_outside_the_bins_gives_up_after_its_count(genes):
    found_design = design.load_design(DESIGN)
    span = {(name, gene): (value, value) for name, entry in genes.items() for gene, value in entry.items()}
    span[("msw", "l")] = (2, 5)
    with pytest.raises(bands.BandError, match="no draw of 100 lies inside the model bins"):
        bands.draw_sizings(found_design, genes, span, 1, seed=1)


def test_the_design_files_bands_cover_the_search_corners():
    setup = evaluate.load_setup(DESIGN, CONFIG, ROOT)
    corners = setup.search_corners()
    assert corners[0] == "tt" and len(corners) > 1
    for row in setup.guarded_rows():
        for corner in corners:
            assert setup.bands.get(row, corner).value >= 0
            assert setup.bands.get(row, corner).run in setup.bands.runs


def test_a_spread_keeps_each_drawn_gene_near_the_hand_sizing_and_inside_its_range(genes):
    found_design = design.load_design(DESIGN)
    span = {(name, gene): (value, value) for name, entry in genes.items() for gene, value in entry.items()}
    span[("msw", "w")] = (9, 200)
    # the range stops short of the spread above the hand value of 460
    span[("cboost", "side")] = (90, 500)
    drawn = bands.draw_sizings(found_design, genes, span, 16, seed=3, spread=1.5)
    assert drawn == bands.draw_sizings(found_design, genes, span, 16, seed=3, spread=1.5)
    widths = [sizing["msw"]["w"] for sizing in drawn]
    sides = [sizing["cboost"]["side"] for sizing in drawn]
    assert all(34 <= value <= 75 for value in widths) and len(set(widths)) > 4
    assert all(307 <= value <= 500 for value in sides)
    assert any(value < 50 for value in widths) and any(value > 50 for value in widths)


def test_the_table_gives_each_rows_band_and_extraction(tmp_path, genes):
    entries = [("sfdr", "tt", [0.17]), ("settling", "tt", [0.0]), ("pedestal_every_corner", "tt", [0.01])]
    setup = evaluate.load_setup(design_with_bands(tmp_path, entries), CONFIG, ROOT)
    result = evaluate.Evaluation(folder=tmp_path, genes={}, corners=["tt"], parasitics="c",
                                 bands={(row, "tt"): differences[0] for row, _, differences in entries},
                                 extractions={"sfdr": "c", "settling": "c", "pedestal": "c", "stress": "rc"})
    evaluate.tabulate(setup, {("sfdr", "tt"): 66.0, ("settling", "tt"): 0.002, ("stress", "tt"): 3.4}, result)
    lines = {line.split()[0]: line for line in evaluate.table_text(setup, result).splitlines()[1:]}
    assert lines["sfdr"].split()[6:9] == ["0.17", "c", "+0.097"]
    assert lines["settling"].split()[6:8] == ["0", "c"]
    assert lines["stress"].split()[6:8] == ["-", "rc"]
