# lodegrid-sizer

lodegrid-sizer sizes analog blocks on SKY130. It characterises the 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5 and nfet_05v0_nvt) into gm/ID tables, derives
feasible W and L ranges from them, searches those ranges for the smallest layout
that meets the specification, and draws the result with its own laygo2 templates.
Every width, length, finger count and MIM side is an integer count of the 50 nm
placement grid, so the layout is drawn exactly as it was simulated. The first
block is a 3.3 V bootstrapped track-and-hold at 10 MS/s (designs/track_hold,
doc/track_hold.md).

## Tools the project needs

- `signoff`, the machine's sign-off command. It runs DRC, LVS, extraction and
  the benches of the specification, and it is the project's sign-off. Only a
  run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
  that every failing item is still listed in signoff/pending.
- ngspice, Magic, netgen and KLayout, which signoff drives, and the sky130A
  kit under `$PDK_ROOT`.
- Python 3.11 or newer with venv, GNU make and patch.

## Set-up

```sh
make venv        # .venv with the package and its test extra
make test        # the test command: pytest over tests/cases
make build       # cells/*.spice and build/gds/*.gds from designs/track_hold
make pictures    # build/pictures/*.png of the layouts, to look at
make signoff     # build, then signoff run signoff/track_hold.toml
make sim BENCH=stress   # one bench on the schematic at every corner
make sfdr-full   # the full sfdr form (N = 256, M = 127) on the extracted block, outside CI
make crossings   # every bench at every crossing of the operating range that is no corner,
                 # on the extracted block, outside CI; table in build/crossings/table.md
make slew        # full-scale input ramps that end at a hold edge, at four slews, outside CI
make tables      # gm/ID tables of the three 5 V devices at every corner, outside CI:
                 # build/tables/*.npz (about 12 GB) and their charts in build/tables/plots
make tables-check    # the tables' lookups against direct ngspice operating points, from
                     # weak to strong inversion; the chart in build/tables/check/random.png
make tables-fixture  # the small tables in tests/cases/tables (and weak/) that the tests read
make ranges      # feasible ranges of the genes from the built tables, outside CI:
                 # build/track_hold/ranges.toml and the chart build/track_hold/ranges.png
make evaluate    # the committed sizing judged on its own extracted layout at tt, ss_hot
                 # and ff_cold (SIZING=, CORNERS=, FOLDER=, PARASITICS=c|rc); its folder is
                 # build/track_hold/evaluate/
make bands       # guard bands of the rows evaluated with capacitance alone, at every search corner,
                 # from the hand sizing and eight drawn sizings, written into the design file
```

The sizer's steps are these (doc/evaluate.md and the plan):

| step | command | state |
|---|---|---|
| gm/ID tables | `lodegrid-sizer tables` | built (doc/tables.md) |
| feasible ranges | `lodegrid-sizer ranges` | built (doc/ranges.md) |
| evaluation of one sizing | `lodegrid-sizer evaluate` | built (doc/evaluate.md, doc/benchmarks.md) |
| NSGA-II and differential-evolution search | `lodegrid-sizer search` | not built yet |
| Richardson sensitivity ranking | `lodegrid-sizer rank` | not built yet |

So the committed sizing is still the hand sizing.

An evaluation writes the sizing, its netlists and its GDS into its own folder,
extracts the block, reads the genes back from the extracted netlist, and runs
the benches settling, pedestal, stress and sfdr through `signoff sim` from the
project's root, with the views passed through the [vars] gds and netlists of
signoff/track_hold.toml. It prints every row with its worst figure, corner and
normalised margin:

```sh
lodegrid-sizer evaluate designs/track_hold --sizing designs/track_hold/sizing.toml --corners tt,ss_hot,ff_cold
lodegrid-sizer evaluate designs/track_hold --corners tt,ss_hot --stop-early --folder build/try1
lodegrid-sizer evaluate designs/track_hold --corners tt,sf_hot_3v465_high --parasitics c
```

The search evaluates with `--parasitics c`: settling, pedestal and sfdr run on an extraction
with capacitance alone and are held to the guard bands at the end of the design file, while
stress keeps wire resistance. The sign-off always extracts with wire resistance ([vars]
parasitics of signoff/track_hold.toml, "rc"). `lodegrid-sizer junctions GDS NETLIST` compares
each net's source and drain junctions in an extracted netlist with the drawn diffusion
(doc/evaluate.md).

A lookup from Python or the command line (W is the finger width, biases are
VSG, VSD and VBS for the PMOS; doc/tables.md):

```sh
lodegrid-sizer tables lookup nfet_g5v0d10v5 ss_hot id --l 0.5 --w 2.5 --vgs 3.135 --vds 0.05
lodegrid-sizer tables lookup nfet_g5v0d10v5 ss_hot id_w --l 0.5 --w 2.5 --gm-id 10 --vds 1.5
```

The benches are sfdr, settling, pedestal, noise and stress (benches/, and
doc/track_hold.md, Benches). Each bench leaves its deck, log, waveforms and a
plot (BENCH.png) in
build/signoff/track_hold.sim.BENCH/spec/BENCH/CORNER/ (`make sim`) or
build/signoff/track_hold/spec/BENCH/CORNER/ (`make signoff`).

The tests build the views into a temporary copy of the project and call
`signoff extract` and `signoff run --only lvs` there, to read the genes back
from the extracted netlists and to compare the floorplan area with signoff's,
so `make test` needs signoff on the PATH.

`bash .ci/run` does all of this from a fresh clone, as CI does, and prints the
open items of signoff/pending at the end. It prints the wall and CPU time of
each stage, `make test` prints those of each test file (also in
build/pytest-cpu.txt), and doc/benchmarks.md gives CI's time on 8 cores and on
2. `make test` runs on two pytest-xdist workers, with the tests that simulate
on one of them in turn. A test case that fails on purpose,
because it records a requirement that the design does not meet yet, is a
listed miss: it is marked xfail with its reason, which `make test` prints, and
it does not fail CI.

laygo2 0.6.9 imports PyYAML and matplotlib without declaring them, so
pyproject.toml lists both beside it.

## Layout of the repository

| path | contents |
|---|---|
| lodegrid_sizer/ | the package: grid and genes, the kit's model bins and MIM coefficients, design files, reader of the signoff configuration (config.py), netlister, laygo2 layout of the cells and the whole block (layout/), reader of extracted netlists, bench measurements (measure/), gm/ID tables and their lookup (tables/), feasible ranges (ranges.py), evaluation of a sizing (evaluate.py), guard bands of the evaluation with capacitance alone (bands.py), drawn against extracted junctions (junctions.py) |
| benches/ | ngspice decks of the benches that signoff runs |
| designs/track_hold/ | design file (devices, nets, wells, the roles and figures of the ranges step, the benches and margin scales of the evaluation) and the chosen sizing |
| cells/ | generated schematic netlists, written by `lodegrid-sizer netlist` |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/cases/ | pytest tests, and the fixture tables they read (tests/cases/tables/, built by `make tables-fixture`) |
| tests/faults/ | deliberate test bugs that signoff plants in a copy |
| doc/ | design notes, the design review, a picture of the block's layout |
| build/ | generated GDS, pictures and signoff output (not committed) |

The files signoff/track_hold.limits.toml and the first signoff/pending are
copies of the locked specification, made with
`rsync -rl --exclude pending ../shared/lock/ .` and a copy of the locked
pending list. Only the project's copy of the pending list changes, as its
items are met.
