Test-voltage generator
======================

The generator (``brl_tvgen``) is not designed yet. This page holds its code table, fixed by the pre-study
below, and the rules that its design and its bench must meet, carried from the design review (rows C1, C2,
V1 to V9, P1 and P2 of ``doc/design_review.rst``). Where it differs from the plan's text on bitline mode, which
still names the end of the test precharge with all word lines low as the point of use and lists the tvgen bench
as DC, and on the cell-supply taps, this page holds. The datasheet will be added here with the generator.

Code table
----------

Each target is the ladder's ideal ratio times VDD (1.2 V, 32 units), never a measurement of the generator.

====  ================================  ================================
CODE  Cell-supply target (mV),          Bitline target (mV),
      taps 28 to 21                     taps 14 to 7
====  ================================  ================================
0     1050.0                            525.0
1     1012.5                            487.5
2     975.0                             450.0
3     937.5                             412.5
4     900.0                             375.0
5     862.5                             337.5
6     825.0                             300.0
7     787.5                             262.5
====  ================================  ================================

The cell-supply window has made its one move, from the plan's taps 26 to 19 up by two taps, so that nominal
cells pass the held test 10 mV under its lowest target at every corner (Pre-study). The table is fixed.

The bitline window keeps the plan's taps. In the pre-study no cell with up to 100 mV of pull-down offset flips
in bitline mode at any VT from 0 to 750 mV at any corner, with the extracted bitline or with 40 fF or 150 fF
more on each bitline, so no tap of the ladder sorts weak cells in that mode and there was nothing to move the
window to. Its one move is left unused. Whether the mode stays, and in what form, is open (row P1,
``plan:review:bitline_mode`` in ``signoff/pending``), and the test switches wait for that answer.

Bitline mode at the point of use
--------------------------------

The voltage that a cell sees in bitline mode is that of the floating bitline after the test switches have
opened, not the one held while TPCH is high. When TPCH falls, the switch's gate overlap and channel charge pull
the bitline down. In the run named in row C1, a 2 um sg13_lv_nmos switch on 30 fF left the bitline 46 to
50 mV below VT at every corner and at both ends of the window, five times the code_error limit.

The tvgen bench measures this mode in a transient, in this order:

============================  =================================================================================
Step                          Rule
============================  =================================================================================
precharge off                 PCH_B rises; TPCH stays low for a stated gap, so that VDD and VT are never joined
test precharge                TPCH rises with a stated 10 to 90 % edge from a stated source resistance, and
                              stays high for a stated time taken from the extracted array at ss_cold
settled                       the bench prints, per code, how far each bitline is from VT just before TPCH
                              falls, and fails when any is more than 1 mV away
turn-off                      TPCH falls; a complement of TPCH, if used, is made on the chip with its skew
sample                        every bitline BL[15:0] and BLB[15:0] at a stated delay of at least 1 ns after TPCH
                              crosses 10 % of VDD, before any word line rises
read                          one stated word line rises, every cell set by ``.nodeset`` to a stated background
============================  =================================================================================

The code error of this mode is the largest distance of those samples from their targets. To keep CI within
its budget, one transient per corner steps through the eight codes, with PCH_B restoring the bitlines in
between. It is timed once on the extracted array at tt before the other corners are added.

The 10 mV budget is set per mode. In bitline mode the load term is replaced by the following.

=====================================  ===========
Term                                   Budget (mV)
=====================================  ===========
ladder ratio, rppd mismatch and heads  3
enable switch                          1
metal feeding the ladder               0.5
settling at the sample                 1
turn-off residue, every code, corner   3
drift of the floating bitline          0.5
margin                                 1
=====================================  ===========

The design must bring the turn-off step within its term on all eight codes at all five corners. A half-size
dummy driven by the complement of TPCH left -0.7 to -15 mV in the review of this page (row V1), a residue that
changes with the code, so a fixed trim cannot absorb it. A complementary transmission-gate switch is to be tried.
A slower TPCH edge moved the step by 2 to 17 mV only (row V2) and is not a fix unless a simulation on the
extracted array shows otherwise.

The array's bitlines now run along its grid rows (``doc/array.rst``), and a bitline is about 9 fF, or 12 fF with
the periphery, by the hand estimate of row T4. The same switch then leaves 93 to 144 mV, and leakage drifts a
floating bitline by up to 1.5 mV/ns at ff_hot. The terms above are redone against the extracted bitline, or the
periphery column gives each core bitline a fixed load near 20 fF.

With all 32 bitlines on a 600 ohm source, VT rose to 0.94 V at the start and code 0 needed 8.9 ns to settle at
ss_cold (row V3). An NMOS-only switch also limits the bitline window to about 600 mV: 637.5 mV needed 34 ns at
ss_cold.

