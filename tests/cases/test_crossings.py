"""The list of crossings of the operating range and the table of their figures."""

import argparse
import os
import textwrap

import pytest

from lodegrid_sizer import config, crossings

# Counted without the code: 5 processes x 2 temperatures x 2 supplies x 2 passive corners = 40 combinations.
# Of the corners of signoff/track_hold.toml, these are such combinations (tt, sf and fs sit
# at 27 C and 3.3 V with nominal passives and are none): the two locked extremes, the first
# own corner, and the twelve crossings kept by the crossings study.
HAND_CORNERS_ON_THE_GRID = {
    "ss_hot", "ff_cold", "ff_cold_caplow",
    "ss_hot_3v465_low", "ss_cold_3v465_low", "ss_hot_3v465_high", "ss_cold_3v465_high",
    "fs_hot_3v465_low", "fs_cold_3v465_low", "fs_hot_3v465_high", "fs_cold_3v465_high",
    "sf_hot_3v465_high", "ff_hot_3v465_low", "tt_hot_3v465_low", "sf_hot_3v465_low"}
HAND_COUNT = 40 - len(HAND_CORNERS_ON_THE_GRID)

LOCKED = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.135
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.465
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "swing"
figure = "ac.swing_v"
max = 3.0
unit = "V"

[[spec]]
name = "offset"
figure = "ac.offset_mv"
max = 5
samples = 10

[[spec]]
name = "area"
figure = "amp.area_um2"
max = 100
"""

OWN = """
include = "limits.toml"

