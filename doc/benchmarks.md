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

## Bench settings

The sign-off's benches are cut where their CPU goes, and a setting is taken only where every figure that its bench prints stays within a numerical tolerance of the old setting at tt, ss_hot, ff_cold and the worst corner of each of the bench's rows. The tolerances are 0.05 dB for sfdr and snr, 10 uV for pedestals, 2 % of the figure for settling, 1 mV for the stress figures and the other voltages, and 5 ps for every instant or delay. The old figures are those of CI's sign-off run on a clean clone of ec06a66 (8 cores, below). The new ones were run by `signoff sim` on the same rc-extracted views, one core, with the deck's ceiling changed.

| bench | step ceiling | corners compared | largest change of a row's figure | largest change of any printed figure |
|---|---|---|---|---|
| sfdr | 0.2 ns to 1 ns | tt, ss_hot, ff_cold, sf_hot_3v465_low (sfdr), and fs_cold_3v465_high, fs_hot_3v465_low, tt_hot_3v465_low | sfdr_db -0.027 dB (fs_cold_3v465_high) | gate_slew_min_v_per_ns -0.016 V/ns of 6.7; turnoff_spread_ps_per_v +0.09 ps/V |
| noise | 0.2 ns to 1 ns | tt, ss_hot, ff_cold, tt_hot_3v465_low (snr), and the three above | snr_db -0.016 dB (fs_hot_3v465_low) | snr_quiet_db up to 1.7 dB, see below |
| settling | 0.2 ns to 1 ns | tt, ss_hot, ff_cold, fs_cold_3v465_high (settling), and the three above | error_pct +0.000015 % of 0.0011 % (1.3 %) | none larger |
| pedestal | 0.2 ns to 0.5 ns | tt, ss_hot, ff_cold, fs_hot_3v465_low (pedestal_every_corner), tt with its ten mismatch samples (pedestal), and fs_cold_3v465_high, sf_hot_3v465_low, tt_hot_3v465_low | variation_mv +1.1 uV (tt, sample 10) | body_after_turnoff_ns +4.0 ps (ff_cold) |

The pedestal bench was first tried at 1 ns, where its body-ground instants moved by 6.1 ps at sf_hot_3v465_low, so it takes 0.5 ns. snr_quiet_db is the SNR of the noise bench's noise-free run, 113 dB to 121 dB, which is the simulator's own numerical floor and no row. It moved by up to 1.7 dB with the ceiling, as a floor of numerical noise does, while snr_db, the row's figure, moved by at most 0.016 dB. At tt on the rc-extracted block one sfdr run took 38.9 CPU-s at 0.2 ns, 22.6 CPU-s at 1 ns and 25.2 CPU-s at 2 ns (`signoff sim signoff/track_hold.toml sfdr --corner tt --samples 0 -j 1`, one core each, one after the other), so 1 ns is about the cheapest ceiling as well.

The stress bench keeps its 0.2 ns ceiling. Every larger one (0.25, 0.3, 0.5 and 1 ns) kept its five row figures within tolerance, but moved track_max_top by 6.2, 3.7, 2.6 and 1.4 mV at tt. `.options klu` failed the operating point, and `.options bypass=1` saved nothing. ngspice's transient is about 88 % of the bench's CPU (44.4 CPU-s of about 50 at tt), of which about 58 % is factoring the matrix. What was cut is the rest: the bench now writes a binary raw file (63.5 MB at tt) in place of wrdata text (127 MB), read with NumPy, which also made the analysis faster. Old and new ran side by side on the same views at tt, ss_hot, ff_cold, sf_hot_3v465_high (stress), fs_hot_3v465_low (junction_forward), fs_cold_3v465_low (hold_edge_order) and sf_hot_3v465_low (track_coupling), on a tree of ec06a66 with the [vars] parasitics entry of signoff/track_hold.toml, once with the old and once with the new stress.py. Every printed figure is alike except hold_bg_lag_ns at two corners, by 0.1 ps in its last digit. The mean CPU of a run fell from 55.3 to 50.1 CPU-s, and the peak memory from about 580 MB to about 280 MB.

