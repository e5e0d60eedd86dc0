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

The edge-order change was given, at its attempt 17, to one more fresh
reviewer. The block was then run extracted (findings 27 to 36), and the
changed design of the gm/ID tables went to another fresh reviewer (37 to
47), and so did the design of the feasible ranges (54 to 63). The lookup of
the tables in weak inversion, the answer to finding 53 of the plan's review,
went to one more fresh reviewer (64 to 72), and so did the evaluation of a
candidate, whose findings close this file with the coverage of findings 33
and 48 to 52 of the plan's review (73 to 87).

The plan review comes first, with its findings 1 to 16 in the project's
terms. For each, the table gives what v1 does about it and the test or run
that covers it, or says that this is not built yet.

Plan review (findings 1 to 16)
------------------------------

The plan was given, with the requirements alone, to three reviewers who had
no part in it. Each hunted one kind of failure across the whole design
(ordinary operation, limits and mode changes, and budgets). One ran short
schematic probes in ngspice, and the other two worked by hand from the kit's
model cards. The plan was changed as each finding asked, and no requirement
was eased.

The fix column says what v1 does now. Figures in the last column come from
the CI run that the later sections also quote, ``bash .ci/run`` on a clean
clone of commit 6f1c5cf, whose ``signoff run`` ran the stress and sfdr benches
and both fault entries on the schematic at the five signoff corners and at
ff_cold_caplow (doc/track_hold.md, Figures of v1 on the schematic). We call it
the v1 run below. The block is now laid out, and every bench runs on its
extracted netlist at every corner. Those figures come from ``signoff run`` on
commit ea35d3d, whose cboost is a 23 um square (doc/track_hold.md, Layout of
the whole block), which we call the layout run. The settling, pedestal and
noise benches came after it, and the figures of the benches run come from
``signoff run signoff/track_hold.toml`` on a clean worktree of commit
ec258e5, which ran every bench on the extracted block at every corner and the
pedestal row at ten mismatch samples (doc/track_hold.md, Datasheet).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - 1
     - Track edge overstress. With k pushed toward one, the gate rises to
       the new vin plus k vdd while vout still holds the old sample. On a
       0.9 V to 2.4 V step at ff_cold, gate to vout and gate to body then
       exceed the 3.63 V limit.
     - high, breaks stress
     - k is not pushed toward one, and the low-boost option was dropped
       later (finding 18). v1 slows bot instead. mbot_gnd holds bot at
       ground until the gate has charged, trk_bg releases it late, and the
       long mbot_in (0.45 um by 2 um) lifts it slowly, so that bot runs
       little ahead of vout.
     - Stress bench (benches/stress.sp, locked row stress on
       max_terminal_v) under ``signoff run`` at every corner. Its transient
       holds the 0.9 V to 2.4 V step and the step back. In the v1 run the
       row is met at every corner (3.566 V at ff_cold, 3.567 V at
       ff_cold_caplow). ``tests/cases/test_stress_second_simulation.py::test_terminal_stress_agrees``
       compares the bench's figure with ngspice ``.meas`` at tt. No bench
       reads the ratio of bot's and vout's time constants. In the layout run,
       on the extracted block, the row is met at every corner (3.629 V at
       ff_cold, 3.625 V at ff_cold_caplow), and in the benches run too
       (3.608 V at ff_cold, 3.612 V at ff_cold_caplow, where the worst pair
       is now trk on mgate_dummy's gate against its body).
   * - 2
     - Forward-biased vout junction. At the track edge mbody_on lifts the
       isolated body well to vin while vout can still be up to 1.5 V lower,
       and the n+ of vout, the p-well and the deep n-well form an NPN that
       Magic does not extract.
     - medium
     - cbody (a 2.5 um square) and the long mbody_on (0.45 um by 4 um) slow
       the body well so that it rises no faster than vout, also on a first
       sample of 2.4 V onto a discharged chold. The 0.4 V bound is the own
       row junction_forward of signoff/track_hold.toml.
     - Stress bench, own row junction_forward on max_forward_v, at every
       corner, with the ten largest junctions printed by name. Unit cases
       are ``tests/cases/test_stress.py::test_junction_limit_either_side_and_polarity``,
       ``tests/cases/test_stress.py::test_reverse_bias_does_not_count`` and
       ``tests/cases/test_stress.py::test_junctions_are_listed_largest_first``,
       and ``tests/cases/test_stress_second_simulation.py::test_forward_bias_agrees``
       compares the figure with ngspice ``.meas`` at tt. In the v1 run the
       row is 0.262 V at most, and msw's vout junction is not the worst at
       any corner. In the benches run, on the extracted block, the row is
       0.383 V at most (ff_cold_caplow), and the worst junction is
       mcharge's vdd source into the top n-well at every corner.
   * - 3
     - pg does not follow vin. mpg_on, with its gate at vdd and its body at
       vss, stops pg about a threshold below vdd when vin is 2.4 V, so top
       to pg on mtop_gate exceeds the planned k vdd.
     - high, breaks stress
     - mpg_follow (0.45 um by 0.5 um, gate on ``gate``) holds pg at bot in
       track. It sits with mbot_in in the isolated p-well tied to bot
       (finding 17).
     - Stress bench at every corner, in which top to pg is a terminal pair
       of mtop_gate. The row is met in the v1 run.
       ``tests/cases/test_netlist.py::test_cell_ports_match_design`` finds
       mpg_follow in switch_core, and lvs of switch_core under
       ``signoff run`` matches its well tie. The row is also met on the
       extracted block in the benches run. The crossing ss, -40 C,
       3.465 V is not built yet (row lodegrid:study:crossings).
   * - 4
     - mtop_gate stays on into hold. With pg pulled only to vdd, mtop_gate
       conducts while top - vdd exceeds the PMOS threshold, which happens at
       high vin, so the pull-down also discharges cboost and the turn-off
       instant moves with vin.
     - high, breaks sfdr
     - mpg_top (top to pg, gate on ``gate``, 0.45 um by 0.5 um) pulls pg to
       top in hold at every vin once the gate is down. mtop_gate still turns
       off only after the gate has begun to fall (finding 23).
     - sfdr bench (benches/sfdr.sp) at every corner, which prints sfdr_db,
       turnoff_spread_ps_per_v and gate_slew_min_v_per_ns. The spread is
       tested against a hand calculation in
       ``tests/cases/test_sfdr.py::test_turn_off_spread_against_hand_calculation``
       and ``tests/cases/test_sfdr.py::test_equal_slopes_give_no_spread``.
       In the v1 run SFDR is 82.94 dB at ss_hot and 85.76 dB at ff_cold, and
       the spread is 15.9 ps/V to 20.4 ps/V over the six corners. In the
       benches run, on the extracted block, SFDR is 71.04 dB at ss_hot and
       80.90 dB at ff_cold, and the spread 26.0 ps/V to 32.8 ps/V; the
       pedestal bench prints the turn-off instant at each of its nine levels.
       The full form of the row (N = 256) is ``make sfdr-full``, outside CI,
       and has not been run on ec258e5.
   * - 5
     - pg overshoot at the trk edge. In the reviewer's probe at ff_cold, pg
       rose above vdd through the overlap of its drivers into a node of a
       few fF.
     - high, breaks stress
     - The drivers of pg are small (mpg_on, mpg_follow and mpg_top, each
       0.45 um by 0.5 um), and the stress bench runs on the schematic at
       ff_cold and the other corners before layout.
     - Stress bench on the schematic at every corner. Every terminal pair of
       pg's devices counts in the stress row, which the v1 run meets
       (3.566 V at ff_cold), and so does the benches run on the extracted
       block (3.612 V at most). No figure reads pg's overshoot or the
       coupling from trk into pg, so the rule of about 3 % of vdd has no
       test.
   * - 6
     - Hold-edge pull-downs fight. mgate_off drags mid down while the gate
       is still high, so mgate_casc sees most of the boosted gate, mbody_off
       fights mbody_on, and the PMOS devices with gates on ``gate`` see
       top - gate when the gate falls first.
     - high, breaks stress
     - mgate_casc (four fingers of 2 um, gate at vdd) sits in its own
       isolated p-well on mid, and mgate_off (2 um) pulls the gate down
       fast. mbody_off is driven from trk_bd, which rises late through
       mdelay_r into cbd. trk_bg rises just after trk_b, so bot, top and pg
       come down with the gate.
     - Stress bench at every corner, whose transient holds the 2.4 V to
       0.9 V step. The v1 run meets the stress row at every corner, and
       mgate_casc's drain to source at a hold edge is the worst pair at
       ss_hot and fs. The own row hold_edge_order (trk_bg no earlier than
       trk_b, its figure unit tested in
       ``tests/cases/test_stress.py::test_hold_lag_either_side``) is met at
       every corner, and the sfdr bench gives a gate slew of 10.9 V/ns or
       faster at turn-off. The stress bench prints trk_bd's delay at the
       hold edge (1.73 ns to 4.52 ns) and the sfdr bench the turn-off delay.
       The pedestal bench now prints, at each of its nine levels, the
       turn-off instant and the instant at which trk_bd grounds the body,
       and their least difference: 3.25 ns or more on the extracted block
       in the benches run (ff_cold_caplow least). No row bounds it, and no
       figure reads mid against the gate.
   * - 7
     - The stress bench counted parasitic capacitors. Extraction adds
       capacitors from ``gate`` and ``top`` to vss, which see the boosted
       voltage, so the row could never be met after extraction.
     - high, breaks stress
     - The stress bench counts only the kit's MOSFETs (d, g, s, b) and MIM
       capacitors, merges parallel fingers, refuses to run when the merged
       count differs from cells/track_hold.spice, and prints how many
       elements of each other kind it skipped. The locked stress row says
       that no parasitic capacitor counts.
     - ``tests/cases/test_stress.py::test_parasitic_capacitor_is_skipped_and_counted``
       (5 V across a parasitic capacitor is ignored),
       ``tests/cases/test_stress.py::test_terminal_limit_either_side``
       (3.64 V fails and 3.62 V passes against the locked 3.63 V),
       ``tests/cases/test_stress.py::test_device_count_differing_from_schematic_fails``
       and ``tests/cases/test_stress.py::test_fingers_split_and_swapped_count_once``.
       In the layout run the bench read the extracted block at every
       corner: 33 kit instances merged to the schematic's 22 MOSFETs and
       5 MIM capacitors, and 91 wiring capacitors skipped. In the benches
       run, 34 instances merged to 22 MOSFETs and 6 MIM capacitors (cbsrc
       added), and 96 wiring capacitors were skipped.
   * - 8
     - The quartered boost capacitor does not fail SFDR. In the reviewer's
       probe, quartering cboost raised SFDR at ss_hot, and SFDR fell below
       60 dB only with a far smaller cboost. The plan's k floor of 0.9 kept
       cboost large.
     - high, breaks the required fault
     - The search and its rank report are not built, so cboost is sized by
       hand (a 23 um square since the block was laid out) between the stress
       row and junction_forward,
       which bounds the hold-edge dip of (1 - k) vdd. The sfdr entry
       quarter_boost_cap stays listed in signoff/pending with its figure,
       and quarter_boost_cap_junction judges the same patch on
       junction_forward. The design is not made weaker for the fault.
     - Both ``[[fault]]`` entries under ``signoff run``, on the patched
       schematic at every corner. In the v1 run SFDR with cboost quartered
       is 83.43 dB or more, so quarter_boost_cap is not caught, while
       quarter_boost_cap_junction is caught at every corner (0.531 V to
       0.666 V). In the layout run, on the extracted block, SFDR with cboost
       quartered is 67.36 dB or more (71.09 dB with the full cboost), and
       quarter_boost_cap_junction is caught at every corner (0.76 V to
       0.95 V). The rank report's SFDR at ss_hot with cboost quartered is
       not built yet (rows lodegrid:search and lodegrid:sensitivity).
   * - 9
     - The fault patch depended on generated text. A re-size rewrites
       sizing.toml, so a hunk of the patch no longer applies, and halving
       the side as written could give a sixteenth of the capacitance rather
       than a quarter.
     - high, breaks CI
     - tests/faults/quarter_boost_cap.patch changes lodegrid_sizer/design.py
       where cboost's gene is decoded and halves its side there, so the
       plate area drops to a quarter in every view built from the sizing.
       The fault entries rebuild with ``make build``.
     - ``tests/cases/test_fault_patch.py::test_patch_applies_to_clean_copy``
       (the patch applies and leaves sizing.toml alone),
       ``tests/cases/test_fault_patch.py::test_patch_quarters_boost_cap_in_decode``
       (cboost's area is a quarter and chold's unchanged), and both
       ``[[fault]]`` entries under ``signoff run``, which rebuild the netlist
       and the layout of the patched copy.
       ``tests/cases/test_fault_patch.py::test_patch_reaches_the_layout_of_the_block``
       finds cboost drawn at half its side in the patched layout.
   * - 10
     - The pedestal budget used the wrong charge. With the body switched,
       the channel charge is the same at every vin, and the spread comes
       from overlap coupling as the gate falls and from the body step.
     - high, breaks pedestal
     - msw's width is bounded by hand with the plan's pedestal rule per um
       of width and pF of chold, at cap low (doc/track_hold.md, Hand
       calculation of the sizes), and msw is two fingers of 2.5 um.
     - Pedestal bench (benches/pedestal.sp, nine DC levels from 0.9 V to
       2.4 V), the locked row pedestal at tt with ten mismatch samples and
       the own row pedestal_every_corner at every corner, under
       ``signoff run``. Its post script is tested on synthetic levels by
       hand (``tests/cases/test_pedestal.py``) and against ngspice
       ``.meas`` at tt
       (``tests/cases/test_settling_pedestal_second_simulation.py``). The
       extracted block of c3ff071 missed both rows (9.94 mV at tt, 11.00 mV
       at ff_cold_caplow) because of vout's wiring and msw's vout junction
       to the body well; two attempts (doc/track_hold.md, Attempts at the
       pedestal on the extracted block) gave 3.96 mV at tt and 4.52 mV at
       ff_cold_caplow in the benches run. The body step's share, which grows
       with vin, is what halving vout's junction reduced. The ranges test
       against the hand figure is not built yet (row lodegrid:ranges).
   * - 11
     - Sizes outside the model bins. Every 5 V bin starts at L = 0.5 um
       (0.9 um for the native device) and W = 0.42 um, so a 3 % Richardson
       step at L = 0.5 um simulates 0.485 um, and outward rounding turns
       0.42 um into 0.40 um.
     - high, breaks search and rank
     - lodegrid_sizer/grid.py refuses a size that no model bin covers and
       rounds bounds inward to the 50 nm grid and to the bins, so 0.42 um
       becomes 0.45 um. The Richardson stencil, one-sided at a bin floor,
       belongs to the rank step, which is not built yet.
     - ``tests/cases/test_grid.py::test_model_bin_edges_5v`` (W = 0.45 um
       and L = 0.5 um pass, L = 0.45 um and W = 0.40 um are refused),
       ``tests/cases/test_grid.py::test_round_inward_width_floor``,
       ``tests/cases/test_grid.py::test_round_inward_length_floor``,
       ``tests/cases/test_grid.py::test_round_inward_native_discrete``,
       ``tests/cases/test_grid.py::test_model_bins_native`` and
       ``tests/cases/test_design.py::test_size_below_bin_refused``. The
       stencil tests at a bin edge and the Richardson tests on analytic
       functions are not built yet (row lodegrid:sensitivity).
   * - 12
     - Search and rank budgets. Model loading made an evaluation of four
       decks slower than planned, the in-search sensitivity was not counted,
       and the default search came to hours on 8 cores against 15 minutes.
       The Richardson steps of the rank sat below the figure's numerical
       noise.
     - high, breaks the budget
     - None yet. The search and the rank step are not built (rows
       lodegrid:search and lodegrid:sensitivity), and with them the batched
       decks, the checkpoints and the budgets for 2 cores.
     - Not built yet. The benchmark of ngspice starts and evaluations per
       core-hour and the recorded time of the rank step belong to rows
       lodegrid:search and lodegrid:sensitivity.
   * - 13
     - SFDR counted the DC bin, which gives 20 log(0.75 / 1.65) = -6.8 dB.
     - medium
     - lodegrid_sizer/measure/sfdr.py takes the fundamental over the largest
       bin other than DC and the fundamental, and refuses a spectrum whose
       largest bin is not the input's.
     - ``tests/cases/test_sfdr.py::test_dc_offset_is_not_a_spur`` (1.65 V
       offset), ``tests/cases/test_sfdr.py::test_sfdr_of_spur_at_61_db_with_offset``,
       ``tests/cases/test_sfdr.py::test_largest_spur_wins_in_both_orders``,
       ``tests/cases/test_sfdr.py::test_spur_at_nyquist_has_its_own_scale``
       and ``tests/cases/test_sfdr.py::test_wrong_fundamental_bin_is_refused``.
       The noise bench's SNR leaves out DC, the fundamental and harmonics 2
       to 5 in the same way; ``tests/cases/test_noise.py`` checks it on a
       synthetic sine with a DC offset and white noise of known rms by
       hand.
   * - 14
     - The table grids stopped short. VGS ended at 3.45 V, VDS at 3.25 V
       and VSB at 2 V, while gates reach 3.465 V and mpg_on sits at VSB up
       to 2.4 V, and scaling per width from 10 um overstates a 0.45 um
       finger.
     - medium
     - The plan's grids stand (VGS and VDS to 3.5 V, VSB to 3 V, tables at
       four finger widths), but the gm/ID tables are not built yet (row
       lodegrid:tables).
     - Not built yet. The lookup tests at VSB = 2.4 V, VGS = 3.465 V and
       W = 0.45 um against direct operating points belong to the tables
       step, pending row lodegrid:check:lookup_vs_op.
   * - 15
     - The worst stress corner was not a signoff corner. The largest boost
       is at ff, -40 C and 3.465 V with cap high, and ff_cold had cap low.
     - medium
     - ff_cold in signoff/track_hold.limits.toml has res and cap high. The
       crossing ff, -40 C, 3.465 V with res and cap low is kept as the own
       corner ff_cold_caplow of signoff/track_hold.toml (doc/track_hold.md,
       Corners).
     - Every ``signoff run`` holds both corners. In the v1 run the stress
       row is 3.566 V at ff_cold and 3.567 V at ff_cold_caplow, inside
       3.63 V. The crossings study over the rest of the operating range is
       not built yet (row lodegrid:study:crossings).
   * - 16
     - Settling bounded nothing. 0.1 % settling within the track phase
       allows an on-resistance of several kOhm, so a very narrow msw would
       pass, while SFDR needs a track time constant of about 3 ns.
     - low
     - msw's lower bound comes from SFDR, by hand from the track time
       constant at ss_hot (doc/track_hold.md, Hand calculation of the
       sizes), and msw is two fingers of 2.5 um.
     - Not built yet. The ranges test against the hand figure belongs to
       row lodegrid:ranges, and the settling bench to row
       track_hold:spec:settling. The v1 run meets the sfdr row at every
       corner (81.51 dB at worst, at ff_cold_caplow), which does not test
       the bound.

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
     - Stress bench at ff_cold on the extracted netlist, in the layout run:
       3.629 V, 1.2 mV under the limit, on mdelay_r's drain to gate. The
       rank step's sensitivity check is not built yet.

