# gm/ID tables

The sizer reads the three 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and
nfet_05v0_nvt) from tables of ngspice DC sweeps, one table per device and
corner of the specification (tt, ss_hot, ff_cold, sf and fs). The ranges
step and the block owners look up drain current, conductances, threshold and
capacitances in them instead of running ngspice. `make tables` builds all 15
into build/tables/, and `make tables-check` compares their lookups with
direct ngspice operating points.

## Sweeps

Each table holds every combination of the axes below. VGS is one DC sweep
and ngspice's control loop steps VDS and VSB with `alter`. A PMOS is swept
with mirrored signs, so its axes are VSG, VSD and VBS, all positive.

| axis | values |
|---|---|
| VGS | 0 to 3.5 V in 25 mV steps (141 points) |
| VDS | 0.05 V, 0.1 V, then 0.25 V to 3.5 V in 0.25 V steps (16) |
| VSB | 0 to 3 V in 0.25 V steps (13) |
| L | 0.5 to 1 um by 0.05 um, 1.1 to 2 um by 0.1 um, 2.2 to 4 um by 0.2 um, and 1.95 um and 3.95 um (33; the native device from 0.9 um, 25) |
| finger W | nfet_g5v0d10v5: 0.45, 0.55, 0.7, 0.75, 0.85, 0.95, 1, 1.1, 1.25, 1.5, 2, 2.95, 3, 3.75, 4.95, 5, 5.85, 6.95, 7, 8.25 and 10 um |
| | pfet_g5v0d10v5: 0.45, 0.55, 0.7, 0.75, 0.85, 0.95, 1, 1.1, 1.25, 1.5, 2, 2.95, 3, 4, 5, 6.95, 7, 8.25 and 10 um |
| | nfet_05v0_nvt: 0.45, 0.6, 0.75, 0.95, 1, 1.25, 1.5, 2, 3, 4.6, 7, 9.95 and 10 um |

One run sweeps one device, corner and finger width, with an instance for
every length on shared nodes (nf = 1, the diffusion areas of a one-finger
template, nrd and nrs left to the kit). Runs go to a pool of workers, one
ngspice thread and one folder each, and a progress line follows every run. A
run that fails is reported with its deck and log, and its table is not
written. A run keeps its parsed data until its table is written, so an
interrupted build starts again where it stopped, and a table whose file
already holds the stamps of the decks of this build is not swept again.

The grid has more widths and lengths than the plan's four finger widths
because of the kit's model bins. The continuous models are binned in L (0.5,
0.6, 0.8, 1, 2, 4 and 8 um) and in W (0.42, 0.75, 1, 3, 5, 7 and 15 um for
the NMOS, without 5 um for the PMOS, and 0.42, 1 and 10 um for the native
device), and they do not meet at the edges. A size at an edge takes the
upper bin. Direct operating points of one pfet_g5v0d10v5 finger at ss_hot
(L = 1.7 um, VSG = 2.4 V, VSD = 1.75 V) give 12.89 uA/um at 0.95 um, 12.32 uA/um at 1 um and
12.84 uA/um at 1.05 um. So every edge is a node together with the grid size
just below it, and a lookup strictly between the two is refused. Inside a
bin, the per-width quantities bend in 1/W, most near the lower edge of the
1 um to 3 um bin, and the interior widths keep 1/W interpolation within about
1 % in ID and gm. On a first build with 0.45, 1, 3 and 10 um alone, a 5 um
nfet finger at tt (L = 0.75 um, VGS = 1.795 V, VSB = 3 V) came out 19 % low.

The bin edges come from the kit's model cards
(libs.tech/combined/continuous/models_fet.spice), and the models are those
of the kit's combined library section of each process, included file by
file. Lengths are on the 50 nm placement grid, as are the widths.

## Quantities

A table stores ID, gm, gds, gmb, vth, cgg, cgs, cgd and cdd as ngspice
reports them for the device (its operating-point parameters), divided by the
finger width except vth. So a device of nf fingers of width W carries
nf W times the stored value. For the PMOS, ngspice reports id, gm, gds and
vth as positive magnitudes. cgs and cgd are the derivatives of the gate
charge, dQg/dVs and dQg/dVd, and so are negative in inversion.

These values need care in three places.

- gm, gds and gmb belong to the device inside the kit's default source and
  drain resistance (nrd = nrs = 0.14/W of the wrapper), which takes 8 % of
  the triode current of one 0.45 um finger at tt (L = 0.5 um, VGS = 3.465 V,
  VDS = 50 mV) and 6 % to 11 % in the review's cases (design review,
  finding 41). The terminal slopes of ID are lower. On
  the fixture table at tt (L = 0.5 um, 0.45 um finger) gm at VGS = 2.5 V,
  VDS = 0.05 V is 6.7 % above the central difference of ID, and gds at
  VGS = 3 V, VDS = 0.075 V is 7.9 % above the slope of ID between 0.05 V
  and 0.1 V. ID itself is the terminal current at the terminal biases. The
  listed misses test_gm_is_the_slope_of_id and
  test_gds_is_the_slope_of_id_in_triode keep both cases.
