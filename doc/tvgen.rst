Test-voltage generator
======================

``brl_tvgen`` makes the test voltage VT from a ladder of 64 equal rppd units between VDDT and an NMOS enable
switch at VSST. For each of the two modes a 3-bit decoder turns on one of eight transmission gates, which puts the
tap of the code onto VT. In cell-supply mode a PMOS header takes VDDC off VDD and a PMOS switch joins VDDC to VT.
The ladder is switched on only while TEST is high. The block is signed off alone, with wire resistance ("rc"),
on its own bench and two project rows (Block bench). Its place in the arrays and the tvgen bench on the array
come later. The page also holds the bitline-mode test switches (``brl_vtswitch``, Test switches) and the rules
carried from the design review (rows C1, C2, V1 to V9, P1, P2 and F1 to F4 of ``doc/design_review.rst``). Where
it differs from the plan's text on bitline mode, which still names the end of the test precharge with all word
lines low as the point of use and lists the tvgen bench as DC, this page holds.

.. image:: tvgen.png

Ports
-----

=========  =========  ======  ==========  ==================================================================
Port       Direction  Metal   Edge        Function
=========  =========  ======  ==========  ==================================================================
CODE[2:0]  input      Metal3  upper       code, 0 is the highest target of each mode
TEST       input      Metal3  upper       high: ladder on and the code's gate on; low: ladder off, VT
                                          floating, VDDC on VDD
MODE       input      Metal3  upper       0 cell-supply mode, 1 bitline mode
VT         inout      Metal3  upper       test voltage
VDDC       inout      Metal3  upper       cell supply: VDD through the header, or VT in cell-supply mode
VDD        inout      Metal3  upper       supply of the logic, the header and the n-wells
VDDT       inout      Metal4  lower       top of the ladder, nothing else; joined to VDD outside the array
VSST       inout      Metal3  lower       source of the enable switch, nothing else; no substrate tie;
                                          joined to VSS outside the array
VSS        inout      Metal1  guard ring  ground and substrate; every body of an NMOS, the enable switch's
                                          too
=========  =========  ======  ==========  ==================================================================

In cell-supply mode (TEST 1, MODE 0) VDDC follows VT. In bitline mode (TEST 1, MODE 1) and with TEST low, VDDC is on
VDD and the VDDC switch is off. With TEST low every transmission gate and the enable switch are off, so the ladder
floats near VDDT and draws only the enable switch's leakage, which is largest at ff_hot.

Code table
----------

Each target is the ladder's ideal ratio times VDD (1.2 V, 64 units of 18.75 mV), never a measurement of the
generator.

====  ================================  ================================
CODE  Cell-supply target (mV),          Bitline target (mV), every
      taps 49 to 42                     second tap from 28 to 14
====  ================================  ================================
0     918.75                            525.0
1     900.0                             487.5
2     881.25                            450.0
3     862.5                             412.5
4     843.75                            375.0
5     825.0                             337.5
6     806.25                            300.0
7     787.5                             262.5
====  ================================  ================================

The cell-supply window is placed by the held rule on flip points and held limits taken on the array's own hold
path, the extracted precharge and equaliser with PCH_B low through the test read (Pre-study). Its lowest
target is the lowest tap at least 10 mV above the worst held limit at every corner: 775.0 mV at ss_cold gives
tap 42 (787.5 mV, 12.5 mV above it), while tap 41 (768.75 mV) would need 758.75 mV. The table is fixed. A change
to the bitcell's sizes reruns the pre-study.

The bitline window keeps the targets of the first pre-study and of the switch study, so the test switches
designed for them stand (Test switches). In that pre-study no cell with up to 100 mV of pull-down offset flips
in bitline mode at any VT from 0 to 750 mV at any corner, with the extracted bitline or with 40 fF or 150 fF
more on each bitline (Pre-study, Bitline mode). The mode stays as built. The specification's code_error row
covers the eight codes of both modes, the mode is the reference's second method, and the screening study
sweeps it and reports what it finds (review row P1). The switches add about 2.5 fF to each bitline (BL[15]
18.2 to 20.7 fF, ``doc/periphery.rst``), far less than the 40 fF more of the pre-study, at which no cell
flipped either.

Design
------

The ladder's 64 units are rppd resistors of 10 um by 0.5 um, 19.99 ohm each with their heads at tt (13.0 ohm of
body and 7.0 ohm of heads by the kit's model), 1.279 kohm in all, so the ladder draws 0.938 mA at tt. They stand
in two columns of 32 with a dummy unit at each end of each column. Taps 0 to 32 run up the left column and 32 to
64 down the right one, so both ends of the ladder are at the lower edge. The dummies' heads are joined to the
tap beside them. The enable switch (720 um of sg13_lv_nmos) lies under the ladder. Its sources go to the VSST
bus on Metal1 to Metal3 across the whole switch, and its drains go up to tap 0 on Metal2 and Metal3. VDDT runs
from the foot of the right column straight down to its pin on Metal4.

Each code of each mode has a slice: a NAND4 of the mode's enable and the three code lines (bit or complement),
an inverter, and a transmission gate from the tap to VT. The eight bitline-mode slices stand left of the ladder
and the eight cell-supply slices are their mirror image on the right. The code lines, the mode enable and VT run
up each side on Metal3, and each tap reaches its slice on Metal4 and Metal3. Over the ladder, one row holds the
inverters of CODE, TEST and MODE, the two NOR2 gates that make the mode enables, the inverter that drives the
enable switch and the one that drives the VDDC switch. Above it, in one n-well, are the header (VDD to VDDC, gate
high in cell-supply mode) and the VDDC switch (VT to VDDC). A channel of Metal4 rows, one per net, joins these
to each other and to the pins on the upper edge. A guard ring on VSS encloses the block.

=======================  ======================================  ================================================
Part                     Drawn                                   Sized by
=======================  ======================================  ================================================
ladder unit              rppd 10 x 0.5 um, 64 units, 4 dummies   whole ladder near 1.3 kohm with the heads; the
                                                                 mismatch study's 3 sigma at the worst tap
transmission gate        sg13_lv_nmos and sg13_lv_pmos, 20       output resistance under 600 ohm at ss_cold at
                         fingers of 2.5 um each (50 um each)     both ends of each window on the extracted block
VDDC switch              sg13_lv_pmos, 30 fingers of 5 um        with the gate, the same limit in cell-supply mode
header                   sg13_lv_pmos, 4 fingers of 5 um         VDDC from VDD outside cell-supply mode
enable switch            sg13_lv_nmos, 40 fingers of 18 um       1 mV term at the lowest tap at ss_hot
decoder                  NAND4 and inverter, 1 um devices        DC only
shared logic             inverters and NOR2, 1 to 5 um           DC only
=======================  ======================================  ================================================

