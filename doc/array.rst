Arrays and edge dummy
=====================

An array is a core of R x C ``brl_bitcell`` framed by edge dummies and tap straps. One row of ``brl_dummy``
lies below the core and one above it, and one dummy column stands at each side, so no core cell lies on the
array's edge. Strap columns of ``brl_strap`` stand at both outer edges and after every eighth core column,
unless the core ends there, because the outer strap then follows one dummy column later. Rows are
mirrored about their rails: grid row 0 (the lower dummy row) is upright with VSS on its lower edge, and every
odd grid row is flipped. Columns are not mirrored.

.. image:: array8.png
   :width: 70%

``brl_array8`` drawn from ``build/gds/brl_array8.gds`` by ``make pictures`` (``python -m botrell.render``,
labels left out). The Metal3 rails are the red bands over the dummy rows; the dashed outlines are the leaf
cells' boundaries.

The compiler reads one floorplan, ``botrell.compiler.plan``, which holds the grid, the net of every leaf
cell's port and the array's pins. The tiler, the netlister and the LEF writer take what they need from it,
and the tiler draws connections only through abutment and the few shapes listed below, so LVS compares the
plan's nets with what the drawing really joins.

=============  ===============================================  ==================================
Part           Output                                           Module
=============  ===============================================  ==================================
plan           grid, nets of every leaf cell, ports and pins    ``botrell.compiler.plan``
tiler          GDS with one reference a leaf cell               ``botrell.compiler.tiler``
netlister      hierarchical SPICE, leaf schematics inside       ``botrell.compiler.netlist``
LEF writer     LEF 5.8 macro, CLASS BLOCK                       ``botrell.lef.block_lef``
=============  ===============================================  ==================================

Running the compiler
--------------------

::

   python -m botrell compile --rows 16 --cols 16 --out build

writes ``build/gds/brl_array16.gds``, ``build/spice/brl_array16.spice`` and ``build/lef/brl_array16.lef``.
A square core is named ``brl_arrayN`` and any other ``brl_arrayRxC``. Rows and columns from 2 to 32 are
accepted. Any other size, a value that is not a whole number, or an output folder that is a file or cannot be
written ends with one line on standard error and exit status 1 (2 for a value that argparse refuses), and no
file is written. The three files are first written into a hidden folder under ``--out`` and moved into place
together. ``--cells`` names the folder of the leaf schematics (default ``cells``). ``make views`` draws the
leaf cells and compiles the 8x8 and 16x16 arrays.

The SPICE and LEF of both arrays are committed in ``views/``, each with a first line that names the command
that wrote it. The ``[[rebuilt]]`` entries of ``signoff/botrell.toml`` hold them equal to what CI builds. The
GDS is never committed.

Top cell
--------

Apart from the leaf references, the top cell holds the following shapes.

=============================  ==========================================================================
Shape                          Purpose
=============================  ==========================================================================
word line tie (Metal1)         joins each dummy row's word-line track to its VSS rail in the left margin
dummy bitline ties (Via1)      takes both bitlines of each dummy column to the lower VSS rail
VSS rail (Metal3, 1.0 um)      over the lower dummy row, with two Via2 on each strap column's VSS line
VDDC rail (Metal3, 1.0 um)     over the upper dummy row, with two Via2 on each strap column's VDDC line
pin stubs (Metal1, Metal2)     carry each word line and bitline 0.5 um out to the outline's edge
pin shapes and labels          one a port, on the pin datatype of its metal
PR boundary                    the outline
=============================  ==========================================================================

The outline is the grid plus a margin of 0.5 um on every side, which holds the rail halves, the dummies' poly
ties, the strap's pSD and the n-well that passes the outer VDDC rail of an odd core.

Ports
-----

The port names are defined once, in ``botrell.compiler.plan.ports``, and the netlister, the tiler and the LEF
writer take them from there. Later blocks add the periphery and generator ports of the plan's array port table
in the same place.

