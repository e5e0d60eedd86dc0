"""lodegrid-sizer evaluate: margins, worst corners, failures and isolation, with a stand-in signoff
and with the real one."""

from concurrent.futures import ThreadPoolExecutor
import copy
import dataclasses
import json
import os
from pathlib import Path
import shutil
import subprocess
import sys
import threading

import pytest

from lodegrid_sizer import config, design, evaluate
from lodegrid_sizer.layout import cells

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "track_hold"
CONFIG = "signoff/track_hold.toml"

# the figures of the hand sizing at tt on its rc-extracted block, by bench
FIGURES = {
    "settling": {"settling": 0.001846},
    "pedestal": {"pedestal_every_corner": 3.949},
    "sfdr": {"sfdr": 77.674},
    "stress": {"stress": 3.3959, "junction_forward": 0.3308, "bot_release": 0.7829,
               "hold_edge_order": 0.1452, "track_coupling": 0.0239, "stress_held": 3.3959,
               "junction_forward_held": 0.3308, "bot_release_held": 0.7829},
}

STAND_IN = Path(__file__).resolve().parent / "stand_in_signoff.py"


@pytest.fixture(scope="module")
def setup():
    return evaluate.load_setup(DESIGN, CONFIG, ROOT)


@pytest.fixture(scope="module")
def genes():
    _, found, _ = design.load(DESIGN)
    return found


@pytest.fixture(scope="module")
def extracted_block(extraction):
    """The hand sizing's block, extracted with wire resistance by the real signoff."""
    copy, problem = extraction
    assert not problem, problem
    return copy / "build" / "extracted" / "track_hold.spice"


# views of each design and genes, drawn once by the real generators
VIEWS = {}
VIEWS_LOCK = threading.Lock()
WRITE_VIEWS = evaluate.write_views


def shared_views(setup, genes, folder, schematic, result, log):
    """write_views, whose files, steps and log lines are copied from the first evaluation of the same views."""
    key = (str(setup.design_dir), (setup.design_dir / "design.toml").read_text(), json.dumps(genes, sort_keys=True),
           schematic)
    with VIEWS_LOCK:
        if key not in VIEWS:
            lines, before = [], len(result.steps)

            def recorded(text):
                lines.append(text)
                log(text)

            WRITE_VIEWS(setup, genes, folder, schematic, result, recorded)
            files = {path.relative_to(folder): path.read_bytes() for path in folder.rglob("*")
                     if path.is_file() and path.name not in (evaluate.MARKER, "evaluation.log")}
            VIEWS[key] = (folder, files, result.steps[before:], lines)
            return
    first, files, steps, lines = VIEWS[key]
    for relative, data in files.items():
        path = folder / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        try:
            data = data.decode().replace(str(first), str(folder)).encode()
        except UnicodeDecodeError:
            pass
        path.write_bytes(data)
    result.steps += [dataclasses.replace(step, command=step.command.replace(str(first), str(folder)))
                     for step in steps]
    if not schematic:
        result.floorplan = evaluate.read_floorplan(folder / "layout.txt", setup.design.block)
    for line in lines:
        log(line)


class StandIn:
    """A signoff on PATH that writes what its plan says and logs every call.

    The netlist and layout generators take about 3 CPU-s an evaluation, so the views of each
    design and genes are drawn by the real generators once in a session and copied after that.
    """

    def __init__(self, tmp_path, monkeypatch, netlist):
        monkeypatch.setattr(evaluate, "write_views", shared_views)
        self.bin = tmp_path / "bin"
        self.bin.mkdir()
        script = self.bin / "signoff"
        script.write_text(f"#!{sys.executable}\nimport runpy\nrunpy.run_path({str(STAND_IN)!r}, run_name='__main__')\n")
        script.chmod(0o755)
        self.log = tmp_path / "calls.jsonl"
        self.path = tmp_path / "plan.json"
        self.plan = {"log": str(self.log), "figures": copy.deepcopy(FIGURES),
                     "extract": {"netlist": str(netlist)}, "sim": {"netlist": str(netlist), "status": "by_figures"}}
        monkeypatch.setenv("PATH", f"{self.bin}{os.pathsep}{os.environ['PATH']}")
        monkeypatch.setenv("STAND_IN_PLAN", str(self.path))
        self.save()

    def save(self):
        self.path.write_text(json.dumps(self.plan))

    def calls(self):
        """Each call's arguments; the folder that each ran in goes to self.folders."""
        if not self.log.exists():
            return []
        calls = [json.loads(line) for line in self.log.read_text().splitlines()]
        self.folders = [call[-1].removeprefix("cwd=") for call in calls]
        self.threads = [call[-2].removeprefix("threads=") for call in calls]
        return [call[:-2] for call in calls]