Cell-supply window and held cells
---------------------------------

The code_error measure fails when any cell of the array has collapsed, so the lowest cell-supply code must
leave every nominal cell held at every corner, whatever the generator's accuracy. In the run named in row C2,
a nominal schematic cell with VDDC at 712.5 mV, one word line and both bitlines at VDD failed the held test at
ss_cold and ss_hot. Its held state ended at 770 mV at ss_cold.

- One pre-study run finds both the flip points of the offset cells and the held limit of the nominal cell. The
  held test is the tvgen load condition (VDDC at the target, one word line high, bitlines held at VDD, states
  set by ``.nodeset``) on the extracted cell at all five corners. Its result was the one move of the window
  that the plan allows (Pre-study).
- The cell-supply window is placed so that nominal cells pass the held test 10 mV below its lowest target.
- In the array both bitlines start a read 75 to 79 mV above VDD, the step that the precharge leaves as PCH_B
  rises (``doc/periphery.rst``, Bitline step after the precharge). At a cell supply of 825 mV it lowers the
  read SNM by 1.4 to 2.0 mV at tt, ff_cold and ff_hot, so the pre-study runs its held test with the bitlines
  at VDD plus the step as well as at VDD.
- A cell is held when its low node is below half of VDDC and its high node above it, in the stored polarity.
  With the word line and both bitlines high the pass gates keep ``|q - qb|`` above half of VDDC at tt and ff_cold
  down to 400 mV, and at ss_cold they hold q near 0.68 V and qb near 0.41 V below collapse, so neither the
  magnitude nor the sign alone shows that a cell still holds its data.
- The bitcell's sizes are fixed before the taps. A later sizing change reruns the pre-study. The thin cell's
  sizes (PD 0.60, PG 0.30) were chosen with the held test on the schematic: held down to 775 mV at ss_cold
  (``doc/bitcell.rst``, Sizing; row T1). The extracted cell holds down to 777.5 mV there, exactly 10 mV under
  the lowest target, so the window has no slack left on the study's 2.5 mV step.

The held rule pushed the window up to taps 28 to 21, and at tt the four cells then fall into two codes only:
the 100 mV cell fails from code 6, the 60 mV and 30 mV cells at code 7, and the nominal cell at none (a span
of 2 codes). Of the three ways out that review row V7 left, the accepted one is to take that span. Screening
at ss_cold as well gives nothing in this mode: there no cell with up to 60 mV of offset fails a 20 ns test
read at any code, and the flip points are still moving at 50 ns (Pre-study, Length of the test read). A finer
ladder would about double the span but change the generator's budget and need a review of its own. The upper
codes are left for cells weaker than 100 mV of offset, which the study did not simulate. The screening study
takes the span as stated, at tt, where it is 2 codes (3 at ff_hot).

Pre-study
---------

Run: ``python -m botrell.studies.windows --out DIR --workers 8 --loads 0,40,150,400`` on commit 488defd,
2026-12-24, with DIR a folder outside the repository that was not kept: 194 runs, none failed, 2138 s wall
and 274 CPU minutes on eight cores. The study extracts the bitcell and brl_array16 with ``signoff extract
signoff/botrell.toml`` (both on "c"), runs every deck in a folder of its own with one ngspice thread, and
writes ``held.csv`` and ``flips.csv``. It has no random draw. Every figure in this section comes from that
run, apart from the waveform look in Bitline mode.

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
                                 test read) with both bitlines held at VDD through 100 ohm; VDDC back to VDD
                                 by 21.7 ns; bitlines released at 22 ns onto 18 fF each (BL[15] extracted at
                                 tt); normal read from 22.1 ns, split taken at 22.85 ns
bitline, extracted brl_array16   PCH_B rises at 0.5 ns; a testbench switch (100 ohm, no charge of its own)
                                 joins all 32 bitlines to VT from 0.7 to 1.7 ns; WL[15] high from 2.7 to
                                 4.7 ns (the test read) on floating bitlines; PCH_B low from 5 to 6 ns;
                                 normal read on WL[15] from 6.15 ns, split taken at 6.85 ns. Cells under test
                                 on bit columns 0 to 7 of WL[15], every other cell in a checkerboard
bitlines held at VT, bitcell     as cell supply, with VDDC at VDD and the bitlines held at the point through
                                 the test read, then back at VDD
===============================  ==============================================================================

Held limit
~~~~~~~~~~

Lowest VDDC in mV that still holds the nominal extracted cell (low node under half of VDDC, high node over
it), one word line and both bitlines high, VDDC swept down from 1.2 V in 2.5 mV steps. "Step" holds both
bitlines 80 mV above VDD, above the 74.6 to 79.3 mV that the precharge leaves (``doc/periphery.rst``).