- cgg, cgs, cgd and cdd are intrinsic. They leave out the overlap and
  junction capacitances (capbd and capbs). A 1 MHz AC run of three 0.45 um
  fingers at tt (L = 0.5 um, VGS = 3 V, VDS = 0.05 V) sees 2.30 fF on the
  gate, where the table gives 1.43 fF, and the listed miss
  test_cgg_is_the_gate_capacitance_of_an_ac_run keeps the case. A boost
  ratio or a gate load must add the overlap and junction parts.
- ID is the channel current. Above about 3 V of VDS the drain terminal
  also carries the impact-ionisation current to the body, which ngspice
  reports in neither id nor gds. A random check on an earlier build of the
  tables found the drain current of the pfet_g5v0d10v5 up to 16 % above id
  at VSD = 3.15 V, fs, so the check compares the two only up to 2.5 V.

nrd and nrs are left to the kit, as in the extracted netlists that signoff
judges, which carry neither. The schematic netlists of cells/ write
nrd = nrs = 0 and so carry more triode current than the extracted block.

## Fingers and the threshold shift

The kit's wrappers add a corner shift to vth0 (delvto) that follows the
total width of an instance, not its finger width. At fs, four 0.45 um
fingers of nfet_g5v0d10v5 (L = 2 um, VSB = 2.4 V) sit 27 mV lower in vth
than one, and carry 4 % more current per width. Each table therefore also
holds delvto over length and total width (0.45 um to 100 um, from one
operating-point run of one-finger instances), and `lookup` takes the finger
count of one instance: it moves VGS by delvto(nf W) - delvto(W), the other
way for a PMOS, whose vth0 is negative, and adds the shift to vth. At tt the
shift is zero for all three devices.

The extracted layout has one device per finger (msw's two 2.5 um fingers
are two devices of 2.5 um), so the devices of the layout are looked up with
one finger. The finger count matters for a schematic instance with nf > 1.

## Table files

A table is a NumPy archive, DEVICE__CORNER.npz, written beside and renamed
into place. It holds:

| key | contents |
|---|---|
| header | JSON: format ("lodegrid-table 1"), device, corner, process, temp, polarity, kit ("sky130A"), models (the kit's model files, relative to $PDK_ROOT), model_section, length_edges and width_edges inside the grid, units, quantities, ngspice version, command, creation time and the stamps of its runs |
| length, width, vsb, vds, vgs | the grids, in um and V |
| id ... cdd | float32 arrays over (length, width, vsb, vds, vgs), per um of width |
| total_width, delvto | the threshold shift in V over (length, total width) |

`load(path, device, corner)` refuses a file of another device, corner or
format version, a truncated file, a missing array, a grid that holds NaN or
does not rise, and a quantity that holds NaN or has the wrong shape. It reads
every quantity once to check it and afterwards reads each one when it is
first used, because a table of the nfet_g5v0d10v5 is about 730 MB.

## Lookups

```python
from lodegrid_sizer.tables import table

tables = table.Tables("build/tables")
switch = tables.get("nfet_g5v0d10v5", "ss_hot")
# A/um of a 2.5 um finger at VGS = 3.135 V, VDS = 50 mV, VSB = 0
switch.lookup("id", 0.5, 2.5, 3.135, 0.05, 0.0)
# ID/W, gm/gds or VGS at gm/ID = 10 /V
switch.at_gm_id("id_w", 10.0, 0.5, 2.5, 1.5, 0.0)
```

`table.lookup(folder, device, corner, quantity, L, W, VGS, VDS, VSB,
fingers=1)` does the same in one call, and `lodegrid-sizer tables lookup`
from the command line. A lookup is linear in VGS, VDS, VSB and L and linear
in 1/W between finger widths, and any query outside the grid is refused with
the axis, the value and the table's span. The gm/ID forms find the VGS where
gm/ID equals the target on the falling side of the peak of gm/ID over the
VGS grid, using only the points where ID/W is 1 pA/um or more, and refuse a
target above that peak or below the last point.

## Accuracy

The check runs the same device with its own operating point at a different
finger count, and compares each quantity with the table's per-width value
times the total width. The tolerances below hold in strong inversion (VGS
at least 0.2 V above vth), with VDS on a grid node, at 0.1 V or below, or
1 V or more beyond VGS - vth. There linear interpolation over 25 mV and
0.25 V steps stays close. `lodegrid-sizer tables check` refuses a sample
outside that region.

| quantity | tolerance |
|---|---|
| ID, gm, and the drain terminal current (up to VDS = 2.5 V) | 2 % |
| gmb, cgs | 3 % |
| cgg | 2 % |
| gds, cgd, cdd | 5 % (a difference below 1 % of gm or 2 % of cgg counts as zero) |
| vth | 3 mV, or 0.3 % above 1 V |

On the tables of the build below, `make tables-check` gave these figures.
The 15 samples of tests/cases/tables/samples.toml, one per device and
corner with two to four fingers each, among them VSB = 2.4 V, VGS = 3.465 V
and 0.45 um fingers, all lie within their tolerances. The worst are 0.35 % in
ID and 0.45 % in gm (nfet_g5v0d10v5 at fs, four 0.45 um fingers, L = 2 um,
VSB = 2.4 V), 0.45 % in gds, 0.3 mV in vth and 0.73 % in cgd. The tests
compare the same samples with the fixture tables in CI.

The random check draws 400 samples with seed 1 inside the region, with sizes
on the grid and two to four fingers, and makes 3876 comparisons. The worst
are 1.45 % in ID, 2.40 % in gm, 4.74 % in gds, 2.5 mV in vth, 0.92 % in cgg,
2.41 % in cgs and 1.53 % in the drain terminal current. Three comparisons lie
outside their tolerance, so `make tables-check` ends with an error:

| sample | quantity | error |
|---|---|---|
| pfet_g5v0d10v5, tt, L = 2.1 um, 3 x 0.9 um, VSG = 3.121 V, VSD = 3.422 V, VBS = 0.643 V | gm | 2.40 % |
| nfet_05v0_nvt, ff_cold, L = 2.85 um, 4 x 1.05 um, VGS = 0.662 V, VDS = 0.086 V, VSB = 1.386 V | cgd | 15.1 % |
| the same | cdd | 13.4 % |

The first lies between two VDS nodes high on the output curve, and the other
two about 0.2 V above threshold in triode, where the small cgd and cdd of the
native device change fast with VGS.

Outside the region the interpolation is coarser, as expected of an
exponential current on a 25 mV and 0.25 V grid. Near threshold, single-axis
midpoints gave up to 45 % in ID between two VSB nodes, 11 % between two
lengths and 3 % between two VGS points, and near the knee of the output curve
up to 6 % in ID and gm and 30 % to 100 % in gds between two VDS nodes. The
lookup answers there without a flag, so a block owner who sizes a cascode or
a current source at such a bias should read ID and gm at the VDS node below
and take the larger neighbouring gds.

## Corners

The table gives ID/W in uA/um of a 1 um finger at the shortest length
(0.5 um, the native device 0.9 um) and vth at VDS = 50 mV, from the tables of
the build below.

| device | bias | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| nfet_g5v0d10v5 | VGS = VDS = 1.5 V | 60.1 | 45.0 | 78.9 | 77.9 | 43.6 |
| | VGS = 3.135 V, VDS = 50 mV | 21.46 | 14.55 | 28.84 | 22.52 | 20.38 |
| | vth (mV) | 839 | 785 | 856 | 707 | 971 |
| pfet_g5v0d10v5 | VSG = VSD = 1.5 V | 17.8 | 16.9 | 20.4 | 12.6 | 23.9 |
| | VSG = 3.135 V, VSD = 50 mV | 6.50 | 4.89 | 8.44 | 6.15 | 6.86 |
| | vth (mV) | 865 | 722 | 942 | 980 | 750 |
| nfet_05v0_nvt | VGS = VDS = 1.5 V | 106.9 | 81.8 | 135.5 | 114.0 | 99.9 |
| | VGS = 3.135 V, VDS = 50 mV | 15.89 | 10.47 | 22.46 | 16.19 | 15.59 |
| | vth (mV) | 7 | -81 | 58 | -53 | 67 |

For these devices the kit's sf section is the one with the fast NMOS and the
slow PMOS, the reverse of what its library's header says. At the moderate
bias the slowest NMOS is at fs (43.6 uA/um against 45.0 at ss_hot) and the
slowest PMOS at sf (12.6 against 16.9). For a switch at 3.135 V and 50 mV,
ss_hot is the slowest corner of all three devices. So the ranges step must
take the least or greatest figure over all five corners, not the one of a
corner picked by its name. The ranges step does so (doc/ranges.md), and the
model bins of lodegrid_sizer/grid.py, which refuse a size outside them, are
read from the same model cards as the tables' edges.

## Build

`make tables JOBS=8` on a clean worktree of commit f6ccf5f, on this
machine's 8 cores, swept 280 runs (every finger width of the 15 tables, and
one threshold-shift run per table) in 525 s wall and 4105 CPU-s
(build/tables/build.toml). The whole target, with the charts, took 9 min 11 s
wall and at most 9.5 GB resident memory (GNU time). The tables take 8.2 GB:
732 MB for each table of nfet_g5v0d10v5, 662 MB for pfet_g5v0d10v5 and 343 MB
for nfet_05v0_nvt. On two cores the sweeps would take about 35 minutes,
which is one reason they stay outside CI.

The test fixture, tests/cases/tables/, holds one small table per device and
corner: the two grid nodes of the full grid on each side of its sample in
samples.toml, and the whole VGS sweep for nfet_g5v0d10v5 at tt. `make
tables-fixture` rebuilds it with the command that its grid.toml names, and a
test rebuilds two of them and compares them with the committed files.

## Charts

`lodegrid-sizer tables plot` (run by `make tables`) draws, for every table,
ID/W, gm/gds and fT = gm / (2 pi cgg) against gm/ID at up to four lengths,
for a 1 um finger at VDS = 1.5 V and VSB = 0, into build/tables/plots/.
fT uses the intrinsic cgg, so it is optimistic by the overlap capacitance.
