# Feasible ranges

`lodegrid-sizer ranges designs/track_hold` (or `make ranges`, once `make
tables` has built the tables) gives every gene of the design a lower and an
upper bound in grid counts, so that the search only visits sizes that bias
correctly and can meet the rows. The bounds come from first-order rules of the
block's rows and edges, evaluated with the gm/ID tables (doc/tables.md) at
every corner the tables hold, and from the kit's model bins. The result goes to
build/track_hold/ranges.toml, with the rule, the corner and the requirement
that set each end, and the command also prints the ranges beside the sizing,
the share of the size space they keep and every rule at the sizing, and draws
the chart of `--plot`.

## Roles and genes

The design file names, under `[ranges.roles]`, the device that does each job
that a rule knows. A device with a role has its role's genes searched, and
every other gene keeps its value in sizing.toml, so the search sees it as a
range of one value. Finger counts are never searched: a rule on a width bounds
the total width nf W, and the finger width W takes it over nf.

| role | device | searched genes |
|---|---|---|
| main_switch | msw | w, l |
| hold_cap | chold | side |
| boost_cap | cboost | side |
| bot_lift | mbot_in | w, l |
| gate_cascode | mgate_casc | w |
| gate_pulldown | mgate_off | w |
| body_follow | mbody_on | w, l |
| body_ground | mbody_off | w |
| top_charge | mcharge | w |
| top_pass | mtop_gate | none (its conductance is read by bg_release) |
| pg_top | mpg_top | w |
| bot_ground | mbot_gnd | w |
| bg_release | mbg_n | l |
| bd_delay | mdelay_r | l |

That is 16 searched genes. The nets that the rules need follow from the roles:
the boosted gate is the main switch's gate net, the body its body net, top and
bot the boost capacitor's plates, trk_bg and trk_bd the gate nets of
bot_ground and body_ground, and pg the drain of pg_top. A design file that
lacks a role, names an unknown role or device, gives a device two roles, or
gives a role a device of the wrong kind is refused, with the role and the rules
that need it.

The rules also read a few first-order figures that the design file states
under `[ranges]`, each with its source: the track time constant that SFDR
allows (3 ns), the pedestal per width (0.7 mV per um of switch width per pF),
the least gate slew at turn-off (1.2 V/ns), the bench load on vout (50 fF),
the input range (0.9 V to 2.4 V), the sine amplitude (0.75 V), the clock
period (100 ns, half of it each phase) and the time constants in which a
helper node reaches its level within a phase (3, or 95 % of its step). Every
limit comes from the resolved configuration, signoff/track_hold.toml with the
locked limits: pedestal (5 mV), stress (3.63 V), area (20,000 um2), snr
(74 dB, a stretch row) and junction_forward (0.4 V).

## Points

The tables hold the five corners of the specification (tt, ss_hot, ff_cold,
sf and fs), each at its process and temperature. Every rule is evaluated at
each of them at both ends of the supply range (3.135 V and 3.465 V) and at
both passive corners (cap low and cap high), 20 points in all, because the
specification holds over the whole operating range. A point that is a corner
of the configuration keeps that corner's name (ss_hot, ff_cold_caplow,
ss_hot_3v465_low), and any other is named like tt_3v465_low. A lower bound
takes the greatest value over the points and an upper bound the least, and the
point that set it is recorded. The crossings at other temperatures (ss at
-40 C, ff at 125 C, tt, sf and fs hot or cold) have no table and are left to
the search, which judges every candidate on its extracted layout.

## How a bound is taken

Each rule asks something of one device's strength: a triode conductance (ID /
VDS at VDS = 50 mV, from the table), a drain current at a bias, an intrinsic
gate capacitance, or a MIM capacitance (the kit's model, C = ca (side + dw)^2
with the ca and dw of the passive corner, read from the kit's parameter
files). Where a rule involves other searched sizes, those take the end of
their own range that loosens the rule most. Bounds that depend on each other,
such as the switch width and the hold capacitor, are taken again until none
moves (two passes on track_hold).

A rule is applied only where it is a projection, that is, where every estimate
in it errs toward a looser bound, so that no size that meets the rule is cut
off. A capacitance that loosens a rule when it is small is taken from the
tables alone: the intrinsic gate capacitance cgg of the devices at their
smallest sizes, and the MIM capacitors, with no overlap, junction or wiring
capacitance, which every real layout adds. Six rules need the opposite, an
upper estimate of a capacitance, or rest on an equilibrium that the edge never
reaches. The tables cannot give such an estimate, so these rules are
evaluated and reported, and never applied. `ranges.toml` lists, under
`[[advice]]`, the bound each of them would set.