==============  =========  =======  =================================================================
Port            Direction  Layer    Shape
==============  =========  =======  =================================================================
WL[R-1:0]       input      Metal1   0.16 x 0.5 um at the left edge, on core row i's word-line track
BL[C-1:0]       inout      Metal2   0.20 x 0.5 um at the lower edge, on core column j's BL line
BLB[C-1:0]      inout      Metal2   0.20 x 0.5 um at the lower edge, on core column j's BLB line
VDDC            supply     Metal3   1.0 um rail over the upper dummy row, full width
VSS             ground     Metal3   1.0 um rail over the lower dummy row, full width
==============  =========  =======  =================================================================

The SPICE subcircuit takes the ports in this order: the word lines, the bitlines, the complement bitlines,
VDDC and VSS. The LEF lists each metal outside the pins as an obstruction, so the pins are reached from the
outline's edge only.

Straps and latch-up
-------------------

The strap columns tie the p-substrate to VSS and the n-well to VDDC in every row, and their Metal2 lines join
every row's rails. A strap stands after core columns 7, 15 and 23, so between two straps there are at most nine
cell columns (22.95 um, one dummy and eight core columns) or, in a core of eight columns or fewer, the core
and both dummy columns (25.5 um for eight). Every strap cell holds both ties at its centre, so no transistor
is more than 13.15 um from a tie of its own kind. The kit's decks, which ``signoff`` runs on both arrays, report
no LU.a error (extra deck, p-channel devices to an n-well tie) and no LU.b error (main deck, n-channel devices
to a substrate tie), each against 20 um.

brl_dummy
---------

``brl_dummy`` is the bitcell's drawing with three changes of wiring, so its outline, wells, rails and six
devices are the bitcell's. Its word-line track is a plain Metal1 line that touches no gate, so in a dummy column
the core row's word line passes through it. Each pass gate's poly runs under the track to a contact in the VSS
rail on the cell's edge, where it is shared with the neighbouring dummy and with the mirrored row. The qb spine
runs up into the VDDC rail. The pull-down under q is then on and its pull-up off, so q sits at VSS and the
dummy holds one state without .nodeset (``tests/test_cells.py::test_dummy_holds_one_state_without_nodeset``
finds q below 10 mV and the supply current below 20 nA in an operating point at tt and ff_hot). No node floats: in a dummy row the bitlines are the core's, and in a
dummy column the tiler takes them to VSS.

.. image:: dummy.png
   :width: 50%

Drawn from ``build/gds/brl_dummy.gds`` by ``make pictures``.

============  ============  ========  ====================  ==========
Device        Model         W (um)    Drain, gate, source   Body
============  ============  ========  ====================  ==========
xpg_q         sg13_lv_nmos  0.40      BL, VSS, q            VSS
xpd_q         sg13_lv_nmos  0.80      q, VDDC, VSS          VSS
xpu_q         sg13_lv_pmos  0.15      q, VDDC, VDDC         VDDC
xpg_qb        sg13_lv_nmos  0.40      BLB, VSS, VDDC        VSS
xpd_qb        sg13_lv_nmos  0.80      VDDC, q, VSS          VSS
xpu_qb        sg13_lv_pmos  0.15      VDDC, q, VDDC         VDDC
============  ============  ========  ====================  ==========

The schematic is ``cells/brl_dummy.spice``. The dummy is drawn with the bitcell's sizes
(``dummy(**bitcell().sizes)``), so a fault that changes the bitcell's sizes changes the dummy's too and the row
keeps one height. Its ports are those of the bitcell (BL, BLB, WL, VDDC, VSS, same shapes), and it is a row
cell of ``brl_site``.

Sizes
-----

Run: ``signoff run signoff/botrell.toml`` on commit f654c73, 2026-12-23, after ``make views``.

====================  ================  ================
Figure                brl_array8        brl_array16
====================  ================  ================
grid (rows x columns) 10 x 12           18 x 21
bitcells              64                256
edge dummies          36                68
strap cells           20                54
devices               600               1944
outline (um)          28.10 x 31.05     49.30 x 55.09
area (um2)            872.5             2715.9
bitcell share         56 %              72 %
wiring capacitance    280.9 fF          935.4 fF
wiring resistors      2361              7723
====================  ================  ================

