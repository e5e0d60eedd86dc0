# Points at which the lookup missed its tolerances: those of the fresh review of the
# weak-inversion lookup at commit 0f37a04 (doc/design_review.rst, findings 64 to 67),
# copied from that review's cases, and one of a later draw (finding 72). `make
# tables-check` compares them with direct operating points on the full tables; they
# need the full grid, so no fixture holds them.

[[sample]]
device = "nfet_05v0_nvt"
corner = "ss_hot"
length = 0.9
finger_width = 0.5
fingers = 1
vgs = 0.198
vds = 1.75
vsb = 2.75
note = "design review finding 64: a finger width of 0.5 um, which lay between the nodes 0.45 um and 0.6 um (native) or 0.55 um (PMOS)"

[[sample]]
device = "nfet_05v0_nvt"
corner = "ss_hot"
length = 0.9
finger_width = 0.5
fingers = 6
vgs = 0.198
vds = 1.875
vsb = 2.875
note = "design review finding 64: a finger width of 0.5 um, which lay between the nodes 0.45 um and 0.6 um (native) or 0.55 um (PMOS)"

[[sample]]
device = "nfet_05v0_nvt"
corner = "ss_hot"
length = 0.9
finger_width = 0.5
fingers = 1
vgs = 0.7
vds = 1.75
vsb = 2.75
note = "design review finding 64: a finger width of 0.5 um, which lay between the nodes 0.45 um and 0.6 um (native) or 0.55 um (PMOS)"

[[sample]]
device = "nfet_05v0_nvt"
corner = "tt"
length = 0.9
finger_width = 0.5
fingers = 1
vgs = 0.567
vds = 1.75
vsb = 2.75
note = "design review finding 64: a finger width of 0.5 um, which lay between the nodes 0.45 um and 0.6 um (native) or 0.55 um (PMOS)"

[[sample]]
device = "nfet_05v0_nvt"
corner = "fs"
length = 0.9
finger_width = 0.5
fingers = 1
vgs = 0.627
vds = 1.75
vsb = 2.75
note = "design review finding 64: a finger width of 0.5 um, which lay between the nodes 0.45 um and 0.6 um (native) or 0.55 um (PMOS)"

[[sample]]
device = "nfet_05v0_nvt"
corner = "fs"
length = 1.05
finger_width = 0.5
fingers = 4
vgs = 0.384
vds = 3.375
vsb = 1.125
note = "design review finding 64: a finger width of 0.5 um, which lay between the nodes 0.45 um and 0.6 um (native) or 0.55 um (PMOS)"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "ss_hot"
length = 0.5
finger_width = 0.5
fingers = 1
vgs = 1.008
vds = 1.75
vsb = 2.75
note = "design review finding 64: a finger width of 0.5 um, which lay between the nodes 0.45 um and 0.6 um (native) or 0.55 um (PMOS)"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "tt"
length = 2.05
finger_width = 1.0
fingers = 1
vgs = 3.5
vds = 2.5
vsb = 0.0
note = "design review finding 65: PMOS length just above the 2 um bin edge, strong inversion"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "ss_hot"
length = 2.05
finger_width = 1.0
fingers = 1
vgs = 3.5
vds = 1.5
vsb = 0.0
note = "design review finding 65: PMOS length just above the 2 um bin edge, strong inversion"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "tt"
length = 2.1
finger_width = 1.0
fingers = 1
vgs = 3.5
vds = 3.375
vsb = 1.125
note = "design review finding 65: PMOS length just above the 2 um bin edge, strong inversion"

[[sample]]
device = "nfet_g5v0d10v5"
corner = "ss_hot"
length = 2.2
finger_width = 1.0
fingers = 1
vgs = 0.0
vds = 1.75
vsb = 0.125
note = "design review finding 66: VGS at the bottom of the sweep, VSB in its first step"

[[sample]]
device = "nfet_g5v0d10v5"
corner = "ss_hot"
length = 2.1
finger_width = 9.0
fingers = 4
vgs = 0.002
vds = 0.094
vsb = 0.125
note = "design review finding 66: VGS at the bottom of the sweep, VSB in its first step"

[[sample]]
device = "nfet_05v0_nvt"
corner = "sf"
length = 0.9
finger_width = 0.45
fingers = 1
vgs = 0.0
vds = 0.05
vsb = 0.125
note = "design review finding 66: VGS at the bottom of the sweep, VSB in its first step"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "sf"
length = 1.9
finger_width = 6.55
fingers = 3
vgs = 1.627
vds = 2.5
vsb = 0.0
note = "design review finding 67: PMOS drain terminal current at sf below the 2.5 V limit of the comparison"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "sf"
length = 1.9
finger_width = 6.55
fingers = 3
vgs = 1.627
vds = 1.75
vsb = 0.0
note = "design review finding 67: PMOS drain terminal current at sf below the 2.5 V limit of the comparison"

[[sample]]
device = "pfet_g5v0d10v5"
corner = "ff_cold"
length = 1.0
finger_width = 0.75
fingers = 7
vgs = 1.369
vds = 1.5
vsb = 1.383
note = "a finger width at the 0.75 um bin edge with seven fingers, where ngspice takes the lower bin; found by a draw with seed 2 outside the project"
