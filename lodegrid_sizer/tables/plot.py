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
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    return path


def write_all(folder, out, vds, vsb, width):
    paths = sorted(Path(folder).glob("*.npz"))
    if not paths:
        raise table.TableError(f"no table files in {folder}")
    written = []
    for path in paths:
        entry = table.load(path)
        written.append(write(entry, Path(out) / (path.stem + ".png"), vds, vsb, width))
    return written