The unit was sized first. A sizing run on the schematic at the five corners gave the devices' resistance (tt,
10 um of gate: 512.4 ohm at 787.5 mV and 379.1 ohm at 525 mV; 10 um of PMOS at 787.5 mV: 517.0 ohm; 100 um of
NMOS at VGS = 1.2 V: 6.24 ohm, 7.95 ohm at ss_hot). The transmission gates were then drawn with 16 fingers,
which gave 626.0 ohm at ss_cold, code 7 of cell-supply mode, on the extraction, and were widened to 20
(584.8 ohm). The enable switch is 0.87 ohm at tt and 1.10 ohm at ss_hot by the same run, under 0.1 % of the
ladder, so the bottom unit is not trimmed. The sizing run was a script outside the repository and was not kept.

The outline is 72.53 um by 105.035 um, 7618.2 um2 (signoff's brl_tvgen.area_um2). The block is drawn to stand
below the periphery column of an array, with its upper edge (VT, VDDC, VDD and the control pins) towards the array
and VDDT and VSST on its lower edge. It is wider than brl_array16 (32.35 um), so the array's outline grows when
the compiler places it.

Block bench
-----------

``benches/tvgen_block.sp`` (bench ``tvgen_block``) runs brl_tvgen alone on its "rc" extraction, with VDDT, VSST,
VDD and VSS driven at the block's pins and TEST high. For each code of each mode it takes a DC operating point
and reads the voltage at the point of use: VDDC in cell-supply mode, with 7.4 uA drawn from it at every corner
(the plan's worst load, ff_hot), and VT in bitline mode, with the DC current that the array's 32 bitlines put
through the test switches at that corner. A second operating point with 10 uA more gives the output resistance at
both ends of each window. The plan's two parts of the load (6.6 nA from each of 324 cells and 0.34 uA from each
of 16) add up to 7.58 uA; the 0.18 uA more would add 0.11 mV at ss_cold, code 7. It prints every voltage, ``block_error_mv`` (the largest distance from a target) and
``block_step_mv`` (the smallest step between neighbouring codes of either mode). A failed operating point stops
the deck before it prints anything.

The bitline currents are those of the switch study's placed run, worst over the eight codes, taken just before
TPCH falls (``python -m botrell.studies.bitline_mode --out DIR --workers 4 --designs placed --solid`` on the tree
of commit c274eba with the study's current reading added, as committed in b2b9913: 51 runs, none failed, 611 s
wall; DIR was not kept). Negative currents flow into VT. At ss_cold the figure is code 0's bitlines still
settling; the leakage at codes 1 to 7 is a few pA.

=======  ===============  =================================================================
Corner   Current (nA)     Code
=======  ===============  =================================================================
tt       -0.976           7
ss_cold  -3.615           0
ss_hot   -14.35           7
ff_cold  -0.512           7
ff_hot   -258.9           7
=======  ===============  =================================================================

A deck cannot name its corner, so the bench finds it from the temperature and the kit's rppd sheet resistance
(234, 260 and 286 ohm at bcs, typ and wcs), and voids the run for any other pair. Two project rows hold the
figures at every corner: ``tvgen_block_error`` at most 7 mV (the specification's 10 mV less the 3 mV mismatch
term, which no corner run carries) and ``tvgen_block_step`` at least 9.4 mV (half a unit, so the codes stay in
order).

The fault ``opened_ladder_tap_block`` applies ``tests/faults/opened_ladder_tap.patch``, which leaves out the stack
of vias that joins tap 46 (cell-supply code 3) to its Metal4 row and gives that gate a tap net of its own in the
netlist. It fails ``tvgen_block_error`` at every corner, 3602.9 to 4900.9 mV, as VDDC falls away under its load
at code 3 (``signoff run signoff/botrell.toml --only faults`` on the tree of commit cc310b5 with the fault added,
4 of 4 faults caught). The same patch is to fail the array's code_error row once the generator is placed there.

Run: ``make signoff`` on commit 6ba996f, 2026-12-24 (SIGNOFF OPEN with the open items of ``signoff/pending``,
hand check PASS). Figures in mV, output resistance in ohm:

=======  ==============  ===============  =======  =======  =======  =======
Corner   block_error_mv  block_step_mv    R cs 0   R cs 7   R bl 0   R bl 7
=======  ==============  ===============  =======  =======  =======  =======
tt       3.303           18.774           384.7    490.6    440.4    302.2
ss_cold  3.989           18.811           421.6    584.8    543.1    321.9
ss_hot   3.580           18.785           420.4    540.7    470.5    319.4
ff_cold  2.948           18.760           350.4    439.7    407.8    288.0
ff_hot   2.597           18.741           347.3    415.7    381.1    285.1
=======  ==============  ===============  =======  =======  =======  =======

At every corner the largest error is cell-supply code 7, below its target by the load through the output
resistance. The worst is 3.989 mV at ss_cold. Bitline mode stays within +1.381 mV (ff_hot, code 7). The smallest
step is 18.741 mV, between cell-supply codes 1 and 2 at ff_hot. Voltages at tt (mV):

====  ============  ============
CODE  Cell supply   Bitline
====  ============  ============
0     915.920       525.128
1     897.108       487.706
2     878.333       450.287
3     859.521       412.864
4     840.697       375.442
5     821.877       338.023
6     803.025       300.601
7     784.197       263.178
====  ============  ============

Each corner takes 53 to 59 s on one core (``signoff sim signoff/botrell.toml tvgen_block --corner NAME
--samples 0 -j 1`` on commit 6ba996f, extraction included): twenty operating points of about 2 s each with KLU,
against 18 s each without it.

Error budget
~~~~~~~~~~~~

The budget is the plan's, per mode. The corner runs hold the block's terms to 7 mV; the mismatch term is the
mismatch study's 3 sigma.

=====================================  ===========  ==========================================================
Term, cell-supply mode                 Budget (mV)  Reached (mV)
=====================================  ===========  ==========================================================
ladder ratio, rppd mismatch and heads  3            1.29 at tap 43 (3 sigma, mismatch study)
enable switch                          1            +0.34 at tap 42, ss_hot (1.10 ohm x 0.895 mA x 22/64, by hand)
load current times output resistance   4.5          -4.33 at code 7, ss_cold (7.4 uA x 584.8 ohm)
metal feeding the ladder               0.5          -0.32 at tap 49 (feeds, below)
margin                                 1
block at the corners                   7 (row)      -3.989 at code 7, ss_cold (block bench)
=====================================  ===========  ==========================================================

=====================================  ===========  ==========================================================
Term, bitline mode                     Budget (mV)  Reached (mV)
=====================================  ===========  ==========================================================
ladder ratio, rppd mismatch and heads  3            1.35 at tap 28 (3 sigma, mismatch study)
enable switch                          1            +0.77 at tap 14, ss_hot (1.10 ohm x 0.895 mA x 50/64, by hand)
metal feeding the ladder               0.5          +0.24 at tap 14 (feeds, below)
bitlines' current times resistance     (in the      +0.07 at code 7, ff_hot (258.9 nA x 285.1 ohm)
                                       margin)
