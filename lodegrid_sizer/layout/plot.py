"""PNG pictures of written GDS cells, for a look at a layout without a layout editor."""

from pathlib import Path

from .. import design as design_mod


def write_png(gds, png, width=1600, height=1000):
    """Draw every layer of a GDS file, fitted to the picture, into a PNG file."""
    import klayout.lay

    gds = Path(gds)
    if not gds.is_file():
        raise design_mod.DesignError(f"{gds}: no such GDS file; run `make layout` first")
    view = klayout.lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
