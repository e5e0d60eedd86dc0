# track_hold

The block samples a 0.9 V to 2.4 V input onto a MIM hold capacitor at 10 MS/s,
with a bootstrapped nfet_g5v0d10v5 main switch whose body sits in an isolated
p-well. The clock is high for track. The device list, nets and wells are in
designs/track_hold/design.toml, and the sizes in designs/track_hold/sizing.toml
as 50 nm grid counts. `lodegrid-sizer netlist` writes cells/track_hold.spice
and the netlists of its two cells from them.

| port | direction | description |
|---|---|---|
| vin | input | analog input, 0.9 V to 2.4 V |
| vout | output | top plate of the hold capacitor |
| clk | input | 3.3 V clock, high = track |
| vdd | supply | 3.135 V to 3.465 V |
| vss | ground | substrate and hold-capacitor bottom plate |

## Cells

| cell | devices | ports |
|---|---|---|
| switch_core | msw, mbody_on (isolated p-well `body`); mbot_in, mpg_follow (isolated p-well `bot`) | vin vout gate body bot pg vdd |
| hold_cap | chold, capm on vout | vout vss |
| track_hold | both cells, the bootstrap helpers, the gate pull-down and the clock buffer | vin vout clk vdd vss |

mbot_in and mpg_follow sit in their own isolated p-well, tied to `bot`, and not
in the switch's body well. At the hold edge mbot_gnd pulls bot from vin to 0
at once, while the body stays at vin until mbody_off acts on the delayed
trk_b. An n+ bot diffusion inside the body well would then be forward-biased
by up to 2.4 V, and with the deep n-well and vout's n+ it forms an NPN that
Magic does not extract. In a well tied to bot, every n+ diffusion of the two
devices (vin, pg and bot) stays at or above the well.

The clock buffer is three inverters, clk to trk_b to trk to trk_bd. The last
one has a narrow, longer PMOS, so trk_bd (the delayed trk_b for mbody_off)
falls at once at the track edge and rises late at the hold edge. The block has
18 transistors, one more than the plan's budget counted, and two MIM
capacitors.

## Hand calculation of the v0 sizes

The figures below are first-order hand figures. The benches further down
check the important ones on the schematic.

**Hold capacitor.** The stretch SNR row (74 dB with a 1.5 Vpp sine, 0.53 V rms)
allows 106 uV rms of kT/C noise, so C >= kT / v^2 = 0.49 pF at 125 C. We take
a 22.5 um square (side = 450), 2.0 fF/um2 x 506 um2 + 0.19 fF/um x 90 um =
1.03 pF, which keeps kT/C noise at 74 uV rms (77 dB) at 125 C.

**Main switch.** SFDR wants a track time constant of about 3 ns or less at
ss_hot, so R_on <= 3 ns / (1.03 pF + 50 fF) = 2.8 kOhm. With the body switched
the gate-source voltage is k vdd = 2.9 V at ss_hot, and a 4 um wide, 0.5 um
long switch already meets this with margin. The pedestal
rule of about 0.7 mV per um of width per pF bounds the width at about 6.5 um
with chold at cap low (0.93 pF), so we take 2 fingers of 2.5 um (5 um).

**Boost capacitor.** k = cboost / (cboost + C_gate), where C_gate is everything
on `gate` and `top` besides cboost. The gate areas and junctions of the
devices on those nodes add up to about 35 fF. The hold-edge dip of top to
about k vdd forward-biases mcharge's vdd junction into the top n-well by
(1 - k) vdd, which must stay at or below 0.4 V, so k >= 0.885 at 3.465 V and
cboost >= 0.27 pF. A 15 um square (side = 300) gives 0.46 pF and k = 0.93. Then
k vdd = 3.2 V at ff_cold, inside the 3.63 V stress limit for the settled
gate-source and gate-body voltages.

**Track-edge rule.** At the track edge the gate rises as bot + k vdd while vout
still holds the old sample. The gate - vout pair stays within 3.63 V if bot
never runs more than 3.63 - 3.2 = 0.43 V ahead of vout at ff_cold. For the
0.9 V to 2.4 V up-step, with bot rising from 0 with time constant tau_b and
vout from 0.9 V with tau_v, the largest bot - vout is
max over x of (1.5 x - 2.4 x^(tau_v / tau_b)), where x = exp(-t / tau_v).

| tau_b / tau_v | largest bot - vout | gate - vout at ff_cold |
|---|---|---|
| 1/3 | 0.46 V | 3.66 V |
| 1/2 | 0.23 V | 3.43 V |
| 1 | 0 V (bot never ahead) | 3.2 V |

