Bitcell and tap strap
=====================

brl_bitcell
-----------

``brl_bitcell`` is a thin 6T cell drawn under the ordinary logic rules of SG13G2 and turned so that its bitlines
run along the row. The q half lies below the middle of the cell and the qb half is the same drawing turned by
180 degrees. Each half has an n band with the pass gate and the pull-down in series (BL contact on the left
edge, storage contact, VSS contact on the right edge) and a p band with the pull-up (storage contact, VDDC
contact on the right edge). The contacts on the left and right edges are shared with the neighbour in the row,
which is turned about its vertical centre line, and the word-line contacts on the lower and upper edges are
shared with the neighbouring row, which is flipped.

Each inverter's gate runs straight from its n band across its p band into the other half, where it ends in a
poly contact. The other node's Metal1 wire rises from its n band through its p band to that contact, so the two
cross wires meet in the middle of the cell, one M1.b space apart. The n-well is one band across the middle,
unbroken from the left edge to the right, so the strap columns at the ends of a row tie every pull-up (LU.a).
BL, BLB, two VSS lines and two VDDC lines run along the row on Metal2. A Metal2 jumper in the middle joins the
two VDDC lines and a Metal3 line on the right edge, shared with the turned neighbour, joins the two VSS lines.
The word line is a Metal3 strip across the cell, reached from each pass gate's poly contact on the edge through
Metal1, Via1, a Metal2 pad and Via2.

.. image:: bitcell.png
   :width: 25%

Drawn from ``build/gds/brl_bitcell.gds`` by ``make pictures`` (``python -m botrell.render``). BL runs along the
bottom, BLB along the top.

Devices
~~~~~~~

All devices have L = 0.13 um. The schematic is ``cells/brl_bitcell.spice``.

============  ============  ========  ====================  ==========
Device        Model         W (um)    Drain, gate, source   Body
============  ============  ========  ====================  ==========
xpg_q         sg13_lv_nmos  0.30      BL, WL, q             VSS
xpd_q         sg13_lv_nmos  0.60      q, qb, VSS            VSS
xpu_q         sg13_lv_pmos  0.15      q, qb, VDDC           VDDC
xpg_qb        sg13_lv_nmos  0.30      BLB, WL, qb           VSS
xpd_qb        sg13_lv_nmos  0.60      qb, q, VSS            VSS
xpu_qb        sg13_lv_pmos  0.15      qb, q, VDDC           VDDC
============  ============  ========  ====================  ==========

The sizes are chosen in `Sizing`_ below. The generator takes each device's width on its own
(``bitcell(pd_q=..., pu_qb=...)``), so a planted fault can change one device in one line, and it draws unequal
halves.

Ports
~~~~~

=====  =========  =======  =========================================================
Port   Direction  Layer    Shape
=====  =========  =======  =========================================================
BL     inout      Metal2   0.20 um line over the full width, y = 0.32 to 0.52 um
BLB    inout      Metal2   0.20 um line over the full width, y = 3.84 to 4.04 um
WL     input      Metal3   0.38 um strip over the full height, x = 0.335 to 0.715 um
VSS    ground     Metal2   two 0.20 um lines, y = 0.73 to 0.93 and 3.43 to 3.63 um;
                  Metal3   0.20 um line on the right edge, x = 0.95 to 1.15 um, full height
VDDC   supply     Metal2   two 0.20 um lines, y = 1.54 to 1.74 and 2.62 to 2.82 um, and the jumper
                           between them, x = 0.425 to 0.625 um
=====  =========  =======  =========================================================

Both lines of each supply are joined inside the cell, so the cell passes LVS on its own. The word-line strip is
0.38 um wide so that it stays under the width at which M3.e asks 0.24 um to the VSS line on the edge. The
storage nodes are q (BL side) and qb. Magic's extraction keeps both names.

Size
~~~~

The cell is 1.05 um wide and 4.36 um tall, 4.578 um2 on the row pitch. That is 60 % of the tall form it
replaces (7.663 um2) and 14 % over the specification's stretch row cell_area (at most 4.0 um2). The smallest
drawing of the same form, with every n-channel device at 0.30 um, is 3.948 um2, but it loses its data in the
generator's cell-supply mode and one of the planted faults escapes (see `Sizing`_).

