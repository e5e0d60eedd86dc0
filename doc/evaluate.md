# Evaluation of a sizing

A sizing is only worth what its extracted layout measures. On the first hand sizes the pedestal spread was 3.4 to 4.0 mV on the schematic and 8.8 to 11.3 mV after extraction, so every candidate of the search is drawn, extracted and simulated by `signoff sim` in a folder of its own, and the project has no simulation runner of its own.

```sh
lodegrid-sizer evaluate designs/track_hold --sizing designs/track_hold/sizing.toml --corners tt,ss_hot,ff_cold
lodegrid-sizer evaluate designs/track_hold --corners tt,sf_hot_3v465_high --parasitics c
make evaluate SIZING=build/try/sizing.toml CORNERS=tt,ss_hot
```

## Steps

One evaluation does the following, in its folder. The folder is `--folder DIR`, or by default build/track_hold/evaluate/ followed by the sizing file's path with its folders joined by underscores (designs_track_hold_sizing for the committed sizing).

1. The folder is locked through its `.lodegrid-evaluation` marker, and everything else in it is removed. A folder that holds files and no marker, or that another evaluation holds locked, is refused and left as it is, so a mistyped `--folder` never empties a source folder and two evaluations never share one.
2. The genes are written as sizing.toml. Then `lodegrid-sizer netlist` and `lodegrid-sizer layout --floorplan`, each a child process, write the schematic netlists (netlists/) and the GDS of every cell (gds/). The layout generator prints each cell's width and height, which give the floorplan rows (area and area_small). A floorplan row that misses ends the evaluation before anything is simulated.
3. `signoff extract` extracts the block with wire resistance into extraction/, and lodegrid_sizer.extracted reads the genes back from that netlist.
4. `signoff sim signoff/track_hold.toml BENCH ... --corner C,... --samples 0 -j 1 --out FOLDER/signoff/NAME -D gds=FOLDER/gds -D netlists=FOLDER/netlists` runs from the project's root, so the post scripts find the project's venv. The benches are settling, pedestal, stress and sfdr, from the design file's [evaluate] section. Noise is left out, because its only row (snr) is a stretch row. With `--parasitics c`, the settling, pedestal and sfdr runs add `-D parasitics=c` (see below) and the stress run does not.
5. The genes are read back once more from the cells.spice of every bench run, which is the netlist that ngspice simulated, before any of its figures is taken.
6. spec/values.csv gives each row's figure at each corner. The result goes to evaluation.toml and the progress to evaluation.log, line by line, with a line as each bench run starts.

The views reach signoff through the [vars] gds and netlists of signoff/track_hold.toml, whose defaults are the paths that `make build` writes. Two evaluations therefore share no file, and eight can run at once on one machine. signoff puts the netlists path unquoted into the stress bench's command line, so a folder whose path holds a space or a shell character other than `/._-+=,@%:` is refused.

Every child process gets one BLAS thread (OMP_NUM_THREADS, OPENBLAS_NUM_THREADS and MKL_NUM_THREADS set to 1), because NumPy would otherwise start a thread a core in each generator and post script, while the evaluations share the cores and ngspice runs on one thread.

Each `signoff sim` extracts the block again and compares it with the schematic before it simulates, so an evaluation extracts once for its own read-back and once more for every `signoff sim` (about 2 CPU-s each, doc/benchmarks.md).

## Rows and margins

An evaluation expects every row whose figure comes from one of its benches and that has no samples: sfdr, settling, stress, pedestal_every_corner, junction_forward, bot_release, hold_edge_order, track_coupling, and stress_held, junction_forward_held and bot_release_held (see Junctions of net mid). The locked pedestal row has ten mismatch samples and is judged at tt alone. With `--samples 0` it has no figure, so pedestal_every_corner (the same limit at every corner, without mismatch) stands for it, and the locked row runs with its samples in the final check of the search. The area rows take the floorplan area.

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

## Capacitance alone and guard bands

The extraction of track_hold is the [vars] entry parasitics of signoff/track_hold.toml, "rc" (wire resistance) by default, so `signoff run` and CI always sign off with wire resistance. The search evaluates with `--parasitics c`. Then the benches of the design file's [evaluate] capacitance_alone (settling, pedestal and sfdr) get `-D parasitics=c`, and the stress bench keeps wire resistance. With capacitance alone the four benches cost about a third as much (doc/benchmarks.md), and settling, pedestal and sfdr differ from rc by a fraction of their margins. Stress does not follow: the two extractions give net mid different junctions (see Junctions of net mid below), and at sf_hot_3v465_high capacitance alone read stress 47.5 mV lower than rc, on another device pair.