So at k = 0.93 the plan's ratio of one third leaves the gate 30 mV over the
limit, and the sizing aims at one half or more. A slower bot, on the other
hand, modulates the switch's gate drive with dvin/dt in track. With tau_b =
tau_v = 1 ns the second-harmonic error is about tau_v tau_b (A w)^2 / (2 V_ov)
= 0.4 mV, or -65 dBc, which still meets the 60 dB SFDR row. mbot_in is
0.45 um wide and 1 um long (w = 9, l = 20). No bench reads tau_b / tau_v
yet; the stress bench sees its effect in the gate - vout pair of msw.

**Gate pull-down.** The gate must fall at 1.2 V/ns or faster through the
turn-off level at every corner, so that the turn-off instant moves by less
than about 90 ps/V over the input range. mgate_off carries the gate charge
(about 35 fF from 5.5 V) while mcharge refills top through mtop_gate until pg
reaches top, and it needs W/L = 4 (2 um by 0.5 um) for this. mgate_casc is
four fingers of 2 um (W/L = 16) with its gate at vdd.

**Helpers.** mtop_gate (2 um) charges the gate in well under a nanosecond,
mcharge (2 um) recharges cboost within a few nanoseconds of hold, and mbot_gnd
(2 um) brings bot, and with it top, down at the hold edge as fast as the gate
falls. mbody_on is 0.45 um by 4 um, so that the body well rises no faster than
vout. mpg_on, mpg_follow, mpg_top and mbody_off are near minimum.

## Benches

Two benches run today, both on the schematic until the block is laid out.
signoff runs each of them at the five signoff corners and at the project's
own corner ff_cold_caplow (ff, -40 C, 3.465 V, res and cap low), which has
the smallest k and the widest pedestal spread. Both use the plan's stimulus:
an ideal input behind 50 ohm, a 0 to vdd clock with 0.5 ns edges (high for
track, 100 ns period), and 50 fF on vout. Every simulation runs with gear
integration and reltol 1e-5 (`[spice]` of signoff/track_hold.toml), because
the default reltol of 1e-3 read SFDR about 4 dB low at tt against a run with
a 20 ps step ceiling.

**sfdr** (benches/sfdr.sp) applies a 0.75 V sine around 1.65 V at 31/64 of
the sampling rate (4.84 MHz) for 8 warm-up and 64 measured cycles. The post
script (`python3 -m lodegrid_sizer.measure sfdr`) reads vout 2 ns before the
track edge that ends each measured hold phase, takes the spectrum of the 64
samples without a window, and prints the fundamental over the largest bin
other than DC and the fundamental (sfdr_db). It also prints the turn-off
spread. The turn-off instant of a hold edge is where gate - vout falls through
0.75 V, and the spread is the largest minus the smallest delay from the clock
edge divided by the span of vout at those instants, in ps/V. The gate slew is
read over gate - vout = 0.55 V to 0.95 V at the same edges.

**stress** (benches/stress.sp and `python3 -m lodegrid_sizer.measure stress`)
is a command bench. It reads the kit devices of the netlist that signoff
hands it, merges parallel fingers, and refuses to run when the merged count of
MOSFETs and MIM capacitors differs from that of cells/track_hold.spice. It
counts parasitic capacitors and every other element as skipped and prints how
many of each kind. Its transient is the sfdr stimulus, followed by 0.9 V, a
step to 2.4 V and a step back to 0.9 V, each step applied 10 ns into a hold
phase and followed by three cycles (8.2 us in all). It prints:

| figure | meaning |
|---|---|
| max_terminal_v | largest abs(V(a) - V(b)) over every terminal pair (d, g, s, b) of every MOSFET and the plates of every MIM, whole transient |
| max_forward_v | largest forward bias of every drain and source junction, every isolated p-well into its deep n-well (vdd), every n-well from the substrate, and the deep n-well from the substrate |
| track_min_bot, hold_min_bot, and likewise min_pg, min_gate, max_top | extreme of the node within 5 ns after every track (clk rising) or hold (clk falling) edge |
| track_top_dip, hold_top_dip | min(top - vdd) in the same windows |
| max_NET, min_NET | extremes of clk and of every trk net over the whole transient |

The worst pair and the worst junction are also printed by name, with the
instant at which they occur, and so are the ten largest terminal pairs and
the ten largest junction forward biases, largest first. Each run also leaves
stress.png (the boot nets around the track and hold edges that follow the
2.4 V step, and the worst pair over the whole run) beside its waveforms, and
the sfdr bench leaves sfdr.png (the held samples and their spectrum).
tests/cases/test_stress_second_simulation.py runs the stress deck again at tt
with ngspice `.meas` in place of the post script and compares the worst pair,
the worst junction and min(bot) after each edge within 1 mV. max_terminal_v is the locked stress row, and
max_forward_v is the project's own row junction_forward (at most 0.4 V).