``signoff`` prints the stretch row as 6.291 um2, "the bounding box of brl_bitcell". That box (1.35 x 4.66 um)
holds every drawn shape, including the halves of the edge contacts, their Activ and Metal1, and the word-line
poly pads and Metal3 strip that lie over the neighbours. It is not the area that the cell takes in an array,
which is its outline (the LEF SIZE and PR boundary), and which ``signoff`` itself reports as
``brl_bitcell.area_um2`` = 4.578 in the same run. tool: the stretch row cell_area measures the drawn bounding
box of the cell, not its outline, so it counts shared shapes twice. The drawing was not changed to move that
figure. The issue-3 cell had the same difference (9.218 against 7.663 um2).

The height is set by the following stack for the q half, from the lower edge. The qb half is the same stack
from the upper edge.

====================================  ==========  ============================================================
Item                                  y (um)      Rule that sets it
====================================  ==========  ============================================================
word-line contact, centre             0           on the edge, shared with the flipped row
n band, lower edge                    0.27        Gat.c 0.18 below it, and half of Gat.b to the flipped row's
                                                  pull-down end cap
BL line and n band contacts           0.42        half a contact region up; Mn.b 0.21 above the word line's
                                                  Metal2 pad
VSS line                              0.83        one Metal2 pitch (0.41) above the BL line
n band, upper edge                    0.87        pull-down width 0.60
p band, lower edge                    1.49        NW.d 0.31 and NW.c 0.31 above the n band
VDDC line and p band contacts         1.64        half a contact region up
p band, upper edge                    1.79        contact region 0.30 (pull-up 0.15)
cross contact on the gate q drives    2.01        Gat.d 0.07 from the p band to the poly pad, Cnt.d 0.07
cross contact on the gate qb drives   2.35        M1.b 0.18 between the two cross wires, Cnt.a 0.16
upper edge                            4.36        the qb half, turned
====================================  ==========  ============================================================

The n-well runs from 1.18 to 3.18 um (NW.d above the n bands) and the pSD from 1.19 to 3.17 um (pSD.i below the
p bands). The width is set along the n band, from the BL edge.

====================================  ==========  ============================================================
Item                                  x (um)      Rule that sets it
====================================  ==========  ============================================================
BL contact                            0           on the edge, shared with the turned neighbour
pass gate                             0.255       half a contact, Cnt.f 0.11, half a gate
n node contact                        0.51        the same again
inverter gate                         0.765       the same again
p node contact                        0.48        Cnt.c 0.07 and Gat.d 0.07 for the step of the 0.15 um pull-up;
                                                  the drain contact moves left rather than push the gate right
VSS and VDDC contacts, right edge     1.05        the pull-up's step again, 0.285 past the gate
====================================  ==========  ============================================================

A device narrower than the 0.30 um contact region needs 0.03 um more on each side of its gate for the step
(Cnt.c plus Gat.d against Cnt.f), and a device wider than it makes its band taller, by its own excess in each
half. The cell is therefore smallest with every n-channel device at 0.30 um. The 0.15 um pull-ups cost 0.03 um
of width, and the 0.60 um pull-downs 0.60 um of height.

Study of the layouts
~~~~~~~~~~~~~~~~~~~~

Three forms were compared under the ordinary logic rules. The widths and heights come from each form's rule
stack as drawn by its generator: the tall form by the generator of commit 5671c4a, the thin forms by the
present one.

===============================  =========  ==========  ======  ==========================================
Form                             Sizes      W x H (um)  um2     n-well and its ties
===============================  =========  ==========  ======  ==========================================
tall form (issue 3)              PD 0.80,   2.55 x      7.663   band along the row under VDDC, tied by the
                                 PG 0.40    3.005               strap columns at the row ends
tall form                        PD 0.30,   2.55 x      6.388   the same
                                 PG 0.30    2.505
tall form                        PD 0.60,   2.55 x      7.153   the same
                                 PG 0.30    2.805
thin cell, bitlines across the   PD 0.60,   4.36 x      4.578   one stripe along each column's bitlines;
row                              PG 0.30    1.05                a tap beside the cell in the row never
                                                                reaches it, so only strap rows across the
                                                                array could tie it
thin cell, bitlines along the    PD 0.60,   1.05 x      4.578   one band along the row, tied by the strap
row (drawn)                      PG 0.30    4.36                columns at the row ends and every eighth
                                                                word line
===============================  =========  ==========  ======  ==========================================