A figure read with capacitance alone is held to a limit tightened by the row's guard band at that corner:

| row has | held to | margin |
|---|---|---|
| a minimum (sfdr) | min + band | (figure - min - band) / scale |
| a maximum (settling, pedestal_every_corner) | max - band | (max - band - figure) / scale |

The scale stays the limit itself, or the stated scale where the limit is 0, so a band never changes it. For example, sfdr of 66 dB with a band of 0.17 dB has the margin (66 - 60.17) / 60 = 0.097, and 60.1 dB misses. The worst corner of a row is the one with the least margin, each corner with its own band. evaluation.toml records each bench's extraction, and each row's extraction and the bands applied at its corners. The printout gives both for every row.

The band of a row at a corner is the largest difference, over a set of sizings, by which capacitance alone reads the row better than wire resistance (c - rc for a minimum row, rc - c for a maximum row), and never less than 0. A difference in the other direction would only make the c figure pessimistic, so it does not count. The bands sit at the end of the design file, each with its sizings, their differences and the run that measured it. `lodegrid-sizer bands` measures them at tt and at every search corner:

```sh
lodegrid-sizer bands designs/track_hold --draws 8 --seed 1 --jobs 4
```

It takes the hand sizing and eight sizings drawn uniformly inside build/track_hold/ranges.toml (`make ranges`) with the given seed, evaluates each with c and with rc on settling, pedestal and sfdr, each bench in its own evaluation, and rewrites the design file from the marker line of its bands down. The table of differences goes to build/track_hold/bands/bands.md. A search corner without a band cannot be evaluated with capacitance alone, so `--parasitics c` refuses it before anything runs. lodegrid_sizer.bands.raise_band raises the band of a row at a corner to a candidate's own difference and adds the candidate to the band's sizings. The search's final check calls it when a candidate that held a row with capacitance alone misses it with wire resistance, so the next run cannot return the same candidate.

The bands in the design file come from this run on commit bb4a26c, 54 evaluations on six cores in 12 minutes of wall time:

```sh
make ranges
lodegrid-sizer bands designs/track_hold --draws 8 --seed 1 --spread 1.5 --jobs 6
```

Each gene of the eight drawn sizings lies within 1.5 times the hand value either way, and inside its range. A first run with genes drawn over the whole ranges gave no sfdr figure for any of its first five sizings, because the gate never pulled the switch off at the hold edge, so a band cannot be taken there. Every one of the nine sizings below gave every figure. Five of them miss pedestal_every_corner at some corners, with both extractions alike, and their differences count all the same. The favourable differences, c better than rc in the row's unit:

