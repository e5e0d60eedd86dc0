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
| clk | input | 3.3 V clock, high = track, free-running at 10 MS/s with 0.5 ns edges (Datasheet) |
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

The block has 22 transistors and six MIM capacitors (cboost, chold, and the
four small loads cbody, cbg, cbd and cbsrc). The clock stages and the order
in which they move the bootstrap are described next.

## The edge order

A bootstrapped switch is four islands that the clock has to move in the right
order: the gate, the boost capacitor between top and bot, pg (the gate of
mtop_gate), and the body well. Every one of them is a high-impedance node for
part of the cycle, so whatever is released too early is pulled along by
whatever moves next. In the first design all of trk_b's loads switched at
once, and bot floated below ground at the track edge while the gate took its
charge from cboost (4.27 V on mpg_on at ff_cold). v1 adds two asymmetric clock
stages and three small loads, and retimes the rest.

| net | made by | from | at the track edge (clk rises) | at the hold edge (clk falls) | drives |
|---|---|---|---|---|---|
| trk_b | mtrkb_n (0.45 um), mtrkb_p (2 um) | clk | falls, slowly through the narrow NMOS | rises | mgate_off, the trk inverter |
| trk | mtrk_n, mtrk_p | trk_b | rises one stage later | falls one stage later | mpg_on, mgate_dummy, the trk_bd stage |
| trk_bd | mdelay_n; mdelay_p in series with the long mdelay_r; load cbd, and cbsrc from bd_src to vdd | trk | falls at once | rises late, through mdelay_r into cbd | mbody_off |
| trk_bg | mbg_p; the long mbg_n; load cbg | clk | falls late, through mbg_n out of cbg | rises just after trk_b, through mbg_p into cbg | mbot_gnd |

Delays from the clk mid-swing to each net's mid-swing, in ns, from the
stress bench of the CI run named under "Figures of v1" below:

| net | edge | tt | ss_hot | ff_cold | sf | fs | ff_cold_caplow |
|---|---|---|---|---|---|---|---|
| trk_b | track | 0.19 | 0.24 | 0.15 | 0.16 | 0.21 | 0.15 |
| trk | track | 0.29 | 0.38 | 0.23 | 0.28 | 0.30 | 0.23 |
| trk_bd | track | 0.44 | 0.62 | 0.37 | 0.42 | 0.47 | 0.34 |
| trk_bg | track | 1.46 | 2.64 | 1.06 | 1.37 | 1.56 | 0.88 |
| trk_b | hold | 0.14 | 0.16 | 0.12 | 0.16 | 0.12 | 0.12 |
| trk_bg | hold | 0.30 | 0.39 | 0.27 | 0.32 | 0.28 | 0.24 |
| trk | hold | 0.20 | 0.25 | 0.17 | 0.22 | 0.19 | 0.17 |
| trk_bd | hold | 2.80 | 4.52 | 2.27 | 3.06 | 2.57 | 1.73 |

**Track edge.** trk_b falls first and mgate_off lets go of mid and the gate.
mtrkb_n is narrow, so that trk_b falls over about 0.2 ns and most of
mgate_off's channel charge leaves through its source rather than into the
gate. Then trk rises. mpg_on pulls pg down to bot, which mbot_gnd still holds
at ground, mtop_gate turns on, and the gate charges from cboost to about
k vdd. The falling pg couples into the gate through the overlaps of
mtop_gate, mpg_top and mpg_follow, and mgate_dummy (a 2 um NMOS with drain
and source on mid, gated by trk) takes that charge back as trk rises. trk_bd
falls at once, so mbody_off lets go of the body well, and mbody_on lifts it
toward vin as the gate rises, slowed by cbody so that it does not outrun
vout, also on a first sample of 2.4 V onto a discharged chold. Only then
does trk_bg fall far enough for mbot_gnd to let go of bot, and mbot_in
(0.45 um by 2 um) lifts bot, and with it top, the gate and pg, to vin.

**Hold edge.** trk_b rises and mgate_off pulls the gate down through
mgate_casc. trk_bg rises about 0.15 ns later, mbot_gnd pulls bot down, and
because mtop_gate is still on and pg still follows bot, the gate, top, bot
and pg move down together until mbot_gnd holds bot at ground. trk falls, mpg_on
lets go, and mpg_top pulls pg to top once the gate is down, which turns
mtop_gate off. trk_bd rises 1.7 ns to 4.5 ns after the edge, long after msw is
off (0.25 ns to 0.37 ns, sfdr bench), and mbody_off grounds the body well.

The plan asks for mtop_gate to be turned off before the hold-edge pull-down
draws charge from top. v1 does not do that: mtop_gate turns off 0.2 ns to
0.4 ns after the gate has begun to fall (hold_mtop_gate_lead_ns below), and
the pull-down draws 25 mV to 33 mV from cboost on the way (hold_cboost_droop_v),
against a dip of (1 - k) vdd of about 0.12 V. Five attempts (1, 2, 3a, 3b
and 5 below) turned mtop_gate off first and failed, for one reason. Turning mtop_gate
off means pg at top, which is vin + k vdd, up to 5.6 V, while bot is still at
vin. Any device from pg to a node near ground then sees more than 3.63 V, so pg
has to be driven from inside the boosted island, by a latch across cboost or by
a capacitive kick from a clock. Both couple the clock into the floating island,
and both leave pg loaded to ground by the kick capacitor, so that pg cannot
follow the island when bot moves. v1 instead pulls bot down with the gate and
holds it at ground, which keeps cboost's charge, and the stress and junction
rows are met at every corner with it. tests/cases/test_stress_second_simulation.py
keeps the plan's rule as a listed miss.

## Delays of the edge stages by hand

The slowest corner is ss_hot (ss, 3.135 V, 125 C) and the fastest ff_cold (ff,
3.465 V, -40 C), both with cap high. The device figures come from ngspice
operating points of single devices at each corner (doc/edge_devices.sp, run
with the header of the corner's stress run):

| device | figure | ss_hot | ff_cold |
|---|---|---|---|
| mbg_n, 0.45 um by 2.5 um | saturation current at VGS = VDS = vdd, and VDSAT | 24.1 uA, 1.76 V | 69.9 uA, 1.68 V |
| mdelay_r, 1 um by 4 um | saturation current at VSG = VSD = vdd, and VDSAT | 12.2 uA, 1.86 V | 26.7 uA, 1.97 V |
| mbg_p and mtrkb_p, 2 um | saturation current at VSG = vdd | 230 uA | 416 uA |
| mpg_on, 0.45 um | saturation current at VGS = vdd | 110 uA | 219 uA |
| mtop_gate, 1 um | resistance in triode, VSG = vdd | 10.4 kOhm | 5.5 kOhm |
| mbot_gnd | threshold | 0.78 V | 0.86 V |

Capacitances are the kit's MIM coefficients at cap high (2.231 fF/um2 and
0.35 fF/um) and 2.97 fF/um2 of gate oxide (11.6 nm), with 0.3 fF/um of
overlap on each side.

- trk_bg at the track edge: cbg (3 um square, 24.3 fF), the gates of mbot_gnd
  (12.5 fF with overlaps) and two drains (1.5 fF) make 38 fF. mbg_n discharges
  it at its saturation current down to VDSAT and in triode (R = VDSAT / 2 I)
  below: t = C (vdd - VDSAT) / I + R C ln(VDSAT / V). To vdd/2 that is
  2.17 + 0.16 = 2.33 ns at ss_hot and 0.94 ns at ff_cold (still in
  saturation); to mbot_gnd's threshold 2.17 + 1.13 = 3.30 ns and
  0.97 + 0.31 = 1.28 ns.
- The gate at the track edge: after trk has risen (0.38 ns and 0.23 ns), pg
  needs about 1 V of fall through mpg_on (110 uA and 219 uA into about 4 fF,
  0.04 ns and 0.02 ns) to turn mtop_gate on. The gate's own capacitance adds
  up to 34 fF (msw 10.4 fF, mbody_on 5.6 fF, mbot_in 3.0 fF, the gates of
  mcharge, mpg_top and mpg_follow 4.1 fF, the drains of mtop_gate and
  mgate_casc 5 fF, and mid, which charges with it, about 6 fF), so
  k = 1111 / (1111 + 34) = 0.97 and 0.7 vdd is reached after
  R C ln(k / (k - 0.7)) = 1.28 R C, 0.45 ns and 0.24 ns. In all 0.87 ns and
  0.49 ns.
- trk_bg against trk_b at the hold edge: both pull-ups are 2 um PMOS on clk;
  trk_b carries 12 fF of gates and drains, trk_bg 38 fF. To vdd/2 that is
  0.08 ns against 0.26 ns at ss_hot and 0.05 ns against 0.16 ns at ff_cold.