A bound is found on the grid directly: the least (or greatest) grid count in
the current range whose size meets the requirement, by bisection, with the
table looked up at that size. So it is rounded inward to the 50 nm grid by
construction. The kit's model bins (read from the kit's model cards, as the
tables' edges are) and the tables' span (L from 0.5 um to 4 um, finger widths
from 0.45 um to 10 um) give the starting range, so a lower width bound of
0.42 um becomes 0.45 um and never 0.40 um. An empty range is an error that
names the rule, the point and the requirement of each of its two ends. A fixed
gene that a rule cannot meet empties its one-value range in the same way.

## Rules

C_gate is the intrinsic gate capacitance of the devices whose gate is on the
boosted gate net (msw, mbody_on, mbot_in, mpg_follow, mcharge and mpg_top),
the NMOS in inversion at VGS = vdd and the PMOS off at VSG = 0, as they sit in
track. C_hold is the hold capacitor, with the 50 fF load added where it holds
charge with it. k is the boost ratio cboost / (cboost + C_gate), and k_min =
1 - V_j / vdd its floor from junction_forward (V_j = 0.4 V). tau_v is the
track time constant of the switch, C_hold / G_sw. n is the phase figure, 3
time constants. Currents and conductances are those of the table at the
device's size and the bias given, VSB = 0 unless stated.

| rule | applied | bounds | requirement, at every point |
|---|---|---|---|
| track_tau | yes | msw total W (lower), L (upper) | G_sw(VGS = vdd) >= (C_hold + C_load) / 3 ns |
| pedestal_width | yes | msw total W (upper); chold side (lower) | 0.7 mV W / (C_hold + C_load) <= 5 mV, with C_hold at cap low where it is least |
| kt_over_c | yes | chold side (lower) | C_hold + C_load >= k T / v_n^2, v_n = (0.75 V / sqrt 2) 10^(-74 / 20), for the stretch row snr |
| mim_area | yes | each searched MIM side (upper) | the MIM squares, which lie over the row, fit in the area row: the sum of side^2 <= 20,000 um2 |
| junction_dip | yes | cboost side (lower) | (1 - k) vdd <= V_j, so cboost >= C_gate k_min / (1 - k_min) |
| track_drive | yes | cboost side (lower) | k vdd at least the VGS at which the widest, shortest switch meets track_tau |
| stress_boost | no | cboost side (upper) | k vdd, the settled gate-source and gate-body voltage of the switch in track, <= 3.63 V; it gives no bound while k = 1 meets it at 3.465 V |
| boost_load | yes | W and L of every device with its gate on the gate net (upper) | its gate capacitance <= cboost (1 - k_min) / k_min less the others' C_gate, cboost at its largest side |
| bot_settle | yes | mbot_in W (lower), L (upper) | bot reaches vin in track: G(VGS = vdd) >= n C_gate / 50 ns |
| bot_ahead | no | mbot_in W (upper), L (lower) | after its release bot stays within 3.63 V - k_min vdd of vout on the first sample (2.4 V onto a discharged chold): tau_b >= r tau_v, where the largest of 2.4 V (x - x^(1/r)) equals that margin; needs an upper estimate of C_gate |
| gate_slew | yes | mgate_off and mgate_casc total W (lower) | each carries C_gate times 1.2 V/ns: I(VGS = VDS = vdd) >= 1.2 V/ns C_gate |
| mid_follow | no | mgate_casc W (lower), mgate_off W (upper) | the plan's form: mgate_casc carries mgate_off's current at VGS = vdd - V_mid, V_mid = 2.4 V + k_min vdd - 3.63 V; an equilibrium that ignores the capacitance of mid, which holds it up while the gate falls |
| body_settle | yes | mbody_on W (lower), L (upper); mbody_off W (lower) | the body well reaches vin in track and 0 in hold: G(VGS = vdd) >= n C_body / 50 ns, C_body the MIM capacitors on the body net |
| body_ahead | no | mbody_on W (upper), L (lower) | the body rises no faster than vout on the first sample: tau_body >= r tau_v with 2.4 V (x - x^(1/r)) at most V_j; needs an upper estimate of the body well's capacitance |
| bg_release | no | mbg_n L (lower) | trk_bg falls to mbot_gnd's threshold V_t no earlier than the gate has charged to 0.7 vdd through mtop_gate: C_bg (vdd - V_t) / I(VDS = V_t) >= ln(1 / 0.3) C_gate / G_mtop_gate; needs an upper estimate of C_bg |
| bg_track_time | yes | mbg_n L (upper) | bot is released in time to settle: C_bg (vdd - V_t) / I(VDS = vdd) <= 50 ns - n tau_b, with tau_b = C_gate / G_mbot_in |
| bd_after_off | no | mdelay_r L (lower) | trk_bd reaches mbody_off's threshold no earlier than msw is off: C_bd V_t / I(VSD = vdd - V_t) >= C_gate (k_min vdd - V_t) / I_pull; needs an upper estimate of C_bd |
| bd_hold_time | yes | mdelay_r L (upper) | trk_bd rises within the hold phase and leaves the body n time constants to reach 0: C_bd V_t / I(VSG = VSD = vdd) <= 50 ns - n C_body / G_mbody_off |
| top_recharge | yes | mcharge W (lower) | cboost recharges in hold: G(VSG = vdd) >= n cboost / 50 ns |
| pg_top_off | yes | mpg_top W (lower) | pg reaches top in hold: G(VSG = vdd) >= n C_pg / 50 ns, C_pg the gates on pg |
| bot_ground_hold | yes | mbot_gnd W (lower) | bot reaches 0 in hold through cboost: G(VGS = vdd) >= n cboost / 50 ns |

