Arrays and edge dummy
=====================

An array is a core of R x C ``brl_bitcell`` framed by edge cells and tap straps. The bitcell's bitlines run
along its row, so each grid row of the array holds one bit column and each grid column one word line. A dummy
bit column lies below the core and one above it, and a dummy word line stands at each side, so no core cell
lies on the array's edge. Strap columns of ``brl_strap`` stand at both outer edges and after every eighth word
line, unless the core ends there, because the outer strap then follows one dummy word line later. The
periphery column (test switches, a precharge and an equaliser on each core bit column, ``doc/periphery.rst``)
stands at the right end of the bitlines, and a VSS guard ring encloses the grid and the periphery.

Grid row 0 (the lower dummy bit column) is upright and every odd grid row is flipped about its horizontal centre
line, so neighbouring rows share their word-line contacts. Between two straps the cells alternate: the cell
beside a strap is upright and the next one is turned about its vertical centre line, so neighbours in a row
share their bitline, VSS and VDDC contacts.

.. image:: array8.png
   :width: 40%

``brl_array8`` drawn from ``build/gds/brl_array8.gds`` by ``make pictures`` (``python -m botrell.render``,
labels left out). The word lines run up the picture on Metal3, the bitlines across it on Metal2, and the
Metal4 supply rails are the bands over the lower and upper dummy bit columns, the VDD strap is the Metal4 band
over the periphery column at the right, and the guard ring is the band around them all. The dashed outlines are
the leaf cells' boundaries.

The compiler reads one floorplan, ``botrell.compiler.plan``, which holds the grid, the net of every leaf
cell's port and the array's pins. The tiler, the netlister and the LEF writer take what they need from it,
and the tiler draws connections only through abutment and the few shapes listed below, so LVS compares the
plan's nets with what the drawing really joins.

=============  ===============================================  ==================================
Part           Output                                           Module
=============  ===============================================  ==================================
plan           grid, nets of every leaf cell, ports and pins    ``botrell.compiler.plan``
tiler          GDS with one reference a leaf or periphery cell  ``botrell.compiler.tiler``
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
dummy bitline ties (Via2)      in each dummy bit column, BL to every strap's VDDC Metal3 line and BLB to
                               its VSS Metal3 line
VSS rail (Metal4, 1.0 um)      over the lower dummy bit column and the switch column, 0.24 um short of the
                               VDD strap, with two Via3 on each strap column's VSS Metal3 line and two on
                               the switches' VSS line
VDDC rail (Metal4, 1.0 um)     over the upper dummy bit column, full width, with two Via3 on each strap
                               column's VDDC Metal3 line
periphery shapes               the VDD strap (Metal4), the PCH_B join and pin stub, and the switches'
                               TPCH, TPCH_B, VT and VSS lines carried down (``doc/periphery.rst``)
strap edge Activ               each row cell's edge Activ that reaches into a strap beside it, drawn
                               again (see Kit LVS); the flattened layout does not change
guard ring (Activ, pSD,        closed substrate tie around the grid, 1.0 um wide (see Guard ring)
Cont, Metal1)
ring ties (Metal3, Via2,       each strap column's VSS Metal3 line carried past the grid's lower and upper
Metal2, Via1)                  edges onto the ring, and the switches' VSS line below the grid, with two
                               Via2 over two Via1 on each tie
pin stubs (Metal2, Metal3)     carry each bitline and word line 1.545 um out to the outline's edge, over
                               the ring
pin shapes and labels          one a port, on the pin datatype of its metal
PR boundary                    the outline
=============================  ==========================================================================

The outline is the grid and the periphery column (1.8 um of switches in the well gap, and 4.6 um of precharge and
equaliser) plus a margin of 1.545 um on every side, which holds the edge cells' shared contacts and poly pads that
reach up to 0.15 um past the grid, the word-line strips' ends, the guard ring and the pin stubs.

Ports
-----

The port names are defined once, in ``botrell.compiler.plan.ports``, and the netlister, the tiler and the LEF
writer take them from there. The generator will add its ports of the plan's array port table in the same place.
Until the generator is placed, TPCH, TPCH_B and VT are driven from outside the array.

==============  =========  ======  =======  ==============================================================
Port            Direction  Use     Layer    Shape
==============  =========  ======  =======  ==============================================================
WL[R-1:0]       input      signal  Metal3   0.38 x 1.545 um at the lower edge, on word line i's strip
BL[C-1:0]       inout      signal  Metal2   1.545 x 0.20 um at the left edge, on bit column j's BL line
BLB[C-1:0]      inout      signal  Metal2   1.545 x 0.20 um at the left edge, on bit column j's BLB line
PCH_B           input      signal  Metal3   0.20 x 1.545 um at the lower edge, on the precharge's PCH_B
                                            line; precharge and equalise, active low
TPCH            input      signal  Metal3   0.20 x 1.545 um at the lower edge, on the switches' TPCH line;
                                            test precharge to VT, active high
TPCH_B          input      signal  Metal3   0.20 x 1.545 um at the lower edge, on the switches' TPCH_B
                                            line; complement of TPCH, made outside the array
VT              inout      signal  Metal3   0.20 x 1.545 um at the lower edge, on the switches' VT line;
                                            test voltage, from the generator once it is placed