## Figures of the hand sizes on the schematic

These figures come from `bash .ci/run` on a clean clone of commit c0fe2ab,
which ran `signoff run signoff/track_hold.toml` on cells/track_hold.spice
(the schematic of the committed hand sizes). Voltages are in V.

| figure | tt | ss_hot | ff_cold | sf | fs | ff_cold_caplow | limit |
|---|---|---|---|---|---|---|---|
| max_terminal_v (mpg_on, trk to bot) | 4.006 | 3.679 | 4.275 | 3.994 | 4.011 | 4.270 | 3.63 |
| max_forward_v (mcharge, vdd into the top n-well) | 0.825 | 0.651 | 0.923 | 0.812 | 0.835 | 0.949 | 0.4 |
| track_min_bot | -0.709 | -0.548 | -0.814 | -0.697 | -0.716 | -0.808 | |
| track_min_pg | -0.682 | -0.507 | -0.790 | -0.677 | -0.681 | -0.787 | |
| track_min_gate | -0.142 | -0.137 | -0.148 | -0.142 | -0.140 | -0.148 | |
| track_top_dip | -0.825 | -0.651 | -0.923 | -0.812 | -0.835 | -0.949 | |
| hold_min_bot | -0.256 | -0.271 | -0.253 | -0.241 | -0.270 | -0.240 | |
| hold_min_pg | -0.409 | -0.427 | -0.388 | -0.392 | -0.419 | -0.380 | |
| hold_min_gate | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | |
| hold_top_dip | -0.530 | -0.509 | -0.514 | -0.518 | -0.541 | -0.567 | |
| track_max_top / hold_max_top | 5.443 / 5.490 | 5.310 / 5.359 | 5.623 / 5.667 | 5.439 / 5.480 | 5.447 / 5.498 | 5.559 / 5.605 | |
| trk max / min | 3.384 / -0.046 | 3.227 / -0.055 | 3.540 / -0.039 | 3.376 / -0.048 | 3.392 / -0.043 | 3.540 / -0.039 | |
| trk_b max / min | 3.348 / -0.024 | 3.192 / -0.033 | 3.505 / -0.018 | 3.347 / -0.023 | 3.349 / -0.024 | 3.505 / -0.018 | |
| trk_bd max / min | 3.645 / -0.285 | 3.497 / -0.303 | 3.791 / -0.237 | 3.606 / -0.265 | 3.684 / -0.297 | 3.791 / -0.236 | |
| sfdr_db | 73.71 | 72.00 | 73.90 | 73.13 | 74.16 | 73.85 | at least 60 |
| turn-off spread, ps/V | 41.6 | 52.5 | 38.2 | 39.7 | 44.4 | 37.2 | about 90 |
| gate slew at turn-off, V/ns | 12.0 | 8.4 | 14.9 | 12.9 | 11.2 | 15.2 | 1.2 or more |
| sfdr_db with cboost quartered (fault run) | 74.82 | 71.06 | 76.49 | 74.28 | 75.21 | 77.23 | |

Every junction that is more than 0.4 V forward at some corner, and the
largest of the others, from the junction lines of the stress bench in the
same run (V; "edge" is the clock edge within a nanosecond or so before the
peak):

| junction | edge | tt | ss_hot | ff_cold | sf | fs | ff_cold_caplow |
|---|---|---|---|---|---|---|---|
| mcharge, p+ source on vdd into the top n-well | track | 0.825 | 0.651 | 0.923 | 0.812 | 0.835 | 0.949 |
| mbot_gnd drain and mpg_on source, n+ bot in the substrate | track | 0.709 | 0.548 | 0.814 | 0.697 | 0.716 | 0.808 |
| mpg_on drain, n+ pg in the substrate | track | 0.682 | 0.507 | 0.790 | 0.677 | 0.681 | 0.787 |
| msw, n+ vout in the body well | track | 0.662 | 0.473 | 0.795 | 0.665 | 0.659 | 0.793 |
| msw and mbody_on, n+ vin in the body well | track, after the step down | 0.378 | 0.308 | 0.449 | 0.422 | 0.342 | 0.437 |
| mtop_gate, p+ gate into the top n-well | hold | 0.414 | 0.456 | 0.370 | 0.415 | 0.410 | 0.375 |
| mdelay_p, p+ trk_bd into its n-well on vdd | trk_bd overshoot | 0.345 | 0.362 | 0.326 | 0.306 | 0.384 | 0.326 |

No junction of the isolated p-well on bot (mbot_in, mpg_follow) and no well
junction is among the ten largest at any corner, so each stays below the
tenth, which is 0.24 V to 0.30 V.