| row | corner | band | hand | draw1_1 | draw1_2 | draw1_3 | draw1_4 | draw1_5 | draw1_6 | draw1_7 | draw1_8 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| settling (%) | tt | 0.001056 | -0.000573 | -0.003157 | +0.001056 | -0.002411 | -0.000398 | -0.000796 | -0.000151 | -0.000951 | -0.002033 |
| settling (%) | sf_hot_3v465_low | 0 | -0.002851 | -0.005331 | -0.001883 | -0.004184 | -0.003009 | -0.002886 | -0.002596 | -0.003205 | -0.004698 |
| settling (%) | fs_cold_3v465_high | 0.002471 | +0.001309 | +0.000985 | +0.002471 | +0.000433 | +0.001082 | +0.000783 | +0.001902 | +0.001219 | +0.001829 |
| settling (%) | fs_hot_3v465_low | 0 | -0.002718 | -0.004353 | -0.002845 | -0.004547 | -0.003651 | -0.004747 | -0.00152 | -0.00166 | -0.001422 |
| settling (%) | sf_hot_3v465_high | 0.001385 | +0.00011 | -0.002202 | +0.001385 | -0.001596 | +4.8e-05 | -0.000468 | +0.000828 | +5e-06 | -0.000927 |
| settling (%) | ff_cold | 0.003764 | +0.001983 | +0.000968 | +0.003764 | +0.001003 | +0.002406 | +0.002196 | +0.00214 | +0.001223 | +0.001279 |
| settling (%) | fs_cold_3v465_low | 0 | -0.002009 | -0.003525 | -0.001201 | -0.003579 | -0.002355 | -0.002706 | -0.001771 | -0.002333 | -0.001903 |
| pedestal_every_corner (mV) | tt | 0.0093 | +0.0008 | +0.0093 | +0.0072 | -0.029 | +0.0035 | -0.0418 | -0.0477 | +0.0055 | -0.0076 |
| pedestal_every_corner (mV) | sf_hot_3v465_low | 0 | -0.0202 | -0.0054 | -0.0048 | -0.0503 | -0.0054 | -0.0763 | -0.0992 | -0.0103 | -0.0327 |
| pedestal_every_corner (mV) | fs_cold_3v465_high | 0.0119 | +0.0027 | +0.0119 | +0.0093 | -0.0336 | +0.0047 | -0.0449 | -0.0503 | +0.0083 | -0.0066 |
| pedestal_every_corner (mV) | fs_hot_3v465_low | 0.0021 | -0.0091 | +0.0002 | +0.0021 | -0.0395 | -0.0011 | -0.052 | -0.061 | -0.0007 | -0.0183 |
| pedestal_every_corner (mV) | sf_hot_3v465_high | 0 | -0.0139 | -0.0085 | -0.0066 | -0.0392 | -0.0048 | -0.0552 | -0.0795 | -0.0139 | -0.0292 |
| pedestal_every_corner (mV) | ff_cold | 0.0083 | -0.0032 | +0.0083 | +0.0043 | -0.0449 | +0.0028 | -0.069 | -0.083 | -0.0001 | -0.0175 |
| pedestal_every_corner (mV) | fs_cold_3v465_low | 0.0161 | -0.0011 | +0.0161 | +0.0141 | -0.0529 | +0.0054 | -0.0689 | -0.0835 | +0.0143 | -0.0082 |
| sfdr (dB) | tt | 0.234 | +0.171 | +0.082 | -0.443 | -0.129 | -0.145 | +0.234 | -0.051 | -0.117 | -0.29 |
| sfdr (dB) | sf_hot_3v465_low | 0.321 | +0.277 | +0.118 | -0.131 | +0.077 | -0.019 | +0.321 | +0.176 | +0.1 | -0.098 |
| sfdr (dB) | fs_cold_3v465_high | 0.248 | +0.248 | +0.108 | -0.651 | -0.273 | -0.16 | +0.228 | -0.26 | -0.144 | -0.367 |
| sfdr (dB) | fs_hot_3v465_low | 0.095 | -0.039 | -0.051 | -0.478 | -0.163 | -0.226 | +0.095 | -0.04 | -0.186 | -0.337 |
| sfdr (dB) | sf_hot_3v465_high | 0.338 | +0.275 | +0.13 | -0.146 | +0.042 | -0.051 | +0.338 | +0.248 | +0.104 | -0.113 |
| sfdr (dB) | ff_cold | 0.488 | +0.366 | +0.207 | -0.106 | -0.057 | +0.156 | +0.488 | -0.255 | +0.203 | -0.24 |
| sfdr (dB) | fs_cold_3v465_low | 0.231 | -0.026 | -0.019 | -0.53 | -0.221 | -0.062 | +0.231 | -0.336 | -0.122 | -0.377 |

Settling differs by at most 0.0038 % of a 0.1 % limit and pedestal by at most 16 uV of 5 mV, so those bands cost little. sfdr is the one that matters: capacitance alone reads it up to 0.49 dB better (ff_cold, draw1_5), and the hand sizing alone would have given 0.37 dB there. The differences run both ways for every row, which is why the band is taken as the largest favourable one and not as the mean.

## Search corners