Later findings on the plan (17 to 26)
-------------------------------------

A second reading of the plan found findings 17 to 19. A fresh reviewer then
read the changed plan and ran short schematic transients of the first design
(20 to 22), and one more fresh reviewer ran transients of the committed hand
sizes with an ideal stand-in for a late bot release (23 to 26). The plan took
the fixes below. The last column says what now covers each finding. Figures
quoted there come from ``bash .ci/run`` on a clean clone of commit 6f1c5cf
(v1, the edge order), whose ``signoff run`` ran the stress and sfdr benches on
the schematic at the five signoff corners and at ff_cold_caplow
(doc/track_hold.md, Figures of v1 on the schematic); the v0 figures, from
commit c0fe2ab, are in the same document.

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
     - Stress bench, row junction_forward, at every corner. With v1 the row
       is met on the schematic: mcharge's vdd junction, the worst junction at
       every corner, is 0.24 V to 0.26 V forward at the hold edge and 0.11 V
       to 0.15 V at the track edge (0.92 V and 0.95 V in v0). On the
       extracted block of v1 with a 22 um cboost it missed at
       ff_cold_caplow (0.410 V), because the layout adds about 17 fF to the
       gate. With a 23 um cboost the layout run meets it at every corner,
       0.328 V to 0.387 V.
   * - 19
     - A failing crossing cannot join the locked corners, so a later re-size
       can bring a fixed case back unseen.
     - medium
     - A failing crossing becomes an own ``[[corner]]`` of the project's
       configuration, which ``signoff run`` holds in CI; the search's final
       check reads the same corners.
     - ff_cold_caplow is the first own corner, and the crossings study has
       kept twelve more (findings 27 and 36); every ``signoff run`` holds
       them. The search's final check, which is to read the same corners, is
       not built yet.
   * - 20
     - bot floats at the track edge: mbot_gnd releases it before the gate has
       taken its charge, so bot sinks to about -0.7 V and mpg_on sees 4.0 V
       at tt and 4.28 V at ff_cold.
     - high
     - bot is held by mbot_gnd from a late-released trk_bg until the gate has
       charged.
     - Stress bench (track_min_bot, track_min_pg, max_terminal_v, and the
       own row bot_release on track_release_margin_ns) at every corner. In
       v1 trk_bg falls late through the long mbg_n, bot leaves ground 1.16 ns
       (ff_cold_caplow) to 3.55 ns (ss_hot) after the track edge and 0.41 ns
       to 2.23 ns after the gate has charged to 0.7 vdd; bot stays above
       -0.05 V and pg above -0.03 V, and the stress row is met at every
       corner (3.567 V at most, against 4.27 V in v0).
   * - 21
     - The trk_bd stage overshoots to 3.9 V to 4.15 V on mbody_off's gate.
     - high
     - Slow device on the supply side and a real load on trk_bd.
     - Stress bench (max_trk_bd, min_trk_bd, and every pair of the stage's
       devices) at every corner. In v1 the long mdelay_r sits between vdd
       and a minimum switch, and cbd loads trk_bd: trk_bd stays within 36 mV
       above vdd and 60 mV below ground (0.33 V and 0.30 V in v0). The inner
       node bd_src still rises 0.10 V above vdd at the track edge, and
       mdelay_r's drain to gate is the worst pair of the stress row at four
       corners (3.567 V at ff_cold_caplow), inside the limit.
   * - 22
     - The turn-off instant follows bot at high vin and the weak pull-down at
       low vin, 333 ps/V to 787 ps/V against about 90 ps/V.
     - high
     - mtop_gate turned off before bot moves; pull-down sized so that the
       gate passes vout + Vt at the same instant over the input range.
     - sfdr bench (turnoff_spread_ps_per_v, gate_slew_min_v_per_ns) at every
       corner, with a unit test against a hand calculation. In v1 the spread
       is 16 ps/V to 20 ps/V and the gate falls at 10.9 V/ns or faster
       through turn-off (37 ps/V to 52 ps/V and 8.4 V/ns in v0). mtop_gate is
       not turned off before bot moves; see finding 23.
   * - 23
     - Nothing turns mtop_gate off before the hold-edge pull-down, so the
       pull-down drains cboost through mtop_gate and top dips 0.52 V to
       1.13 V below vdd at ff_cold; a trk_bg that leads trk_b puts gate - bot
       at 3.66 V.
     - high
     - mtop_gate off before the pull-down draws from top; trk_bg rises no
       earlier than trk_b; own row junction_forward.
     - Stress bench (hold_top_dip, hold_mtop_gate_lead_ns,
       hold_cboost_droop_v, and the own row hold_edge_order on
       hold_bg_lag_ns) and row junction_forward. In v1 trk_bg rises 0.12 ns
       to 0.22 ns after trk_b, and bot is pulled down with the gate and held
       at ground, so top dips 0.24 V to 0.26 V below vdd (0.51 V to 0.57 V in
       v0). mtop_gate is not turned off before the pull-down: it turns off
       0.23 ns to 0.41 ns after the gate has begun to fall, and the edge draws
       25 mV to 33 mV from cboost. Five attempts at the plan's order failed
       (doc/track_hold.md, Attempts at the edge order), and
       ``test_mtop_gate_is_off_before_the_gate_falls`` keeps the rule as a
       listed miss. In the benches run, on the extracted block, trk_bg rises
       0.107 ns to 0.228 ns after trk_b, mtop_gate turns off 0.74 ns to
       1.35 ns after the gate has begun to fall, the edge draws 58 mV to
       70 mV from cboost, and junction_forward is 0.383 V at most.
   * - 24
     - With body switching, quartering cboost costs only 1.5 dB to 2.6 dB of
       SFDR, so the planted fault is not caught by an honest design with
       margin.
     - high
     - Area minimisation drives cboost toward the smallest value that meets
       every row; the selection never prefers a solution because the fault
       catches it; an uncaught fault stays listed with its figure.
     - The ``[[fault]]`` quarter_boost_cap under ``signoff run``, which
       simulates the sfdr row on the patched schematic. In v1, with cboost
       quartered, SFDR is 83.4 dB or more at every corner, so that entry is
       not caught and stays in signoff/pending. The second entry,
       quarter_boost_cap_junction, judges the same patch on junction_forward,
       which it fails at every corner (0.53 V to 0.67 V), so the planted
       fault is caught by the (1 - k) vdd dip. In the benches run, on the
       extracted block of ec258e5, SFDR with cboost quartered is 67.46 dB at
       ss_hot and 73.65 dB to 79.51 dB elsewhere, so the sfdr entry is still
       not caught and stays in signoff/pending with these figures, while
       quarter_boost_cap_junction fails at every corner (0.76 V to 0.96 V).
       With wire resistance and the twelve kept crossings (commit 60fd770,
       doc/track_hold.md, Datasheet) sfdr with cboost quartered is 67.93 dB
       at worst (ss_hot), still not caught, and the junction entry fails at
       every corner (0.72 V to 0.91 V). The rank report is not built yet.
   * - 25
     - Clock coupling at the track edge: the gate undershoots to -0.155 V and
       top rises to 3.505 V at ff_cold, so top - gate reaches 3.657 V.
     - medium
     - Gate undershoot plus top overshoot within 0.1 V.
     - Stress bench, own row track_coupling on track_coupling_v (gate
       undershoot plus top overshoot while bot is held, at most 0.1 V), at
       every corner, with a second simulation at tt. In v1 it is 0.025 V to
       0.032 V: mgate_dummy takes back the charge that mgate_off and the
       falling pg couple out of the gate, and the narrow mtrkb_n lets
       mgate_off go slowly (the gate undershot by 0.14 V to 0.15 V in v0).
       In the benches run, on the extracted block, it is 0.022 V to
       0.025 V.
   * - 26
     - A ``samples`` row is judged at the typical corner only, so the locked
       pedestal row never reaches a kept crossing, and the 0.4 V junction
       rule has no row at all. The sizing flow read corners only from the
       locked file.
     - high
     - Own rows pedestal_every_corner and junction_forward; every sizer step
       reads the resolved configuration, with a test against signoff's.
     - junction_forward and pedestal_every_corner are in
       signoff/track_hold.toml, and ``signoff run`` holds both at all six
       corners on the extracted block: in the benches run
       pedestal_every_corner is 3.55 mV to 4.52 mV (ff_cold_caplow worst),
       against 3.96 mV for the locked row at tt with ten samples. The
       crossings study has since run every bench at every crossing, and
       pedestal_every_corner holds at the twelve kept crossings too
       (findings 27 to 36 below). The configuration test for the sizer
       steps, which are not built yet, is not built either.