VDDC            inout      power   Metal4   1.0 um rail over the upper dummy bit column, full width
VDD             inout      power   Metal4   4.6 um strap over the periphery column, from the lower edge
                                            to the last core bit column
VSS             inout      ground  Metal4   1.0 um rail over the lower dummy bit column, up to 0.24 um
                                            short of the VDD strap
==============  =========  ======  =======  ==============================================================

Direction, use and layer are those of the LEF pins. After every sign-off run, ``make check-datasheets`` holds
every pin of both arrays' LEF to its row of this table (direction, use and layer) and to the ports of the
compiled netlist, and every row of the table to a pin or a whole bus of pins from index 0. A pin that the table
or the netlist does not name fails, and so does a port of the netlist without a pin.

The SPICE subcircuit takes the ports in this order: the word lines, the bitlines, the complement bitlines, PCH_B,
TPCH, TPCH_B, VT, VDDC, VDD and VSS. The three switch pins lie at the lower edge of the switch column, just below
the end of the VSS rail, where the generator is to be placed. TPCH_B and TPCH are 0.41 um apart and VT 0.82 um
right of TPCH, with the switches' VSS line between them, and VT ends 2.37 um left of PCH_B. In brl_array16 the
pins span x = 24.615 to 24.815 um (TPCH_B), 25.025 to 25.225 um (TPCH) and 25.845 to 26.045 um (VT), and in
brl_array8 14.895 to 15.095, 15.305 to 15.505 and 16.125 to 16.325 um. The LEF lists each metal outside the pins
as an obstruction, so the pins are reached from the outline's edge only. The guard ring's Metal1 carries a VSS
label but is no pin; it is covered by the Metal1 obstruction.

Guard ring
----------

The guard ring is a closed P+ substrate tie around the grid, drawn by ``botrell.cells.ring.ring`` into the
array's top cell. It is drawn there and not as a cell of its own, because a cell that holds only a tie would be
a level of hierarchy without a schematic, and each block's ring has its own size. The generator's own ring
will be drawn by the same function.

=========================  ==========  ==================================================================
Figure                     Value       Set by
=========================  ==========  ==================================================================
width (Activ, Metal1)      1.0 um      the plan's least ring width
pSD past Activ             0.03 um     pSD.c1, on both edges
contacts across the side   3           0.16 um contacts at 0.34 um pitch, 0.07 um inside Activ (Cnt.c)
outline to ring Activ      0.185 um    half of pSD.b (0.155 um) outside the ring's pSD
ring Activ to grid         0.36 um     M1.e (0.22 um) from edge-cell Metal1 0.135 um past the grid;
                                       this also clears NW.f, pSD.b and Gat.d
ties to VSS                2 a strap   below and above the grid, on each strap column's VSS Metal3 line,
                                       and 1 below it on the switches' VSS line
=========================  ==========  ==================================================================

The ring adds 1.045 um to the margin on every side: 127.2 um2 (20 %) to brl_array8 and 220.3 um2 (12 %) to
brl_array16 (outlines of commit 0955af2 in Sizes, against those of commit 52f4bb0). The VSS Metal3 line of every
strap column is carried down and up past the grid to the ring, and the switches' VSS line down to it, so
brl_array8 has five ties and brl_array16 seven.
The ring carries no array current, so its resistance is not budgeted. The periphery column stands inside the
ring, between the right strap column and the ring's right side, and the generator will stand there too.
``Plan.ring`` follows the outline, so the periphery's 6.4 um moved the ring's right side with it.

``python -m botrell.checks.guard_ring GDS CELL [--net VSS] [--width 1.0]`` checks a block's ring. It passes
when all of the following hold, and otherwise prints each failed condition with where it lies, in the cell's
micrometres, and exits with 1.

- The merged Activ under pSD holds one polygon with a hole. Where none has a hole, the check names the gap of
  the largest pSD Activ that spans all other Activ, or says that no pSD Activ encloses them.
- Every other Activ shape lies in that ring's holes.
- No part of the ring lies in n-well.
- The ring is at least 1.0 um wide at its narrowest, measured from its hole to the outside, so a tab on either
  edge is not taken for a narrow part. The narrowest width and its place are printed.
