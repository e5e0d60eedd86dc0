# Benchmarks of the evaluation

These are the measured costs of `lodegrid-sizer evaluate` (doc/evaluate.md) for the hand sizing of track_hold, one run each. They are records of runs on this machine (8 cores, AMD EPYC, 23 GB), not timed tests. CPU seconds are those of each child process and its own children, as `wait4` reports them, so a `signoff sim` step includes ngspice and the post scripts. Run-to-run spread between the two runs below was up to 10 % per step.

## One evaluation at one corner

The runs were made on a clean clone of commit 9e4557e after `make venv`, one after the other, with nothing else running:

```sh
lodegrid-sizer evaluate designs/track_hold --corners tt --stop-early --folder build/bench/rc
lodegrid-sizer evaluate designs/track_hold --corners tt --stop-early --schematic --folder build/bench/schematic
```

`--stop-early` runs one `signoff sim` per bench, which gives the split by bench. Each of those calls extracts the block again and compares it with the schematic before it simulates (about 2 CPU-s, the cost of the extraction step), and that is part of each bench's figure on the extracted block.

| step | rc-extracted block (CPU-s) | wall (s) | `--schematic` (CPU-s) | wall (s) |
|---|---|---|---|---|
| netlist generator | 0.26 | 0.27 | 0.35 | 0.35 |
| layout generator (GDS of three cells and the floorplan) | 2.91 | 2.91 | not run | |
| extraction (`signoff extract`, wire resistance) | 2.17 | 2.25 | not run | |
| settling | 9.29 | 9.51 | 3.35 | 3.43 |
| pedestal | 20.25 | 20.40 | 5.67 | 5.72 |
| sfdr | 36.55 | 36.57 | 8.11 | 8.16 |
| stress | 55.35 | 55.49 | 11.23 | 11.26 |
| whole evaluation | 126.8 | 127.4 | 28.7 | 28.9 |

The extracted block costs about 4.4 times the schematic, mostly in the benches, because its netlist has the wiring capacitance and resistance of every net. All rows were met in both runs (sfdr 77.674 dB and stress 3.3959 V at tt on the extracted block, 85.283 dB and 3.387 V on the schematic).

An earlier run of the same two commands on a clean clone of commit 993c8bd, before every child process got one BLAS thread, gave 123.5 CPU-s on the extracted block (netlist 1.05, layout 2.97, extraction 2.45, settling 8.29, pedestal 20.23, sfdr 38.43, stress 51.02) and 30.9 CPU-s on the schematic. There the netlist generator took 1.05 CPU-s in 0.28 s of wall time, because NumPy started a thread a core.

The plan budgets about 120 CPU-s for one evaluation (sfdr 34 s, stress 58 s, pedestal 19 s, settling 8 s, extraction 1.3 s), which these runs confirm. The design file's [evaluate] seconds, which order the benches of `--stop-early`, come from the run of commit 644f9dc (settling 8.3, pedestal 19.7, sfdr 35.2, stress 49.2), and the order is the same in both later runs.

## Eight evaluations at once

Eight evaluations of the hand sizing at tt, each with all four benches in one `signoff sim` at `-j 1`, were started together on the same clean clone of commit 9e4557e, each in its own folder (build/bench/eight1 to eight8):

```sh
for i in 1 2 3 4 5 6 7 8; do
  lodegrid-sizer evaluate designs/track_hold --corners tt --folder build/bench/eight$i &
done; wait
```

| figure | value |
|---|---|
| wall time of the eight | 127.7 s |
| CPU of one evaluation | 116 to 126 CPU-s |
| `signoff sim` of the four benches in one call | 111.8 to 121.5 CPU-s |
| cores kept busy | 7.5 of 8 |

All eight were feasible, with every figure equal to those of the single run on the extracted block. So eight evaluations at tt take about the wall time of one. In the runs of commit 644f9dc, one `signoff sim` of the four benches at tt took 106.4 CPU-s against 112.4 CPU-s for the four calls of `--stop-early`, about 2 CPU-s for each extraction that it saves.

## Three corners

The command of the evaluate issue, on the clean clone of commit 993c8bd after `make venv`, alone on the machine:

```sh
lodegrid-sizer evaluate designs/track_hold --sizing designs/track_hold/sizing.toml --corners tt,ss_hot,ff_cold
```

It took 350 s of wall time and 351 CPU-s (one `signoff sim` of the four benches at three corners, 344.7 CPU-s). Every row was met, the least margin being stress at ff_cold (3.5558 V against 3.63 V, +0.020).

| row | worst | corner | limit | margin |
|---|---|---|---|---|
| sfdr | 71.181 dB | ss_hot | ≥ 60 | +0.186 |
| settling | 0.004072 % | ff_cold | ≤ 0.1 | +0.959 |
| stress | 3.5558 V | ff_cold | ≤ 3.63 | +0.020 |
| area | 2286.5 um2 | floorplan | ≤ 20000 | +0.886 |
| area_small (stretch) | 2286.5 um2 | floorplan | ≤ 10000 | +0.771 |
| pedestal_every_corner | 3.9489 mV | tt | ≤ 5 | +0.210 |
| junction_forward | 0.3308 V | tt | ≤ 0.4 | +0.173 |
| bot_release | 0.4851 ns | ff_cold | ≥ 0 | +0.970 |
| hold_edge_order | 0.1384 ns | ff_cold | ≥ 0 | +0.277 |
| track_coupling | 0.0239 V | tt | ≤ 0.1 | +0.761 |
