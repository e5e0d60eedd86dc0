"""Diffusion geometry of the MOS templates, shared by the netlister and the layout."""

# Source and drain diffusion lengths along the channel, in um. An inner region
# lies between two gates and is shared; an outer one ends a finger row.
SD_INNER_UM = 0.28
SD_OUTER_UM = 0.285


def mos_diffusion(finger_width, fingers):
    """AD, AS (um2) and PD, PS (um) of a finger row, drain on the odd regions.

    Regions alternate source, drain, source, ... from the left, so an even
    finger count has two outer sources and an odd one an outer source and
    an outer drain.
    """
    regions = fingers + 1
    lengths = [SD_OUTER_UM if i in (0, regions - 1) else SD_INNER_UM for i in range(regions)]
    area = {"s": 0.0, "d": 0.0}
    perimeter = {"s": 0.0, "d": 0.0}
    for i, length in enumerate(lengths):
        side = "s" if i % 2 == 0 else "d"
        area[side] += length * finger_width
        # The kit's models set perMod = 1, so a perimeter includes its gate edges, as
        # Magic extracts it; the model takes the gate edges off again.
        perimeter[side] += 2 * length + 2 * finger_width
    return area["d"], area["s"], perimeter["d"], perimeter["s"]
