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
| VGS | -0.3 to 3.5 V in 25 mV steps (153 points) |
| VDS | 0.05 to 0.1 V in 12.5 mV steps, then 0.25 V to 3.5 V in 0.25 V steps (19) |
| VSB | 0 to 3 V in 0.25 V steps (13) |
| L | 0.5 to 1 um by 0.05 um, 1.1 to 2 um by 0.1 um, 2.2 to 4 um by 0.2 um, and 1.95 um and 3.95 um (33; the native device from 0.9 um, 25; the PMOS also 2.05, 2.1 and 2.15 um, 36) |
| finger W | nfet_g5v0d10v5: 0.45, 0.55, 0.7, 0.75, 0.85, 0.95, 1, 1.1, 1.25, 1.5, 2, 2.95, 3, 3.75, 4.95, 5, 5.85, 6.95, 7, 8.25 and 10 um |
| | pfet_g5v0d10v5: 0.45, 0.5, 0.55, 0.7, 0.75, 0.85, 0.95, 1, 1.1, 1.25, 1.5, 2, 2.95, 3, 4, 5, 6.95, 7, 8.25 and 10 um |
| | nfet_05v0_nvt: 0.45, 0.5, 0.55, 0.6, 0.75, 0.95, 1, 1.25, 1.5, 2, 3, 4.6, 7, 9.95 and 10 um |

The sweep starts below 0 V because the lookup moves the VGS of each node by
its distance in threshold from the query (Lookups), and at hot corners the
region of the tolerances reaches down to VGS = 0. The fine VDS steps below
0.1 V serve weak inversion, where the triode current
rises as 1 - exp(-VDS/Ut). Halfway between nodes 50 mV apart a straight line
was up to 5.2 % off in ID and 5.8 % in gm there, and halfway between nodes
12.5 mV apart up to 0.6 % (small tables of the three devices at tt, ss_hot
and ff_cold with 6.25 mV steps, built for this comparison outside the
project, at every point with gm/ID of 25 /V or less).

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

Two more places bend too much for the nodes around them (design review,
findings 64 and 65). Below 0.6 um the threshold of the native device is not
linear in 1/W at short length and high VSB: at ss_hot, L = 0.9 um and
VSB = 2.75 V it is 344.0, 348.7 and 346.4 mV at 0.45, 0.5 and 0.6 um, and a
lookup at 0.5 um was 9.8 % off in ID. So 0.5 and 0.55 um are nodes of the
native device, and 0.5 um of the PMOS. Just above the 2 um length edge the
PMOS current rises and falls again (34.69, 35.97 and 35.22 uA at 2.0, 2.1
and 2.2 um, tt, VSG = 3.5 V, VSD = 3.25 V, VBS = 1 V), so the PMOS grid
holds 2.05, 2.1 and 2.15 um as well.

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
  VGS = 3 V, VDS = 56.25 mV is 8.0 % above the slope of ID between 50 mV
  and 62.5 mV. The
  listed misses test_gm_is_the_slope_of_id and
  test_gds_is_the_slope_of_id_in_triode keep both cases.
- cgg, cgs, cgd and cdd are intrinsic. They leave out the overlap and
  junction capacitances (capbd and capbs). A 1 MHz AC run of three 0.45 um
  fingers at tt (L = 0.5 um, VGS = 3 V, VDS = 0.05 V) sees 2.30 fF on the
  gate, where the table gives 1.43 fF, and the listed miss
  test_cgg_is_the_gate_capacitance_of_an_ac_run keeps the case. A boost
  ratio or a gate load must add the overlap and junction parts.
