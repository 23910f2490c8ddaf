Test-voltage generator
======================

The generator (``brl_tvgen``) is not designed yet. This page holds the rules that its design, its pre-study
and its bench must meet, carried from the design review (rows C1, C2 and V1 to V9 of
``doc/design_review.rst``). Where it differs from the plan's text on bitline mode, which still names the end of
the test precharge with all word lines low as the point of use and lists the tvgen bench as DC, this page
holds. The pre-study, the choice of taps and the datasheet will be added here with the generator.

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

- One pre-study run, before the taps are fixed, finds both the flip points of the offset cells and the held
  limit of the nominal cell. It runs the tvgen load condition (VDDC at the target, one word line high, bitlines
  held at VDD, states set by ``.nodeset``) on the extracted cell at all five corners. Its result is the one move
  of the window that the plan allows.
- The cell-supply window is placed so that nominal cells pass the held test 10 mV below its lowest target.
- In the array both bitlines start a read 75 to 79 mV above VDD, the step that the precharge leaves as PCH_B
  rises (``doc/periphery.rst``, Bitline step after the precharge). At a cell supply of 825 mV it lowers the
  read SNM by 1.4 to 2.0 mV at tt, ff_cold and ff_hot, so the pre-study runs its held test with the bitlines
  at VDD plus the step as well as at VDD.
- A cell is held when its low node is below half of VDDC and its high node above it, in the stored polarity.
  With the word line and both bitlines high the pass gates keep ``|q - qb|`` above half of VDDC at tt and ff_cold
  down to 400 mV, and at ss_cold they hold q near 0.68 V and qb near 0.41 V below collapse, so neither the
  magnitude nor the sign alone shows that a cell still holds its data.
- The bitcell's sizes are fixed before the taps. A later sizing change reruns the held test. The thin cell's
  sizes (PD 0.60, PG 0.30) were chosen with the held test on the schematic: held down to 775 mV at ss_cold
  (``doc/bitcell.rst``, Sizing; row T1).

The held rule pushes the window up. At ss_cold it needs a lowest target of at least 780 mV, which is tap 21 of
32 and a window of taps 28 to 21 (1050 to 787.5 mV). At tt, cells with 30, 60 and 100 mV of pull-down offset
flipped at 785, 810 and 845 mV in the review of this page (row V7), so only about three codes would sort weak
cells at tt. The pre-study must choose, and record here, one of: accept that loss and state the window's span
anew; screen at ss_cold as well; or a finer ladder under a review of its own.
