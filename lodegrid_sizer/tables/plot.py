"""gm/ID charts of the tables: ID/W, gm/gds and fT against gm/ID for a few lengths."""

import math
from pathlib import Path

from . import table

LENGTHS = (1.0, 2.0, 4.0)


def chart_lengths(entry):
    """The table's shortest length and those of 1, 2 and 4 um that it holds."""
    stored = entry.grids["length"]
    chosen = [float(stored[0])] + [length for length in LENGTHS
                                   if stored[0] + 1e-9 < length <= stored[-1] + 1e-9]
    return chosen


def curves(entry, length, width, vds, vsb):
    """gm/ID, ID/W, gm/gds and fT over the VGS grid, from the point where ID exceeds 1 pA/um."""
    gm = entry.curve("gm", length, width, vds, vsb)
    current = entry.curve("id", length, width, vds, vsb)
    gds = entry.curve("gds", length, width, vds, vsb)
    cgg = entry.curve("cgg", length, width, vds, vsb)
    keep = current > 1e-12
    gm, current, gds, cgg = gm[keep], current[keep], gds[keep], cgg[keep]
    return {"gm_id": gm / current, "id_w": current, "gm_gds": gm / gds, "ft": gm / (2 * math.pi * cgg)}


def write(entry, path, vds, vsb, width):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 3, figsize=(15, 4.6))
    for length in chart_lengths(entry):
        data = curves(entry, length, width, vds, vsb)
        label = f"L = {length:g} um"
        axes[0].semilogy(data["gm_id"], data["id_w"] * 1e6, label=label)
        axes[1].plot(data["gm_id"], data["gm_gds"], label=label)
        axes[2].semilogy(data["gm_id"], data["ft"] / 1e9, label=label)
    sense = "VSD" if entry.header.get("polarity") == "p" else "VDS"
    axes[0].set_ylabel("ID/W (uA/um)")
    axes[1].set_ylabel("gm/gds")
    axes[2].set_ylabel("fT (GHz)")
    for axis in axes:
        axis.set_xlabel("gm/ID (1/V)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend()
    figure.suptitle(f"{entry.device} at {entry.corner} ({entry.header.get('process')}, "
                    f"{entry.header.get('temp'):g} C), finger W = {width:g} um, {sense} = {vds:g} V, "
                    f"{'VBS' if sense == 'VSD' else 'VSB'} = {vsb:g} V")
    return save_figure(figure, pyplot, path)


def save_figure(figure, pyplot, path, dpi=90):
    """Lay out, write and close a figure; the folder is made if need be."""
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=dpi)
    pyplot.close(figure)
    return path


# quantities of the check chart, one panel each
CHECK_PANELS = (("id", "gm", "terminal"), ("gds", "gmb"), ("cgg", "cgs", "cgd", "cdd"), ("vth",))


def check_chart(results, path):
    """The error of every comparison of a check as a share of its tolerance, against the direct
    run's gm/ID: a point above 1 is a miss."""
    if not results:
        raise table.TableError("no comparisons to chart")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(CHECK_PANELS), figsize=(16, 4.2), sharey=True)
    top = max(1.2, max(result.error / result.tolerance for result in results) * 1.05)
    for axis, quantities in zip(axes, CHECK_PANELS):
        for quantity in quantities:
            chosen = [result for result in results if result.quantity == quantity]
            axis.scatter([result.gm_id for result in chosen], [result.error / result.tolerance for result in chosen],
                         s=9, alpha=0.6, label=f"{quantity} ({len(chosen)})")
        axis.axhline(1.0, color="red", linewidth=1)
        axis.set_yscale("log")
        axis.set_ylim(1e-3, top)
        axis.set_xlabel("gm/ID of the direct run (1/V)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("error / tolerance")
    misses = sum(not result.passed for result in results)
    figure.suptitle(f"table lookups against direct operating points: {len(results)} comparisons, "
                    f"{misses} above their tolerance")
    return save_figure(figure, pyplot, path)


def write_all(folder, out, vds, vsb, width):
    paths = sorted(Path(folder).glob("*.npz"))
    if not paths:
        raise table.TableError(f"no table files in {folder}")
    written = []
    for path in paths:
        entry = table.load(path)
        written.append(write(entry, Path(out) / (path.stem + ".png"), vds, vsb, width))
    return written