def run_quietly(setup, genes, corners, folder, **options):
    return evaluate.evaluate(setup, genes, corners, folder, progress=None, **options)


# margins and worst corners

@pytest.mark.parametrize("row, value, sign", [
    ("sfdr", 59.999, -1), ("sfdr", 60.001, 1),
    ("settling", 0.1001, -1), ("settling", 0.0999, 1),
    ("bot_release", -0.001, -1), ("bot_release", 0.001, 1),
    ("hold_edge_order", -0.0001, -1), ("hold_edge_order", 0.0001, 1),
])
def test_a_figure_just_past_a_limit_has_a_negative_margin(setup, row, value, sign):
    assert setup.margin(setup.rows[row], value) * sign > 0


def test_margins_by_hand(setup):
    # (66 - 60) / 60, (0.1 - 0.05) / 0.1, and 0.25 ns against the stated 0.5 ns scale
    assert setup.margin(setup.rows["sfdr"], 66.0) == pytest.approx(0.1, rel=1e-12)
    assert setup.margin(setup.rows["settling"], 0.05) == pytest.approx(0.5, rel=1e-12)
    assert setup.margin(setup.rows["bot_release"], 0.25) == pytest.approx(0.5, rel=1e-12)
    assert setup.margin(setup.rows["hold_edge_order"], -0.5) == pytest.approx(-1.0, rel=1e-12)


def test_a_row_with_both_limits_takes_the_nearer_one(setup):
    row = config.Row("window", "settling.error_pct", min=1.0, max=3.0)
    assert setup.margin(row, 2.5) == pytest.approx((3.0 - 2.5) / 3.0)
    assert setup.margin(row, 1.2) == pytest.approx((1.2 - 1.0) / 1.0)


@pytest.mark.parametrize("row, corners, values, worst, corner", [
    ("sfdr", ["tt", "ss_hot"], (70.0, 65.0), 65.0, "ss_hot"),
    ("sfdr", ["tt", "ss_hot"], (65.0, 70.0), 65.0, "tt"),
    ("stress", ["tt", "ff_cold"], (3.40, 3.50), 3.50, "ff_cold"),
    ("stress", ["tt", "ff_cold"], (3.50, 3.40), 3.50, "tt"),
])
def test_worst_corner_is_the_least_of_a_minimum_and_the_greatest_of_a_maximum(setup, tmp_path, row, corners,
                                                                             values, worst, corner):
    result = evaluate.Evaluation(folder=tmp_path, genes={}, corners=corners)
    evaluate.tabulate(setup, {(row, where): value for where, value in zip(corners, values)}, result)
    assert (result.rows[row].worst, result.rows[row].corner) == (worst, corner)


def test_smallest_margin_leaves_out_stretch_rows(setup, tmp_path):
    result = evaluate.Evaluation(folder=tmp_path, genes={}, corners=["tt"],
                                 floorplan={"area_um2": 12000.0, "width_um": 120.0, "height_um": 100.0})
    evaluate.tabulate(setup, {("sfdr", "tt"): 66.0}, result)
    assert result.rows["area_small"].margin < 0
    assert result.smallest_margin == pytest.approx(0.1)


def test_expected_rows_have_a_bench_figure_and_no_samples(setup):
    expected = setup.expected(["tt", "ss_hot"])
    assert set(expected) == {"sfdr", "settling", "stress", "pedestal_every_corner", "junction_forward",
                             "bot_release", "hold_edge_order", "track_coupling", "stress_held",
                             "junction_forward_held", "bot_release_held"}
    assert "pedestal" not in expected and "snr" not in expected
    assert all(at == ["tt", "ss_hot"] for at in expected.values())
    assert [row.name for row in setup.floorplan_rows()] == ["area", "area_small"]


# refusals before anything runs

def design_copy(tmp_path, extra="", drop=None):
    folder = tmp_path / "design"
    shutil.copytree(DESIGN, folder)
    path = folder / "design.toml"
    text = path.read_text()
    if drop:
        assert drop in text
        text = text.replace(drop, "")
    # extra lines go into the [evaluate] section, which other tables follow
    assert text.count("\n[evaluate]\n") == 1
    path.write_text(text.replace("\n[evaluate]\n", "\n[evaluate]\n" + extra))
    return folder


SCALE = "scale = { bot_release = 0.5, hold_edge_order = 0.5, bot_release_held = 0.5 }\n"


