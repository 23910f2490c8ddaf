Periphery column
================

The periphery column stands at the right end of the bitlines, inside the guard ring. Each core bit column
ends in one ``brl_vtswitch``, one ``brl_precharge`` and one ``brl_equaliser``, drawn on the bit column's pitch
(4.36 um) so that they continue its BL and BLB lines. While PCH_B is low both bitlines of every column are
pulled to VDD and joined. PCH_B goes high before a word line rises, and the bitlines then float for the read or
are driven by the write drivers outside the array. In normal operation TPCH is low and the test switches are
off. In the generator's bitline mode TPCH goes high after PCH_B, and the switches charge both bitlines of every
column to VT (Test switches, below).

Ports
-----

The precharge and the equaliser have the same ports, with the same shapes at the same places.

======  =========  =======  ==============================================================================
Port    Direction  Layer    Shape and function
======  =========  =======  ==============================================================================
BL      inout      Metal2   line across the cell at 0.42 um, on the bitcell's BL line; bitline
BLB     inout      Metal2   line across the cell at 3.94 um, on the bitcell's BLB line; complement bitline
PCH_B   input      Metal3   0.20 um line up the whole cell; precharge and equalise, active low
VDD     supply     Metal3   wide line up the whole cell; supply of the devices and the n-well
======  =========  =======  ==============================================================================

The subcircuits take the ports in the order BL, BLB, PCH_B, VDD (``cells/brl_precharge.spice`` and
``cells/brl_equaliser.spice``). Both are blocks: their LEF is CLASS BLOCK without a site, the n-well covers
the whole cell and is tied to VDD inside it, and neither holds an n-channel device or a substrate tie.

Devices
-------

==============  ==========  ============  ======  ======  ====================  ======
Cell            Device      Model         W (um)  L (um)  Drain, gate, source   Body
==============  ==========  ============  ======  ======  ====================  ======
brl_precharge   xpch_bl     sg13_lv_pmos  1.5     0.13    BL, PCH_B, VDD        VDD
brl_precharge   xpch_blb    sg13_lv_pmos  1.5     0.13    BLB, PCH_B, VDD       VDD
brl_equaliser   xeq         sg13_lv_pmos  1.0     0.13    BL, PCH_B, BLB        VDD
==============  ==========  ============  ======  ======  ====================  ======

The widths are the generators' defaults, ``precharge(width=1.5)`` and ``equaliser(width=1.0)``, and were
chosen by the precharge bench below. The precharge takes 0.5 to 3.0 um and the equaliser 0.3 to 3.0 um; the
least precharge width is the one whose n-well tie, drawn across the device's width, still meets the Activ
area rule. Both generators take the row frame of the bitcell beside the column, so a planted fault that
changes the bitcell's height changes the periphery's with it.

Layout
------

.. image:: precharge.png
   :width: 28%

.. image:: equaliser.png
   :width: 24%

``brl_precharge`` (2.55 x 4.36 um) and ``brl_equaliser`` (2.05 x 4.36 um), drawn from ``build/gds`` by ``make
pictures``.

Each device's gate runs across the cell, so its width lies along the bitline and its source and drain
contacts form rows. The precharge holds the BL device in the lower part of the cell and the BLB device, turned
by 180 degrees, in the upper part: the drain row of each lies next to its bitline and reaches it with Via1,
and the source row sits between the gate and the n-well tie in the middle of the cell. The source rows and
the tie go up to the VDD line through Via1, a Metal2 strip and Via2. The equaliser's device lies in the middle
of the cell, with a Metal1 riser from each contact row to its own bitline on the left and a single-contact
n-well tie below it. In both cells the gates end in a poly contact at the right, which goes up to the PCH_B
line through Via1 and Via2.

