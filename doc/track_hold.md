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

The figures below are first-order hand figures. The probe in the next section
checks the important ones on the schematic.

**Hold capacitor.** The stretch SNR row (74 dB with a 1.5 Vpp sine, 0.53 V rms)
allows 106 uV rms of kT/C noise, so C >= kT / v^2 = 0.49 pF at 125 C. We take
a 22.5 um square (side = 450), 2.0 fF/um2 x 506 um2 + 0.19 fF/um x 90 um =
1.03 pF, which keeps kT/C noise at 74 uV rms (77 dB) at 125 C.

**Main switch.** SFDR wants a track time constant of about 3 ns or less at
ss_hot, so R_on <= 3 ns / (1.03 pF + 50 fF) = 2.8 kOhm. With the body switched
the gate-source voltage is k vdd = 2.9 V at ss_hot, and a 4 um wide, 0.5 um
long switch already meets this with margin (1.1 ns in the probe). The pedestal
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
0.45 um wide and 1 um long (w = 9, l = 20), which gives tau_b / tau_v of
about 0.4 to 0.45 in the probe.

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

## Schematic probe of the hand sizes

A short ngspice transient checked the hand sizes at tt, ss_hot and ff_cold
before layout: 0.9 V held for three cycles, a step to 2.4 V in hold and back
three cycles later, the plan's 50 ohm source, 0.5 ns clock edges and 50 fF on
vout (`tran 10p 800n 0 20p`, gear, reltol 1e-4, one thread, nominal res and
cap). It ran on cells/track_hold.spice of commit 893b9d1 and on copies with
the changes below; its script is not committed, and the testbenches of the
next step replace it. Res and cap high, sf, fs, mismatch and every extracted
netlist were not run.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| k at vin 0.9 V / 2.4 V | 0.931 / 0.924 | 0.930 / 0.923 | 0.930 / 0.923 | (1 - k) vdd at most 0.4 V |
| vout track time constant (10-90 % / 2.2) | 0.77 ns | 1.14 ns | 0.57 ns | about 3 ns at ss_hot |
| tau_b / tau_v | 0.40 | 0.43 | 0.36 | one half or more, as above |
| end-of-track error, both steps | under 1e-5 % | under 1e-5 % | under 1e-5 % | 0.1 % |
| gate slew through turn-off, vin = 0.9 V | 0.50 V/ns | 0.27 V/ns | 0.67 V/ns | 1.2 V/ns |
| turn-off spread over the input range | 927 ps/V | 1347 ps/V | 853 ps/V | about 90 ps/V |
| largest terminal voltage | 4.09 V | 3.91 V | 4.27 V | 3.63 V |
| msw vout junction forward bias | 0.68 V | 0.49 V | 0.81 V | 0.4 V |

Three changes were then probed, alone and together, and all three are in the
committed sizing.

| attempt | change | before, after | reason |
|---|---|---|---|
| 1 | mgate_off w 10 to 40 | turn-off slew 0.27 to 8.6 V/ns (ss_hot), spread 1347 to 54 ps/V; gate - mid 3.61 V at ff_cold | With 0.5 um the gate lingered between 2.4 V and 1.2 V for 2 to 3 ns while mcharge refilled it through mtop_gate. |
| 2 | mdelay_p l 80 to 20, mdelay_n w 20 to 9 | trk_bd overshoot 4.09 to 3.59 V (tt), 3.91 to 3.48 V (ss_hot), 4.25 to 3.73 V (ff_cold) | The 4 um delay PMOS dumped its channel charge into a node of a few fF. |
| 3 | msw w 40 to 50 | gate - vout at the ff_cold track edge 3.69 to 3.52 V, tau_b / tau_v 0.36 to 0.45 | A faster vout keeps up with the gate. |

With all three, tt and ss_hot still miss on mpg_on (trk - bot, 4.02 V and
3.69 V) and on the junctions, and ff_cold misses on mpg_on (4.28 V), on top -
gate of mtop_gate, mpg_top and mcharge (3.75 V), on mdelay_n (3.73 V), and on
forward biases of mcharge's vdd junction (0.94 V), mbot_gnd's bot junction
(0.82 V) and msw's vout junction (0.79 V). The largest of these has one cause.
At the track edge mbot_gnd releases bot before mpg_on turns mtop_gate on, so
the gate charges from the floating top and bot island, which sinks until
mbot_gnd's drain junction clamps bot near -0.8 V. No size change closed it in
the probe (a stronger mbot_in reached 4.07 V but broke the track-edge rule).
It needs an edge-sequencing change, such as releasing bot only after pg is
low, and the schematic needs layout-derived well and plate capacitance, which
moved the vout junction from 0.79 V to 0.34 V in a probe with assumed values.
These misses stay open in signoff/pending under the stress row, and the
benches step takes them up.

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

The five signoff corners are read from signoff/track_hold.limits.toml. The
crossings of the operating range that no signoff corner covers (ff at -40 C
with cap low, ss at -40 C and 3.465 V, and the others the crossings study
names) will be kept in a project-owned list. The search's final check reads
that list too, and the whole list is rerun on the extracted netlist after
every change of sizing or layout and before any release, so that a re-size
cannot bring back a case that was fixed by hand. The list is not built yet,
and the lodegrid:study:crossings row of signoff/pending says so.
