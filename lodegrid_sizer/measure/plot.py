"""PNG plots of the benches, written beside each run's waveforms.

Every plot is drawn on a bare Agg canvas, so that no display and no pyplot
state is involved. A plot is written after the bench has printed its figures
and shows the same numbers, with the waveforms or spectrum behind them.
"""

from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
import numpy as np

from . import MeasureError, waves

BEFORE = 2e-9
AFTER = 10e-9
COLOURS = ("black", "tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:gray",
           "tab:cyan", "tab:olive")
LEVEL_FLOOR_DBC = -140.0


def edge_nets(prefix):
    return ["clk"] + [f"{prefix}.{net}" for net in ("gate", "top", "bot", "pg", "body")] + ["vout", "vin"]


def step_edges(time, volts, vdd, settle=5e-9):
    """The track edge after the steepest rise of vin in hold, and the hold edge after it.

    Only samples inside hold phases, from settle after the hold edge up to the
    next track edge, count, so the switch's kick on vin at each edge is not
    taken for the bench's step. Between two such samples a sine at fs/2 moves
    by a few tens of mV; the bench's step moves 1.5 V.
    """
    track = waves.crossings(time, volts["clk"], vdd / 2, rising=True)
    hold = waves.crossings(time, volts["clk"], vdd / 2, rising=False)
    inside = np.zeros(len(time), dtype=bool)
    for start in hold:
        later = track[track > start]
        inside |= (time >= start + settle) & (time < (later[0] if len(later) else time[-1]))
    pair = inside[:-1] & inside[1:]
    if not pair.any():
        raise MeasureError("no hold phase longer than the settling time to look for the vin step in")
    rise = np.where(pair, np.diff(volts["vin"]), -np.inf)
    step = time[int(np.argmax(rise)) + 1]
    track = track[track >= step]
    if not len(track):
        raise MeasureError(f"no track edge after the vin step at {step * 1e9:.2f} ns to plot")
    hold = hold[hold > track[0]]
    if not len(hold):
        raise MeasureError(f"no hold edge after the track edge at {track[0] * 1e9:.2f} ns to plot")
    return (("track", track[0]), ("hold", hold[0]))


def save(figure, png):
    png = Path(png)
    FigureCanvasAgg(figure)
    figure.savefig(png, dpi=100)
    return png


def stress(png, time, volts, pair, limit, vdd, corner, prefix="xdut"):
    """Boot nets around one track and hold edge, and the worst terminal pair over the run."""
    figure = Figure(figsize=(15, 10), layout="constrained")
    grid = figure.add_gridspec(2, 2, height_ratios=(3, 2))

    # edge close-ups, with both nets of the worst pair
    nets = edge_nets(prefix)
    nets += [net for net in pair.nets if net not in nets]
    nets = [net for net in nets if net in volts and net != "0"]
    first = None
    for column, (phase, edge) in enumerate(step_edges(time, volts, vdd)):
        axes = figure.add_subplot(grid[0, column], sharey=first)
        first = first or axes
        inside = (time >= edge - BEFORE) & (time <= edge + AFTER)
        for net, colour in zip(nets, COLOURS):
            axes.plot((time[inside] - edge) * 1e9, volts[net][inside], color=colour, label=net,
                      linewidth=2.2 if net in pair.nets else 1.3)
        axes.axvline(0, color="gray", linestyle=":", linewidth=1)
        axes.set_title(f"{phase} edge at {edge * 1e9:.2f} ns (clk through {vdd / 2:g} V)")
        axes.set_xlabel(f"time from the {phase} edge (ns)")
        axes.set_ylabel("voltage (V)")
        axes.set_xlim(-BEFORE * 1e9, AFTER * 1e9)
        axes.grid(alpha=0.3)
    first.legend(loc="lower right", fontsize=9, framealpha=0.9, ncol=2)

    # worst pair over the run
    net_a, net_b = pair.nets
    across = np.abs(volts[net_a] - volts[net_b])
    axes = figure.add_subplot(grid[1, :])
    axes.plot(time * 1e6, across, color="tab:blue", linewidth=0.6, label=f"|v({net_a}) - v({net_b})|")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1.5, label=f"limit {limit:g} V")
    axes.plot([pair.instant * 1e6], [pair.value], "v", color="tab:red", markersize=9,
              label=f"worst {pair.value:.4f} V at {pair.instant * 1e9:.2f} ns")
    axes.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    axes.set_ylim(0, max(pair.value, limit) * 1.3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("worst terminal pair over the whole transient")
    axes.legend(loc="upper right", fontsize=9, framealpha=0.9, ncol=3)
    axes.grid(alpha=0.3)

    figure.suptitle(f"track_hold stress at {corner}, {vdd:g} V\nworst terminal pair: {pair.where}, "
                    f"{pair.value:.4f} V", fontsize=13)
    return save(figure, png)


def fitted_sine(samples, fundamental):
    """Offset, sine and cosine at the input's bin, by least squares, as a function of sample index."""
    count = len(samples)
    index = np.arange(count)

    def basis(at):
        phase = 2 * np.pi * fundamental * at / count
        return np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])

    coefficients = np.linalg.lstsq(basis(index), samples, rcond=None)[0]
    return lambda at: basis(np.asarray(at, dtype=float)) @ coefficients