Fresh review of the edge-order change
-------------------------------------

The edge-order change (doc/track_hold.md, The edge order) was given at
attempt 17, with the requirements of the edge-order issue and the plan
alone, to a fresh reviewer who had no part in it. The reviewer read the design
file and the generated schematic, ran the stress and sfdr benches, and wrote
its own ngspice decks for conditions that the benches do not exercise: other
clock edges, crossings at 125 C and -40 C with 3.465 V, a first sample at
2.4 V, input steps in track, power-up ramps, supply steps, width and delay
skews and mismatch at ff_cold_caplow. Its own measuring script reproduced the
bench's figures exactly. It did not run the extracted netlist, settling,
pedestal, noise, SFDR under changed edges, a long clock stop or supply drops.
Attempts 18 and 19 answer findings 1, 2 and 9. The figures of v1 in the last
column come from the same CI run as above (commit 6f1c5cf), except where a
case is named, which was the reviewer's deck re-run on the v1 schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - 1
     - With clock edges of 0.2 ns at 125 C and 3.465 V, the stress row fails
       at every process corner (3.629 V to 3.665 V, 3.81 V at 0.05 ns): the
       falling clock kicks the inner node bg_src of the trk_bg stage about
       0.2 V below ground, and mbg_r's gate at vdd sees more than the limit.
     - high
     - Attempt 18 takes out the inner node: one long mbg_n (0.45 um by
       2.5 um) switches trk_bg, and cbg divides its coupling. No fix at
       0.1 ns: trk itself then overshoots to 3.638 V on mtrk_n at ff_cold.
       doc/track_hold.md, Datasheet, states a free-running 10 MS/s clock
       with 0.5 ns edges; faster edges fail the stress row on the extracted
       block at 3.465 V.
     - The reviewer's deck with 0.2 ns edges at 125 C, 3.465 V and cap high,
       re-run on v1: 3.588 V to 3.614 V over tt, ff, fs, sf and ss; with
       0.1 ns edges at ff, -40 C, 3.465 V 3.637 V (cap high) and 3.638 V
       (cap low), still a miss. No bench in CI runs a clock faster
       than 0.5 ns; this is not covered in CI.
   * - 2
     - A first sample of 2.4 V onto a discharged chold: the body rises
       faster than vout and msw's vout junction reaches 0.458 V at
       ff_cold_caplow and 0.41 V at tt, sf and fs at -40 C. The stress bench
       took its first sample at 1.65 V.
     - medium
     - The stress bench now takes its first sample at 2.4 V (commit 0339917,
       which raised the figure to 0.386 V at ff_cold_caplow with attempt
       18), and attempt 19 makes cbody a 2.5 um square.
     - Stress bench, row junction_forward, at every corner: msw's vout
       junction is no longer the worst at any corner, and the row is
       0.262 V at most. The reviewer's first-sample deck re-run on v1 at
       -40 C and 3.465 V gives 0.248 V to 0.260 V for ff, tt, sf and fs.
   * - 3
     - A full-scale input step during track overstresses msw: 3.72 V and
       0.51 V with a 1 ns rise, 3.99 V and 0.88 V with 0.1 ns; 3 ns steps
       pass. bot and the body follow vin slowly by design.
     - medium
     - None in the circuit: the specification's input is a 4.84 MHz sine
       (23 mV/ns at most) and steps applied in hold, and a faster bot or
       body breaks the ratio rules of the track edge. doc/track_hold.md,
       Datasheet, shows the rows for the specification's sine and for
       full-scale steps that arrive in hold; full-scale ramps of 0.1 V/ns
       and 0.2 V/ns that end at a hold edge fail the stress row at
       sf_hot_3v465_high.
     - No bench in CI. The slew bench (``make slew``, outside CI) runs
       full-scale ramps that end at a hold edge (doc/track_hold.md, Input
       slew); a step in track is run by the reviewer's decks alone.
   * - 4
     - mtop_gate is fully on while the gate pull-down acts, at every corner
       (source-gate 3.0 V to 3.35 V at the gate's half fall), so the issue's
       order is not built. The cost measured is small: cboost loses 24 mV to
       33 mV.
     - medium
     - None: the five attempts at that order failed (doc/track_hold.md,
       Attempts at the edge order), because pg at top while bot is at vin
       exceeds the stress limit against any device near ground, and a latch
       or kick inside the island couples the clock into the island.
     - Stress bench figures hold_mtop_gate_lead_ns (-0.41 ns to -0.23 ns)
       and hold_cboost_droop_v (25 mV to 33 mV) at every corner, compared
       with ngspice ``.meas`` at tt in the second-simulation test; the
       listed miss ``test_mtop_gate_is_off_before_the_gate_falls``.
   * - 5
     - Inner nodes of the delay stages leave the rails at 0.5 ns edges:
       bd_src 0.10 V above vdd (the worst pair of the stress row at four
       corners), trk_bd 36 mV above and 61 mV below, bg_src 84 mV below,
       trk 96 mV above.
     - low
     - bg_src is gone (attempt 18). bd_src stays: a capacitor on it would
       share charge with trk_bd at the hold edge and turn mbody_off on early.
     - Stress bench at every corner: every pair of those devices counts in
       the stress row (3.567 V at most), and max_trk_bd, min_trk_bd and the
       other clock extremes are printed.
   * - 6
     - Power-up: junctions are forward-biased by up to 1.23 V during vdd
       ramps (mcharge's top well lags vdd; with vin present before vdd the
       bot well rises above its deep n-well), and up to 1.28 V on the first
       hold edges after a 100 ns ramp. No terminal pair exceeds 3.549 V, and
       the block always reaches its normal state.
     - low
     - None yet. The junction_forward row is judged on the stress transient,
       which starts from the operating point at full vdd, so power-up is
       outside it; doc/track_hold.md says that power-up is not covered.
     - Not covered by any bench.
   * - 7
     - A vdd rise during track adds about 0.9 V per volt to the next
       hold-edge dip; +0.15 V in one cycle gives 0.388 V at ff_cold_caplow.
     - low
     - None; supply steps are outside the specification's stimulus.
     - Not covered by any bench.
   * - 8
     - The kept crossing is not the worst for stress: fs at 125 C, 3.465 V,
       cap low reaches 3.573 V against 3.567 V at ff_cold_caplow.
     - low
     - Not kept as an own corner, because the block meets every row there;
       a crossing is kept when it misses one.
     - The reviewer's level decks, and the crossings study (findings 27
       and 36): fs_hot_3v465_low is now kept as an own corner, for its
       junction_forward figure within 20 mV of the limit.
   * - 9
     - At cold, cap-low corners bot is released with the gate about 95 %
       charged (top - gate 0.15 V to 0.18 V at release).
     - low
     - Attempt 18's longer mbg_n releases bot later: the release margin at
       ff_cold_caplow rose from 0.27 ns to 0.41 ns.
     - Own row bot_release on track_release_margin_ns at every corner
       (0.41 ns to 2.23 ns).

