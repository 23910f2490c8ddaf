Bitcell and tap strap
=====================

brl_bitcell
-----------

``brl_bitcell`` is a tall 6T cell drawn under the ordinary logic rules of SG13G2. The pull-downs and pass
gates share one n band above the word line, and the pull-ups sit in a p band under the VDDC rail. The n-well
and the pSD implant run unbroken from the left edge to the right edge, so that the strap columns at the ends of
a row tie every pull-up (LU.a). Rows are mirrored about the rails, which are shared with the neighbouring row
together with the supply contacts, the n-well and the pSD.

The inverter gates run straight from the n band to the p band. Their shared sources reach the rail contacts on
the cell edges through narrow stubs of Activ, so no Metal1 strap crosses the word line. The cross-coupling
uses two rows of poly contacts between the bands: the gate under q's inverter (net qb) is contacted in the upper
row and the gate under qb's inverter (net q) in the lower row, each with a horizontal Metal1 wire from the
opposite storage node. The word line is a Metal1 line below the n band that contacts both pass-gate polys.
BL and BLB are Metal2 lines at the cell sides, each with a Via1 on its bitline contact.

.. image:: bitcell.png
   :width: 60%

Drawn from ``build/gds/brl_bitcell.gds`` by ``make pictures`` (``python -m botrell.render``).

Devices
~~~~~~~

All devices have L = 0.13 um. The schematic is ``cells/brl_bitcell.spice``.

============  ============  ========  ====================  ==========
Device        Model         W (um)    Drain, gate, source   Body
============  ============  ========  ====================  ==========
xpg_q         sg13_lv_nmos  0.40      BL, WL, q             VSS
xpd_q         sg13_lv_nmos  0.80      q, qb, VSS            VSS
xpu_q         sg13_lv_pmos  0.15      q, qb, VDDC           VDDC
xpg_qb        sg13_lv_nmos  0.40      BLB, WL, qb           VSS
xpd_qb        sg13_lv_nmos  0.80      qb, q, VSS            VSS
xpu_qb        sg13_lv_pmos  0.15      qb, q, VDDC           VDDC
============  ============  ========  ====================  ==========

The widths are those of the plan's schematic sizing sweep. The generator takes each device's width on its own
(``bitcell(pd_q=..., pu_qb=...)``), so a planted fault can change one device in one line.

Ports
~~~~~

=====  =========  =======  =========================================================
Port   Direction  Layer    Shape
=====  =========  =======  =========================================================
BL     inout      Metal2   0.20 um line over the full height, x = 0.155 to 0.355 um
BLB    inout      Metal2   0.20 um line over the full height, x = 2.195 to 2.395 um
WL     input      Metal1   0.16 um line over the full width, y = 0.285 to 0.445 um
VDDC   supply     Metal1   0.21 um rail centred on the top edge
VSS    ground     Metal1   0.21 um rail centred on the bottom edge
=====  =========  =======  =========================================================

The storage nodes are q (BL side) and qb. Magic's extraction keeps both names.

Size
~~~~

The cell is 2.55 um wide and 3.005 um tall, 7.663 um2 on the row pitch. It misses the specification's stretch
row cell_area (at most 4.0 um2). A thin cell would be smaller, but its isolated n-well stripe cannot meet LU.a
between strap columns (design review R3). ``signoff`` reports the stretch figure as 9.218 um2, because it
measures the drawn bounding box, which includes the halves of the rails, the n-well and the pSD that overlap the
mirrored row.

The height is set by the following stack, from the VSS edge up.

====================================  ==========  ============================================================
Item                                  Top (um)    Rule that sets it
====================================  ==========  ============================================================
VSS rail, upper half                  0.105       0.21 um rail, so that a strap's Via1 lands in it (V1.c)
word line and pass-gate contacts      0.445       M1.b 0.18 from the rail, Cnt.a 0.16
n band (pull-down width)              1.385       Cnt.e 0.14 from the word-line contacts, W = 0.80
poly contact row a                    1.685       Cnt.e 0.14 from the n band
poly contact row b                    2.165       Cnt.d 0.07 twice and Gat.b 0.18 between the facing poly pads
p band (contact region)               2.605       Cnt.e 0.14 from row b, Cnt.a + 2 Cnt.c = 0.30
VDDC stub pad, lower half             3.005       Gat.c 0.18 and Gat.d 0.07 past the p band, half of 0.30
====================================  ==========  ============================================================