- Contacts lie on the ring, and every one is inside Metal1.
- Through Cont, Metal1 to Metal4 and the vias between them, the ring's net reaches a VSS label of the cell
  itself (labels of subcells name the subcells' ports) and no label of another net.

A missing or unreadable file, a missing cell, or a cell without Activ ends with a line on standard error and
exit status 2. ``make test`` runs the check on both built arrays. The check does not ask for contacts along
every part of the ring, and it follows no metal above Metal4.

``tests/test_guard_ring.py`` holds the cases, each drawn into a temporary folder: a good ring; a gap in the
diffusion and a gap in the implant, each reported where it is; a ring 0.95 um wide; a 1.0 um ring against a 1.05
um limit; sides of 0.95 and 1.1 um in both orders (the 0.95 um side is reported) and of 1.0 and 1.2 um in both
orders (pass, 1 um reported); a 0.3 um notch (0.8 um reported) and a tab (pass); a ring on VDDC; a ring shorted
to VDDC; a ring whose only VSS label lies in a subcell; a ring without contacts; contacts without Metal1; a
device outside the ring; an N+ spur on the ring; a ring in n-well; nested rings in both orders (pass, outer ring
reported); two rings side by side in both orders; pSD Activ that encloses nothing; no pSD Activ at all; a
missing file; a missing cell; a garbled file; a layout without Activ; and a compiled 2x3 array with and without
the tiler's ring.

The ``missing_guard_ring`` fault of ``signoff/botrell.toml`` removes the tiler's call that draws the ring
(``tests/faults/missing_guard_ring.patch``), rebuilds with ``make views``, and runs the check on
``build/gds/brl_array16.gds``. ``signoff`` reports it caught: the check exits with 1 and prints
``no closed pSD Activ ring``.

Straps and latch-up
-------------------

The strap columns tie the p-substrate to VSS and the n-well to VDDC in every grid row, join each row's two VSS
lines and two VDDC lines through their Metal3 lines, and carry the bitlines through. Between two straps there
are at most ten cell columns (10.5 um, in a core of eight word lines with both dummies), and every strap cell
holds its ties at its centre, 11.82 um apart across such a run, so no transistor is more than 6 um from a tie
of its own kind. The n-well of a grid row is one band from strap to strap, so each
strap ties the pull-ups of its own row (LU.a). The kit's decks, which ``signoff`` runs on both arrays, report
no LU.a error (extra deck, p-channel devices to an n-well tie) and no LU.b error (main deck, n-channel devices
to a substrate tie), each against 20 um.

Edge cells
----------

A dummy word line is a grid column of ``brl_dummy``. A dummy bit column is a grid row of ``brl_bitcell``
whose bitlines the tiler ties to fixed levels, BL to VDDC and BLB to VSS. A dummy in the bit-column direction
cannot turn its pass gates off inside the cell, because its word-line contacts are shared with the core cell
in the next grid row, so the word line that selects a core row also selects the edge cell in that column. With
BL at VDDC and BLB at VSS the selected edge cell is written to q = '1', which is the state it is then held in,
and no current flows through its pass gates once it is there. The corners are ``brl_dummy``.

``brl_dummy`` is the bitcell's drawing with two changes of wiring, so its outline, wells, lines and six devices
are the bitcell's. Its word-line strip is tied to both VSS lines with Via2, so both pass gates are off, and the
strip is a VSS pin. The qb node is tied to the upper VDDC line with a Via1 on the pull-up's drain contact. The
pull-down under q is then on and its pull-up off, so q sits at VSS and the dummy holds one state without
.nodeset (``tests/test_cells.py`` finds q below 10 mV and the supply current below 20 nA in an operating point
at tt and ff_hot). No node floats: its bitlines are those of its grid row.

.. image:: dummy.png
   :width: 25%

Drawn from ``build/gds/brl_dummy.gds`` by ``make pictures``.

============  ============  ========  ====================  ==========
Device        Model         W (um)    Drain, gate, source   Body
============  ============  ========  ====================  ==========
xpg_q         sg13_lv_nmos  0.30      BL, VSS, q            VSS
xpd_q         sg13_lv_nmos  0.60      q, VDDC, VSS          VSS
xpu_q         sg13_lv_pmos  0.15      q, VDDC, VDDC         VDDC
xpg_qb        sg13_lv_nmos  0.30      BLB, VSS, VDDC        VSS
xpd_qb        sg13_lv_nmos  0.60      VDDC, q, VSS          VSS
xpu_qb        sg13_lv_pmos  0.15      VDDC, q, VDDC         VDDC
============  ============  ========  ====================  ==========

The schematic is ``cells/brl_dummy.spice``. The dummy is drawn with the bitcell's sizes
(``dummy(**bitcell().sizes)``), so a fault that changes the bitcell's sizes changes the dummy's too and the row
keeps one height. Its ports are BL, BLB, VDDC and VSS with the bitcell's shapes, VSS also on the centred Metal3 strip,
and it is a row cell of ``brl_site``.

Sizes
-----

Run: ``signoff run signoff/botrell.toml -j 2`` on commit 4f9cee1, 2026-12-24. After every sign-off run CI compares
this table with the compiled views and the run's extraction (``make check-datasheets``); any difference in a size
or count fails, and so does a wiring capacitance more than 1 % away.

======================  ================  ================
Figure                  brl_array8        brl_array16
======================  ================  ================
grid (rows x columns)   10 x 12           18 x 21
bitcells                64                256
edge cells              36                68
strap cells             20                54
periphery cells         24                48
devices                 656               2056
outline (um)            22.63 x 46.69     32.35 x 81.57
area (um2)              1056.6            2638.8
bitcell share           28 %              44 %
wiring capacitance      485.1 fF          1436.9 fF
wiring resistors        0                 0
======================  ================  ================

The bitcell share is the area of R x C bitcells on their 4.578 um2 pitch over the outline. The periphery column
adds 6.4 um to the width: 298.8 um2 (39 %) to brl_array8 and 522.1 um2 (25 %) to brl_array16 against commit 0955af2
(757.8 and 2116.7 um2), of which the 1.8 um well gap is 84.0 and 146.8 um2. The test switches fill that gap, so
placing them changed neither outline. They added 32 and 64 devices and 52.9 and 101.0 fF of wiring (against 432.2
and 1335.9 fF on commit 6f80cc3). Before the guard ring (commit 52f4bb0, 630.6 and 1896.4 um2) the arrays were 28 %
and 30 % smaller than those of the tall cell (872.5 and 2715.9 um2).

Sign-off
--------

Run: as above.

==========  ==============================================  ==============================================
Check       brl_array8                                      brl_array16
==========  ==============================================  ==============================================
drc         pass, no violation (main and extra decks)       pass, no violation
lvs         pass, 656 devices and 31 ports, flattened       pass, 2056 devices and 55 ports, flattened
pex         pass, parasitics = "c"                          pass, parasitics = "c"
lef         pass (size, pins, cover)                        pass
rebuilt     ``views/`` equals ``build/``                    same
kit lvs     match, 589 devices in the top cell and 7 in     match, 1925 devices in the top cell and 7 in
            the blocks, 6.4 s                               the blocks, 8.8 s
guard ring  pass, 1 um, 1170 contacts, on VSS               pass, 1 um, 1956 contacts, on VSS
==========  ==============================================  ==============================================

The kit lvs and guard ring rows are not part of ``signoff``: ``make test`` runs ``python -m
botrell.checks.kit_lvs`` and ``python -m botrell.checks.guard_ring`` on both built arrays (kit lvs times and
guard ring figures from ``make test`` on commit f055019, on an 8-core machine).
The same ``signoff`` run caught all three faults, ``missing_guard_ring`` among them. ``brl_dummy`` passes drc
between two straps, lvs (6 devices and 4 ports), pex (2.49 fF of wiring) and lef in the same run, next to the
bitcell and the strap.

The column and precharge benches run on the extracted ``brl_array16`` (``doc/periphery.rst``), and so does the
pattern bench (next section). The tvgen bench will follow with the generator; until then its row stands in
``signoff/pending``.

Pattern test
------------

Bench ``pattern`` (``benches/pattern.sp``) writes a checkerboard into the extracted ``brl_array16`` through the
bitline pins, reads every word line back, and does the same for the inverse, for the specification's row
``pattern`` (no bit read wrong). The deck is generated by ``python -m botrell.characterize.pattern deck``, and the
same module judges each run's log (``judge``), as the bench's ``post`` script in ``signoff/common.toml``.

=========  ==========================================  ============================================
Cycles     Operation                                   Data
=========  ==========================================  ============================================
1, 2       write word lines 0, 2 ... 14 at once, then  checkerboard: cell (word w, bit b) holds
           1, 3 ... 15 at once                         (w + b) mod 2, 1 being BL high
3 to 18    read word lines 0 to 15, one a cycle        16 bits a read
19, 20     write even, then odd word lines             inverse: 1 - (w + b) mod 2
21 to 36   read word lines 0 to 15                     16 bits a read
=========  ==========================================  ============================================

Each cycle takes 2.5 ns, so the transient runs 90 ns with a 50 ps step limit, under the 100 ps of review row
R6. One cycle:

=========  ======================================================================================
Time (ns)  Event (edges of 50 ps)
=========  ======================================================================================
0          PCH_B falls: precharge and equaliser on (from the second cycle; the first starts low)
1.00       PCH_B rises
1.05       write only: the write drivers connect the data lines to BL and BLB
1.20       the word line or lines rise; 50 % at 1.225
1.325      read only: split of every bit column sampled, word line falls
1.90       write only: word lines fall
2.00       write only: write drivers off
=========  ======================================================================================

The testbench holds the write drivers (switches of 100 ohm from each bitline to one of two complementary data
lines), the precharge timing and the read decision; the array holds no ideal element. The test switches are held
in normal mode, TPCH low and TPCH_B high, with VT at 0 V through the generator's 600 ohm, and VDDC ramps up in the
first 0.1 ns as in the column bench (``doc/periphery.rst``).

A read is right when BL minus BLB at the sampling point has the sense of the stored value and at least 50 mV. The
bench prints ``errors`` (bits read wrong, of 512), ``split_min_mv`` (the least split of a right read, in its sense)
and ``bl_step_mv`` (the highest bitline above VDD from PCH_B's rise to the word line's, over all 36 cycles). A
measure that is missing, failed, garbled or printed twice, or a step whose maximum lies outside its window (ngspice
gives 0 at 0 s for a window past the run's end), makes the script exit 1 and the run void, never a count of zero.

The sampling point lies 100 ps after the word line's 50 % point, 2.3 times the slowest split time to 100 mV (44.1
ps at ss_hot in the same run). There the split is 238 to 442 mV, short of the full swing, so a slow, disturbed or
coupled read lowers ``split_min_mv`` instead of hiding under a rail. A shorter word-line pulse also leaves less to
precharge.

Run: ``signoff run signoff/botrell.toml`` in ``.ci/run`` on a clean clone of commit 09ced9b, 2026-12-24.

=========  ======  ============  ==========  ===========================  ===========
Corner     errors  split_min_mv  bl_step_mv  least split at (pattern,     ngspice s
                                             word, bit)
=========  ======  ============  ==========  ===========================  ===========
tt         0       323.29        70.35       chk, 10, 14                  138.2
ss_cold    0       262.82        70.28       chk, 10, 14                  141.6
ss_hot     0       237.98        68.13       chk, 10, 14                  138.3
ff_cold    0       408.66        71.21       chk, 1, 1                    136.4
ff_hot     0       360.18        68.10       chk, 4, 14                   135.3
=========  ======  ============  ==========  ===========================  ===========

All 512 bits read right at every corner. The least split is 238.0 mV at ss_hot, 4.8 times the 50 mV of the
decision; across the 512 reads of one corner the split varies by 7.1 to 8.3 %, and a 0 reads 0.9 to 2.5 mV weaker
than a 1. The largest bitline step is 71.21 mV at ff_cold, in the write of the odd word lines; the column bench
gives 67.4 to 70.5 mV. The last column is ngspice's elapsed time in that run, where the corners ran side by side
(the bench alone at tt: ``doc/ci.rst``).

.. image:: pattern_waves.png
   :width: 90%

The inverse's write of the odd word lines, which turns cell (1, 1) from 0 to 1, and its read of word line 1, at tt,
drawn by ``make pictures`` (``python -m botrell.characterize.waves --bench pattern``) from the deck of the sign-off
run again with the five nodes written out.

**Against the column bench.** ``make check-pattern`` (``python -m botrell.checks.pattern_column``, run by
``.ci/run`` after the sign-off) takes the pattern's reads of word line 15, bit column 15 (a 0 in the checkerboard,
a 1 in the inverse, the column bench's cell and values) and interpolates their split at the column bench's delay to
100 mV at the same corner. It also compares the two benches' bitline steps. Each must agree within 15 %, which
catches a factor of 2 and a swapped sense. In the same run:

=========  ========================  ========================  ========================
Corner     read of a 0, mV at the    read of a 1, mV           bitline step, mV
           column's delay            at the column's delay     (pattern / column)
=========  ========================  ========================  ========================
tt         92.89 at 35.4 ps          92.07 at 34.6 ps          70.35 / 69.66
ss_cold    92.03 at 41.6 ps          93.13 at 41.1 ps          70.28 / 68.90
ss_hot     92.57 at 44.1 ps          92.59 at 43.3 ps          68.13 / 67.43
ff_cold    91.93 at 29.9 ps          92.07 at 29.5 ps          71.21 / 70.49
ff_hot     93.74 at 31.4 ps          93.83 at 31.1 ps          68.10 / 67.35
=========  ========================  ========================  ========================

The pattern's read is 6 to 8 % below the column bench's 100 mV at every corner. The two benches differ in the data
of the other bit columns on the read word line: in the column bench all 16 hold the same value, in the checkerboard
neighbours hold opposite values, so the bitlines beside each other swing the other way. The pattern deck with every
bit column wired like bit column 15 (every cell of a word line holding the same value) gave 99.7 and 100.7 mV at tt
at the column bench's delays, and 357 to 376 mV at the sampling point of word line 0 against 324 to 346 mV in the
checkerboard (one ``signoff sim`` run of that variant on the working tree, not kept). The checkerboard's cost is
thus about 7 % of the split, from the coupling between neighbouring bitlines.

**Cases.** ``tests/test_pattern.py`` holds the decision and the count (all right gives 0, one wrong bit 1, 49 mV
an error and 51 mV not, a wrong sign an error, the least split and largest step with unequal values in both orders,
and missing, failed, garbled, repeated or out-of-window measures failing), the committed deck against its
generator, and the measures of one real run at tt (``tests/cases/pattern_tt_measures.txt``, judged to 0, 323.29
and 70.35). ``tests/test_benches.py`` runs two cases through ``signoff sim`` on the schematic at tt:
``pattern_driver_off.patch`` leaves the write driver of bit column 5 off, and the run must count 16 errors (its
cells keep their power-up values, so each reads wrong in one of the two patterns); ``pattern_short_run.patch`` ends
the transient at 10 ns, and the run must be void.

**On "rc".** ``signoff sim signoff/rc.toml pattern --corner ss_hot`` (with ``--samples 0 -j 1``, on a clean clone
of commit 09ced9b, 2026-12-24) gave ``errors`` 0, ``split_min_mv`` 258.17 and ``bl_step_mv`` 75.54, in 2754 s
of ngspice (30.6 s a simulated ns), against 237.98 and 68.13 mV on "c" at ss_hot. The row's figure agrees (0 on
both), but ``split_min_mv`` on "c" is 7.8 % below "rc", past the 5 % that the plan allows (review rows E3 and E4),
and the step 9.8 % below. The cause is not wire resistance but the "c" extraction's junction on the bitlines
(Extraction, below): with the 32 bitline dummies' source junction set to their value in the switch cell's own
extraction, the same "c" deck gave 258.33 mV and 74.20 mV (ngspice on a copy of the ss_hot run folder of the
sign-off, with that one change to its netlist, in an earlier try whose commits were lost with its machine; not
kept). The comparison stays open in ``signoff/pending``
(``plan:review:c_extraction``).