Findings on the extracted block (27 to 36)
------------------------------------------

Once the block was laid out whole, its extracted netlist of commit 5f03236
was run outside the project (findings 27 to 31), and a fresh reviewer then
worked cases by hand through the plan that judges every search individual on
its own extracted layout (32 to 36). The plan took the fixes below. The last
column names what covers each finding in the project now and says plainly
what is not built yet. Figures there come from these runs, each on a clean
worktree of the named commit after ``make venv`` and ``make build``:

- the baseline crossings run, ``make crossings`` on commit acd915a (the
  design of ec258e5, extracted with wire resistance);
- the stress runs of the three attempts, ``lodegrid-sizer crossings run
  --bench stress`` on commits 0189b4f, 01fbf2f and b8d9348
  (doc/track_hold.md, Attempts at the crossings);
- the final crossings run, ``make crossings`` on commit b8d9348, whose table
  is doc/crossings.md;
- ``signoff run signoff/track_hold.toml`` on commit 788014f, the first with
  wire resistance, and the sign-off run named in doc/track_hold.md,
  Datasheet;
- ``make slew`` on commit 60fd770 (doc/track_hold.md, Input slew).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - 27
     - Crossings miss rows on the extracted block: stress 3.6314 V to
       3.6435 V at sf, fs and ss at -40 C, 3.465 V with passives low, and
       junction_forward 0.4138 V at ff, 125 C, 3.465 V, passives low.
     - high
     - The crossings study runs every bench at every crossing, mends each
       miss on the schematic first, and keeps it as an own corner.
     - ``make crossings`` (lodegrid_sizer/crossings.py, with
       tests/cases/test_crossings.py checking the list against a hand count).
       The baseline run found 9 of 37 crossings over the stress limit, all at
       3.465 V (worst 3.6451 V at ss_hot_3v465_low), and junction_forward at
       0.3985 V at most (fs_hot_3v465_low); every other row was met at every
       crossing. The schematic met stress at every crossing (3.5595 V at
       most), so the misses were the wiring's. Attempt 3, a layout change,
       meets stress at every crossing (3.611 V at most). The nine crossings
       and the three more within 20 mV of the junction limit are own
       corners of signoff/track_hold.toml, which every ``signoff run`` holds.
   * - 28
     - The stress bench could not read an extraction with wire resistance:
       28 MOSFETs against the schematic's 22, so the block was signed off
       without wire resistance.
     - medium
     - track_hold is signed off with parasitics "rc"; the stress bench reads
       each terminal on its own piece of the net.
     - ``parasitics = "rc"`` for track_hold in signoff/track_hold.toml, so CI
       and every bench run on it. The stress bench and the gene reader take
       each piece back to its net through the resistors
       (lodegrid_sizer/pieces.py), merge parallel fingers by their nets,
       check the device count against the schematic, and judge each finger
       on its own pieces. Tests: tests/cases/test_stress_rc.py on the
       hand-written rc netlist tests/cases/rc_pieces.spice (two pieces of
       one net on two fingers, with the expected reading written out, and a
       piece that belongs to no net, or is cut off from it, refused) and the
       piece cases of
       tests/cases/test_round_trip.py. On commit 788014f the rc extraction
       gave sfdr 71.027 dB at ss_hot against 71.04 dB without wire
       resistance on ec258e5, and stress 3.6175 V against 3.612 V.
   * - 29
     - A full-scale input step at 1.5 V/ns that meets the hold edge
       forward-biases the body well into msw's and mbody_on's diffusions by
       0.54 V to 0.60 V.
     - medium
     - The datasheet states the fastest input slew at the hold edge for which
       stress and junction_forward hold, measured with ramps at several
       slews.
     - The slew bench (benches/slew.sp, run by the stress command) under
       ``make slew`` at ff_cold, ss_hot and fs_hot_3v465_low, at 0.1, 0.3, 1
       and 3 V/ns, outside CI; doc/track_hold.md, Input slew, gives the
       figures and the datasheet the slew. No row gates it in CI.
   * - 30
     - The locked pending list held rows already met, so a regression could
       be listed instead of failing CI.
     - medium
     - The locked list is narrowed at each review to the items not yet met
       or built.
     - ``signoff lock`` in every ``signoff run`` of CI (the lock check).
   * - 31
     - The pedestal spread doubles after extraction (8.8 mV to 11.3 mV
       against 5 mV), from the wiring of body, top, bot and gate to vout.
     - high, breaks pedestal
     - Every search individual is judged on its own extracted layout; vout
       is routed away from the nets that swing by vin; the pedestal bench
       runs on the extracted block at every corner.
     - The pedestal bench under ``signoff run`` at every corner and kept
       crossing, with the own row pedestal_every_corner, and at every
       crossing in ``make crossings`` (doc/crossings.md). vout lies under vss
       at the bottom of the channel (the shielded hint). The search, and so
       its evaluation on extracted netlists, is not built yet.
   * - 32
     - The plan's hold-edge order (mtop_gate off first) puts top on mpg_on's
       drain with its gate and body at 0: 3.97 V to 5.47 V at ff_cold.
     - high, breaks stress if followed
     - The order is no longer required; junction_forward bounds the dip.
     - The stress bench at every corner and kept crossing. The listed miss
       ``test_mtop_gate_is_off_before_the_gate_falls`` keeps its case and
       its figure (hold_mtop_gate_lead_ns at tt on the schematic), and its
       reason now says that it records a withdrawn rule.
   * - 33
     - A candidate whose layout or extraction fails has no exit from the
       search, and a stale netlist can be judged in its place.
     - medium
     - Delete the previous views per individual; infeasible on any failure;
       DRC and LVS on the final candidates, with fall-through.
     - Not built yet: the search and its runner belong to the search issue
       (lodegrid:search in signoff/pending).
   * - 34
     - pg also swings by vin at the hold edge, and 10 um of pg beside vout
       would add about 1.3 mV of spread.
     - medium
     - vout is kept away from body, bot, top, gate and pg, with a vss track
       where one must pass.
     - The shielded hint puts vout under vss at the bottom of the channel
       (tests/cases/test_layout.py). The rc extraction of b8d9348 puts
       0.79 fF from gate, 0.10 fF from body and none from pg, top or bot
       on vout (doc/track_hold.md, Datasheet); the pedestal bench judges the
       result at every corner and kept crossing.
   * - 35
     - The sensitivity objective inside the search was costed at 11 s a run;
       at 30 s a corner it alone is about 6 CPU-hours.
     - medium
     - The second objective is the smallest normalised margin; the
       Richardson sensitivity is taken in the rank step.
     - Not built yet: the search and the rank step (lodegrid:search and
       lodegrid:sensitivity in signoff/pending).
   * - 36
     - A kept crossing that misses a row cannot be listed, because the locked
       pending list names only the items not yet met or built.
     - low
     - A crossing is kept as an own corner only once every row holds there;
       until then its miss stands under lodegrid:study:crossings.
     - The twelve crossings were kept once attempt 3 met every row there, in
       the final crossings run. No miss stands now, so
       lodegrid:study:crossings has left signoff/pending; the search's final
       check, which is to read the same corners, is not built yet.