## The four benches at tt, extracted in three ways

One run of commit 9be347c on a loaded machine (the evaluation of the Done-when command of the cost issue on two other cores and pytest on two more), each way on a core of its own, at the same time:

```sh
lodegrid-sizer evaluate designs/track_hold --corners tt --stop-early --schematic --folder build/bench4/schematic
lodegrid-sizer evaluate designs/track_hold --corners tt --stop-early --parasitics rc --folder build/bench4/rc
lodegrid-sizer evaluate designs/track_hold --corners tt --stop-early --parasitics c --folder build/bench4/mix
signoff sim signoff/track_hold.toml BENCH --corner tt --samples 0 -j 1 -D parasitics=c ...   # each bench, c throughout
```

| bench (CPU-s) | schematic | capacitance alone | wire resistance | the search's mix |
|---|---|---|---|---|
| settling | 2.7 | 3.2 | 6.0 | 3.1 (c) |
| pedestal | 4.2 | 5.6 | 15.7 | 5.9 (c) |
| sfdr | 6.0 | 8.0 | 24.6 | 8.0 (c) |
| stress | 10.4 | 13.8 | 50.2 | 50.5 (rc) |
| all four | 23.2 | 30.6 | 96.5 | 67.4 |

Each figure on the extracted block includes the extraction that every `signoff sim` makes (about 2 CPU-s), and the evaluations add 4.5 CPU-s of views and their own extraction. Every row was met in every column. With the new step ceilings, wire resistance costs about 3.1 times capacitance alone, and the stress bench with wire resistance is 75 % of the search's mix. The same benches before the ceilings (the cost issue's figures, measured on ec06a66 outside the project) cost 40.2, 52.4 and 174.0 CPU-s on the schematic, with capacitance alone and with wire resistance.

## CI on 8 cores and on 2

CI must end within 60 minutes on a machine of 2 cores (design review, findings 91 and 97). Each run below is `bash .ci/run` on a fresh clone with a copy of the shared folder beside it, with an empty HOME and CI=true, under `/usr/bin/time -v`, and `taskset -c A,B` for the 2-core runs. A sampler outside the project read every process of the clone twice a second, which gives the CPU of each bench and fault (a process shorter than half a second is missed, so these add up to a little less than the totals). The 2-core runs were made four at a time, each pinned to its own pair of cores, so the other six cores always ran three other CI runs, like the loaded machine of finding 97.

| run | commit | cores | packages and venv (s) | pytest (s) | build (s) | spec (s) | faults (s) | whole run | CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| before, alone | ec06a66 | 8 | 22 | 375 | 3 | 510 | 240 | 19 min 11 s (1,151 s) | 5,850 |
| before, with other six cores loaded (finding 97) | ec06a66 | 2 | | 698 | | 2,892 | 1,259 | 81 min 25 s (4,885 s) | |
| before, three other CI runs beside it | ec06a66 | 2 (2,3) | 23 | 501 | 3 | 2,010 | 929 | 57 min 46 s (3,467 s) | 6,226 |
| before, three other CI runs beside it | ec06a66 | 2 (6,7) | 20 | 531 | 3 | 1,994 | 924 | 57 min 53 s (3,473 s) | 6,194 |
| ceilings, raw stress file, pytest folds and workers | b5fa30f | 2 (0,1) | 23 | 288 | 3 | 1,458 | 838 | 43 min 30 s (2,610 s) | 4,585 |
| the same | b5fa30f | 2 (4,5) | 26 | 297 | 3 | 1,467 | 851 | 44 min 3 s (2,644 s) | 4,620 |
| as above, `signoff run -j 4`, tests after the sign-off | ec2e132 | 2 (0,1) | 22 | 270 | 4 | 1,468 | 693 | 40 min 58 s (2,458 s) | 4,644 |
| the same | ec2e132 | 2 (2,3) | 24 | 278 | 3 | 1,480 | 692 | 41 min 18 s (2,478 s) | 4,684 |
| the same | ec2e132 | 2 (4,5) | 23 | 280 | 4 | 1,486 | 679 | 41 min 13 s (2,474 s) | 4,676 |
| the same | ec2e132 | 2 (6,7) | 24 | 277 | 3 | 1,458 | 680 | 40 min 43 s (2,443 s) | 4,636 |
| after, alone | 6b591f4 (the code of ec2e132) | 8 | 23 | 226 | 3 | 384 | 196 | 13 min 53 s (833 s) | 4,718 |