@pytest.mark.parametrize("drop, extra, message", [
    (SCALE, "", "row bot_release has a limit of 0"),
    (SCALE, SCALE.replace("hold_edge_order = 0.5", "hold_edge_order = 0"), "scale of hold_edge_order is 0"),
    ("seconds = { settling = 8.3, pedestal = 19.7, stress = 49.2, sfdr = 35.2 }\n",
     "seconds = { settling = 8.3, pedestal = 19.7, stress = 49.2 }\n", "seconds gives sfdr None"),
    ('benches = ["settling", "pedestal", "stress", "sfdr"]\n', 'benches = ["settling", "nokit"]\n',
     r"benches \['nokit'\] are not distinct benches"),
    ("", "speed = 1\n", "unknown keys"),
    (SCALE, SCALE.replace(" }", ", sfdr = 10 }"), "sfdr, whose limit is not 0"),
])
def test_a_garbled_evaluate_section_is_refused(tmp_path, drop, extra, message):
    with pytest.raises(evaluate.EvaluateError, match=message):
        evaluate.load_setup(design_copy(tmp_path, extra, drop), CONFIG, ROOT)


def test_a_configuration_without_the_view_variables_is_refused(tmp_path):
    (tmp_path / "signoff").mkdir()
    text = (ROOT / CONFIG).read_text().replace('gds = "build/gds"\n', "")
    (tmp_path / CONFIG).write_text(text)
    shutil.copy(ROOT / "signoff" / "track_hold.limits.toml", tmp_path / "signoff")
    with pytest.raises(evaluate.EvaluateError, match=r"no \[vars\] gds"):
        evaluate.load_setup(DESIGN, CONFIG, tmp_path)


@pytest.mark.parametrize("change, message", [
    (("msw", "w", 8), "outside the model bins"),
    (("msw", "l", 9), "outside the model bins"),
    (("chold", "side", 39), "outside"),
    (("msw", "w", 50.5), "not an integer grid count"),
    (("msw", "nf", True), "not an integer grid count"),
])
def test_a_gene_off_the_grid_or_outside_the_bins_is_refused_before_anything_runs(setup, genes, tmp_path,
                                                                               monkeypatch, change, message):
    stand_in = StandIn(tmp_path, monkeypatch, tmp_path / "none.spice")
    bad = copy.deepcopy(genes)
    device, gene, value = change
    bad[device][gene] = value
    with pytest.raises(evaluate.EvaluateError, match=message):
        run_quietly(setup, bad, ["tt"], tmp_path / "evaluation")
    assert not (tmp_path / "evaluation").exists()
    assert stand_in.calls() == []


@pytest.mark.parametrize("corners, message", [
    ([], "are not distinct corners"), (["tt", "nokit"], r"\['nokit'\]"), (["tt", "tt"], "not distinct"),
])
def test_an_unknown_or_repeated_corner_is_refused(setup, genes, tmp_path, corners, message):
    with pytest.raises(evaluate.EvaluateError, match=message):
        run_quietly(setup, genes, corners, tmp_path / "evaluation")


def test_a_folder_of_other_files_is_not_emptied(setup, genes, tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / "notes.txt").write_text("keep\n")
    with pytest.raises(evaluate.EvaluateError, match="not emptied"):
        run_quietly(setup, genes, ["tt"], folder)
    assert (folder / "notes.txt").read_text() == "keep\n"