Findings on the gm/ID tables (37 to 47)
---------------------------------------

The tables of doc/tables.md were first built on the plan's four finger
widths and compared with direct operating points. That comparison found
findings 37 to 39, and the table design changed as they say. The changed
design was then given, with the requirements of the tables alone, to a fresh
reviewer, who read the kit's wrappers and corner files and ran about 40
short ngspice decks of its own (findings 40 to 47). No requirement was eased.
Figures in the last column come from the tables build on commit f6ccf5f
(doc/tables.md, Build), from ``make tables-check`` on the same tables, and
from the tests in tests/cases/test_tables.py, which read the fixture tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - 37
     - Across a model-bin edge, per-width quantities are not linear in 1/W:
       a 5 um nfet_g5v0d10v5 finger at tt (L = 0.75 um, VGS = 1.795 V,
       VSB = 3 V) carries 19 % more current than 1/W between 3 um and
       10 um gives, and inside the 1 um to 3 um bin of the PMOS the
       per-width current bends by up to 6 % at ss_hot.
     - high
     - Finger widths at every bin edge and at interior points chosen from a
       scan of every grid width from 0.45 um to 10 um.
     - The random check of ``make tables-check`` (400 samples, seed 1) and
       the samples of tests/cases/tables/samples.toml with finger widths
       between nodes (1.75, 3.5 um).
   * - 38
     - The kit's bins do not meet at their edges: the pfet_g5v0d10v5 at
       ss_hot carries 12.89, 12.32 and 12.84 uA/um at 0.95, 1 and 1.05 um.
     - high
     - Every edge and the grid size below it are nodes; a lookup strictly
       between them is refused.
     - test_query_across_a_model_bin_edge_refused;
       test_fixture_grid_brackets_each_sample.
   * - 39
     - The kit's corner shift of vth0 follows an instance's total width, so
       four 0.45 um fingers at fs sit 27 mV lower in vth than one and carry
       4 % more current per width.
     - high
     - Each table holds delvto over length and total width; ``lookup``
       takes the finger count of an instance. The extracted layout has one
       device per finger.
     - test_lookups_against_direct_operating_points (every sample has two
       to four fingers, ten of them at corners other than tt);
       test_threshold_shift_of_several_fingers_moves_vgs for both signs.
   * - 40
     - The stored capacitances are intrinsic: an AC run sees 2.30 fF on the
       gate of three 0.45 um fingers where the table gives 1.43 fF, and the
       junction capacitance lies in capbd and capbs only.
     - high
     - The tables keep the operating-point quantities that the issue names,
       and doc/tables.md says what they leave out. A total gate
       capacitance is the ranges step's to add.
     - The listed miss test_cgg_is_the_gate_capacitance_of_an_ac_run. The
       ranges step is not built yet (lodegrid:ranges).
   * - 41
     - The source and drain resistance was not fixed: the kit's default
       nrd = 0.14/W takes 6 % to 11 % off the triode current against
       nrd = 0, and the stored gm and gds then belong to the device inside
       that resistance (6.7 % and 7.9 % above the terminal slopes of ID on
       the fixture at tt).
     - high
     - The tables leave nrd and nrs to the kit, as the extracted netlists do;
       doc/tables.md gives the difference. The schematic netlists still
       write nrd = nrs = 0 and were not changed here.
     - The listed misses test_gm_is_the_slope_of_id and
       test_gds_is_the_slope_of_id_in_triode.
   * - 42
     - Between VDS nodes near the knee, interpolation is off by up to 6 % in
       ID and gm and 30 % to 107 % in gds, where cascodes and current
       sources sit.
     - medium
     - The check refuses samples there, and doc/tables.md says how far the
       lookup may be off and what to read instead. The lookup itself
       answers without a flag.
     - test_sample_below_the_strong_inversion_region_refused and the region
       check of ``tables check``.
   * - 43
     - For these devices the kit's sf section is fast N and slow P, and the
       slowest corner at a moderate bias is fs for the NMOS and sf for the
       PMOS, not ss_hot.
     - medium
     - Each table is keyed by the specification's corner, and doc/tables.md,
       Corners, gives the measured order. The ranges step must take the
       least or greatest over all five corners.
     - The corner table of doc/tables.md, from the tables build. The ranges
       step is not built yet.
   * - 44
     - A sign error in the PMOS correction of finding 39 would shift vth by
       twice the correction, and the wrapper's mult parameter does nothing.
     - medium
     - The correction moves VSG and vth the same way for the PMOS; the
       netlists use nf and repeated instances, never mult.
     - PMOS samples with several fingers at ss_hot, ff_cold, sf and fs in
       test_lookups_against_direct_operating_points, which judge vth and ID.
   * - 45
     - ngspice's gds leaves out the impact-ionisation current: 8 % at
       ff_cold, L = 0.5 um, VDS = 3.5 V.
     - medium
     - doc/tables.md says so; the drain terminal current is compared with
       ID only up to VDS = 2.5 V.
     - The region of ``tables check`` (TERMINAL_MAX_VDS in
       lodegrid_sizer/tables/direct.py). A random check on an earlier build
       of the tables, before that limit, found the pfet_g5v0d10v5's drain
       current up to 16 % above its id above 3 V.
   * - 46
     - A relative vth tolerance breaks for the native device, whose vth
       crosses zero near L = 0.95 um.
     - low
     - vth is judged within 3 mV, or 0.3 % above 1 V.
     - The random check (native samples among the 400).
   * - 47
     - The gm/ID search took numerical noise for a peak (31 /V at ss_hot at
       1e-24 A, above q/kT) and could place a target at the grid's edge.
     - low
     - gm/ID is taken only where ID/W is 1 pA/um or more, and a target
       above the first such point is refused.
     - test_gm_id_outside_the_curve_refused.

Findings on the feasible ranges (54 to 63)
------------------------------------------

