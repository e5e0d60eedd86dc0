import math
from pathlib import Path
import tomllib

import numpy as np
import pytest

from lodegrid_sizer.measure import MeasureError, sfdr, waves
from lodegrid_sizer.measure.__main__ import main

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 100e-9
VDD = 3.3


def limit(row, bound):
    with open(ROOT / "signoff" / "track_hold.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return next(s[bound] for s in specs if s["name"] == row)


def tone(count, cycles, amplitude, phase=0.0):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


def held(spur_db, spur_bin=2, offset=1.65):
    return offset + tone(64, 31, 0.75) + tone(64, spur_bin, 0.75 * 10 ** (-spur_db / 20), 0.3)


def clocked_waves(levels, gate=None, warmup=8, path="synthetic"):
    """Piecewise-linear clock, held vout staircase and optional gate, one point list."""
    points = {}
    cycles = len(levels)

    def put(t, clk, out, g):
        points[round(t, 15)] = (clk, out, g)

    for k in range(cycles + 1):
        start = k * PERIOD
        out = levels[k - 1] if k else levels[0]
        new = levels[k] if k < cycles else out
        put(start, 0.0, out, 0.0)
        put(start + 0.5e-9, VDD, out, 0.0)
        if k == cycles:
            put(start + 2e-9, VDD, out, 0.0)
            break
        put(start + 49.9e-9, VDD, new, new + 3.0)
        put(start + 50e-9, VDD, new, new + 3.0)
        put(start + 50.5e-9, 0.0, new, new + 3.0)
        for t, value in (gate(k, new) if gate else [(start + 52e-9, 0.0)]):
            put(t, 0.0, new, value)
        put(start + 99.9e-9, 0.0, new, 0.0)
    time = np.array(sorted(points))
    values = np.array([points[t] for t in sorted(points)])
    columns = {"v(clk)": values[:, 0], "v(vout)": values[:, 1], "v(xdut.gate)": values[:, 2]}
    return waves.Waves(time=time, columns=columns, path=Path(path))


# spectrum
def test_sfdr_of_spur_at_61_db_with_offset():
    value, spur = sfdr.sfdr_db(held(61.0), 31)
    assert value == pytest.approx(61.0, abs=0.01)
    assert spur == 2


def test_dc_offset_is_not_a_spur():
    # 20 log(0.75 / 1.65) = -6.8 dB if DC counted
    value, _ = sfdr.sfdr_db(held(70.0, offset=1.65), 31)
    assert value == pytest.approx(70.0, abs=0.01)


def test_spurs_just_past_and_just_within_the_limit():
    floor = limit("sfdr", "min")
    past, _ = sfdr.sfdr_db(held(floor - 0.1), 31)
    within, _ = sfdr.sfdr_db(held(floor + 0.1), 31)
    assert past < floor <= within


@pytest.mark.parametrize("first, second, worst_bin", [(61.0, 65.0, 2), (65.0, 61.0, 5)])
def test_largest_spur_wins_in_both_orders(first, second, worst_bin):
    samples = 1.65 + tone(64, 31, 0.75) + tone(64, 2, 0.75 * 10 ** (-first / 20)) \
        + tone(64, 5, 0.75 * 10 ** (-second / 20), 1.0)
    value, spur = sfdr.sfdr_db(samples, 31)
    assert spur == worst_bin
    assert value == pytest.approx(61.0, abs=0.01)


def test_spur_at_nyquist_has_its_own_scale():
    samples = 1.65 + tone(64, 31, 0.75) + 0.75e-3 * np.cos(np.pi * np.arange(64))
    value, spur = sfdr.sfdr_db(samples, 31)
    assert spur == 32
    assert value == pytest.approx(60.0, abs=0.01)


def test_wrong_fundamental_bin_is_refused():
    with pytest.raises(MeasureError, match="largest bin"):
        sfdr.sfdr_db(held(61.0), 30)


# held samples and turn-off
def test_held_value_is_read_before_each_track_edge():
    levels = list(1.65 + tone(72, 31 * 72 / 64, 0.75))
    w = clocked_waves(levels)
    samples = sfdr.held_samples(w, 8, 64, 2e-9)
    assert samples == pytest.approx(levels[8:], abs=1e-9)


def test_hold_count_that_differs_from_the_bench_fails():
    w = clocked_waves([1.0] * 71)
    with pytest.raises(MeasureError, match="hold phases"):
        sfdr.held_samples(w, 8, 64, 2e-9)


def linear_fall(slopes, k_vdd=3.0, delay=0.3e-9):
    """Gate at vout + k_vdd that falls at a level-dependent slope after the hold edge."""
    def gate(k, level):
        start = k * PERIOD + 50.25e-9 + delay
        slope = slopes(level)
        end = start + (level + k_vdd) / slope
        return [(start, level + k_vdd), (end, 0.0)]
    return gate


def test_turn_off_spread_against_hand_calculation():
    # 1.2 V/ns at vout 0.9 V, 1.0 V/ns at 2.4 V, linear between
    slopes = lambda level: (1.2 - (level - 0.9) / 1.5 * 0.2) * 1e9
    levels = [0.9, 2.4] * 36
    w = clocked_waves(levels, gate=linear_fall(slopes))
    delays, at, slews = sfdr.turn_off(w, 8, 64, vt=0.6)
    # hand: 0.3 ns after the hold edge's mid-swing, then (3.0 - 0.6) V at the slope
    low = 0.3e-9 + 2.4 / 1.2e9
    high = 0.3e-9 + 2.4 / 1.0e9
    assert delays.min() == pytest.approx(low, rel=1e-3)
    assert delays.max() == pytest.approx(high, rel=1e-3)
    assert sfdr.spread_ps_per_v(delays, at) == pytest.approx((high - low) / 1.5 * 1e12, rel=1e-2)
    assert slews.min() == pytest.approx(1.0e9, rel=1e-3)


def test_equal_slopes_give_no_spread():
    levels = [0.9, 2.4] * 36
    w = clocked_waves(levels, gate=linear_fall(lambda level: 1.2e9))
    delays, at, _ = sfdr.turn_off(w, 8, 64, vt=0.6)
    assert sfdr.spread_ps_per_v(delays, at) == pytest.approx(0.0, abs=0.5)


def test_gate_that_never_falls_fails():
    w = clocked_waves([1.0, 2.0] * 36, gate=lambda k, level: [(k * PERIOD + 60e-9, level + 3.0)])
    with pytest.raises(MeasureError, match="does not fall"):
        sfdr.turn_off(w, 8, 64, vt=0.6)


# files
def write(path, text):
    path.write_text(text)
    return path


def test_missing_empty_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        waves.read(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="empty"):
        waves.read(write(tmp_path / "empty.txt", ""))
    with pytest.raises(MeasureError, match="header"):
        waves.read(write(tmp_path / "noheader.txt", "0 1 2\n1e-9 1 2\n"))
    with pytest.raises(MeasureError, match="not a number"):
        waves.read(write(tmp_path / "text.txt", "time v(vout)\n0 1\n1e-9 abc\n"))
    with pytest.raises(MeasureError, match="fields"):
        waves.read(write(tmp_path / "short.txt", "time v(vout)\n0 1\n1e-9\n"))
    with pytest.raises(MeasureError, match="not finite"):
        waves.read(write(tmp_path / "nan.txt", "time v(vout)\n0 1\n1e-9 nan\n"))
    with pytest.raises(MeasureError, match="stops at"):
        waves.read(write(tmp_path / "cut.txt", "time v(vout)\n0 1\n1e-9 1\n"), until=2e-9)
    with pytest.raises(MeasureError, match="no vector"):
        waves.read(write(tmp_path / "few.txt", "time v(vout)\n0 1\n1e-9 1\n"), needs=("v(clk)",))


def test_command_exits_non_zero_on_garbled_output(tmp_path, capsys):
    data = write(tmp_path / "sfdr.txt", "time v(vout) v(clk)\n0 1 0\n1e-9 x 1\n")
    assert main(["sfdr", "--data", str(data)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert main(["sfdr", "--data", str(tmp_path / "none.txt")]) == 1


def test_command_prints_figures(tmp_path, capsys):
    levels = list(1.65 + tone(72, 31 * 72 / 64, 0.75) + tone(72, 2 * 72 / 64, 0.75e-3))
    w = clocked_waves(levels, gate=linear_fall(lambda level: 2e9))
    names = ["time", "v(vout)", "v(clk)", "v(xdut.gate)"]
    rows = np.column_stack([w.time, w["v(vout)"], w["v(clk)"], w["v(xdut.gate)"]])
    data = tmp_path / "sfdr.txt"
    np.savetxt(data, rows, header=" ".join(names), comments="")
    assert main(["sfdr", "--data", str(data)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sfdr_db"]) == pytest.approx(60.0, abs=0.05)
    assert math.isfinite(float(printed["turnoff_spread_ps_per_v"]))
    png = data.with_suffix(".png")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
