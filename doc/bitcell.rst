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
BL, BLB, two VSS lines and two VDDC lines run along the row on Metal2. The word line is a Metal3 strip across
the cell, reached from each pass gate's poly contact on the edge through Metal1, Via1, a Metal2 pad and Via2.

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
xpg_q         sg13_lv_nmos  0.35      BL, WL, q             VSS
xpd_q         sg13_lv_nmos  0.40      q, qb, VSS            VSS
xpu_q         sg13_lv_pmos  0.15      q, qb, VDDC           VDDC
xpg_qb        sg13_lv_nmos  0.35      BLB, WL, qb           VSS
xpd_qb        sg13_lv_nmos  0.40      qb, q, VSS            VSS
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
BLB    inout      Metal2   0.20 um line over the full width, y = 3.44 to 3.64 um
WL     input      Metal3   0.40 um strip over the full height, x = 0.325 to 0.725 um
VSS    ground     Metal2   two 0.20 um lines, y = 0.73 to 0.93 and 3.03 to 3.23 um
VDDC   supply     Metal2   two 0.20 um lines, y = 1.34 to 1.54 and 2.42 to 2.62 um
=====  =========  =======  =========================================================

The two lines of VSS and of VDDC are joined by the strap columns, not inside the cell, so ``signoff`` takes
them as joined by the level above (``joined = ["VDDC", "VSS"]``). The storage nodes are q (BL side) and qb.
Magic's extraction keeps both names.

Size
~~~~

The cell is 1.05 um wide and 3.96 um tall, 4.158 um2 on the row pitch. That is 54 % of the tall form it
replaces (7.663 um2) and 4 % over the specification's stretch row cell_area (at most 4.0 um2). The smallest
drawing of the same form, with every n-channel device at 0.30 um, is 3.948 um2, but one of the planted faults
then escapes (see `Sizing`_).

``signoff`` prints the stretch row as 5.751 um2, "the bounding box of brl_bitcell". That box (1.35 x 4.26 um)
holds every drawn shape, including the halves of the edge contacts, their Activ and Metal1, and the word-line
poly pads and Metal3 strip that lie over the neighbours. It is not the area that the cell takes in an array,
which is its outline (the LEF SIZE and PR boundary), and which ``signoff`` itself reports as
``brl_bitcell.area_um2`` = 4.158 in the same run. tool: the stretch row cell_area measures the drawn bounding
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
n band, upper edge                    0.67        pull-down width 0.40
VSS line                              0.83        one Metal2 pitch (0.41) above the BL line
p band, lower edge                    1.29        NW.d 0.31 and NW.c 0.31 above the n band
VDDC line and p band contacts         1.44        half a contact region up
p band, upper edge                    1.59        contact region 0.30 (pull-up 0.15)
cross contact on the gate q drives    1.81        Gat.d 0.07 from the p band to the poly pad, Cnt.d 0.07
cross contact on the gate qb drives   2.15        M1.b 0.18 between the two cross wires, Cnt.a 0.16
upper edge                            3.96        the qb half, turned
====================================  ==========  ============================================================

