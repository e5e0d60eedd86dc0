"""lodegrid-sizer evaluate: margins, worst corners, failures and isolation, with a stand-in signoff
and with the real one."""

from concurrent.futures import ThreadPoolExecutor
import copy
import json
import os
from pathlib import Path
import shutil
import subprocess
import sys
import textwrap

import pytest

from lodegrid_sizer import config, design, evaluate

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "track_hold"
CONFIG = "signoff/track_hold.toml"

# the figures of the hand sizing at tt on its rc-extracted block, by bench
FIGURES = {
    "settling": {"settling": 0.001846},
    "pedestal": {"pedestal_every_corner": 3.949},
    "sfdr": {"sfdr": 77.674},
    "stress": {"stress": 3.3959, "junction_forward": 0.3308, "bot_release": 0.7829,
               "hold_edge_order": 0.1452, "track_coupling": 0.0239},
}

STAND_IN = textwrap.dedent('''\
    import json, os, shutil, sys
    from pathlib import Path

    # A stand-in for signoff: it runs nothing and writes what its plan says.
    plan = json.loads(Path(os.environ["STAND_IN_PLAN"]).read_text())
    args = sys.argv[1:]
    with open(plan["log"], "a") as handle:
        handle.write(json.dumps(args) + "\\n")
    options = {args[i]: args[i + 1] for i in range(len(args) - 1) if args[i] in ("--out", "--to", "--corner")}
    action = args[0]
    out = Path(options["--out"])
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    step = plan.get(action, {})
    if action == "extract":
        if step.get("netlist"):
            Path(options["--to"]).mkdir(parents=True, exist_ok=True)
            shutil.copy(step["netlist"], Path(options["--to"]) / "track_hold.spice")
        sys.exit(step.get("status", 0))
    benches = []
    for arg in args[2:]:
        if arg.startswith("-"):
            break
        benches.append(arg)
    corners = options["--corner"].split(",")
    lines = ["row,where,value,unit,netlist"]
    missed = False
    for bench in benches:
        for corner in corners:
            run = out / "spec" / bench / corner
            run.mkdir(parents=True)
            if step.get("netlist"):
                shutil.copy(step["netlist"], run / "cells.spice")
            figures = dict(plan["figures"][bench])
            change = plan.get("change", {}).get(corner, {})
            figures.update({row: value for row, value in change.items() if row in figures})
            for row, value in figures.items():
                if row not in plan.get("drop", []):
                    missed = missed or [row, corner] in plan.get("misses", [])
                    lines.append(f"{row},{corner},{value},,layout")
    if step.get("write", True):
        text = "\\n".join(lines) + "\\n"
        (out / "spec" / "values.csv").write_text(step.get("garble", text))
    status = step.get("status", 0)
    if status == "by_figures":
        status = 1 if missed else 0
    sys.exit(status)
''')


@pytest.fixture(scope="module")
def setup():
    return evaluate.load_setup(DESIGN, CONFIG, ROOT)


@pytest.fixture(scope="module")
def genes():
    _, found, _ = design.load(DESIGN)
    return found


