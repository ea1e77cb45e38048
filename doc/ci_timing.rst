CI time on two cores
====================

The architecture plans CI at 45 minutes on a machine with two cores, with 15 minutes of the 60 kept as slack
(*Design review of the architecture*, finding R2). This page records measured times in place of the planned ones, one
run at a time, with the run that made them.

Run
---

Commit ``4ddc79f`` was cloned into a new folder and run as
``env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run < /dev/null``, so ``nproc`` gave 2 and every
parallel step used two jobs. The machine was an Intel Xeon at 2.00 GHz with 8 cores, of which the run saw two. The
project at that commit holds the row template, ``lipipe_bias`` and ``lipipe_cdly``. The run ended in
``SIGNOFF OPEN`` with exit 0.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - Step
     - Planned on 2 cores
     - Measured (s)
   * - tools (checks only, nothing was missing)
     -
     - 0
   * - install Python packages into ``.venv``
     - 2 min
     - 49
   * - ``make``: layouts, LEF, Verilog and ``signoff extract``
     - 3 min (with extraction)
     - 6
   * - pytest, 108 tests
     - 2 min
     - 11
   * - ``signoff run``
     - 25 min (with the block)
     - 35
   * - whole run
     - 45 min
     - 109

Inside ``signoff run`` the checks ran two at a time. The longest were abutment (34 s), DRC of the two cells (23 s),
spec with the bias bench at both corners (16 s) and logic (16 s).

Second run, with characterisation and the block
-----------------------------------------------

Commit ``d739169`` was run in the same way. It adds the characteriser, the Liberty and Verilog timing of
``lipipe_cdly`` and the first routed block, one ``lipipe_bias`` and ten ``lipipe_cdly`` placed and routed by
OpenROAD-flow-scripts. The run ended in ``SIGNOFF OPEN`` with exit 0.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - Step
     - Planned on 2 cores
     - Measured (s)
   * - tools (checks only, nothing was missing)
     -
     - 0
   * - install Python packages into ``.venv``
     - 2 min
     - 54
   * - cells: layouts, LEF and ``signoff extract``
     - 3 min (with extraction)
     - 7
   * - characterisation at ``tt`` and ``ss``, with the Verilog models
     - 7 min
     - 38
   * - place and route of the block
     - 6 min
     - 76
   * - pytest, 164 tests
     - 2 min
     - 13
   * - ``signoff run``
     - 25 min (with the block)
     - 61
   * - whole run
     - 45 min
     - 249

Characterisation ran three ngspice processes, one arc job at each corner and one job for leakage and bias pins,
on the two cores. Each arc job simulated 65 points, the 5 x 5 grid and 40 midpoints, and the bend search added no
point. Inside ``signoff run`` the checks shared the two cores, so the times in its ``report.json`` overlap. They
were about 60 s each for routed, logic, arcs and spec, 57 s for abutment and 43 s for the DRC of the two cells.

Third run, with the DOE gates
-----------------------------

Commit ``e8e8eb7`` was run in the same way. It adds ``lipipe_doenor2_1`` and ``lipipe_doenor4_1`` drawn on device
rows, ``lipipe_cdly`` redrawn on them, the antenna areas in the LEF, the ``pulse``, ``pulse_single``,
``doe_timing`` and ``doe_hold`` benches and both DOE gates in the routed block. The run ended in ``SIGNOFF OPEN``
with exit 0.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - Step
     - Planned on 2 cores
     - Measured (s)
   * - tools (checks only, nothing was missing)
     -
     - 1
   * - install Python packages into ``.venv``
     - 2 min
     - 43
   * - cells: layouts, LEF and ``signoff extract`` of four cells
     - 3 min (with extraction)
     - 10
   * - characterisation at ``tt`` and ``ss``, with the Verilog models
     - 7 min
     - 38
   * - place and route of the block
     - 6 min
     - 117
   * - pytest, 314 tests
     - 2 min
     - 33
   * - ``signoff run``
     - 25 min (with the block)
     - 90
   * - sum of the steps
     - 45 min
     - 332

