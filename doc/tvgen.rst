Test-voltage generator
======================

The generator (``brl_tvgen``) is not designed yet. This page holds the rules that its design, its pre-study
and its bench must meet, carried from the design review. The pre-study, the choice of taps and the datasheet
will be added here with the generator.

Bitline mode at the point of use (C1)
-------------------------------------

The voltage that a cell sees in bitline mode is that of the floating bitline after the test switches have
opened, not the one held while TPCH is high. When TPCH falls, the switch's gate overlap and channel charge pull
the bitline down. In the run named in the design review (row C1), a 2 um sg13_lv_nmos switch on 30 fF left
the bitline 46 to 50 mV below VT at every corner and at both ends of the window, five times the code_error
limit.

- The tvgen bench measures bitline mode in a transient: the bitlines start at VDD, TPCH is high for a stated
  time, TPCH falls, and every floating bitline is sampled just before the word line rises. The code error of
  that mode is the largest distance of those samples from their targets.
- The test precharge time is stated in the bench and is long enough to settle within 1 mV at ss_cold. The
  2 um switch needed 2.05 ns at code 0.
- The design must cancel or absorb the turn-off step within the 10 mV limit at every corner, for example
  with compensating devices driven by the complement of TPCH, or a slower TPCH edge together with a switch sized
  for it. Its spread over corners is printed with the code error.

Cell-supply window and held cells (C2)
--------------------------------------

The code_error measure fails when any cell of the array has collapsed, so the lowest cell-supply code must
leave every nominal cell held at every corner, whatever the generator's accuracy. In the same review run
(row C2), a nominal schematic cell with VDDC at 712.5 mV, one word line and both bitlines at VDD failed the
held test at ss_cold and ss_hot. Its held state ended at 770 mV at ss_cold.

- Before the taps are fixed, the pre-study runs the tvgen load condition (VDDC at the target, one word line
  high, bitlines held at VDD, states set by ``.nodeset``) on the extracted cell at all five corners.
- The cell-supply window is placed so that nominal cells pass the held test 10 mV below its lowest target.
- The held test checks the polarity of each cell too. With the word line and both bitlines high, the pass gates
  keep |q - qb| above half of VDDC at tt and ff_cold even at 400 mV, so the magnitude alone does not show that
  the cell still holds its data.