The design of the ranges step (doc/ranges.md, before its figures) was given,
with the requirements of the ranges issue and the plan alone, to a fresh
reviewer, who looked up the built tables and ran short ngspice decks of its
own with the kit's combined library. The step was changed as the fix column
says, and no requirement was eased. Figures in the last column come from
``make ranges`` on commit 5c04b55 (doc/ranges.md, Ranges of track_hold) and
from the tests in tests/cases/test_ranges.py, which run on synthetic tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - 54
     - mid_follow looks up mgate_casc at VDS = 3.63 V, and the tables stop at
       3.5 V: the lookup is refused. Over 3.25 V to 3.5 V the current rises
       by 1.1 % to 1.6 %. With the cascode's body taken at ground instead of
       at mid, the required ratio doubles (9.20 against 4.57 at fs).
     - medium
     - The cascode is looked up at the tables' top, 3.5 V, with VSB = 0 (its
       body is mid). The rule is advisory (finding 55).
     - The ranges run, which prints mid_follow's advice; the first try of
       the step stopped on this refusal.
   * - 55
     - mid_follow is not a necessary condition. It asks a width ratio of
       mgate_casc to mgate_off of 4.57 at fs, 3.465 V (4.78 at -40 C from
       ngspice), and the hand sizing has 4.0 while the extracted block meets
       stress at every corner. The box passes the hand sizing only because
       each device is bounded with the other at its loosest end. The plan's
       13 times is not reproduced: 4.28 to 5.09 at k = 0.9.
     - medium
     - mid_follow is evaluated and reported, never applied, like every rule
       that is not a projection.
     - The ranges run: the sizing misses mid_follow at fs_3v465_low and
       fs_3v465_high, and no range end is set by it;
       test_an_advisory_rule_is_reported_and_not_applied.
   * - 56
     - The recharge rule's 0.1 % (the settling row's) excludes the hand's
       mcharge (97.7 uS at ss_hot) with the hand's cboost (1,205 fF at cap
       high): 4.06 time constants fit in 50 ns, and the rule needs 6.9. The
       other phase rules used the same target.
     - medium
     - Every helper node now reaches its level in the design file's
       phase_time_constants (3, 95 %). With it the hand's mcharge allows
       cboost up to 26.8 um at cap high; the box does not cut that, since
       cboost's lower end is 4.5 um, and the search judges the coupling.
     - The ranges run: every applied rule is met at the sizing at all 20
       points; test_current_bound_on_the_release_stage works one phase rule
       by hand.
   * - 57
     - C_gate from intrinsic gate capacitance at the smallest sizes is
       2.80 fF, against 13.9 fF at the hand sizes, so the rules on it are
       loose by 2 to 100 times. junction_dip gives cboost at least 3.45 um,
       while the planted quartered cboost (about 11.5 um) fails
       junction_forward; bg_release and bd_after_off see picoseconds where
       the edges take nanoseconds.
     - medium
     - An overlap of 0.3 fF/um on each side of the gate, below the 0.32 fF/um
       that an AC run gives beside cgg, is added to every gate capacitance,
       and fixed devices count at their sizing. Junction and wiring
       capacitance are not added: not built. The quartered cboost still lies
       inside cboost's range.
     - The ranges run: cboost's lower end rose from 3.45 um to 4.5 um;
       test_boost_ratio_bound_on_the_boost_capacitor and
       test_gate_capacitance_bound_of_the_boost_load work it by hand.
   * - 58
     - The issue's cboost bound from the stress row at ff_cold with cap high
       is void: k vdd <= 3.465 V < 3.63 V for every k below 1, so cboost's
       upper end is the kit's 30 um. The real limit is the hold-edge lag
       between gate and bot, with 0.205 V of margin at the hand's k.
     - low
     - stress_boost is kept and reports "no bound" with its figure; the
       hold-edge lag has no rule (not built) and stays with the stress bench.
     - The notes of ranges.toml and the printout of the ranges run.
   * - 59
     - bot_ahead checks bot against vout only, while the plan asks it against
       the body too, which is slower than vout; and the peak of the lead
       divides by zero at a ratio of 1.
     - low
     - The body half is not built; bot_ahead is advisory and sets no end even
       as advice. The ratio is solved on the open interval.
     - test_lead_ratio_against_its_closed_form.
   * - 60
     - The tables' length span (4 um) acts as a design limit, while the kit
       allows 20.15 um; mbody_on.l and mdelay_r.l of the hand sizing sit at
       it.
     - low
     - Those ends are named "tables", not a rule, and the report gives the
       search space against the kit and against the tables. Longer tables
       are not built.
     - test_a_bound_at_the_tables_top_stays_inside_them; doc/ranges.md, What
       the step does not cover.
   * - 61
     - A bisection assumes that strength rises with width, and a PMOS in
       saturation at ss_hot (L = 2 um, VSG = 3.465 V, VSD = 3 V) carries
       30.45 uA at 0.95 um, 27.94 uA at 1 um and 33.47 uA at 1.05 um
       (ngspice).
     - low
     - Bounds are found by a scan of the range, so a dip across a bin edge
       gives the projection.
     - test_a_bound_across_a_dip_in_strength_is_the_projection.
   * - 62
     - The 20 points miss worst cases at temperatures without tables:
       mid_follow is worst at fs, -40 C.
     - low
     - doc/ranges.md names the untabled crossings; the search's evaluation on
       extracted layouts at the search corners is to cover them (not built).
     - doc/ranges.md, Points and What the step does not cover.
   * - 63
     - The finger count of a lookup was not stated, and the couplings of
       switch width and hold capacitance vanish in a box.
     - low
     - Every lookup is one finger times the finger count, as the extracted
       layout has one device per finger. The couplings go to the search,
       which evaluates them (not built).
     - test_triode_bound_on_the_switch_width_and_length (two fingers) and
       test_pedestal_bounds_on_the_switch_and_the_hold_capacitor.

Findings on the weak-inversion lookup (53, 64 to 72)
----------------------------------------------------