At every corner the worst terminal pair is mpg_on's gate (trk) to its source
(bot), and the worst junction is mcharge's vdd source into the top n-well,
both within a nanosecond of a track edge. The two have one cause. mbot_gnd
releases bot on trk_b before mpg_on has turned mtop_gate on, so the gate takes
its first charge from the floating island of top and bot. bot sinks 0.55 V to
0.81 V below ground and top falls with it, 0.65 V to 0.95 V below vdd. At the
hold edge top still dips 0.51 V to 0.57 V below vdd, because mpg_follow holds
pg at bot while the pull-down drains cboost through mtop_gate. trk_bd
overshoots vdd by 0.33 V to 0.36 V and undershoots ground by up to 0.30 V.
The edge-order change of the next step takes up all of these. The sfdr row is
met at every corner with 12 dB of margin, and the turn-off spread and gate
slew meet the plan's rules.

With cboost quartered the schematic still meets the sfdr row at every corner
(71.06 dB at ss_hot, 0.94 dB below the full cboost), so the planted fault is
not caught. At the other five corners SFDR even rises with the smaller boost;
no bench has yet shown why, and the doc does not guess. The fault stays
listed in signoff/pending with this figure, and the design is not made weaker
for it.

While the hand sizes were chosen, an uncommitted transient script led to three
changes, which are all in the committed sizing: mgate_off widened from 0.5 um
to 2 um so that the gate falls fast through turn-off, the trk_bd PMOS
shortened from 4 um to 1 um and its NMOS narrowed, to cut the overshoot of
trk_bd, and msw widened from 4 um to 5 um so that vout keeps up with the gate
at the track edge. Its figures are replaced by the table above.

## Layout of the two cells

`lodegrid-sizer layout` (`make layout`) draws each cell from the same sizing
file as the netlists, with the project's laygo2 templates
(lodegrid_sizer/layout/templates.py) on the 50 nm placement grid, and writes
build/gds/CELL.gds through klayout.db as one flat top cell. `make pictures`
draws them into build/pictures/CELL.png. No kit cell or PCell is used.

- MOS row: nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers, source first, outer
  source and drain regions 0.285 um and shared ones 0.28 um long (the
  netlister's AD, AS, PD and PS use the same lengths), gates contacted above
  the diffusion onto one met1 bar, each region on its own met1 strip. The
  thick-oxide marker (hvi) covers the row, and hvntm the NMOS.
- Isolated p-well: one deep n-well, its n-well ring 0.4 um outside and
  1.03 um inside the deep n-well edge, with the ring's n-tap along the top
  on vdd. Each well net has its own hole; switch_core has two (body and
  bot), split by a 0.84 um n-well bar. Each hole holds a p-tap strip along
  its bottom on the hole's net and one row of devices above it.
- cap_mim_m3_1: met3 bottom plate 0.15 um around capm, a via3 array and the
  met4 top plate over capm.
- Routing: the gates of a cell share one met1 bus; a source or drain on the
  well's own net drops onto the hole's p-tap; other nets with more than one
  strip meet on met2 buses under the row. Every port gets a pin and a label
  on metal in the top cell.

Figures of `signoff run signoff/track_hold.toml` at commit 3a15288 (drc, lvs
and pex PASS on both cells):

| cell | size (um) | area_um2 | wiring_fF | lvs |
|---|---|---|---|---|
| switch_core | 14.9 x 6.65 | 99.085 | 24.78 | 4 devices, 7 ports |
| hold_cap | 22.8 x 22.8 | 519.84 | 56.95 | 1 device, 2 ports |

Of hold_cap's wiring, 43.5 fF lies between vout and vss (the met4 top plate
to the met3 bottom plate around capm), about 2 % of chold, and 3.2 fF from
vout to the substrate. In switch_core the largest are vdd (the ring) to the
substrate, 12.5 fF, and body to vdd, 3.7 fF. Magic extracts the same AD,
AS, PD and PS totals as the netlister writes (tests/cases/test_netlist.py
holds the hand calculation for msw). A lone cell has no substrate tap, so
Magic ties its substrate through 1 mOhm to ground; in the block the vss
p-taps do it.

## Corners

The five signoff corners are read from signoff/track_hold.limits.toml. A
crossing of the operating range that no signoff corner covers is kept as an
own `[[corner]]` of signoff/track_hold.toml, which adds to the locked corners,
so that `signoff run` holds it in every CI run and a later re-size cannot bring
back a case that was fixed by hand. The first is ff_cold_caplow (ff, -40 C,
3.465 V, res and cap low), the crossing with the smallest k and the widest
pedestal spread. The other crossings (ss at -40 C and 3.465 V, and the rest of
the crossings study) have not been run, the search's final check does not read
the corners yet, and the lodegrid:study:crossings row of signoff/pending says
so.
