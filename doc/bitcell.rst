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

Run: ``signoff run signoff/botrell.toml`` on this tree, 2026-12-23, after ``make views``.

==========  ===========================================  ===================================================
Check       brl_bitcell                                  brl_strap
==========  ===========================================  ===================================================
drc         pass, placed between two straps              pass, placed between bitcells and straps
lvs         pass, 6 devices and 5 ports                  open: see below
pex         pass, 2.72 fF of wiring capacitance          pass, 1.21 fF
lef         pass (size, site, pins, cover)               pass
rebuilt     committed ``lef/`` equals ``build/lef/``     same
==========  ===========================================  ===================================================

``signoff`` refuses LVS of every cell of an analog-kind library whose schematic holds no device, and a tap
column holds none, so ``botrell:lvs:brl_strap`` stays in the pending list with a reason that starts with
'tool:'. ``python -m botrell.checks.tap`` stands in: it joins Metal1 and Metal2 through Via1 and checks that
every port of the schematic is labelled on one net of its own, that no gate is drawn, and that every contact on
Activ is a substrate tie on VSS or an n-well tie on VDDC. ``make test`` runs it on the built strap, and its own
tests plant a short, an open rail, a missing via, swapped ties, a junction contact and a gate.

The cell's rows (hold, read and write margins, leakage) are measured by the cell bench, which is not built
yet.

Reproduce
---------

::

   make views
   make pictures
   signoff run signoff/botrell.toml
   python -m botrell.cells.bitcell --pd-q 0.80 --out build   # one cell with chosen sizes
