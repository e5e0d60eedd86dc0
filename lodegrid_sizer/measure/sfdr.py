"""SFDR and turn-off spread of the sfdr bench.

The held output is read 2 ns before the track edge that ends each hold phase,
after the warm-up cycles, and its spectrum is taken without a window, so the
input must be coherent (M cycles in N samples). The turn-off instant of each
hold edge is where the gate falls through vout + vt.
"""

import os
from pathlib import Path

import numpy as np

from . import MeasureError, devices, plot, waves as waves_mod

VOUT = "v(vout)"
CLOCK = "v(clk)"
GATE = "v(xdut.gate)"


def clock_edges(waves):
    """Track (rising) and hold (falling) edges of the clock at half swing."""
    clock = waves[CLOCK]
    level = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 1.0:
        raise MeasureError(f"{waves.path}: the clock swings only {clock.max() - clock.min():.3g} V")
    track = waves_mod.crossings(waves.time, clock, level, rising=True)
    hold = waves_mod.crossings(waves.time, clock, level, rising=False)
    return track, hold


def measured_holds(waves, warmup, samples):
    """Hold edges of the measured cycles and the track edge that ends each."""
    track, hold = clock_edges(waves)
    if len(hold) != warmup + samples:
        raise MeasureError(f"{waves.path}: {len(hold)} hold phases, the bench needs exactly "
                           f"{warmup} warm-up and {samples} measured ones")
    hold = hold[warmup:]
    ends = []
    for edge in hold:
        later = track[track > edge]
        if not len(later):
            raise MeasureError(f"{waves.path}: the transient ends before the track edge after "
                               f"the hold edge at {edge * 1e9:.2f} ns")
        ends.append(later[0])
    return hold, np.array(ends)


def held_samples(waves, warmup, samples, before):
    """vout a time `before` ahead of the end of each measured hold phase."""
    _, ends = measured_holds(waves, warmup, samples)
    return waves.at(VOUT, ends - before)


def amplitude_spectrum(samples):
    """Single-sided amplitude of each bin, DC to N/2."""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples)) / count
    spectrum[1:(count + 1) // 2] *= 2
    return spectrum


def enough_samples(samples):
    """The held samples as floats; refuse too few for a spectrum."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 8:
        raise MeasureError(f"{len(samples)} samples are too few for a spectrum")
    return samples


def check_fundamental(bins, fundamental, count):
    """Refuse a fundamental outside the signal bins, or a spectrum whose largest bin is another."""
    if not 0 < fundamental < len(bins):
        raise MeasureError(f"bin {fundamental} is not a signal bin of {count} samples")
    largest = int(np.argmax(bins[1:])) + 1
    if largest != fundamental:
        raise MeasureError(f"the largest bin is {largest}, not the input's bin {fundamental}")


def sfdr_db(samples, fundamental):
    """Fundamental over the largest bin other than DC and the fundamental."""
    samples = enough_samples(samples)
    spectrum = amplitude_spectrum(samples)
    check_fundamental(spectrum, fundamental, len(samples))
    spurs = spectrum.copy()
    spurs[[0, fundamental]] = 0.0
    spur = int(np.argmax(spurs))
    if spurs[spur] <= 0:
        raise MeasureError("no spur above zero; the spectrum cannot give an SFDR")
    return 20 * np.log10(spectrum[fundamental] / spurs[spur]), spur


def turn_off(waves, warmup, samples, vt, lead=1e-9, span=20e-9):
    """Delay from each measured hold edge to the instant gate - vout falls through vt.

    Returns (delays, vout at those instants, gate slew in V/s over vt +- 0.2 V).
    """
    hold, _ = measured_holds(waves, warmup, samples)
    drive = waves[GATE] - waves[VOUT]
    delays, levels, slews = [], [], []
    for edge in hold:
        inside = (waves.time >= edge - lead) & (waves.time <= edge + span)
        time, window = waves.time[inside], drive[inside]
        found = []
        for level in (vt + 0.2, vt, vt - 0.2):
            falls = waves_mod.crossings(time, window, level, rising=False)
            if not len(falls):
                raise MeasureError(f"{waves.path}: gate - vout does not fall through {level:.2f} V "
                                   f"within {span * 1e9:g} ns of the hold edge at {edge * 1e9:.2f} ns")
            found.append(falls[0])
        upper, instant, lower = found
        delays.append(instant - edge)
        levels.append(float(waves.at(VOUT, [instant])[0]))
        slews.append(0.4 / (lower - upper) if lower > upper else np.inf)
    return np.array(delays), np.array(levels), np.array(slews)


def spread_ps_per_v(delays, levels):
    """Largest minus smallest turn-off delay over the span of vout, in ps/V."""
    span = levels.max() - levels.min()
    if span <= 0.1:
        raise MeasureError(f"vout spans only {span:.3g} V at turn-off; no spread can be read")
    return (delays.max() - delays.min()) / span * 1e12


def run(args):
    data = waves_mod.data_path(args.data, "sfdr.txt")
    waves = waves_mod.read(data, needs=(VOUT, CLOCK, GATE))
    samples = held_samples(waves, args.warmup, args.samples, args.before)
    sfdr, spur = sfdr_db(samples, args.bin)
    delays, levels, slews = turn_off(waves, args.warmup, args.samples, args.vt)
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"spur_bin = {spur}")
    print(f"turnoff_spread_ps_per_v = {spread_ps_per_v(delays, levels):.2f}")
    print(f"turnoff_delay_min_ns = {delays.min() * 1e9:.4f}")
    print(f"turnoff_delay_max_ns = {delays.max() * 1e9:.4f}")
    print(f"gate_slew_min_v_per_ns = {slews.min() * 1e-9:.3f}")
    plot.sfdr(Path(data).with_suffix(".png"), samples, args.bin, sfdr, spur, amplitude_spectrum(samples),
              args.limit, os.environ.get("SIGNOFF_CORNER"))


def add_arguments(parser):
    parser.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/sfdr.txt); the plot goes beside it")
    parser.add_argument("--samples", type=int, default=64, help="N, held samples in the FFT")
    parser.add_argument("--bin", type=int, default=31, help="M, input cycles in N samples")
    parser.add_argument("--warmup", type=int, default=8, help="hold phases before the first sample")
    parser.add_argument("--before", type=devices.number, default=2e-9,
                        help="sample this long before each track edge")
    parser.add_argument("--vt", type=float, default=0.75,
                        help="turn-off when gate - vout falls through this, V")
    parser.add_argument("--limit", type=float, default=60.0, help="SFDR limit drawn on sfdr.png, dB")
    parser.set_defaults(run=run)