Place and route took 41 s more than in the second run, because the block now holds two DOE gates and a tie cell
beside the delay line, and the flow starts from an empty work area. Inside ``signoff run`` the checks shared the
two cores, so the times in its ``report.json`` overlap. The longest were spec with the four DOE benches and the
bias bench at both corners (88 s, the hold bench also at 25 and 125 C), logic (63 s, with 20 and 80 vectors for
the two gates), abutment of four cells (63 s), arcs (45 s), routed (45 s) and the DRC of four cells (23 s).

Fourth run, with the Liberty views of the DOE gates
---------------------------------------------------

Commit ``d799578`` was run in the same way. It adds the Liberty and Verilog timing of both DOE gates with the
input constraints, the ``doe_setup`` bench, the Verilog hold-bug fault, and ``make compare``, which extracts and
characterises ``sg13g2_nor4_1`` beside the DOE NOR4. The run ended in ``SIGNOFF OPEN`` with exit 0. The two
commits after it add one short deck a corner for each DOE gate and change no other step.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - Step
     - Planned on 2 cores
     - Measured (s)
   * - tools (checks only, nothing was missing)
     -
     - 0
   * - install Python packages into ``.venv``
     - 2 min
     - 46
   * - cells: layouts, LEF and ``signoff extract`` of four cells
     - 3 min (with extraction)
     - 7
   * - characterisation at ``tt`` and ``ss``, with the Verilog models
     - 7 min
     - 413
   * - comparison with ``sg13g2_nor4_1``
     -
     - 69
   * - place and route of the block
     - 6 min
     - 148
   * - pytest, 472 tests
     - 2 min
     - 65
   * - ``signoff run``
     - 25 min (with the block)
     - 174
   * - sum of the steps
     - 45 min
     - 922

Characterisation went from 38 s to 413 s, about a minute over the plan's 7 minutes. Most of it is the input
constraints, whose bisection runs about ten transients for each point of the first input's 3 x 3 tables and for the
middle point of each other input, and then the DOE arc decks over the 5 x 5 grid. Inside ``signoff run`` the checks shared the two cores, so the times in its
``report.json`` overlap. The longest were arcs and spec (166 s each, arcs now with both DOE gates, spec with the
``doe_setup`` bench), logic (92 s), routed (87 s), DRC of four cells (65 s) and abutment (57 s). The fault took 5 s.

Fifth run, with the fast corner and the tracking delay
------------------------------------------------------

Commit ``fc29e04`` was run in the same way. It adds the fast corner ``ff`` to the configuration, so that every cell
is characterised at three corners and every spec row runs at three corners, the redesigned ``lipipe_bias`` and
``lipipe_cdly``, and the ``dclk_margin`` and ``shared_bias`` benches with their rows at nine supply and temperature
points and with 30 mismatch samples. The commits after it change only documents and comments. The run ended in
``SIGNOFF OPEN`` with exit 0.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - Step
     - Planned on 2 cores
     - Measured (s)
   * - tools (checks only, nothing was missing)
     -
     - 0
   * - install Python packages into ``.venv``
     - 2 min
     - 55
   * - cells: layouts, LEF and ``signoff extract`` of four cells
     - 3 min (with extraction)
     - 12
   * - characterisation at ``ff``, ``tt`` and ``ss``, with the Verilog models
     - 7 min
     - 1022
   * - comparison with ``sg13g2_nor4_1``
     -
     - 102
   * - place and route of the block
     - 6 min
     - 120
   * - pytest, 622 tests
     - 2 min
     - 109
   * - ``signoff run``
     - 25 min (with the block)
     - 626
   * - sum of the steps
     - 45 min
     - 2046

The whole run took 34 minutes, inside the plan's 45. Characterisation is the step that grew, from 413 s to 1022 s, 10
minutes over its planned 7. At the old rate a third corner alone would take it to about 620 s. We have not
measured how the rest splits between the delay cell's tables, where the characteriser now finds a bend along the
input transition and adds points, and the DOE gates' constraint searches against the new delay cell. Inside ``signoff run`` the checks
shared the two cores, so the times in its ``report.json`` overlap. The longest were spec (618 s, with 57 runs of the
``dclk_margin`` bench, three of ``shared_bias`` with sixteen delay cells and gates, and every other bench at three
corners), arcs (275 s), logic (115 s), abutment (104 s), routed (86 s) and the DRC of four cells (70 s).

