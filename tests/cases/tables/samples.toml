# Biases and sizes at which the tests compare table lookups with direct ngspice
# operating points. Every sample lies in strong inversion (VGS at least 0.2 V
# above vth) with VDS on a grid node, at 0.1 V or below, or 1 V or more beyond
# VGS - vth, where the tolerances of lodegrid_sizer/tables/direct.py hold. PMOS
# biases are VSG, VSD and VBS. Each finger count differs from the table's one.
# The samples in weak and moderate inversion are in weak/samples.toml.

[[sample]]
device = "nfet_g5v0d10v5"
corner = "tt"
length = 0.5
finger_width = 0.45
fingers = 3
vgs = 3.465
vds = 0.05
vsb = 0.0
note = "msw-like switch at the top supply, 0.45 um fingers"

[[sample]]
device = "nfet_g5v0d10v5"
corner = "ss_hot"
length = 0.55
finger_width = 1.75
fingers = 2
vgs = 3.465
vds = 0.05
vsb = 2.4
note = "mpg_on's body step, 1/W between 1.5 and 2 um"

[[sample]]
device = "nfet_g5v0d10v5"
corner = "ff_cold"
length = 4.0
finger_width = 0.45
fingers = 2
vgs = 2.0
vds = 1.5
vsb = 1.0

[[sample]]
device = "nfet_g5v0d10v5"
corner = "sf"
length = 1.05
finger_width = 5.0
fingers = 2
vgs = 2.5
vds = 3.3
vsb = 0.0
note = "between two lengths, in saturation past the knee"

[[sample]]
device = "nfet_g5v0d10v5"
corner = "fs"
length = 2.0
finger_width = 0.45
fingers = 4
vgs = 2.2
vds = 0.1
vsb = 2.4

[[sample]]
device = "pfet_g5v0d10v5"
corner = "tt"
length = 0.5
finger_width = 1.0
fingers = 2
vgs = 3.465
vds = 0.05
vsb = 0.0

[[sample]]
device = "pfet_g5v0d10v5"
corner = "ss_hot"
length = 0.5
finger_width = 0.45
fingers = 2
vgs = 3.135
vds = 1.5
vsb = 2.4

[[sample]]
device = "pfet_g5v0d10v5"
corner = "ff_cold"
length = 1.0
finger_width = 0.75
fingers = 2
vgs = 3.465
vds = 0.1
vsb = 0.0

[[sample]]
device = "pfet_g5v0d10v5"
corner = "sf"
length = 0.8
finger_width = 3.5
fingers = 3
vgs = 2.2
vds = 2.0
vsb = 0.5
note = "1/W between 3 and 4 um"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "fs"
length = 3.1
finger_width = 10.0
fingers = 2
vgs = 2.5
vds = 1.75
vsb = 1.25

[[sample]]
device = "nfet_05v0_nvt"
corner = "tt"
length = 0.9
finger_width = 0.45
fingers = 2
vgs = 1.5
vds = 0.05
vsb = 0.0

[[sample]]
device = "nfet_05v0_nvt"
corner = "ss_hot"
length = 1.0
finger_width = 1.0
fingers = 2
vgs = 3.465
vds = 0.05
vsb = 2.4

[[sample]]
device = "nfet_05v0_nvt"
corner = "ff_cold"
length = 2.0
finger_width = 3.0
fingers = 2
vgs = 1.0
vds = 2.0
vsb = 0.5

[[sample]]
device = "nfet_05v0_nvt"
corner = "sf"
length = 4.0
finger_width = 1.75
fingers = 3
vgs = 2.0
vds = 1.0
vsb = 1.0

[[sample]]
device = "nfet_05v0_nvt"
corner = "fs"
length = 1.5
finger_width = 10.0
fingers = 2
vgs = 0.8
vds = 0.1
vsb = 0.0