The n-well and the Metal3 lines reach every edge, so cells that abut, side by side or in the flipped row above,
share one n-well and one VDD and one PCH_B line. pSD keeps 0.16 um (half of pSD.b) from the side edges, and
the Activ keeps 0.46 um, so that pSD still encloses each gate by 0.30 um (pSD.i). Both cells are clean in the
kit's DRC deck on their own, and at widths of 0.5, 0.64, 0.9, 1.5 and 3.0 um (precharge) and 0.3, 0.5, 1.0 and
3.0 um (equaliser) in three row frames (the nominal one, that of an even 0.30 um cell and that of a cell with a
1.0 um pull-up). That was run once with ``run_drc.py`` on a layout that holds all 27 variants, which was not
kept, and is not part of CI.

Place in the arrays
-------------------

The compiler places the switches, the precharge and then the equaliser at the right end of every core bit
column, flipped with their grid row. The strap's n-well is on VDDC and the precharge's on VDD, and two n-wells
of different nets need 1.8 um of p-well between them (NW.b1). ``brl_vtswitch`` is exactly that wide and holds
no n-well, so it fills the gap and abuts the end strap column on its left and the precharge on its right. The
plan refuses a switch cell narrower than the gap.

The two dummy bit columns get no periphery cell. Their bitlines are tied to VDDC (BL) and VSS (BLB) in every
strap, so a precharge there would join VDD to VSS while PCH_B is low, and in cell-supply mode would pull VT
through the VDDC tie (review row T3). They keep their ties as before, and they are no array pins.

====================  ==========================================================================================
Shape                 Purpose
====================  ==========================================================================================
VDD strap (Metal4)    4.6 um wide over the precharge and equaliser, from the array's lower edge to the top of
                      the last core bit column, with 21 Via3 in each core bit column onto the cells' VDD lines; it
                      is the VDD pin
PCH_B join            both cells' PCH_B lines carried down through the lower dummy bit column and joined by a
                      Metal2 bar with a Via2 at each end; the precharge's line goes on to the lower edge, where it
                      is the PCH_B pin
switch lines          the switches' TPCH_B, TPCH and VT lines carried down on Metal3 through the lower dummy
                      bit column to the lower edge, where they are the pins of the same names
switch VSS line       carried down between the TPCH and VT lines to the guard ring, with two Via2 over two Via1
                      onto it, so that VT keeps VSS beside it down to the ring
VSS rail              carried over the switch column to 0.24 um (Mn.e) short of the VDD strap, with two Via3
                      onto the switches' VSS line
====================  ==========================================================================================

The periphery widens each array by 6.4 um (1.8 um of switches, 2.55 um precharge, 2.05 um equaliser): 298.8 um2 on
``brl_array8`` and 522.1 um2 on ``brl_array16`` (``doc/array.rst``, Sizes). The switches stand in the well gap,
which the arrays had before, so they added no area.

Precharge
---------

The precharge must bring a bitline from 0 V to within 10 mV of VDD within 1 ns on the extracted 16x16 array,
with 40 fF more on each bitline. The 40 fF were set aside for the test switches before they were drawn, and
they stay as margin now that the switches are part of the extracted array. The precharge bench
(``benches/precharge.sp``, bench ``precharge`` on ``brl_array16``) measures exactly that, at every corner:

- every word line is held low, and a 40 fF capacitor stands on each bitline pin, at the end of the bitline
  far from the precharge;
- testbench drivers (switches of 100 ohm) hold every BL at 0 V and every BLB at VDD, and open as PCH_B falls;
- the figure is the time from PCH_B's 50 % point to the moment the last of the 16 BL lines reaches VDD - 10
  mV;
- the same follows with every BLB at 0 V, and ``precharge_ns`` is the larger of the two;
- the test switches are off, with TPCH at 0 V, TPCH_B at VDD and VT at 0 V through 600 ohm, so each off switch
  holds the full VDD across it once its bitline is up.

So all 16 columns draw their precharge current from the VDD strap at once, as after a write of a whole word. The
project's row ``precharge_time`` (``signoff/common.toml``) holds ``precharge.precharge_ns`` at 1 ns or less at
every corner. A bitline that never comes within 10 mV leaves its measure failed, and the run is void.

