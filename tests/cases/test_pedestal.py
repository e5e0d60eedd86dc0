import argparse
from pathlib import Path
import tomllib

import numpy as np
import pytest

from lodegrid_sizer.measure import MeasureError, pedestal, waves
from lodegrid_sizer.measure.__main__ import main

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 100e-9
VDD = 3.3
NS = 1e-9
LEVELS = 0.9 + 0.1875 * np.arange(9)
NAMES = ["time", "v(vout)", "v(vin)", "v(clk)", "v(xdut.gate)", "v(xdut.body)", "v(xdut.trk_bd)"]
# the gate starts to fall 0.1 ns after the hold edge, from vout + 3 V to ground
GATE_START = 0.1 * NS
GATE_SWING = 3.0
# the body falls from 0.5 ns over 2 ns; trk_bd rises from 1 ns over 3 ns
BODY = (0.5 * NS, 2.0 * NS)
BODY_OFF = (1.0 * NS, 3.0 * NS)


def limit(row, bound):
    with open(ROOT / "signoff" / "track_hold.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return next(s[bound] for s in specs if s["name"] == row)


def ramp(time, start, length):
    return np.clip((time - start) / length, 0, 1)


def bench(pedestals, drifts=None, slopes=None, body=BODY, body_off=BODY_OFF, levels=LEVELS, changes=None,
          kick=0.01, stop=3.62e-6, recovery=2 * NS):
    """Synthetic pedestal bench: clk, vin levels, and a switch with the given pedestal per level.

    Level j starts at changes[j] (the deck's 460 ns + 400 ns (j - 1) by default) and its n-th
    hold has vout - vin = pedestals[j] + n drifts[j]. The gate falls at slopes[j] V/s.
    vin dips by kick just after every clock edge and is back recovery later.
    """
    count = len(levels)
    drifts = np.zeros(count) if drifts is None else np.asarray(drifts)
    slopes = np.full(count, 2e9) if slopes is None else np.asarray(slopes)
    changes = [0.0] + [460 * NS + 400 * NS * j for j in range(count - 1)] if changes is None else changes
    periods = int(np.ceil(stop / PERIOD))
    track = np.arange(periods + 1) * PERIOD + 0.25 * NS
    hold = track + 50 * NS

    # breakpoints of every waveform, then a 0.5 ns grid between them
    corners = [0.0, 0.5 * NS, 50 * NS, 50.5 * NS]
    marks = [start + corner for start in np.arange(periods + 1) * PERIOD for corner in corners]
    for edge in hold:
        marks += [edge + offset for offset in (GATE_START, body[0], body[0] + body[1], body_off[0],
                                               body_off[0] + body_off[1], recovery)]
        marks += [edge + GATE_START + (GATE_SWING + level + p) / s
                  for level, p, s in zip(levels, pedestals, slopes)]
    marks += [edge + recovery for edge in track] + [t + 0.1 * NS for t in changes] + list(changes)
    time = np.union1d(np.arange(0, stop, 0.5 * NS), [t for t in marks if 0 <= t <= stop])
    time = np.union1d(time, np.concatenate([time[1:] - 1e-12]))

    # vin: a level, a 0.1 ns ramp to the next one, and the kicks
    vin = np.full(len(time), levels[0])
    for j in range(1, count):
        vin += (levels[j] - levels[j - 1]) * ramp(time, changes[j], 0.1 * NS)
    for edge in np.concatenate([track, hold]):
        inside = (time >= edge) & (time < edge + recovery)
        vin[inside] -= kick * (1 - (time[inside] - edge) / recovery)

    # the hold that each instant lies in, and the level and cycle of its hold edge
    clock = VDD * (ramp(np.mod(time, PERIOD), 0, 0.5 * NS) - ramp(np.mod(time, PERIOD), 50 * NS, 0.5 * NS))
    holding = clock < VDD / 2
    edge_index = np.searchsorted(hold, time, side="right") - 1
    holding &= edge_index >= 0
    edge = hold[np.maximum(edge_index, 0)]
    level_at = np.searchsorted(changes, edge, side="right") - 1
    cycle = np.floor((edge - np.array(changes)[level_at]) / PERIOD)
    held = levels[level_at] + np.asarray(pedestals)[level_at] + drifts[level_at] * cycle
    vout = np.where(holding, held, vin)

    after = time - edge
    fall = np.clip(GATE_SWING + held - slopes[level_at] * (after - GATE_START), 0, GATE_SWING + held)
    gate = np.where(holding, fall, vout + GATE_SWING)
    body_level = np.where(holding, levels[level_at] * (1 - ramp(after, *body)), vin)
    body_off_level = np.where(holding, VDD * ramp(after, *body_off), 0.0)
    columns = {"v(vout)": vout, "v(vin)": vin, "v(clk)": clock, "v(xdut.gate)": gate,
               "v(xdut.body)": body_level, "v(xdut.trk_bd)": body_off_level}
    return waves.Waves(time=time, columns=columns, path=Path("synthetic"))


def arguments(*extra):
    parser = argparse.ArgumentParser()
    pedestal.add_arguments(parser)
    return parser.parse_args(list(extra))


def save(w, path):
    rows = np.column_stack([w.time] + [w[name] for name in NAMES[1:]])
    np.savetxt(path, rows, header=" ".join(NAMES), comments="", fmt="%.9e")
    return path


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run(w, tmp_path, capsys, *extra):
    assert main(["pedestal", "--data", str(save(w, tmp_path / "pedestal.txt")), *extra]) == 0
    return printed(capsys.readouterr().out)


PEDESTALS = -0.015 - 0.0005 * np.arange(9)


# figures against the hand calculation
def test_levels_pedestals_and_edges_against_hand_calculation(tmp_path, capsys):
    drifts = np.zeros(9)
    drifts[4] = 20e-6
    slopes = np.linspace(2.0e9, 1.0e9, 9)
    found = run(bench(PEDESTALS, drifts, slopes), tmp_path, capsys)
    for j in range(9):
        name = f"level{j + 1}"
        assert found[f"{name}_vin_v"] == pytest.approx(LEVELS[j], abs=1e-4)
        # hand: three clean holds, the last one two cycles after the first
        assert found[f"{name}_pedestal_mv"] == pytest.approx((PEDESTALS[j] + 2 * drifts[j]) * 1e3, abs=1e-4)
        # hand: 0.1 ns, then (3 - 0.75) V at the gate's slope
        assert found[f"{name}_turnoff_ns"] == pytest.approx(0.1 + 2.25 / slopes[j] * 1e9, abs=1e-4)
        # hand: the body passes half at 0.5 + 1 ns, trk_bd passes vdd/2 at 1 + 1.5 ns, the later
        assert found[f"{name}_body_ground_ns"] == pytest.approx(2.5, abs=1e-4)
    # hand: -15.0 mV at 0.9 V to -19.0 mV at 2.4 V, the fifth level drifts 0.02 mV a cycle
    assert found["variation_mv"] == pytest.approx(4.0, abs=1e-4)
    assert found["drift_mv"] == pytest.approx(0.02, abs=1e-4)
    # hand: the slowest turn-off, 0.1 + 2.25 ns at 1 V/ns, is 0.15 ns before the body is grounded
    assert found["body_after_turnoff_ns"] == pytest.approx(0.15, abs=1e-4)
    assert (tmp_path / "pedestal.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_body_fall_that_ends_after_trk_bd_sets_the_grounding(tmp_path, capsys):
    found = run(bench(PEDESTALS, body=(2 * NS, 4 * NS)), tmp_path, capsys)
    # hand: 2 + 4 / 2 ns against 1 + 3 / 2 ns
    assert found["level1_body_ground_ns"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("margin, passes", [(1.01, False), (0.99, True)])
def test_variation_just_past_and_just_within_the_limit(tmp_path, capsys, margin, passes):
    bound = limit("pedestal", "max")
    spread = bound * 1e-3 * margin
    found = run(bench(-0.015 - spread * np.linspace(0, 1, 9) ** 2), tmp_path, capsys)
    assert found["variation_mv"] == pytest.approx(bound * margin, abs=1e-4)
    assert (found["variation_mv"] <= bound) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_levels_are_found_in_both_orders(order):
    # the largest pedestal at one end and the smallest near the other, the slowest turn-off at one end
    values = np.array([-0.010, -0.012, -0.013, -0.014, -0.015, -0.016, -0.017, -0.0125, -0.011])[::order]
    slopes = np.array([2.0, 1.9, 1.8, 1.7, 1.6, 1.5, 1.4, 1.3, 1.2])[::order] * 1e9
    rows, _ = pedestal.analyse(bench(values, slopes=slopes), arguments())
    vin, level, turn_off, fall, rise = rows.T
    assert level.max() - level.min() == pytest.approx(0.007, abs=1e-9)
    assert vin[int(np.argmax(level))] == pytest.approx(LEVELS[0 if order == 1 else 8], abs=1e-6)
    assert vin[int(np.argmin(level))] == pytest.approx(LEVELS[6 if order == 1 else 2], abs=1e-6)
    assert int(np.argmax(turn_off)) == (8 if order == 1 else 0)
    # hand: grounded at 2.5 ns, the slowest turn-off 0.1 + 2.25 / 1.2 ns
    assert (np.maximum(fall, rise) - turn_off).min() == pytest.approx((2.5 - 0.1 - 2.25 / 1.2) * NS, abs=1e-13)


def test_kicks_just_after_the_edges_leave_a_hold_clean():
    rows, _ = pedestal.analyse(bench(PEDESTALS, kick=0.015), arguments())
    assert len(rows) == 9


def test_a_dip_that_recovers_within_the_settle_window_leaves_a_hold_clean():
    # as on the extracted block at ss_hot: 5 mV low 4 ns after the track edge, back by 15 ns
    rows, _ = pedestal.analyse(bench(PEDESTALS, kick=0.005, recovery=15 * NS), arguments())
    assert rows[:, 1] == pytest.approx(PEDESTALS, abs=1e-9)


def test_a_dip_that_outlasts_the_settle_window_makes_no_clean_hold():
    # 10 mV recovering over 30 ns is still 3.3 mV low 20 ns after each edge
    with pytest.raises(MeasureError, match="0 levels"):
        pedestal.analyse(bench(PEDESTALS, kick=0.01, recovery=30 * NS), arguments())


# runs that cannot be decided
def test_eight_levels_fail():
    with pytest.raises(MeasureError, match="8 levels of clean holds"):
        pedestal.analyse(bench(PEDESTALS[:8], levels=LEVELS[:8], stop=3.22e-6), arguments())


def default_changes():
    return [0.0] + [460 * NS + 400 * NS * j for j in range(8)]


def test_level_with_two_clean_holds_fails():
    # the fifth level starts one period early, 10 ns into the fourth level's third hold
    changes = default_changes()
    changes[4] = 1560 * NS
    with pytest.raises(MeasureError, match="1.4625 V has 2 clean holds"):
        pedestal.analyse(bench(PEDESTALS, changes=changes), arguments())


def test_move_of_three_millivolts_in_mid_hold_splits_a_level():
    # 25 ns into the fourth level's second hold, out of any kick's reach
    changes = default_changes()
    changes.insert(4, 1475 * NS)
    levels = np.insert(LEVELS, 4, LEVELS[3] + 0.003)
    values = np.insert(PEDESTALS, 4, PEDESTALS[3])
    with pytest.raises(MeasureError, match="10 levels of clean holds"):
        pedestal.analyse(bench(values, levels=levels, changes=changes), arguments())


def test_vin_that_creeps_by_more_than_a_millivolt_makes_no_clean_hold():
    w = bench(PEDESTALS)
    w.columns["v(vin)"] = w["v(vin)"] + 2e-3 * w.time / 100e-9
    with pytest.raises(MeasureError, match="0 levels"):
        pedestal.analyse(w, arguments())


def test_gate_that_never_falls_fails():
    w = bench(PEDESTALS)
    w.columns["v(xdut.gate)"] = w["v(vout)"] + GATE_SWING
    with pytest.raises(MeasureError, match="does not fall"):
        pedestal.analyse(w, arguments())


def test_body_that_is_never_grounded_fails():
    with pytest.raises(MeasureError, match="trk_bd"):
        pedestal.analyse(bench(PEDESTALS, body_off=(30 * NS, 3 * NS)), arguments())


# simulator output
def test_missing_empty_and_garbled_output_fails(tmp_path, capsys):
    lines = save(bench(PEDESTALS), tmp_path / "good.txt").read_text().splitlines()
    cases = {
        "missing": None,
        "empty": "",
        "garbled": "\n".join(lines[:500] + ["0.5e-6 1.0 1.0 0 x 1 0"] + lines[501:]),
        "cut": "\n".join(lines[:len(lines) // 2]),
        "nobody": "\n".join(" ".join(line.split()[:5] + line.split()[6:]) for line in lines),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        if text is not None:
            path.write_text(text)
        with pytest.raises(MeasureError):
            pedestal.run(arguments("--data", str(path)))
        assert main(["pedestal", "--data", str(path)]) == 1, name
        assert "pedestal: error:" in capsys.readouterr().err