Extraction
----------

``signoff`` extracts both arrays with parasitics = "c" (``signoff/botrell.toml``): the capacitance of every wire,
to the substrate and to the other nets, and no wire resistance. With "rc" the extracted ``brl_array16`` holds
21007 resistors and 19172 capacitors between nets on split wire pieces, where "c" holds 5293 capacitors between
nets and no resistor. The fourth review found ngspice spending 88 % of a column transient on "rc" in KLU
factorisation, and a corner of the column bench ran for 263 to 282 s on "rc" and 19 to 22 s on "c"
(``doc/ci.rst``). The pattern and tvgen benches, about 90 and 100 ns a corner, would not fit the CI budget on
"rc": the pattern bench took 2754 s of ngspice at ss_hot on "rc" and 138 s on "c" (Pattern test).

The column and precharge benches were run on both extractions at every corner. The "c" figures are those of the
sign-off run of ``.ci/run`` on a clean clone of commit 6f80cc3; the "rc" figures come from ``signoff sim
signoff/rc.toml column precharge -j 5`` on the same commit, 2026-12-23.

=========  ==========  ==========  ==========  ==========  ==========  ==========
Corner     split "c"   split "rc"  difference  pch "c"     pch "rc"    difference
           (ps)        (ps)                    (ns)        (ns)
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt         32.03       33.13       -3.3 %      0.3898      0.4009      -2.8 %
ss_cold    38.30       39.26       -2.4 %      0.4313      0.4405      -2.1 %
ss_hot     40.27       40.64       -0.9 %      0.4971      0.5086      -2.3 %
ff_cold    27.89       28.45       -2.0 %      0.2878      0.3000      -4.1 %
ff_hot     28.80       29.23       -1.5 %      0.3298      0.3368      -2.1 %
=========  ==========  ==========  ==========  ==========  ==========  ==========

