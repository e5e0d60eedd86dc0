Design review of track_hold
===========================

The track-and-hold of the plan was read twice more after the plan review.
A second review of the plan found three cases by reading alone. Its first
case changed the architecture (a second isolated p-well, tied to ``bot``), so
the changed plan was given, with the specification alone, to a fresh reviewer
who had no part in it. That reviewer built the schematic from the design file
and ran short ngspice transients at the five signoff corners and at one
crossing (about 3 s each, estimated well capacitances, no extraction). The
hand sizes were also probed on the generated schematic at tt, ss_hot and
ff_cold, as doc/track_hold.md describes.

The table of the plan review itself, in the project's terms, is not in this
file yet. The row lodegrid:review:table of signoff/pending stays open for it.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 26 34

   * - #
     - case
     - outcome
     - test or run that covers it
   * - 1
     - At the hold edge bot falls to 0 through mbot_gnd while the body well
       stays at vin until mbody_off acts. The n+ bot diffusions of mbot_in
       and mpg_follow inside the body well are forward-biased and form an
       unextracted NPN that takes charge from the held sample.
     - Held, and fixed. mbot_in and mpg_follow sit in their own isolated
       p-well tied to ``bot``. With the old placement the fresh reviewer's
       tt run showed body 0.82 V forward into bot and 0.74 V into pg; in the
       bot well every junction stayed under 0.08 V at all corners run (0.11 V
       in the hand-size probe).
     - The switch_core schematic and layout carry the two wells, and
       ``signoff run`` (lvs) matches each device's body net. The test
       ``test_cell_ports_match_design`` checks the bot-well ties in the
       netlist. The forward bias of every well junction at both edges is a
       figure of the stress bench, which is not built yet (row
       track_hold:spec:stress).
   * - 2
     - The low-boost option (k vdd of about 2.0 V at 3.465 V) forward-biases
       mcharge's vdd p+ into the top n-well in track at low vin, and at every
       hold edge, and the PNP it forms is not extracted.
     - Held for k = 0.58. The hand sizing now has k = 0.93 ((1 - k) vdd of
       0.23 V to 0.27 V), which the track phase needs only down to k = 0.63.
       Simulation shows the junction still 0.77 V to 0.94 V forward at both
       edges from other causes (fresh review, findings 1 and 3). Still open.
     - Not built yet. The stress bench will print the forward bias of the
       top n-well junctions with a 0.4 V bound (row track_hold:spec:stress).
   * - 3
     - The crossings that no signoff corner covers are run once outside CI,
       and a failing one cannot join the locked corner list, so a later
       re-size can bring back a fixed case unseen.
     - Held. The project will keep its own crossings list, read by the
       search's final check and rerun on the extracted netlist after every
       change of sizing or layout and before any release
       (doc/track_hold.md, Corners).
     - Not built yet (row lodegrid:study:crossings).

Fresh review of the well change
-------------------------------