block at the corners                   7 (row)      +1.381 at code 7, ff_hot (block bench)
=====================================  ===========  ==========================================================

The settling and turn-off terms of bitline mode are the switch study's (Bitline mode at the point of use). In
cell-supply mode the header's leakage from VDD into VDDC and the enable switch work against the load, so the
block's error at code 7 is smaller than the load term alone.

Feeds
~~~~~

``python -m botrell.studies.feeds build/extracted/brl_tvgen.spice`` on the "rc" extraction of commit 6ba996f
(``signoff extract signoff/botrell.toml brl_tvgen``) gives the resistance of each feed's own wires, with the
terminals at each end joined. Every unit end has about half of the 1.044 ohm that joins two units (median over the
used taps: a head's contact row and its Metal1), so that half is taken off where a feed ends on a unit.

=========================================  ==========  ==========  ==============  ==============
Feed                                       Wires       As feed     Tap 49 (mV)     Tap 14 (mV)
                                           (mohm)      (mohm)
=========================================  ==========  ==========  ==============  ==============
VDDT pin to the top unit                   1123.5      601.4       -0.432          -0.123
VSST pin to the enable switch's sources    262.8       262.8       +0.058          +0.193
enable switch's drains to the bottom unit  753.2       231.1       +0.051          +0.169
=========================================  ==========  ==========  ==============  ==============

Together they move tap 49 by -0.32 mV and tap 14 by +0.24 mV at 0.938 mA.

Hand calculation
~~~~~~~~~~~~~~~~

One code of each mode at tt, by hand: the ideal divider of equal units with their heads (19.988 ohm each by the
kit's model), the enable switch under it (0.867 ohm), and the load through the tap's Thevenin resistance, the
transmission gate and, in cell-supply mode, the VDDC switch, with the device resistances of the sizing run.
``make check-tvgen`` (``python -m botrell.checks.tvgen_hand``) compares them with the sign-off run and fails
beyond 1.5 mV, which a load off by a factor of 2 (3.1 mV at code 7) or a tap one unit away (18.75 mV) exceeds.

=====================  ==========  ==========  =================================================
Code                   Hand (mV)   Bench (mV)  Hand terms
=====================  ==========  ==========  =================================================
cell supply, code 7    784.63      784.20      787.78 divided, 7.4 uA x (288.6 + 102.5 + 34.5) ohm
bitline, code 0        525.46      525.13      525.46 divided, -0.98 nA x 390.6 ohm
=====================  ==========  ==========  =================================================

The bench's figures are those of the run above. The extraction's wiring adds about 65 ohm to the output
resistance at cell-supply code 7, which the hand calculation leaves out.

Mismatch study
~~~~~~~~~~~~~~

The corner runs carry no rppd mismatch, so the ladder's mismatch term is held by a seeded study of the ladder
alone: 64 units from VDDT (1.2 V) to an ideal switch, so only their ratio sets a tap. The units come from
``res_typ_mismatch`` of the kit's ``cornerRES.lib``, which draws sheet resistance, length and width anew for
every instance and sample and gives the heads no mismatch. The worst used tap is 28 for both units, and its 3
sigma must stay within the 3 mV term. The hand estimate takes independent units, sigma(k) = VDDT s
sqrt(k (64 - k) / 64) / 64, with s from the kit's smm_rsh, smm_l and smm_w on the unit's body, and the study
fails when the two differ by more than a factor of 1.25.

==========  ========  ==========  =====  ===================  =========  ============  ===================
Unit (um)   Area um2  Unit (ohm)  s (%)  Sigma, tap 28 (mV)   Hand (mV)  3 sigma (mV)  Worst cell-supply
                                                                                       tap, 3 sigma (mV)
==========  ========  ==========  =====  ===================  =========  ============  ===================
0.5 x 10    13.60     19.98       0.606  0.450                0.451      1.35          1.29 (tap 43)
1.0 x 16.5  30.69     19.99       0.353  0.259                0.263      0.78          0.75 (tap 43)
==========  ========  ==========  =====  ===================  =========  ============  ===================

The 0.5 um unit fits with room and has less than half the area, so it is drawn. Run: ``python -m
botrell.studies.ladder --samples 1000 --seed 40 --workers 4 --out DIR`` on commit 6ba996f, 2026-12-24: 1000
samples of each unit on the same seeds, 42 decks, none failed, 12.6 s wall and 33.1 processor seconds. DIR was
not kept. The unit's own sigma from the samples is 0.600 % against the kit's 0.606 %. The study leaves out the
enable switch, the wires and the temperature (27 C).

Bitline mode at the point of use
--------------------------------

The voltage that a cell sees in bitline mode is that of the floating bitline after the test switches have
opened, not the one held while TPCH is high. When TPCH falls, the switch's gate overlap and channel charge pull
the bitline down. On the extracted bitline (about 18.6 fF at 262.5 mV) a minimum sg13_lv_nmos switch leaves it
7.5 to 11.6 mV under VT, over the whole code_error limit (Test switches).

The tvgen bench measures this mode in a transient, in this order. The times are those of the switch study.

============================  =================================================================================
Step                          Rule
============================  =================================================================================
precharge off                 PCH_B rises; TPCH rises 0.2 ns later, so that VDD and VT are never joined
test precharge                TPCH rises and stays high for 25 ns; VT from the generator (600 ohm in the
                              study). In the placed run every bitline is then within 0.19 mV of its target at
                              every code and corner
settled                       the bench prints, per code, how far each bitline is from VT just before TPCH
                              falls, and fails when any is more than 1 mV away
turn-off                      TPCH falls and TPCH_B rises, each at the array's pin from an inverter of
                              4/8 um (NMOS/PMOS), TPCH_B's 50 % point 0 to 200 ps after TPCH's
                              (Complement timing)
sample                        every bitline BL[15:0] and BLB[15:0] 1 ns after TPCH falls through 10 % of VDD,
                              before any word line rises; the turn-off step is over within 0.15 ns (0.28 ns
                              with TPCH_B 200 ps late)
read                          one stated word line rises, every cell set by ``.nodeset`` to a stated background
============================  =================================================================================

The code error of this mode is the largest distance of those samples from their targets. To keep CI within
its budget, one transient per corner steps through the eight codes, with PCH_B restoring the bitlines in
between. It is timed once on the extracted array at tt before the other corners are added. At 25 ns of test
precharge a code, the eight codes take about 210 ns of simulation a corner; starting each code from the
previous one instead of from VDD would shorten the settling, and is left to the bench.

The 10 mV budget is set per mode. In bitline mode the load term is replaced by the terms below. The settling and
turn-off figures are the worst over the eight codes, the five corners and the 32 bitlines of the switch study
(Test switches, placed run); the generator's are those of its block (Error budget).

=====================================  ===========  =========================================================
Term                                   Budget (mV)  Reached (mV)
=====================================  ===========  =========================================================
ladder ratio, rppd mismatch and heads  3            1.35 at tap 28 (3 sigma, mismatch study)
enable switch                          1            +0.77 at tap 14, ss_hot (by hand)
metal feeding the ladder               0.5          +0.24 at tap 14 (feeds)
settling at the sample                 1            +0.19 (ff_hot, code 7)
turn-off residue and drift together    3.5          +1.40 (ss_cold, code 0); residue -1.53, drift +0.23
margin                                 1
=====================================  ===========  =========================================================

The plan split the 3.5 mV into 3 mV of residue and 0.5 mV of drift. The study takes them together, as the
sample sees them, and prints each apart as well.

Test switches
-------------

``brl_vtswitch`` holds the test switches of one bit column: for each bitline an sg13_lv_nmos of 0.35 um by
0.13 um from VT to the bitline, gate TPCH, and a dummy sg13_lv_nmos of 0.15 um by 0.13 um with both ends on the
bitline, gate TPCH_B. When TPCH falls the switch gives its overlap charge and part of its channel charge to the
bitline; as TPCH_B rises, the dummy takes overlap and channel charge back from it. The cell is NMOS only and
fills the 1.8 um well gap of the periphery column (``doc/periphery.rst``), so the arrays do not grow. TPCH_B is
a port of the arrays, made outside them.

The design was chosen in two steps. Candidates drawn as kit devices on the extracted array without switches
picked a dummy of 0.6 of the switch (0.15 against 0.25 um), not the textbook half, because the switch's other
end is VT through 600 ohm with little capacitance on it, so more than half of its channel charge goes to the
bitline. The drawn cell then adds what the schematic candidates lack: the VT line's own capacitance and the
coupling of the dummy's gate wiring to its bitline, both of which move the step positive. The switch was
widened to 0.35 um on the placed array (Placed run), so the dummy is 0.43 of it as drawn.

Study
~~~~~

Run: ``python -m botrell.studies.bitline_mode --out DIR --workers 4 --designs plain,pair,half,tuned,load
--netlist NETLIST --column COLUMN`` on commit 6d4e956, 2026-12-24, with NETLIST the brl_array16 of commit
265022a as extracted by ``signoff extract signoff/botrell.toml brl_array16`` (on "c", before the switches were
placed) and COLUMN that commit's ``benches/column.sp``: 227 runs, none failed, 2297 s wall on four cores. DIR
was outside the repository and was not kept. Each design is a subcircuit of kit devices joined to all 32
bitlines of the extracted array. VT comes from a testbench source through 600 ohm, TPCH from a 50 ps edge
through two inverters (0.5/1.0 um and 1.0/2.0 um, NMOS/PMOS) and TPCH_B through a third one (0.5/1.0 um) from
TPCH. Every cell holds a checkerboard and every word line is low. The split time is the column bench with the
design's switches off (TPCH at 0 V, TPCH_B at VDD, VT at 0 V, the largest drain-source voltage across them).
The corner runs carry the MOS corners only; the extraction is the typical one.

For each run the study prints, as the worst over the 32 bitlines with its sign: the settling error (bitline
less target just before TPCH falls), the residue (the step from then to 0.5 ns after TPCH falls through 10 %),
the drift (from there to the word line's rise, 1 ns after the same point), the two together, and how long after
the 10 % point every bitline slows under 5 mV/ns. A design meets the budget when settling is within 1 mV,
residue and drift together within 3.5 mV and the step over before the word line rises, at every code and
corner. The pick is the design of least area that meets it.

Worst over the eight codes and five corners (mV; split time in ps at tt, ss_cold, ss_hot, ff_cold, ff_hot):

=======  =================================  =========  =======  ========  ======  =========================  ===========================  =====
Design   Switch                             Area um2   Settle   Residue   Drift   Residue and drift          Split time                   Meets
=======  =================================  =========  =======  ========  ======  =========================  ===========================  =====
plain    NMOS 0.15 um                       7.85       +0.22    -11.62    +0.28   -11.62 (ff_cold, code 7)   32.7 39.0 40.4 28.0 28.9     no
pair     NMOS and PMOS 0.15 um, PMOS on     13.73      +0.20    -6.70     +0.27   -6.69 (ff_cold, code 7)    33.0 39.1 40.6 28.1 28.9     no
         TPCH_B
half     NMOS 0.30 um, dummy 0.15 um        7.85       +0.20    -4.21     +0.26   -4.00 (ff_hot, code 7)     32.7 38.3 40.8 28.4 29.4     no
tuned    NMOS 0.25 um, dummy 0.15 um        7.85       +0.20    +2.20     +0.26   +2.20 (ss_cold, code 0)    32.6 38.2 41.0 28.3 29.1     yes
load     NMOS 0.15 um, NMOS gate            25.51      +149.42  -2.96     +0.08   -2.96 (ss_cold, code 0)    39.0 46.1 48.7 32.4 34.7     no
         capacitor 3 x 1.3 um to VDD
=======  =================================  =========  =======  ========  ======  =========================  ===========================  =====

The area is the cell's outline in one bit column (4.36 um high). An NMOS-only cell fits the 1.8 um well gap
(7.85 um2, as brl_vtswitch is drawn); pair needs an n-well and load a 3 um device, so their outlines are the gap plus
one device column of the periphery cells' drawing rules, estimated and not drawn. The split time without
switches was 32.0 ps at tt on commit 265022a (``doc/periphery.rst``).

- **plain.** The step grows from -6.8 mV (ss_cold, code 0) to -11.6 mV (ff_cold, code 7) as VT falls and
  the channel charge grows.
- **pair.** The PMOS's overlap cancels part of the NMOS's, but in the bitline window the PMOS is weakly on
  at best, so its channel charge cannot cancel the NMOS's; -2.0 to -6.7 mV.
- **half.** The textbook dummy leaves -0.4 to -3.3 mV at tt and misses at the low targets of the fast
  corners: -3.8 mV at ff_cold, code 7, and -3.5 and -4.0 mV at ff_hot, codes 6 and 7.
- **tuned.** The larger share of the channel charge that reaches the bitline is matched; the residue runs
  from +2.2 mV (ss_cold, code 0) to -0.6 mV (ff_cold, code 7) over the codes and corners. It is the pick.
- **load.** 3 x 1.3 um of gate (about 40 fF in strong inversion) divides the step by three, but the bitline
  then needs more than 25 ns to settle at ss_cold and ss_hot, codes 0 to 2 (149 mV short at code 0), and the
  split time grows by 4 to 8 ps.

The drawn sizes (0.35/0.15 um) as kit devices on the same array, with the placed run's drivers, leave -2.1 mV
(ss_cold, code 0) to -7.7 mV (ff_hot, code 7), against +1.40 to -1.35 mV in the array (``--designs drawn`` with
the same netlist and column deck on commit af15b68: 45 runs, 318 s on eight cores, not kept). The drawn cell's
wiring thus puts +3.5 to +6.4 mV on the step, which the schematic candidates lack, so the candidates rank the
designs and the placed run sets the sizes.

In every design the drift is under 0.3 mV, far from the 1.5 mV/ns that review row D2 estimated and the
2.2 mV that the pre-study saw with its ideal switch (Pre-study, Drift of the floating bitline). The difference
is the off switch, whose leakage ties the bitline to VT against the precharge device's leakage from VDD; the
study did not separate the two currents. No design needed less leakage or a buffer for the drift.

Placed run
~~~~~~~~~~

Each run extracts brl_array16 with ``signoff extract signoff/botrell.toml brl_array16`` (on "c") and joins
nothing to its bitlines: the array's own switches are driven at its TPCH, TPCH_B and VT pins. TPCH comes from a
50 ps edge through inverters of 1/2 um and 4/8 um, TPCH_B through a further 4/8 um inverter from TPCH; the lines
carry about 40 to 50 fF of wiring each. Three layouts were run; the third meets the budget.

=========  ===========  =================================  =================================  =========================
Layout     Switch and   Metal3 beside VT                   Residue and drift, mV              Run
           dummy (um)
=========  ===========  =================================  =================================  =========================
fd0142c    0.25/0.15    TPCH and TPCH_B                    +8.3 (tt, code 0) to +1.4          tt and ff_cold only, on
                                                           (ff_cold, code 7)                  fd0142c, not kept
f055019    0.45/0.15    VSS and the precharge's VDD        -1.6 (ss_cold, code 0) to -6.1     81 runs, 505 s, on
                                                           (ff_hot, code 7)                   35fa6ff, not kept
4f9cee1    0.35/0.15    VSS and the precharge's VDD        +1.40 (ss_cold, code 0) to -1.35   below
                                                           (ff_hot, code 7)
=========  ===========  =================================  =================================  =========================

In the first layout the VT line ran between TPCH and TPCH_B along the whole column, with 20.0 and 17.8 fF of
coupling to them against 1.9 fF to VSS. As TPCH fell, VT dipped by about 135 mV and rose by 80 mV as TPCH_B rose
(a waveform of tt, code 0, not kept), which put a code-dependent step on the bitlines. The same study with the
first drivers (0.5/1.0, 1/2 and 0.5/1.0 um) gave TPCH_B 180 to 280 ps after TPCH and stopped before the sample
at the ss corners; the run now ends 1 ns after the sample. The cell was redrawn with VT beside the VSS line and the
precharge's VDD line (``doc/periphery.rst``), which also cut the dummy's gate-to-bitline coupling from 0.171
to 0.096 fF, so the 0.45 um switch that a netlist with VT's coupling moved to VSS had predicted overshot. Runs
on the f055019 netlist with only the switch's width changed gave +2.9 to +0.8 mV at 0.30 um and +1.2 to -1.5 mV
at 0.35 um (tt, ff_cold and ff_hot, not kept), and 0.35 um was drawn.

Run: ``python -m botrell.studies.bitline_mode --out DIR --workers 6 --designs placed --skews=-50,0,50,100,200
--solid`` on commit 4f9cee1, 2026-12-24: 81 runs, none failed, 700 s wall on six cores. DIR was outside the
repository and was not kept. Worst over the 32 bitlines, mV:

=======  ================  ================  =============  ==========  ==========  =======
Corner   Settle            Residue           Drift          Residue     Step over   Split
                                                            and drift   (ns)        time (ps)
=======  ================  ================  =============  ==========  ==========  =======
tt       +0.001            +1.21 to -0.94    +0.001         +1.21       0.118       35.4
ss_cold  +0.008            +1.40 to -0.26    +0.003         +1.40       0.143       41.6
ss_hot   +0.011            +1.19 to -0.69    +0.012         +1.19       0.136       44.1
ff_cold  0.000             +1.23 to -1.30    +0.004         -1.30       0.087       29.9
ff_hot   +0.190            +0.85 to -1.53    +0.230         -1.35       0.075       31.4
=======  ================  ================  =============  ==========  ==========  =======

The residue runs from code 0 to code 7 at each corner; the other columns are the worst over the eight codes.
The largest distance from a target at the word line's rise is +1.41 mV (ss_cold, code 0). With q = 0 in every
cell, the background in which every BL leaks to its cells and every BLB only to the precharge, the worst is
+1.50 mV at ff_hot, code 0 (drift +0.35 mV) and -1.75 mV at code 7 (drift +0.41 mV). The split time of the
column bench with the switches in the array is 29.9 to 44.1 ps, against 27.9 to 40.3 ps without them
(``doc/periphery.rst``) and the specification's 2 ns.

Complement timing
~~~~~~~~~~~~~~~~~

The dummy must turn on after the switch has turned off. Runs with TPCH_B from a source of its own, late by the
stated time, at codes 0 and 7 (the two ends of the window) of the same run on commit 4f9cee1, worst over the
bitlines in mV:

=========  ==============  ==============  ==============  ==============  ==============  ==============
TPCH_B     tt, code 0      tt, code 7      ss_cold,        ss_cold,        ff_hot,         ff_hot,
late (ps)                                  code 0          code 7          code 0          code 7
=========  ==============  ==============  ==============  ==============  ==============  ==============
-72         +0.73           -2.80           +1.08           -2.11           -0.16           -3.26
-12         +1.17           -1.30           +1.40           -0.59           +0.79           -1.85
54          +1.30           -0.88           +1.41           -0.27           +1.09           -1.25
95          +1.29           -0.91           +1.40           -0.35           +1.08           -1.30
191         +1.24           -0.90           +1.42           -0.22           +1.01           -1.26
=========  ==============  ==============  ==============  ==============  ==============  ==============

(Skew measured at the 50 % points; the rows are the runs with the source 50 ps early, on time and 50, 100 and
200 ps late, and the measured skew of each row differs by a few ps between corners.) From the source on time to 200 ps
late the figure moves by at most 0.61 mV; with TPCH_B early the dummy draws part of its charge through the switch that
is still on, and at 65 to 77 ps early the step at code 7 reaches -3.26 mV, close to the budget. The timing rule
is therefore TPCH_B's 50 % point 0 to 200 ps after TPCH's, and the step is then over before 0.3 ns.

Check of the figure
~~~~~~~~~~~~~~~~~~~

The plain switch's residue on BL[15] at tt, code 7 (262.5 mV), against a hand estimate: the overlap charge over
the whole 1.2 V swing of TPCH plus half the channel charge, over the bitline's capacitance. The kit model's
operating point of the switch (gate at VDD, both ends at 262.5 mV, read with ngspice's ``show``) gives an
overlap (cgdol) of 0.0983 fF, a channel capacitance (cgg, which holds the channel only) of 0.108 fF and a
threshold of 0.473 V. The same run then draws 2 uA from BL[15] for 1 ns and gives its capacitance as 18.61 fF.
That is 0.118 fC of overlap and 0.025 fC of channel charge, -7.69 mV by hand against -9.71 mV simulated (the
study's run above). The study fails when the simulated residue is outside 0.7 to 1.4 times the estimate or
of the opposite sign, so a factor of 2 or a wrong sign is caught. The simulation is 26 % larger because the source side is VT
through 600 ohm with little capacitance, so more than half of the channel charge goes to the bitline, which is
also why the tuned dummy is 0.6 of the switch. On a stand-in array with two 18 fF bitlines,
``tests/test_bitline_mode.py`` gives -7.6 mV simulated against -7.7 mV by hand.

Cell-supply window and held cells
---------------------------------

The code_error measure fails when any cell of the array has collapsed, so the lowest cell-supply code must
leave every nominal cell held at every corner, whatever the generator's accuracy. In the run named in row C2,
a nominal schematic cell with VDDC at 712.5 mV, one word line and both bitlines at VDD failed the held test at
ss_cold and ss_hot. Its held state ended at 770 mV at ss_cold.

- One pre-study run finds both the flip points of the offset cells and the held limit of the nominal cell, on
  the hold path that the array has in this mode (Pre-study). The held test is the tvgen load condition (VDDC at
  the target, one word line high, PCH_B low, states set by ``.nodeset``) on the extracted cell at all five
  corners.
- The cell-supply window is placed so that nominal cells pass the held test 10 mV below its lowest target.
- PCH_B stays low through the test read and VDDC is back at VDD before PCH_B rises. The bitline step that the
  precharge leaves as PCH_B rises (67 to 71 mV, ``doc/periphery.rst``) therefore comes only after VDDC has
  returned, and the held test has no step condition. The normal read of the pre-study's decks has the step.
- A cell is held when its low node is below half of VDDC and its high node above it, in the stored polarity.
  With the word line and both bitlines high the pass gates keep ``|q - qb|`` above half of VDDC at tt and ff_cold
  down to 400 mV, and at ss_cold they hold q near 0.68 V and qb near 0.41 V below collapse, so neither the
  magnitude nor the sign alone shows that a cell still holds its data.
- Each cell of the held test is swept in a deck of its own. In a shared DC sweep the first cell that loses its
  state takes the solution of the others with it, which put the extracted cell one 2.5 mV step high at ss_cold
  in the first pre-study (777.5 against 775.0 mV).
- The bitcell's sizes are fixed before the taps. A later sizing change reruns the pre-study. The thin cell's
  sizes (PD 0.60, PG 0.30) were chosen with the held test on the schematic: held down to 775 mV at ss_cold
  (``doc/bitcell.rst``, Sizing; row T1).

On the 64-unit ladder the span at tt is 3 codes (4 at ss_hot, 3 at ff_cold, 5 at ff_hot), against 2 on the
32-unit ladder. ss_cold gives nothing in this mode: no cell with up to 60 mV of offset fails a 20 ns test read
at any code, and the flip points are still moving at 50 ns (Pre-study, Length of the test read). The screening
study takes the spans as stated.

Pre-study
---------

Run: ``python -m botrell.studies.windows --out DIR --workers 8`` on commit 9033c4b, 2026-12-24, with DIR a
folder outside the repository that was not kept: 57 runs, none failed, 340 s wall and 37 CPU minutes on eight
cores. The study extracts the bitcell, brl_precharge, brl_equaliser and brl_array16 with ``signoff extract
signoff/botrell.toml`` (all on "c"), runs every deck in a folder of its own with one ngspice thread, and
writes ``held.csv``, ``flips.csv`` and ``windows.csv``. It has no random draw. Its default parts are the
cell-supply flip points, the held limit and the two checks. The bitline-mode, held-bitline and test-read-length
runs (``--parts bitline,held,pulse``) were not repeated; their figures below come from the first pre-study,
``python -m botrell.studies.windows --out DIR --workers 8 --loads 0,40,150,400`` on commit 488defd (194 runs,
none failed, 2138 s wall on eight cores, not kept), whose single-cell decks held both bitlines at VDD through
100 ohm.

Cells under test
~~~~~~~~~~~~~~~~

Four cells are studied: the nominal one and three with a pull-down threshold offset of 30, 60 and 100 mV
(``delvto`` of the kit's PSP instance on the NMOS that pulls q down), each in both stored states. The offset
weakens the cell when q holds 0, so q=0 is the weak state of every offset cell. A cell fails a test read
when ``|q - qb|`` is under a tenth of VDDC as the word line falls, or when the normal read that follows, at
nominal supplies, gives a split of the wrong sign or of less than 50 mV. Its flip point is the highest grid
point at which it fails, and a code fails the cell when its target is at or under the flip point.

===============================  ==============================================================================
Mode                             Sequence (times from the start, 50 ps edges)
===============================  ==============================================================================
cell supply, extracted bitcell   VDDC from VDD to the point by 0.7 ns; word line high from 1 to 21 ns (the
on the hold path                 test read) with PCH_B low, so that the extracted brl_precharge and
                                 brl_equaliser hold both bitlines from VDD; VDDC back to VDD by 21.7 ns;
                                 PCH_B rises at 22 ns; normal read from 22.1 ns, split taken at 22.85 ns.
                                 Each bitline carries 20.66 fF, BL[15] of the extracted brl_array16 at tt (the
                                 ``bitline`` bench, ``signoff sim signoff/bitline.toml bitline --corner tt`` on
                                 commit 2886fed, not kept)
cell supply, extracted           the same sequence at the array's pins: VDDC and PCH_B from sources, TPCH low,
brl_array16                      TPCH_B high, VT through 600 ohm from VDDC; cells under test on bit columns 0
                                 to 7 of WL[15], every other cell in a checkerboard; tt only (Check of the figure)
bitline, extracted brl_array16   PCH_B rises at 0.5 ns; a testbench switch (100 ohm, no charge of its own)
(first pre-study)                joins all 32 bitlines to VT from 0.7 to 1.7 ns; WL[15] high from 2.7 to
                                 4.7 ns (the test read) on floating bitlines; PCH_B low from 5 to 6 ns;
                                 normal read on WL[15] from 6.15 ns, split taken at 6.85 ns
bitlines held at VT, bitcell     as cell supply, with VDDC at VDD and the bitlines held at the point through
(first pre-study)                100 ohm through the test read, then back at VDD
===============================  ==============================================================================

The 20.66 fF comes on top of the cell's, precharge's and equaliser's own junctions and wiring in the deck, which
BL[15]'s figure already holds, and it holds the "c" extraction's extra junction on the TPCH_B dummy (review row
E4). It enters only the normal read, whose splits are several hundred mV.

During the test read the bitlines sag under the read current through the precharge devices. In a look at the
nominal cell at 812.5 mV (the study's deck of commit b4917c1, run outside the study and not kept) the low-side bitline fell to 1.160 V
at tt, 1.152 V at ff_hot and 1.171 V at ss_cold, and the equaliser took the other one 11 to 20 mV under VDD.

Held limit
~~~~~~~~~~

Lowest VDDC in mV that still holds the nominal extracted cell (low node under half of VDDC, high node over
it), one word line high, VDDC swept down from 1.2 V in 2.5 mV steps, each state in a deck of its own. "Path":
the bitlines held by the precharge and equaliser with PCH_B low. "VDD": both bitlines at a source at VDD, the
first pre-study's condition.

=======  ==============  ==============  ==============  ==============  ===================
Corner   path, q=1       path, q=0       VDD, q=1        VDD, q=0        First pre-study,
                                                                         VDD, shared sweep
=======  ==============  ==============  ==============  ==============  ===================
tt       740.0           740.0           745.0           745.0           745.0
ss_cold  775.0           775.0           775.0           775.0           777.5
ss_hot   762.5           762.5           765.0           765.0           765.0
ff_cold  715.0           715.0           717.5           717.5           717.5
ff_hot   715.0           715.0           717.5           717.5           717.5
=======  ==============  ==============  ==============  ==============  ===================

The worst on the hold path is 775.0 mV at ss_cold, 12.5 mV under 787.5 mV, tap 42 of 64, so the held test passes
10 mV under the lowest target at every corner. The hold path lowers the limit by 2.5 to 5 mV at tt, ss_hot and
the ff corners and leaves ss_cold where it is. The old deck, four cells in one sweep, still gives 777.5 mV at
ss_cold on the extracted cell of 2886fed (the held deck of 488defd, run outside the study, not kept), and the same cell alone gives the
schematic's 775.0 mV (``tests/test_windows.py`` runs the schematic at ss_cold).

Cell-supply flip points
~~~~~~~~~~~~~~~~~~~~~~~

Highest failing VDDC in mV on the hold path, 20 ns test read, 2.5 mV grid from 1200 to 500 mV ("<500": passes
the whole grid).

=======  =========  =========  =========  =========  =========  =========  =========  =========
Corner   0, q=1     0, q=0     30, q=1    30, q=0    60, q=1    60, q=0    100, q=1   100, q=0
=======  =========  =========  =========  =========  =========  =========  =========  =========
tt       <500       <500       <500       785        <500       812.5      <500       842.5
ss_cold  <500       <500       <500       <500       <500       <500       <500       585
ss_hot   745        745        <500       797.5      <500       822.5      <500       855
ff_cold  <500       <500       <500       770        <500       797.5      <500       830
ff_hot   <500       <500       <500       787.5      <500       830        <500       872.5
=======  =========  =========  =========  =========  =========  =========  =========  =========

Of each offset cell only the weak state fails. At ss_hot the nominal cell fails a 20 ns read at 745 mV, under
its held limit and under every code. Against the first pre-study, whose bitlines were held at VDD through
100 ohm, the hold path moves the weak states down by 0 to 2.5 mV (tt: 785, 812.5 and 842.5 against 787.5, 812.5
and 845 mV; ``tests/cases/windows_flips_488defd.csv`` holds the first table). That is enough to take the tt
30 mV cell under the lowest target, 787.5 mV, and the tt 100 mV cell under code 4, 843.75 mV.

Windows
~~~~~~~

The window placed by the held rule on each ladder, and what it sorts. Span: codes at which the 100 mV cell
fails and the nominal one passes. Codes: the first failing code of the 0, 30, 60 and 100 mV cells ("-": none).

========  ===========================  ====================  ====================================
Ladder    Window                       Span at tt, ss_cold,  First failing code at tt, ss_hot,
                                       ss_hot, ff_cold,      ff_cold and ff_hot of the 0, 30, 60
                                       ff_hot                and 100 mV cells
========  ===========================  ====================  ====================================
64 units  taps 49 to 42, 918.75 to     3, 0, 4, 3, 5         -,-,6,5  -,7,6,4  -,-,7,5  -,7,5,3
          787.5 mV
32 units  taps 28 to 21, 1050 to       2, 0, 2, 2, 3         -,-,7,6  -,7,7,6  -,-,7,6  -,7,6,5
          787.5 mV
========  ===========================  ====================  ====================================

At tt the 64-unit ladder adds one code of span, and the 30 mV cell passes every code on both ladders,
2.5 mV under the lowest target. At ss_hot and ff_hot it gives each offset cell a code of its own (7, 6, 4 and
7, 5, 3), where the 32-unit ladder puts the 30 and 60 mV cells on one code at ss_hot. On the first pre-study's
flip points the same rule gives the plan's spans (4, 0, 4, 3 and 5 on 64 units, 2, 0, 2, 2 and 3 on 32), and
``tests/test_windows.py`` reproduces both from them.

Check of the figure
~~~~~~~~~~~~~~~~~~~

Two simulations of the 60 mV cell, q=0, at tt check the grid's 812.5 mV. The study fails when either is more
than 10 mV away, or when its flip point is missing or outside its grid.

- A slow transient of the same cell on the same hold path: the word line high and PCH_B low while VDDC falls
  from 1.2 V to 500 mV in 700 ns, the offset drawn as a source in series with the gate instead of ``delvto``.
  The cell stops holding (high node within a tenth of VDDC of the low one) at 807.9 mV, 4.6 mV away.
- The extracted brl_array16 with the cells under test on WL[15] (sequence above), on the 2.5 mV grid from
  832.5 to 792.5 mV: 812.5 mV, the same point. In the same runs the 30 mV cell passes the whole grid and the
  100 mV cell fails at its top, as the single cell does (785 and 842.5 mV).

A floating bitline, the failure that review row F1 names, would end the stress within a nanosecond and move
the flip point by far more than 10 mV, and an offset off by a factor of 2 moves it by at least 25 mV (the 30
and 100 mV cells flip 27.5 and 30 mV away), so both are caught. The array runs take about 50 s of ngspice for
each point. ``tests/test_windows.py`` runs the slow ramp on the schematic cell with the schematic precharge and
equaliser.

Length of the test read
~~~~~~~~~~~~~~~~~~~~~~~

The flip point depends on how long the word line stays high, because near its flip point the cell moves
slowly. Highest failing VDDC in mV of the weak state (q=0), 5 mV grid from 950 to 600 mV, from the first
pre-study (bitlines held at VDD through 100 ohm):

==========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Test read   tt 30        tt 60        tt 100       ss_cold 30   ss_cold 60   ss_cold 100  ff_hot 30    ff_hot 60    ff_hot 100
==========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1 ns        <600         <600         740          <600         <600         <600         760          815          865
2 ns        630          775          825          <600         <600         <600         780          830          870
5 ns        775          805          840          <600         <600         <600         790          830          875
10 ns       785          810          840          <600         <600         <600         790          830          875
20 ns       785          810          845          <600         <600         <600         790          830          875
50 ns       785          810          845          <600         630          820          790          830          875
==========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

At tt and ff_hot the flip points move by at most 5 mV after 10 ns and not at all from 20 to 50 ns, so 20 ns is
taken as the test read of cell-supply mode.
A 2 ns read finds the 30 mV cell at 630 mV at tt, 155 mV under the 20 ns figure, and a 1 ns read finds it
nowhere above 600 mV. At ss_cold (-40 C, ss)
the cell near its flip point moves over microseconds, and even 50 ns is far from settled, so the corner cannot
be screened in this mode at a test read that the screening study can simulate.

Bitline mode
~~~~~~~~~~~~

In the first pre-study, with floating bitlines no cell fails at any VT of the grid (750 mV down to 0 V in
12.5 mV steps), at any corner, with the extracted bitline or with 40 fF or 150 fF more on each bitline. In a look at the waveforms at
tt (VT 50 mV, extracted bitline, not kept), the high node dipped to 0.66 V as the word line rose and was back
above 1.1 V within 0.3 ns: the bitline's charge runs out before the other side trips. Only 400 fF more, twenty
times the bitline, flips cells, and then the nominal cell as well:

=======  ==============  ==============  ==============  ==============
Corner   0 mV            30 mV           60 mV           100 mV
=======  ==============  ==============  ==============  ==============
tt       112.5           125             137.5           150
ss_cold  112.5           112.5           125             125
ss_hot   250             262.5           287.5           300
ff_cold  0               12.5            25              25
ff_hot   50              112.5           200             325
=======  ==============  ==============  ==============  ==============

(Highest failing VT in mV of the weak state, 400 fF more on each bitline.) Only at ff_hot do the offsets
spread out. Elsewhere the 100 mV cell is at most 50 mV above the nominal one, and since the nominal cell fails
at 250 mV at ss_hot, the lowest window that nominal cells pass everywhere (562.5 to 300 mV in 37.5 mV steps, the first study's
pick for this load) sorts nothing at tt and one code at ss_hot and ff_hot.

Holding VT on the bitlines through the read instead (a buffer, or the switch left on) makes the test read a
weak write on both sides. Every cell then fails between 300 and 400 mV, the 100 mV cell 25 to 37.5 mV above
the nominal one, so again no window of the ladder sorts them:

=======  ==============  ==============  ==============  ==============
Corner   0 mV            30 mV           60 mV           100 mV
=======  ==============  ==============  ==============  ==============
tt       337.5           337.5           350             362.5
ss_cold  300             300             312.5           325
ss_hot   350             362.5           375             387.5
ff_cold  325             325             337.5           350
ff_hot   362.5           375             387.5           400
=======  ==============  ==============  ==============  ==============

(Highest failing VT in mV of the weak state, 20 ns test read, 12.5 mV grid.) Apart from ff_hot with 400 fF,
100 mV of pull-down offset moves a cell's flip point by 12.5 to 50 mV in bitline mode, while in cell-supply
mode the step from 30 to 100 mV alone moves it by 57.5 mV at tt. The reference's bitline tests
(Identification of Weak Bits in SRAM, chapter 4) used a bitline of 512 rows and found cells that the method
misses; on a 16-row array the charge is smaller still.

Drift of the floating bitline
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For the switch design, the same runs give how far the bitlines of the eight columns have moved from VT as
the word line rises, 1 ns after TPCH starts to fall, largest over the grid (mV). The testbench switch settles
every bitline to within 0.015 mV of VT before it opens.

=======  ==========  ==========  ==========  ==========
Corner   0 fF more   40 fF       150 fF      400 fF
=======  ==========  ==========  ==========  ==========
tt       0.007       0.002       0.001       0.000
ss_cold  0.012       0.002       0.001       0.000
ss_hot   0.064       0.019       0.007       0.003
ff_cold  0.003       0.001       0.000       0.000
ff_hot   2.227       0.670       0.231       0.095
=======  ==========  ==========  ==========  ==========

At ff_hot the bare bitline drifts 2.2 mV in that nanosecond, above the 1.5 mV/ns of the review's estimate
(row D2), and 40 fF more brings it to 0.67 mV.