The difference is "c" against "rc", in % of the "rc" figure. At every corner both figures agree within 5 % and the
"rc" figure meets its limit (2 ns and 1 ns), so both arrays stay on "c". Leaving the wire resistance out makes the
arrays slightly fast, by at most 4.1 %, against margins of a factor of 50 on the split time and 2 on the
precharge. The bitline step of the column bench is 75.4 to 79.3 mV on "rc" and 74.6 to 78.0 mV on "c"
(``doc/periphery.rst``).

**Since the test switches.** The table above was made before ``brl_vtswitch`` was placed. Each switch cell puts a
dummy on each bitline, gated by TPCH_B, whose source and drain are both on the bitline (``doc/periphery.rst``,
Test switches). For such a device the "c" extraction of the arrays gives the source terminal about the
bitline's whole diffusion once more: on BL[15] of ``brl_array16`` 1.859 um2 and 22.56 um, where "rc" gives 0
and the switch cell's own extraction 0.177 um2 and 2.11 um. The arrays' terminals on BL[15] then add up to 3.965
um2 on "c" against 2.106 um2 on "rc", while the two netlists hold the same devices and the same capacitance
between every pair of nets (the extracted netlists of the pattern bench at ss_hot compared net by net, with the
"rc" pieces joined to their nets). The same happens on VDDC, where one of the edge dummies' tied devices carries
62.99 um2 and 800.7 um on "c" and 0 on "rc". This is magic's handling of devices whose source and drain are
tied (magic's issue "Unexpected extraction", open), in ``signoff``'s extraction, which the project does not
change.

The column and precharge benches again on both, "c" from the sign-off run of ``.ci/run`` on a clean clone of
commit 09ced9b and "rc" from ``signoff sim signoff/rc.toml column precharge --samples 0 -j 4`` on a clean clone
of the same commit, 2026-12-24:

=========  ==========  ==========  ==========  ==========  ==========  ==========  ============  ==========
Corner     split "c"   split "rc"  difference  pch "c"     pch "rc"    difference  step "c" /    difference
           (ps)        (ps)                    (ns)        (ns)                    "rc" (mV)
=========  ==========  ==========  ==========  ==========  ==========  ==========  ============  ==========
tt         35.38       33.92       +4.3 %      0.4082      0.4059      +0.6 %      69.7 / 76.6   -9.1 %
ss_cold    41.63       40.22       +3.5 %      0.4486      0.4465      +0.5 %      68.9 / 76.0   -9.4 %
ss_hot     44.07       41.73       +5.6 %      0.5239      0.5148      +1.8 %      67.4 / 74.8   -9.8 %
ff_cold    29.86       29.06       +2.7 %      0.3012      0.3033      -0.7 %      70.5 / 77.0   -8.4 %
ff_hot     31.36       29.95       +4.7 %      0.3424      0.3421      +0.1 %      67.3 / 73.3   -8.1 %
=========  ==========  ==========  ==========  ==========  ==========  ==========  ============  ==========

"c" is now slower than "rc" in the split, by up to 5.6 % at ss_hot, past the plan's 5 %, and its bitline step is
8.1 to 9.8 % lower. Every "rc" figure still meets its limit. The extra junction makes "c" pessimistic for the
split time, the precharge time and the pattern's reads, and optimistic for the bitline step, which no row judges
yet. Moving every array bench to "rc" would be a budget change with a review of its own (review row E4), and the
difference does not come from resistance, so the arrays stay on "c" and the comparison stands open in
``signoff/pending`` (``plan:review:c_extraction``, a tool row).

What "c" leaves out is the resistance of the array's own wires. It matters where a wire carries DC current, which
in the arrays will be only the generator's ladder, about 1 mA while TEST is high. The ladder's feeds will be drawn
inside ``brl_tvgen`` to pins of their own (VDDT and VSST), so that no array wire carries that current, and
``brl_tvgen`` will be signed off alone on "rc" (review rows E1 and E5).

``signoff/rc.toml`` runs any bench of the sign-off with both arrays on "rc", for the comparisons that later parts
make (the tvgen bench code by code, row E3):

::

   signoff sim signoff/rc.toml BENCH --corner NAME

It is not part of CI. The cells, benches and faults of both configurations come from ``signoff/common.toml``,
because ``signoff`` lets no included file override a setting of another, so ``rc.toml`` cannot include
``botrell.toml`` and change its arrays' extraction.

Kit LVS
-------

The specification asks for the arrays to be clean in the kit's KLayout DRC and LVS. ``signoff`` runs the kit's DRC
deck, and its LVS is Magic and netgen on the flattened layout, so ``make test`` also runs the kit's own LVS deck
(``run_lvs.py``, deep mode) on both arrays through ``python -m botrell.checks.kit_lvs GDS SPICE --out DIR``. The
check fails when the deck reports a mismatch, when a device is extracted anywhere but in the array's top cell or in
a periphery block (``brl_vtswitch``, ``brl_precharge``, ``brl_equaliser``), when ``$PYTHON_EXE`` or the runner is
missing, when the runner exits non-zero or runs past 30 minutes, and when its log gives no verdict or both. It
hands the deck a copy of the netlist with the kit device calls written as M elements (below).

The leaf cells share diffusion across their side edges: every edge contact region of ``brl_bitcell`` and
``brl_dummy`` is centred on the cell's side edge, so no device's diffusion lies wholly inside one leaf. KLayout
extracts a device in the cell that holds its whole diffusion island, and lifts it to the level above when that
island meets another cell's Activ in any placement (abutting diffusion counts as much as overlapping
diffusion; the poly pads shared across the upper and lower edges lift nothing). Between two row cells every
edge island is shared, but where a row cell meets a strap it was not. The pull-up of a dummy whose qb half
faced a strap in every placement therefore stayed in ``brl_dummy``, which happens exactly when the dummy word
line at the right end is turned, and the compare then failed inside ``brl_dummy`` (1 device and 3 pins against 6
and 4). ``brl_array16`` matched only because its last run of word lines has an even length.