The gap between the bands (0.92 um) is larger than NW.d plus NW.c (0.62 um), so the n-well edge is placed in
its middle, at 1.845 um, together with the pSD edge (pSD.j and pSD.c hold there).

The width is set along the n band, from the left edge.

====================================  ==========  ============================================================
Item                                  x (um)      Rule that sets it
====================================  ==========  ============================================================
BL contact                            0.255       Act.b / 2 to the neighbour, Cnt.c, half of Cnt.a
pass gate                             0.510       Cnt.f 0.11 on each side of the contact
q contact and spine                   0.765       Cnt.f 0.11
inverter gate under q                 1.050       Cnt.c + Gat.d 0.14 for the 0.15 um pull-up's step
inverter gate under qb                1.500       the upper poly pad sits 0.055 um right of its gate so its
                                                  Metal1 clears the q spine (M1.b); the next gate stands
                                                  Gat.b 0.18 beyond that pad
qb contact, pass gate, BLB contact    1.785 on    the mirror image
right edge                            2.550       Act.b / 2 past the BLB contact region
====================================  ==========  ============================================================

Act.c (0.23 um of diffusion past a gate) sets where the n band steps from the pass-gate width to the pull-down
width: the step lies 0.01 um left of the q contact's centre.

brl_strap
---------

``brl_strap`` is the library tap, a column of bitcell height and 0.80 um width. It holds a substrate tie
(P+ Activ in pSD) under the VSS rail and an n-well tie (N+ Activ in the n-well) under the VDDC rail, each
0.30 um by 0.42 um (Act.d) and contacted to its rail. The word line passes through on Metal1, and two Metal2
straps, VSS and VDDC, join the rails of every row, each with a Via1 on its own rail. The strap is 0.80 um wide
so that the n-well tie stays NW.e (0.24 um) inside the n-well where a strap ends a row.

.. image:: strap.png
   :width: 15%

=====  =========  ================  =============================================
Port   Direction  Layers            Shape
=====  =========  ================  =============================================
VDDC   supply     Metal1, Metal2    rail on the top edge, strap at x = 0.505 to 0.705 um
VSS    ground     Metal1, Metal2    rail on the bottom edge, strap at x = 0.095 to 0.295 um
WL     input      Metal1            0.16 um line over the full width
=====  =========  ================  =============================================

The strap's schematic ``cells/brl_strap.spice`` holds no device.

Sign-off
--------

Run: ``signoff run signoff/botrell.toml`` on commit 3941c71, 2026-12-23, after ``make views``.

==========  ===========================================  ===================================================
Check       brl_bitcell                                  brl_strap
==========  ===========================================  ===================================================
drc         pass, placed between two straps              pass, placed between bitcells and straps
lvs         pass, 6 devices and 5 ports                  open: see below
pex         pass, 2.72 fF of wiring capacitance          pass, 1.21 fF
lef         pass (size, site, pins, cover)               pass
rebuilt     committed ``lef/`` equals ``build/lef/``     same
spec        hold_snm, read_snm, write_trip and            no row measures it
            read_snm_mc met (see Characterization)
faults      narrowed_pulldown and widened_pullup caught  none
==========  ===========================================  ===================================================

``signoff`` refuses LVS of every cell of an analog-kind library whose schematic holds no device, and a tap
column holds none, so ``botrell:lvs:brl_strap`` stays in the pending list with a reason that starts with
'tool:'. ``python -m botrell.checks.tap`` stands in: it joins Metal1 and Metal2 through Via1 and checks that
every port of the schematic is labelled on one net of its own, that no gate is drawn, and that every contact on
Activ is a substrate tie on VSS or an n-well tie on VDDC. ``make test`` runs it on the built strap, and its own
tests plant a short, an open rail, a missing via, swapped ties, a junction contact and a gate.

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

Run: ``signoff run signoff/botrell.toml`` on commit 3941c71, 2026-12-23, after ``make views``. Tables from
``python -m botrell.characterize.plots build/signoff/botrell/spec/cell`` (``make pictures``).