Run: ``signoff run signoff/botrell.toml -j 2`` on commit 4f9cee1, 2026-12-24, arrays extracted with
parasitics = "c" (``doc/array.rst``, Extraction). Times are ngspice's elapsed seconds of each corner's run, on an
8-core machine on which ``signoff`` ran two corners side by side beside a six-worker study run.

=========  ================  ================  ================  ======
Corner     all BL (ns)       all BLB (ns)      precharge_ns      Run s
=========  ================  ================  ================  ======
tt         0.402             0.408             0.408             10.4
ss_cold    0.442             0.449             0.449             9.3
ss_hot     0.518             0.524             0.524             9.9
ff_cold    0.297             0.301             0.301             10.1
ff_hot     0.339             0.342             0.342             9.2
=========  ================  ================  ================  ======

The worst is 0.524 ns at ss_hot, where the PMOS are weakest, against 1 ns; ss_cold gives 0.449 ns. The switches
made the precharge 3.8 to 5.4 % slower (Test switches, below). The following figures were taken before the switches
were placed. With wire resistance (``signoff/rc.toml``, commit 6f80cc3) the worst was 0.509 ns against 0.497 ns on
"c", 2.3 % slower (``doc/array.rst``, Extraction). With a 10 ps step limit the ss_cold figure was 0.442 ns against
0.441 ns on the "rc" extraction of commit fc21bc2. Before the layout, a schematic sweep of the same devices on 50
fF lumped loads with ideal supplies and gate drive (run in a scratch folder, not kept) gave 0.386 ns at ss_cold for
a 1.5 um precharge and a 1.0 um equaliser, 0.55 ns for a 1.0 um precharge. The extracted array of commit 6f80cc3
was 12 % slower on "c" and 14 % on "rc": each bitline carried its own 18 fF beside the 40 fF, against the 50 fF of
the sweep, and the wire resistance adds 2 %. A wider precharge would also leak more into a floating bitline in the
generator's bitline mode (11.6 nA for each um of width at ff_hot with VT at 262.5 mV, from the same sweep), which
is why 1.5 um was taken and not more.

Column bench
------------

``benches/column.sp`` (bench ``column`` on ``brl_array16``) measures the split time of the specification on
the extracted array. Word line 15 is the one farthest from the bitline pins and bit column 15 the one farthest
from the word-line pins, so the cell at their crossing is the last reached by both. The bench writes a 1 into
the cells of word lines 0 to 14 at once and a 0 into the cell under test, through the bitline pins; it
precharges, releases PCH_B, and raises word line 15. The split time runs from the word line's 50 % point at
its pin to 100 mV between BL[15] and BLB[15] at their pins, in the sense of the value read. The same is then
done with all values inverted, and ``split_time_ns`` is the larger of the two. The cell under test thus reads
against the leakage of 15 cells that hold the opposite value.

The word-line, precharge and write drivers are parts of the testbench (sources with 50 ps edges and switches of 100
ohm); the array holds no ideal element. The test switches are held off as in the precharge bench. The transient
starts from an operating point with VDD up and VDDC at 0 V, and VDDC ramps up in the first 0.1 ns, because an
operating point with the cells powered finds its 324 unset cells at q = qb (review row R2); the first writes set
every cell. The decks select ngspice's KLU solver (``.options klu``): with the default sparse solver the first
steps of the extracted array had not finished after 12 minutes, and KLU ran a corner of the column bench in about
4, both on the "rc" extraction of commit fc21bc2. On the "c" extraction of commit 6f80cc3 both solvers gave 32.0 ps
at tt, KLU in 19 s and sparse in 24 s (the deck with and without the KLU line, run once and not kept). On the
schematic array the column bench gives 17.0 ps at tt with either (``signoff sim ... --schematic``, the deck with
and without the KLU line, run once earlier and not kept). A read that never reaches 100 mV of split, or a word line
that never rises, leaves a measure failed and the run void, never a zero. ``tests/cases/column_wordline_low.patch``
holds word line 15 low, and ``tests/test_benches.py`` runs the patched deck through ``signoff sim`` on the
schematic and requires it to fail with no split time printed, next to the unpatched deck, which must print one.