The tiler now draws, in the top cell, the part of each row cell's edge Activ that lies inside the strap
beside it, so every edge island meets Activ of another cell at every strap as well. Every device is then
extracted at the array's level at every size, by construction and not by the parity of the word-line runs.
The shapes repeat Activ that the row cell already draws, so the flattened layout is the same on every layer
(``tests/test_compiler.py::test_strap_edges_leave_the_flat_layout_unchanged`` XORs it against a tiling
without them), and the wiring figures of ``signoff``'s extraction did not change.

The compare is therefore device-flat for the row cells: the deck extracts one circuit of all their devices and
matches it against the netlist's, rather than one leaf of six devices placed many times. The periphery blocks'
diffusion lies wholly inside them, so the deck keeps their seven devices in their own circuits at every size,
and the compare matches those circuits once each. That costs run time that grows
faster than the device count (3.9 s at 8x8, 6.6 s at 16x16, 31.6 s at 32x32 in the sweep below), and a fault
inside a leaf is reported at each of its places in the array rather than once in the leaf. The other way, a
bitcell whose diffusion stays inside its outline, would need its own contact regions at both side edges and
the diffusion space between neighbours, about 0.5 um more on a cell 1.05 um long (a hand estimate from
Act.b and the 0.30 um contact region). The deck combines parallel devices of the edge cells before the
compare, so it reports 589 and 1925 row-cell devices where the netlist holds 576 and 1896 of them, and seven
more in the periphery blocks, of which the netlist places 56 and 112.

