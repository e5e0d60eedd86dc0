"""Cell generators of a design and their GDS export.

Each cell is a laygo2 Design: template instances placed on the 50 nm placement grid, wires
drawn as Rect objects between their pins, and a pin with a label for every port. A cell
whose transistors all sit in isolated p-wells gets one deep n-well with a hole per well,
a p-tap along the bottom of each hole and the n-tap of the ring along the top.
"""

from pathlib import Path

from .. import design as design_mod
from . import block, export
from .parts import (Cell, RING_NET, iso_draw, iso_plan, pin_box, route_gates, route_strips,
                    to_nm)


# cells of MIM capacitors

def mim_cell(design, sizes, cell):
    devices = design.cell_devices(cell)
    if len(devices) != 1:
        raise design_mod.DesignError(f"{cell}: a capacitor cell holds exactly one MIM capacitor")
    device = devices[0]
    result = Cell(cell)
    params = {"side": to_nm(sizes[device.name].side), "top": device.nets["top"],
              "bottom": device.nets["bottom"]}
    instance = result.place("cap_mim_m3_1", params, (0, 0), device.name)
    result.port(device.nets["top"], "met4", pin_box(instance, "top"))
    result.port(device.nets["bottom"], "met3", pin_box(instance, "bottom"))
    return result


# cells of transistors in isolated p-wells

def iso_cell(design, sizes, cell):
    """Transistors in isolated p-wells, one hole per well net, in the order of the design file."""
    result = Cell(cell)
    plan = iso_plan(design, sizes, cell, design.cell_devices(cell))
    frame, gates, strips, diff_bottom = iso_draw(result, sizes, plan)
    route_gates(result, [(net, box) for net, box, _ in gates])
    route_strips(result, strips, diff_bottom)

    # ports
    ports = design.cells[cell]["ports"]
    result.port(RING_NET, "met1", pin_box(frame, "ring_tie"))
    labelled = {RING_NET}
    for net, layer, box in result.buses:
        if net in ports and net not in labelled:
            result.port(net, layer, box)
            labelled.add(net)
    for net, box, _, _ in strips:
        if net in ports and net not in labelled:
            result.port(net, "met1", box)
            labelled.add(net)
    missing = [net for net in ports if net not in labelled]
    if missing:
        raise design_mod.DesignError(f"{cell}: ports {missing} touch no device of the cell")
    return result


GENERATORS = {"mim": mim_cell, "iso": iso_cell}


def generator(design, cell):
    if cell == design.block:
        return block.block_cell
    devices = design.cell_devices(cell)
    if devices and all(not d.is_mos for d in devices):
        return GENERATORS["mim"]
    if devices and all(d.is_mos and d.well.startswith("iso:") for d in devices):
        return GENERATORS["iso"]
    raise design_mod.DesignError(f"no layout generator for cell {cell}")


def build(design, sizes, cell):
    """The laygo2 Design of one cell."""
    result = generator(design, cell)(design, sizes, cell)
    result.cover_marker()
    return result.design


def layout_cells(design):
    """The whole block and every cell with devices."""
    return [cell for cell in design.cells if cell == design.block or design.cell_devices(cell)]


def area_um2(design_dir, cell, sizing=None):
    """Bounding-box area of a cell in um2, from its floorplan, without writing GDS."""
    design, _, sizes = design_mod.load(design_dir, sizing)
    width, height = floorplan_um(build(design, sizes, cell))
    return width * height


def floorplan_um(drawn):
    """(width, height) in um of the bounding box of a drawn cell."""
    box = export.bounding_box(drawn)
    return tuple(float(size) for size in (box[1] - box[0]) / 1000.0)


def write_all(design_dir, out_dir, sizing=None, cells=None, floorplans=None):
    """Write out_dir/CELL.gds for each cell; returns the paths. floorplans, a dict, gets each
    cell's (width, height) in um."""
    design, _, sizes = design_mod.load(design_dir, sizing)
    names = cells or layout_cells(design)
    unknown = [cell for cell in names if cell not in design.cells]
    if unknown:
        raise design_mod.DesignError(f"unknown cells: {', '.join(unknown)}")
    written = []
    for cell in names:
        drawn = build(design, sizes, cell)
        written.append(export.write_gds(drawn, Path(out_dir) / f"{cell}.gds"))
        if floorplans is not None:
            floorplans[cell] = floorplan_um(drawn)
    return written