- trk_bd at the hold edge: cbd (24.3 fF), mbody_off's gate (4.2 fF) and two
  drains make 30 fF, charged through mdelay_r, in saturation to
  vdd - VDSAT and in triode after. With trk's fall (0.25 ns and 0.17 ns)
  that is 3.76 ns and 1.98 ns to vdd/2.

| delay after the clk mid-swing, ns | what it must do | hand, ss_hot | simulated, ss_hot | hand, ff_cold | simulated, ff_cold |
|---|---|---|---|---|---|
| gate charged to 0.7 vdd (track_gate_ns) | | 0.87 | 1.32 | 0.49 | 0.75 |
| trk_bg through vdd/2, track edge | | 2.33 | 2.64 | 0.94 | 1.06 |
| bot leaves ground (track_release_ns; hand: trk_bg at mbot_gnd's threshold) | after the gate has charged | 3.30 | 3.55 | 1.28 | 1.37 |
| release margin (track_release_margin_ns) | at least 0 | 2.43 | 2.23 | 0.79 | 0.62 |
| trk_bg after trk_b, hold edge (hold_bg_lag_ns) | at least 0 | 0.18 | 0.22 | 0.11 | 0.15 |
| trk_bd through vdd/2, hold edge | after msw is off (0.37 ns and 0.25 ns) | 3.76 | 4.52 | 1.98 | 2.27 |

The hand delays are 7 % to 35 % shorter than the simulated ones, the gate
charge most of all, because the triode resistance of mtop_gate ignores the
first part of the charge, which is current-limited, and the overlap and
junction capacitances are rough. The hand margin of the release is therefore
about 0.2 ns longer than the simulated one at both corners. Every sign and
ordering agrees, and no delay is off by a factor of 2. The tightest margin of the release is at the own corner
ff_cold_caplow (0.41 ns), where cbg is smaller.

## Attempts at the edge order

Every attempt is a commit on main whose design file and sizing differ from
the one before, with the netlists regenerated. Each was run afterwards with
`git checkout COMMIT && make sim BENCH=stress && make sim BENCH=sfdr` (the
stress and sfdr benches on the schematic at the five signoff corners and at
ff_cold_caplow, through `signoff sim ... --schematic`), in one worktree, one
commit after another. The table gives the worst figure over the six corners,
where it is and what it is, and how many corners meet the row. Each row's
"before" is the row above it; v0 is the design that this work started from.

| attempt | commit | change | stress, V (limit 3.63) | met | junction, V (limit 0.4) | met | sfdr, dB (at least 60) |
|---|---|---|---|---|---|---|---|
| v0 | f243ff9 | the first design (hand sizes of the stress and SFDR benches issue) | 4.274 (ff_cold; mpg_on trk-bot, track) | 0 of 6 | 0.949 (ff_cold_caplow; mcharge vdd-top, track) | 0 of 6 | 72.0 (ss_hot) |
| 1 | 92ad026 | pg latch on cboost flipped by a kick from trk, gate tied to bot by mgate_bot, no gate pull-down to ground; trk_bg and trk_bd stages | 4.148 (ff_cold; msw gate-body, track) | 0 of 6 | 1.229 (ff_cold; mpgc_up pgc-top, track) | 0 of 6 | 8.0 (sf) |
| 2 | 0ab0ead | pg latch with mcharge on pgc, gate pull-down to ground restored, kick clock clk_b apart from the pull-down clock trk_b | 4.052 (ff_cold; msw gate-body, track) | 0 of 6 | 1.120 (fs; mpgc_up pgc-top, track) | 0 of 6 | 57.6 (ss_hot) |
| 3a | 97c44f2 | kick capacitor from clk_b on pg, no latch and no mpg_on; weak mpg_top and mpg_follow | 4.831 (ff_cold; mpg_follow pg-gate, hold) | 0 of 6 | 1.117 (ff_cold; mpg_top pg-top, hold) | 0 of 6 | 72.9 (ss_hot) |
| 3b | d0546f3 | as 3a with a smaller kick capacitor and a 1 um mpg_top | 5.184 (ff_cold; mpg_follow pg-gate, hold) | 0 of 6 | 0.682 (ff_cold; mbot_in bot-vin, hold) | 0 of 6 | none: at every corner the post script stops because the largest bin is not the input's (vout does not track) |
| 4 | 1f2dff6 | first design's topology with bot released late by trk_bg, the slow device of trk_bd on the supply side, cbody, and a weak mtop_gate | 4.211 (ff_cold; msw gate-body, track) | 0 of 6 | 1.131 (ff_cold_caplow; mcharge vdd-top, hold) | 0 of 6 | 74.7 (ss_hot) |
| 5 | f805aee | as 4 plus a kick from clk_b on pg, with mpg_on cascoded by mpg_casc in the bot well | 3.933 (ff_cold_caplow; mpg_casc vdd-bot, hold) | 1 of 6 | 0.927 (ff_cold_caplow; mcharge vdd-top, hold) | 0 of 6 | 75.6 (sf) |
| 6 | be197eb | as 4, resized: weak mpg_follow, 2 um mpg_top, 1 um mtop_gate and mcharge, 21 um cboost | 3.788 (ff_cold; mdelay_r bd_src-vss, track) | 3 of 6 | 0.997 (ff_cold_caplow; mcharge vdd-top, hold) | 0 of 6 | 85.4 (ss_hot) |
| 7 | f059632 | trk_bg driven from clk so that it rises with trk_b at the hold edge; stronger mdelay_n and mbody_off | 3.922 (ff_cold_caplow; mbot_in gate-bot, hold) | 1 of 6 | 0.775 (ff_cold_caplow; mtop_gate gate-top, hold) | 0 of 6 | 73.9 (ff_cold_caplow) |
| 7b | e37c31e | trk_bg rise slowed (mbg_p 1 um) | 3.878 (ff_cold; msw gate-body, track) | 0 of 6 | 0.732 (ff_cold; mpg_on vss-pg, hold) | 0 of 6 | 85.6 (ss_hot) |
| 8 | f932ffb | cbd load on trk_bd, mgate_off 1 um, cboost back to 15 um, smaller cbody | 3.684 (ff_cold_caplow; mdelay_r bd_src-vss, track) | 4 of 6 | 0.654 (ff_cold_caplow; mcharge vdd-top, hold) | 0 of 6 | 74.3 (ff_cold_caplow) |
| 9 | 8d8cf51 | cboost 20 um; mdelay_r 1 um by 4 um | 3.601 (ff_cold_caplow; mgate_casc vdd-mid, track) | 6 of 6 | 0.441 (ff_cold_caplow; mcharge vdd-top, hold) | 1 of 6 | 72.2 (ff_cold_caplow) |
| 10 | 6ea3c1c | cboost 24 um; mtop_gate 0.45 um | 3.598 (ff_cold_caplow; mgate_casc vdd-mid, track) | 6 of 6 | 0.422 (sf; mpg_on vss-pg, hold) | 4 of 6 | 74.1 (ff_cold_caplow) |
| 11 | 7a0e55b | mpg_follow and mpg_top at 0.45 um by 0.5 um | 3.728 (ff_cold_caplow; mbot_in gate-bot, hold) | 4 of 6 | 0.399 (ff_cold_caplow; mtop_gate gate-top, hold) | 6 of 6 | 75.0 (ff_cold_caplow) |
| 12 | 6cc79ee | mgate_off back to 2 um | 3.642 (ff_cold; mpg_follow pg-gate, track) | 4 of 6 | 0.349 (ff_cold_caplow; msw body-vout, track) | 6 of 6 | 82.0 (ff_cold_caplow) |
| 13 | a121428 | mtrkb_n 0.45 um, so that trk_b falls more slowly | 3.609 (ff_cold_caplow; mcharge top-gate, track) | 6 of 6 | 0.348 (ff_cold_caplow; msw body-vout, track) | 6 of 6 | 83.2 (ff_cold_caplow) |
| 14 | 55bd555 | mpg_on 0.45 um | 3.593 (ff_cold_caplow; mpg_on trk-bot, track) | 6 of 6 | 0.361 (ff_cold_caplow; msw body-vout, track) | 6 of 6 | 83.4 (ff_cold_caplow) |
| 14b | 8a3d21a | probe of the gate undershoot: mgate_off 0.45 um | 4.054 (ff_cold_caplow; mbot_in gate-bot, hold) | 0 of 6 | 0.786 (ss_hot; mtop_gate gate-top, hold) | 0 of 6 | 62.9 (ss_hot) |
| 15 | 730ab47 | mgate_off back to 2 um; mgate_dummy on mid, gated by trk | 3.623 (ff_cold_caplow; mpg_on trk-bot, track) | 6 of 6 | 0.315 (ff_cold_caplow; msw body-vout, track) | 6 of 6 | 83.5 (ff_cold_caplow) |
| 16 | cc0f457 | mtop_gate 1 um | 3.646 (ff_cold; msw gate-vout, track) | 5 of 6 | 0.383 (ff_cold_caplow; msw body-vout, track) | 6 of 6 | 81.7 (ff_cold_caplow) |
| 17 | 0862000 | cboost 22 um, mbot_in 2 um long, mbot_gnd 6 um | 3.567 (ff_cold_caplow; mdelay_r bd_src-vss, track) | 6 of 6 | 0.318 (ff_cold_caplow; msw body-vout, track) | 6 of 6 | 81.9 (ff_cold_caplow) |
| 18 | 0a1ee30 | trk_bg falls through one long NMOS (mbg_n 0.45 um by 2.5 um) with no inner node | 3.567 (ff_cold_caplow; mdelay_r bd_src-vss, track) | 6 of 6 | 0.312 (ff_cold_caplow; msw body-vout, track) | 6 of 6 | 81.8 (ff_cold_caplow) |
| 18s | 0339917 | stress bench changed: the first sample at 2.4 V from a discharged chold; circuit as in 18 | 3.567 (ff_cold_caplow; mdelay_r bd_src-vss, track) | 6 of 6 | 0.386 (ff_cold_caplow; msw body-vout, track) | 6 of 6 | 81.8 (ff_cold_caplow) |
| 19 | 6f1c5cf | cbody 2.5 um | 3.567 (ff_cold_caplow; mdelay_r bd_src-vss, track) | 6 of 6 | 0.262 (ff_cold; mcharge vdd-top, hold) | 6 of 6 | 81.5 (ff_cold_caplow) |

Attempts 1, 2, 3a, 3b and 5 are the ones that turn mtop_gate off before the
gate pull-down, by a latch across cboost (1 and 2) or by a kick capacitor on
pg (3a, 3b and 5). In 1 the pull-down into bot lifted the whole island, and
the latch came to rest in the wrong state. In 2, 3a and 3b the kick was
coupled into the floating island through the device that holds pg, and pg,
loaded by the kick capacitor, could not follow the island when bot moved (pg
1.1 V above top in 3a, and no track phase at all in 3b). In 5 the kick lifted
bot by 0.66 V before trk had turned mpg_on off. Attempts 4 and 6 to 17 keep the first design's topology and
change the order of the edges and the sizes. 14b is a probe that was reverted
at once: it showed that about half of the gate's undershoot at the track edge
is mgate_off's channel charge, which led to mgate_dummy in 15. Attempts 18 and
19 answer the fresh review of attempt 17 (doc/design_review.rst): 18 takes
the inner node out of the trk_bg stage, which a fast clock edge kicked below
ground, and 18s is the same circuit under the stress bench's new first sample
at 2.4 V, which 19 then meets with a larger cbody. Attempt 19 is v1.

## Hand calculation of the sizes

The figures below are first-order hand figures of the v0 sizes, with the
changes of v1 where it differs. The benches further down check the important
ones on the schematic.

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
gate-source and gate-body voltages. In v1 the hold-edge dip also carries what
the pull-down draws from top (25 mV to 33 mV), and attempt 9 (a 20 um
square) measured k = 0.90 at ff_cold_caplow, so cboost was made a 22 um
square (side = 440, 0.98 pF typical, 1.11 pF at cap high), which gives a
track-edge dip of 0.11 V to 0.15 V and a hold-edge dip of 0.24 V to 0.26 V
on the schematic. The wiring of the laid-out block takes more from top at
the hold edge, so cboost is now a 23 um square (side = 460, about 1.07 pF
typical), as Sizing for the extracted block describes.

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
= 0.4 mV, or -65 dBc, which still meets the 60 dB SFDR row. mbot_in was
0.45 um wide and 1 um long in v0; v1 makes it 2 um long (l = 40), because with
the larger k of v1 the gate - vout margin at ff_cold is only about 0.3 V.
No bench reads tau_b / tau_v yet; the stress bench sees its effect in the
gate - vout pair of msw.

**Gate pull-down.** The gate must fall at 1.2 V/ns or faster through the
turn-off level at every corner, so that the turn-off instant moves by less
than about 90 ps/V over the input range. mgate_off carries the gate charge
(about 35 fF from 5.5 V) while mcharge refills top through mtop_gate until pg
reaches top, and it needs W/L = 4 (2 um by 0.5 um) for this. mgate_casc is
four fingers of 2 um (W/L = 16) with its gate at vdd.

**Helpers.** In v1 mtop_gate (1 um) charges the gate to 0.7 vdd within
0.75 ns to 1.32 ns of the track edge, and mcharge (1 um) recharges cboost
during the hold phase. mbot_gnd is three fingers of 2 um, so that
it holds bot at ground while the gate charges and catches the island at
ground at the hold edge. mbody_on is 0.45 um by 4 um and cbody (a 2.5 um
square, about 14 fF) slows the body well, so that it rises no faster than vout.
mpg_on, mpg_follow and mpg_top are 0.45 um by 0.5 um, because their overlaps
couple the fall of pg into the gate at the track edge, and mbody_off is 2 um.

## Benches

Five benches run in CI, on the extracted block: sfdr, stress, settling,
pedestal and noise. signoff runs each of them at the five signoff corners and
at the project's own corner ff_cold_caplow (ff, -40 C, 3.465 V, res and cap
low), which has the smallest k and the widest pedestal spread. All use the
plan's stimulus:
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
many of each kind. Its transient begins with a first sample at 2.4 V onto a
discharged chold, then runs the sfdr stimulus from 60 ns, followed by 0.9 V,
a step to 2.4 V and a step back to 0.9 V, each change applied 10 ns into a
hold phase and each step followed by three cycles (8.2 us in all). It prints:

| figure | meaning |
|---|---|
| max_terminal_v | largest abs(V(a) - V(b)) over every terminal pair (d, g, s, b) of every MOSFET and the plates of every MIM, whole transient |
| max_forward_v | largest forward bias of every drain and source junction, every isolated p-well into its deep n-well (vdd), every n-well from the substrate, and the deep n-well from the substrate |
| track_min_bot, hold_min_bot, and likewise min_pg, min_gate, max_top | extreme of the node within 5 ns after every track (clk rising) or hold (clk falling) edge |
| track_top_dip, hold_top_dip | min(top - vdd) in the same windows |
| max_NET, min_NET | extremes of clk and of every trk net over the whole transient |
| NET_track_ns, NET_hold_ns | mean delay from clk's mid-swing to the mid-swing of every trk net, at track and at hold edges |
| track_gate_ns | largest delay from a track edge to the gate rising through 0.7 vdd |
| track_release_ns | least delay from a track edge to bot rising through 0.1 V |
| track_release_margin_ns | least time between the two, at one edge (own row bot_release, at least 0) |
| track_coupling_v | largest gate undershoot plus top overshoot above vdd at a track edge while bot is below 0.1 V, each counted from zero, with bot's own rise taken off top (own row track_coupling, at most 0.1 V) |
| hold_bg_lag_ns | least delay from trk_b's rise to trk_bg's rise through vdd/2 at a hold edge (own row hold_edge_order, at least 0) |
| hold_mtop_gate_lead_ns | least time from pg coming within 0.8 V of top (mtop_gate off) to the gate being 0.5 V below its level at the hold edge; positive when mtop_gate is off first |
| hold_cboost_droop_v | largest fall of top - bot within 5 ns of a hold edge, the charge that the edge draws from cboost over cboost |

The worst pair and the worst junction are also printed by name, with the
instant at which they occur, and so are the ten largest terminal pairs and
the ten largest junction forward biases, largest first. Each run also leaves
stress.png (the boot nets around the track and hold edges that follow the
2.4 V step, and the worst pair over the whole run) beside its waveforms, and
the sfdr bench leaves sfdr.png (the held samples and their spectrum).
tests/cases/test_stress_second_simulation.py runs the stress deck again at tt
with ngspice `.meas` in place of the post script and compares the worst pair,
the worst junction and min(bot) after each edge within 1 mV. It also measures
the edge-order figures with `.meas` at the track and hold edges of the 2.4 V
step (the gate and bot crossings, the coupling, the trk_bg lag, the trk_bd
delay, the mtop_gate lead and the droop) and compares them with the bench's
values at the same edges, within 2 ps and 1 mV. max_terminal_v is the locked
stress row, and max_forward_v, track_release_margin_ns, hold_bg_lag_ns and
track_coupling_v are the project's own rows junction_forward, bot_release,
hold_edge_order and track_coupling.

