Design review
=============

This table holds every finding against the plan, with the case that fails, its severity, the fix and the test
or run that covers it. R1 to R9 come from the first review of the architecture. C1 and C2 come from a second
review of the plan and the specification, and were checked here by the shortest simulation that shows each.
Their fixes change the plan for the test-voltage generator (``doc/tvgen.rst``). That change was given, with the
requirements and the plan only, to one reviewer who had no part in it; its findings are V1 to V9. Their
figures come from the reviewer's own schematic runs (the other 31 bitlines lumped into one, VT fed through
600 ohm, 30 fF a bitline, an assumed 1 um precharge PMOS, no rppd or wire parasitics), which were not kept in
the repository. The generator's pre-study and bench repeat each case on the extracted array. T1 to T11 come
from the review of the thin bitcell turned along the row and of the array around it, given to one reviewer who
had no part in it, with the requirements, the plan and a description of the change; their figures come from the
reviewer's own schematic runs and hand estimates, which were not kept in the repository. D1 to D5 come from the
third review of the plan, after it was amended for the turned array and its periphery; one reviewer who had no
part in the amendment read the requirements, the amended plan and the next work items, ran no simulation, and
worked each case by hand from the plan's own figures. E1 to E5 come from the fourth review, after the plan was
amended to extract the arrays without wire resistance; one reviewer who had no part in the amendment read the
requirements and the amended plan, ran nothing, and worked each case by hand from the plan's figures.
P1 and P2 come from the generator's pre-study (``doc/tvgen.rst``, Pre-study), run on the extracted cell and
array. F1 to F4 come from the fifth review, after the plan was amended for the 64-unit ladder, bitline mode as
built and the screening populations; one reviewer who had no part in the amendment read the amended plan, the
pre-study and the references, ran nothing, and worked each case by hand from the plan's and the kit's figures.
A row whose test belongs to a part that is not built yet stays open and says so; its item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 25 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - Bitline mode with the test switches holding VT during a read: each accessed column draws 70 to 100 uA
       against a ladder current near 0.94 mA, so VT sagged to 350 to 424 mV at code 0 and the codes barely
       differed. A bench with all word lines low saw no error.
     - high
     - The NMOS test switches precharge the bitlines to VT under TPCH with the PMOS precharge off; TPCH falls
       before the word line rises, so the bitlines float from VT during the read.
     - The PMOS precharge and equaliser are built and sit off under PCH_B high (``doc/periphery.rst``); the
       NMOS test switches and the tvgen bench on brl_array16 are not built yet. C1 adds to this row.
     - open
   * - R2
     - An operating point of the array found every cell at q = qb; at ff_hot each such cell drew about 10 uA
       and VDDC fell to 545 mV at code 7.
     - high
     - The tvgen deck sets every cell by .nodeset, prints held_cells, and its code_error measure fails when a
       cell has collapsed. The edge dummy has qb tied to VDDC, so it holds one state with no .nodeset.
     - The tvgen bench, not built yet. For the dummy,
       ``tests/test_cells.py::test_dummy_holds_one_state_without_nodeset`` (operating point at tt and ff_hot).

     - open
   * - R3
     - A thin cell's n-well stripe is isolated between p-wells, so the strap's n-well ties never reach its
       pull-ups and LU.a flags every one.
     - high
     - The n-well runs unbroken along the row. The thin cell is drawn with its bitlines along the row, so its
       n-well is one band across the middle of the cell from edge to edge, and the straps at the ends of the
       row tie it. Drawn across the row, the same cell's stripe fails LU.a and NW.b1 in ``signoff``'s row
       model (small case in ``tests/cases/row_model``, ``doc/bitcell.rst``).
     - ``signoff`` drc of brl_bitcell placed between two brl_strap, with the kit's extra deck (LU.a): pass.
       ``tests/test_cells.py::test_well_runs_edge_to_edge``. ``signoff run`` on commit 4269285: the extra deck
       finds no LU.a error in brl_bitcell or brl_dummy between straps, brl_array8 or brl_array16
       (``doc/array.rst``).
     - closed
   * - R4
     - A fault entry without a build step keeps the unpatched GDS, so the narrowed pull-down read 188 mV (no
       catch) or LVS broke.
     - high
     - Every [[fault]] entry has build = "make views". The bitcell generator takes each device's width apart,
       so a patch changes one number in the generator and one line of the schematic.
     - ``[[fault]]`` narrowed_pulldown and widened_pullup in ``signoff/botrell.toml``, each with build =
       "make views". ``signoff run`` on commit 4269285 caught both on the rebuilt copy of the thin cell: read
       SNM 94.7 mV at ff_hot, write trip 58 mV at ff_hot (``doc/bitcell.rst``, Faults).
     - closed for the cell faults
   * - R5
     - The write trip swept from BL only missed a widened pull-up over qb (364 to 468 mV, nominal).
     - high
     - The cell bench sweeps from both bitlines and prints the smaller trip; its tests hold unequal sides in
       both orders.
     - ``tests/test_cell_bench.py``: ``test_weaker_side_and_larger_leakage_in_both_orders`` (sides unequal in
       both orders), ``test_pull_up_over_qb_is_caught_from_blb`` (this case on the schematic at tt: 409 mV
       from BL, 167 mV from BLB, 167 mV printed), ``test_write_trip_against_slow_transient``. Fault
       widened_pullup caught by spec:write_trip.
     - closed
   * - R6
     - 16 read cycles of 2.5 ns on an 18 x 18 schematic array took 206 s at tt; a 64-cycle pattern at five
       corners overruns the 20 minutes given to benches.
     - medium
     - At most 36 cycles of at most 2.5 ns (E2) with a 100 ps step limit, timed once on the extracted array at tt
       before other corners are added.
     - ``benches/pattern.sp``: 36 cycles of 2.5 ns with a 50 ps step limit, timed alone at tt first (163.9 s wall
       in an earlier try, 130.1 s on a clean clone of 09ced9b); in ``.ci/run`` of 09ced9b five corners took
       135 to 142 s of ngspice each side by side and the whole run 7.2 minutes, about 12 on two cores (est.)
       (``doc/ci.rst``).
     - closed
   * - R7
     - Capacitance-only extraction counts the generator's feed metal as 0 ohm, while each ohm moves an end tap
       by about 0.7 mV.
     - medium
     - First both arrays and brl_tvgen were put on parasitics = "rc". The fourth review (E1 to E4) moved the
       arrays back to "c" for the bench budget: the ladder's feeds are drawn inside brl_tvgen to pins of their
       own, brl_tvgen is signed off alone on "rc", and the arrays' benches are compared with "rc" runs of
       ``signoff/rc.toml``.
     - The comparison of "c" and "rc" in ``doc/array.rst`` (Extraction). brl_tvgen on "rc" in
       ``signoff/common.toml`` with its block bench, and the feeds' resistance on its extraction
       (``doc/tvgen.rst``, Block bench and Feeds; ``tests/test_feeds.py``).
     - closed
   * - R8
     - The enable switch at 0.3 % of the ladder moves taps by 2.0 to 4.0 mV, not 1 mV, and rppd mismatch gave
       2.9 mV at 3 sigma against 2 mV budgeted.
     - low
     - The switch is budgeted at ss_hot with bcs resistors, units are at least 1 um long, the mismatch term is
       3 mV and is shown by a seeded study.
     - ``doc/tvgen.rst``, Design and Mismatch study: 720 um enable switch, 1.10 ohm at ss_hot by the sizing run
       (+0.77 mV at tap 14, bottom unit not trimmed); 0.5 um units at 1.35 mV 3 sigma at the worst tap
       (``python -m botrell.studies.ladder`` on 6ba996f; ``tests/test_ladder.py``), the 0.5 um unit being allowed
       by F2.
     - closed
   * - R9
     - With both bitlines low a nominal cell collapsed to q = qb and settled by mismatch; the two lowest codes
       of the first window stressed the cell alike.
     - medium
     - A sample fails on a wrong normal read or on ``|q - qb|`` under a tenth of VDDC as the word line falls; both
       polarities are screened and the window moved up to taps 26 to 19.
     - The screening study, not built yet.
     - open
   * - C1
     - Bitline mode, code error read at the end of the test precharge, before the switches open. A 2 um NMOS
       test switch on a 30 fF bitline, TPCH high for 5 ns and falling in 100 ps: the floating bitline ends
       46.1 to 50.1 mV below VT at every corner and at codes 0 and 7, while the DC bench reads 0.0 mV. The
       review had estimated about 20 mV; the model's gate overlap is about 0.6 fF per um of width (1.14 fF at
       0 V), and a hand estimate of overlap charge over the swing after turn-off, plus half the channel charge,
       gives 41 mV for a slow edge and 48 mV for an edge faster than the switch (130 ps). Settling to 1 mV took
       2.05 ns at ss_cold, code 0.
     - high
     - The code error of bitline mode is measured in a transient at the point of use, on every floating bitline
       just before the word line rises, after a stated test precharge; the limit stays 10 mV. The generator and
       switches must then cancel or absorb the turn-off step (doc/tvgen.rst).
     - Run ``python -m botrell.studies.review_cases --out build/review_cases --jobs 4`` (schematic switch,
       runs ``switch_*`` and ``overlap_tt_*``). ``python -m botrell.studies.bitline_mode`` on the extracted
       array (``doc/tvgen.rst``, Test switches): brl_vtswitch leaves at most +1.40 mV of residue and drift at
       the word line's rise. The tvgen bench, not built yet; pending row ``plan:review:bitline_turn_off``.
     - open until the tvgen bench
   * - C2
     - Cell-supply mode at the lowest code, VDDC at 712.5 mV with one word line and both bitlines at 1.2 V. The
       nominal schematic cell fails the held test (``|q - qb|`` above half of VDDC) at ss_cold (q = qb = 551 mV) and
       at ss_hot (341.6 mV against 356.2 mV), and at 702.5 mV as well. Stepping down from 1.2 V, the held state
       ends at 770 mV at ss_cold, 735 mV at ss_hot and 695 mV at ff_hot; at tt and ff_cold the pass gates hold
       ``|q - qb|`` above half of VDDC down to 400 mV, so the test does not see the supply there.
     - high
     - Before the taps are fixed, the pre-study runs the tvgen load condition on the extracted cell at all five
       corners and places the cell-supply window so that nominal cells pass the held test 10 mV below its
       lowest target. The held test also checks that q stays above qb for a stored '1'.
     - Same run, runs ``cell_*``. The generator's pre-study (``doc/tvgen.rst``, Pre-study): the extracted
       cell holds down to 777.5 mV at ss_cold, 765 at ss_hot, 747.5 at tt, 720 at ff_cold and 722.5 at ff_hot
       (worst of both states, bitlines at VDD and 80 mV above it), so the window moved to taps 28 to 21, lowest
       target 787.5 mV.
     - closed
   * - V1
     - The 10 mV budget is spent in full, and the turn-off step has no line in it: -31 to -52 mV with the plain
       2 um switch; a half-size dummy on the complement of TPCH left -0.7 mV (ss_cold, code 0) to -15 mV
       (ff_hot, code 7), a residue that changes with the code.
     - high
     - A budget per mode; in bitline mode the load term gives way to settling (1 mV) and turn-off residue with
       drift (3.5 mV together). Five switch designs were compared on the extracted array at 8 codes and 5
       corners. The complementary pair left -2.0 to -6.7 mV and the half-size dummy up to -4.0 mV. A dummy of
       0.6 of the switch (0.15 um against 0.25 um) matched the share of channel charge that reaches the
       bitline and left +2.2 to -0.6 mV as kit devices. Drawn, with VT shielded by VSS and the switch widened
       to 0.35 um for the layout's own coupling, brl_vtswitch leaves +1.40 to -1.35 mV on the extracted array.
     - ``python -m botrell.studies.bitline_mode`` (``doc/tvgen.rst``, Test switches). The generator's own
       terms wait for the generator and the tvgen bench.
     - closed for the switch, open for the generator
   * - V2
     - A slower TPCH edge hardly helps: with an ideal source, tt code 7 went from -42 to -25 mV with a 5 ns fall
       and ss_cold code 0 from -38 to -36 mV; through 600 ohm a 2 ns fall gave -43 mV.
     - medium
     - Dropped as a fix unless a simulation on the extracted array shows it.
     - ``doc/tvgen.rst``.
     - closed in the text
   * - V3
     - The 2.05 ns of C1 is one switch on an ideal source. With 32 bitlines on 600 ohm, VT rose to 0.94 V and
       code 0 took 8.9 ns at ss_cold (7.1 ns at tt, 6.2 ns at ff_hot); 637.5 mV took 34 ns at ss_cold and
       750 mV was 0.46 V short after 60 ns.
     - medium
     - The precharge time comes from the extracted array; the bench checks settling at every code and corner;
       the bitline window stays near or below 600 mV unless the switch passes more.
     - The switch study: with brl_vtswitch on all 32 bitlines and VT through 600 ohm, code 0 (525 mV) needs
       about 23 ns at ss_cold to come within 1 mV, so TPCH stays high for 25 ns (``doc/tvgen.rst``). The tvgen
       bench, not built yet.
     - closed for the switch, open for the bench
   * - V4
     - The bench sequence was not defined: gap from PCH_B to TPCH, TPCH edge and source, where the complement
       comes from, the sample instant, which word line and background, which bitlines, when held_cells is judged.
     - medium
     - Each step of the sequence stated in ``doc/tvgen.rst``; the TPCH-to-word-line gap goes into the datasheet
       as a timing rule.
     - ``doc/tvgen.rst`` now states each step with the switch study's figures: 0.2 ns from PCH_B to TPCH,
       25 ns of test precharge, TPCH_B within 100 ps of TPCH, the sample and the word line 1 ns after TPCH
       falls through 10 %. The tvgen bench, not built yet.
     - open until the tvgen bench
   * - V5
     - The plan still names the end of the test precharge with word lines low as the point of use, and lists the
       tvgen bench as DC.
     - medium
     - ``doc/tvgen.rst`` states that it holds over the plan's text for bitline mode; the plan lies outside this
       repository.
     - ``doc/tvgen.rst``.
     - closed in the text
   * - V6
     - 8 codes at 5 corners of about 12 ns each is about 480 ns of simulation, 6 to 36 CPU minutes at the plan's
       rates, and the opened-tap fault runs it again.
     - medium
     - One transient per corner steps through the codes with PCH_B restoring the bitlines in between; timed on
       the extracted array at tt first, and the CI budget redone.
     - The switch study's 25 ns of test precharge make about 210 ns of simulation a corner. The tvgen bench
       and ``doc/ci.rst``, not built yet.
     - open
   * - V7
     - The held rule needs a lowest target near 780 mV (window of taps 28 to 21), while at tt offset cells of 30,
       60 and 100 mV flipped at 785, 810 and 845 mV, so only about three codes sort weak cells at tt.
     - high
     - The pre-study chooses and records one of: accept the loss and restate the span, screen at ss_cold as
       well, or a finer ladder under a review of its own.
     - The pre-study (``doc/tvgen.rst``, Pre-study) found the extracted cell's flip points at tt at 787.5, 812.5
       and 845 mV with a 20 ns test read, a span of 2 codes in taps 28 to 21 (0 at ss_cold, 3 at ff_hot). The
       loss is accepted and the span stated; ss_cold gives no span in this mode and a finer ladder was not
       taken.
     - closed
   * - V8
     - The window can move once, and the held margin is small (about 12 mV at ss_cold); a later change of the
       bitcell's sizes could break code_error with no move left.
     - medium
     - One pre-study run gives both the flip points and the held limit; sizes are fixed before the taps, and a
       later sizing change reruns the held test.
     - The pre-study: on the extracted cell the margin is 0.0 mV at ss_cold (held at 777.5 mV, lost at 775 mV).
       The taps are fixed; a sizing change reruns ``python -m botrell.studies.windows``.
     - closed
   * - V9
     - Below collapse at ss_cold the operating point settles at q = 0.68 V and qb = 0.41 V, held above VDDC by
       the pass gates; at 540 mV and below ``|q - qb|`` = 0.27 V passes both the magnitude and the polarity test.
     - low
     - A cell is held when its low node is below half of VDDC and its high node above it, in the stored
       polarity.
     - The pre-study's held test uses this rule (``held_limit`` of the sizing study). The tvgen bench, not
       built yet.
     - open
   * - T1
     - The first sizes of the thin cell (PD 0.40, PG 0.35, beta 1.14) lose a nominal cell in cell-supply mode
       (word line and bitlines at 1.2 V, VDDC lowered) below 822.5 mV at ss_cold and 870 mV at ff_hot, so every
       window the plan allows fails the held test.
     - high
     - PD 0.60, PG 0.30 (beta 2): held down to 775 mV at ss_cold, 765 at ss_hot and 730 at ff_hot on the
       schematic, against 770, 732.5 and 692.5 mV for the issue-3 cell. The sizing study now requires every
       pair it picks to be held at 777.5 mV, 10 mV under the lowest target of taps 28 to 21, at every corner.
     - ``python -m botrell.studies.cell_sizing`` (``doc/bitcell.rst``, Sizing). The generator's pre-study
       repeats it on the extracted cell: held down to 777.5 mV at ss_cold (``doc/tvgen.rst``, Pre-study).
     - closed
   * - T2
     - With the same first sizes each cell on the asserted word line draws 0.66 to 1.2 uA from VDDC at ff_hot,
       so the array load through 600 ohm is 7.2 to 12.4 mV against 4.5 mV budgeted.
     - high
     - The sizes of T1: 2.7 to 4.2 mV over the window at ff_hot. The sizing study requires at most 4.5 mV at
       every target of taps 28 to 21.
     - The sizing study; the tvgen bench, not built yet.
     - closed for the sizes
   * - T3
     - Precharge and equaliser cells on the dummy bit columns, whose BL is tied to VDDC and BLB to VSS, would
       join VDD to VSS while PCH_B is low and pull VT by up to 278 mV.
     - high
     - The periphery goes on the core bit columns only; the dummy bit columns get no periphery cell and no
       filler, keep their ties in the straps and are no array pins (``doc/periphery.rst``, Place in the arrays).
     - ``tests/test_compiler.py::test_periphery_on_every_core_bit_column`` (no periphery cell on a dummy bit
       column, one of each on every core bit column); ``signoff`` lvs of both arrays.
     - closed
   * - T4
     - A bitline of the turned array is about 9 fF (12 fF with the periphery), not the 30 fF of C1, so the 2 um
       test switch would leave 93 to 144 mV and leakage would drift the floating bitline by 1.15 to 1.5 mV/ns at
       ff_hot against 0.5 mV budgeted.
     - high
     - The bitline-mode budget, the switch and the sample time are redone against the extracted bitline; a
       fixed load of about 20 fF a bitline in the periphery column is one way (split time stays near 50 ps).
     - The bench ``bitline`` (``signoff/bitline.toml``) measured BL[15] of the extracted brl_array16 with its
       periphery at 18.2 fF at tt, more than the 12 fF assumed; the same hand estimate scaled to 18.2 fF gives
       a turn-off step of about 60 to 70 mV, still far over its budget. The switch study redid the budget on
       the extracted bitline (about 18.6 fF at 262.5 mV): a minimum NMOS leaves -6.8 to -11.6 mV and
       brl_vtswitch at most +1.40 mV, with no added load. The tvgen bench, not built yet; pending row
       ``plan:review:bitline_turn_off``.
     - open until the tvgen bench
   * - T5
     - The fault predictions of the plan no longer held for the first sizes (narrowed pull-down caught at one
       corner by 16 mV, widened pull-up by 4 to 14 mV), and a 1.0 um pull-up was taken not to fit the cell.
     - medium
     - The generator makes the p band as tall as the widest pull-up, so the patched cell grows. With PD 0.60
       and PG 0.30 both faults are caught with room (``doc/bitcell.rst``, Faults).
     - ``signoff run`` faults check.
     - closed
   * - T6
     - The edge contacts that a bitcell shares with its neighbour meet the strap at every strap column and in
       the row model, so a substrate tie near the BL half diffusion would short BL to VSS.
     - medium
     - The strap keeps its ties 0.36 um from each edge and covers the p-channel half contacts with pSD.
     - ``signoff`` drc of the bitcell and the dummy between straps and of both arrays.
     - closed
   * - T7
     - The two VSS and two VDDC lines of a cell were joined only in the straps, so a lone cell extracts two
       nets of each.
     - medium
     - A Metal2 jumper joins the two VDDC lines and a Metal3 line on the cell's edge the two VSS lines, so the
       cells pass LVS without ``joined``.
     - ``signoff`` lvs of brl_bitcell and brl_dummy.
     - closed
   * - T8
     - After power-up the first access writes the edge cells of a dummy bit column; in cell-supply mode that
       charge comes from VT, a dip of about 7 to 15 mV.
     - low
     - The benches set the edge cells to q = 1 by .nodeset, and the datasheet asks for each word line to be
       raised once in normal mode before a test read.
     - The tvgen bench and the screening study, not built yet.
     - open
   * - T9
     - The array sizes of the change did not follow from the grid.
     - low
     - They include the margin on each side, 0.5 um at the time and 1.545 um since the guard ring, which
       ``doc/array.rst`` states.
     - ``doc/array.rst``.
     - closed in the text
   * - T10
     - The generator's outputs can no longer run into the array on Metal3, the periphery's n-wells need 1.8 um
       from the end strap's n-well (NW.b1), and a periphery at the left end would meet the BL pins.
     - low
     - The periphery column goes at the right end of the bitlines and VT runs on Metal3 along the column. The
       generator was first put at the upper end beside the Metal4 VDDC rail; D1 moves it to the lower end.
     - The periphery column stands at the right end, 1.8 um from the end strap (``doc/periphery.rst``):
       ``signoff`` drc of both arrays and ``tests/test_compiler.py::test_periphery_well_clears_the_strap_well``.
       VT on Metal3 and the generator's placement, not built yet.
     - closed for the periphery, open for VT
   * - T11
     - Lines of the plan contradict the change (a thin cell "is not used", the sizing table, a 30 fF bitline,
       the periphery row).
     - low
     - The plan lies outside the repository; ``doc/bitcell.rst`` and ``doc/array.rst`` hold the change.
     - ``doc/bitcell.rst``, ``doc/array.rst``.
     - closed in the text
   * - D1
     - Bitline mode at code 7 (262.5 mV) at ff_hot, with the generator at the upper end beside the VDDC rail and
       the only VSS pin on the lower rail about 80 um away: about 1 mA of ladder current through 3 to 5 ohm of
       strap lines and ring lifts the ladder's bottom by 3 to 5 mV and tap 7 by 2.3 to 3.9 mV, against 0.5 mV
       budgeted for the feeds.
     - high
     - The generator stands at the lower end of the periphery column beside the VSS rail. The ladder is fed
       from VDD and returned to the VSS pin on lines of its own that no array current shares, and the extracted
       feed resistances go into the budget.
     - The generator's placement in the arrays (issue 26) and the tvgen bench, not built yet; pending rows
       ``plan:cell:brl_tvgen`` and ``botrell:spec:code_error``.
     - open
   * - D2
     - Bitline mode at ff_hot, any code: 1.5 mV/ns of leakage on a 9 to 12 fF bitline gives 1.5 mV of drift at
       the earliest allowed sample (1 ns after TPCH falls) against 0.5 mV budgeted, and even 20 fF of load leaves
       0.56 mV.
     - medium
     - Turn-off residue and drift share 3.5 mV, measured at the word line's rise after a stated delay. The switch
       cell must add a fixed load of at least 36 fF a bitline, cut the leakage into the bitline, or hold VT
       with a buffer (the last under a review of its own).
     - The switch study measured the drift from 0.5 ns after TPCH falls to the word line's rise: at most
       0.23 mV with brl_vtswitch at ff_hot (0.41 mV with q = 0 in every cell). The off switch holds the bitline toward VT against the
       precharge device's leakage, so no load, leakage cut or buffer was needed (``doc/tvgen.rst``, Test
       switches). The tvgen bench, not built yet; pending row ``plan:review:bitline_turn_off``.
     - closed for the switch, open for the bench
   * - D3
     - The switch was to be designed before its taps were fixed, so a moved bitline window's top code at ss_cold
       would first be seen in the array's tvgen bench, after the pattern test and the generator are signed
       off; settling and residue change strongly with the tap (V1, V3).
     - medium
     - The windows are fixed first, from flip points taken with a testbench switch that opens without residue,
       at the bare bitline and with 40 fF more. The switch is then designed for the fixed taps, and the
       precharge is sized for up to 40 fF more on each bitline.
     - The precharge is sized for 40 fF more on each bitline: the ``precharge`` bench and its goal of 1 ns at
       every corner (``doc/periphery.rst``). The pre-study fixed the cell-supply window and found no bitline
       window that sorts cells (row P1). The test switches were then designed for the kept bitline window
       (taps 14 to 7) at its eight codes and five corners (``doc/tvgen.rst``, Test switches).
     - closed
   * - D4
     - ``signoff`` probes only nets labelled in the top cell under a layout fault, so a tvgen deck that sets and
       reads q and qb of 324 cells cannot run in the opened-ladder-tap copy, and that fault could never be
       caught.
     - high
     - The tvgen deck is one transient on the array's ports: it writes a checkerboard through the bitlines,
       steps both modes, reads the array back and compares the VDDC current with a held array's. Figures of
       inner nets are extras that no measure uses.
     - The tvgen bench and the fault ``opened_ladder_tap``, not built yet; pending row
       ``plan:fault:opened_ladder_tap``.
     - open
   * - D5
     - The narrowed pull-down run: ``signoff`` copies the project, ``.venv`` included, and an editable install
       there points back at the unpatched clone, so the copy draws PD at 0.60 um beside a schematic at 0.15 um
       and the fault is not caught.
     - high
     - ``make`` keeps third-party packages only in ``.venv`` inside the clone (``python -m
       botrell.requirements`` lists them from ``pyproject.toml``) and runs botrell from ``src/`` of the tree it
       starts in. ``.ci/run`` installs nothing into the machine's Python.
     - ``tests/test_build_copy.py::test_patched_copy_builds_its_own_sources``: a copy of the tree with its
       ``.venv``, the narrowed_pulldown patch applied and ``make views`` run there; botrell is not found in the
       environment alone, resolves inside the copy with ``PYTHONPATH=src``, and the copy's GDS holds a third
       0.15 um channel that this tree's does not. ``signoff run`` faults check (narrowed_pulldown caught).
     - closed
   * - E1
     - The code error judged in CI had no metal resistance: 2 ohm of the block's own feed gives 1.5 mV against
       the 0.5 mV feed term, and 3 to 5 ohm of array VSS lifts tap 7 by 2.3 to 3.9 mV. With the arrays on "c"
       and no bench on brl_tvgen, CI sees neither.
     - high
     - brl_tvgen is signed off alone on "rc" with a bench of its own that draws the plan's worst load (7.4 uA)
       from VT, under a project row of 7 mV (the 10 mV row less the 3 mV mismatch term), and its ladder feeds
       are drawn inside the block to pins of their own.
     - Project rows ``tvgen_block_error`` (3.989 mV worst, ss_cold) and ``tvgen_block_step`` on brl_tvgen's
       "rc" extraction, ``benches/tvgen_block.sp`` with 7.4 uA from VDDC (``make signoff`` on 6ba996f;
       ``tests/test_tvgen_block.py``); feeds of 0.60 ohm (VDDT) and 0.49 ohm (VSST and the enable's drains) beyond
       a unit's own end, -0.32 mV at tap 49 and +0.24 mV at tap 14 (``doc/tvgen.rst``, Feeds). The array's 3 to
       5 ohm of VSS is gone with the pins of E5.
     - closed
   * - E2
     - The bench slot was budgeted on a 36 ns pattern bench while the plan allowed 180 ns: at 1.5 to 2.9 s for
       each simulated ns on "c", 180 ns is 22 to 44 CPU minutes over five corners, with the tvgen bench and its
       fault run on top, against 20 minutes on two cores.
     - medium
     - Pattern cycles of at most 2.5 ns (90 ns in all), and the budget table redone from measured step times,
       kit LVS included.
     - ``doc/ci.rst``: every step of one clean-clone ``.ci/run`` measured, with a 90 ns stand-in of the column
       deck's sequence timed at tt and ss_hot as the basis of the pattern and tvgen rows. The pattern bench, built
       with 36 cycles of 2.5 ns, measured 1.8 to 2.1 s a simulated ns, about 15 processor minutes over five
       corners against 18 budgeted (``doc/ci.rst``, Long benches).
     - closed
   * - E3
     - A 5 % comparison is the wrong test for the code error: "c" at 9.6 mV and "rc" at 10.05 mV differ by 4.7
       %, so the figure would stay on "c" while the layout misses 10 mV, and the feed effect depends on mode and
       tap, so one corner cannot stand for all.
     - high
     - The code error is compared code by code, in both modes, at five corners, in mV, and the excess over "c"
       must fit the 0.5 mV feed term; a project row holds the array's figure to 6.5 mV. Split and precharge
       times stay on "c" only if the "rc" figure also meets its limit.
     - Split and precharge: the comparison in ``doc/array.rst`` (Extraction), where every "rc" figure also meets
       its limit. The code error: the generator in the arrays (issue 34) with ``signoff/rc.toml``, not built
       yet; pending row ``botrell:spec:code_error``.
     - open
   * - E4
     - Parasitics are set per cell, so sending one figure back to "rc" puts every array bench on "rc": the
       tvgen and pattern benches at 49 s for each simulated ns need about 20 CPU hours, and each run passes
       ``signoff``'s 30-minute allowance.
     - medium
     - A figure that fails the comparison is a budget change with a review of its own, not a fallback.
     - The comparison in ``doc/array.rst`` (Extraction): before the test switches, split and precharge times
       agreed within 5 % at every corner and met their limits on "rc"; the "rc" column bench took 263 to 282 s a
       corner against 19 to 22 s (``doc/ci.rst``). Since the switches, "c" is up to 5.6 % slower in split time
       (ss_hot) and the pattern's ``split_min_mv`` 7.8 % lower (237.98 against 258.17 mV at ss_hot, errors 0 on
       both), because ``signoff``'s "c" extraction gives each bitline's tied TPCH_B dummy the bitline's whole
       diffusion again; with that junction set to the switch cell's own, the pattern agrees within 0.1 %. The
       pattern bench took 2754 s on "rc" at ss_hot. The arrays stay on "c", whose extra junction lowers the splits
       and lengthens the precharge, the safe side of the split-time, precharge and pattern rows; no budget change
       was made or reviewed. Pending row ``plan:review:c_extraction``.
     - open
   * - E5
     - The ladder shared the array's VDD and VSS pins: a chip that joins VSS at the upper rail returns the
       ladder's 1 mA through array straps, 2.3 to 3.9 mV at tap 7, which no bench sees because every bench
       drives a supply net from one node.
     - medium
     - Pins VDDT and VSST of the ladder's own, joined to VDD and VSS outside the array; VSST has no substrate
       tie, and the enable switch's body is on VSS.
     - brl_tvgen has VDDT (Metal4) and VSST (Metal3) on its lower edge, feeding only the ladder, no p+ tie on
       VSST and every NMOS body on VSS (``tests/test_tvgen_cell.py``; LVS against ``cells/brl_tvgen.spice``). The
       array's pins wait for the generator in the arrays; pending row ``botrell:spec:code_error``.
     - open
   * - P1
     - Bitline mode sorts no weak cell. With the bitlines precharged to VT and floating through the test read,
       no cell with 0 to 100 mV of pull-down offset fails at any VT from 750 mV to 0 V, at any corner, with the
       extracted bitline (about 18 fF) or with 40 fF or 150 fF more. With 400 fF more every cell fails; the
       offsets spread out only at ff_hot, and the nominal cell fails from 250 mV at ss_hot, so a window that
       nominal cells pass sorts one code at most. Holding VT through the read makes every cell fail between
       300 and 400 mV with at most 37.5 mV between the nominal and the 100 mV cell, one tap of the 32-unit
       ladder.
     - high
     - The plan's decision: bitline mode stays as built. The specification's code_error row covers the eight
       codes of both modes and the mode is the reference's second method, so the generator delivers both, the
       screening study sweeps both and prints what each finds, and bitline mode's result is a finding of that
       study, not a defect to be tuned away. The bitline window stays on the first pre-study's targets, every
       second tap from 28 to 14 of 64.
     - ``python -m botrell.studies.windows`` (``doc/tvgen.rst``, Pre-study, Bitline mode, run on 488defd); the
       screening study (pending row ``plan:study:screening``) reports the mode's result.
     - closed
   * - P2
     - A flip point depends on the length of the test read. At tt the 30 mV cell fails at 630 mV with a 2 ns
       read and at 785 mV with 10 ns or more; at ss_cold no cell with up to 60 mV of offset fails a read of
       20 ns at any VDDC down to 600 mV, and with 50 ns the 60 mV cell fails only from 630 mV.
     - medium
     - The test read of cell-supply mode is 20 ns, by which the flip points at tt and ff_hot have stopped
       moving; ss_cold is not a screening corner in this mode. The screening study takes the same read.
     - ``doc/tvgen.rst``, Pre-study, Length of the test read.
     - closed
   * - F1
     - The cell-supply test read was written with floating bitlines while every flip point came from bitlines
       held at VDD: an 18.6 fF bitline falls by 1 V in under 1 ns at 20 uA, and with a 1 ns stress at tt the
       30 and 60 mV cells fail nowhere above 600 mV and the 100 mV cell at 740 mV, a span of 0 at tt.
     - high
     - PCH_B stays low through the 20 ns test read, so the precharge and equaliser hold the bitlines from VDD,
       and VDDC returns to VDD before PCH_B rises. The flip points and the held limit were taken again on that
       hold path (extracted bitcell, brl_precharge and brl_equaliser, 20.66 fF a bitline) and the window placed
       again by the held rule: taps 49 to 42 of 64, worst held limit 775.0 mV at ss_cold, span 3, 0, 4, 3 and 5
       codes. A grid run of the extracted brl_array16 with its own precharge gives the single cell's flip point.
     - ``python -m botrell.studies.windows`` on 9033c4b (``doc/tvgen.rst``, Pre-study);
       ``tests/test_windows.py`` (the deck's hold path and sequence, a missing precharge netlist refused, the
       array check failing 12.5 mV away or without a flip). The generator's tvgen bench applies the sequence on
       the array (pending row ``botrell:spec:code_error``).
     - closed
   * - F2
     - The 64-unit ladder was sized without the rppd heads: a 13 um by 1 um unit is 20.0 ohm of body and
       5.4 ohm of heads, so the ladder alone takes 395 to 431 ohm of the 600 ohm Thevenin limit at wcs and
       leaves 170 to 205 ohm for the transmission gate at ss_cold; a true 20 ohm unit at 1 um is 16.5 um wide.
     - high
     - The unit is sized with its heads; a 0.5 um unit is allowed once the seeded mismatch study confirms it
       inside the 3 mV term; the multiplexer gets what the ladder leaves; the block stands below the periphery
       column with its outline and area in its datasheet.
     - The unit of 10 um by 0.5 um is 19.99 ohm with its heads (1.279 kohm in all), the mismatch study confirms
       it at 1.35 mV 3 sigma, and the 20-finger transmission gates keep the extracted block's output resistance
       at 584.8 ohm (cell-supply code 7) and 543.1 ohm (bitline code 0) at ss_cold; outline 72.53 by 105.035 um
       (``doc/tvgen.rst``, Design, Block bench, Mismatch study).
     - closed
   * - F3
     - Plain Monte Carlo cannot reach the codes that the finer ladder adds: with a pull-down threshold sigma near
       14 mV the cells that first fail at codes 7, 6 and 4 at tt are about 2, 4 and 7 sigma out, so 40 samples
       give no failure at codes 0 to 5, no spread for a correlation and no escape by construction.
     - high
     - A plain population of at least 500 samples for real-population figures and a widened population with
       likelihood-ratio weights and at least ten failing samples at every code; Spearman with mid-ranks and
       Kendall's tau-b with the passing samples as one tied group; escapes as rank inversions at each code;
       confidence intervals on every figure.
     - The screening study (issue 41), not built yet; pending row ``plan:study:screening``.
     - open
   * - F4
     - The bitline-mode sweep was a known null and its comparison with the reference's chapter 4 neither the
       chapter's figure nor fair: every sample passes, the array's samples would not carry the bitcell's draw,
       the switches' residue would be counted twice, and the scaled bitline voltages lie outside the built
       window.
     - medium
     - Bitline mode is swept on the widened population's weakest samples with their parameters carried into the
       array and the switches charged from VT; the chapter's figure is computed in its own form on the plain
       population, with r, r squared and confidence intervals, as an agreement that gates nothing.
     - The screening study (issue 41), not built yet; pending row ``plan:study:screening``.
     - open