The 8-core run before the change had short test runs of the evaluation (about 3 CPU-minutes on one core) beside it near its end, and the 8-core run after it ran alone. On 8 cores the tests now run after a sign-off that uses 16 jobs. The spec and faults columns are the times that signoff prints for those checks, and lock, lvs, pex and drc took 8 to 20 s together in every run. Under the same load the two-core runs went from 57 min 50 s to 41 min 0 s, 71 % of the time, with 75 % of the CPU. The load of finding 97 was heavier, since the same commit took 81 min 25 s there, and it was not reproduced here. Scaled by the same 71 %, that run would take about 58 minutes, within the 60 but with little margin, so the next cut is the stress bench, whose 36 runs with wire resistance (18 in the spec, 18 in the junction fault) are now 38 % of CI's CPU.

CPU by bench and fault in the two-core runs on cores 2,3 (ec06a66) and 0,1 (b5fa30f and ec2e132), from the sampler (ngspice and the post script or command together):

| item | ec06a66 (CPU-s) | b5fa30f (CPU-s) | ec2e132 (CPU-s) |
|---|---|---|---|
| spec: noise, 18 corners | 1,463 | 943 | 949 |
| spec: stress, 18 corners | 1,000 | 922 | 929 |
| spec: sfdr, 18 corners | 760 | 427 | 431 |
| spec: pedestal, 18 corners and 10 samples | 547 | 440 | 438 |
| spec: settling, 18 corners | 121 | 82 | 91 |
| fault quarter_boost_cap_junction (stress at 18 corners) | 820 | 776 | 841 |
| fault quarter_boost_cap (sfdr at 18 corners) | 636 | 360 | 389 |
| pytest, the whole session | 610 to 644 (two runs of ec06a66 with the parasitics entry, on two cores, outside these CI runs) | 478 (the test stage) | 423 (the test stage) |

The faults cost a little more CPU at ec2e132, where four jobs share two cores, but the stage ends about 150 s sooner. On 2 cores signoff gives each of the two faults one core. The sfdr fault ended after 415 s of the faults stage of b5fa30f, and the stress fault's 18 runs then kept one core busy alone for another 420 s. So .ci/run now gives signoff twice as many jobs as the machine has cores (`-j $((2 * $(nproc)))`), two for each fault on 2 cores, which keeps both cores busy to the end of the stage. It also runs the tests after the sign-off, because the evaluate test that compared an evaluation at tt with a second `signoff sim` of the same four benches now takes the sign-off's own runs at tt as that second simulation, where they simulated the same netlists, headers and decks. On cores 0 and 1 the test stage went from 478 CPU-s and 288 s (b5fa30f) to 423 CPU-s and 270 s (ec2e132), since the simulations of that group run one after another on one worker while the other worker has little left to do.

Pytest's table of the b5fa30f run on cores 0 and 1 (`make test`, two workers; wall is each file's test time summed over both workers):

| file | wall (s) | CPU-s |
|---|---|---|
| test_evaluate.py (one real evaluation at tt with its second `signoff sim`, eight real evaluations, 60 stand-in cases) | 229.6 | 312.0 |
| test_stress_second_simulation.py | 40.9 | 40.9 |
| test_settling_pedestal_second_simulation.py | 34.1 | 34.3 |
| test_bands.py | 47.1 | 19.2 |
| test_noise_simulation.py | 15.2 | 15.2 |
| test_ranges.py | 15.8 | 15.1 |
| test_tables.py | 9.4 | 10.8 |
| test_area.py (`signoff run --only lvs`) | 8.6 | 5.0 |
| test_junctions.py (`signoff extract`, c and rc) | 5.8 | 3.8 |
| 16 other files | 19.8 | 14.6 |
| the session | 287 (whole stage) | 478 (user and system) |