The plan's upper bound on mcharge and mpg_top, the top - gate rule at the hold
edge, is taken as boost_load: their gates load the boosted gate and lower k.
The order of the hold edge itself (design review, finding 23: bot must not
fall ahead of the gate) depends on the junction and wiring capacitance of the
island, which the tables do not hold, so mbot_gnd has no upper bound from a
rule, and neither does trk_bd's overshoot past the rails. The stress bench
judges both on every candidate's extracted layout.

tests/cases/test_ranges.py works one bound of each kind by hand on synthetic
tables whose lookups are exact (a triode width and length, a total width, a
MIM side from kT/C, from the pedestal, from the boost ratio and from the area,
a drain current, a gate capacitance and a release time), and checks the
rounding at the kit's floor and the tables' top, the worst point in either
order, an empty range, the refusals of the design file and of a ranges file,
and a sizing just past a rule.

## Ranges of track_hold

`make ranges` on commit 5c04b55, with the tables of `make tables JOBS=6` on
the same machine (the 15 tables of doc/tables.md, rebuilt from commit
90834ae, 587 s wall and 3,495 CPU-s for the sweeps), took 9.6 s and settled
in two passes. The chart is build/track_hold/ranges.png of that run. The
sizing column is the committed hand sizing, and v0 the hand sizing before the
edge order (doc/track_hold.md, Figures of v0), placed with
`lodegrid-sizer ranges designs/track_hold --against v0.toml`, where v0.toml is
sizing.toml of commit f243ff9.

The lookup changed afterwards for weak inversion, and the tables were rebuilt
on a finer grid (doc/tables.md, Lookups and Build). `make ranges` on commit
ea521da, with that lookup and those tables, wrote the same ranges.toml and
the same report as the run above, apart from its time stamp, in 17.6 s.

| gene | low (um) | set by | high (um) | set by | sizing | v0 |
|---|---|---|---|---|---|---|
| msw.w | 0.45 | kit | 5.9 | pedestal_width (total W <= 11.84 um) | 2.5 | 2.5 |
| msw.l | 0.5 | kit | 4 | tables | 0.5 | 0.5 |
| mbody_on.w | 0.45 | kit | 10 | tables | 0.45 | 0.45 |
| mbody_on.l | 0.5 | kit | 4 | tables | 4 | 4 |
| mbot_in.w | 0.45 | kit | 10 | tables | 0.45 | 0.45 |
| mbot_in.l | 0.5 | kit | 4 | tables | 2 | 1 |
| mcharge.w | 0.45 | kit | 10 | tables | 1 | 2 |
| mpg_top.w | 0.45 | kit | 10 | tables | 0.45 | 1 |
| mbot_gnd.w | 0.45 | kit | 10 | tables | 2 | 2 |
| mbody_off.w | 0.45 | kit | 10 | tables | 2 | 0.45 |
| mgate_casc.w | 0.45 | kit | 10 | tables | 2 | 2 |
| mgate_off.w | 0.45 | kit | 10 | tables | 2 | 2 |
| mdelay_r.l | 0.5 | kit | 4 | tables | 4 | not in v0 |
| mbg_n.l | 0.5 | kit | 4 | tables | 2.5 | not in v0 |
| chold.side | 15.7 | kt_over_c at ss_hot_3v135_low (C >= 0.441 pF) | 30 | kit | 22.5 | 22.5 |
| cboost.side | 4.5 | junction_dip at sf_3v465_low (C >= 36.1 fF) | 30 | kit | 23 | 15 |