- ID is the channel current. The drain terminal also carries the
  impact-ionisation current to the body (isub) and the leakage of the
  drain junction (ibd), which ngspice reports in neither id nor gds. A
  random check on an earlier build of the tables found the drain current of
  the pfet_g5v0d10v5 up to 16 % above id at VSD = 3.15 V, fs, so the check
  compares the two only up to 2.5 V. Below that, the check of this build
  found the drain current of the PMOS at sf and ff_cold 6 % to 14 % above
  ID at VSD of 1.8 V to 2.5 V, and below 1 nA the leakage of the drain
  junction is a large share of the drain current (Accuracy). A leakage figure, such as the droop of a held node,
  must add both.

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
from the command line. Any query outside the grid is refused with the axis,
the value and the table's span.

Below strong inversion ID and gm grow exponentially with VGS, and through the
threshold also with VSB and L, so a lookup that is linear between nodes is
far off there (up to 85 % in ID on the random check below). The lookup
therefore works in four ways.

- It interpolates at equal distance from the threshold. At each grid node
  around the query, the VGS is moved by that node's vth less the query's
  vth, so the exponential dependence on L and VSB, which runs through the
  threshold, is not interpolated across.
- It weighs the nodes smoothly in L and VSB, as a blend of the two
  quadratics through the nodes around the query (inside one model bin, and
  linear where no third node is in the bin). In 1/W and VDS it stays
  linear. The query's vth is taken with the same weights, which matters
  because vth bends with VSB near 0 V and with L at short native devices.
- ID, gm, gmb and gds are interpolated in their logarithm. Along VDS, ID, gm
  and gmb stay linear, because in triode they rise as 1 - exp(-VDS/Ut), and
  gds, which falls as exp(-VDS/Ut), stays logarithmic. The capacitances are
  linear. Where a value around the query is zero or negative, the linear
  form stands.
- Along VGS a Catmull-Rom cubic through four grid points stands in for the
  straight line, because in moderate inversion the logarithm of ID bends
  within one 25 mV step. Near the ends of the sweep, a moved VGS outside the
  grid is extended by the last two points.

The gm/ID forms find the VGS where gm/ID equals the target on the falling
side of the peak of gm/ID over the VGS grid, using only the points where
ID/W is 1 pA/um or more, and then place it inside the 25 mV step on the same
interpolation as the lookup. A target above that peak or below the last
point is refused. A lookup between the nodes of a full table takes about
0.7 ms, and a whole VGS curve about 3 ms. `make ranges` took 17.6 s with
this lookup and these tables (9.6 s before) and wrote the same ranges.

## Accuracy

The check runs the same device with its own operating point at a different
finger count, and compares each quantity with the table's per-width value
times the total width. The tolerances below hold from strong inversion down
to weak inversion, to a gm/ID of 25 /V. Where the device stays below 25 /V
(nfet_g5v0d10v5 at ss_hot peaks at 14.8 /V at L = 1.25 um, VDS = 1.5 V and
VSB = 0.6 V), the region reaches down the plateau of gm/ID around its peak,
to the lowest VGS from which gm/ID stays at 95 % of the peak or more, among
the points where ID/W is 1 pA/um or more. A short NMOS at low VDS holds
16.2 /V from 0 V to 0.6 V before a small rise to 16.8 /V, and all of that
plateau is inside. VDS must lie on a grid node, at 0.1 V or below, or 1 V
or more beyond VGS - vth. `lodegrid-sizer tables check` refuses a sample
outside that region. The region is judged on the direct run's gm/ID and on
the table's gm/ID curve at the sample's size and bias.

| quantity | tolerance |
|---|---|
| ID, gm, and the drain terminal current (up to VDS = 2.5 V) | 2 % |
| gmb, cgs | 3 % |
| cgg | 2 % |
| gds, cgd, cdd | 5 % (a difference below 1 % of gm or 2 % of cgg counts as zero) |
| vth | 3 mV, or 0.3 % above 1 V |

`make tables-check` on the tables of the build below, with the lookup of
commit 4d2fc8a, gave these figures. The PMOS biases are VSG, VSD and VBS.

- The 15 strong-inversion samples of tests/cases/tables/samples.toml, one
  per device and corner with two to four fingers each, lie within their
  tolerances. The worst are 0.39 % in ID and 0.45 % in gm (nfet_g5v0d10v5
  at fs, four 0.45 um fingers, L = 2 um, VSB = 2.4 V).
