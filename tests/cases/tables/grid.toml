# Grids of the test fixture tables: for every device and corner the two nodes of
# the full grid on each side of its sample in samples.toml in L, W, VSB and VDS,
# VGS from about 0.1 V below to 0.1 V above (for the threshold shift of several
# fingers), and the whole VGS sweep for nfet_g5v0d10v5 at tt, which the gm/ID tests
# read. test_fixture_grid_brackets_each_sample checks the choice. Built by
#   lodegrid-sizer tables --grid tests/cases/tables/grid.toml --out tests/cases/tables \
#       --runs build/tables/fixture-runs

[[table]]
device = "nfet_g5v0d10v5"
corner = "tt"
lengths = [0.5, 0.55]
widths = [0.45, 0.55]
vsb = [0.0, 0.25]
vds = [0.05, 0.0625]
vgs = [0, 3.5, 0.025]

[[table]]
device = "nfet_g5v0d10v5"
corner = "ss_hot"
lengths = [0.55, 0.6]
widths = [1.5, 2.0]
vsb = [2.25, 2.5]
vds = [0.05, 0.0625]
vgs = [3.35, 3.5, 0.025]

[[table]]
device = "nfet_g5v0d10v5"
corner = "ff_cold"
lengths = [3.95, 4.0]
widths = [0.45, 0.55]
vsb = [1.0, 1.25]
vds = [1.5, 1.75]
vgs = [1.9, 2.1, 0.025]

[[table]]
device = "nfet_g5v0d10v5"
corner = "sf"
lengths = [1.0, 1.1]
widths = [5.0, 5.85]
vsb = [0.0, 0.25]
vds = [3.25, 3.5]
vgs = [2.4, 2.6, 0.025]

[[table]]
device = "nfet_g5v0d10v5"
corner = "fs"
lengths = [2.0, 2.2]
widths = [0.45, 0.55]
vsb = [2.25, 2.5]
vds = [0.1, 0.25]
vgs = [2.1, 2.3, 0.025]

[[table]]
device = "pfet_g5v0d10v5"
corner = "tt"
lengths = [0.5, 0.55]
widths = [1.0, 1.1]
vsb = [0.0, 0.25]
vds = [0.05, 0.0625]
vgs = [3.35, 3.5, 0.025]

[[table]]
device = "pfet_g5v0d10v5"
corner = "ss_hot"
lengths = [0.5, 0.55]
widths = [0.45, 0.5]
vsb = [2.25, 2.5]
vds = [1.5, 1.75]
vgs = [3.025, 3.25, 0.025]

[[table]]
device = "pfet_g5v0d10v5"
corner = "ff_cold"
lengths = [1.0, 1.1]
widths = [0.75, 0.85]
vsb = [0.0, 0.25]
vds = [0.1, 0.25]
vgs = [3.35, 3.5, 0.025]

[[table]]
device = "pfet_g5v0d10v5"
corner = "sf"
lengths = [0.8, 0.85]
widths = [3.0, 4.0]
vsb = [0.5, 0.75]
vds = [2.0, 2.25]
vgs = [2.1, 2.3, 0.025]

[[table]]
device = "pfet_g5v0d10v5"
corner = "fs"
lengths = [3.0, 3.2]
widths = [8.25, 10.0]
vsb = [1.25, 1.5]
vds = [1.75, 2.0]
vgs = [2.4, 2.6, 0.025]

[[table]]
device = "nfet_05v0_nvt"
corner = "tt"
lengths = [0.9, 0.95]
widths = [0.45, 0.5]
vsb = [0.0, 0.25]
vds = [0.05, 0.0625]
vgs = [1.4, 1.6, 0.025]

[[table]]
device = "nfet_05v0_nvt"
corner = "ss_hot"
lengths = [1.0, 1.1]
widths = [1.0, 1.25]
vsb = [2.25, 2.5]
vds = [0.05, 0.0625]
vgs = [3.35, 3.5, 0.025]

[[table]]
device = "nfet_05v0_nvt"
corner = "ff_cold"
lengths = [2.0, 2.2]
widths = [3.0, 4.6]
vsb = [0.5, 0.75]
vds = [2.0, 2.25]
vgs = [0.9, 1.1, 0.025]

[[table]]
device = "nfet_05v0_nvt"
corner = "sf"
lengths = [3.95, 4.0]
widths = [1.5, 2.0]
vsb = [1.0, 1.25]
vds = [1.0, 1.25]
vgs = [1.9, 2.1, 0.025]

[[table]]
device = "nfet_05v0_nvt"
corner = "fs"
lengths = [1.5, 1.6]
widths = [9.95, 10.0]
vsb = [0.0, 0.25]
vds = [0.1, 0.25]
vgs = [0.7, 0.9, 0.025]