The change under review moved mbot_in and mpg_follow into the bot well,
dropped the low-boost option in favour of k of about 0.9 with a slowed gate
rise, kept a project-owned crossings list, and drew the clock buffer as three
inverters (clk, trk_b, trk, trk_bd). Findings marked sim rest on the
reviewer's transients, the others on hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 24

   * - #
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - bot and pg are driven below ground at every track edge (sim).
       mbot_gnd releases bot on the undelayed trk_b before the gate has taken
       its charge from cboost, so the bottom plate floats down: -0.75 V at
       ff_cold, -0.55 V at ss_hot. mpg_on trk - bot reaches 4.21 V at
       ff_cold, 3.97 V to 3.99 V at tt, sf and fs, and 3.68 V at ss_hot. The
       bot and pg n+ of mbot_gnd and mpg_on sit 0.75 V forward into the
       substrate. The hand-size probe agrees (4.28 V at ff_cold).
     - high
     - Keep bot grounded until the gate has taken its charge, then release
       it: an asymmetric stage from trk that falls about 2 ns late at the
       track edge and rises at once at the hold edge. An ideal release 2 ns
       late gave bot -0.15 V and mpg_on 3.45 V at tt.
     - Not built yet: stress bench at ff_cold and ss_hot with min V(bot)
       and min V(pg) printed (row track_hold:spec:stress).
   * - 2
     - The trk_bd stage overshoots to 3.88 V to 4.15 V on mbody_off's gate
       at every corner and dips to -0.68 V at the hold edge (sim). The long
       delay PMOS dumps its channel charge into a node with almost no load.
       Shortening it to 1 um in the hand sizing left 3.73 V at ff_cold.
     - high
     - Long PMOS on the supply side in series with a short one at the
       output, and a real load on trk_bd (10 fF gave 3.59 V at ff_cold,
       too little margin), for 19 or 20 transistors.
     - Not built yet: stress bench at ff_cold and fs, max and min V(trk_bd).
   * - 3
     - k of about 0.9 does not bound mcharge's vdd junction (sim). vdd - top
       reaches 0.77 V to 0.87 V at the hold edge, because the gate pull-down
       drains cboost through mtop_gate while mpg_follow holds pg low, and
       0.68 V to 0.92 V at the track edge (finding 1). Raising k from 0.88 to
       0.93 moved the hold-edge value from 0.85 V to 0.80 V only.
     - high
     - Keep the low-boost region in the search and bound the junction at
       its causes: turn mtop_gate off before the pull-down draws from top
       (a clocked pg pull-up or a timing change), and fix finding 1.
       Resizing the pg drivers alone collapsed the boost.
     - Not built yet: stress bench with min(V(top) - vdd) after each edge,
       at ff_cold and at the crossing ff, 3.465 V, cap low.
   * - 4
     - The turn-off instant follows bot at high vin and the weak pull-down
       at low vin (sim): 333 ps/V to 787 ps/V against about 90 ps/V, with
       the gate at 0.26 V/ns to 0.86 V/ns at turn-off; about 45 dB SFDR at tt
       by hand. In the hand-size probe, mgate_off at 2 um brought this to
       39 ps/V to 54 ps/V (doc/track_hold.md, attempt 1).
     - high
     - Turn mtop_gate off from the clock before bot moves, and size the
       pull-down so that the gate passes vout + Vt at the same instant at
       both ends of the input range.
     - Not built yet: sfdr bench printing the turn-off spread, at fs and
       ss_hot (row track_hold:spec:sfdr).
   * - 5
     - mbody_off acts before msw is off at vin = 0.9 V at every corner
       (sim), and with 0.14 ns to spare at vin = 2.4 V at ff_cold.
     - medium
     - Time mbody_off from an event that follows msw's turn-off (for
       example an inverter sensing mid), or from the slowest turn-off (fs)
       plus margin.
     - Not built yet: pedestal bench printing the turn-off instant and the
       trk_bd crossing at each level (row track_hold:spec:pedestal).
   * - 6
     - The slowed-rise rule bounds gate - vout but not gate - body (hand).
       body starts from 0 at every track edge, and at the allowed extremes
       gate - body comes to about 3.96 V at ff_cold. With the hand sizes the
       reviewer's run shows 3.43 V.
     - medium
     - Add bot - body <= 3.63 V - k vdd next to bot - vout, so that bot is
       no faster than body and body no faster than vout.
     - Not built yet: stress bench at ff_cold with mbot_in and mbody_on at
       the ends of their ranges (rows track_hold:spec:stress and
       lodegrid:ranges).
   * - 7
     - The worst case of the k rule is a crossing: (1 - k) vdd is 0.54 V at
       ff, 3.465 V, cap low, against 0.43 V at ff_cold (sim). No signoff row
       fails on a junction forward bias.
     - medium
     - Put 3.465 V with cap low on the crossings list, size cboost at k's
       minimum with vin at 2.4 V, and make the junction forward bias a
       failing figure of the stress bench.
     - Not built yet (rows lodegrid:study:crossings and
       track_hold:spec:stress).
   * - 8
     - Nothing runs the crossings list on each change, and the final check
       has no action when the chosen solution fails there.
     - low to medium
     - Run the list as a CI step that fails the build, count it in the CI
       budget, and take the next ranked solution when one fails.
     - Not built yet (row lodegrid:study:crossings).
   * - 9
     - The plan's budget and text are out of date: 18 transistors (19 to 21
       with fixes 1 and 2), three isolated wells (body, bot and mid), and
       the design file's well syntax names the p-well tie but not the deep
       n-well's.
     - low
     - doc/track_hold.md gives the device count and the wells; the deep
       n-well and its ring are tied to vdd in every isolated well.
     - LVS of switch_core under ``signoff run``.
   * - 10
     - Several hold-state pairs sit 50 mV to 70 mV under the limit at
       ff_cold (mtop_gate d-s, mpg_top g-s, mcharge g-b, mbot_gnd d-g).
     - low
     - Keep them in the stress printout and the rank step's sensitivity
       check, and do not let a larger k eat the margin.
     - Not built yet: stress bench at ff_cold on the extracted netlist.

