CI and its time budget
======================

CI runs ``.ci/run`` on a clean clone. It installs the Debian packages that it uses when it runs as root, makes
the Python environment inside the clone (``make setup``), draws every cell and compiles both arrays (``make
views``), runs the README's test command (``make test``: the unit tests, the tap check on the built strap, the
guard-ring checks of the generator and both arrays and the kit's LVS on both arrays), prints
``signoff/pending``, runs ``signoff run signoff/botrell.toml`` whole, compares the datasheets with that run
(``make check-datasheets``), the pattern bench's read with the column bench's (``make check-pattern``) and the
generator's block bench with its hand calculation (``make check-tvgen``). It fails when the tests, the sign-off
or any check fails. The whole run must end within 60 minutes on the
machine that runs it, which may have two cores.

Every step prints a line ``time: STEP: W s wall, U s user, S s system`` (bash's ``time``, children included),
``.ci/run`` for its own steps and the Makefile for each step of ``make test``. Processor time below is user
plus system time.

Measured run
------------

Run: ``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone of commit 6f80cc3 with ``../shared`` beside
it, 2026-12-23, on an 8-core machine that ran nothing else. The whole run took 184 s and passed (522 tests,
SIGNOFF OPEN with every open item on the pending list, datasheet check PASS). The sign-off groups' wall times
are those of ``report.json`` of the same run. Their processor times come from ``signoff run
signoff/botrell.toml --only GROUP`` of each group alone in the same clone afterwards, because ``time`` sees
only the whole sign-off. The two-core column is an estimate, not a measurement: the larger of the wall time
and half the processor time of each step, and for the whole run the sum of its steps' estimates.

==============================  =======  =========  ==========  ======================================
Step                            Wall s   Processor  Two cores   Note
                                         s          s (est.)
==============================  =======  =========  ==========  ======================================
Debian packages                 3.8      3.6        3.8         apt-get; all were installed already
Python environment              10.0     9.8        10.0        venv and pip, ``make setup``
make views                      1.1      3.4        1.7         7 cells and 2 arrays
unit tests                      110.1    117.5      110.1       522 tests, ``pytest -q``
tap check                       0.2      0.8        0.4
guard ring, brl_array8          0.4      1.1        0.6
guard ring, brl_array16         0.4      1.2        0.6
kit lvs, brl_array8             4.2      4.9        4.2         ``run_lvs.py``, deep mode
kit lvs, brl_array16            7.3      8.0        7.3
signoff: lock                   0.1      1.3        0.7
signoff: rebuilt                0.8      1.3        0.8
signoff: lef                    1.1      1.9        1.1
signoff: lvs                    3.8      6.4        3.8         Magic and netgen, 7 cells
signoff: pex                    3.8      6.6        3.8
signoff: drc                    11.6     21.9       11.6        kit deck, main and extra rules
signoff: spec                   36.1     237.7      118.9       benches below
signoff: faults                 8.1      4.6        8.1         3 faults; see below
signoff run, whole              44.7     284.9      142.5
datasheet check                 0.3      1.1        0.5
whole ``.ci/run``               184      439.9      about 290
==============================  =======  =========  ==========  ======================================

The same command on a clean clone of commit 2a3ec82 (2026-12-24, with the test switches placed and the switch
study's tests) passed in about 220 s: 659 tests in 131.7 s wall and 125.6 processor seconds, kit lvs 6.9 and 11.5
s, and the whole sign-off 50.0 s wall and 288.5 processor seconds. The machine ran nothing else of the project's
at that time; the table above was not redone step by step.

With the pattern bench
~~~~~~~~~~~~~~~~~~~~~~

Run: the same command on a clean clone of commit 09ced9b with ``../shared`` beside it, 2026-12-24, on the 8-core
machine, beside one ngspice run of the pattern bench on "rc" (one core, Long benches) started with it. It
passed: 693 tests, SIGNOFF OPEN with every open item on the pending list, datasheet check PASS, pattern check
PASS. The rows are the ``time:`` lines of its log; the two-core column is estimated as above, and the whole run is
the sum of its steps.

==============================  =======  =========  ==========  ======================================
Step                            Wall s   Processor  Two cores   Note
                                         s          s (est.)
==============================  =======  =========  ==========  ======================================
Debian packages                 3.0      2.8        3.0
Python environment              8.4      8.0        8.4
make views                      0.9      3.2        1.6
unit tests                      218.6    224.7      218.6       693 tests; the two pattern cases below
tap check                       0.4      1.0        0.5
guard rings, both arrays        1.1      2.4        1.3
kit lvs, brl_array8             6.4      7.1        6.4
kit lvs, brl_array16            8.3      8.9        8.3
signoff run, whole              185.3    971.9      485.9       spec group 175 s wall (``report.json``)
datasheet check                 0.4      1.1        0.5
pattern check                   0.3      0.9        0.5         ``make check-pattern``
whole ``.ci/run``               434.3    1235.1     735.9       ``make test`` 236.0 s wall, 247.2 s
                                                                processor
==============================  =======  =========  ==========  ======================================

The sign-off's processor time rose from 288.5 s (commit 2a3ec82) to 971.9 s, about 11.4 minutes more, which is the
pattern bench at five corners with its extraction (ngspice 135.3 to 141.6 s a corner, side by side). The unit
tests rose from 131.7 to 218.6 s wall: they run the pattern deck twice on the schematic through ``signoff sim``
(``tests/test_benches.py``), once whole with a write driver left off and once ended at 10 ns.

Against the plan's budget, from this run:

=====================================================  ==========  ==========  ==========  ==============
Slot                                                   Budget min  Wall min    Processor   Two cores min
                                                                               min         (est.)
=====================================================  ==========  ==========  ==========  ==============
install, build views, unit tests, kit LVS              5           4.1         4.4         4.2
the whole sign-off: DRC, LVS, extraction, benches      50          3.1         16.2        8.1
at five corners and 40 samples, faults
datasheet and pattern checks                           (margin)    0.0         0.0         0.0
margin                                                 5
whole run                                              60          7.2         20.6        12.3
=====================================================  ==========  ==========  ==========  ==============

The sign-off's groups were not timed one by one on this run, so its three slots stand as one row. The whole run
fits the 60 minutes with about 48 minutes to spare on two cores, before the tvgen bench and its fault (Long
benches). An earlier try of the same source, whose commits were lost with its machine, ran the first slot at 5.6
to 5.8 minutes with the early-ended case at 40 ns; it is not counted here.

``signoff run --only faults`` alone took 119.5 s and 242.3 processor seconds, because it also runs the
unpatched sign-off that each fault must turn from passing to failing; less the 237.7 s of the spec group alone,
the three faults cost about 4.6 processor seconds (two cell-bench rows and one guard-ring check, each after
``make views`` in a copy). The groups' processor times add up to 282 s against 284.9 s for the whole run.

Against the plan's budget:

=====================================================  ==========  ==========  ==========  ==============
Slot                                                   Budget min  Wall min    Processor   Two cores min
                                                                               min         (est.)
=====================================================  ==========  ==========  ==========  ==============
install, build views, unit tests, kit LVS              5           2.3         2.6         2.3
DRC, LVS and extraction of all cells and both arrays   15          0.4         0.7         0.4
benches at five corners and 40 mismatch samples        20          0.6         4.0         2.0
faults, each rebuilding its views                      15          0.1         0.1         0.1
margin                                                 5
whole run                                              60          3.1         7.3         4.8
=====================================================  ==========  ==========  ==========  ==============

The lock, rebuilt, lef and datasheet steps are counted with the DRC, LVS and extraction slot.

Benches
-------

Each bench at each corner alone, on one core: ``signoff sim signoff/botrell.toml BENCH --corner NAME --samples 0
-j 1`` in the same clone, under ``time``, so the times include ``signoff``'s extraction of the cells (about 2 s).
The 40 samples are the cell bench at tt with its samples, less the same bench without them.

=========  ====================  ====================  ====================  ====================
Corner     cell, wall / proc. s  column, wall / proc.  precharge, wall /     column in the
                                 s                     proc. s               sign-off run, s
=========  ====================  ====================  ====================  ====================
tt         2.3 / 3.0             19.5 / 20.2           12.3 / 12.9           19.0
ss_cold    2.2 / 2.9             21.1 / 21.8           13.3 / 14.0           19.1
ss_hot     2.2 / 2.9             21.3 / 22.0           12.4 / 13.1           21.0
ff_cold    2.3 / 3.0             20.3 / 21.0           11.7 / 12.4           20.2
ff_hot     2.3 / 3.0             21.5 / 22.2           11.8 / 12.5           21.5
=========  ====================  ====================  ====================  ====================

The 40 mismatch samples took 80.2 s of wall and 79.2 s of processor time together (82.5 and 82.1 s with tt,
less tt alone), about 2 s a sample. The last column is ngspice's elapsed time of the column bench in the
sign-off run of ``.ci/run``, where ``signoff`` ran the corners side by side.

Before the arrays moved to parasitics = "c" (``doc/array.rst``, Extraction), ``signoff run signoff/botrell.toml``
on commit 6877d36, run on the same 8-core machine with nothing else running after ``make views``, took 311 s of
wall and 2174 s of processor time. Its column bench took 280 to 284 s a corner and its precharge bench 112 to 135
s (ngspice's elapsed time, corners side by side), against 19 to 22 s and 9 to 11 s now.

With the generator block
~~~~~~~~~~~~~~~~~~~~~~~~

Run: the same command on a clean clone of commit 4495be7 with ``../shared`` beside it, 2026-12-24, on the 8-core
machine with nothing else of the project's running. It passed: 834 tests, SIGNOFF OPEN with every open item on the
pending list, datasheet, pattern and hand checks PASS. The rows are the ``time:`` lines of its log; the two-core
column is estimated as above.

==============================  =======  =========  ==========  ======================================
Step                            Wall s   Processor  Two cores   Note
                                         s          s (est.)
==============================  =======  =========  ==========  ======================================
Debian packages                 3.1      3.1        3.1
Python environment              12.5     12.2       12.5
make views                      1.9      4.1        2.1         8 cells and 2 arrays
unit tests                      247.4    253.7      247.4       834 tests
tap check and guard rings       1.9      4.9        2.5         the generator's ring 0.6 s
kit lvs, both arrays            15.5     17.0       15.5
signoff run, whole              182.2    1234.0     617.0       spec group 171 s wall
three checks after it           0.8      2.8        1.4         datasheets, pattern, generator
whole ``.ci/run``               467.1    1536.0     about 900
==============================  =======  =========  ==========  ======================================

The sign-off's processor time rose from 971.9 s (commit 09ced9b) to 1234.0 s. The generator's block bench takes
53 to 59 s a corner on one core (``signoff sim signoff/botrell.toml tvgen_block --corner NAME --samples 0 -j 1``
on commit 6ba996f, the five corners side by side, extraction on "rc" included): twenty operating points of about
2 s with KLU. Over five corners that is about 4.6 processor minutes; brl_tvgen's DRC, LVS and extraction add a
few seconds to their groups. The unit tests rose from 218.6 to 247.4 s wall, with the generator's cell, bench,
study and check tests. The whole run is about 15 minutes on two cores, against the 60 of the budget, before the
tvgen bench on the array and its fault (Long benches). The fault ``opened_ladder_tap_block``, added after this run,
runs the block bench again at five corners on a patched copy. With it, the same command on a clean clone of commit
7652e5e passed (835 tests, SIGNOFF OPEN with every open item on the pending list, 4 of 4 faults caught, the three
checks PASS): the faults group took 166 s wall against 11 s before, the whole sign-off 345.9 s wall and 1522.0
processor seconds, and the whole run 636.8 s wall and 1829.4 processor seconds, about 17.5 minutes on two cores.

Long benches
------------

The pattern bench (36 cycles of 2.5 ns, 90 ns, ``doc/array.rst``, Pattern test) was first timed alone at tt
before its other corners were added, in an earlier try whose commits were lost with its machine (163.9 s wall,
158.3 s of ngspice). On the committed deck: ``signoff sim signoff/botrell.toml pattern --corner tt --samples 0 -j
1`` under ``time``, the extraction of the array included.

===================================  ==========  ==========  ===============  ===============================
Run                                  Wall s      Processor   ngspice elapsed  Beside it
                                                 s           s (s per ns)
===================================  ==========  ==========  ===============  ===============================
clean clone of 09ced9b, tt alone     130.1       130.3       125.2 (1.39)     one pattern run and four column
                                                                              or precharge runs on "rc", the
                                                                              waveform rerun of ``make
                                                                              pictures``
``.ci/run`` of 09ced9b, five         185.3       971.9       135.3 to 141.6   the other benches; corners side
corners in the sign-off              (whole)     (whole)     (1.50 to 1.57)   by side
===================================  ==========  ==========  ===============  ===============================

Five corners at 135 to 142 s are about 12 processor minutes, against the 18 budgeted from the stand-in below. On
"rc" the same bench took 46.1 minutes of wall and 46.1 of processor time at ss_hot (``signoff sim signoff/rc.toml
pattern --corner ss_hot --samples 0 -j 1`` on a clean clone of 09ced9b, extraction included; 2754 s of ngspice,
30.6 s a simulated ns), beyond the 30 minutes that ``signoff`` gives a run, so ``signoff/rc.toml`` sets
patience = 4.

The tvgen bench (about 100 ns) is not built yet. Its rows below rest on a stand-in: the column deck with its drive
sources repeated every 6.8 ns up to 90 ns, so its two writes and two reads run 13 times over, on the "c"
extraction. It was made by a short script from ``benches/column.sp`` and run by ``signoff sim`` from a
configuration of its own, in a run folder outside the repository, not kept and not a bench of the sign-off.

===========  ==============================  ===============  ===============  ============
Corner       Run                             ngspice wall s   analysis s       s per ns
===========  ==============================  ===============  ===============  ============
tt           commit 6f80cc3, side by side    207.2            201.7            2.30
ss_hot       commit 6f80cc3, side by side    214.8            210.1            2.39
tt           working tree before 6f80cc3,    175.9            171.3            1.95
             beside a five-core "rc" run
ss_hot       the same                        190.6            185.9            2.12
===========  ==============================  ===============  ===============  ============

The two pairs differ by 13 to 18 % on the same deck and machine, so the budget takes the slower pair, 2.4 s a
simulated nanosecond, as its basis. ngspice runs each deck on one thread, so processor time is close to wall
time.

==================================================  ===============  =====================  ================
Future step                                         Processor min    Slot                   Two cores min
                                                                                            (est.)
==================================================  ===============  =====================  ================
tvgen bench, 100 ns at five corners                 20               benches                10.0
opened-tap fault, the tvgen row again               20               faults                 10.0
==================================================  ===============  =====================  ================

With the pattern bench measured (above) and these two, the whole run would take about 36 minutes on two cores
(16.2 measured and 20 estimated), within the 60 minutes of the budget. The tvgen issue times its bench on the
extracted array at tt first and adds measured rows here.
