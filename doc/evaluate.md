# Evaluation of a sizing

A sizing is only worth what its extracted layout measures. On the first hand sizes the pedestal spread was 3.4 to 4.0 mV on the schematic and 8.8 to 11.3 mV after extraction, so every candidate of the search is drawn, extracted and simulated by `signoff sim` in a folder of its own, and the project has no simulation runner of its own.

```sh
lodegrid-sizer evaluate designs/track_hold --sizing designs/track_hold/sizing.toml --corners tt,ss_hot,ff_cold
make evaluate SIZING=build/try/sizing.toml CORNERS=tt,ss_hot
```

## Steps

One evaluation does the following, in its folder. The folder is `--folder DIR`, or by default build/track_hold/evaluate/ followed by the sizing file's path with its folders joined by underscores (designs_track_hold_sizing for the committed sizing).

1. The folder is locked through its `.lodegrid-evaluation` marker, and everything else in it is removed. A folder that holds files and no marker, or that another evaluation holds locked, is refused and left as it is, so a mistyped `--folder` never empties a source folder and two evaluations never share one.
2. The genes are written as sizing.toml. Then `lodegrid-sizer netlist` and `lodegrid-sizer layout --floorplan`, each a child process, write the schematic netlists (netlists/) and the GDS of every cell (gds/). The layout generator prints each cell's width and height, which give the floorplan rows (area and area_small). A floorplan row that misses ends the evaluation before anything is simulated.
3. `signoff extract` extracts the block with wire resistance into extraction/, and lodegrid_sizer.extracted reads the genes back from that netlist.
4. `signoff sim signoff/track_hold.toml BENCH ... --corner C,... --samples 0 -j 1 --out FOLDER/signoff/NAME -D gds=FOLDER/gds -D netlists=FOLDER/netlists` runs from the project's root, so the post scripts find the project's venv. The benches are settling, pedestal, stress and sfdr, from the design file's [evaluate] section. Noise is left out, because its only row (snr) is a stretch row.
5. The genes are read back once more from the cells.spice of every bench run, which is the netlist that ngspice simulated, before any of its figures is taken.
6. spec/values.csv gives each row's figure at each corner. The result goes to evaluation.toml and the progress to evaluation.log, line by line, with a line as each bench run starts.

The views reach signoff through the [vars] gds and netlists of signoff/track_hold.toml, whose defaults are the paths that `make build` writes. Two evaluations therefore share no file, and eight can run at once on one machine. signoff puts the netlists path unquoted into the stress bench's command line, so a folder whose path holds a space or a shell character other than `/._-+=,@%:` is refused.

Every child process gets one BLAS thread (OMP_NUM_THREADS, OPENBLAS_NUM_THREADS and MKL_NUM_THREADS set to 1), because NumPy would otherwise start a thread a core in each generator and post script, while the evaluations share the cores and ngspice runs on one thread.

Each `signoff sim` extracts the block again and compares it with the schematic before it simulates, so an evaluation extracts once for its own read-back and once more for every `signoff sim` (about 2 CPU-s each, doc/benchmarks.md).

## Rows and margins

An evaluation expects every row whose figure comes from one of its benches and that has no samples: sfdr, settling, stress, pedestal_every_corner, junction_forward, bot_release, hold_edge_order and track_coupling. The locked pedestal row has ten mismatch samples and is judged at tt alone. With `--samples 0` it has no figure, so pedestal_every_corner (the same limit at every corner, without mismatch) stands for it, and the locked row runs with its samples in the final check of the search. The area rows take the floorplan area.

Each row gets its worst figure over the corners and a normalised margin:

| row has | margin |
|---|---|
| a minimum | (figure - min) / scale |
| a maximum | (max - figure) / scale |
| both | the smaller of the two |

The scale is the limit itself, except where the limit is 0 (bot_release and hold_edge_order, both at least 0 ns). There the design file gives the scale (0.5 ns), so no margin divides by zero. A margin is positive when the row is met, and the worst corner is the one with the least margin. For example, an SFDR of 66 dB has a margin of (66 - 60) / 60 = 0.1.

## When a candidate is infeasible

A candidate is infeasible, with its reason in evaluation.toml and in the printout, when:

- the netlist or layout generator exits non-zero (its printout is netlist.txt or layout.txt), or the layout generator prints no floorplan of the block;
- `signoff extract` exits non-zero, or `signoff sim` exits with anything but 0 or 1;
- values.csv is missing or cannot be read, or an expected row has no figure at a corner;
- the sizes read back from the extracted or simulated netlist differ from the genes;
- a row that is not a stretch row misses at a corner.

`signoff sim` exits 1 when a row misses. It judges every row at every corner that it is given, also a row whose `corners` name fewer, while the evaluation judges a row only at its own corners. An exit of 1 with no row missed at any corner, or of 0 with a row missed, cannot be explained by the figures, so it is infeasible too. A crash of the evaluation itself is infeasible with its traceback in crash.log. Nothing is retried. A gene that is not an integer, or that lies outside the model bins or the MIM sizes, is refused before anything runs (exit 2), and the folder is not touched.

## Stopping early

The search uses `--stop-early`. tt runs first (or the first corner given, where tt is not among them), one `signoff sim` per bench, cheapest first (settling, pedestal, sfdr, stress, by the CPU seconds in the design file), and the evaluation stops at the first row that misses. The other corners run only when every row holds at tt, together, again one bench at a time. A stopped evaluation prints the rows of the benches that did not run as "not run" (and those of a bench that ran without giving them as "no figure"), and its smallest margin covers the rows that ran.

## Cost

doc/benchmarks.md gives the CPU time of each step for the hand sizing.