Later findings on the plan (17 to 26)
-------------------------------------

A second reading of the plan found findings 17 to 19. A fresh reviewer then
read the changed plan and ran short schematic transients of the first design
(20 to 22), and one more fresh reviewer ran transients of the committed hand
sizes with an ideal stand-in for a late bot release (23 to 26). The plan took
the fixes below. The last column says what now covers each finding. Figures
quoted there come from ``bash .ci/run`` on a clean clone of commit c0fe2ab,
whose ``signoff run`` ran the stress and sfdr benches on the schematic at the
five signoff corners and at ff_cold_caplow (doc/track_hold.md, Figures of the
hand sizes on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - 17
     - At the hold edge bot falls to 0 while the body well stays at vin, so
       the n+ bot diffusions of mbot_in and mpg_follow in the body well are
       forward-biased and form an unextracted NPN.
     - high
     - mbot_in and mpg_follow sit in their own isolated p-well tied to bot.
     - ``signoff run`` (lvs of switch_core) matches both well ties. The
       stress bench adds every drain and source junction and every isolated
       p-well to the junction_forward figure and lists the ten largest
       junctions by name. In the run no junction of the bot well is among
       the ten at any corner, so each stays below 0.24 V to 0.30 V (the
       tenth), well under the 0.4 V of junction_forward.
   * - 18
     - The low-boost option forward-biases mcharge's vdd p+ into the top
       n-well in track at low vin and at every hold edge.
     - high
     - Option dropped; (1 - k) vdd at most 0.4 V at every corner and crossing.
     - Stress bench, row junction_forward, at ff_cold and at the own corner
       ff_cold_caplow. It fails today: mcharge's vdd junction is 0.92 V
       forward at ff_cold and 0.95 V at ff_cold_caplow, at the track edge
       (finding 20), and top dips 0.51 V to 0.57 V below vdd at the hold edge
       (finding 23). Listed in signoff/pending.
   * - 19
     - A failing crossing cannot join the locked corners, so a later re-size
       can bring a fixed case back unseen.
     - medium
     - A failing crossing becomes an own ``[[corner]]`` of the project's
       configuration, which ``signoff run`` holds in CI; the search's final
       check reads the same corners.
     - ff_cold_caplow is the first own corner, and every ``signoff run``
       holds it. The crossings study and the search's final check are not
       built yet (row lodegrid:study:crossings).
   * - 20
     - bot floats at the track edge: mbot_gnd releases it before the gate has
       taken its charge, so bot sinks to about -0.7 V and mpg_on sees 4.0 V
       at tt and 4.28 V at ff_cold.
     - high
     - bot is held by mbot_gnd from a late-released trk_bg until the gate has
       charged.
     - Stress bench (track_min_bot, track_min_pg, max_terminal_v) at every
       corner. It reproduces the finding: bot reaches -0.55 V to -0.81 V, pg
       -0.51 V to -0.79 V, and mpg_on's trk to bot 3.68 V (ss_hot) to 4.27 V
       (ff_cold). The circuit change is not made yet; rows
       track_hold:spec:stress/schematic and junction_forward/schematic in
       signoff/pending.
   * - 21
     - The trk_bd stage overshoots to 3.9 V to 4.15 V on mbody_off's gate.
     - high
     - Slow device on the supply side and a real load on trk_bd.
     - Stress bench (max_trk_bd, min_trk_bd) at every corner. With the
       shortened delay PMOS of the hand sizes, trk_bd reaches 3.50 V (ss_hot)
       to 3.79 V (ff_cold), 0.33 V to 0.36 V above vdd, and -0.24 V to
       -0.30 V. With its source at ground, mbody_off's gate then sees more
       than the 3.63 V limit at tt, fs, ff_cold and ff_cold_caplow. The
       stage is not changed yet (row track_hold:spec:stress/schematic).
   * - 22
     - The turn-off instant follows bot at high vin and the weak pull-down at
       low vin, 333 ps/V to 787 ps/V against about 90 ps/V.
     - high
     - mtop_gate turned off before bot moves; pull-down sized so that the
       gate passes vout + Vt at the same instant over the input range.
     - sfdr bench (turnoff_spread_ps_per_v, gate_slew_min_v_per_ns) at every
       corner, with a unit test against a hand calculation. With the wider
       mgate_off of the hand sizes the spread is 37 ps/V to 52 ps/V and the
       gate falls at 8.4 V/ns or faster through turn-off, so this rule is met
       on the schematic.
   * - 23
     - Nothing turns mtop_gate off before the hold-edge pull-down, so the
       pull-down drains cboost through mtop_gate and top dips 0.52 V to
       1.13 V below vdd at ff_cold; a trk_bg that leads trk_b puts gate - bot
       at 3.66 V.
     - high
     - mtop_gate off before the pull-down draws from top; trk_bg rises no
       earlier than trk_b; own row junction_forward.
     - Stress bench (hold_top_dip, hold_min_bot, hold_min_pg) and row
       junction_forward. The run shows top 0.51 V to 0.57 V below vdd within
       5 ns of the hold edge at every corner. The circuit change is not made
       yet (rows in signoff/pending as for finding 20).
   * - 24
     - With body switching, quartering cboost costs only 1.5 dB to 2.6 dB of
       SFDR, so the planted fault is not caught by an honest design with
       margin.
     - high
     - Area minimisation drives cboost toward the smallest value that meets
       every row; the selection never prefers a solution because the fault
       catches it; an uncaught fault stays listed with its figure.
     - The ``[[fault]]`` quarter_boost_cap under ``signoff run``, which now
       simulates the sfdr row on the patched schematic. With cboost
       quartered, SFDR is 71.06 dB at ss_hot (72.00 dB unpatched) and higher
       than unpatched at the other five corners, so the fault is not caught
       and stays in signoff/pending with that figure. The rank report is not
       built yet.
   * - 25
     - Clock coupling at the track edge: the gate undershoots to -0.155 V and
       top rises to 3.505 V at ff_cold, so top - gate reaches 3.657 V.
     - medium
     - Gate undershoot plus top overshoot within 0.1 V.
     - Stress bench (track_min_gate, track_max_top). The gate undershoots
       to -0.14 V to -0.15 V at every corner. With the hand sizes bot is not
       held at the track edge, so top rises with bot at once and
       track_max_top (5.31 V to 5.62 V) is the boosted level, not the
       overshoot above vdd that this rule bounds. The figure for this rule
       can be read only once bot is held (finding 20).
   * - 26
     - A ``samples`` row is judged at the typical corner only, so the locked
       pedestal row never reaches a kept crossing, and the 0.4 V junction
       rule has no row at all. The sizing flow read corners only from the
       locked file.
     - high
     - Own rows pedestal_every_corner and junction_forward; every sizer step
       reads the resolved configuration, with a test against signoff's.
     - junction_forward is in signoff/track_hold.toml and ``signoff run``
       holds it at all six corners. pedestal_every_corner waits for the
       pedestal bench, and the configuration test for the sizer steps, which
       are not built yet.