Three rules bind. The pedestal bounds the switch at 11.84 um in all, with
chold at its largest side at cap low (every cap-low point gives the same
figure, and the first, tt_3v135_low, is named). kT/C of the stretch row snr
bounds chold at 0.441 pF with the load, at 125 C and cap low, so the chold
bound rests on a stretch row, as the plan asks. junction_dip bounds cboost at
36.1 fF. stress_boost gives no bound: k vdd stays below 3.465 V, under the
3.63 V limit, for every k below 1. Every other end is the kit's floor or the
tables' top, and mim_area allows sides of about 140 um, above the kit's 30 um.

Both hand sizings lie inside every range. v0's design had no mdelay_r and no
mbg_n, so those two genes have no v0 value. The run also took every rule at
the committed sizing itself, each gene at its value. Every applied rule is
met at all 20 points. Of the advisory rules, mid_follow is missed at
fs_3v465_low and fs_3v465_high: it asks mgate_casc for 657.5 uA at
VGS = 1.63 V against mgate_off's 575.5 uA, with the hand's 8 um against 2 um,
while the extracted block meets stress at every corner. That is why it is not
applied. The advisory rules would set these ends:

| rule | end | at | requirement |
|---|---|---|---|
| body_ahead | mbody_on.w at most 2.8 um | ff_cold_caplow | G <= 270.7 uS (tau_body / tau_v >= 0.633) |
| body_ahead | mbody_on.l at least 0.55 um | ff_cold_3v135_low | G <= 255.6 uS |
| mid_follow | mgate_casc.w at least 0.55 um | fs_3v465_low | I(VGS = 1.63 V) >= 153.2 uA |
| mid_follow | mgate_off.w at most 9 um | fs_3v465_low | I(VDS = 1.835 V) <= 2967 uA |

bot_ahead, bg_release and bd_after_off set no end inside the range even as
advice, because the shortest gate charge and turn-off that the tables allow
are a few picoseconds.

## Search space

The 16 searched genes span 10^57.2 combinations of grid sizes inside the kit's
model bins, 10^35.3 inside the tables' span and 10^34.7 inside the ranges. So
the ranges keep 3.2e-23 of the kit's size space (the search-space reduction of
the thesis on optimization including variations, chapter 3), but nearly all of
that reduction
is the tables' span (L up to 4 um of the kit's 20.15 um, finger widths up to
10 um of its 1,010 um). Against the tables the rules keep 0.27, from the
switch width and the two MIM sides.

The rules are projections, and the island's parasitics are missing from their
lower estimates, so they are loose. The planted fault quarter_boost_cap, a
cboost of about 11.5 um side that fails junction_forward on the extracted
block, lies well inside cboost's range (4.5 um and up). The search's
evaluation on each candidate's extracted layout, not the ranges, is what
rejects such sizes. The couplings that the box cannot hold, such as switch
width against hold capacitance (pedestal_width and track_tau) or the boost
ratio against cboost and the island, go to the search as they are, through
its evaluation.

## What the step does not cover

- The tables end at L = 4 um, and mbody_on.l and mdelay_r.l of the hand
  sizing sit at that end. Longer devices, which the kit allows, stay outside
  the search until the tables reach further.
- The crossings at temperatures without a table are not points. The reviewer
  of the ranges design found mid_follow (advisory) worst at fs at -40 C, and
  the triode rules no weaker at fs or sf at 125 C than at ss_hot (design
  review, finding 62).
- No junction or wiring capacitance enters any rule, so the rules on the
  island's timing (bot_ahead, body_ahead, bg_release, bd_after_off,
  stress_boost) are advisory, and mbot_gnd's upper bound and the order of the
  hold edge have no rule.
- phase_time_constants (3) and overlap (0.3 fF/um) are stated figures.
  pedestal_per_width and track_tau are the plan's figures, taken as stated;
  no run here measured them again.