Sixth run, with the kit driver's edge and the pin-access block
--------------------------------------------------------------

Commit ``b702a3d`` was run in the same way. It characterises every cell with the kit driver's input edge in place
of a straight ramp, adds the kit NOR4's grid point to the comparison, and routes the block ``pin_access`` with every
row cell in all four orientations and no padding in place of ``cdly_line``. The commits after it add one test,
change a note in the comparison and change documents. The run ended in ``SIGNOFF OPEN`` with exit 0.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - Step
     - Planned on 2 cores
     - Measured (s)
   * - tools (checks only, nothing was missing)
     -
     - 0
   * - install Python packages into ``.venv``
     - 2 min
     - 54
   * - cells: layouts, LEF and ``signoff extract`` of four cells
     - 3 min (with extraction)
     - 12
   * - characterisation at ``ff``, ``tt`` and ``ss``, with the Verilog models
     - 7 min
     - 1316
   * - comparison with ``sg13g2_nor4_1``
     -
     - 113
   * - place and route of the block
     - 6 min
     - 282
   * - pytest, 681 tests
     - 2 min
     - 122
   * - ``signoff run``
     - 25 min (with the block)
     - 519
   * - sum of the steps
     - 45 min
     - 2418

The whole run took 40 minutes, inside the plan's 45 but with about 5 minutes left for the demonstrator block and
the chain bench. Characterisation grew by 294 s. The driver's edge takes 2.8 times its 20% to 80% time from rail
to rail, where the ramp took 1.7 times, so every transient runs a little longer, and each constraint run now lasts
until the latest data edge of its bracket has ended. Place and route grew by 162 s, most of it the router's pin access on the
35 lipipe instances of ``pin_access`` (``block/README.md``). Inside ``signoff run`` the longest checks were spec
(511 s), arcs (251 s), logic (98 s), abutment (66 s) and routed (66 s), sharing the two cores.

Seventh run, with the Domino OR4
--------------------------------

Commit ``ab7d6ba`` was run in the same way. It adds ``lipipe_domor4_1`` with its characterisation, the keeper hold
bench and the keeper-removed fault, its comparison with ``sg13g2_or4_1`` in the same reference run as the NOR4's,
and two Domino OR4 in each table row of ``pin_access``. The commit after it changes only the datasheet. For the first
22 minutes of the run, a second clean clone of the same commit ran ``.ci/run`` on the other six cores of the
machine, so the characterisation and comparison lines may read a little long. The run ended in ``SIGNOFF OPEN``
with exit 0.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - Step
     - Planned on 2 cores
     - Measured (s)
   * - tools (checks only, nothing was missing)
     -
     - 0
   * - install Python packages into ``.venv``
     - 2 min
     - 54
   * - cells: layouts, LEF and ``signoff extract`` of five cells
     - 3 min (with extraction)
     - 12
   * - characterisation at ``ff``, ``tt`` and ``ss``, with the Verilog models
     - 7 min
     - 1527
   * - comparison with ``sg13g2_nor4_1`` and ``sg13g2_or4_1``
     -
     - 219
   * - place and route of the block
     - 6 min
     - 301
   * - pytest, 894 tests
     - 2 min
     - 186
   * - ``signoff run``
     - 25 min (with the block)
     - 704
   * - sum of the steps
     - 45 min
     - 3003

The whole run took 50 minutes, 5 minutes over the plan's 45, and the demonstrator block and the chain bench are
still to come. Characterisation grew by 211 s. Read from the times of the run's job folders, the searches for the setups and
holds of the DOE gates' first input took 53% of its job time, and the Domino OR4 13%. The comparison doubled with the second
kit cell. Inside ``signoff run`` the longest checks were spec (689 s), arcs (351 s), logic (145 s), abutment (99 s)
and routed (91 s), sharing the two cores. The keeper-removed fault took 12 s, because it simulates only the
``keeper_hold`` row on a copy whose cell is drawn again.

Not yet in the run
------------------

The latches, the chain bench and the chain faults come with later steps of the build order. The block will grow
into the demonstrator, so the place and route and routed lines will grow too, and the budget has to be found for
them.