def sfdr(png, samples, fundamental, sfdr_db, spur, spectrum, limit, corner=None):
    """Held samples with the fitted input, and the amplitude spectrum in dBc."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    figure = Figure(figsize=(15, 7), layout="constrained")
    grid = figure.add_gridspec(2, 2, height_ratios=(2, 1))
    held = figure.add_subplot(grid[0, 0])
    error = figure.add_subplot(grid[1, 0], sharex=held)
    bins = figure.add_subplot(grid[:, 1])

    # held samples and their error
    index = np.arange(count)
    sine = fitted_sine(samples, fundamental)
    fine = np.linspace(0, count - 1, 40 * count)
    held.plot(fine, sine(fine), color="tab:gray", linewidth=0.5, label=f"fitted sine, bin {fundamental}")
    held.plot(index, samples, "o", color="tab:blue", markersize=5, label="held vout")
    held.set_ylabel("held vout (V)")
    held.set_title(f"{count} held samples, each read before a track edge")
    span = samples.max() - samples.min()
    held.set_ylim(samples.min() - 0.05 * span, samples.max() + 0.25 * span)
    held.legend(loc="upper center", fontsize=9, framealpha=0.9, ncol=2)
    held.grid(alpha=0.3)
    error.plot(index, (samples - sine(index)) * 1e3, color="tab:red", linewidth=1, marker=".")
    error.axhline(0, color="gray", linewidth=0.8)
    error.set_xlim(-1, count)
    error.set_xlabel("sample index")
    error.set_ylabel("held minus fit (mV)")
    error.grid(alpha=0.3)

    # spectrum
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(spectrum / spectrum[fundamental])
    level = np.maximum(level, LEVEL_FLOOR_DBC)
    index = np.arange(len(level))
    bottom = min(LEVEL_FLOOR_DBC, -limit - 40)
    bins.vlines(index, bottom, level, color="tab:blue", linewidth=2)
    bins.plot(index, level, "o", color="tab:blue", markersize=4)
    bins.plot([0], [level[0]], "o", color="tab:gray", markersize=7, label="DC, not a spur")
    bins.plot([fundamental], [level[fundamental]], "o", color="tab:green", markersize=7,
              label=f"fundamental, bin {fundamental}")
    bins.plot([spur], [level[spur]], "o", color="tab:red", markersize=9,
              label=f"worst spur, bin {spur}: {level[spur]:.1f} dBc")
    bins.axhline(-limit, color="tab:red", linestyle="--", linewidth=1.5, label=f"limit, {limit:g} dB below")
    bins.set_xlim(-0.7, len(level) - 0.3)
    bins.set_ylim(bottom, max(10.0, level.max() + 10))
    bins.set_xlabel("bin (multiples of fs / N)")
    bins.set_ylabel("amplitude (dBc)")
    bins.set_title(f"amplitude spectrum, no window, fundamental at bin {fundamental}")
    bins.legend(loc="upper center", fontsize=9, framealpha=0.9)
    bins.grid(alpha=0.3)

    where = f" at {corner}" if corner else ""
    figure.suptitle(f"track_hold sfdr{where}: SFDR {sfdr_db:.2f} dB", fontsize=13)
    return save(figure, png)


def settling(png, curves, limit, corner=None):
    """log10 of |vout - vin| / step over the track phase after each step, against the limit in %."""
    figure = Figure(figsize=(15, 6), layout="constrained")
    first = None
    worst = max(step.share for _, step, _, _ in curves)
    bound = np.log10(limit / 100)
    for column, (name, step, time, share) in enumerate(curves):
        axes = figure.add_subplot(1, len(curves), column + 1, sharey=first)
        first = first or axes

        # a settled sample can read exactly zero
        level = np.log10(np.maximum(share, 1e-12))
        axes.plot(time * 1e9, level, color="tab:blue", linewidth=1.3, label="|vout - vin| / step")
        axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1.5, label=f"limit {limit:g} %")
        end = (step.end - step.track) * 1e9
        axes.plot([end], [np.log10(max(step.share, 1e-12))], "o", color="tab:red" if step.share == worst
                  else "tab:green", markersize=8, label=f"at the hold edge: {step.share * 100:.4f} %")
        axes.set_title(f"step {name}, {step.before:.3f} V to {step.after:.3f} V "
                       f"({step.size:.3f} V), track edge at {step.track * 1e9:.2f} ns")
        axes.set_xlabel("time from the track edge (ns)")
        axes.set_ylabel("log10(|vout - vin| / step)")
        axes.set_xlim(0, end * 1.02)
        axes.legend(loc="upper right", fontsize=9, framealpha=0.9)
        axes.grid(alpha=0.3)
    first.set_ylim(min(bound, np.log10(max(worst, 1e-12))) - 1.5, 0.5)

    where = f" at {corner}" if corner else ""
    figure.suptitle(f"track_hold settling{where}: worst error {worst * 100:.4f} % of the step", fontsize=13)
    return save(figure, png)


def pedestal(png, rows, limit, corner=None):
    """Pedestal against vin with its spread, and the turn-off and body delays after the hold edge.

    rows holds vin, pedestal, turn-off, body half-fall and trk_bd rise per level, in V and s.
    """
    vin, level, turn_off, fall, rise = np.asarray(rows, dtype=float).T
    level = level * 1e3
    figure = Figure(figsize=(15, 6), layout="constrained")
    held = figure.add_subplot(1, 2, 1)
    delays = figure.add_subplot(1, 2, 2, sharex=held)

    # pedestal and its spread
    low, high = level.min(), level.max()
    middle = (low + high) / 2
    held.axhspan(low, high, color="tab:blue", alpha=0.15, label=f"spread {high - low:.3f} mV")
    for bound in (middle - limit / 2, middle + limit / 2):
        held.axhline(bound, color="tab:red", linestyle="--", linewidth=1.5,
                     label=f"limit {limit:g} mV, centred on the spread" if bound < middle else None)
    held.plot(vin, level, "o-", color="tab:blue", markersize=6, label="vout - vin, late in the last clean hold")
    for index, colour, name in ((int(np.argmin(level)), "tab:green", "smallest"),
                                (int(np.argmax(level)), "tab:red", "largest")):
        held.plot([vin[index]], [level[index]], "o", color=colour, markersize=10,
                  label=f"{name}, {level[index]:.3f} mV at {vin[index]:.3f} V")
    held.set_xlabel("vin (V)")
    held.set_ylabel("pedestal (mV)")
    held.set_title("hold pedestal per level")
    held.set_ylim(middle - max(limit, high - low), middle + max(limit, high - low))
    held.legend(loc="upper right", fontsize=9, framealpha=0.9)
    held.grid(alpha=0.3)

    # edges after the hold edge
    ground = np.maximum(fall, rise)
    delays.plot(vin, turn_off * 1e9, "o-", color="tab:blue", label="turn-off: gate - vout through vt")
    delays.plot(vin, fall * 1e9, "s:", color="tab:orange", markersize=4, label="body through half its level")
    delays.plot(vin, rise * 1e9, "^:", color="tab:purple", markersize=4, label="trk_bd through vdd/2")
    delays.plot(vin, ground * 1e9, "o-", color="tab:red", label="body grounded, the later of the two")
    delays.set_xlabel("vin (V)")
    delays.set_ylabel("time after the hold edge (ns)")
    delays.set_ylim(min(0.0, turn_off.min() * 1e9 * 1.3), ground.max() * 1e9 * 1.3)
    delays.set_title(f"body grounded at least {(ground - turn_off).min() * 1e9:.3f} ns after turn-off")
    delays.legend(loc="lower right", fontsize=9, framealpha=0.9)
    delays.grid(alpha=0.3)

    where = f" at {corner}" if corner else ""
    figure.suptitle(f"track_hold pedestal{where}: variation {high - low:.3f} mV over "
                    f"{vin.min():.3f} V to {vin.max():.3f} V", fontsize=13)
    return save(figure, png)


def noise(png, power, quiet_power, fundamental, harmonics, snr_db, quiet_db, limit, corner=None):
    """Power spectrum of the noisy and quiet held samples in dBc, harmonic bins marked, and the noise floor."""
    figure = Figure(figsize=(12, 7), layout="constrained")
    axes = figure.add_subplot(1, 1, 1)
    index = np.arange(len(power))
    with np.errstate(divide="ignore"):
        level = np.maximum(10 * np.log10(power / power[fundamental]), LEVEL_FLOOR_DBC)
        quiet = np.maximum(10 * np.log10(quiet_power / quiet_power[fundamental]), LEVEL_FLOOR_DBC)
    counted = np.ones(len(power), dtype=bool)
    counted[[0, fundamental, *harmonics.values()]] = False
    floor = 10 * np.log10(power[counted].mean() / power[fundamental])

    bottom = LEVEL_FLOOR_DBC
    axes.vlines(index, bottom, level, color="tab:blue", linewidth=2)
    axes.plot(index[counted], level[counted], "o", color="tab:blue", markersize=4, label="noise bins, counted")
    axes.plot(index, quiet, "_", color="tab:gray", markersize=10, markeredgewidth=2, label="quiet run")
    axes.plot([0], [level[0]], "o", color="tab:gray", markersize=7, label="DC, not counted")
    axes.plot([fundamental], [level[fundamental]], "o", color="tab:green", markersize=7,
              label=f"fundamental, bin {fundamental}")
    orders = sorted(harmonics)
    axes.plot([harmonics[order] for order in orders], [level[harmonics[order]] for order in orders], "s",
              color="tab:orange", markersize=8, label="harmonics, not counted")
    for order in orders:
        axes.annotate(f"H{order}", (harmonics[order], level[harmonics[order]]), textcoords="offset points",
                      xytext=(0, 8), ha="center", fontsize=9, color="tab:orange")
    axes.axhline(floor, color="tab:purple", linestyle="-.", linewidth=1.5,
                 label=f"noise floor, mean counted bin: {floor:.1f} dBc")
    axes.set_xlim(-0.7, len(power) - 0.3)
    axes.set_ylim(bottom, max(10.0, level.max() + 5))
    axes.set_xlabel("bin (multiples of fs / N)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"held samples, no window: SNR {snr_db:.2f} dB with noise, {quiet_db:.2f} dB quiet, "
                   f"limit {limit:g} dB")
    axes.legend(loc="upper center", fontsize=9, framealpha=0.9, ncol=2)
    axes.grid(alpha=0.3)

    where = f" at {corner}" if corner else ""
    figure.suptitle(f"track_hold noise{where}: SNR {snr_db:.2f} dB", fontsize=13)
    return save(figure, png)