def test_the_command_refuses_a_sizing_off_the_grid(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text((DESIGN / "sizing.toml").read_text().replace("msw = { w = 50,", "msw = { w = 50.5,"))
    run = subprocess.run([sys.executable, "-m", "lodegrid_sizer.cli", "evaluate", str(DESIGN), "--sizing",
                          str(sizing), "--folder", str(tmp_path / "evaluation")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert "msw.w = 50.5 is not an integer grid count" in run.stderr
    assert not (tmp_path / "evaluation").exists()


# failures with a stand-in signoff

def test_a_met_sizing_is_feasible_with_every_row(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    result = run_quietly(setup, genes, ["tt", "ss_hot"], tmp_path / "evaluation")
    assert result.feasible, result.reason
    assert set(result.rows) == set(setup.rows)
    assert result.rows["stress"].worst == 3.3959 and result.rows["area"].corner == "floorplan"
    # the floorplan of the generator's printout is the one that the area test compares with signoff's
    assert result.area_um2 == pytest.approx(cells.area_um2(DESIGN, "track_hold"), rel=1e-9)
    record = (tmp_path / "evaluation" / "evaluation.toml").read_text()
    assert "feasible = true" in record
    actions = [call[0] for call in stand_in.calls()]
    assert actions == ["extract", "sim"]
    sim = stand_in.calls()[1]
    assert sim[2:6] == setup.benches and "--samples" in sim and sim[sim.index("--samples") + 1] == "0"
    assert sim[sim.index("-j") + 1] == "1" and sim[sim.index("--corner") + 1] == "tt,ss_hot"


def test_a_signoff_that_exits_1_gives_an_infeasible_candidate(setup, genes, tmp_path, monkeypatch,
                                                             extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["extract"]["status"] = 1
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible
    assert "signoff extract exited 1" in result.reason
    stand_in.plan["extract"]["status"] = 0
    stand_in.plan["sim"]["status"] = 1
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible
    assert "signoff sim exited 1 though every row" in result.reason
    assert "infeasible" in (tmp_path / "evaluation" / "evaluation.log").read_text()


def test_a_signoff_that_crashes_gives_an_infeasible_candidate(setup, genes, tmp_path, monkeypatch,
                                                             extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["sim"]["status"] = 2
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible and "signoff sim exited 2" in result.reason


def test_a_signoff_that_passes_a_miss_is_not_believed(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["sim"]["status"] = 0
    stand_in.plan["change"] = {"tt": {"sfdr": 59.9}}
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible and "exited 0 though sfdr misses at tt" in result.reason


def test_a_stale_values_file_is_never_read(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    stale = tmp_path / "evaluation" / "signoff" / "all" / "spec" / "values.csv"
    assert stale.is_file()
    stand_in.plan["sim"]["write"] = False
    stand_in.plan["keep_out"] = True
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible
    assert "no " in result.reason and "values.csv" in result.reason


@pytest.mark.parametrize("garble, message", [
    ("row,where,value\nsfdr,tt,high\n", "not a number"),
    ("sfdr;tt;77\n", "no row, where and value columns"),
    ("", "no row, where and value columns"),
])
def test_a_garbled_values_file_is_refused(setup, genes, tmp_path, monkeypatch, extracted_block, garble, message):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["sim"]["garble"] = garble
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible and message in result.reason


def test_a_missing_expected_row_is_refused(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["drop"] = ["hold_edge_order"]
    stand_in.save()
    result = run_quietly(setup, genes, ["tt", "ff_cold"], tmp_path / "evaluation")
    assert not result.feasible
    assert "no figure for hold_edge_order at tt, hold_edge_order at ff_cold" in result.reason


def test_sizes_that_differ_from_the_genes_are_refused_before_any_simulation(setup, genes, tmp_path, monkeypatch,
                                                                          extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    other = copy.deepcopy(genes)
    other["mbot_gnd"]["nf"] = 2
    result = run_quietly(setup, other, ["tt"], tmp_path / "evaluation")
    assert not result.feasible
    assert "extraction/track_hold.spice differ from the genes: mbot_gnd.nf 2 read back as 3" in result.reason
    assert [call[0] for call in stand_in.calls()] == ["extract"]


def test_a_simulated_netlist_that_differs_is_refused(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(extracted_block.read_text().replace("w=2.5 l=0.5", "w=2.45 l=0.5"))
    stand_in.plan["sim"]["netlist"] = str(wrong)
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible
    assert "signoff/all/spec/settling/tt/cells.spice" in result.reason and "msw.w 50 read back as 49" in result.reason
    assert "sfdr" not in result.rows


def test_stop_early_runs_tt_first_cheapest_bench_first_and_stops_at_the_first_miss(
        setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["change"] = {"ss_hot": {"pedestal_every_corner": 5.01}}
    stand_in.plan["misses"] = [["pedestal_every_corner", "ss_hot"]]
    stand_in.save()
    result = run_quietly(setup, genes, ["ss_hot", "tt"], tmp_path / "evaluation", stop_early=True)
    sims = [(call[2], call[call.index("--corner") + 1]) for call in stand_in.calls() if call[0] == "sim"]
    assert sims == [("settling", "tt"), ("pedestal", "tt"), ("sfdr", "tt"), ("stress", "tt"),
                    ("settling", "ss_hot"), ("pedestal", "ss_hot")]
    assert not result.feasible
    assert result.reason.startswith("pedestal_every_corner misses at ss_hot: 5.01 mV")
    assert result.rows["pedestal_every_corner"].margin < 0


def test_stop_early_leaves_the_other_corners_after_a_miss_at_tt(setup, genes, tmp_path, monkeypatch,
                                                               extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["change"] = {"tt": {"settling": 0.11}}
    stand_in.plan["misses"] = [["settling", "tt"]]
    stand_in.save()
    result = run_quietly(setup, genes, ["tt", "ss_hot", "ff_cold"], tmp_path / "evaluation", stop_early=True)
    sims = [call for call in stand_in.calls() if call[0] == "sim"]
    assert len(sims) == 1 and sims[0][2] == "settling"
    assert "settling misses at tt" in result.reason
    assert "sfdr" not in result.rows


def test_eight_evaluations_share_no_file(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    folders = [tmp_path / f"evaluation{index}" for index in range(8)]
    with ThreadPoolExecutor(8) as pool:
        results = list(pool.map(lambda folder: run_quietly(setup, genes, ["tt"], folder), folders))
    assert all(result.feasible for result in results)
    calls = stand_in.calls()
    assert len(calls) == 16
    for call in calls:
        paths = [call[i + 1] for i in range(len(call) - 1) if call[i] in ("--out", "--to")]
        paths += [call[i + 1].split("=", 1)[1] for i in range(len(call) - 1) if call[i] == "-D"]
        owners = {folder for folder in folders for path in paths if Path(path).is_relative_to(folder)}
        assert len(owners) == 1 and all(any(Path(p).is_relative_to(o) for o in owners) for p in paths)
    outs = [call[call.index("--out") + 1] for call in calls]
    assert len(set(outs)) == len(outs)


# the real signoff, on the pytest-xdist worker of the other real simulations

def figures_of(values):
    return {key: float(f"{value:.4g}") for key, value in values.items()}


# the spec folder of CI's sign-off, which .ci/run makes before the tests
SIGNOFF_SPEC = ROOT / "build" / "signoff" / "track_hold" / "spec"


def simulated(run):
    """What a bench run simulated: its netlist, its header and its deck, without lines that name its folder."""
    texts = []
    for name in ("cells.spice", "header.spice", "run.sp", "stress.sp"):
        path = run / name
        if path.is_file():
            lines = path.read_text().splitlines()
            texts.append((name, [line for line in lines[1:] if not line.startswith(".include \"")]))
    return texts


def signoff_figures_of_the_same_runs(setup, evaluation):
    """The sign-off's figures at tt when it simulated exactly what the evaluation did, else None."""
    path = SIGNOFF_SPEC / "values.csv"
    if not path.is_file():
        return None
    for bench in setup.benches:
        ours = evaluation / "signoff" / "all" / "spec" / bench / "tt"
        theirs = SIGNOFF_SPEC / bench / "tt"
        if not simulated(ours) or simulated(ours) != simulated(theirs):
            return None
    return {key: value for key, value in config.read_values(path).items()
            if key[1] == "tt" and key[0] in setup.rows and setup.rows[key[0]].bench in setup.benches}


@pytest.mark.xdist_group("simulation")
def test_the_hand_sizing_gives_the_figures_of_a_second_signoff_sim(setup, genes, built_copy, tmp_path):
    """Evaluate at tt against signoff on the views that make build writes.

    CI signs off before the tests, so where the sign-off's runs at tt simulated exactly the netlists,
    headers and decks that the evaluation did, its figures are the second run; otherwise a second
    signoff sim of the same benches makes them.
    """
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert result.feasible, result.reason
    values = signoff_figures_of_the_same_runs(setup, tmp_path / "evaluation")
    if values is None:
        second = ["signoff", "sim", CONFIG, *setup.benches, "--corner", "tt", "--samples", "0", "-j", "4",
                  "--out", str(tmp_path / "second"), "-D", f"gds={built_copy / 'build' / 'gds'}",
                  "-D", f"netlists={built_copy / 'cells'}"]
        run = subprocess.run(second, cwd=ROOT, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
        values = config.read_values(tmp_path / "second" / "spec" / "values.csv")
    ours = {(name, "tt"): row.worst for name, row in result.rows.items() if row.corner == "tt"}
    # the sizer's expected rows are the rows that signoff judged for these benches
    assert set(ours) == set(values)
    assert figures_of(ours) == figures_of(values)


def test_the_sign_offs_figures_count_only_for_the_same_runs(setup, tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    monkeypatch.setattr(sys.modules[__name__], "SIGNOFF_SPEC", spec)
    evaluation = tmp_path / "evaluation"
    for bench in setup.benches:
        for folder in (spec / bench / "tt", evaluation / "signoff" / "all" / "spec" / bench / "tt"):
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("* cells\nM1 d g s b nfet w=2.5\n")
            (folder / "run.sp").write_text(f"* {folder}\n.include \"{folder}/cells.spice\"\n.tran 1n 1u\n")
    assert signoff_figures_of_the_same_runs(setup, evaluation) is None
    (spec / "values.csv").write_text("row,where,value\nsfdr,tt,77.6\nsfdr,ss_hot,71.2\npedestal,tt sample 1,3.9\n")
    assert signoff_figures_of_the_same_runs(setup, evaluation) == {("sfdr", "tt"): 77.6}
    # another netlist, deck or missing run is no second run
    (spec / "settling" / "tt" / "cells.spice").write_text("* cells\nM1 d g s b nfet w=2.45\n")
    assert signoff_figures_of_the_same_runs(setup, evaluation) is None
    (spec / "settling" / "tt" / "cells.spice").write_text("* cells\nM1 d g s b nfet w=2.5\n")
    (evaluation / "signoff" / "all" / "spec" / "sfdr" / "tt" / "run.sp").write_text("* deck\n.tran 1n 2u\n")
    assert signoff_figures_of_the_same_runs(setup, evaluation) is None
    shutil.rmtree(evaluation / "signoff" / "all" / "spec" / "stress")
    assert signoff_figures_of_the_same_runs(setup, evaluation) is None


@pytest.mark.xdist_group("simulation")
def test_eight_real_evaluations_at_once_read_back_their_own_sizes(genes, tmp_path):
    """Eight sizings with distinct switch widths, each through the command at once, settling at tt."""
    runs = []
    for index in range(8):
        sizing = tmp_path / f"sizing{index}.toml"
        other = copy.deepcopy(genes)
        other["msw"]["w"] = 44 + index
        sizing.write_text(design.sizing_text(design.load_design(DESIGN), other, f"msw w = {44 + index}"))
        command = [sys.executable, "-m", "lodegrid_sizer.cli", "evaluate", str(DESIGN), "--sizing", str(sizing),
                   "--corners", "tt", "--benches", "settling", "--folder", str(tmp_path / f"evaluation{index}")]
        runs.append(subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, env={**os.environ, "PYTHONPATH": str(ROOT)}))
    outputs = [run.communicate()[0] for run in runs]
    for index, (run, output) in enumerate(zip(runs, outputs)):
        assert run.returncode == 0, output[-3000:]
        folder = tmp_path / f"evaluation{index}"
        assert f"msw = {{ w = {44 + index}, l = 10, nf = 2 }}" in (folder / "sizing.toml").read_text()
        assert "feasible = true" in (folder / "evaluation.toml").read_text()
    errors = [float(line.split()[1]) for output in outputs for line in output.splitlines()
              if line.startswith("settling ")]
    assert len(errors) == 8 and len(set(errors)) > 1


def test_a_sizing_that_the_generator_refuses_is_infeasible(genes, tmp_path, monkeypatch, extracted_block):
    """No sizing inside the bins was found that the layout generator refuses: a draw of 400 random
    sizings across the bins (seed 5, a script outside the project) drew every block whole. So the
    real generator refuses the sizing on a copy of the design whose cbd sits in switch_core, a cell
    that then mixes isolated transistors and a MIM capacitor."""
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    folder = design_copy(tmp_path)
    text = (folder / "design.toml").read_text()
    old = 'nets = { top = "trk_bd", bottom = "vss" }\ncell = "track_hold"'
    assert old in text
    (folder / "design.toml").write_text(text.replace(old, old.replace('"track_hold"', '"switch_core"')))
    setup = evaluate.load_setup(folder, CONFIG, ROOT)
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible
    assert result.reason.startswith("the layout generator exited 2: lodegrid-sizer: error: "
                                    "no layout generator for cell switch_core")
    assert stand_in.calls() == []
    assert [step.name for step in result.steps] == ["netlist", "layout"]


def test_a_crash_of_the_evaluation_is_infeasible_with_its_traceback(setup, genes, tmp_path, monkeypatch,
                                                                  extracted_block):
    StandIn(tmp_path, monkeypatch, extracted_block)

    def broken(*args):
        raise OSError("disk full")

    monkeypatch.setattr(evaluate, "read_back", broken)
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible and result.reason.startswith("the evaluation crashed: OSError: disk full")
    assert "Traceback" in (tmp_path / "evaluation" / "crash.log").read_text()
    assert "feasible = false" in (tmp_path / "evaluation" / "evaluation.toml").read_text()


@pytest.mark.parametrize("name", ["with space", "quote'd", "dollar$netlists", "semi;colon"])
def test_a_folder_that_a_command_line_would_split_is_refused(setup, genes, tmp_path, name):
    with pytest.raises(evaluate.EvaluateError, match="unquoted into the stress bench's command line"):
        run_quietly(setup, genes, ["tt"], tmp_path / name)
    assert not (tmp_path / name).exists()


def test_a_folder_in_use_by_another_evaluation_is_refused_and_kept(setup, genes, tmp_path, monkeypatch,
                                                                  extracted_block):
    StandIn(tmp_path, monkeypatch, extracted_block)
    folder = tmp_path / "evaluation"
    lock = evaluate.prepare(folder)
    (folder / "sizing.toml").write_text("the other evaluation's\n")
    try:
        with pytest.raises(evaluate.EvaluateError, match=f"in use by another evaluation \\(process {os.getpid()}\\)"):
            run_quietly(setup, genes, ["tt"], folder)
        assert (folder / "sizing.toml").read_text() == "the other evaluation's\n"
    finally:
        lock.close()
    assert run_quietly(setup, genes, ["tt"], folder).feasible


def test_two_sizings_of_one_name_get_their_own_default_folders(setup, tmp_path):
    first = evaluate.default_folder(setup, ROOT / "build" / "a" / "sizing.toml")
    second = evaluate.default_folder(setup, ROOT / "build" / "b" / "sizing.toml")
    outside = evaluate.default_folder(setup, tmp_path / "sizing.toml")
    assert first == ROOT / "build" / "track_hold" / "evaluate" / "build_a_sizing"
    assert len({first, second, outside}) == 3
    assert evaluate.default_folder(setup, DESIGN / "sizing.toml").name == "designs_track_hold_sizing"


def test_stop_early_with_every_row_met_runs_every_bench_at_every_corner(setup, genes, tmp_path, monkeypatch,
                                                                        extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    result = run_quietly(setup, genes, ["ff_cold", "tt", "ss_hot"], tmp_path / "evaluation", stop_early=True)
    assert result.feasible, result.reason
    sims = [(call[2], call[call.index("--corner") + 1]) for call in stand_in.calls() if call[0] == "sim"]
    cheapest = ["settling", "pedestal", "sfdr", "stress"]
    assert sims == [(bench, "tt") for bench in cheapest] + [(bench, "ff_cold,ss_hot") for bench in cheapest]
    assert all(set(row.figures) == {"tt", "ff_cold", "ss_hot"} for name, row in result.rows.items()
               if row.corner != "floorplan")


def changed_row(setup, name, **limits):
    rows = dict(setup.rows)
    rows[name] = dataclasses.replace(rows[name], **limits)
    return dataclasses.replace(setup, rows=rows)


@pytest.mark.parametrize("stop_early", [False, True])
def test_an_area_miss_stops_before_any_simulation(setup, genes, tmp_path, monkeypatch, extracted_block,
                                                  stop_early):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    # the hand sizing's floorplan is 2286.525 um2
    tight = changed_row(setup, "area", max=2286.5)
    result = run_quietly(tight, genes, ["tt", "ss_hot"], tmp_path / "evaluation", stop_early=stop_early)
    assert not result.feasible and result.reason == "area misses: floorplan 2286.5 um2 (≤ 2286.5)"
    assert stand_in.calls() == []
    assert result.rows["area"].margin < 0
    roomy = changed_row(setup, "area", max=2286.6)
    assert run_quietly(roomy, genes, ["tt"], tmp_path / "evaluation", stop_early=stop_early).feasible


def test_signoff_runs_from_the_projects_root_with_both_views_and_one_thread(setup, genes, tmp_path, monkeypatch,
                                                            extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "evaluation"
    assert run_quietly(setup, genes, ["tt"], folder).feasible
    calls = stand_in.calls()
    assert stand_in.folders == [str(ROOT)] * len(calls)
    assert stand_in.threads == ["1"] * len(calls)
    for call in calls:
        views = [call[i + 1] for i in range(len(call) - 1) if call[i] == "-D"]
        assert views == [f"gds={folder / 'gds'}", f"netlists={folder / 'netlists'}"]


def test_the_cpu_of_signoffs_children_is_counted(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["burn"] = True
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    # 0.3 CPU-s in the child, and the stand-in's own start; a count twice over would reach 0.6 s
    assert all(0.3 <= step.cpu < 0.6 for step in result.steps if step.name in ("extraction", "all"))


def test_a_row_that_names_fewer_corners_is_judged_at_those_alone(setup, genes, tmp_path, monkeypatch,
                                                                extracted_block):
    """signoff judges every row at every corner it is given, so it exits 1 for a miss where the row
    does not apply."""
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["change"] = {"ss_hot": {"settling": 0.2}}
    stand_in.plan["misses"] = [["settling", "ss_hot"]]
    stand_in.save()
    typical = changed_row(setup, "settling", corners=("tt",))
    result = run_quietly(typical, genes, ["tt", "ss_hot"], tmp_path / "evaluation")
    assert result.feasible, result.reason
    assert result.rows["settling"].figures == {"tt": 0.001846}
    result = run_quietly(setup, genes, ["tt", "ss_hot"], tmp_path / "evaluation")
    assert not result.feasible and result.reason.startswith("settling misses at ss_hot: 0.2 %")


def test_a_values_file_that_is_not_text_is_refused(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["sim"]["garble_hex"] = "726f772c77686572652c76616c75650aff fe 00 81".replace(" ", "")
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible and "cannot be read as a table" in result.reason
    assert "feasible = false" in (tmp_path / "evaluation" / "evaluation.toml").read_text()


def test_a_block_figure_that_no_floorplan_gives_is_refused(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "track_hold.limits.toml", tmp_path / "signoff")
    extra = '\n[[spec]]\nname = "wiring"\nfigure = "track_hold.wiring_ff"\nmax = 100\n'
    (tmp_path / CONFIG).write_text((ROOT / CONFIG).read_text() + extra)
    with pytest.raises(evaluate.EvaluateError, match="floorplan gives only area_um2, width_um, height_um"):
        evaluate.load_setup(DESIGN, CONFIG, tmp_path)
    extra = '\n[[spec]]\nname = "width"\nfigure = "track_hold.width_um"\nmax = 100\nunit = "um"\n'
    (tmp_path / CONFIG).write_text((ROOT / CONFIG).read_text() + extra)
    assert evaluate.load_setup(DESIGN, CONFIG, tmp_path).rows["width"].bench == "track_hold"


def test_the_floorplan_figures_come_from_the_generators_printout(tmp_path, setup):
    printout = tmp_path / "layout.txt"
    printout.write_text("wrote x.gds\nfloorplan track_hold width_um=60.5000 height_um=37.7938\n")
    floorplan = evaluate.read_floorplan(printout, "track_hold")
    assert floorplan == {"area_um2": pytest.approx(60.5 * 37.7938), "width_um": 60.5, "height_um": 37.7938}
    for text in ("wrote x.gds\n", "floorplan track_hold width_um=60.5\n", "floorplan track_hold width_um=a height_um=1\n",
                 "floorplan track_hold width_um=0 height_um=1\n"):
        printout.write_text(text)
        with pytest.raises(evaluate.Infeasible):
            evaluate.read_floorplan(printout, "track_hold")


def test_a_folder_that_cannot_be_made_is_refused_with_a_message(setup, genes):
    with pytest.raises(evaluate.EvaluateError, match="cannot be made or read"):
        run_quietly(setup, genes, ["tt"], Path("/dev/null/evaluation"))


def test_the_table_tells_rows_without_a_figure_from_rows_not_run(setup, genes, tmp_path, monkeypatch,
                                                                extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["change"] = {"tt": {"settling": 0.11}}
    stand_in.plan["misses"] = [["settling", "tt"]]
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation", stop_early=True)
    text = evaluate.table_text(setup, result)
    assert "miss" in [line for line in text.splitlines() if line.startswith("settling")][0]
    assert "not run" in [line for line in text.splitlines() if line.startswith("sfdr")][0]
    stand_in.plan["change"] = {}
    stand_in.plan["drop"] = ["sfdr"]
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    text = evaluate.table_text(setup, result)
    assert "no figure" in [line for line in text.splitlines() if line.startswith("sfdr")][0]


def test_a_sizing_that_is_a_folder_is_named_so(tmp_path):
    run = subprocess.run([sys.executable, "-m", "lodegrid_sizer.cli", "evaluate", str(DESIGN), "--sizing",
                          str(tmp_path), "--folder", str(tmp_path / "evaluation")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2 and f"sizing file {tmp_path} is a folder, not a file" in run.stderr


def test_a_stretch_row_that_misses_gates_nothing(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    stand_in.plan["change"] = {"tt": {"track_coupling": 0.2}}
    stand_in.save()
    stretched = changed_row(setup, "track_coupling", stretch=True)
    result = run_quietly(stretched, genes, ["tt", "ss_hot"], tmp_path / "evaluation", stop_early=True)
    assert result.feasible, result.reason
    assert result.rows["track_coupling"].margin == pytest.approx(-1.0)
    assert result.smallest_margin > 0
    assert len([call for call in stand_in.calls() if call[0] == "sim"]) == 8


def test_a_design_named_from_another_folder_reaches_the_generators(monkeypatch):
    monkeypatch.chdir(ROOT / "designs")
    setup = evaluate.load_setup("track_hold", CONFIG, ROOT)
    assert setup.design_dir == DESIGN