**settling** (benches/settling.sp, `python3 -m lodegrid_sizer.measure
settling`) holds 0.9 V for three cycles, steps vin to 2.4 V 10 ns into the
third hold phase, holds 2.4 V for five cycles and steps back to 0.9 V 10 ns
into the fifth hold phase after it. A step is a hold phase in which vin moves
by more than 1 V; its error is abs(vout - vin) at the hold
edge that ends the track phase after it, as a share of the step that vin
made. The post script prints error_up_pct, error_down_pct and error_pct, the
worse of the two, which is the settling row. tests/cases/test_settling.py
checks the post script on an RC step against the closed form exp(-t/RC), and
tests/cases/test_settling_pedestal_second_simulation.py runs the deck at tt
with ngspice `.meas` at the same instants and compares both errors.

**pedestal** (benches/pedestal.sp, `python3 -m lodegrid_sizer.measure
pedestal`) steps vin through nine DC levels, 0.9 V to 2.4 V in 0.1875 V
steps, each applied 10 ns into a hold phase and held for four clock periods,
so that three whole track and hold cycles follow it (the first level stands
one period longer, while chold charges from 0 V). A hold is clean when vin
stays within 1 mV from its track edge to its late-hold instant, 2 ns before
the next track edge, leaving out 20 ns after each clock edge, where the
switch's charge still moves vin through the 50 ohm source. The pedestal of a
level is vout - vin at the late-hold instant of its last clean hold;
variation_mv, the largest minus the smallest over the nine levels, is the
locked pedestal row (ten mismatch samples at tt) and the own row
pedestal_every_corner (every corner, no mismatch). At each level the script
also prints the turn-off instant (gate - vout through 0.75 V, as for sfdr)
and the instant at which the body is grounded (the later of trk_bd rising
through vdd/2 and the body falling through half its level), and
body_after_turnoff_ns, the least time between the two; drift_mv is the
largest change of the pedestal between a level's last two clean holds. The settle time was 8 ns
until the extracted block at ss_hot, whose gate charges 3.3 ns after the
track edge, left vin 1.3 mV away from its level 8 ns after the edge and
0.07 mV at 15 ns, so that only four levels were clean.

**noise** (benches/noise.sp, `python3 -m lodegrid_sizer.measure noise`)
runs the sfdr stimulus twice. The first, quiet run also drives 210 fC into
vout in the first, warm-up hold phase and divides it by the step of vout,
which gives the capacitance that holds vout (chold, the 50 fF load and the
wiring), and from it and the simulated temperature sqrt(kT/C). The second
run adds Gaussian noise of that rms in series with vin through ngspice's
trrandom, with a new value every period in mid-hold, so that each track
phase settles onto one value and each held sample carries variance kT/C
(trnoise does not repeat under signoff's seed). snr_db is the fundamental over
every bin other than DC, the fundamental and harmonics 2 to 5; it is the
stretch row snr. The script also prints snr_quiet_db, the held noise that
remains after the quiet samples are taken off, its ratio to kT/C, and the
hold capacitance; a ratio under 0.01, noise that never reached the held
output, is an error.
tests/cases/test_noise.py checks the SNR of a synthetic sine with white
noise of known rms against its closed form, and
tests/cases/test_noise_simulation.py runs the deck at tt on the schematic and
compares the held noise with kT/C, and the hold capacitance with the kit's
MIM area coefficient times chold's area (its side grown by the kit's dw)
plus the 50 fF load, within 3 %.

**sfdr_full** (benches/sfdr_full.sp, `make sfdr-full`) is the full form of
the sfdr row, N = 256 samples at M = 127, on the extracted block at every
corner, through signoff/track_hold_full.toml. It takes about an hour of
simulation at each corner and runs outside CI.

## Figures of v1 on the schematic

These figures come from `bash .ci/run` on a clean clone of commit 6f1c5cf
(attempt 19), whose `signoff run signoff/track_hold.toml` ran the stress and
sfdr benches on cells/track_hold.spice at the five signoff corners and at
ff_cold_caplow, and the two fault entries on the patched copy. Voltages are in
V and delays in ns.

| figure | tt | ss_hot | ff_cold | sf | fs | ff_cold_caplow |
|---|---|---|---|---|---|---|
| max_terminal_v | 3.400 | 3.372 | 3.566 | 3.397 | 3.481 | 3.567 |
| max_forward_v | 0.249 | 0.241 | 0.262 | 0.247 | 0.250 | 0.258 |
| track_release_margin_ns | 0.94 | 2.23 | 0.62 | 0.89 | 0.99 | 0.41 |
| track_gate_ns / track_release_ns | 0.97 / 1.91 | 1.32 / 3.55 | 0.75 / 1.37 | 0.98 / 1.87 | 0.96 / 1.95 | 0.75 / 1.16 |
| track_coupling_v | 0.028 | 0.032 | 0.025 | 0.029 | 0.028 | 0.025 |
| track_min_gate | -0.028 | -0.032 | -0.025 | -0.029 | -0.028 | -0.025 |
| hold_bg_lag_ns | 0.16 | 0.22 | 0.14 | 0.16 | 0.15 | 0.12 |
| hold_mtop_gate_lead_ns | -0.30 | -0.41 | -0.23 | -0.30 | -0.30 | -0.23 |
| hold_cboost_droop_v | 0.028 | 0.025 | 0.028 | 0.026 | 0.029 | 0.033 |
| track_min_bot | -0.045 | -0.046 | -0.045 | -0.041 | -0.050 | -0.048 |
| track_min_pg | -0.025 | -0.021 | -0.025 | -0.026 | -0.023 | -0.030 |
| track_top_dip | -0.124 | -0.110 | -0.119 | -0.119 | -0.129 | -0.146 |
| hold_min_bot | -0.101 | -0.115 | -0.127 | -0.100 | -0.102 | -0.088 |
| hold_min_pg | -0.226 | -0.230 | -0.220 | -0.226 | -0.221 | -0.213 |
| hold_top_dip | -0.249 | -0.241 | -0.262 | -0.247 | -0.250 | -0.258 |
| trk_b max / min | 3.346 / -0.032 | 3.191 / -0.043 | 3.501 / -0.024 | 3.345 / -0.031 | 3.346 / -0.032 | 3.501 / -0.024 |
| trk max / min | 3.387 / -0.039 | 3.232 / -0.044 | 3.542 / -0.034 | 3.377 / -0.040 | 3.396 / -0.037 | 3.542 / -0.034 |
| trk_bd max / min | 3.332 / -0.057 | 3.160 / -0.050 | 3.493 / -0.049 | 3.327 / -0.060 | 3.335 / -0.052 | 3.501 / -0.059 |
| trk_bg max / min | 3.361 / -0.074 | 3.208 / -0.066 | 3.510 / -0.066 | 3.361 / -0.081 | 3.360 / -0.067 | 3.514 / -0.080 |
| sfdr_db | 84.45 | 82.94 | 85.76 | 82.79 | 85.62 | 81.51 |
| turn-off spread, ps/V | 18.0 | 20.4 | 15.9 | 18.1 | 18.2 | 18.8 |
| gate slew at turn-off, V/ns | 14.8 | 10.9 | 17.9 | 15.7 | 14.1 | 18.1 |
| sfdr_db with cboost quartered | 86.51 | 83.43 | 88.63 | 84.58 | 88.30 | 84.85 |
| max_forward_v with cboost quartered | 0.592 | 0.531 | 0.576 | 0.592 | 0.592 | 0.666 |

The worst terminal pair is mdelay_r's drain (bd_src) to its gate (vss) at a
track edge at tt, ff_cold, sf and ff_cold_caplow, where the switch of the
trk_bd stage kicks bd_src 0.10 V above vdd, and mgate_casc's drain to source
at a hold edge at ss_hot and fs. The worst junction is mcharge's vdd source
into the top n-well at a hold edge at every corner, which is the dip of top at
(1 - k) vdd plus the charge that the pull-down draws. Both rows and the three
edge rows are met at every corner, with 63 mV left on stress at
ff_cold_caplow and 0.14 V on junction_forward at ff_cold. SFDR is 81.5 dB to
85.8 dB, 7.7 dB to 11.9 dB above v0, and the turn-off spread fell from
37 ps/V to 52 ps/V to 16 ps/V to 20 ps/V; no bench has separated the causes. With cboost quartered, SFDR stays at 83.4 dB or more, so the sfdr
entry of the fault is still not caught, but junction_forward reaches 0.53 V
to 0.67 V at every corner and the entry quarter_boost_cap_junction catches it.

v1 is checked under the benches' stimulus: clock edges of 0.5 ns, input
steps applied in hold, and a transient that starts from the operating point
at full vdd. The fresh review of attempt 17 ran other conditions
(doc/design_review.rst). On v1, 0.2 ns clock edges at 125 C and 3.465 V keep
the stress row (3.614 V at most, over the five process corners), while
0.1 ns edges at ff_cold reach 3.638 V on mtrk_n, because trk overshoots.
Clock edges of 0.2 ns, and an input that moves by up to about 0.5 V/ns while
the block tracks, held on the v1 schematic only: on the extracted block both
fail the stress row (Datasheet). Power-up, supply steps and steps in track
are not covered by any bench.

