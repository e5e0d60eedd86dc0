"""Hold pedestal over the input range, with the switch's turn-off and body grounding at each level.

The bench holds each DC level for several clean track-and-hold cycles. A hold is
clean when vin stays put from the track edge before it to its late-hold instant,
and consecutive clean holds at one vin make a level. The pedestal of a level is
vout - vin late in its last clean hold, and the edges are read at that hold.
"""

from dataclasses import dataclass
import os
from pathlib import Path

import numpy as np

from . import MeasureError, devices, plot, sfdr, stress, waves as waves_mod

VOUT = "v(vout)"
VIN = "v(vin)"
CLOCK = sfdr.CLOCK
GATE = sfdr.GATE
BODY = "v(xdut.body)"
BODY_OFF = "v(xdut.trk_bd)"


@dataclass
class Hold:
    index: int
    edge: float
    late: float
    vin: float
    pedestal: float
    clean: bool


def steady(waves, start, stop, edges, settle):
    """Span of vin over [start, stop], leaving out settle after each of the clock edges."""
    keep = (waves.time >= start) & (waves.time <= stop)
    for edge in edges:
        keep &= ~((waves.time >= edge) & (waves.time < edge + settle))
    instants = [instant for instant in (start, stop) if not any(e <= instant < e + settle for e in edges)]
    values = np.concatenate([waves[VIN][keep], waves.at(VIN, instants)])
    if not len(values):
        return np.inf
    return values.max() - values.min()


def holds(waves, before, settle, tolerance):
    """Every hold phase with a track edge on both sides, its vin and vout - vin late in it."""
    track, hold = sfdr.clock_edges(waves)
    found = []
    for index, edge in enumerate(hold):
        earlier, later = track[track < edge], track[track > edge]
        if not len(earlier) or not len(later):
            continue
        late = later[0] - before
        if late <= edge:
            raise MeasureError(f"{waves.path}: the hold phase from {edge * 1e9:.2f} ns is shorter "
                               f"than {before * 1e9:g} ns")

        # vin is not judged just after either edge, where the switch kicks it through the
        # source resistance by 10 to 20 mV, and where it recharges chold after a level
        # change. On the extracted block at ss_hot the gate charges 3.3 ns after the track
        # edge, and vin is still 1.3 mV low 8 ns after it and 0.07 mV low at 15 ns.
        span = steady(waves, earlier[-1], late, (earlier[-1], edge), settle)
        vin, vout = waves.at(VIN, [late])[0], waves.at(VOUT, [late])[0]
        found.append(Hold(index, edge, late, vin, vout - vin, span <= tolerance))
    return found


def levels(found, count, cycles, tolerance, path):
    """Runs of consecutive clean holds at one vin; exactly count of them, each of at least cycles."""
    groups, previous = [], None
    for hold in found:
        if not hold.clean:
            previous = None
            continue
        joins = (previous is not None and hold.index == previous.index + 1
                 and abs(hold.vin - previous.vin) <= tolerance)
        if joins:
            groups[-1].append(hold)
        else:
            groups.append([hold])
        previous = hold
    if len(groups) != count:
        raise MeasureError(f"{path}: {len(groups)} levels of clean holds, the bench needs {count}")
    for group in groups:
        if len(group) < cycles:
            raise MeasureError(f"{path}: the level at {group[0].vin:.4f} V has {len(group)} clean holds, "
                               f"the bench needs {cycles}")
    return groups


def body_ground(waves, edge, vdd, span):
    """Instants after the hold edge at which the body falls through half its value and trk_bd rises."""
    start = waves.at(BODY, [edge])[0]
    if start <= 0.1:
        raise MeasureError(f"{waves.path}: the body is at {start:.3f} V at the hold edge at "
                           f"{edge * 1e9:.2f} ns, so it does not follow vin in track")
    fall = stress.first_crossing(waves.time, waves[BODY], start / 2, False, edge, edge + span)
    rise = stress.first_crossing(waves.time, waves[BODY_OFF], vdd / 2, True, edge, edge + span)
    if fall is None or rise is None:
        raise MeasureError(f"{waves.path}: the body does not fall through {start / 2:.3f} V, or trk_bd "
                           f"does not rise through {vdd / 2:.3f} V, within {span * 1e9:g} ns of the "
                           f"hold edge at {edge * 1e9:.2f} ns")
    return fall - edge, rise - edge


def analyse(waves, args):
    """Per level (vin, pedestal, turn-off, body half-fall, trk_bd rise), in V and s, and the drifts."""
    if args.cycles < 2:
        raise MeasureError("--cycles must be at least 2, so that the drift has two clean holds to compare")
    found = holds(waves, args.before, args.settle, args.tolerance)
    groups = levels(found, args.levels, args.cycles, args.tolerance, waves.path)
    _, hold = sfdr.clock_edges(waves)
    delays, _, _ = sfdr.turn_off(waves, 0, len(hold), args.vt, span=args.span)

    # clk swings from ground to vdd
    vdd = waves[CLOCK].max()
    rows, drifts = [], []
    for group in groups:
        last = group[-1]
        fall, rise = body_ground(waves, last.edge, vdd, args.span)
        rows.append((last.vin, last.pedestal, delays[last.index], fall, rise))
        drifts.append(abs(last.pedestal - group[-2].pedestal))
    return np.array(rows), np.array(drifts)


def run(args):
    data = waves_mod.data_path(args.data, "pedestal.txt")
    waves = waves_mod.read(data, needs=(VOUT, VIN, CLOCK, GATE, BODY, BODY_OFF))
    rows, drifts = analyse(waves, args)
    vin, pedestals, turn_off, fall, rise = rows.T
    ground = np.maximum(fall, rise)
    for number, (level, held, delay, grounded) in enumerate(zip(vin, pedestals, turn_off, ground), start=1):
        print(f"level{number}_vin_v = {level:.4f}")
        print(f"level{number}_pedestal_mv = {held * 1e3:.4f}")
        print(f"level{number}_turnoff_ns = {delay * 1e9:.4f}")
        print(f"level{number}_body_ground_ns = {grounded * 1e9:.4f}")
    print(f"variation_mv = {(pedestals.max() - pedestals.min()) * 1e3:.4f}")
    print(f"drift_mv = {drifts.max() * 1e3:.4f}")
    print(f"body_after_turnoff_ns = {(ground - turn_off).min() * 1e9:.4f}")
    plot.pedestal(Path(data).with_suffix(".png"), rows, args.limit, os.environ.get("SIGNOFF_CORNER"))


def add_arguments(parser):
    parser.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/pedestal.txt); the plot goes beside it")
    parser.add_argument("--levels", type=int, default=9, help="DC levels the bench holds")
    parser.add_argument("--cycles", type=int, default=3, help="clean holds each level needs at least")
    parser.add_argument("--before", type=devices.number, default=2e-9,
                        help="read the pedestal this long before the track edge that ends the hold")
    parser.add_argument("--tolerance", type=devices.number, default=1e-3,
                        help="a hold is clean while vin stays within this, V")
    parser.add_argument("--settle", type=devices.number, default=20e-9,
                        help="vin is not judged this long after each clock edge; each clock phase "
                             "must be longer, and a level change inside it goes unseen")
    parser.add_argument("--vt", type=float, default=0.75,
                        help="turn-off when gate - vout falls through this, V")
    parser.add_argument("--span", type=devices.number, default=20e-9,
                        help="look for turn-off and body grounding this long after the hold edge")
    parser.add_argument("--limit", type=float, default=5.0, help="variation limit drawn on pedestal.png, mV")
    parser.set_defaults(run=run)