@pytest.fixture(scope="module")
def extracted_block(built_copy, tmp_path_factory):
    """The hand sizing's block, extracted with wire resistance by the real signoff."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the block cannot be extracted")
    out = tmp_path_factory.mktemp("extracted")
    run = subprocess.run(["signoff", "extract", CONFIG, "track_hold", "--out", str(out / "signoff"),
                          "--to", str(out), "-D", f"gds={built_copy / 'build' / 'gds'}",
                          "-D", f"netlists={built_copy / 'cells'}"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return out / "track_hold.spice"


class StandIn:
    """A signoff on PATH that writes what its plan says and logs every call."""

    def __init__(self, tmp_path, monkeypatch, netlist):
        self.bin = tmp_path / "bin"
        self.bin.mkdir()
        script = self.bin / "signoff"
        script.write_text(f"#!{sys.executable}\n" + STAND_IN)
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
        if not self.log.exists():
            return []
        return [json.loads(line) for line in self.log.read_text().splitlines()]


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


@pytest.mark.parametrize("order", [(70.0, 65.0), (65.0, 70.0)])
def test_worst_corner_of_a_minimum_is_the_least(setup, order, tmp_path):
    result = evaluate.Evaluation(folder=tmp_path, genes={}, corners=["tt", "ss_hot"])
    evaluate.tabulate(setup, {("sfdr", "tt"): order[0], ("sfdr", "ss_hot"): order[1]}, result)
    assert result.rows["sfdr"].worst == 65.0
    assert result.rows["sfdr"].corner == ("ss_hot" if order[1] == 65.0 else "tt")


@pytest.mark.parametrize("order", [(3.40, 3.50), (3.50, 3.40)])
def test_worst_corner_of_a_maximum_is_the_greatest(setup, order, tmp_path):
    result = evaluate.Evaluation(folder=tmp_path, genes={}, corners=["tt", "ff_cold"])
    evaluate.tabulate(setup, {("stress", "tt"): order[0], ("stress", "ff_cold"): order[1]}, result)
    assert result.rows["stress"].worst == 3.50
    assert result.rows["stress"].corner == ("ff_cold" if order[1] == 3.50 else "tt")


def test_smallest_margin_leaves_out_stretch_rows(setup, tmp_path):
    result = evaluate.Evaluation(folder=tmp_path, genes={}, corners=["tt"], area_um2=12000.0)
    evaluate.tabulate(setup, {("sfdr", "tt"): 66.0}, result)
    assert result.rows["area_small"].margin < 0
    assert result.smallest_margin == pytest.approx(0.1)


def test_expected_rows_have_a_bench_figure_and_no_samples(setup):
    expected = setup.expected(["tt", "ss_hot"])
    assert set(expected) == {"sfdr", "settling", "stress", "pedestal_every_corner", "junction_forward",
                             "bot_release", "hold_edge_order", "track_coupling"}
    assert "pedestal" not in expected and "snr" not in expected
    assert all(at == ["tt", "ss_hot"] for at in expected.values())
    assert [row.name for row in setup.area_rows()] == ["area", "area_small"]


# refusals before anything runs

def design_copy(tmp_path, extra="", drop=None):
    folder = tmp_path / "design"
    shutil.copytree(DESIGN, folder)
    path = folder / "design.toml"
    text = path.read_text()
    if drop:
        assert drop in text
        text = text.replace(drop, "")
    path.write_text(text + extra)
    return folder


@pytest.mark.parametrize("drop, extra, message", [
    ("scale = { bot_release = 0.5, hold_edge_order = 0.5 }\n", "", "row bot_release has a limit of 0"),
    ("scale = { bot_release = 0.5, hold_edge_order = 0.5 }\n", "scale = { bot_release = 0.5, hold_edge_order = 0 }\n",
     "scale of hold_edge_order is 0"),
    ("seconds = { settling = 8, pedestal = 19, stress = 58, sfdr = 34 }\n",
     "seconds = { settling = 8, pedestal = 19, stress = 58 }\n", "seconds gives sfdr None"),
    ('benches = ["settling", "pedestal", "stress", "sfdr"]\n', 'benches = ["settling", "nokit"]\n',
     r"benches \['nokit'\] are not distinct benches"),
    ("", "speed = 1\n", "unknown keys"),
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


def test_sizes_that_differ_from_the_genes_are_refused(setup, genes, tmp_path, monkeypatch, extracted_block):
    StandIn(tmp_path, monkeypatch, extracted_block)
    other = copy.deepcopy(genes)
    other["mbot_gnd"]["nf"] = 2
    result = run_quietly(setup, other, ["tt"], tmp_path / "evaluation")
    assert not result.feasible
    assert "differ from the genes: mbot_gnd.nf 2 read back as 3" in result.reason


def test_a_simulated_netlist_that_differs_is_refused(setup, genes, tmp_path, monkeypatch, extracted_block):
    stand_in = StandIn(tmp_path, monkeypatch, extracted_block)
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(extracted_block.read_text().replace("w=2.5 l=0.5", "w=2.45 l=0.5"))
    stand_in.plan["sim"]["netlist"] = str(wrong)
    stand_in.save()
    result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
    assert not result.feasible
    assert "signoff/all/spec/settling/tt/cells.spice" in result.reason and "msw.w 50 read back as 49" in result.reason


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


# the real signoff

def figures_of(values):
    return {key: float(f"{value:.4g}") for key, value in values.items()}


def test_the_hand_sizing_gives_the_figures_of_a_second_signoff_sim(setup, genes, built_copy, tmp_path):
    """Evaluate at tt against signoff sim of the same benches on the views that make build writes."""
    second = ["signoff", "sim", CONFIG, *setup.benches, "--corner", "tt", "--samples", "0", "-j", "4",
              "--out", str(tmp_path / "second"), "-D", f"gds={built_copy / 'build' / 'gds'}",
              "-D", f"netlists={built_copy / 'cells'}"]
    with ThreadPoolExecutor(2) as pool:
        other = pool.submit(subprocess.run, second, cwd=ROOT, capture_output=True, text=True)
        result = run_quietly(setup, genes, ["tt"], tmp_path / "evaluation")
        run = other.result()
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert result.feasible, result.reason
    values = config.read_values(tmp_path / "second" / "spec" / "values.csv")
    ours = {(name, "tt"): row.worst for name, row in result.rows.items() if row.corner == "tt"}
    # the sizer's expected rows are the rows that signoff judged for these benches
    assert set(ours) == set(values)
    assert figures_of(ours) == figures_of(values)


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