## Figures of v0, the hand sizes before the edge order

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

Figures of `signoff run signoff/track_hold.toml` in `bash .ci/run` on a
clean clone of commit 6f1c5cf (drc, lvs and pex PASS on both cells). v1 made
mbot_in 2 um long, which widens switch_core by 1 um; hold_cap is unchanged.

| cell | size (um) | area_um2 | wiring_fF | lvs |
|---|---|---|---|---|
| switch_core | 15.9 x 6.65 | 105.735 | 26.55 | 4 devices, 7 ports |
| hold_cap | 22.8 x 22.8 | 519.84 | 56.95 | 1 device, 2 ports |

Of hold_cap's wiring, 43.5 fF lies between vout and vss (the met4 top plate
to the met3 bottom plate around capm), about 2 % of chold, and 3.2 fF from
vout to the substrate. In switch_core the largest are vdd (the ring) to the
substrate, 13.4 fF, and body to vdd, 3.7 fF. Magic extracts the same AD,
AS, PD and PS totals as the netlister writes (tests/cases/test_netlist.py
holds the hand calculation for msw). A lone cell has no substrate tap, so
Magic ties its substrate through 1 mOhm to ground; in the block the vss
p-taps do it.

## Layout of the whole block

`make layout` also draws the whole block into build/gds/track_hold.gds
(lodegrid_sizer/layout/block.py), flat, with every transistor and capacitor of
the design file, its two cells' too. Nothing in the generator names a device.
A new device is an entry in design.toml and lands in the group of its well.

![track_hold layout](track_hold_layout.png)

The picture is build/pictures/track_hold.png of `make pictures` at commit
ec258e5, copied to doc/track_hold_layout.png.

- Row: the transistors stand in one row of groups, one group per kind of
  well, in the order in which the design file first names the well. The
  isolated p-wells (body, bot and mid) share one deep n-well frame with a
  hole each, as in switch_core. Each n-well net (top, vdd) gets one n-well
  with its n-tap along the bottom, and the substrate transistors stand over a
  p-tap on vss. The groups are 5 um apart, which clears the 4.5 um between
  the deep n-well and an n-well on another net.
- Channel: under the row, every net has one met1 track, 0.5 um apart. Each
  source and drain strip, gate bar and tap tie drops on met2 from a via1 on
  the device straight down to its net's track. The tracks of the nets named
  `sensitive` under `[layout]` in the design file lie next to the row, the
  last one closest, so that their drops are short and few others cross them.
  Each pair `[net, shield]` named `shielded` under `[layout]` lies at the
  bottom of the channel, the net under its shield, a quiet supply track, so
  that no switching track runs beside it: vout under vss and trk_bd under
  vdd since the first attempt of the benches issue (see Attempts below).
- Capacitors: the MIM capacitors lie on met3 and met4 over the row, left
  to right in the order of the design file. Each plate comes down to its
  track on a 0.6 um tab (met4 from the top plate, met3 from the bottom plate)
  to a via stack, at a column where no drop passes within 0.45 um.
- Ports: each of vin, vout, clk, vdd and vss has a pin and a label on its
  track. Every other net has a label on its track only, so that benches can
  probe it on the extracted netlist.

Figures of `signoff run signoff/track_hold.toml` on commit ec258e5 (the
second attempt below), with drc, lvs and pex PASS on all three cells:

| cell | size (um) | area_um2 | wiring_fF | lvs |
|---|---|---|---|---|
| track_hold | 70.9 x 32.25 | 2286.525 | 274.87 | 28 devices (22 transistors, 6 MIM capacitors), 5 ports |
| switch_core | | 105.735 | 26.21 | 4 devices, 7 ports |
| hold_cap | | 519.84 | 56.95 | 1 device, 2 ports |

On ea35d3d, with five MIM capacitors, track_hold had the same size and
269.90 fF of wiring.

The area is 11 % of the locked limit and 23 % of the stretch row
area_small. `lodegrid-sizer`'s floorplan area, which builds the same laygo2
design without writing GDS, equals signoff's figure for all three cells
(tests/cases/test_area.py). The genes read back from signoff's extracted
netlists equal the sizing for all three cells (tests/cases/test_round_trip.py).

### Parasitics of the sensitive nets

With the tracks in the order of each net's leftmost drop (commit e6e9fcf),
the first extraction gave the gate 26.6 fF of wiring capacitance, against
4.3 fF in switch_core alone. `signoff run` on e6e9fcf gave 3.660 V on stress
and 0.462 V on junction_forward at ff_cold_caplow, against 3.567 V and
0.258 V on the schematic. The stress command was then run at that corner on
the extracted netlist of e6e9fcf with the wiring capacitors of one net
deleted at a time.

| extracted netlist | max_terminal_v (V) | max_forward_v (V) |
|---|---|---|
| all wiring capacitors | 3.660 | 0.462 |
| without those of gate | 3.608 | 0.334 |
| without those of pg | 3.600 | 0.399 |
| without those of mid | 3.607 | 0.412 |
| without those of top | 3.629 | 0.462 |
| without any | 3.565 | 0.263 |

The gate's wiring takes the most boost. At the hold edge the pull-down draws
charge from top through mtop_gate while the gate falls, and each femtofarad
on the gate adds to it, so top dips further below vdd and mcharge's vdd
junction opens. Wider channel pitch made it worse (1 um pitch gave the gate
32.8 fF, because the drops grew longer). Moving the tracks of mid, top, pg
and gate next to the row (commit f23f7b3) cut them as the table shows; the
figures are the wiring capacitance of each net in the netlist of
`signoff extract`.

| commit | track order | gate (fF) | top (fF) | pg (fF) | mid (fF) | trk_bg (fF) |
|---|---|---|---|---|---|---|
| e6e9fcf | leftmost drop first | 26.6 | 58.5 | 12.2 | 17.3 | 13.6 |
| f23f7b3 | mid, top, pg, gate next to the row | 17.4 | 57.3 | 9.0 | 14.3 | 14.6 |

Of top's wiring, 42.2 fF lies between the plates of cboost outside capm and
adds to cboost. With this order, the CI run of commit ae1d5e1 (f23f7b3 with
the 10 ns edge window below) gave 0.410 V on junction_forward at
ff_cold_caplow. Four other orders of these nets, run the
same way, gave 0.413 V to 0.429 V, and placing chold over the switch core
first gave 0.407 V. No order brought the row under 0.4 V, so the sizing
changed instead.

### The stress bench's edge window

The stress bench searched each clock edge over 5 ns until commit ae1d5e1.
On the extracted block at ss_hot, trk_bg carries 14.6 fF of wiring besides
cbg, and bot leaves ground 5.45 ns after the track edge, so the bench gave
no value there. The search now spans 10 ns (signoff/track_hold.toml). Every
edge figure is a least or greatest over its span, or the first crossing
within it, so a longer span can only find more. On the schematic, `make sim
BENCH=stress` with 10 ns gave the same worst figure of each of the five rows
as the v1 run.

### Sizing for the extracted block

One attempt was made on the extracted block, and it met the row.

| commit | change | schematic, worst (make sim) | extracted block, worst (signoff run) |
|---|---|---|---|
| ae1d5e1 | v1 sizing, cboost a 22 um square | junction 0.262 V (ff_cold), stress 3.567 V, sfdr 81.51 dB | junction 0.410 V (ff_cold_caplow, missed), stress 3.629 V, sfdr 71.12 dB |
| ea35d3d | cboost a 23 um square (side 460) | junction 0.252 V (ff_cold), stress 3.567 V, sfdr 81.42 dB | junction 0.387 V (ff_cold_caplow), stress 3.629 V, sfdr 71.09 dB |

The schematic column of ea35d3d comes from `make sim BENCH=stress` and
`make sim BENCH=sfdr` on its sizing, and the extracted column from
`signoff run signoff/track_hold.toml` on it; the row of ae1d5e1 comes from
its CI run. Before the change, the stress command on the extracted netlist
of ae1d5e1 with cboost raised to 23 um in
the netlist, or with mcharge doubled to 2 um, gave 0.388 V and 0.389 V at
ff_cold_caplow. The larger cboost was chosen because it raises k for the
whole hold edge, while a wider mcharge adds to the gate's load. It adds
45 um2 of MIM, and 35.5 um2 to the block, because cboost is now the tallest
capacitor and sets the block's height.

### Rows on the extracted block of ea35d3d

Figures of `signoff run` on ea35d3d, per corner:

