import argparse
import math
from pathlib import Path
import tomllib

import numpy as np
import pytest

from lodegrid_sizer.measure import MeasureError, settling, waves
from lodegrid_sizer.measure.__main__ import main

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 100e-9
TICK = 50e-12
VDD = 3.3
# the deck's stimulus: 0.9 V, up 10 ns into the third hold phase, down 10 ns into the eighth
STEPS = ((0.0, 0.9), (260e-9, 2.4), (760e-9, 0.9))
NAMES = ["time", "v(vout)", "v(vin)", "v(clk)"]


def limit(row, bound):
    with open(ROOT / "signoff" / "track_hold.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return next(s[bound] for s in specs if s["name"] == row)


def clock(time):
    """0 to vdd in 0.5 ns at each period's start, back down from 50 ns; mid-swing at 0.25 and 50.25 ns."""
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / 0.5e-9, 0, 1)
    fall = np.clip((phase - 50e-9) / 0.5e-9, 0, 1)
    return VDD * (rise - fall)


def rc_track_hold(tau, steps=STEPS, stop=1e-6):
    """vin steps held by an RC track-and-hold: vout follows vin with time constant tau(vin) in track.

    The time grid is 50 ps, so that every track and hold edge is a grid point.
    """
    ticks = np.arange(int(round(stop / TICK)) + 1)
    time = ticks * TICK
    vin = np.full(len(time), steps[0][1])
    for instant, level in steps[1:]:
        vin[time >= instant] = level
    vout = np.empty(len(time))
    vout[0] = vin[0]
    phase = ticks % int(round(PERIOD / TICK))
    tracking = (phase >= 5) & (phase < 1005)
    for index in range(1, len(time)):
        previous = vout[index - 1]
        if tracking[index - 1]:
            target = vin[index - 1]
            previous = target + (previous - target) * math.exp(-TICK / tau(target))
        vout[index] = previous
    return waves.Waves(time=time, columns={"v(vout)": vout, "v(vin)": vin, "v(clk)": clock(time)},
                       path=Path("synthetic"))


def time_constant(error):
    """Time constant whose track phase of 50 ns leaves this share of the step."""
    return 50e-9 / math.log(1 / error)


def figures(w):
    return settling.full_scale(settling.find_steps(w, 1.0), 1.0, w.path)


def save(w, path):
    rows = np.column_stack([w.time] + [w[name] for name in NAMES[1:]])
    np.savetxt(path, rows, header=" ".join(NAMES), comments="")
    return path


def settling_args(path):
    parser = argparse.ArgumentParser()
    settling.add_arguments(parser)
    return parser.parse_args(["--data", str(path)])


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# the error against an RC step
def test_rc_step_error_against_hand_calculation():
    tau = 6.0e-9
    up, down = figures(rc_track_hold(lambda vin: tau))
    # hand: 50 ns of track at 6 ns leaves exp(-50 / 6) = 2.404e-4 of the step, 0.02404 %
    assert up.share * 100 == pytest.approx(0.02404, rel=1e-3)
    assert down.share * 100 == pytest.approx(0.02404, rel=1e-3)
    assert up.size == pytest.approx(1.5, abs=1e-9)
    assert down.size == pytest.approx(1.5, abs=1e-9)
    assert (up.track, up.end) == pytest.approx((300.25e-9, 350.25e-9), abs=1e-15)
    assert (down.track, down.end) == pytest.approx((800.25e-9, 850.25e-9), abs=1e-15)


@pytest.mark.parametrize("margin, passes", [(1.01, False), (0.99, True)])
def test_error_just_past_and_just_within_the_limit(margin, passes):
    bound = limit("settling", "max")
    up, down = figures(rc_track_hold(lambda vin: time_constant(bound / 100 * margin)))
    worst = max(up.share, down.share) * 100
    assert worst == pytest.approx(bound * margin, rel=1e-3)
    assert (worst <= bound) == passes


@pytest.mark.parametrize("high, low", [(0.05, 0.08), (0.08, 0.05)])
def test_worse_direction_wins_in_both_orders(tmp_path, capsys, high, low):
    # tau is set by the level vin tracks to: 2.4 V after the step up, 0.9 V after the step down
    w = rc_track_hold(lambda vin: time_constant((high if vin > 1.5 else low) / 100))
    assert main(["settling", "--data", str(save(w, tmp_path / "settling.txt"))]) == 0
    found = printed(capsys.readouterr().out)
    assert found["error_up_pct"] == pytest.approx(high, rel=1e-3)
    assert found["error_down_pct"] == pytest.approx(low, rel=1e-3)
    assert found["error_pct"] == pytest.approx(0.08, rel=1e-3)
    assert found["step_up_v"] == found["step_down_v"] == 1.5
    assert (tmp_path / "settling.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# runs that cannot be decided
def test_run_without_the_step_down_fails():
    w = rc_track_hold(lambda vin: 5e-9, steps=STEPS[:2])
    with pytest.raises(MeasureError, match="1 up and 0 down"):
        figures(w)


def test_run_with_two_steps_up_fails():
    steps = STEPS + ((860e-9, 2.4),)
    w = rc_track_hold(lambda vin: 5e-9, steps=steps, stop=1.2e-6)
    with pytest.raises(MeasureError, match="2 up and 1 down"):
        figures(w)


def test_small_moves_are_not_steps():
    steps = ((0.0, 0.9), (260e-9, 1.8), (760e-9, 0.9))
    with pytest.raises(MeasureError, match="0 up and 0 down"):
        figures(rc_track_hold(lambda vin: 5e-9, steps=steps))


def test_transient_that_ends_before_the_hold_edge_after_a_step_fails():
    # 840 ns is inside the track phase after the step down
    w = rc_track_hold(lambda vin: 5e-9, stop=840e-9)
    with pytest.raises(MeasureError, match="no hold edge ends the track phase"):
        figures(w)


def test_transient_that_ends_in_the_hold_phase_of_a_step_fails():
    w = rc_track_hold(lambda vin: 5e-9, stop=790e-9)
    with pytest.raises(MeasureError, match="ends in the step"):
        figures(w)


def test_glitch_that_returns_within_the_hold_phase_fails():
    steps = STEPS + ((860e-9, 2.4), (870e-9, 0.9))
    w = rc_track_hold(lambda vin: 5e-9, steps=steps, stop=1.2e-6)
    with pytest.raises(MeasureError, match="but ends it only"):
        figures(w)


# simulator output
def test_missing_empty_and_garbled_output_fails(tmp_path, capsys):
    good = save(rc_track_hold(lambda vin: 5e-9), tmp_path / "good.txt")
    lines = good.read_text().splitlines()
    cases = {
        "missing": None,
        "empty": "",
        "garbled": "\n".join(lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]),
        "cut": "\n".join(lines[:5000]),
        "novin": "\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in lines),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        if text is not None:
            path.write_text(text)
        with pytest.raises(MeasureError):
            settling.run(settling_args(path))
        assert main(["settling", "--data", str(path)]) == 1, name
        assert "settling: error:" in capsys.readouterr().err


def test_default_data_is_read_from_the_run_folder(tmp_path, monkeypatch, capsys):
    save(rc_track_hold(lambda vin: 5e-9), tmp_path / "settling.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["settling"]) == 0
    assert "error_pct = " in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main(["settling"]) == 1