``tests/test_kit_lvs.py`` runs the deck on 2x2 and 9x9, whose right-end dummy is turned, and holds the match
with every row-cell device in the top cell and the seven periphery devices in their blocks. The same test with
the strap edges left out misses, and the check's own
cases (a mismatch, a device below the top cell in a row cell, a device in a periphery block, which passes, a
crash, a time-out, a log without a verdict, a missing runner
or ``$PYTHON_EXE``) run on a stand-in runner.

Size sweep
----------

Run: ``python -m botrell.studies.sizes --out DIR --jobs 3 --sizes SIZES``, with DIR a folder outside the
repository that was not kept, on commit a51c9d1 (the periphery column), 2026-12-23, with SIZES the study's default
sizes followed by every other square from 3x3 to 31x31, three sizes side by side, one KLayout thread a tool run.
The study compiles each size in a folder of its own, then runs the kit's DRC (``run_drc.py``, main and extra
rule sets, LU.a and LU.b among them) and the kit's LVS (``run_lvs.py``, deep mode, strict ports, through the
compare of ``botrell.checks.kit_lvs``) on it. These are the kit's KLayout decks, not the Magic and netgen flow
of ``signoff``. Times are wall seconds on an 8-core machine that also ran two ngspice runs during the study. Compile times include the start of the Python interpreter. After the study, ``python
-m botrell.checks.guard_ring`` passed on every size's GDS.