Finding 53 of the plan's review found the lookup far off below strong
inversion. The changed lookup of commit 0f37a04 was given, with the
requirements of the weak-inversion issue and the plan alone, to a fresh
reviewer, who compared it with direct ngspice operating points on the built
tables (about 85,000 comparisons in scans along each axis) and planted bugs
in copies of the tree (findings 64 to 71). Finding 72 came from a later draw.
The tables and the lookup changed as the fix column says, and no tolerance
was eased. Figures in the last column come from ``make tables-check`` on
commit 4d2fc8a with the tables of ``make tables JOBS=6`` on the sweep code of
commit ea521da (doc/tables.md, Build and Accuracy), and from the tests in
tests/cases/test_tables.py.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - 53
     - Below strong inversion the lookup was far off, because ID and gm were
       interpolated linearly between VSB nodes 0.25 V apart, between lengths
       and along VGS, while they grow exponentially. On the 400 samples of
       make tables-check at commit 4d2fc8a, the linear lookup of commit
       91ce1ea missed 2 % in ID at 229 of the 274 samples at gm/ID of 8 /V or
       more, by up to 85.0 %.
     - medium
     - The lookup aligns each node on the threshold, weighs the nodes
       smoothly in L and VSB, interpolates ID, gm, gmb and gds in their
       logarithm and runs a Catmull-Rom cubic along VGS; VDS has 12.5 mV
       steps below 0.1 V. The region of the tolerances reaches gm/ID of 25 /V
       or the plateau of gm/ID below it (doc/tables.md, Lookups and
       Accuracy).
     - make tables-check at commit 4d2fc8a (doc/tables.md, Accuracy): every
       stored quantity of the 400 random samples holds but one gds (6.63 %);
       tests/cases/tables/weak/samples.toml against direct runs in CI (test_l
       ookups_in_weak_and_moderate_inversion_against_direct_operating_points)
       ; the synthetic cases
       test_current_is_interpolated_in_its_logarithm_and_linear_in_vds,
       test_gds_is_interpolated_in_its_logarithm_along_vds_too and
       test_current_is_aligned_on_a_threshold_that_bends_with_vsb_and_length.
   * - 64
     - Between the finger widths 0.45 um and 0.6 um the threshold of
       nfet_05v0_nvt is not linear in 1/W at short length and high VSB
       (344.0, 348.7 and 346.4 mV at 0.45, 0.5 and 0.6 um, ss_hot, L = 0.9
       um, VSB = 2.75 V). A one-finger 0.5 um native device there was 9.8 %
       off in ID and 3.75 mV in vth; the PMOS at 0.5 um 2.1 %.
     - high
     - 0.5 um and 0.55 um are nodes of the native device and 0.5 um of the
       PMOS, one more run per PMOS table and two per native table.
     - The seven points of the finding in
       tests/cases/tables/review_samples.toml hold every stored quantity in
       make tables-check (worst 1.68 % in ID);
       test_default_grid_is_the_specified_one.
   * - 65
     - Just above the 2 um length edge the PMOS current rises and falls again
       (34.69, 35.97 and 35.22 uA at 2.0, 2.1 and 2.2 um, tt, VSG = 3.5 V,
       VSD = 3.25 V, VBS = 1 V); between the nodes 2.0 um and 2.2 um gm was
       2.7 % off and gds at ss_hot 10.5 %.
     - medium
     - The PMOS grid holds 2.05, 2.1 and 2.15 um as well.
     - The three points of the finding in review_samples.toml hold (worst
       0.25 % in gds); test_default_grid_is_the_specified_one.
   * - 66
     - At hot corners the region reached down to VGS = 0, the start of the
       sweep, and the alignment moved nodes below it, where the logarithm of
       ID was extended in a straight line: nfet_g5v0d10v5 at ss_hot (L = 2.2
       um, VGS = 0, VDS = 1.75 V, VSB = 0.125 V) was 3.7 % off in ID.
     - medium
     - The VGS sweep starts at -0.3 V (12 more points).
     - The three points of the finding in review_samples.toml hold every
       stored quantity; the random draw puts a third of its samples within
       0.1 V of the region's bottom, down to VGS = -0.3 V, and holds them.
   * - 67
     - The drain terminal current misses ID by far more than 2 % below the
       2.5 V limit of its comparison: the PMOS at sf carries impact-
       ionisation current (28.5 % of ID at VSD = 2.5 V, VBS = 0), and below 1
       nA at hot corners the drain junction leaks (7 times ID).
     - medium
     - Not fixed in the tables, which store the channel current. The direct
       runs read isub and ibd, each miss is reported with their share, and
       doc/tables.md tells a block owner to add both to a leakage figure. The
       misses stay in signoff/pending.
     - test_terminal_current_is_id_and_the_body_currents (a second reading of
       the drain current, id + isub - ibd against the source's current); make
       tables-check lists 46 terminal misses, each explained by isub - ibd to
       within 1.4 points (doc/tables.md, Accuracy).
   * - 68
     - The random draw never drew one finger or a total width above 40 um,
       drew only 24 samples below 1 um of finger width and none at VGS below
       0.05 V.
     - low
     - One to eight fingers, half of the finger widths uniform in 1/W, half
       of the lengths within 0.2 um above a bin edge, and a third of VGS
       within 0.1 V above the region's bottom.
     - test_random_draw_covers_weak_moderate_and_strong_inversion; make
       tables-check (274 of 400 samples at gm/ID of 8 /V or more).
   * - 69
     - The region's bottom was the one grid point of largest gm/ID, so a
       short NMOS holding 16.2 /V from 0 V to 0.6 V before a rise to 16.8 /V
       was checked above 0.7 V only, and a peak set by the 1 pA/um cut moved
       with the cut.
     - low
     - Where the device stays below 25 /V, the region reaches down the
       plateau around the peak, to where gm/ID falls below 95 % of it, among
       the points of 1 pA/um or more.
     - test_region_starts_at_25_per_volt_or_at_the_bottom_of_the_plateau and
       test_sample_below_the_weak_inversion_region_refused.
   * - 70
     - Three planted bugs passed every test of test_tables.py: a gm/ID peak
       without the threshold shift of several fingers, the 1 pA/um cut raised
       to 1 nA/um, and the threshold shift taken at the nearest length.
     - low
     - Tests for each.
     - test_gm_id_peak_and_region_move_with_the_threshold_shift_of_several_fingers,
       test_region_and_peak_count_currents_from_1_pa_per_um and
       test_threshold_shift_is_interpolated_in_length. Each of the three
       bugs, applied to a copy of the tree of commit 4d2fc8a outside the
       project, made test_tables.py fail.
   * - 71
     - The documents stated a linear lookup on 16 VDS nodes.
     - low
     - doc/tables.md states the lookup, the grid and the region as built. The
       plan's text on the tables still gives the VDS nodes 0.05 V and 0.1 V
       and a linear lookup, and is not the project's to change.
     - doc/tables.md, Sweeps, Lookups and Accuracy.
   * - 72
     - Found after the review, by a draw with seed 2 run outside the project:
       an instance of several fingers whose finger width lies on a bin edge
       can take the lower bin in ngspice. Seven 0.75 um PMOS fingers at
       ff_cold (L = 1 um) sit 5.2 mV lower in vth than the table, as do 5, 10
       and 14 fingers, while 3, 6, 9 and 12 take the upper bin, and the
       lookup is 7.4 % off in ID.
     - low
     - Not fixed; the lookup cannot know which bin ngspice takes. The
       extracted layout has one device per finger, which takes the upper bin,
       and the schematic of track_hold has no finger width on a bin edge with
       more than one finger.
     - The point in review_samples.toml stays a listed miss of make
       tables-check (doc/tables.md, Accuracy).

Findings on the evaluation (33, 48 to 52, 73 to 87)
---------------------------------------------------

Findings 33 and 48 to 52 of the plan's review concern the evaluation of a
candidate and the search around it. The evaluation step (doc/evaluate.md) of
commit 644f9dc was given, with the requirements of the evaluate issue and the
plan alone, to a fresh reviewer, who ran real evaluations at tt (all four
benches, one bench at a time, on the schematic, two in one folder, one in a
folder with a space, one with a row limited to tt), wrote cases with a
stand-in signoff, and planted nine bugs in a copy of the tree (findings 73 to
87). The step was changed as the fix column says, and no requirement was
eased. The search, its checkpoint and its final check are not built yet, so
the parts of 33 and 48 to 52 that belong to them are open, and the last column
says so. Tests named below are in tests/cases/test_evaluate.py. Fifteen bugs
planted one at a time in copies of the tree of this change (outside the
project) each made at least one of them fail.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - 33
     - A candidate whose layout or extraction fails has no exit from the
       search, a worker that re-extracts into the same folder hands on the
       previous netlist, and a DRC- or LVS-dirty candidate simulates as clean.
     - medium
     - Each evaluation empties its own locked folder first; a non-zero exit,
       a missing file or read-back sizes that differ from the genes make the
       candidate infeasible with its reason. The final candidates pass
       ``signoff run --only drc,lvs`` with fall-through.
     - test_a_stale_values_file_is_never_read (the stand-in leaves its output
       folder as it was), test_sizes_that_differ_from_the_genes_are_refused_before_any_simulation,
       test_a_simulated_netlist_that_differs_is_refused,
       test_a_signoff_that_exits_1_gives_an_infeasible_candidate,
       test_a_sizing_that_the_generator_refuses_is_infeasible. The DRC and
       LVS of the final candidates belong to the search and are not built
       yet.
   * - 48
     - bot_release and hold_edge_order have a limit of 0 ns, so a margin
       divides by zero; their worst corners (ff_cold and fs_cold_3v465_low)
       were missing from the search corners.
     - high
     - The design file's [evaluate] scale gives 0.5 ns for both; a row of
       limit 0 without a stated scale, or a scale stated for a row whose
       limit is not 0, is refused. The search corners are taken by each
       row's worst raw figure.
     - test_a_figure_just_past_a_limit_has_a_negative_margin (both rows, and
       a minimum and a maximum row, just past and just inside),
       test_margins_by_hand, test_a_garbled_evaluate_section_is_refused. The
       search corners belong to the search and are not built yet.
   * - 49
     - The evaluation cost was about 2.4 times too low in the first plan;
       one evaluation of the four benches at tt took 121 s.
     - medium
     - Budgets restated from a run; the benches run cheapest first with a
       stop at the first miss; noise is left out of the search.
     - doc/benchmarks.md (one evaluation at tt, its steps, and eight at
       once); test_stop_early_runs_tt_first_cheapest_bench_first_and_stops_at_the_first_miss,
       test_stop_early_with_every_row_met_runs_every_bench_at_every_corner;
       the [evaluate] benches of the design file leave noise out. The
       smaller default search with the hand sizing in its first population
       belongs to the search and is not built yet.
   * - 50
     - A resumed search offers the same candidates again, judged without a
       corner that was added.
     - medium
     - The checkpoint stores corners, rows, limits, bounds and the
       generator's version, and a changed resume is refused.
     - Not built yet: it belongs to the search.
   * - 51
     - A copy of the sources in each evaluation folder lacks the venv, so
       every post script fails.
     - low
     - The views reach signoff through the [vars] gds and netlists and
       ``-D``, with signoff started from the project's root.
     - test_eight_real_evaluations_at_once_read_back_their_own_sizes (eight
       sizings with distinct switch widths through the real signoff at
       once), test_eight_evaluations_share_no_file,
       test_signoff_runs_from_the_projects_root_with_both_views_and_one_thread.
   * - 52
     - With ``--samples 0`` the locked pedestal row has no figure, so every
       individual would be infeasible.
     - low
     - The evaluation expects the rows with a bench figure and no samples;
       pedestal_every_corner stands for the locked row, which runs with its
       samples in the final check.
     - test_expected_rows_have_a_bench_figure_and_no_samples, and
       test_the_hand_sizing_gives_the_figures_of_a_second_signoff_sim, where
       the expected rows are exactly the rows that signoff judged for the
       four benches. The final check belongs to the search and is not built
       yet.
   * - 73
     - Two evaluations in one folder clobber each other, and every file
       named sizing.toml got the same default folder. The hand sizing, run
       4 s before a second sizing in that folder, came out infeasible (no
       values.csv) and the folder's record held the second's verdict.
     - high
     - The folder is locked through its marker for the whole evaluation,
       and a held folder is refused before anything is removed. The default
       folder follows the sizing file's whole path.
     - test_a_folder_in_use_by_another_evaluation_is_refused_and_kept,
       test_two_sizings_of_one_name_get_their_own_default_folders; the
       reviewer's two-evaluation script, run again on this change: the first
       feasible, the second refused with exit 2.
   * - 74
     - A folder whose path holds a space made every candidate infeasible,
       because signoff puts the netlists path unquoted into the stress
       bench's command line.
     - medium
     - A folder path with any character but letters, digits and
       ``/._-+=,@%:`` is refused before anything runs.
     - test_a_folder_that_a_command_line_would_split_is_refused.
   * - 75
     - With ``--stop-early`` an area miss was found only after every bench
       had run at every corner.
     - medium
     - The floorplan rows are judged right after the views are written,
       before extraction.
     - test_an_area_miss_stops_before_any_simulation (just past and just
       inside the limit, with and without ``--stop-early``).
   * - 76
     - doc/benchmarks.md was missing, and the record could not split the
       cost.
     - medium
     - Each step is recorded with its wall and CPU time (generators,
       extraction, each ``signoff sim``), and the run is written up.
     - doc/benchmarks.md.
   * - 77
     - The design review named no coverage of findings 48 to 52.
     - medium
     - This section.
     - This section.
   * - 78
     - No test ran a stop-early evaluation where every row is met, so
       planted bugs that ran only the first other corner, or only the two
       cheapest benches there, passed.
     - medium
     - A test of the whole order.
     - test_stop_early_with_every_row_met_runs_every_bench_at_every_corner;
       both planted bugs now fail it.
   * - 79
     - Planted bugs that dropped the area check, started signoff outside the
       project's root, counted no CPU time of signoff's children, or left
       ``-D netlists`` out of ``signoff sim`` passed every test. The stale
       values.csv test relied on the stand-in emptying its own output
       folder.
     - medium
     - Tests for each.
     - test_an_area_miss_stops_before_any_simulation,
       test_signoff_runs_from_the_projects_root_with_both_views_and_one_thread,
       test_the_cpu_of_signoffs_children_is_counted; the stand-in of
       test_a_stale_values_file_is_never_read keeps its output folder.
   * - 80
     - Any figure of the block, such as a width, was given the floorplan
       area.
     - low
     - The floorplan gives area_um2, width_um and height_um, each by name,
       and a row of another block figure is refused.
     - test_a_block_figure_that_no_floorplan_gives_is_refused,
       test_the_floorplan_figures_come_from_the_generators_printout.
   * - 81
     - A row with ``corners = ["tt"]`` is judged by signoff at every corner
       it is given, so signoff exits 1 for a miss at ss_hot, and the
       evaluation called a sizing infeasible that meets the configuration.
     - low
     - A miss at any corner explains an exit of 1; the verdict takes each
       row at its own corners.
     - test_a_row_that_names_fewer_corners_is_judged_at_those_alone.
   * - 82
     - Figures of a netlist whose read-back failed were still tabulated.
     - low
     - The genes are read back from every bench run before any figure is
       taken.
     - test_a_simulated_netlist_that_differs_is_refused.
   * - 83
     - A values.csv that is not UTF-8 crashed the evaluation, with no
       record.
     - low
     - The reader refuses it as a table that cannot be read.
     - test_a_values_file_that_is_not_text_is_refused and, in
       tests/cases/test_config.py, test_a_values_file_that_is_not_text_fails.
   * - 84
     - The generators ran inside the evaluation, so an exit or a crash in
       them left no reason and no record.
     - low
     - The netlist and layout generators run as child processes, whose exit
       status and printout are judged; any other crash of the evaluation is
       infeasible with its traceback.
     - test_a_sizing_that_the_generator_refuses_is_infeasible (the real
       generator refuses a design copy),
       test_a_crash_of_the_evaluation_is_infeasible_with_its_traceback.
   * - 85
     - A scale stated for a row whose limit is not 0 was silently ignored.
     - low
     - It is refused.
     - test_a_garbled_evaluate_section_is_refused.
   * - 86
     - Every ``signoff sim`` extracts the block again, so a stop-early
       evaluation at several corners extracts up to nine times.
     - low
     - Not changed. Passing one extracted netlist through the cell's
       ``extracted`` path of the configuration would also stand in CI's
       sign-off, where the extraction must be signoff's own. The cost is
       stated.
     - doc/benchmarks.md, one evaluation at tt.
   * - 87
     - Messages and documents: a folder under /dev/null gave a traceback, a
       sizing that is a folder was called missing, rows of a failed bench
       printed as not run, and doc/evaluate.md gave a wrong output path and
       said tt always runs first.
     - low
     - Clear refusals, "no figure" for a bench that ran without the row,
       and the document as built.
     - test_a_folder_that_cannot_be_made_is_refused_with_a_message,
       test_a_sizing_that_is_a_folder_is_named_so,
       test_the_table_tells_rows_without_a_figure_from_rows_not_run;
       doc/evaluate.md.

Findings on the cost of a bench run (91, 93 to 97)
--------------------------------------------------

Finding 91 of the plan's review and findings 93 to 97 of the review of the
search with capacitance alone concern the cost of CI on two cores and the
evaluation that the search will use. They were answered as the fix column
says, and no limit, corner, row, sample, bench or fault was dropped. Tests
named below are in tests/cases/test_bands.py unless another file is named.
The search, its checkpoint and the rank are not built yet, so the parts of 94
and 95 that belong to them are open, and the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - 91
     - The 18-corner sign-off took 6,687 CPU-s on 60fd770, 56 minutes on 2
       cores, before pytest, the install and the build, while CI must end
       within 60 minutes on a machine of 2 cores.
     - high where CI has 2 cores
     - CI is measured on 8 cores and pinned to 2, with the CPU of every
       stage; .ci/run prints each stage's wall and CPU time. The cuts are
       those of finding 97.
     - ``bash .ci/run`` on clean clones, recorded in doc/benchmarks.md (CI on
       8 cores and on 2): ec06a66 took 57 min 46 s and 57 min 53 s pinned to
       2 cores with three other CI runs on the other six, and ec2e132 took
       40 min 43 s to 41 min 18 s in four such runs, with every corner, row,
       sample and fault of before (the 18 corners, the 11 items of the spec
       check and the three held rows, the ten pedestal samples, both
       faults). .ci/run prints each stage's time.
   * - 93
     - With capacitance alone, stress at sf_hot_3v465_high reads 3.5639 V
       against 3.6114 V with wire resistance, on another device pair, because
       the two extractions give net mid different junctions.
     - high
     - The stress bench and its rows keep wire resistance in the search
       (``--parasitics c`` reaches settling, pedestal and sfdr alone). The
       drawn diffusion settles the junction: neither extraction is right.
       Capacitance alone puts all the n+ of mid (4.55 um2) on mgate_dummy's
       source, where one 0.57 um2 strip is drawn; wire resistance gives that
       source no junction. The sign-off's loss moves stress at
       sf_hot_3v465_high by 7.3 mV (pessimistic) and junction_forward at
       fs_hot_3v465_low by 1.6 mV (optimistic), so stress, junction_forward
       and bot_release stand in signoff/pending as 'tool:' rows. No design
       change was made for it.
     - test_capacitance_alone_reaches_three_benches_and_never_stress (both
       forms of the evaluation); in tests/cases/test_junctions.py,
       test_extracted_junctions_match_the_drawn_diffusion over every net of
       the hand sizing with both extractions, mid a listed miss for each;
       the run with the drawn junction put back (doc/evaluate.md, Junctions
       of net mid).
   * - 94
     - The rank's derivatives with capacitance alone can follow another
       branch than the rc margin, and a base from one extraction with points
       from the other turns their offset into a slope.
     - high
     - evaluation.toml records the extraction of every bench and row, which
       the rank's checkpoint will take over. The rank keeps stress and its
       rows on wire resistance, as the evaluation does.
     - test_capacitance_alone_reaches_three_benches_and_never_stress (the
       record's extractions). The rank and its tests of branches and offsets
       are not built yet (the sensitivity issue).
   * - 95
     - A guard band that proves too small returns the same candidates, and a
       checkpoint without the bands and the extraction resumes against other
       limits.
     - medium
     - lodegrid_sizer.bands.raise_band raises the band of a row at a corner
       to a candidate's own difference, adds the candidate and its genes to
       the band's sizings and writes the design file back; a band can only
       be raised where one was measured, so a corner that joins the search
       corners is measured first.
     - test_a_raised_band_and_its_candidate_are_written_back,
       test_a_band_can_only_be_raised_where_one_was_measured,
       test_a_band_at_a_corner_that_has_none_is_refused. The final check
       that calls it and the checkpoint that stores bands and extractions
       belong to the search, which is not built yet.
   * - 96
     - "Limit less a guard band" loosens a minimum row, a tightened limit as
       the scale gives hold_edge_order a scale of 0.011 ns, and an unsigned
       band takes 13 mV from junction_forward.
     - medium
     - A maximum row is held to max - band and a minimum row to min + band;
       the scale stays the limit or the stated scale; a band is the largest
       difference in the favourable direction and never negative; stress and
       junction_forward take no band, because they always run with wire
       resistance.
     - test_a_band_makes_a_figure_near_its_limit_miss (sfdr 60.1 dB with
       0.17 dB, pedestal_every_corner 4.995 mV with 10 uV, stress 3.626 V
       with 4.6 mV, hold_edge_order 0.005 ns with 11 ps),
       test_a_band_never_changes_a_margins_scale (hold_edge_order 0.030 ns
       keeps +0.038), test_an_evaluation_with_capacitance_alone_holds_the_band,
       test_the_worst_corner_counts_each_corners_own_band,
       test_favourable_is_c_reading_better_than_rc,
       test_a_band_is_the_greatest_favourable_difference_and_never_negative.
   * - 97
     - CI pinned to 2 cores on a clean clone of ec06a66 took 4,885 s, 81
       minutes, against 60.
     - high where CI has 2 cores
     - Step ceilings of 1 ns for the sfdr, noise and settling benches and
       0.5 ns for pedestal, each shown within its tolerance at tt, ss_hot,
       ff_cold and the worst corner of each of its rows; the stress bench
       writes a binary raw file (its ceiling stays 0.2 ns, because every
       larger one moved track_max_top by more than 1 mV); pytest folds and
       workers as doc/benchmarks.md says.
     - The same runs (doc/benchmarks.md, CI on 8 cores and on 2, and Bench
       settings, with the comparison of every printed figure at tt, ss_hot,
       ff_cold and each row's worst corner); test_waves_raw.py for the raw
       reader; tests/cases/test_cpu_report.py for the table of each test
       file's cost.
