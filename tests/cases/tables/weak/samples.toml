# Samples in weak and moderate inversion at which the tests compare table lookups
# with direct ngspice operating points, two or three of each device and one or two
# at each corner. Each lies between the nodes of L (where the grid has them on the
# placement pitch), finger width and VSB, and VGS sits at the gm/ID of the note,
# read from the full tables with `lodegrid-sizer tables lookup ... vgs --gm-id`
# (98 % of the peak where the device does not reach the target), rounded to 1 mV.
# PMOS biases are VSG, VSD and VBS.

[[sample]]
device = "nfet_g5v0d10v5"
corner = "ss_hot"
length = 1.25
finger_width = 1.75
fingers = 3
vgs = 0.914
vds = 1.5
vsb = 0.6
note = "weak inversion, VDS on a node, gm/ID 14.5 /V in the full table"

[[sample]]
device = "nfet_g5v0d10v5"
corner = "fs"
length = 2.3
finger_width = 5.5
fingers = 2
vgs = 0.99
vds = 0.075
vsb = 0.125
note = "moderate inversion in triode, VSB in the first step, gm/ID 12 /V in the full table"

[[sample]]
device = "nfet_g5v0d10v5"
corner = "tt"
length = 1.65
finger_width = 0.5
fingers = 2
vgs = 0.799
vds = 0.05
vsb = 0.125
note = "weak inversion in triode, VSB in the first step, gm/ID 17 /V in the full table"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "tt"
length = 1.45
finger_width = 2.5
fingers = 4
vgs = 0.953
vds = 2.3
vsb = 0.35
note = "weak inversion, VSD between nodes past the knee, gm/ID 22 /V in the full table"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "sf"
length = 3.1
finger_width = 0.65
fingers = 2
vgs = 1.595
vds = 0.0575
vsb = 2.1
note = "moderate inversion, VSD between triode nodes, gm/ID 12 /V in the full table"

[[sample]]
device = "nfet_05v0_nvt"
corner = "ss_hot"
length = 1.05
finger_width = 2.5
fingers = 2
vgs = 0.515
vds = 3.5
vsb = 2.9
note = "weak inversion, where vth bends with L, gm/ID 20 /V in the full table"

[[sample]]
device = "nfet_05v0_nvt"
corner = "ff_cold"
length = 2.7
finger_width = 8.0
fingers = 3
vgs = 0.53
vds = 0.09
vsb = 1.4
note = "moderate inversion, VDS between triode nodes, gm/ID 15 /V in the full table"