The transient runs with a 50 ps step limit. On the "rc" extraction at tt a 10 ps limit gave 34.2 ps against 33.1
ps and took 9.3 minutes against 4.2; that pair was run on the deck before its start changed from a supply ramp
without an operating point to the present one, and at 50 ps both starts gave 33.1 ps at tt and 39.3 ps at ss_cold.

Run: as for the precharge table above.

=========  ====================  ====================  ===============  ======
Corner     read of a 0 (ns)      read of a 1 (ns)      split_time_ns    Run s
=========  ====================  ====================  ===============  ======
tt         0.0352                0.0347                0.0352           22.0
ss_cold    0.0417                0.0410                0.0417           20.6
ss_hot     0.0442                0.0434                0.0442           22.0
ff_cold    0.0296                0.0296                0.0296           22.7
ff_hot     0.0313                0.0311                0.0313           20.6
=========  ====================  ====================  ===============  ======

The worst split time is 44.2 ps at ss_hot, against the specification's 2 ns. Before the switches it was 40.3 ps,
and 40.6 ps with wire resistance (commit 6f80cc3). A 0 reads slower than a 1 by up to 0.8 ps, and equally fast at
ff_cold. On the "rc" extraction of commit fc21bc2 a corner of this bench took 255 to 258 s.

.. image:: column_read.png
   :width: 70%

The read of a 0 at tt, drawn by ``make pictures`` (``python -m botrell.characterize.waves``), which runs the
deck of the sign-off run again with the four nodes written out. The corners of the BL curve are the simulator's points at
the 50 ps step limit. As PCH_B rises, both bitlines step up above VDD (next section).

Bitline step after the precharge
--------------------------------

When PCH_B rises, both bitlines of every column step up above VDD and float there until the word line rises. The
rising gate of each precharge and equaliser device couples onto the bitline through its gate-drain overlap, and
the channel charge of the devices leaves through their ends as they turn off. The column bench prints the step as
``bl_step_mv``: the highest of BL[15] and BLB[15] above VDD between PCH_B starting to rise (2.4 and 5.7 ns) and
the word line starting to rise (2.6 and 5.9 ns), the larger of its two reads. No row limits it.

Run: "c" as for the precharge table; "rc" by ``signoff sim signoff/rc.toml column`` on commit 6f80cc3
(``doc/array.rst``, Extraction). The read SNM columns are described below.

=========  ==============  ==============  ====================  ====================
Corner     bl_step_mv "c"  bl_step_mv      read SNM, bitlines    read SNM, bitlines
                           "rc"            at VDD (mV)           79.3 mV above (mV)
=========  ==============  ==============  ====================  ====================
tt         77.9            79.0            256.0                 254.0
ss_cold    77.4            78.5            289.8                 288.1
ss_hot     76.2            77.2            245.5                 243.6
ff_cold    78.0            79.3            259.2                 257.1
ff_hot     74.6            75.4            198.3                 195.8
=========  ==============  ==============  ====================  ====================

The step peaks at the top of PCH_B's edge. At tt BL[15] steps by 77.9 mV and BLB[15] by 74.5 mV in both reads (the
deck with the two lines measured apart, run once on commit 6f80cc3 and not kept), so a read that pulls BL down
starts 3.4 mV behind, in line with a 0 reading slightly slower than a 1 in the table above. Over the corners the
step moves by less than 4 mV. Since the switches were placed it is 67.3 to 70.5 mV (Test switches, below).

A hand estimate at tt adds, for one bitline, the overlap charge of the precharge device (1.5 um) and of the
equaliser (1.0 um) over the full 1.2 V swing of PCH_B and half the channel charge of each device, and divides by
the bitline's capacitance. The capacitances are those of the kit's model at the operating point of one
sg13_lv_pmos of each width, L 0.13 um and drawn as extracted (``pre_layout=0``), off (gate at VDD) and on (gate at
0 V), read with ngspice's ``show`` after an ``op``. The model puts most of the gate's charge in the overlaps.

