"""laygo2 technology for SKY130: the placement grid, the layer names and the rule values.

Coordinates are integer nanometres. Instances sit on the one 50 nm placement grid, and
shapes inside a template sit on the 5 nm manufacturing grid. The rule values come from the
kit's Magic and KLayout rule decks, for the 5 V (thick-oxide) devices.
"""

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid

from .. import grid as sizing_grid
from . import layers

PITCH = sizing_grid.PITCH_NM
MANUFACTURING = 5
UNIT = 1e-9

# laygo2 layer names: [name, purpose]
DRAWING = "drawing"
PIN = "pin"
LABEL = "label"


def gds_layer(layer):
    """GDS (layer, datatype) of a laygo2 [name, purpose] pair."""
    name, purpose = layer[0], layer[1]
    if purpose == PIN:
        return layers.PINS[name]
    if purpose == LABEL:
        return layers.LABELS[name]
    return layers.LAYERS[name]


def placement_grid():
    """The 50 nm placement grid in x and y."""
    horizontal = OneDimGrid(name="placement_x", scope=[0, PITCH], elements=[0])
    vertical = OneDimGrid(name="placement_y", scope=[0, PITCH], elements=[0])
    return PlacementGrid(name="placement", vgrid=horizontal, hgrid=vertical)


def snap_up(value, pitch=PITCH):
    return -(-int(value) // pitch) * pitch


def snap_down(value, pitch=PITCH):
    return (int(value) // pitch) * pitch


def snap_box(box, pitch=PITCH):
    """Grow a box [[x0, y0], [x1, y1]] outward to the grid."""
    box = np.asarray(box)
    return np.array([[snap_down(box[0][0], pitch), snap_down(box[0][1], pitch)],
                     [snap_up(box[1][0], pitch), snap_up(box[1][1], pitch)]])


class Rules:
    """Rule values in nm for 5 V devices under the thick-oxide marker."""

    # wells
    DNWELL_WIDTH = 3000
    NWELL_WIDTH = 840
    HV_NWELL_SPACE = 2000
    NWELL_OVER_DNWELL_OUT = 400
    NWELL_OVER_DNWELL_IN = 1030
    NWELL_NDIFF = 340
    NWELL_PTAP = 130
    NWELL_ENCLOSE_PDIFF = 330
    NWELL_ENCLOSE_NTAP = 330
    NTAP_PTAP = 760

    # diffusion and taps
    DIFF_SPACE = 300
    DIFF_TAP = 370
    TAP_LICON_END = 120
    TAP_LICON_SIDE = 40

    # poly
    POLY_ENDCAP = 130
    POLY_SPACE = 210
    POLY_LICON = 50
    POLY_LICON_END = 80
    GATE_CONTACT_NDIFF = 190
    GATE_CONTACT_PDIFF = 235

    # contacts and local interconnect
    LICON = 170
    LICON_SPACE = 170
    LICON_GATE = 55
    DIFF_LICON = 60
    NPC_LICON = 100
    LI_WIDTH = 170
    LI_SPACE = 170
    LI_LICON_END = 80
    MCON = 170
    MCON_SPACE = 190

    # metals and vias
    M1_WIDTH = 140
    M1_SPACE = 140
    M1_MCON = 30
    M1_MCON_END = 60
    M1_AREA = 83000
    VIA = 150
    VIA_SPACE = 170
    M1_VIA = 55
    M1_VIA_END = 85
    M2_VIA = 55
    M2_VIA_END = 85
    M2_WIDTH = 140
    M2_SPACE = 140
    M2_AREA = 67600
    VIA2 = 200
    VIA2_SPACE = 200
    M2_VIA2 = 40
    M2_VIA2_END = 85
    M3_VIA2 = 65
    M3_WIDTH = 300
    M3_SPACE = 300
    VIA3 = 200
    VIA3_SPACE = 200
    M3_VIA3 = 60
    M3_VIA3_END = 90
    M4_VIA3 = 65
    M4_WIDTH = 300

    # MIM capacitor
    CAPM_WIDTH = 1000
    M3_ENCLOSE_CAPM = 150
    CAPM_ENCLOSE_VIA3 = 140

    # implants and markers
    IMPLANT_ENCLOSE = 125
    IMPLANT_WIDTH = 380
    HVI_WIDTH = 600
    HVNTM_ENCLOSE = 185
    HVNTM_WIDTH = 700