| row | tt | ss_hot | ff_cold | sf | fs | ff_cold_caplow | limit |
|---|---|---|---|---|---|---|---|
| sfdr (dB) | 77.42 | 71.09 | 80.29 | 76.92 | 77.20 | 76.95 | at least 60 |
| stress (V) | 3.462 | 3.292 | 3.629 | 3.459 | 3.463 | 3.625 | at most 3.63 |
| junction_forward (V) | 0.350 | 0.328 | 0.337 | 0.346 | 0.354 | 0.387 | at most 0.4 |
| bot_release (ns) | 0.81 | 2.15 | 0.48 | 0.79 | 0.83 | 0.46 | at least 0 |
| hold_edge_order (ns) | 0.139 | 0.209 | 0.132 | 0.160 | 0.124 | 0.096 | at least 0 |
| track_coupling (V) | 0.022 | 0.022 | 0.021 | 0.024 | 0.021 | 0.022 | at most 0.1 |
| track_gate_ns / track_release_ns | 2.40 / 3.20 | 3.31 / 5.44 | 1.82 / 2.29 | 2.43 / 3.20 | 2.39 / 3.22 | 1.85 / 2.29 | |
| hold_mtop_gate_lead_ns | -0.98 | -1.34 | -0.73 | -1.02 | -0.94 | -0.75 | |
| hold_cboost_droop_v | 0.063 | 0.058 | 0.062 | 0.060 | 0.066 | 0.070 | |

Every row is met at all six corners on the extracted block. The gate takes
1.8 ns to 3.3 ns to charge to 0.7 vdd (0.75 ns to 1.32 ns on the schematic
of v1), mtop_gate turns off 0.73 ns to 1.34 ns after the gate has begun to
fall (0.23 ns to 0.41 ns), and cboost droops by 58 mV to 70 mV at the hold
edge (25 mV to 33 mV). At every corner the worst terminal pair is still
mdelay_r's drain to its gate, and the worst junction mcharge's vdd source
into the top n-well at a hold edge. SFDR is 11.8 dB lower than on the
schematic at ss_hot and 5.4 dB lower at ff_cold, stress at ff_cold is
within 1.2 mV of its limit, and junction_forward keeps 13 mV at
ff_cold_caplow. The settling, pedestal and noise benches judged the same
design first on commit c3ff071, before the attempts below.

With cboost quartered, the fault run of the same `signoff run` gave
67.36 dB at ss_hot on the extracted block (74.33 dB at tt, 79.41 dB at
ff_cold, 74.45 dB at sf, 73.60 dB at fs and 77.06 dB at ff_cold_caplow), so
quarter_boost_cap is still not caught by sfdr. quarter_boost_cap_junction
catches it, with junction_forward at 0.76 V to 0.95 V.

### Attempts at the pedestal on the extracted block

The benches of the settling, pedestal and noise issue first ran on commit
c3ff071, whose design is that of ea35d3d. Every row was met at every corner
but the pedestal: 9.94 mV at tt with ten mismatch samples and 8.78 mV to
11.00 mV at the six corners without mismatch, against 4.05 mV and 3.38 mV to
4.45 mV on the schematic. The channel of that layout ran vout's track beside
switching tracks, and cboost, the first capacitor of the design file, lay
with its swinging plates (top and bot) over msw's vout diffusion. Two
attempts followed, and the second met the row at every corner.

| commit | change | schematic, worst (make sim) | extracted block, worst (signoff run) |
|---|---|---|---|
| c3ff071 | before: the design of ea35d3d with the new benches | pedestal 4.05 mV (tt, ten samples), pedestal_every_corner 4.45 mV (fs), stress 3.567 V (ff_cold_caplow), junction 0.252 V (ff_cold), sfdr 81.42 dB (ff_cold_caplow), settling 0.0050 % (ff_cold_caplow) | pedestal 9.94 mV (tt, missed), pedestal_every_corner 11.00 mV (ff_cold_caplow, missed), stress 3.629 V (ff_cold), junction 0.387 V (ff_cold_caplow), sfdr 71.09 dB (ss_hot), settling 0.0033 % (ff_cold_caplow) |
| 2e4dd85 | attempt 1, layout only: the `shielded` hint puts vout under vss and trk_bd under vdd at the bottom of the channel, and chold is the first capacitor, over the switch's wells | the same netlist as c3ff071 but for the order of its lines | pedestal 6.23 mV (tt, missed), pedestal_every_corner 6.82 mV (ff_cold_caplow, missed), stress 3.649 V (ff_cold, missed), junction 0.383 V (ff_cold_caplow), sfdr 70.76 dB (ss_hot) |
| ec258e5 | attempt 2, circuit: msw's drain on vout, the inner strip of its two fingers; cbsrc, a 3 um MIM square from bd_src to vdd; cbd from 3 um to 4 um | pedestal 2.83 mV (tt, ten samples), pedestal_every_corner 3.20 mV (ff_cold_caplow), stress 3.547 V (ff_cold_caplow), junction 0.252 V (ff_cold), sfdr 82.06 dB (ff_cold_caplow), settling 0.0051 % (ff_cold_caplow) | pedestal 3.96 mV (tt), pedestal_every_corner 4.52 mV (ff_cold_caplow), stress 3.612 V (ff_cold_caplow), junction 0.383 V (ff_cold_caplow), sfdr 71.04 dB (ss_hot), settling 0.0031 % (fs and ff_cold_caplow) |

Each extracted column comes from `make venv`, `make build` and `signoff run
signoff/track_hold.toml` on a clean worktree of the named commit. The
schematic columns come from `make sim BENCH=pedestal`, `settling`, `stress`
and `sfdr` on the same worktrees of c3ff071 and ec258e5.

Attempt 1 took the pedestal at tt from 9.94 mV to 6.23 mV, but it moved
trk_bd's track and cbd, and the stress row then missed at ff_cold: the
worst pair was mdelay_r's drain (bd_src) to its gate (vss), 3.649 V at the
first track edge, where trk, rising, couples through mdelay_p into bd_src
and trk_bd (trk_bd fell to -0.097 V). Attempt 2 answers both, on the
schematic first. cbsrc holds bd_src at vdd and the larger cbd loads trk_bd,
so that the coupling from trk moves neither past the rails; on the extracted
block mdelay_r is no longer the worst pair, and the worst is trk against
vss on mgate_dummy's gate and body (3.608 V at ff_cold, 3.612 V at
ff_cold_caplow), where trk rises about 0.14 V above vdd at a hold edge
before it falls. msw's two fingers have two outer source strips and one
inner drain strip, which has half the junction of the two outer ones (0.7
um2 and 5.56 um against 1.425 um2 and 11.14 um in the netlist). With vout on
the inner strip, the body well's step from vin to ground, which comes 3.25 ns
or more after turn-off when trk_bd grounds the body, couples half as much
charge into vout, and that charge is the part of the pedestal that grows
with vin (from -15.3 mV at 0.9 V to -19.3 mV at 2.4 V at tt on the
extracted block of ec258e5). The two changes were made together, and no run
separates their shares of the pedestal; cbsrc and cbd touch only the
trk_bd stage, and on the schematic, where the layout plays no part, the
pedestal fell from 4.05 mV to 2.83 mV. cbsrc fits beside the other small
capacitors, so the area is unchanged at 2286.525 um2.

A third attempt, chold from 22.5 um to 25 um, was not made: ec258e5 meets
the row with 0.48 mV to spare at ff_cold_caplow, and a larger chold costs
area and the track time constant.

### Attempts at the crossings

From commit 788014f, track_hold is extracted with wire resistance
(parasitics "rc"), and the stress bench reads each device terminal on its own
piece of its net. The crossings study (doc/crossings.md) then ran every bench
at the 37 crossings of the operating range that were no corner, with `make
crossings` on a clean worktree of acd915a, whose design is that of ec258e5.
Every row was met at every crossing but stress, which missed at nine, all at
3.465 V: ss and fs at both temperatures and both passive corners, and sf at
125 C with passives high (3.6451 V at ss_hot_3v465_low, the worst). The
schematic met stress at every crossing, 3.5595 V at most, in the run
`lodegrid-sizer crossings run --schematic --bench stress` on a worktree of
fb6898b (the same design) with the `--schematic` option that commit 1ef8154
added.

Two pairs made the misses. At most of them it was mdelay_n's gate (trk) to
its body (vss): at the hold edge trk_b rises before mtrk_n has turned on, and
trk is kicked 0.16 V to 0.18 V above vdd through the overlap of the trk stage
and through the wiring, whose tracks put trk between trk_bg and trk_b
(3.25 fF from trk_b and 2.14 fF from trk_bg, of 15.35 fF on trk). At
sf_hot_3v465_high it was mgate_off's drain (mid) to its gate (trk_b): mid
sits about 65 mV above vdd in track at 125 C, and clk, falling, pulls trk_b
0.13 V below ground before mtrkb_p lifts it (2.77 fF of wiring from clk to
trk_b on acd915a, 2.86 fF on 01fbf2f). Three attempts followed. Each row of the table gives the worst figure
at the 43 corners of the stress run (the 37 crossings and the six sign-off
corners), from `lodegrid-sizer crossings run --bench stress` on a clean
worktree of the commit after `make venv` and `make build`; the schematic
column of attempt 1 comes from `lodegrid-sizer crossings run --schematic` on
the same commit.

