"""SNR of the held output with kT/C-sized noise in series with vin, against a noise-free run.

The noise bench runs the sfdr stimulus twice, quiet and with Gaussian noise of
rms sqrt(kT/C), and writes the hold capacitance and kT/C that it derived. The
held samples are taken as for sfdr, and the SNR counts every bin other than DC,
the fundamental and the bins of the low harmonics.
"""

import math
import os
from pathlib import Path
import re

import numpy as np

from . import MeasureError, devices, plot, sfdr, waves as waves_mod

NEEDS = (sfdr.VOUT, sfdr.CLOCK, "v(vin)")
QUIET = "noise_quiet.txt"
NOISY = "noise.txt"
KTC = "noise_ktc.txt"
KTC_NAMES = ("hold_cap_f", "temp_k", "ktc_rms_v")
BOLTZMANN = 1.380649e-23
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
# the deck echoes five or six digits, so sqrt(kT/C) must agree with its own figure this well
KTC_AGREEMENT = 1e-3
# below this share of kT/C the noise has not reached the held output at all
NOISE_FLOOR = 0.01


def read_ktc(path):
    """hold_cap_f, temp_k and ktc_rms_v as the deck's control script wrote them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the deck wrote no kT/C file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a line of the form name = number: {line[:80]!r}")
        name, text = match.groups()
        if name not in KTC_NAMES:
            raise MeasureError(f"{path}:{number}: unknown name {name!r}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}:{number}: {name} = {text} is not a positive number")
        values[name] = value
    missing = [name for name in KTC_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    expected = math.sqrt(BOLTZMANN * values["temp_k"] / values["hold_cap_f"])
    if abs(values["ktc_rms_v"] / expected - 1) > KTC_AGREEMENT:
        raise MeasureError(f"{path}: ktc_rms_v = {values['ktc_rms_v']:g} V, but sqrt(kT/C) of its "
                           f"hold_cap_f and temp_k is {expected:g} V")
    return values


def harmonic_bins(fundamental, count, orders):
    """Bin of each harmonic order, aliased modulo count and folded into 0 to count / 2."""
    found = {}
    for order in orders:
        alias = order * fundamental % count
        found[order] = min(alias, count - alias)
        if found[order] in (0, fundamental):
            raise MeasureError(f"harmonic {order} of bin {fundamental} falls on bin {found[order]} of "
                               f"{count} samples, so the noise cannot be told from it")
    return found


def bin_powers(samples):
    """Mean-square power of each bin, DC to count / 2; the bins add up to the mean of samples squared."""
    amplitude = sfdr.amplitude_spectrum(samples)
    power = amplitude ** 2 / 2
    power[0] *= 2
    if len(samples) % 2 == 0:
        power[-1] *= 2
    return power


def snr_db(samples, fundamental, orders):
    """Fundamental over every bin other than DC, the fundamental and the harmonics; powers and bins."""
    samples = sfdr.enough_samples(samples)
    power = bin_powers(samples)
    sfdr.check_fundamental(power, fundamental, len(samples))
    harmonics = harmonic_bins(fundamental, len(samples), orders)
    counted = np.ones(len(power), dtype=bool)
    counted[[0, fundamental, *harmonics.values()]] = False
    noise = power[counted].sum()
    if noise <= 0:
        raise MeasureError("no power outside DC, the fundamental and the harmonics; no SNR can be read")
    return 10 * np.log10(power[fundamental] / noise), power, harmonics


def held(path, args):
    waves = waves_mod.read(path, needs=NEEDS)
    return sfdr.held_samples(waves, args.warmup, args.samples, args.before)


def run(args):
    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no --dir and no SIGNOFF_DIR: nothing to read")
    directory = Path(directory)
    ktc = read_ktc(directory / KTC)
    quiet = held(directory / QUIET, args)
    noisy = held(directory / NOISY, args)
    orders = range(2, args.harmonics + 1)
    snr, power, harmonics = snr_db(noisy, args.bin, orders)
    snr_quiet, quiet_power, _ = snr_db(quiet, args.bin, orders)

    held_noise = math.sqrt(np.mean((noisy - quiet) ** 2))
    ratio = held_noise / ktc["ktc_rms_v"]
    if ratio < NOISE_FLOOR:
        raise MeasureError(f"the noisy run's held samples differ from the quiet run's by {held_noise * 1e6:.3g} uV "
                           f"rms, under {NOISE_FLOOR:g} of kT/C: the noise did not reach the held output")
    print(f"snr_db = {snr:.3f}")
    print(f"snr_quiet_db = {snr_quiet:.3f}")
    print(f"held_noise_uv = {held_noise * 1e6:.3f}")
    print(f"ktc_uv = {ktc['ktc_rms_v'] * 1e6:.3f}")
    print(f"noise_ratio = {ratio:.4f}")
    print(f"hold_cap_pf = {ktc['hold_cap_f'] * 1e12:.4f}")
    plot.noise(directory / "noise.png", power, quiet_power, args.bin, harmonics, snr, snr_quiet, args.limit,
               os.environ.get("SIGNOFF_CORNER"))


def add_arguments(parser):
    parser.add_argument("--dir", help=f"run folder with {NOISY}, {QUIET} and {KTC} (default: $SIGNOFF_DIR); "
                        "the plot goes there")
    parser.add_argument("--samples", type=int, default=64, help="N, held samples in the FFT")
    parser.add_argument("--bin", type=int, default=31, help="M, input cycles in N samples")
    parser.add_argument("--warmup", type=int, default=8, help="hold phases before the first sample")
    parser.add_argument("--before", type=devices.number, default=2e-9,
                        help="sample this long before each track edge")
    parser.add_argument("--harmonics", type=int, default=5, help="harmonics 2 to this are left out of the noise")
    parser.add_argument("--limit", type=float, default=74.0, help="SNR limit drawn on noise.png, dB")
    parser.set_defaults(run=run)