Every form has PU 0.15. The tall form keeps four gates side by side along its word line and two rows of poly
contacts between its bands, so its width does not change with the sizes. The thin cell puts the inverters side
by side across the word line, and its two halves share every edge contact with a neighbour. In every form the
p-substrate is tied by the substrate ties of the same straps that tie the n-well (LU.b), and no form has a tie
of its own.

Both thin forms are the same drawing. Across the row, the n-well stripe of each column is a net of its own in
``signoff``'s row model, where the cell is placed between two taps of the library in one row. Along the row,
the well is the row's own band. A small case of each was run through ``signoff run ... --only drc,lvs,lef``
(``tests/cases/row_model/``, run from a scratch copy of the project on 2026-12-23).

==============================  =========================================================================
Case                            Result
==============================  =========================================================================
n-well stripe 1.0 um inside     LU.a at the p-channel device (no n-well tie in the same well within
both side edges (across)        20 um) and NW.b1 (1.8 um of p-well between n-wells of different nets)
n-well band edge to edge, tap   no LU.a or LU.b marker; lef passed with VDDC as a Metal2 line through
with its own band (along)       the middle of the cell and VSS as Metal1 on both edges
==============================  =========================================================================

Both cases also carry rule markers of their own drawing (Cnt.f, M1.c1, M1.d and others), which do not touch the
items above. The cases and the drawn cells show what the row model needs of a row cell.