=========================================  ===============================================  ========
Term                                       Figures                                          Charge
=========================================  ===============================================  ========
precharge overlap, 1.2 V swing             0.523 fF off, 0.569 fF on, mean 0.546 fF         0.655 fC
equaliser overlap, 1.2 V swing             0.348 fF off, 0.378 fF on, mean 0.363 fF         0.436 fC
half the precharge channel                 0.398 fF of gate capacitance x 0.763 V / 2       0.152 fC
half the equaliser channel                 0.264 fF x 0.760 V / 2                           0.100 fC
total                                                                                       1.343 fC
=========================================  ===============================================  ========

Over BL[15]'s 18.16 fF (the ``bitline`` bench below, run on the "c" extraction of commit 6f80cc3 at tt) this gives
74.0 mV against 77.9 mV simulated, so a factor of 2 in the bench or in the estimate would stand out. The estimate
takes the whole swing as coupled, which holds for an edge that is fast against the devices' turn-off. With only
the swing after turn-off (about 0.44 V, the threshold) in the overlap terms it would give 36 mV, half of what the
bench prints, so the 50 ps edge acts as a fast one here.

The read SNM of the cell bench holds both bitlines at VDD. To see what the step does to the accessed cell, the
cell bench's read decks were run on the extracted bitcell of the same sign-off run with both bitline sources
raised by 79.3 mV, the largest step (a script in a scratch folder, not kept). With the sources at VDD the same
script gives the sign-off's figures exactly (left column). The step costs 1.7 to 2.5 mV of read SNM, and the worst
is 195.8 mV at ff_hot against the specification's 120 mV. This is a bound: in the read, the bitline on the '0'
side falls from the step as the cell discharges it, and on the '1' side the raised bitline only pushes the high
node up. At a cell supply of 825 mV (the generator's cell-supply mode, bitlines from the precharge) the same probe
gives 34.5 against 36.3 mV at tt, 42.4 against 44.4 mV at ff_cold and 22.7 against 24.1 mV at ff_hot; at ss_cold
and ss_hot its forced sweep, which runs up to 1.2 V, above the lowered cell supply, gave no butterfly. The step
thus adds some stress in cell-supply mode. The generator's pre-study ran its held test with the bitlines 80 mV
above VDD as well, which raised the held limit by 2.5 to 5 mV at tt and the ff corners and not at all at the ss
corners (``doc/tvgen.rst``, Pre-study). The step also forward-biases the precharge drains against their VDD well by 79 mV, far below
a diode's turn-on. In bitline mode PCH_B stays high, so the step does not arise there.

Hand check at tt
----------------

The bench ``bitline`` (``benches/bitline.sp``, run alone by ``signoff sim signoff/bitline.toml bitline --corner
tt`` on commit 6991aa5, not part of the sign-off) measures the two figures that the hand check needs on the
same extracted array. It draws 20 uA out of the precharged BL[15] with every word line low and times its fall
from VDD - 20 mV to VDD - 120 mV, and it holds BL[15] at VDD through a 1 ohm switch with word line 15 high and
the cell under test at q = 0.

===============================================  ============
Figure                                           tt
===============================================  ============
capacitance of BL[15]                            18.2 fF
of it wiring in the extraction                   13.1 fF
read current of the cell, bitlines at VDD        82.3 uA
C x 100 mV / I, word line as a step              22.1 ps
the same with the word line's 50 ps edge         32 to 37 ps
simulated split time (column bench)              33.1 ps
===============================================  ============

The wiring is the sum of the capacitors on the pieces of BL[15] in the extracted netlist of the sign-off run on
commit fc21bc2 (``build/signoff/botrell/netlists/brl_array16.spice``), 6.8 fF of it to nets other than VSS. The
rest are the drain junctions of the 20 devices on the line (16 pass gates, the two edge dummies', the precharge and
the equaliser). The plan expected about 12 fF with the periphery. The read current agrees with the review's 82.6 uA
for the extracted cell. With the switches placed, the same bench on commit f055019 gives 20.7 fF and 82.4 uA, so C
x 100 mV / I is 25.2 ps, against 35.2 ps simulated at tt (Test switches, below).

C x 100 mV / I holds for a word line that steps to VDD. The bench's word line rises over 50 ps at its pin, and
its delay to bit column 15 is below 1 ps (about 20 ohm of Metal3 into about 20 fF), so at the 50 % point the
cell current still has 25 ps of rise ahead. Taking the threshold near 0.45 V and a current that grows
between linearly and as the square of the overdrive, the current averages 0.60 to 0.41 of its full value
over that half edge. Of the 1.82 fC that 100 mV of split needs, 1.23 to 0.85 fC then flow during the edge
and the rest at full current in 7.1 to 11.8 ps more, which gives 32 to 37 ps from the 50 % point against 33.1
ps simulated. A factor of 2 in C or I, or a time taken from the wrong edge (the word line's fall or PCH_B),
would fall far outside that range.

Test switches
-------------

``brl_vtswitch`` holds the bitline-mode test switches of one bit column. Each bitline has a main switch to VT,
gated by TPCH, and a dummy gated by TPCH_B, whose drain and source are both on the bitline. As TPCH falls and
TPCH_B rises, the dummy takes up part of the charge that the main switch's channel and overlap leave on the
bitline. The dummy was chosen by the generator's bitline-mode study (``doc/tvgen.rst``, Test switches), and the
main switch was set to 0.35 um by the same study on the extracted ``brl_array16`` with the switches drawn. The cell holds
n-channel devices only, so it stands in the p-well between the end strap's n-well and the precharge's, and it is
exactly as wide as that gap (1.8 um, NW.b1). It has no n-well, and a P+ substrate tie on VSS inside.

======  =========  =======  ==============================================================================
Port    Direction  Layer    Shape and function
======  =========  =======  ==============================================================================
BL      inout      Metal2   line across the cell at 0.42 um, on the bitcell's BL line; bitline
BLB     inout      Metal2   line across the cell at 3.94 um, on the bitcell's BLB line; complement bitline
VT      inout      Metal3   0.20 um line up the whole cell, 1.54 um from the left edge; test voltage
TPCH    input      Metal3   0.20 um line up the whole cell at 0.72 um; test precharge to VT, active high
TPCH_B  input      Metal3   0.20 um line up the whole cell at 0.31 um; complement of TPCH, dummies' gate
VSS     ground     Metal3   0.20 um line up the whole cell at 1.13 um; substrate tie and bodies
======  =========  =======  ==============================================================================

The subcircuit takes the ports in the order BL, BLB, VT, TPCH, TPCH_B, VSS (``cells/brl_vtswitch.spice``). The
cell is a block: its LEF is CLASS BLOCK without a site.

==========  ============  ======  ======  ====================  ======
Device      Model         W (um)  L (um)  Drain, gate, source   Body
==========  ============  ======  ======  ====================  ======
xsw_bl      sg13_lv_nmos  0.35    0.13    BL, TPCH, VT          VSS
xdum_bl     sg13_lv_nmos  0.15    0.13    BL, TPCH_B, BL        VSS
xsw_blb     sg13_lv_nmos  0.35    0.13    BLB, TPCH, VT         VSS
xdum_blb    sg13_lv_nmos  0.15    0.13    BLB, TPCH_B, BLB      VSS
==========  ============  ======  ======  ====================  ======

The widths are the generator's defaults, ``vtswitch(main=0.35, dummy=0.15)``. Each may be 0.15 to 0.55 um, the
room between the main gate's poly pad (Gat.d) and 0.31 um (NW.d) from the precharge's n-well.

.. image:: vtswitch.png
   :width: 20%

``brl_vtswitch`` (1.8 x 4.36 um, 7.85 um2), drawn from ``build/gds`` by ``make pictures``.

The Metal3 lines lie at 0.41 um pitch (Mn.a + Mn.b), TPCH_B, TPCH, VSS and VT from the left, so that VT has the
switches' VSS line on its left and the precharge's VDD line on its right, and no gate line runs beside it. The
tiler carries the VSS line down beside VT to the guard ring (Place in the arrays, above). On the left edge TPCH_B
faces the strap's VDDC line.

The BL devices lie in the lower half and the BLB devices, mirrored about the cell's middle, in the upper half.
Each half has one Activ strip centred 1.215 um from the left edge, which holds from its bitline inward a BL
contact, the dummy's gate, a second BL contact, the main switch's gate and the VT contact. Each contact row holds
one contact and is as wide as the widest device beside it, and at least 0.30 um (0.30, 0.35 and 0.35 um at the
default sizes). Under the dummy's gate the strip narrows to 0.15 um. The narrow part runs 0.07 um past the gate,
so that the gate's poly keeps Gat.d from the wider Activ beside it and each contact keeps 0.07 um of Activ around
it (Cnt.c). Both BL contacts join on Metal1 and reach the bitline with Via1. Both gates run out to the left, the
dummy's to a poly contact under the TPCH_B line and the main switch's to one under the TPCH line, and each goes up
to its line through Via1, a Metal2 pad and Via2. The VT contact goes up on Metal1 and across to the VT line at
1.715 um, where Via1, a Metal2 pad and Via2 reach the line. That pad stands as high as the two halves' pads allow
(Mn.b between them), so it does not lie over the main gate's poly. The substrate tie runs across the middle,
1.22 x 0.30 um of P+ Activ with three contacts, and reaches the VSS line through Metal1, Via1, an upright Metal2
pad and Via2.

The cell keeps the kit's spaces to its neighbours' n-wells and lines by itself, whatever stands beside it:

=================================  ========  ===================================================================
Space                              Value     Rule and reason
=================================  ========  ===================================================================
switch Activ to the left edge      1.04 um   NW.d, 0.31 um from N+ Activ to the strap's n-well
switch Activ to the right edge     0.41 um   NW.d, to the precharge's n-well; 0.31 um at the widest device
tie Activ to the left edge         0.34 um   pSD.b, 0.31 um from the tie's pSD to the strap's pSD at that edge
tie Activ to the right edge        0.24 um   NW.f, substrate tie to the precharge's n-well
Metal2 pads to the left edge       0.21 um   Mn.b from the ends of the strap's VSS and VDDC Metal2 lines
TPCH_B line to the left edge       0.21 um   0.565 um from the strap's VDDC Metal3 line
VT line to the right edge          0.16 um   Mn.e, 0.28 um to the precharge's VDD line, which is 1.85 um wide
=================================  ========  ===================================================================

The cell is clean in the kit's DRC decks (front end, back end and the maximal deck) with the strap on its left and the
precharge on its right, in both the upright and the flipped row, at main and dummy widths of 0.15/0.15,
0.30/0.15, 0.45/0.15, 0.45/0.30, 0.55/0.55 and 0.20/0.45 um, in the nominal row frame and in that of a cell with a
1.0 um pull-up. That was run once on a layout that holds the 12 variants, which was not kept, and is not part of
CI. The default 0.35/0.15 um is checked by the sign-off's drc on every run. The row frame of an even 0.30 um cell
(3.76 um high) is too short for the strip and the tie, as it was for the first layout.

Coupling of VT
~~~~~~~~~~~~~~

In the first layout VT ran between the TPCH and TPCH_B lines along the whole column. The bitline-mode study on the
extracted ``brl_array16`` found VT kicked by about -135 mV as TPCH fell and +80 mV as TPCH_B rose, which put a
code-dependent error on the bitlines, and the dummy's gate wiring coupled three times as much to its bitline as
the main gate's did. With the couplings of VT moved to VSS and the main switch at 0.45 um, the same netlist gave
+2.4 to -1.0 mV on the bitlines, within the 3.5 mV budget, and the cell was redrawn to that. In the redrawn
cell the dummy's gate wiring coupled less to its bitline as well (0.096 against 0.171 fF), so 0.45 um then
left -1.6 to -6.1 mV; the study's runs with the main switch's width changed in the extracted netlist gave
+2.9 to +0.8 mV at 0.30 um and +1.2 to -1.5 mV at 0.35 um, and 0.35 um was drawn (``doc/tvgen.rst``, Test
switches).

The figures below are the sums of the capacitors between two nets in ``build/extracted/brl_array16.spice``,
written by ``signoff extract signoff/botrell.toml brl_array16`` on commit fd0142c (first layout) and on commit
f055019.

================  ==============  ==============
Nets              fd0142c (fF)    f055019 (fF)
================  ==============  ==============
VT, TPCH          20.01           1.30
VT, TPCH_B        17.78           0.06
VT, VSS           1.92            21.65
VT, VDD           0.83            13.46
TPCH, BL[15]      0.055           0.051
TPCH_B, BL[15]    0.171           0.096
================  ==============  ==============

What is left between VT and TPCH lies inside the cells, 0.08 fF a cell, between the main switch's gate poly and
the VT contact's diffusion and Metal1 beside it. The lines' own loads moved with the order: TPCH carries 48.0 fF of
wiring and TPCH_B 39.7 fF (38.7 and 46.7 fF on commit fd0142c), 22.5 fF of it between the two, and each main gate
is 0.2 um wider.

Effect on the read and the precharge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In normal operation TPCH is low and TPCH_B high, and the switches add to each bitline the junctions of their
drains and the gate of the dummy, which is on. The ``bitline`` bench (``signoff sim signoff/bitline.toml bitline
--corner tt`` on commit f055019) gives 20.7 fF for BL[15] against 18.2 fF before the switches (Hand check at tt),
and a read current of 82.4 uA against 82.3 uA. The benches hold VT at 0 V through 600 ohm, so the off switches
carry their largest leakage during the read. The read and the precharge slowed as follows.

=========  ===========  ===========  =======  ===========  ===========  =======
Corner     split        split        change   precharge    precharge    change
           before (ps)  after (ps)            before (ns)  after (ns)
=========  ===========  ===========  =======  ===========  ===========  =======
tt         32.03        35.38        +10.5 %  0.3898       0.4082       +4.7 %
ss_cold    38.30        41.63        +8.7 %   0.4313       0.4486       +4.0 %
ss_hot     40.27        44.07        +9.4 %   0.4971       0.5239       +5.4 %
ff_cold    27.89        29.86        +7.1 %   0.2878       0.3012       +4.7 %
ff_hot     28.80        31.36        +8.9 %   0.3298       0.3424       +3.8 %
=========  ===========  ===========  =======  ===========  ===========  =======

Before: ``signoff sim signoff/botrell.toml column precharge -j 3`` on commit 265022a, the arrays without switches.
After: the sign-off run of the precharge table, on commit 4f9cee1 (main switch 0.35 um). Both rows stay far within
their limits (2 ns and 1 ns). Against the first layout (commit ecb0579, 0.25 um) the split time changed by -0.5
to +1.7 % and the precharge by at most 0.1 %. The bitline step after the precharge fell with the larger bitline,
from 74.6 to 78.0 mV to 67.3 to 70.5 mV over the corners.

Sign-off
--------

Run: as for the precharge table.

=====  ==================================  ==================================  ==================================
Check  brl_vtswitch                        brl_precharge                       brl_equaliser
=====  ==================================  ==================================  ==================================
drc    pass, no violation                  pass, no violation                  pass, no violation
lvs    pass, 4 devices and 6 ports         pass, 2 devices and 4 ports         pass, 1 device and 4 ports
pex    pass, 5.56 fF of wiring             pass, 3.17 fF of wiring             pass, 2.66 fF of wiring
lef    pass (size 1.8 x 4.36 um, 6 pins,   pass (size 2.55 x 4.36 um, 4 pins,  pass (size 2.05 x 4.36 um, 4 pins,
       cover)                              cover)                              cover)
=====  ==================================  ==================================  ==================================

The three cells are listed in ``signoff/common.toml`` as blocks (``row = false``), with their LEF under
``[[rebuilt]]``. The split-time row and the project's precharge row stand off the pending list; the three
faults of the sign-off were caught in the same run.