The search judges a candidate at tt and at the corner of each row's worst raw figure for the hand sizing in its last sign-off run. The design file's [search] worst names them, with that run (CI's `signoff run signoff/track_hold.toml` on a clean clone of ec06a66, with wire resistance):

| row | worst figure | corner |
|---|---|---|
| sfdr | 70.639 dB | sf_hot_3v465_low |
| settling | 0.004403 % | fs_cold_3v465_high |
| pedestal_every_corner | 4.6618 mV | fs_hot_3v465_low |
| stress | 3.6114 V | sf_hot_3v465_high |
| junction_forward | 0.395 V | fs_hot_3v465_low |
| bot_release | 0.4851 ns | ff_cold |
| hold_edge_order | 0.0994 ns | fs_cold_3v465_low |
| track_coupling | 0.0256 V | sf_hot_3v465_low |

So the search corners are tt, sf_hot_3v465_low, fs_cold_3v465_high, fs_hot_3v465_low, sf_hot_3v465_high, ff_cold and fs_cold_3v465_low, and every one of them has a band for each of the three rows.

## Junctions of net mid

The two extractions of track_hold give net mid different source and drain junctions. The design review (finding 93) measured the stress figure at sf_hot_3v465_high as 3.5639 V with capacitance alone (c) and 3.6114 V with wire resistance (rc). We compared both netlists with the diffusion that the generator draws. `lodegrid-sizer junctions` reads the GDS with klayout.db and takes the top cell flat. It removes the gate channels from the diffusion and finds the net of every piece through the sky130 layer stack and the labels on metal. It then compares each net's area and perimeter, by junction kind, with the sums of ad/pd and as/ps in the extracted netlist, where the pieces NET__* are taken back to their net. It exits 1 when a net differs.

```sh
make build
signoff extract signoff/track_hold.toml track_hold -D parasitics=c --out build/junctions/c/signoff --to build/junctions/c
signoff extract signoff/track_hold.toml track_hold --out build/junctions/rc/signoff --to build/junctions/rc
lodegrid-sizer junctions build/gds/track_hold.gds build/junctions/c/track_hold.spice --net mid
lodegrid-sizer junctions build/gds/track_hold.gds build/junctions/rc/track_hold.spice
```

These figures come from a clone of ec06a66, with the [vars] parasitics entry of signoff/track_hold.toml taken from the working tree, Magic 8.3.629 and KLayout 0.30.14. tests/cases/test_junctions.py runs the same comparison on the hand sizing for every net and both extractions.

### What is drawn on mid

Net mid has six pieces of n+ diffusion (x in um, every piece 2 um tall):

| piece | kind and well | device terminal | area (um2) | perimeter (um) | of which gate edge (um) |
|---|---|---|---|---|---|
| 15.650 to 15.935 | n+ in the isolated p-well mid | mgate_casc, outer strip | 0.57 | 4.57 | 2 |
| 17.215 to 17.495 | n+ in the isolated p-well mid | mgate_casc, inner strip of two fingers (X1 d, X32 s) | 0.56 | 4.56 | 4 |
| 18.775 to 19.060 | n+ in the isolated p-well mid | mgate_casc, outer strip | 0.57 | 4.57 | 2 |
| 43.335 to 43.620 | n+ in the substrate (vss) | mgate_off drain | 0.57 | 4.57 | 2 |
| 43.950 to 44.235 | n+ in the substrate (vss) | mgate_dummy, beside gate trk | 0.57 | 4.57 | 2 |
| 44.735 to 45.020 | n+ in the substrate (vss) | mgate_dummy, other side of gate trk | 0.57 | 4.57 | 2 |

The outer strips of mgate_casc are extracted as X8 s and X15 d. Altogether mid has 1.70 um2 and 13.70 um in its own well, and 1.71 um2 and 13.71 um in the substrate. The p+ tap of the mid well (0.95 um2, 8.10 um) is no junction and is reported apart. Note that mgate_casc's strips on mid sit in the well that is tied to mid, so they never carry charge. Only the three strips in the substrate load mid, towards vss.

A perimeter here includes the edge along the gate, as Magic counts it. For example, msw's inner strip on vout (0.28 um by 2.5 um) is extracted as ps = 2.78 um on one finger and pd = 2.78 um on the other. The 5.56 um in all is the strip's full boundary, 5 um of it along the gates, where the boundary without the gate edges would be 0.56 um. Every net of the block matches only with the gate edges counted. The kit expects this, because its models set permod = 1, which takes W nf back off PS and charges it at cjswgs.

The tolerance comes from how Magic prints. ext2spice writes ad, pd, as and ps with five decimals after a single-precision product, so each value can be off by half the fifth decimal plus less than a millionth of itself. A net's tolerance is the sum of these over its terminals, at most 4.8e-5 um2 and 7.1e-5 um on this block. The drawn figures are exact in GDS nanometres. A drawn change on the 5 nm grid moves a perimeter by at least 0.01 um, so every perimeter change is caught, and so is any area change of two grid squares (5e-5 um2) or more.

### What each extraction reports

Area in um2 and perimeter in um:

| | mgate_off d | mgate_dummy d | mgate_dummy s | mid, n+ in the substrate |
|---|---|---|---|---|
| drawn | 0.57, 4.57 | 0.57, 4.57 | 0.57, 4.57 | 1.71, 13.71 |
| c | 0.57, 4.57 | 0.57, 4.57 | 3.41, 27.41 | 4.55, 36.55 |
| rc | 0.57, 4.57 | 0.57, 4.57 | 0, 0 | 1.14, 9.14 |

mgate_casc's four terminals on mid (0.28 and 2.28, 0.57 and 4.57, 0.57 and 4.57, 0.28 and 2.28) add up to the drawn 1.70 um2 and 13.70 um in both extractions.

Neither extraction is right on mid, and mgate_dummy's source should read as = 0.57 and ps = 4.57. In Magic's .ext, both extractions hold the same record for mgate_dummy. Its source and drain are one node, so the record lists that node twice, first with no area or perimeter and then with one strip (0.57 um2, 4.57 um) and both gate edges. ext2spice gives a terminal without its own figures the whole area and perimeter of its node's resistance class at the first visit of the node, and zero after that.

- With capacitance alone, the source gets 3.41 um2 and 27.41 um, which is all the n+ of net mid. The c netlist therefore counts the source strip once and the other five pieces a second time. This includes mgate_casc's 1.70 um2 from the isolated p-well, which now appears as a junction from mid to the substrate. The excess is 2.84 um2 and 22.84 um.
- With wire resistance, the source sits on a piece that the resistance extraction made (mid__label12xt4), and that piece carries no area. The rc netlist loses the source strip, 0.57 um2 and 4.57 um.

### How much capacitance that is

The kit's junction parameters of nfet_g5v0d10v5 are in libs.tech/combined/continuous/models_fet.spice (nhv_model, the model behind the sky130_fd_pr__nfet_g5v0d10v5 wrapper that libs.tech/combined/sky130.lib.spice loads for the project). They are cjs = 8.310e-4 F/m2, cjsws = 8.643094e-11 F/m and cjswgs = 5.47776e-11 F/m. Each is multiplied by sw_nsd_pw_cj / 1.35e-3, which is 1 at tt and 0.7704 at sf (continuous/parameters_fet_sf.spice). The temperature coefficients are tcj = 6.7434e-4 /K, tcjsw = 2.493e-4 /K and tcjswg = 0, from tnom = 30 C. At 0 V a source has cjs AS + cjsws (PS - W) + cjswgs W. With PS = 0 only the gate-edge term is left.

| mgate_dummy source | AS (um2), PS (um) | tt, 30 C (fF) | sf, 125 C (fF) |
|---|---|---|---|
| drawn | 0.57, 4.57 | 0.805 | 0.648 |
| c | 3.41, 27.41 | 5.139 (+4.334) | 4.139 (+3.491) |
| rc | 0, 0 | 0.110 (-0.696) | 0.084 (-0.563) |

The junction capacitance from mid to vss, from the three substrate strips, is 2.42 fF drawn at tt, against 6.75 fF with c and 1.72 fF with rc. At sf and 125 C the figures are 1.94 fF drawn, 5.44 fF with c and 1.38 fF with rc. We checked these with a one-device AC run in ngspice at 0 V, using the same library. It gives the same differences to within 1 aF, except for rc at tt and 30 C, where it reads -0.869 fF. At that point ngspice takes PS - W = -2 um as a negative sidewall, while at sf and 125 C it clamps that sidewall to zero.

So the rc netlist is the closer one on mid, 0.56 fF short at sf_hot_3v465_high. The c netlist puts 3.5 fF on mid at that corner that is not drawn. This junction is the only one in which the two netlists differ, but they also differ in wire resistance, so not all of the reviewer's 47.5 mV comes from it. Running the stress bench on the c netlist with mgate_dummy's source set to as = 0.57 and ps = 4.57 would separate the two causes. We ran no bench.

### The other nets

Every other net with diffusion agrees in both extractions, to within floating-point rounding (2e-15 at most). clk drives gates only and has no diffusion.

| net | drawn junctions, kind (well): area (um2), perimeter (um) |
|---|---|
| bd_src | p+ in n-well (vdd): 0.41325, 4.04 |
| body | n+ in isolated p-well (body): 0.12825, 1.47. n+ in substrate (vss): 0.57, 4.57 |
| bot | n+ in isolated p-well (bot): 0.2565, 2.94. n+ in substrate (vss): 1.25825, 10.60 |
| gate | n+ in isolated p-well (mid): 1.12, 9.12. p+ in n-well (top): 0.285, 2.57 |
| pg | n+ in isolated p-well (bot), n+ in substrate (vss) and p+ in n-well (top): 0.12825, 1.47 each |
| top | p+ in n-well (top): 0.69825, 6.61 |
| trk | n+ in substrate (vss): 0.285, 2.57. p+ in n-well (vdd): 0.57, 4.57 |
| trk_b | n+ in substrate (vss): 0.12825, 1.47. p+ in n-well (vdd): 0.57, 4.57 |
| trk_bd | n+ in substrate (vss): 0.285, 2.57. p+ in n-well (vdd): 0.12825, 1.47 |
| trk_bg | n+ in substrate (vss): 0.12825, 1.47. p+ in n-well (vdd): 0.57, 4.57 |
| vdd | p+ in n-well (top): 0.285, 2.57. p+ in n-well (vdd): 1.995, 16.28 |
| vin | n+ in isolated p-well (body): 1.55325, 12.61. n+ in isolated p-well (bot): 0.12825, 1.47 |
| vout | n+ in isolated p-well (body): 0.70, 5.56 |
| vss | n+ in substrate (vss): 3.0965, 26.35 |

tests/cases/test_junctions.py keeps mid as a strict xfail for each extraction, with the figures above in its reason. Every other net must agree.

### What the sign-off's extraction loses

The sign-off extracts with wire resistance, so its netlist lacks the junction of mgate_dummy's source, 0.56 fF at sf_hot_3v465_high. To see what that costs, the rc netlist of the hand sizing at ec06a66 was given back the drawn junction (X17 as = 0.57, ps = 4.57) and run through the stress bench by `signoff sim` at the worst corners of stress and junction_forward, with the netlist passed through the cell's `extracted` path of a small including configuration (outside the project, benches of ec06a66):

| row | corner | sign-off (no junction) | drawn junction put back |
|---|---|---|---|
| stress | sf_hot_3v465_high | 3.6114 V | 3.6041 V |
| junction_forward | fs_hot_3v465_low | 0.3950 V | 0.3966 V |
| bot_release | sf_hot_3v465_high | 1.5934 ns | 1.5868 ns |
| bot_release | fs_hot_3v465_low | 1.2261 ns | 1.2190 ns |

hold_edge_order and track_coupling moved by less than their last printed digit. So the sign-off reads stress 7.3 mV pessimistic and junction_forward 1.6 mV optimistic at their worst corners. Both still hold with the junction put back. This is a fault of the sign-off's extraction, not of the layout, so the design is not changed for it. The rows stress, junction_forward and bot_release stand in signoff/pending with reasons that start with 'tool:', and tests/cases/test_junctions.py stands in. A pending row no longer fails CI, so the project's own rows stress_held, junction_forward_held and bot_release_held hold the same limits on the same figures, and a regression of any of the three still fails CI. It compares every net's junction area and perimeter, with both extractions of the hand sizing, against the drawn diffusion, and keeps mid as a listed miss for each extraction.

The search runs stress with wire resistance, as the sign-off does. Capacitance alone puts 3.5 fF on mid that is not drawn, and at sf_hot_3v465_high it read stress 47.5 mV lower than rc, on another device pair (design review, finding 93).

## Stopping early

The search uses `--stop-early`. tt runs first (or the first corner given, where tt is not among them), one `signoff sim` per bench, cheapest first (settling, pedestal, sfdr, stress, by the CPU seconds in the design file), and the evaluation stops at the first row that misses. The other corners run only when every row holds at tt, together, again one bench at a time. A stopped evaluation prints the rows of the benches that did not run as "not run" (and those of a bench that ran without giving them as "no figure"), and its smallest margin covers the rows that ran.

## Cost

doc/benchmarks.md gives the CPU time of each step for the hand sizing.