[[bench]]
name = "ac"
deck = "ac.sp"
"""


def project(tmp_path, own_extra="", locked_extra=""):
    (tmp_path / "limits.toml").write_text(LOCKED + locked_extra)
    (tmp_path / "own.toml").write_text(OWN + own_extra)
    return tmp_path


def listed(root, config="own.toml"):
    return crossings.crossings(crossings.corners(crossings.load(config, root)))


def test_project_crossings_against_a_hand_count(root):
    tables = crossings.load("signoff/track_hold.toml", root)
    known = crossings.corners(tables)
    points = crossings.crossings(known)
    assert len(points) == HAND_COUNT
    on_grid = {c.name for c in known if any(c.same_point(p) for p in crossings.crossings([]))}
    assert on_grid == HAND_CORNERS_ON_THE_GRID
    assert len({p.name for p in points}) == len(points)


def test_fixture_counts(tmp_path):
    root = project(tmp_path)
    points = listed(root)
    # 40 less ss_hot and ff_cold
    assert len(points) == 38
    assert "ss_cold_3v465_low" in {p.name for p in points}
    assert "ff_cold_3v465_high" not in {p.name for p in points}


def test_a_kept_corner_leaves_the_list(tmp_path):
    kept = ('\n[[corner]]\nname = "kept"\nprocess = "ss"\nvdd = 3.4650000001\ntemp = -40\n'
            'res = "low"\ncap = "low"\n')
    points = listed(project(tmp_path, own_extra=kept))
    assert len(points) == 37
    assert "ss_cold_3v465_low" not in {p.name for p in points}


@pytest.mark.parametrize("corner", [
    # differs from a crossing in one key each, so it takes none away
    '[[corner]]\nname = "c1"\nprocess = "ss"\nvdd = 3.46\ntemp = -40\nres = "low"\ncap = "low"\n',
    '[[corner]]\nname = "c1"\nprocess = "ss"\nvdd = 3.465\ntemp = -39\nres = "low"\ncap = "low"\n',
    '[[corner]]\nname = "c1"\nprocess = "ss"\nvdd = 3.465\ntemp = -40\nres = "low"\ncap = "high"\n',
    '[[corner]]\nname = "c1"\nprocess = "ss"\nvdd = 3.465\ntemp = -40\n',
])
def test_a_corner_just_off_the_grid_takes_nothing_away(tmp_path, corner):
    assert len(listed(project(tmp_path, own_extra="\n" + corner))) == 38


@pytest.mark.parametrize("extra, message", [
    ('\n[[corner]]\nname = "bad"\nprocess = "ss"\ntemp = -40\n', "corner bad cannot be read"),
    ('\n[[corner]]\nname = "bad"\nprocess = "ss"\nvdd = "high"\ntemp = -40\n', "corner bad cannot be read"),
    ('\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n', "corner names repeat"),
    ("\n[[corner\n", "own.toml"),
])
def test_garbled_corner_fails(tmp_path, extra, message):
    with pytest.raises(config.ConfigError, match=message):
        listed(project(tmp_path, own_extra=extra))


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_is_least_for_a_minimum_and_greatest_for_a_maximum(order):
    values = dict(zip(("a", "b"), order))
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    assert crossings.worst_of({"name": "r", "min": 0}, values) == (low, min(order))
    assert crossings.worst_of({"name": "r", "max": 9}, values) == (high, max(order))


def test_worst_of_nothing_fails():
    with pytest.raises(crossings.CrossingError, match="no value"):
        crossings.worst_of({"name": "r", "max": 1}, {})


def fake_run(root, gain_at=None, drop=None):
    """A finished run in root/out: every row at every corner, with gain_at overriding gain."""
    out = root / "out"
    out.mkdir()
    tables = crossings.load("own.toml", root)
    known = crossings.corners(tables)
    points = crossings.crossings(known)
    (out / "crossings.toml").write_text(crossings.configuration("own.toml", points, "own"))
    lines = ["row,where,value,unit,netlist"]
    for corner in [c.name for c in known] + [p.name for p in points]:
        for row, value in (("gain", 60.0), ("swing", 2.0)):
            if (row, corner) == drop:
                continue
            value = (gain_at or {}).get(corner, value) if row == "gain" else value
            lines.append(f"{row},{corner},{value},x,layout")
    (out / "ac.csv").write_text("\n".join(lines) + "\n")
    (out / "run.toml").write_text(textwrap.dedent("""\
        commit = "abc1234"
        started = "2026-12-25T10:00:00"
        finished = "2026-12-25T10:30:00"
        [benches.ac]
        seconds = 10.0
        command = "signoff sim out/crossings.toml ac"
        """))
    return argparse.Namespace(root=str(root), out="out", write=str(root / "table.md"))


def test_report_marks_a_value_just_past_the_limit(tmp_path):
    root = project(tmp_path)
    args = fake_run(root, gain_at={"ss_cold_3v465_low": 49.99, "fs_hot_3v465_high": 50.0})
    crossings.report(args)
    text = (root / "table.md").read_text()
    assert "| ss_cold_3v465_low | ss | -40 | 3.465 | low | **49.99 miss** | 2 |" in text
    assert "| fs_hot_3v465_high | fs | 125 | 3.465 | high | 50 | 2 |" in text
    # worst at a crossing beside the worst at a corner, and the count of misses
    assert "| gain | 49.99 | ss_cold_3v465_low | 60 | tt | 1 |" in text
    # a samples row and an area row are left out
    assert "offset" not in text and "area" not in text
    assert "abc1234" in text and "38 crossings and 3 sign-off corners" in text


def test_report_without_a_value_fails(tmp_path):
    root = project(tmp_path)
    args = fake_run(root, drop=("swing", "tt_hot_3v135_low"))
    with pytest.raises(crossings.CrossingError, match="no value for swing at tt_hot_3v135_low"):
        crossings.report(args)


def test_report_of_a_stale_run_fails(tmp_path):
    root = project(tmp_path)
    args = fake_run(root)
    kept = '\n[[corner]]\nname = "kept"\nprocess = "ss"\nvdd = 3.465\ntemp = -40\nres = "low"\ncap = "low"\n'
    (root / "own.toml").write_text(OWN + kept)
    with pytest.raises(crossings.CrossingError, match="does not hold the crossings"):
        crossings.report(args)


def fake_signoff(tmp_path, monkeypatch, body):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def run_args(root):
    return argparse.Namespace(root=str(root), config="own.toml", out="out", bench=None, schematic=False)


def test_a_bench_that_leaves_no_table_fails(tmp_path, monkeypatch):
    root = project(tmp_path)
    # a stale table of an earlier run stands where signoff writes
    stale = root / "build" / "signoff" / "own.sim.ac" / "spec" / "values.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("row,where,value\ngain,tt,60\n")
    fake_signoff(tmp_path, monkeypatch, "echo crashed; exit 1\n")
    with pytest.raises(crossings.CrossingError, match="ac: signoff sim exited 1"):
        crossings.run(run_args(root))
    assert not (root / "out" / "ac.csv").exists()


def test_a_bench_run_is_kept_with_its_table(tmp_path, monkeypatch):
    root = project(tmp_path)
    table = root / "build" / "signoff" / "own.sim.ac" / "spec" / "values.csv"
    fake_signoff(tmp_path, monkeypatch,
                 f'mkdir -p {table.parent}\nprintf "row,where,value\\ngain,tt,61\\n" > {table}\n')
    crossings.run(run_args(root))
    assert (root / "out" / "ac.csv").read_text() == "row,where,value\ngain,tt,61\n"
    assert 'command = "signoff sim out/crossings.toml ac"' in (root / "out" / "run.toml").read_text()
    assert (root / "out" / "crossings.toml").read_text().count("[[corner]]") == 38