The n-well runs from 0.98 to 2.98 um (NW.d above the n bands) and the pSD from 0.99 to 2.97 um (pSD.i below the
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
(Cnt.c plus Gat.d against Cnt.f), and a device wider than it makes its band taller. The cell is therefore
smallest with every n-channel device at 0.30 um. The 0.15 um pull-ups cost 0.03 um of width.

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
tall form                        PD 0.40,   2.55 x      6.643   the same
                                 PG 0.35    2.605
thin cell, bitlines across the   PD 0.40,   3.96 x      4.158   one stripe along each column's bitlines;
row                              PG 0.35    1.05                a tap beside the cell in the row never
                                                                reaches it, so only strap rows across the
                                                                array could tie it
thin cell, bitlines along the    PD 0.40,   1.05 x      4.158   one band along the row, tied by the strap
row (drawn)                      PG 0.35    3.96                columns at the row ends and every eighth
                                                                word line
===============================  =========  ==========  ======  ==========================================

Every form has PU 0.15. The tall form keeps four gates side by side along its word line and two rows of poly
contacts between its bands, so its width does not change with the sizes. The thin cell puts the inverters side
by side across the word line, and its two halves share every edge contact with a neighbour.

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
joined ports       a supply in several pieces is listed in ``joined`` and joined by the tap
tap                the library tap (``brl_strap``) on both sides, unturned, with the cell's height; it must
                   clear the cell's edge contacts, which reach 0.15 um into it, and cover their p-channel
                   contact regions with pSD (pSD.c 0.18)
site and size      the LEF SIZE equals the drawn boundary, and both widths are whole sites (``brl_site``,
                   0.01 um wide)
=================  ============================================================================================

Sizing
~~~~~~

``python -m botrell.studies.cell_sizing --out DIR --jobs 5`` runs the cell bench on the schematic at the five
corners and on 40 seeded mismatch samples at tt for each pair of pull-down and pass-gate widths, with PU 0.15,
and runs both planted faults on each pair that meets every row.

Every pair of the sweep met every binding row, the all-minimum cell (0.15 um everywhere) too, with 143.3 mV of
read SNM at ff_hot (run in ``/work/runs/sizing/below``, not kept). The rows therefore set no lower bound on the
sizes, and the choice came from the layout and from the faults.

=========  ==========  ===========  ===========  ============  ==============  ===============  ========
PD, PG     Cell (um2)  read SNM     write trip   hold SNM      narrowed        widened pull-up  Chosen
(um)                   (mV)         (mV)         (mV)          pull-down (mV)  (mV)
=========  ==========  ===========  ===========  ============  ==============  ===============  ========
0.30 0.30  3.948       155.4        377          422.7         133.6, escapes  172, caught
0.35 0.35  4.053       149.5        not run      not run       111.1, caught   not run
0.40 0.35  4.158       157.6        384          419.0         103.9, caught   186, caught      yes
0.45 0.35  4.263       165.0        377          416.6         97.0, caught    173, caught
=========  ==========  ===========  ===========  ============  ==============  ===============  ========

Figures are the worst over the five corners on the schematic (ff_hot for the noise margins, ss_cold or ff_hot
for the write trip), from the bench runs in ``/work/runs/faultprobe`` (not kept). The extracted cell of the
chosen pair gives the same figures within 0.1 mV (see `Results`_).

The smallest cell, 0.30 um everywhere, holds a read SNM of 133.6 mV at ff_hot with its pull-down under q
narrowed to 0.15 um, so the planted fault narrowed_pulldown escapes. A 0.15 um sg13_lv_nmos also carries more
current than its width suggests (30.0 uA against 28.2 uA for 0.20 um at a drain voltage of 0.1 V at tt, in the
kit's model), which makes the narrowed device a milder fault than a halved width. The fault is caught from a
pass gate of 0.35 um. At PD 0.35 um that costs 6 mV of read SNM against the smallest cell, so the cell would be
made weaker to catch a fault. At PD 0.40 um the read SNM (157.6 mV), its mismatch figure and the write trip are
at or above the smallest cell's, hold SNM is 3.7 mV lower, and both faults are caught with 14 to 16 mV to spare.
That is the drawn pair, at 5 % more area than the smallest cell.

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

Run: ``signoff run signoff/botrell.toml`` on commit a51a22b, 2026-12-23, after ``make views``.

==========  ===========================================  ===================================================
Check       brl_bitcell                                  brl_strap
==========  ===========================================  ===================================================
drc         pass, placed between two straps              pass, placed between bitcells and straps
lvs         pass, 6 devices and 5 ports                  open: see below
pex         pass, 3.19 fF of wiring capacitance          pass, 2.31 fF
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

Run: ``signoff run signoff/botrell.toml`` on commit a51a22b, 2026-12-23, after ``make views``. Tables from
``python -m botrell.characterize.plots build/signoff/botrell/spec/cell`` (``make pictures``).

===============  ======  =======  ======  =======  =======  =====================
Figure           tt      ss_cold  ss_hot  ff_cold  ff_hot   Specification
===============  ======  =======  ======  =======  =======  =====================
hold SNM (mV)    481.6   525.4    472.2   476.5    419      at least 300
read SNM (mV)    216.8   251.7    203.2   222.2    157.6    at least 120
write trip (mV)  429     384      452     417      493      at least 200
WWTV (mV)        402     352      422     400      471
SVNM (mV)        413.8   434.1    408.8   415      377.6
SINM (uA)        102.23  99.05    70.99   129.73   77.61
leakage (pA)     26.61   1.71     134.09  27.34    7374.32  at most 50 at tt (stretch)
===============  ======  =======  ======  =======  =======  =====================

Over 40 seeded mismatch samples at tt:

===============  =====  =====  ==============  =====  ========
Figure           mean   sigma  mean - 3 sigma  least  greatest
===============  =====  =====  ==============  =====  ========
hold SNM (mV)    474.5  5.66   457.5           456.7  484.5
read SNM (mV)    206.3  9.67   177.3           181.6  225.9
write trip (mV)  420.3  13.16  380.8           387    446
WWTV (mV)        393.2  12.03  357.2           363    419
SVNM (mV)        391.7  16.79  341.3           342.2  416.4
SINM (uA)        97.2   3.84   85.7            90.09  103.72
leakage (pA)     31.0   6.05   12.8            21.96  48.57
===============  =====  =====  ==============  =====  ========

Sigma is the sample deviation. The specification's read_snm_mc row (mean minus 3 sigma at least 40 mV) is met
at 177.3 mV, as ``signoff`` also reports. Every binding row of the cell is met, and its worst corner is ff_hot
for both noise margins and ss_cold for the write trip. The standby leakage at tt, 26.61 pA, meets the stretch
row cell_leakage (at most 50 pA).

.. image:: butterfly.png
   :width: 90%

.. image:: write_trip.png
   :width: 60%

Both plots come from the same run (``make pictures``). The dashed square is the smaller lobe's square at the
worst corner.

Against the issue-3 cell (PD 0.80, PG 0.40), read SNM at ff_hot fell from 188.1 to 157.6 mV and read SNM over
mismatch (mean minus 3 sigma) from 223.3 to 177.3 mV. Hold SNM at ff_hot rose from 397.8 to 419.0 mV, the write
trip at ss_cold from 365 to 384 mV, and the leakage at tt fell from 53.18 to 26.61 pA.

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
write trip, nominal cell (schematic,    the same transient                       429 against 428.2 mV
tt)
WWTV, pull-up over q at 1.0 um          WL rising over 2 us in a transient       141 against 140.2 mV
(issue-3 sizes, tt)
SVNM, the same cell                     distance between the read butterfly's    424.4 against 424 mV
                                        stable and metastable crossings
SINM, nominal cell (schematic, tt)      DC current injected into q in a read     holds at 0.97 times
                                                                                 102.23 uA, flips at 1.03
leakage, nominal cell (schematic, tt)   the six devices alone at the stored      27.68 against 27.68 pA
                                        state's node voltages
======================================  =======================================  =========================

The tests are ``tests/test_curves.py`` and ``tests/test_cell_bench.py``. The nominal write trip was run once,
on the present schematic, and is not a test. The figures of the nominal rows were printed by the tests' decks
in a run on the present schematic (``/work/runs/methods``, not kept); those of the other rows come from the
issue-3 runs on the fixed netlists in ``tests/cases/``, which the tests still hold.

Faults
~~~~~~

Each fault is a patch in ``tests/faults/`` that ``signoff`` applies to a copy of the project, which it then
rebuilds with ``make views`` before it reruns the one row.

=================  ===========================================  ================  ===================================
Fault              Patch                                        Row               Caught in the run above
=================  ===========================================  ================  ===================================
narrowed_pulldown  xpd_q drawn and netlisted at 0.15 um         spec:read_snm     103.9 mV at ff_hot, 1 of 5 corners
                                                                                  under 120 mV
widened_pullup     xpu_q drawn and netlisted at 1.0 um          spec:write_trip   186 mV at ss_cold, 4 of 5 corners
                                                                                  under 200 mV (186 to 205 mV)
=================  ===========================================  ================  ===================================

Reproduce
---------

::

   make views
   signoff run signoff/botrell.toml
   make pictures                                         # after the sign-off, for the cell plots
   python -m botrell.cells bitcell --pd-q 0.30 --out build   # one cell with chosen sizes
   python -m botrell.studies.cell_sizing --out build/sizing --jobs 4
   signoff sim signoff/botrell.toml cell --corner ff_hot # the cell bench at one corner