=====  =============  =======  ========  =========  ==========  =====  ==========  =====
Size   Cells in grid  Devices  Area um2  Compile s  DRC         DRC s  LVS         LVS s
=====  =============  =======  ========  =========  ==========  =====  ==========  =====
2x2    28             102      335.3     0.3        clean       12.7   match       3.8
3x5    59             225      584.1     0.3        clean       14.3   match       3.7
4x12   136            540      1181.9    0.3        clean       18.3   match       4.4
12x4   110            516      823.4     0.3        clean       17.2   match       4.5
8x8    136            624      1056.6    0.3        clean       14.9   match       4.1
9x9    172            753      1276.2    0.3        clean       15.9   match       4.1
16x16  410            1992     2638.8    0.3        clean       26.2   match       9.1
17x31  821            3855     5102.8    0.3        clean       29.2   match       13.1
32x32  1390           7032     7837.4    0.5        clean       53.3   match       37.5
3x3    41             159      432.6     0.3        clean       13.1   match       3.6
4x4    56             228      539.1     0.3        clean       14.4   match       3.8
5x5    73             309      654.7     0.4        clean       16.3   match       4.5
6x6    92             402      779.5     0.3        clean       15.6   match       4.1
7x7    113            507      913.5     0.3        clean       13.6   match       4.0
10x10  200            894      1443.4    0.3        clean       17.8   match       4.2
11x11  230            1047     1619.8    0.3        clean       19.2   match       4.4
12x12  262            1212     1805.3    0.5        clean       20.7   match       4.8
13x13  296            1389     1999.9    0.4        clean       23.9   match       6.4
14x14  332            1578     2203.7    0.3        clean       25.5   match       6.5
15x15  370            1779     2416.7    0.4        clean       26.3   match       6.6
17x17  471            2217     2983.5    0.3        clean       29.5   match       8.3
18x18  516            2454     3229.7    0.5        clean       30.1   match       9.3
19x19  563            2703     3485.0    0.3        clean       26.1   match       9.5
20x20  612            2964     3749.5    0.3        clean       28.7   match       9.9
21x21  663            3237     4023.2    0.3        clean       30.4   match       12.2
22x22  716            3522     4306.0    0.3        clean       27.8   match       11.9
23x23  771            3819     4597.9    0.3        clean       28.9   match       13.7
24x24  828            4128     4899.1    0.4        clean       31.8   match       14.9
25x25  914            4449     5368.8    0.3        clean       34.7   match       16.4
26x26  976            4782     5694.0    0.3        clean       35.4   match       18.4
27x27  1040           5127     6028.3    0.3        clean       38.0   match       21.1
28x28  1106           5484     6371.8    0.3        clean       39.4   match       25.3
29x29  1174           5853     6724.5    0.5        clean       38.9   match       27.5
30x30  1244           6234     7086.3    0.4        clean       51.1   match       29.8
31x31  1316           6627     7457.3    0.5        clean       54.5   match       33.7
=====  =============  =======  ========  =========  ==========  =====  ==========  =====

The whole study took 454 s of wall time. The table was run before the test switches were placed. Since then
``tests/test_sizes_study.py`` runs the study at 2x2, which gives 30 cells in grid and 110 devices, clean and a
match. The runs on commits ea66fb0 (the ring, 424 s), e010901 and 52f4bb0, before the periphery, gave the same
verdicts at every size. Every size is clean in the kit's DRC and matches in the kit's LVS with every row-cell
device in the top cell. The cells in grid include the periphery cells, two a core bit column in the table and three
since the switches. On commit 4269285, before the strap edges, the LVS missed at 2x2, 4x12, 8x8, 9x9 and 17x31,
exactly the sizes whose right-end dummy word line is turned. The kit's deck was not run in flat mode, because in
flat mode the leaf cells' labels join the names of the top-level nets (for example ``BL,BL[0]``) and the strict
port check fails on names alone.

Two settings differ from the kit runners' defaults. The density rules are left out, because they are fill
rules of a whole chip. In a probe run with density on (``build/sizes_probe``, not kept, on the tall cell's
arrays) the bare 2x2 array failed nine density categories, among them M1.j at 23 % of Metal1 against a least
35 %, and nothing else. The LVS runs in deep mode for the reason above, and at 32x32 flat mode had not ended
its comparison after 15 minutes on the tall cell's array.

The kit's LVS reader takes only M, C, R, Q, L and D lines as devices, so the study hands it a copy of the
compiled netlist (``NAME_lvs.spice`` in the run folder) in which the 12 kit device calls of the leaf
subcircuits are written as M elements. Read as written, an X call of ``sg13_lv_nmos`` is an empty subcircuit,
which the deck removes together with every circuit above it, and the deck reports a mismatch without naming
a cause. ``signoff``'s LVS and ngspice read the X form, which the kit's PSP models need.
