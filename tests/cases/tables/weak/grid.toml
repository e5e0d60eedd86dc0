# Grids of the weak-inversion fixture tables, one table per sample of samples.toml:
# in L and VSB every node of the full grid that the lookup's smooth threshold reads
# (up to two on each side of the sample, inside its model bin), in finger width and
# VDS the two nodes around the sample, and VGS from 0.15 V below to 0.15 V above it
# on the 25 mV grid, for the threshold alignment and the shift of several fingers.
# test_weak_fixture_holds_every_node_that_the_full_grid_would_read checks the choice.
# Built by
#   lodegrid-sizer tables --grid tests/cases/tables/weak/grid.toml --out tests/cases/tables/weak \
#       --runs build/tables/fixture-runs-weak

[[table]]
device = "nfet_g5v0d10v5"
corner = "ss_hot"
lengths = [1.1, 1.2, 1.3, 1.4]
widths = [1.5, 2.0]
vsb = [0.25, 0.5, 0.75, 1.0]
vds = [1.5, 1.75]
vgs = [0.750, 1.075, 0.025]

[[table]]
device = "nfet_g5v0d10v5"
corner = "fs"
lengths = [2.0, 2.2, 2.4, 2.6]
widths = [5.0, 5.85]
vsb = [0.0, 0.25, 0.5]
vds = [0.075, 0.0875]
vgs = [0.825, 1.150, 0.025]

[[table]]
device = "nfet_g5v0d10v5"
corner = "tt"
lengths = [1.5, 1.6, 1.7, 1.8]
widths = [0.45, 0.55]
vsb = [0.0, 0.25, 0.5]
vds = [0.05, 0.0625]
vgs = [0.625, 0.950, 0.025]

[[table]]
device = "pfet_g5v0d10v5"
corner = "tt"
lengths = [1.3, 1.4, 1.5, 1.6]
widths = [2.0, 2.95]
vsb = [0.0, 0.25, 0.5, 0.75]
vds = [2.25, 2.5]
vgs = [0.800, 1.125, 0.025]

[[table]]
device = "pfet_g5v0d10v5"
corner = "sf"
lengths = [2.8, 3.0, 3.2, 3.4]
widths = [0.55, 0.7]
vsb = [1.75, 2.0, 2.25, 2.5]
vds = [0.05, 0.0625]
vgs = [1.425, 1.750, 0.025]

[[table]]
device = "nfet_05v0_nvt"
corner = "ss_hot"
lengths = [1.0, 1.1, 1.2]
widths = [2.0, 3.0]
vsb = [2.5, 2.75, 3.0]
vds = [3.25, 3.5]
vgs = [0.350, 0.675, 0.025]

[[table]]
device = "nfet_05v0_nvt"
corner = "ff_cold"
lengths = [2.4, 2.6, 2.8, 3.0]
widths = [7.0, 9.95]
vsb = [1.0, 1.25, 1.5, 1.75]
vds = [0.0875, 0.1]
vgs = [0.375, 0.700, 0.025]