- The 7 weak- and moderate-inversion samples of
  tests/cases/tables/weak/samples.toml (gm/ID 12 to 22 /V, each between
  nodes of L, finger width and VSB, all three devices and all five corners)
  lie within their tolerances. The worst are 1.37 % in ID and 1.23 % in gm
  (nfet_05v0_nvt at ss_hot, L = 1.05 um, VSB = 2.9 V, gm/ID 20 /V).
- The 16 points of tests/cases/tables/review_samples.toml, where an earlier
  lookup missed (design review, findings 64 to 67 and 72), hold every
  stored quantity but at one point. Seven 0.75 um PMOS fingers at ff_cold
  (L = 1 um, VSG = 1.369 V, VSD = 1.5 V, VBS = 1.383 V) miss by 7.37 % in
  ID and so in the terminal current, 5.82 % in gm, 8.67 % in gds, 5.76 % in
  gmb, 5.2 mV in vth and 3.03 % in cgs, because ngspice puts that instance
  in the model bin below 0.75 um (design review, finding 72). Five more of
  their drain terminal currents miss, as below.
- The random check draws 400 samples with seed 1 inside the region, with
  sizes on the grid and one to eight fingers. A third take VGS uniform over
  the region, a third take gm/ID uniform and a third lie within 0.1 V above
  the region's bottom, so 274 of them lie at gm/ID of 8 /V or more. The 3938
  comparisons give the worst figures below, and doc/tables_check.png (from
  the same run) shows every error against gm/ID.

| quantity | gm/ID below 8 /V (126 samples) | gm/ID 8 /V or more (274 samples) |
|---|---|---|
| ID | 0.39 % | 1.43 % |
| gm | 0.51 % | 1.43 % |
| gds | 1.02 % | 6.63 % (one miss) |
| gmb | 0.34 % | 1.36 % |
| vth | 0.6 mV | 0.5 mV |
| cgg | 0.21 % | 0.20 % |
| cgs | 0.25 % | 0.72 % |
| cgd | 1.88 % | 3.49 % |
| cdd | 1.73 % | 3.28 % |

One stored quantity misses in the random check: gds of eight 0.5 um fingers
of nfet_g5v0d10v5 at ss_hot (L = 0.75 um, VGS = 0.163 V, VDS = 0.326 V,
VSB = 0.956 V, gm/ID 14.1 /V) is 6.63 % high, where 5 % is allowed. It
lies between the VDS nodes 0.25 V and 0.5 V in weak inversion.