The bitcell share is the area of R x C bitcells on their 7.663 um2 pitch over the outline.

Sign-off
--------

Run: as above.

==========  ==============================================  ==============================================
Check       brl_array8                                      brl_array16
==========  ==============================================  ==============================================
drc         pass, no violation (main and extra decks)       pass, no violation
lvs         pass, 600 devices and 26 ports, flattened       pass, 1944 devices and 50 ports, flattened
pex         pass, parasitics = "rc"                         pass, parasitics = "rc"
lef         pass (size, pins, cover)                        pass
rebuilt     ``views/`` equals ``build/``                    same
==========  ==============================================  ==============================================

``brl_dummy`` passes drc between two straps, lvs (6 devices and 5 ports), pex (2.48 fF of wiring) and lef in
the same run, next to the bitcell and the strap.

The arrays have no bench yet. The tvgen, column and pattern benches measure ``brl_array16`` once the periphery
row and the generator are placed; until then their rows stand in ``signoff/pending``.

Size sweep
----------

Run: ``python -m botrell.studies.sizes --out build/sizes --jobs 2`` on commit b5eca2b, 2026-12-23, two sizes
side by side, one KLayout thread a tool run. The study compiles each size in a folder of its own, then runs the
kit's DRC (``run_drc.py``, main and extra rule sets, LU.a and LU.b among them) and the kit's LVS
(``run_lvs.py``, deep mode, strict ports) on it. These are the kit's KLayout decks, not the Magic and netgen
flow of ``signoff``. Times are wall seconds on a loaded 8-core machine. Compile times include the start of
the Python interpreter.

=====  =============  =======  ========  =========  ==========  =====  ==========  =====
Size   Cells in grid  Devices  Area um2  Compile s  DRC         DRC s  LVS         LVS s
=====  =============  =======  ========  =========  ==========  =====  ==========  =====
2x2    24             96       166.7     0.4        clean       18.0   match       3.7
3x5    45             210      327.7     0.5        clean       17.6   match       5.3
4x12   102            504      744.1     0.5        clean       23.2   match       5.3
12x4   112            504      771.0     0.4        clean       21.2   match       5.1
8x8    120            600      872.5     0.4        clean       17.5   match       7.1
9x9    154            726      1071.0    0.4        clean       20.3   match       4.9
16x16  378            1944     2715.9    0.4        clean       31.0   match       11.8
17x31  722            3762     5179.2    0.4        clean       40.3   match       16.2
32x32  1326           6936     9460.7    0.5        clean       58.7   match       55.5
=====  =============  =======  ========  =========  ==========  =====  ==========  =====

The whole study took 189 s. No size missed. 3x5, 9x9 and 17x31 have an odd number of core rows, so the upper
dummy row shares its VSS rail with a core row, whose word-line contacts then face the dummy's poly ties across
the rail. 9x9 and 17x31 have interior strap columns next to a single core column or a dummy column.

Two settings differ from the kit runners' defaults. The density rules are left out, because they are fill
rules of a whole chip. In a probe run with density on (``build/sizes_probe``, not kept) the bare 2x2 array
failed nine density categories, among them M1.j at 23 % of Metal1 against a least 35 %, and nothing else.
The LVS runs in deep mode. In flat mode the leaf cells' labels join the names of the top-level nets (for
example ``BL,BL[0]``), so the deck's strict port check fails on names alone, and at 32x32 its comparison had
not ended after 15 minutes.

The kit's LVS reader takes only M, C, R, Q, L and D lines as devices, so the study hands it a copy of the
compiled netlist (``NAME_lvs.spice`` in the run folder) in which the 12 kit device calls of the leaf
subcircuits are written as M elements. Read as written, an X call of ``sg13_lv_nmos`` is an empty subcircuit,
which the deck removes together with every circuit above it, and the deck reports a mismatch without naming
a cause. ``signoff``'s LVS and ngspice read the X form, which the kit's PSP models need.
