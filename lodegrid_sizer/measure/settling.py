"""Settling error at the end of the track phase after a full-scale step in each direction.

A step is a hold phase in which vin moves by more than --step. Its error is
|vout - vin| at the hold edge that ends the track phase after it, as a share of
the step, which vin gives between the hold edge before the step and that instant.
"""

from dataclasses import dataclass
import os
from pathlib import Path

import numpy as np

from . import MeasureError, plot, sfdr, waves as waves_mod

VOUT = "v(vout)"
VIN = "v(vin)"
CLOCK = sfdr.CLOCK


@dataclass
class Step:
    hold: float
    track: float
    end: float
    before: float
    after: float
    error: float

    @property
    def size(self):
        return abs(self.after - self.before)

    @property
    def rising(self):
        return self.after > self.before

    @property
    def share(self):
        return self.error / self.size


def find_steps(waves, threshold):
    """Every hold phase in which vin moves by more than threshold, with its error."""
    track, hold = sfdr.clock_edges(waves)
    vin = waves[VIN]
    steps = []
    for start in hold:
        later = track[track > start]
        stop = later[0] if len(later) else waves.time[-1]
        inside = (waves.time > start) & (waves.time < stop)
        first, last = waves.at(VIN, [start, stop])
        values = np.concatenate([[first, last], vin[inside]])
        if values.max() - values.min() <= threshold:
            continue

        # the track phase after the step and the hold edge that ends it
        where = f"the step in the hold phase from {start * 1e9:.2f} ns"
        if not len(later):
            raise MeasureError(f"{waves.path}: the transient ends in {where}")
        moved = last - first
        if abs(moved) <= threshold:
            raise MeasureError(f"{waves.path}: vin moves by {values.max() - values.min():.3f} V in {where}, "
                               f"but ends it only {moved:+.3f} V from where it began")
        closing = hold[hold > later[0]]
        if not len(closing):
            raise MeasureError(f"{waves.path}: no hold edge ends the track phase after {where}")
        end = closing[0]
        before, after = waves.at(VIN, [start, end])
        if abs(after - before) <= threshold or (after > before) != (moved > 0):
            raise MeasureError(f"{waves.path}: vin does not stay at the level of {where}: "
                               f"{before:.4f} V before it, {after:.4f} V at the hold edge at {end * 1e9:.2f} ns")
        error = abs(waves.at(VOUT, [end])[0] - after)
        steps.append(Step(start, later[0], end, before, after, error))
    return steps


def full_scale(steps, threshold, path):
    """The one up and the one down step of the run."""
    up = [step for step in steps if step.rising]
    down = [step for step in steps if not step.rising]
    if len(up) != 1 or len(down) != 1:
        raise MeasureError(f"{path}: {len(up)} up and {len(down)} down steps of more than {threshold:g} V "
                           f"in hold phases; the bench needs exactly one of each")
    return up[0], down[0]


def curve(waves, step):
    """Time from the track edge, and |vout - vin| / step over the track phase after the step."""
    inside = (waves.time > step.track) & (waves.time < step.end)
    time = np.concatenate([[step.track], waves.time[inside], [step.end]])
    error = np.abs(waves.at(VOUT, time) - waves.at(VIN, time)) / step.size
    return time - step.track, error


def run(args):
    data = waves_mod.data_path(args.data, "settling.txt")
    waves = waves_mod.read(data, needs=(VOUT, VIN, CLOCK))
    up, down = full_scale(find_steps(waves, args.step), args.step, waves.path)
    print(f"error_up_pct = {up.share * 100:.6f}")
    print(f"error_down_pct = {down.share * 100:.6f}")
    print(f"error_pct = {max(up.share, down.share) * 100:.6f}")
    print(f"step_up_v = {up.size:.4f}")
    print(f"step_down_v = {down.size:.4f}")
    curves = [(name, step, *curve(waves, step)) for name, step in (("up", up), ("down", down))]
    plot.settling(Path(data).with_suffix(".png"), curves, args.limit, os.environ.get("SIGNOFF_CORNER"))


def add_arguments(parser):
    parser.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/settling.txt); the plot goes beside it")
    parser.add_argument("--step", type=float, default=1.0,
                        help="a hold phase in which vin moves by more than this holds a step, V")
    parser.add_argument("--limit", type=float, default=0.1, help="error limit drawn on settling.png, %%")
    parser.set_defaults(run=run)