The drain terminal current misses 2 % in 41 of the 338 random comparisons
and in 5 of the review points. They are not lookup errors. ID is the channel
current, and the terminal current is id + isub - ibd (test
test_terminal_current_is_id_and_the_body_currents), so the check now reads
isub and ibd in each direct run. In every miss that body current explains
the difference to within 1.4 points. Below 1 nA the drain junction's leakage
(ibd) is a large share, up to 7 times ID at ss_hot, and the PMOS at sf and
ff_cold carries impact-ionisation current (isub) from about 1.8 V of VSD.
These are the misses (VGS, VDS and VSB in that order, then the error and
isub - ibd as a share of the direct run's id):

| sample | gm/ID (1/V) | error | isub - ibd |
|---|---|---|---|
| nfet_05v0_nvt, ss_hot, L = 0.9 um, 1 x 0.5 um, 0.198 V, 1.75 V, 2.75 V | 24.8 | 2.22 % | 2.27 % |
| nfet_g5v0d10v5, ss_hot, L = 2.2 um, 1 x 1 um, 0 V, 1.75 V, 0.125 V | 21.8 | 87.78 % | 725.70 % |
| nfet_g5v0d10v5, ss_hot, L = 2.1 um, 4 x 9 um, 0.002 V, 0.094 V, 0.125 V | 21.1 | 59.66 % | 149.30 % |
| pfet_g5v0d10v5, sf, L = 1.9 um, 3 x 6.55 um, 1.627 V, 2.5 V, 0 V | 3.5 | 22.20 % | 28.50 % |
| pfet_g5v0d10v5, sf, L = 1.9 um, 3 x 6.55 um, 1.627 V, 1.75 V, 0 V | 3.5 | 3.92 % | 4.08 % |
| nfet_g5v0d10v5, sf, L = 3.2 um, 4 x 3 um, 0.84 V, 1.5 V, 1.773 V | 20.7 | 4.55 % | 4.79 % |
| nfet_g5v0d10v5, sf, L = 1 um, 4 x 0.5 um, 0.258 V, 0.0708 V, 0.501 V | 17.9 | 13.68 % | 15.92 % |
| nfet_g5v0d10v5, sf, L = 0.6 um, 8 x 0.8 um, 0.329 V, 0.435 V, 0.953 V | 18.7 | 7.89 % | 8.59 % |
| nfet_g5v0d10v5, sf, L = 3.45 um, 3 x 1.1 um, 0.78 V, 0.0625 V, 1.439 V | 20.1 | 5.46 % | 5.89 % |
| nfet_g5v0d10v5, sf, L = 2.2 um, 4 x 2.45 um, 0.2 V, 1.408 V, 0.063 V | 18.3 | 3.76 % | 4.72 % |
| nfet_g5v0d10v5, sf, L = 1.15 um, 2 x 8.4 um, 0.868 V, 0.1 V, 2.395 V | 21.1 | 4.02 % | 4.19 % |
| nfet_g5v0d10v5, sf, L = 3.1 um, 7 x 6.6 um, 0.697 V, 0.0563 V, 1.412 V | 21.3 | 2.25 % | 1.92 % |
| nfet_g5v0d10v5, sf, L = 1.1 um, 1 x 2.6 um, 0.52 V, 1.373 V, 0.975 V | 19.4 | 13.24 % | 15.25 % |
| pfet_g5v0d10v5, fs, L = 3.7 um, 6 x 0.75 um, 0.814 V, 2.131 V, 0.858 V | 24.6 | 2.63 % | 2.54 % |
| nfet_g5v0d10v5, ff_cold, L = 2.2 um, 7 x 0.55 um, 0.613 V, 0.058 V, 0.486 V | 22.8 | 4.16 % | 4.11 % |
| nfet_g5v0d10v5, fs, L = 3.8 um, 7 x 0.55 um, 0.71 V, 1.913 V, 1.038 V | 22.5 | 19.93 % | 24.48 % |
| nfet_g5v0d10v5, fs, L = 0.6 um, 4 x 6.1 um, 0.935 V, 1.64 V, 2.887 V | 21.5 | 3.07 % | 3.07 % |
| nfet_g5v0d10v5, fs, L = 3.25 um, 2 x 8.65 um, 0.326 V, 2.318 V, 0.026 V | 21.8 | 3.44 % | 4.03 % |
| pfet_g5v0d10v5, tt, L = 2.7 um, 3 x 0.8 um, 1.078 V, 2.25 V, 1.368 V | 24.8 | 33.04 % | 49.32 % |
| nfet_g5v0d10v5, tt, L = 3.75 um, 8 x 0.5 um, 0.93 V, 0.86 V, 2.304 V | 23.9 | 38.99 % | 64.16 % |
| nfet_g5v0d10v5, tt, L = 0.9 um, 2 x 1.6 um, 0.435 V, 0.1 V, 0.579 V | 18.5 | 5.42 % | 5.59 % |
| nfet_g5v0d10v5, tt, L = 2.85 um, 7 x 1 um, 0.724 V, 0.0966 V, 1.271 V | 20.0 | 5.73 % | 5.97 % |
| nfet_g5v0d10v5, tt, L = 0.6 um, 7 x 0.65 um, 0.26 V, 0.75 V, 0.519 V | 17.9 | 13.93 % | 16.12 % |
| nfet_g5v0d10v5, tt, L = 0.65 um, 7 x 0.65 um, 0.564 V, 1 V, 1.438 V | 19.3 | 13.38 % | 15.52 % |
| nfet_05v0_nvt, ss_hot, L = 1.1 um, 5 x 0.5 um, -0.3 V, 1.909 V, 0.675 V | 24.0 | 37.34 % | 59.44 % |
| nfet_05v0_nvt, ss_hot, L = 2 um, 5 x 0.8 um, 0.145 V, 0.25 V, 2.259 V | 24.9 | 3.09 % | 2.86 % |
| nfet_05v0_nvt, ss_hot, L = 2.05 um, 7 x 2.8 um, -0.126 V, 0.0946 V, 1.05 V | 24.3 | 3.44 % | 3.52 % |
| pfet_g5v0d10v5, sf, L = 0.55 um, 7 x 0.65 um, 0.642 V, 0.0598 V, 0.445 V | 23.3 | 2.87 % | 1.48 % |
| pfet_g5v0d10v5, sf, L = 2.1 um, 5 x 8.65 um, 1.794 V, 2 V, 1.67 V | 6.7 | 4.61 % | 4.84 % |
| pfet_g5v0d10v5, sf, L = 0.65 um, 3 x 3.95 um, 0.799 V, 0.1 V, 0.734 V | 24.7 | 3.04 % | 3.08 % |
| pfet_g5v0d10v5, ss_hot, L = 3 um, 8 x 0.8 um, 1.067 V, 0.0777 V, 2.976 V | 21.2 | 13.86 % | 15.98 % |
| pfet_g5v0d10v5, ss_hot, L = 2.05 um, 6 x 2.8 um, 1.226 V, 1.5 V, 2.716 V | 21.6 | 6.93 % | 7.48 % |
| pfet_g5v0d10v5, ss_hot, L = 2.7 um, 5 x 3.4 um, 1.001 V, 0.0857 V, 2.494 V | 21.7 | 13.24 % | 15.22 % |
| pfet_g5v0d10v5, ss_hot, L = 0.7 um, 1 x 0.95 um, 0.777 V, 0.055 V, 2.425 V | 21.1 | 68.74 % | 218.28 % |
| pfet_g5v0d10v5, ss_hot, L = 3.7 um, 1 x 5.35 um, 0.929 V, 1.645 V, 2.122 V | 20.7 | 43.66 % | 77.49 % |
| pfet_g5v0d10v5, ss_hot, L = 1.8 um, 5 x 1.15 um, 0.855 V, 1.6 V, 2.166 V | 21.0 | 23.46 % | 30.82 % |
| pfet_g5v0d10v5, ss_hot, L = 0.9 um, 6 x 3.65 um, 0.683 V, 0.05 V, 1.271 V | 19.7 | 2.69 % | 2.74 % |
| pfet_g5v0d10v5, ff_cold, L = 0.95 um, 5 x 0.65 um, 2.84 V, 2.5 V, 1.712 V | 1.1 | 2.21 % | 2.35 % |
| nfet_g5v0d10v5, ss_hot, L = 2.7 um, 3 x 0.45 um, 0.189 V, 1.5 V, 0.349 V | 20.2 | 49.66 % | 97.96 % |
| nfet_g5v0d10v5, ss_hot, L = 3.85 um, 7 x 1.45 um, 0.738 V, 0.5 V, 1.9 V | 22.2 | 33.45 % | 50.17 % |
| nfet_g5v0d10v5, ss_hot, L = 1.8 um, 6 x 3.95 um, 0.429 V, 2.275 V, 1.313 V | 16.9 | 47.97 % | 91.84 % |
| nfet_g5v0d10v5, ss_hot, L = 0.55 um, 8 x 0.55 um, -0.091 V, 0.075 V, 0.179 V | 12.8 | 40.90 % | 69.47 % |
| nfet_g5v0d10v5, ss_hot, L = 0.95 um, 2 x 1 um, 0.439 V, 1.831 V, 1.249 V | 14.5 | 23.64 % | 30.85 % |
| nfet_g5v0d10v5, ss_hot, L = 1.75 um, 4 x 8.4 um, 0.058 V, 0.0555 V, 0.248 V | 17.1 | 48.94 % | 95.03 % |
| nfet_g5v0d10v5, ss_hot, L = 0.75 um, 8 x 0.5 um, 0.163 V, 0.326 V, 0.956 V | 14.1 | 62.75 % | 167.18 % |
| nfet_g5v0d10v5, ss_hot, L = 2.1 um, 4 x 4.9 um, 0.217 V, 0.0959 V, 0.338 V | 16.2 | 14.96 % | 17.18 % |

On the same 400 samples and direct runs, the linear lookup of commit
91ce1ea on the same tables gave 229 misses in ID among the 274 samples at
gm/ID of 8 /V or more (worst 85.0 %), 156 in gm (78.3 %) and 140 in gds
(84.1 %). That comparison was run outside the project, with the table module
of 91ce1ea loaded beside the new one. A second draw outside the project, 400
samples with seed 2, held every stored quantity (worst 0.3 % in ID below
8 /V) but at the seven-finger PMOS of finding 72 (7.4 % in ID). An earlier
draw of 400 by a script of its own, 361 of them inside the region, held every
stored quantity (worst 0.89 % in ID).

Outside the region the lookup still answers without a flag. Below the
bottom of the region (deep below threshold, where leakage flattens gm/ID)
the moved VGS of a node can leave the sweep at -0.3 V and is extended in a
straight line. Near
the knee of the output curve, gds changes by 30 % to 100 % between two VDS
nodes. A block owner who sizes a cascode or a current source at such a bias
should read ID and gm at the VDS node below and take the larger neighbouring
gds.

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

`make tables JOBS=6`, with the sweep code of commit ea521da, on this
machine's 8 cores, swept 295 runs (every finger width of the 15 tables, and
one threshold-shift run per table) in 1151 s wall and 5009 CPU-s
(build/tables/build.toml), while a CI run shared the cores for its first
ten minutes. The whole target, with the charts, took 19 min 38 s wall and at
most 13.2 GB resident memory (GNU time). The tables take 12.2 GB: 943 MB for
each table of nfet_g5v0d10v5, 980 MB for pfet_g5v0d10v5 and 510 MB for
nfet_05v0_nvt. Against the build of commit f6ccf5f (8.2 GB, 525 s wall and
4105 CPU-s on 8 workers), the three VDS nodes below 0.1 V add 19 % to the
sweep points, the 12 VGS points below 0 V 8.5 %, and the widths and lengths
of findings 64 and 65 one run per PMOS table, two per native table and three
lengths of the PMOS. On
two cores the sweeps would take about 42 minutes, which is one reason they
stay outside CI.

The test fixtures are two sets of small tables. tests/cases/tables/ holds
one table per device and corner: the two grid nodes of the full grid on each
side of its sample in samples.toml, and the whole VGS sweep for
nfet_g5v0d10v5 at tt. tests/cases/tables/weak/ holds one table per sample of
its own samples.toml: every node in L and VSB that the lookup's smooth
weights read at the sample, two nodes in finger width and VDS, and VGS
0.15 V on either side. Its lookups at the samples agree with those of the
full tables within 5e-5. `make tables-fixture` rebuilds both with the
commands that their grid.toml files name, and a test rebuilds two tables and
compares them with the committed files.

## Charts

`lodegrid-sizer tables plot` (run by `make tables`) draws, for every table,
ID/W, gm/gds and fT = gm / (2 pi cgg) against gm/ID at up to four lengths,
for a 1 um finger at VDS = 1.5 V and VSB = 0, into build/tables/plots/.
fT uses the intrinsic cgg, so it is optimistic by the overlap capacitance.