| commit | change | schematic, worst | extracted block, worst |
|---|---|---|---|
| acd915a | before: the design of ec258e5, extracted with rc | stress 3.5595 V (ss_cold_3v465_low), junction 0.2622 V (fs_cold_3v465_high) | stress 3.6451 V (ss_hot_3v465_low, 9 misses), junction 0.3985 V (fs_hot_3v465_low), bot_release 0.4814 ns, track_coupling 0.0268 V |
| 0189b4f | attempt 1, circuit: ctrk, a 4 um MIM square from trk to vss | stress 3.5693 V (ss_cold_3v465_high, msw's gate to body at the first track edge), junction 0.2685 V, bot_release 0.2788 ns (ff_cold_caplow), track_coupling 0.0625 V | stress 3.6361 V (sf_hot_3v465_high, 1 miss), junction 0.4074 V (ff_hot_3v465_low, 3 misses), bot_release 0.4849 ns, track_coupling 0.0412 V |
| 01fbf2f | attempt 2, layout: ctrk taken out; the apart hint keeps trk's track away from trk_b's and trk_bg's | as acd915a (the same netlist) | stress 3.6399 V (sf_hot_3v465_high, 1 miss), junction 0.3954 V, bot_release 0.4837 ns, track_coupling 0.0253 V |
| b8d9348 | attempt 3, layout: trk_b's track also apart from clk's, and clk's from mid's | as acd915a | stress 3.611 V (sf_hot_3v465_high), junction 0.3950 V (fs_hot_3v465_low), bot_release 0.4851 ns, track_coupling 0.0256 V |

Attempt 1 loaded trk. It took trk's kick down to 0.11 V at
ss_hot_3v465_low in a probe of the extracted netlist with the capacitor
added to its text, but it slowed trk's rise at the track edge as well: on the
schematic mgate_dummy then draws its charge from mid late, the gate
undershoots more (track_coupling from 0.027 V to 0.062 V at
ss_cold_3v465_high) and bot is released with less margin. On the extracted
block it left the miss at sf_hot_3v465_high, whose pair it does not touch,
and pushed junction_forward over its limit at three hot crossings. Since the
schematic had met stress everywhere, the cause was the wiring, and attempts 2
and 3 mend it in the layout alone, through a design-file hint: `apart` names
pairs of nets whose channel tracks must not be neighbours, and the generator
takes the first track order, by leftmost drop, that keeps them apart. The
order is now vout, vss, trk_bd, vdd, vin, body, bot, trk_bg, trk_b, bd_src,
clk, trk, mid, top, pg, gate, from the bottom of the channel; trk's wiring to
trk_b and trk_bg fell from 5.39 fF to 1.60 fF and trk_b's to clk from
2.86 fF to 2.04 fF, the rest being where drops cross. The circuit, the area
(2286.525 um2) and the schematic are those of ec258e5.

After attempt 3 every row is met at every crossing in the full run of `make
crossings` on b8d9348 (doc/crossings.md). The nine crossings that missed, and
the three more within 20 mV of the junction_forward limit (ff, tt and sf at
125 C, 3.465 V, passives low), are own corners of signoff/track_hold.toml
from commit 60fd770, so that CI holds them; no crossing is within 10 mV of the
stress limit.

### Input slew

At the three corners run below, the rows hold for inputs that move no faster
than a stated slew at the hold edge. The slew bench (benches/slew.sp) ramps
the input over the full scale, 0.9 V to 2.4 V and back, so that each ramp
arrives at a hold edge (clk at vdd/2); the stress command judges it as it
judges the stress bench, on the extracted block. `make slew` ran it on a clean
worktree of commit 60fd770 at 0.1, 0.3, 1 and 3 V/ns, and `make slew
SLEWS=0.15,0.2` on the same worktree at two slews between, at ff_cold, ss_hot
and fs_hot_3v465_low, the kept crossing nearest a limit (junction_forward
0.3950 V in the crossings run).

| slew (V/ns) | ff_cold stress / junction (V) | ss_hot stress / junction (V) | fs_hot_3v465_low stress / junction (V) |
|---|---|---|---|
| 0.1 | 3.5563 / 0.3213 | 3.2440 / 0.3063 | 3.5690 / 0.3950 |
| 0.15 | 3.5563 / 0.3214 | 3.2439 / 0.3105 | 3.5690 / 0.3950 |
| 0.2 | 3.5563 / 0.3214 | 3.2628 / 0.3733 | 3.5690 / 0.3950 |
| 0.3 | 3.5612 / 0.3213 | 3.3738 / **0.4345** | 3.5885 / **0.4167** |
| 1 | **3.7795** / **0.5731** | 3.6080 / **0.5912** | **3.8473** / **0.5911** |
| 3 | **4.0668** / **0.8575** | **3.7304** / **0.6625** | **3.9796** / **0.6638** |

Figures in bold miss the stress limit (3.63 V) or the junction_forward
limit (0.4 V). Both rows hold at 0.2 V/ns and slower at these three corners,
and junction_forward misses first, at 0.3 V/ns, at ss_hot and
fs_hot_3v465_low. At fs_hot_3v465_low, the one corner whose run folders
were kept, the worst pair from 0.3 V/ns up is mbody_on's drain (vin) to its
gate, and the worst junction mbot_in's bot well into its vin diffusion, both
at the hold edge that ends the falling ramp. The bot well follows vin
through mbot_in, 2 um long, and the body through mbody_on, 4 um long, so that
they rise no faster than vout at the track edge, and both lag a fast ramp;
no run here printed that lag. At 0.2 V/ns and
slower the worst junction there is mcharge's vdd source into the top n-well
at a hold edge, as in the stress bench, so the slew adds nothing. The
specification's sine moves at 23 mV/ns at most (0.75 V at 4.84 MHz), and its
steps come in hold. At sf_hot_3v465_high, which this study did not run, the
same stimulus fails the stress row at 0.2 V/ns and at 0.1 V/ns (the slew
bench's deck run outside CI on the extracted block): a rise of vin during
track lifts the gate and with it mid, whose only path down in track is
leakage, so a slower ramp does not help. No CI row gates the slew; the
datasheet states it.

## Datasheet

Every row of signoff/track_hold.toml at every corner on the block extracted
with wire resistance, from spec/values.csv of `signoff run
signoff/track_hold.toml` on a clean worktree of commit 60fd770 (after `make
venv` and `make build`), with drc, lvs and pex PASS on all three cells. Its
circuit and layout are those of attempt 3 (b8d9348), and its corners the six
sign-off corners and the twelve kept crossings. The locked pedestal row is
judged at tt with ten mismatch samples: 3.939 mV to 3.953 mV, at most 5 mV.
The area is 2286.525 um2 (at most 20,000 um2, and 10,000 um2 for the
stretch row area_small). Every other row is judged at every corner, without
mismatch; snr is a stretch row beside sfdr.

| row | limit |
|---|---|
| sfdr (dB) | at least 60 |
| settling (%) | at most 0.1 |
| stress (V) | at most 3.63 |
| snr (dB), stretch | at least 74 |
| pedestal_every_corner (mV) | at most 5 |
| junction_forward (V) | at most 0.4 |
| bot_release (ns) | at least 0 |
| hold_edge_order (ns) | at least 0 |
| track_coupling (V) | at most 0.1 |

| corner | sfdr (dB) | settling (%) | stress (V) | snr (dB) | pedestal_every_corner (mV) | junction_forward (V) | bot_release (ns) | hold_edge_order (ns) | track_coupling (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 77.67 | 0.001846 | 3.396 | 80.77 | 3.949 | 0.3308 | 0.7829 | 0.1452 | 0.0239 |
| ss_hot | 71.18 | 0.000929 | 3.243 | 80.05 | 3.55 | 0.3058 | 2.005 | 0.2146 | 0.0232 |
| ff_cold | 80.67 | 0.004072 | 3.556 | 82.34 | 3.555 | 0.3213 | 0.4851 | 0.1384 | 0.0231 |
| sf | 76.98 | 0.001419 | 3.395 | 80.78 | 3.822 | 0.327 | 0.7743 | 0.1671 | 0.0251 |
| fs | 77.7 | 0.002392 | 3.396 | 80.78 | 4.077 | 0.3358 | 0.8013 | 0.1308 | 0.0226 |
| ff_cold_caplow | 77.71 | 0.002151 | 3.586 | 81.4 | 4.49 | 0.3701 | 0.5217 | 0.1028 | 0.0235 |
| ss_hot_3v465_low | 71.43 | 0.000304 | 3.572 | 79.09 | 4.53 | 0.3836 | 1.348 | 0.1435 | 0.0241 |
| ss_cold_3v465_low | 79.38 | 0.001251 | 3.594 | 81.41 | 4.466 | 0.3573 | 0.6411 | 0.1142 | 0.0229 |
| ss_hot_3v465_high | 72.18 | 0.002106 | 3.572 | 80.04 | 3.607 | 0.3372 | 1.796 | 0.1947 | 0.0239 |
| ss_cold_3v465_high | 82.21 | 0.002892 | 3.557 | 82.33 | 3.551 | 0.3094 | 0.5753 | 0.1551 | 0.0226 |
| fs_hot_3v465_low | 71.73 | 0.001812 | 3.569 | 79.11 | 4.662 | 0.395 | 1.226 | 0.1206 | 0.0232 |
| fs_cold_3v465_low | 79.34 | 0.002236 | 3.583 | 81.39 | 4.605 | 0.3688 | 0.5837 | 0.0994 | 0.0218 |
| fs_hot_3v465_high | 72.61 | 0.003925 | 3.569 | 80.04 | 3.717 | 0.3466 | 1.634 | 0.1632 | 0.023 |
| fs_cold_3v465_high | 82.25 | 0.004403 | 3.558 | 82.34 | 3.665 | 0.3201 | 0.5349 | 0.1333 | 0.0215 |
| sf_hot_3v465_high | 71.82 | 0.002402 | 3.611 | 80.06 | 3.497 | 0.3378 | 1.593 | 0.2005 | 0.0254 |
| ff_hot_3v465_low | 71.09 | 0.001544 | 3.565 | 79.09 | 4.543 | 0.3948 | 1.135 | 0.1245 | 0.025 |
| tt_hot_3v465_low | 71.42 | 0.001137 | 3.569 | 79.09 | 4.536 | 0.3891 | 1.226 | 0.1324 | 0.0245 |
| sf_hot_3v465_low | 70.64 | 0.000608 | 3.597 | 79.1 | 4.412 | 0.3845 | 1.233 | 0.1504 | 0.0256 |

The worst of each row: sfdr 70.64 dB at sf_hot_3v465_low, settling
0.0044 % at fs_cold_3v465_high, stress 3.611 V at sf_hot_3v465_high
(mgate_off's drain, mid, to its gate, trk_b, at a hold edge), snr 79.09 dB,
pedestal_every_corner 4.662 mV at fs_hot_3v465_low, junction_forward
0.3950 V at fs_hot_3v465_low (mcharge's vdd source into the top n-well at a
hold edge), bot_release 0.485 ns at ff_cold, hold_edge_order 0.099 ns at
fs_cold_3v465_low, track_coupling 0.0256 V at sf_hot_3v465_low. The kept
crossings at 125 C, 3.465 V and passives low set most of the worst figures;
the six sign-off corners alone would give sfdr 71.18 dB, stress 3.586 V and
junction_forward 0.3701 V. On this extraction vout has 0.79 fF of wiring to
the gate, 0.10 fF to the body and none to pg, top or bot.

Clock: every figure is for a free-running 10 MS/s clock, 50 ns high, with
0.5 ns edges. Faster clock edges fail the stress row at 3.465 V, and so does
a clock held high for microseconds at sf_hot_3v465_high when an inverter
drives clk (decks run outside CI on the extracted block).

Input slew: full-scale input ramps that end at a hold edge fail the stress
row at sf_hot_3v465_high at 0.1 V/ns and 0.2 V/ns (Input slew above). The
rows are shown for the specification's sine and for full-scale steps that
arrive in hold.

snr: each figure is one fixed-seed record whose held noise is 0.90 of kT/C,
with the bins of harmonics 2 to 5 left out of the noise, so the column reads
about 2 dB above the SNR that kT/C sets. kT/C alone gives 78.9 dB at tt for
the 0.530 V rms sine, from the noise bench's printed kT/C of 60.49 uV (the
run of ec258e5 below, which also gives the 0.90).

The full sfdr form (`make sfdr-full`) was not run on this commit.

Other figures of the earlier `signoff run` on a clean worktree of ec258e5, extracted
without wire resistance, printed by the benches and judged by no row:

| figure | tt | ss_hot | ff_cold | sf | fs | ff_cold_caplow |
|---|---|---|---|---|---|---|
| settling error up / down (%) | 0.00234 / 0.00225 | 0.00182 / 0.00180 | 0.00200 / 0.00186 | 0.00155 / 0.00146 | 0.00313 / 0.00306 | 0.00313 / 0.00298 |
| pedestal at 0.9 V / 2.4 V (mV) | -15.30 / -19.26 | -12.93 / -16.48 | -15.01 / -18.58 | -15.46 / -19.30 | -15.12 / -19.20 | -18.26 / -22.78 |
| body grounded after turn-off, least (ns) | 5.08 | 7.84 | 3.83 | 5.61 | 4.62 | 3.25 |
| pedestal drift between the last two clean holds of a level (mV) | 0.0008 | 0.0001 | 0.0006 | 0.0003 | 0.0007 | 0.0008 |
| turn-off spread (ps/V) | 29.1 | 32.8 | 26.0 | 29.1 | 29.9 | 29.9 |
| gate slew at turn-off (V/ns) | 7.76 | 5.83 | 9.45 | 8.05 | 7.55 | 9.51 |
| track_gate_ns / track_release_ns | 2.40 / 3.27 | 3.30 / 5.61 | 1.82 / 2.32 | 2.43 / 3.27 | 2.38 / 3.29 | 1.85 / 2.29 |
| hold_mtop_gate_lead_ns | -0.98 | -1.35 | -0.74 | -1.03 | -0.94 | -0.75 |
| hold_cboost_droop_v | 0.063 | 0.058 | 0.062 | 0.060 | 0.067 | 0.070 |
| trk_bd max / min (V) | 3.346 / -0.075 | 3.174 / -0.066 | 3.508 / -0.065 | 3.340 / -0.079 | 3.351 / -0.071 | 3.517 / -0.077 |
| hold capacitance (pF) | 1.133 | 1.260 | 1.260 | 1.132 | 1.133 | 1.012 |
| kT/C (uV rms) / held noise (uV rms) | 60.49 / 54.38 | 66.04 / 59.42 | 50.54 / 45.47 | 60.50 / 54.45 | 60.49 / 54.32 | 56.41 / 50.74 |
| SNR of the quiet run (dB) | 118.2 | 114.1 | 120.8 | 120.2 | 115.2 | 118.6 |

In that run the worst terminal pair was mgate_dummy's gate (trk) to its
body (vss) at a hold edge at every corner, and the worst junction mcharge's vdd source into
the top n-well at a hold edge. The hold capacitance is that of the noise
bench's charge step; it is largest at ss_hot and ff_cold, whose passives
are at the kit's cap high corner, and least at ff_cold_caplow. The held
noise is 0.899 to 0.900 of kT/C at every corner. That is what the same 64
draws of the fixed seed would give if they reached the held samples whole
at every corner, since the rms of 64 Gaussian draws scatters by about 9 %
(1/sqrt(128)) around the set value; no run here printed the draws
themselves.

The planted fault quarter_boost_cap is still not caught by sfdr: in the same
run, with cboost quartered, sfdr is 67.93 dB at ss_hot, 68.85 dB to
70.17 dB at the kept crossings at 125 C, and 74.03 dB to 79.78 dB at the
other corners, while quarter_boost_cap_junction catches the same patch with
junction_forward at 0.72 V to 0.91 V at every corner. The sfdr entry stands
in signoff/pending with these figures.

## Corners

The five signoff corners are read from signoff/track_hold.limits.toml. A
crossing of the operating range that no signoff corner covers is kept as an
own `[[corner]]` of signoff/track_hold.toml, which adds to the locked corners,
so that `signoff run` holds it in every CI run and a later re-size cannot bring
back a case that was fixed by hand. The first was ff_cold_caplow (ff, -40 C,
3.465 V, res and cap low), the crossing with the smallest k and the widest
pedestal spread. The crossings study (doc/crossings.md) then ran every bench
at every other crossing and kept twelve more: the nine that missed the stress
row before attempt 3 (Attempts at the crossings), ss and fs at 3.465 V at both
temperatures and both passive corners and sf at 125 C, 3.465 V, passives
high, and the three more within 20 mV of the junction_forward limit, ff, tt
and sf at 125 C, 3.465 V, passives low. No crossing came within 10 mV of the
stress limit after attempt 3. `make crossings` lists the crossings from the
configuration, so a kept corner leaves the list, and a test checks the count
against a hand count (25 crossings now). The search's final check, which is
to read the same corners, is not built yet.

Each kept corner adds every bench and both fault entries to CI. The
`signoff run` of 60fd770, with eighteen corners, took 6,687 CPU-seconds
(26.8 minutes on 8 cores while `make crossings` shared them), against
2,465 CPU-seconds for six corners on 788014f.