=================  ============================================================================================
Item               Need
=================  ============================================================================================
n-well             one piece from the left edge to the right, met by the tap's n-well on both sides
supply pins        a USE POWER and a USE GROUND pin across the whole width, on any metal and at any height
                   (the lef check's "rail"); the drawn cell has both on Metal2 lines
joined ports       a supply in several pieces is listed in ``joined`` and joined by the tap, or joined in the
                   cell, as the drawn cell does
tap                the library tap (``brl_strap``) on both sides, unturned, with the cell's height; it must
                   clear the cell's edge contacts, which reach 0.15 um into it, and cover their p-channel
                   contact regions with pSD (pSD.c 0.18)
site and size      the LEF SIZE equals the drawn boundary, and both widths are whole sites (``brl_site``,
                   0.01 um wide)
=================  ============================================================================================

Sizing
~~~~~~

Run: ``python -m botrell.studies.cell_sizing --out DIR --jobs 5`` on commit 7c10335, 2026-12-23, with DIR a
folder outside the repository that was not kept, 452 s on five cores. The study runs the cell bench on the
schematic at the five corners and on 40 seeded mismatch samples at tt for each pair of pull-down and pass-gate
widths (PD 0.30 to 0.60 um, PG 0.15 to 0.40 um, PU 0.15 um), takes each pair's drawn size from the generator,
and for every pair that meets the rows runs both planted faults and two conditions of the generator's
cell-supply mode, in which VDDC is lowered while one word line and both bitlines stay at 1.2 V.

================  ================================================================================================
Condition         Rule
================  ================================================================================================
rows              hold_snm, read_snm, write_trip and read_snm_mc met at every corner
faults            narrowed_pulldown and widened_pullup each caught by at least 5 mV, so that neither the bench's
                  1 mV step nor the extraction decides the catch
held              a nominal cell held (low node under half of VDDC, high node over it, both states) at 777.5 mV,
                  10 mV under the lowest cell-supply target (787.5 mV), at every corner
load              at ff_hot, 16 cells on the asserted word line and 308 held cells draw at most 4.5 mV through
                  600 ohm at every cell-supply target of the window of the time (1050 to 787.5 mV in
                  37.5 mV steps)
pick              the least drawn area that meets every condition
================  ================================================================================================

The held and load conditions are the plan's, for the window that the held test of the issue-3 cell needs
(``doc/tvgen.rst``). Every pair of the sweep met every row, so the rows set no lower bound on the sizes. The
generator's conditions and the faults do. Some pairs of the table:

=========  ============  ========  ==========  ===========  =============  ===============  ==========  ========
PD, PG     Cell          read SNM  write trip  narrowed     widened        held down to     load (mV,   Chosen
(um)       (um2)         (mV)      (mV)        pull-down    pull-up (mV)   (mV, corner)     worst)
                                               (mV)
=========  ============  ========  ==========  ===========  =============  ===============  ==========  ========
0.30 0.30  3.948         155.4     377         133.6,       172            882.5 ff_hot     14.02
                                               escapes
0.40 0.30  4.158         172.5     360         119.3,       129            837.5 ff_hot     10.90
                                               narrowly
0.40 0.35  4.158         157.6     384         103.9        186            867.5 ff_hot     12.35
0.50 0.30  4.368         186.7     346         106.1        91             797.5 ss_hot     9.35
0.60 0.30  4.578         198.3     335         94.7         58             775.0 ss_cold    4.27        yes
0.60 0.25  4.840         212.8     309         110.3        35             760.0 ss_cold    2.63
=========  ============  ========  ==========  ===========  =============  ===============  ==========  ========

Figures are the worst over the five corners (ff_hot for read SNM, ss_cold or ff_hot for the write trip). Three
pairs meet every condition, all with PD 0.60 um, and the study picks PD 0.60, PG 0.30 um, the drawn pair. It is
held down to 745.0, 775.0, 765.0, 717.5 and 717.5 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and its load
peaks at 4.27 mV at the 825 mV target. Both are close to their bounds (2.5 and 0.23 mV) and close to the issue-3
cell's (770.0 mV at ss_cold, 4.39 mV at 825 mV), on which the plan's budget was drawn up. The generator's
pre-study repeated the held test on the extracted cell with the array's hold path: held down to 775.0 mV at
ss_cold, 12.5 mV under the lowest target, 787.5 mV (``doc/tvgen.rst``, Pre-study). The load condition was run
at the targets of the window of the time, which hold the lowest target and 825 mV, where the load peaks, but
not the 64-unit window's 918.75, 881.25, 843.75 and 806.25 mV. The generator's block bench draws the plan's worst
load, 7.4 uA, at each of its eight codes (``doc/tvgen.rst``, Block bench); the cells' own load at those four
targets was not measured. The extracted cell gives the schematic's corner figures within
0.1 mV (see `Results`_). PD 0.55 um, between two grid points, was held down to 785 mV at ss_cold in a
schematic run of the same test outside the study (folder not kept), so it misses the held condition.

The first thin drawing had PD 0.40, PG 0.35 um, chosen on the rows and the faults alone. It lost its data
below 822.5 to 870 mV and loaded VDDC with up to 12.35 mV (review rows T1 and T2), because a lower beta lets the
node that stores '0' rise further when the word line is high over a lowered VDDC. The smallest cell, 0.30 um
everywhere (3.948 um2, or 3.835 um2 with 0.30 um pull-ups), fails both of those and lets the narrowed pull-down
escape (133.6 mV at ff_hot; 148.9 mV in ``signoff``'s fault run on the 3.835 um2 drawing). A 0.15 um
sg13_lv_nmos carries about as much current as a 0.20 um one (30.0 against 28.2 uA at a drain voltage of 0.1 V
at tt in the kit's model), which makes the narrowed device a milder fault than its width suggests.

brl_strap
---------

``brl_strap`` is the library tap, a column of bitcell height and 1.32 um width. It holds a substrate tie (P+
Activ in pSD) beside each n band, contacted up to the VSS line on its side, and one n-well tie between the two
VDDC lines, contacted to both. The six Metal2 lines pass through, so a bit column's bitlines and supplies run
across the strap, and two Metal3 lines, VSS and VDDC, each join the strap's two lines of their net with Via2.
The arrays' supply rails land on these Metal3 lines.

The bitcells beside it reach 0.15 um into the strap with their edge contacts. The strap covers the p-channel
ones with pSD (0.33 um from each edge, pSD.c) and keeps its n-well tie pSD.d (0.18 um) beyond that, which sets
its width. The n-well tie is then also NW.e (0.24 um) inside the well where a strap ends a row.

.. image:: strap.png
   :width: 30%

=====  =========  ================  =============================================================
Port   Direction  Layers            Shape
=====  =========  ================  =============================================================
BL     inout      Metal2            line over the full width, as in the bitcell
BLB    inout      Metal2            the same
VSS    ground     Metal2, Metal3    two lines as in the bitcell; Metal3 line x = 0.355 to 0.555 um
VDDC   supply     Metal2, Metal3    two lines as in the bitcell; Metal3 line x = 0.765 to 0.965 um
=====  =========  ================  =============================================================

The strap's schematic ``cells/brl_strap.spice`` holds no device.

Sign-off
--------

Run: ``signoff run signoff/botrell.toml`` on commit 4269285, 2026-12-23, after ``make views``.

==========  ===========================================  ===================================================
Check       brl_bitcell                                  brl_strap
==========  ===========================================  ===================================================
drc         pass, placed between two straps              pass, placed between bitcells and straps
lvs         pass, 6 devices and 5 ports                  open: see below
pex         pass, 4.02 fF of wiring capacitance          pass, 2.30 fF
lef         pass (size, site, pins, cover)               pass
rebuilt     committed ``lef/`` equals ``build/lef/``     same
spec        hold_snm, read_snm, write_trip and            no row measures it
            read_snm_mc met (see Characterization)
faults      narrowed_pulldown and widened_pullup caught  none
==========  ===========================================  ===================================================

``signoff`` refuses LVS of every cell of an analog-kind library whose schematic holds no device, and a tap
column holds none, so ``botrell:lvs:brl_strap`` stays in the pending list with a reason that starts with
'tool:'. ``python -m botrell.checks.tap`` stands in: it joins Metal1 to Metal3 through Via1 and Via2 and checks
that every port of the schematic is labelled on one net of its own, that no gate is drawn, and that every
contact on Activ is a substrate tie on VSS or an n-well tie on VDDC. ``make test`` runs it on the built strap,
and its own tests plant a short, an open line, a missing via, swapped ties, a junction contact and a gate.

Characterization
----------------

The cell bench ``python -m botrell.characterize cell`` measures the netlist that ``signoff`` extracts from the
layout. It copies the subcircuit with q and qb added as ports, includes the corner's model header, and runs
four DC decks in the run folder, one ngspice thread each. VDDC is at VDD (1.2 V) throughout. The same decks run
at the five corners and for 40 seeded mismatch samples at tt.

==============  ================  ================  ================================================================
Figure          WL                BL, BLB           Method
==============  ================  ================  ================================================================
hold SNM        0                 VDD               q forced from 0 to VDD in 1 mV steps with qb free, then the
                                                    reverse; the side of the largest square in each lobe of the
                                                    butterfly, the smaller lobe printed
read SNM        VDD               VDD               the same curves with the word line high
SVNM, SINM      VDD               VDD               N-curve of the same read sweep: the distance from the stable to
                                                    the metastable crossing, and the peak current between them; the
                                                    smaller of the two polarities
write trip      VDD               one falls         BL falls in 1 mV steps with q at '1', then BLB with qb at '1'; the
                                                    highest bitline voltage at which the cell has flipped (BWTV), the
                                                    smaller side printed
WWTV            rises             '1' side at 0     VDD minus the lowest word-line voltage that flips the cell, the
                                                    smaller side printed
leakage         0                 VDD               current drawn from VDDC, BL and BLB with q at '1' and with q at
                                                    '0', the larger printed
==============  ================  ================  ================================================================

The largest square is found along the diagonal q - qb = c. A square inside a lobe has one corner on each curve,
so its side is the distance in q between the curves on that line. The bench stops with a one-line reason, and
prints nothing, when ngspice fails, a sweep does not bracket a trip, one lobe is closed, the curves do not cross,
q or qb is missing from the netlist, or the state decks' read point does not lie on the forced curve (the decks
would then have drawn different mismatch).

Results
~~~~~~~

Run: ``signoff run signoff/botrell.toml`` on commit 4269285, 2026-12-23, after ``make views``. Tables from
``python -m botrell.characterize.plots build/signoff/botrell/spec/cell`` (``make pictures``).

===============  ======  =======  ======  =======  =======  =====================
Figure           tt      ss_cold  ss_hot  ff_cold  ff_hot   Specification
===============  ======  =======  ======  =======  =======  =====================
hold SNM (mV)    471.9   516.5    458.3   471.9    408.5    at least 300
read SNM (mV)    256     289.8    245.5   259.2    198.3    at least 120
write trip (mV)  377     335      395     371      428      at least 200
WWTV (mV)        367     320      385     369      430
SVNM (mV)        454.2   474.6    448.3   455.3    418.3
SINM (uA)        160.13  154.14   113.12  200.27   126.06
leakage (pA)     37.62   2.8      168.76  45.7     8435.79  at most 50 at tt (stretch)
===============  ======  =======  ======  =======  =======  =====================

Over 40 seeded mismatch samples at tt:

===============  =====  =====  ==============  ======  ========
Figure           mean   sigma  mean - 3 sigma  least   greatest
===============  =====  =====  ==============  ======  ========
hold SNM (mV)    464.1  8.27   439.3           444.9   478.9
read SNM (mV)    246.7  8.09   222.4           229.3   262.3
write trip (mV)  366.0  14.64  322.1           334     392
WWTV (mV)        355.4  13.95  313.5           327     382
SVNM (mV)        436.2  13.88  394.6           404.2   460.6
SINM (uA)        154.0  4.43   140.7           141.58  163.62
leakage (pA)     43.4   7.62   20.5            29.34   65.42
===============  =====  =====  ==============  ======  ========

Sigma is the sample deviation. After every sign-off run CI compares both tables with the run's bench logs
(``make check-datasheets``, ``python -m botrell.checks.datasheet``) and fails when a voltage differs by more
than 0.5 mV, a current by more than 1 %, or a figure or row is missing. The runs on commit 52f4bb0 and on a
fresh clone of commit e010901 gave every figure of both tables again. The specification's read_snm_mc row (mean
minus 3 sigma at least 40 mV) is met at 222.4 mV, as ``signoff`` also reports. Every binding row of the cell is
met, and its worst corner is ff_hot for both noise margins and ss_cold for the write trip. The standby leakage
at tt, 37.62 pA, meets the stretch row cell_leakage (at most 50 pA).

.. image:: butterfly.png
   :width: 90%

.. image:: write_trip.png
   :width: 60%

Both plots come from the same run (``make pictures``). The dashed square is the smaller lobe's square at the
worst corner.

Against the issue-3 cell (PD 0.80, PG 0.40), read SNM at ff_hot rose from 188.1 to 198.3 mV, hold SNM at
ff_hot from 397.8 to 408.5 mV, and read SNM over mismatch (mean minus 3 sigma) stayed at 222.4 mV against
223.3 mV. The write trip at ss_cold fell from 365 to 335 mV and the leakage at tt from 53.18 to 37.62 pA.

Checks of the method
~~~~~~~~~~~~~~~~~~~~

======================================  =======================================  =========================
Case                                    Second method                            Agreement
======================================  =======================================  =========================
SNM of two bench runs' read curves      brute-force search of squares on a       within 1.5 mV, both lobes
(tt seed 1 and ff_hot, in               grid of corners
``tests/cases/``)
SNM of a butterfly of straight lines    hand calculation, 2.95/7 and 3.30/7 V    exact, lobes in order
write trip, pull-up over q at 1.0 um    BL falling over 2 us in a transient      167 against 166.4 mV
(issue-3 sizes, ``tests/cases/``, tt)
write trip, nominal cell (schematic,    the same transient                       377 against 377.6 mV
tt)
WWTV, pull-up over q at 1.0 um          WL rising over 2 us in a transient       141 against 140.2 mV
(issue-3 sizes, tt)
SVNM, the same cell                     distance between the read butterfly's    424.4 against 424 mV
                                        stable and metastable crossings
SINM, nominal cell (schematic, tt)      DC current injected into q in a read     holds at 0.97 times
                                                                                 160.13 uA, flips at 1.03
leakage, nominal cell (schematic, tt)   the six devices alone at the stored      38.83 against 38.83 pA
                                        state's node voltages
======================================  =======================================  =========================

The tests are ``tests/test_curves.py`` and ``tests/test_cell_bench.py``. The nominal write trip was run once,
on the present schematic, and is not a test. The figures of the nominal rows were printed by the tests' decks
in a run on the present schematic (folder not kept); those of the other rows come from the
issue-3 runs on the fixed netlists in ``tests/cases/``, which the tests still hold.

Faults
~~~~~~

Each fault is a patch in ``tests/faults/`` that ``signoff`` applies to a copy of the project, which it then
rebuilds with ``make views`` before it reruns the one row.

=================  ===========================================  ================  ===================================
Fault              Patch                                        Row               Caught in the run above
=================  ===========================================  ================  ===================================
narrowed_pulldown  xpd_q drawn and netlisted at 0.15 um         spec:read_snm     94.7 mV at ff_hot, 1 of 5 corners
                                                                                  under 120 mV
widened_pullup     xpu_q drawn and netlisted at 1.0 um          spec:write_trip   58 mV at ff_hot, 5 of 5 corners
                                                                                  under 200 mV (58 to 103 mV)
=================  ===========================================  ================  ===================================

Reproduce
---------

::

   make views
   signoff run signoff/botrell.toml
   make pictures                                         # after the sign-off, for the cell plots
   python -m botrell.cells bitcell --pd-q 0.40 --out build   # one cell with chosen sizes
   python -m botrell.studies.cell_sizing --out build/sizing --jobs 4
   signoff sim signoff/botrell.toml cell --corner ff_hot # the cell bench at one corner