=======  ==============  ==============  ==============  ==============  =========================
Corner   VDD, q=1        VDD, q=0        step, q=1       step, q=0       Schematic, VDD
                                                                         (``doc/bitcell.rst``)
=======  ==============  ==============  ==============  ==============  =========================
tt       745.0           745.0           747.5           747.5           745.0
ss_cold  777.5           777.5           777.5           777.5           775.0
ss_hot   765.0           765.0           765.0           765.0           765.0
ff_cold  717.5           717.5           720.0           720.0           717.5
ff_hot   717.5           717.5           722.5           722.5           717.5
=======  ==============  ==============  ==============  ==============  =========================

The worst is 777.5 mV at ss_cold (lost at 775 mV), 10.0 mV under 787.5 mV, the lowest target of taps 28 to
21. The bitline step raises the limit by 2.5 to 5 mV at tt and the ff corners and leaves the ss corners
unchanged. The extracted cell differs from the schematic only at ss_cold, by one step. Taps 27 to 20 would
need 740 mV and miss by 37.5 mV. On the schematic at ss_cold the same deck gives
the sizing study's 775 mV in both states (``tests/test_windows.py``).

Cell-supply flip points
~~~~~~~~~~~~~~~~~~~~~~~

Highest failing VDDC in mV, 20 ns test read, 2.5 mV grid from 1200 to 500 mV ("<500": passes the whole grid).

=======  =========  =========  =========  =========  =========  =========  =========  =========
Corner   0, q=1     0, q=0     30, q=1    30, q=0    60, q=1    60, q=0    100, q=1   100, q=0
=======  =========  =========  =========  =========  =========  =========  =========  =========
tt       <500       <500       <500       787.5      <500       812.5      <500       845
ss_cold  <500       <500       <500       <500       <500       <500       <500       585
ss_hot   750        750        <500       797.5      <500       825        <500       855
ff_cold  <500       <500       <500       770        <500       800        <500       832.5
ff_hot   <500       <500       <500       790        <500       832.5      <500       875
=======  =========  =========  =========  =========  =========  =========  =========  =========

Of each offset cell only the weak state fails. At ss_hot the nominal cell fails a 20 ns read at 750 mV, under its held limit of
765 mV and under every code. Codes at which each cell first fails, and the span (codes at which the 100 mV
cell fails and the nominal one passes), for the plan's window, the chosen one and the next:

===========  ==========  ===============================  ============================================
Taps         Held        Span at tt, ss_cold, ss_hot,     First failing code at tt of the 0, 30, 60
             margin      ff_cold, ff_hot                  and 100 mV cells ("-": none)
===========  ==========  ===============================  ============================================
26 to 19     -75.0       4, 0, 2, 4, 5                    -, 5, 5, 4
27 to 20     -37.5       3, 0, 2, 3, 4                    -, 6, 6, 5
28 to 21     0.0         2, 0, 2, 2, 3                    -, 7, 7, 6
29 to 22     +37.5       1, 0, 1, 1, 2                    -, -, -, 7
===========  ==========  ===============================  ============================================

Taps 28 to 21 are the lowest window that the held rule allows and have the longest span at tt of those that
it allows; the study's own pick is the same.

Length of the test read
~~~~~~~~~~~~~~~~~~~~~~~

The flip point depends on how long the word line stays high, because near its flip point the cell moves
slowly. Highest failing VDDC in mV of the weak state (q=0), 5 mV grid from 950 to 600 mV:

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

Check of the figure
~~~~~~~~~~~~~~~~~~~

The 60 mV cell, q=0, at tt, is compared with a slow transient of the same read: the word line and both
bitlines held high while VDDC falls from 1.2 V to 500 mV in 700 ns, with the offset drawn as a source in
series with the gate instead of ``delvto``. The cell stops holding (high node within a tenth of VDDC of the
low one) at 808.9 mV, against 812.5 mV on the grid, 3.6 mV apart. The study fails when the two are more than
10 mV apart. The 30 and 100 mV cells flip 25 and 32.5 mV away and the strong state not at all, so a wrong
state or an offset off by a factor of 2 is caught. ``tests/test_windows.py`` runs the same comparison on the
schematic cell.

Bitline mode
~~~~~~~~~~~~

With floating bitlines no cell fails at any VT of the grid (750 mV down to 0 V in 12.5 mV steps), at any
corner, with the extracted bitline or with 40 fF or 150 fF more on each bitline. In a look at the waveforms at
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
at 250 mV at ss_hot, the lowest window that nominal cells pass everywhere (taps 15 to 8, the study's pick for
this load) sorts nothing at tt and one code at ss_hot and ff_hot.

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