===============  ======  =======  ======  =======  =======  =====================
Figure           tt      ss_cold  ss_hot  ff_cold  ff_hot   Specification
===============  ======  =======  ======  =======  =======  =====================
hold SNM (mV)    463.1   509.3    446.9   466.1    397.8    at least 300
read SNM (mV)    251.1   288.8    238.8   255.4    188.1    at least 120
write trip (mV)  409     365      430     401      464      at least 200
WWTV (mV)        405     355      426     404      472
SVNM (mV)        450.8   473.8    445.7   451      412.7
SINM (uA)        215.02  210.67   151.08  268.06   162.53
leakage (pA)     53.18   3.96     234.47  65.81    10434.4  at most 50 at tt (stretch)
===============  ======  =======  ======  =======  =======  =====================

Over 40 seeded mismatch samples at tt:

===============  =====  =====  ==============  ======  ========
Figure           mean   sigma  mean - 3 sigma  least   greatest
===============  =====  =====  ==============  ======  ========
hold SNM (mV)    457.4  7.47   435.0           444.1   473.6
read SNM (mV)    244.4  7.02   223.3           223.4   257
write trip (mV)  399.1  12.61  361.3           369     428
WWTV (mV)        395.3  12.16  358.8           366     424
SVNM (mV)        435.2  13.83  393.7           398.4   457.1
SINM (uA)        207.6  5.82   190.1           195.64  220.38
leakage (pA)     58.1   8.62   32.2            42.27   82.46
===============  =====  =====  ==============  ======  ========

Sigma is the sample deviation. The specification's read_snm_mc row (mean minus 3 sigma at least 40 mV) is met
at 223.3 mV, as ``signoff`` also reports. Every binding row of the cell is met, and its worst corner is ff_hot
for both noise margins and ss_cold for the write trip.

.. image:: butterfly.png
   :width: 90%

.. image:: write_trip.png
   :width: 60%

Both plots come from the same run (``make pictures``). The dashed square is the smaller lobe's square at the
worst corner.

The leakage at tt is 53.18 pA against the stretch limit of 50 pA. With q at '1' it is drawn mostly from VDDC
through the pull-up over q into the 0.80 um pull-down under q, which is off with 1.2 V across it. A narrower
pull-down would cost read SNM, and the cell is drawn at the minimum length only, so the row stays missed and is
printed. No size was changed after extraction: the plan's schematic sizes meet every binding row.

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
(schematic, tt)
write trip, nominal cell (schematic,    the same transient                       409 against 408.3 mV
tt)
WWTV, pull-up over q at 1.0 um          WL rising over 2 us in a transient       141 against 140.2 mV
(schematic, tt)
SVNM, the same cell                     distance between the read butterfly's    424.4 against 424 mV
                                        stable and metastable crossings
SINM, nominal cell (schematic, tt)      DC current injected into q in a read     holds at 0.97 times
                                                                                 215.02 uA, flips at 1.03
leakage, nominal cell (schematic, tt)   the six devices alone at the stored      54.68 against 54.68 pA
                                        state's node voltages
======================================  =======================================  =========================

The tests are ``tests/test_curves.py`` and ``tests/test_cell_bench.py``. The nominal write trip was run once
while the bench was written and is not a test. The other figures of the last column were printed by the same
decks as the tests, in runs that were not kept.

Faults
~~~~~~

Each fault is a patch in ``tests/faults/`` that ``signoff`` applies to a copy of the project, which it then
rebuilds with ``make views`` before it reruns the one row.

=================  ===========================================  ================  ===================================
Fault              Patch                                        Row               Caught in the run above
=================  ===========================================  ================  ===================================
narrowed_pulldown  xpd_q drawn and netlisted at 0.15 um         spec:read_snm     45.1 mV at ff_hot, 2 of 5 corners
                                                                                  under 120 mV
widened_pullup     xpu_q drawn and netlisted at 1.0 um          spec:write_trip   140 mV at ff_hot, every corner
                                                                                  under 200 mV (140 to 167 mV)
=================  ===========================================  ================  ===================================

The bench takes 1.4 to 1.6 s a corner or sample on one core (measured by running it alone on each corner's
header and netlist of the run above), so the 45 runs of a sign-off take about 70 s of CPU.

Reproduce
---------

::

   make views
   signoff run signoff/botrell.toml
   make pictures                                             # after the sign-off, for the cell plots
   python -m botrell.cells.bitcell --pd-q 0.80 --out build   # one cell with chosen sizes
   signoff sim signoff/botrell.toml cell --corner ff_hot     # the cell bench at one corner
