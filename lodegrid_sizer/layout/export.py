"""Export of a laygo2 Design to GDS through klayout.db, flattened into one top cell."""

from pathlib import Path

import klayout.db
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.util import transform as laygo_transform

from . import tech

LABEL_SIZE = 0.1


def _placed(xy, instance):
    """Box xy of an instance's element in the coordinates of the instance's parent."""
    matrix = laygo_transform.Mt(instance.transform)
    corners = np.asarray(xy) @ matrix.T + np.asarray(instance.xy)
    return np.sort(corners, axis=0)


def shapes(design):
    """(layer, box, kind, text) of every rect, pin and text in a Design, instances flattened."""
    result = []
    for instance in design.virtual_instances.values():
        for element in instance.native_elements.values():
            if isinstance(element, Rect):
                result.append((element.layer, _placed(element.xy, instance), "rect", None))
    for rect in design.rects.values():
        result.append((rect.layer, np.sort(np.asarray(rect.xy), axis=0), "rect", None))
    for pin in design.pins.values():
        result.append((list(pin.layer), np.sort(np.asarray(pin.xy), axis=0), "pin", pin.netname))
    for text in design.texts.values():
        result.append((text.layer, np.asarray(text.xy), "text", text.text))
    return result


def bounding_box(design):
    """[[x0, y0], [x1, y1]] in nm of every drawn shape."""
    boxes = [box for _, box, kind, _ in shapes(design) if kind != "text"]
    low = np.min([box[0] for box in boxes], axis=0)
    high = np.max([box[1] for box in boxes], axis=0)
    return np.array([low, high])


def write_gds(design, path):
    """Write a Design as one flat cell named after it; pins get a pin shape and a label."""
    layout = klayout.db.Layout()
    layout.dbu = tech.UNIT * 1e6
    top = layout.create_cell(design.cellname)
    indices = {}

    def index(pair):
        if pair not in indices:
            indices[pair] = layout.layer(*pair)
        return indices[pair]

    regions = {}
    for layer, box, kind, text in shapes(design):
        if kind == "rect":
            pair = tech.gds_layer([layer[0], tech.DRAWING])
            box = klayout.db.Box(int(box[0][0]), int(box[0][1]), int(box[1][0]), int(box[1][1]))
            regions.setdefault(pair, klayout.db.Region()).insert(box)
        elif kind == "pin":
            name = layer[0]
            box = klayout.db.Box(int(box[0][0]), int(box[0][1]), int(box[1][0]), int(box[1][1]))
            top.shapes(index(tech.gds_layer([name, tech.PIN]))).insert(box)
            label = klayout.db.Text(text, klayout.db.Trans(box.center().x, box.center().y))
            label.size = int(LABEL_SIZE / layout.dbu)
            top.shapes(index(tech.gds_layer([name, tech.LABEL]))).insert(label)
        else:
            point = box if box.ndim == 1 else box[0]
            label = klayout.db.Text(text, klayout.db.Trans(int(point[0]), int(point[1])))
            top.shapes(index(tech.gds_layer([layer[0], tech.LABEL]))).insert(label)

    # overlapping rectangles of one layer are merged into clean polygons
    for pair, region in regions.items():
        top.shapes(index(pair)).insert(region.merged())

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
