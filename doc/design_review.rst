Design review
=============

The lipipe plan was read against its requirements, and each finding led to a fix in the plan, or a stated reason
for none, and to a test in the project. This page keeps one row for each finding, numbered as in *Design
review of the architecture*, sections Findings and Review of the first cells, and one row for each case of the second
review. A step number refers to *lipipe architecture*, section Build order, and names the part that brings the
covering test.


Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - R1
     - The keeper hold bench held the Domino inputs at 0 V with the clock stopped high. At ``ss`` the off precharge
       PMOS leaks about as much as the pull-down network, so without a keeper NOD was still 0.84 to 1.07 V after
       1 us and the keeper-removed fault would have passed.
     - Serious
     - The bench holds all four inputs at a DC noise level of 0.2 V. Without the keeper X then crosses 10% of VDD
       after about 115 ns at ``ss``.
     - Fixed with the Domino OR4 (step 3). The ``keeper_hold`` row runs ``benches/keeper_hold.sp`` on the extracted
       ``lipipe_domor4_1`` at ``tt``, ``ss`` and ``ff``, and the ``keeper_removed`` fault of ``signoff/lipipe.toml``
       draws the cell again without its keeper and requires the row to fail. In ``signoff run --only faults`` the
       row then read 1.08 to 1.28 V on X at the three corners. Without the keeper X crossed 10% of VDD 117.6 ns
       after CLK rose at ``ss`` (``doc/plots/keeper_hold.py``).
   * - R2
     - The planned CI steps added up to exactly 60 minutes on 2 cores. A full sweep of about 300 chain runs takes
       about 31 minutes on 2 cores, and as spec rows the chain and sweep benches would have run a second time inside
       ``signoff run``.
     - Serious
     - The sweeps are the ``make sweep`` study, and a test ties its report to the current sources. Only the chain,
       pulse and hold benches run in CI, once, inside ``signoff run``. The budget is planned at 45 minutes with a
       line for each DRC layout.
     - ``.ci/run`` prints the time of every step. A CI run timed on 2 cores is recorded in *CI time on two cores*
       with the run that made it.
   * - R3
     - The two chain faults patched the block netlist while the bench simulated the extraction of the routed GDS.
       Each fault would have to route again (about 18 minutes for both), or its patch would never reach the
       simulation.
     - Serious
     - Our script writes the chain netlist from the block's structural netlist and the routed block's SPEF, with
       each instance bound to its extracted cell. A fault patches the structural netlist, and its build writes the
       chain netlist again in seconds. Case 2 of the second review changes where that script starts.
     - ``signoff run --only faults`` turns ``doe_chain_400mhz`` into a fail for both chain faults, and its time is
       recorded. Comes with step 4.
   * - R4
     - The platform's ``make_tracks.tcl`` puts Metal3 at a 0.48 um pitch while the kit's technology LEF has
       0.42 um. Because 3.78 um is no multiple of 0.48 um, the fixed VBN and VBP pins would be on the router's grid
       in only one row of eight.
     - Moderate
     - The block has its own track file with Metal3 at 0.42 um and a core origin on that grid, so the bias tracks
       are on grid in every row and flip.
     - ``block/tracks.tcl`` sets Metal3 at 0.42 um. In the first routed block, ``block/check_grid.tcl`` stops the
       flow if a Metal3 pin of our cells misses a track in any row or flip, ``block/report_access.tcl`` prints every
       VBN and VBP access point into the detailed-route log and stops the flow if one is off a track, and
       ``[routed]`` runs the kit's DRC on the routed layout.
   * - R5
     - At 50% DTC the Domino chain may work at no rate at all, so sweep points at 80% of its own highest rate were
       undefined.
     - Moderate
     - Both chains run at the DOE chain's points. A search that cannot run fails loudly, and an empty window has
       width 0 and is printed as empty.
     - A test feeds the sweep an empty rate result and expects a failure. Comes with the sweeps (step 6).
   * - R6
     - The exit latch closes when CLKD falls, and the last stage's Y falls one NAND and one inverter after the same
       edge, 68 ps at ``tt`` and 102 ps at ``ss`` into 4 fF in a first estimate. The kit latch's hold on its closing
       edge ranges from about -0.04 to 0.23 ns, so the latch could capture the precharge.
     - Moderate
     - The exit latch's closing path from CLKD has at most one gate. Its hold after CLKD falls, plus a margin, must
       be shorter than the last stage's CLKD-to-Y fall delay at both corners.
     - The exit latch's Liberty hold compared with the DOE CLKD-to-Y fall arc, and the chain bench with the exit
       latch in place. Comes with the latches (step 5), and case 1 of the second review adds to it.
   * - R7
     - With ``legal`` tying CLK to CLKD, the logic check visits only the states of a bypassed delay cell and never
       the hold phase (CLK low, CLKD high) that the chain and the exit latch rely on.
     - Moderate
     - The DOE gates use ``vectors`` that step CLK and CLKD through evaluation, hold and precharge.
     - The logic check with those vectors, and a deliberate bug patch on the Verilog hold behaviour that the check
       must catch. Built with the DOE Liberty views (step 2). ``tests/faults/doe_hold_through_precharge.patch``
       keeps Y through precharge in both models, and the ``[[fault]]`` entry of ``signoff/lipipe.toml`` requires
       ``logic:lipipe_doenor2_1/tt/verilog/Y`` to fail on it.
   * - R8
     - The fast corner leaks about 45 times more than the slow one at 125 C, so a keeper sized at ``ss`` is not
       sized at the leakage worst case.
     - Minor
     - The locked corners are ``tt`` and ``ss``, so the noise stress of R1 sizes the keeper. Our own configuration
       has since added ``ff``, and finding D6 runs the DOE keeper there at 125 C.
     - The ``keeper_hold`` row of R1, and the ``doe_keeper_hold`` and ``keeper_hold_hot`` rows at ``ff`` of D6.


Second review
-------------

The second review came as a project issue with three cases, found by reading the plan. None of the parts it names
(the latches, the chain netlist script and the DOE Liberty views) is built yet, so nothing was simulated for it. Each
case was judged against *lipipe architecture*, sections Entry and exit, Demonstrator and Sign-off, and all three hold.
The rule column is what the part must meet when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 29 24

   * - Case
     - Failing case
     - Holds
     - Rule for the part
     - Covered by
   * - 1
     - No row checks the exit latch's Q, so a latch that captures the precharge passes sign-off. For example, a
       latch at ``ss`` that needs 100 ps of hold after CLKD falls, behind a Y that falls 80 ps after CLKD, loses
       every 1 at Q while the chain reports no bit error.
     - Yes. The chain rows count bits at the last DOE stage's Y (Demonstrator), and the Exit hold and Exit window
       conditions of section Two-phase timing have no row. ``signoff`` checks the latch's hold against its own
       transistors and not against the DOE arc, and R6 makes that comparison at ``ss`` only.
     - When the latches join the block, the chain bench samples the exit latch's Q once per cycle while the latch
       is closed, at ``tt`` and ``ss``, and Q must carry the input pattern with no bit error. The exit latch's hold
       after CLKD falls, plus a margin, must be shorter than the last stage's CLKD-to-Y fall delay, and ΔCLK must
       exceed the latch's minimum pulse width by a margin, both at ``tt`` and ``ss``.
     - Three spec rows in our own configuration bound Q's bit errors, the exit hold margin and the exit window
       margin at both corners. They go there because the locked limits cannot change. Comes with the latches
       (step 5).
   * - 2
     - The chain netlist is built from ``block/chains.v``, so cells added by place and route (clock tree buffers,
       buffers on high-fanout nets such as VBN) are never simulated.
     - Yes. Nothing in the plan stops clock tree synthesis or repair from adding cells, and a buffer on VBN would
       also pass ``[routed]``, which judges the GDS against the routed block's own database.
     - The chain netlist holds exactly the instances and nets of the routed block. It is built from the routed
       Verilog that was written with the SPEF, every instance is bound to its extracted netlist (kit cells too), and
       the build stops on any instance or net without a partner. A chain fault makes its connection change on that
       netlist, and the build stops if an instance or net it names is missing. VBN and VBP are marked in the flow
       so that no step buffers them, and the build stops if either reaches a cell other than ``lipipe_bias`` and
       ``lipipe_cdly``.
     - Tests with inputs in ``tests/cases/`` that must fail: a routed netlist with a buffer on VBN, a SPEF net that
       the netlist lacks, and a fault that names a missing instance. Then both chain faults in
       ``signoff run --only faults`` on the routed netlist. Comes with step 4.
   * - 3
     - Meeting the entry latch's setup does not protect the first DOE stage from a late falling input. At ``ss``,
       with a setup of 80 ps, a D-to-Q fall of 200 ps and a t_dis of 100 ps, Q falls 120 ps after CLK rises, when
       NOD has already discharged.
     - Yes. Section Entry and exit asks for an input that is stable or rising during evaluation, but the entry
       latch stays transparent until CLK rises, so data that meets its setup can still move Q one D-to-Q delay
       into evaluation.
       ``signoff`` judges the latch's setup for capture only, and simulates no constraint of the DOE gates because
       they use ``vectors``.
     - A DOE input may rise during evaluation but must not fall after CLK rises. Each DOE Liberty view carries a
       setup constraint for a falling input against the rise of CLK, at both corners. Data must therefore reach
       the entry latch's D at least its D-to-Q fall delay plus that setup before CLK rises, which is earlier than
       the latch's own setup.
     - Step 2 characterises the constraint, with our own bench showing a right Y for an input that falls at the
       setup time and a wrong Y for one that falls well after it. Step 5 checks the entry latch's D-to-Q fall path
       against it at ``tt`` and ``ss``. The constraint and the bench are built. Each input of both gates carries
       ``setup_rising`` and ``hold_rising`` of its falling edge against CLK, ``hold_falling`` of its rising edge
       against CLK and ``setup_rising`` of its rising edge against CLKD, and the ``doe_setup`` rows show Y right
       at the setup time and wrong 100 ps later at both corners. The hold of a rising input is taken against the
       fall of CLK rather than of CLKD, because in the hold phase the footer keeps NOD apart from the inputs, and an
       input rising just before CLKD falls leaves Y within 1 mV of VDD (``doe_hold_phase_before_clkd_y``).


Review of the first cells
-------------------------

After ``lipipe_bias`` and ``lipipe_cdly`` passed DRC, LVS and their bias rows, the two cells were run again at corners
the project had not run, placed and routed beside kit cells, and the DOE gate was studied for speed in a schematic
ring. Step 2 holds both the DOE gates and the work on ΔCLK that follows them, so a row below says which of the two
brings its test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - D1
     - ΔCLK was 291 ps at ``tt`` and 503 ps at ``ss``, sized for the 400 MHz experiment. Half a period must hold
       ΔCLK + t_out, so in the ring study a chain topped out near 1.45 GHz at ``tt`` and 0.86 GHz at ``ss``. A kit
       flip-flop pipeline with two NOR2 a stage reaches 2.07 and 1.34 GHz, so the library was slower than static
       logic.
     - Serious
     - ΔCLK is the least delay that keeps 12 ps above the NOR4's t_dis at every corner, supply and temperature. The
       delay cell has one starved stage, and ΔCLK is 84 ps at ``tt``, 134 ps at ``ss`` and 58 ps at ``ff`` with a
       NOR4 on CLKD.
     - Fixed with ΔCLK tracking (step 2). ``dclk_margin_rise`` and ``dclk_margin_fall`` bound the margin on the
       extracted NOR4 with its own delay cell and bias, ``dclk_rise_tt`` keeps ΔCLK at or under 100 ps at ``tt``,
       and ``doe_rate_tt``, ``doe_rate_ss`` and ``doe_rate_ff`` require the estimated chain rate (2.65, 1.75 and
       3.96 GHz) to beat the static rival of each corner, timed by ``python -m lipipe.rival`` (2.08, 1.33 and
       3.11 GHz). The chain's measured rate comes with the sweeps (step 6).
   * - D2
     - The reference NMOS of ``lipipe_bias`` (MNREF) ran in its linear region with its drain at the PMOS diode's
       voltage, so its current followed the PMOS and the supply and not the dynamic node. Measured against NOD's
       fall to 10% of VDD, the falling ΔCLK had a margin of -26 ps at ``sf`` 1.2 V 25 C, -79 ps at ``sf`` 1.08 V
       125 C, -46 ps at ``ss`` 1.08 V -40 C and -0.4 ps at ``ff`` 1.32 V -40 C.
     - Serious
     - The reference is a scaled copy of the DOE footer and input with their gates at VDD, and the delay cell's
       pull-down is the same kind of stack. The fast corner ``ff`` joins our configuration, with Liberty for every
       cell.
     - Fixed with ΔCLK tracking (step 2). The margin rows run at -40, 25 and 125 C and at 1.08, 1.2 and 1.32 V on
       ``tt``, ``ss`` and ``ff``, with a least margin of 15.4 ps rising and 14.2 ps falling.
       ``dclk_margin_mismatch`` and ``dclk_margin_sigma`` run 30 mismatch samples at ``tt``, and ``make sweep``
       runs the same points at ``sf`` and ``fs`` and fails on a negative margin (least 15.7 ps). Note that the
       margin is now taken to the keeper threshold, which is t_dis, and not to 10% of VDD as in the finding.
   * - D3
     - Ten delay cells on one bias switched in the same phase, each coupling 1 fF of clock onto VBN and VBP. VBN
       moved 223 mV peak to peak and the rising ΔCLK fell by 20% at ``tt``. At ``sf`` 1.08 V 125 C it fell to
       319 ps, below that corner's t_dis of 322 ps.
     - Serious
     - One bias serves up to sixteen delay cells in each phase. The starvers copy four times the reference, so that
       the switch in series shares the control of the current and a moving bias moves ΔCLK little. The decoupling
       of the first design is kept, because four times as much moved the margin by under 1 ps in the sizing study.
     - Fixed with ΔCLK tracking (step 2). ``dclk_margin_shared_rise`` and ``dclk_margin_shared_fall`` run sixteen
       extracted delay cells and gates on one bias on the same edge, with 1 fF from the clock to each bias net per
       cell, and require 8 ps at every corner. The rising margin moved by 3.3 ps at ``tt`` with VBN moving 215 mV.
   * - D4
     - In ``lipipe_cdly`` the CLK and CLKD pins covered no vertical Metal2 track, and the internal net R1 crossed the
       cell on Metal2. That closed about eight Metal2 tracks over a cell that sits beside every DOE gate, and the
       cell was two to three sites wider than its devices need.
     - Moderate
     - Generators draw on device rows, every signal pin covers a vertical Metal2 track of the kit's 0.48 um grid,
       and no cell lays Metal2 across its width (*lipipe architecture*, section Views and how they are made).
     - Fixed with the DOE gates (step 2). ``lipipe_cdly`` is drawn on device rows in 11 sites, with no Metal2
       across it. ``test_committed_signal_pins_cover_track`` in ``tests/test_lef.py`` checks every committed LEF,
       and the LEF writer refuses a signal pin that covers no track (``test_writer_refuses_pin_off_track``).
   * - D5
     - The LEF gave no antenna areas, so OpenROAD's antenna check and repair saw CLK, VBN and VBP as pins without
       gates. VBN and VBP are the longest nets of the block.
     - Moderate
     - The LEF writer adds the gate and diffusion areas of each pin from the layout.
     - Fixed with the DOE gates (step 2). In ``tests/test_lef.py``, ``test_delay_cell_gate_areas_by_hand`` compares
       the gate areas of ``lipipe_cdly`` with a count from its schematic, and ``test_delay_output_diffusion_by_boxes``
       the CLKD diffusion with a count from the drawn boxes.
   * - D6
     - With a weak keeper (0.15/0.50 um) and all four inputs at 0.2 V, NOD drooped 2.9 mV at ``ss`` but 61 mV at
       ``ff`` 1.32 V 125 C. The keeper's worst case is the fast corner when hot, which R8 left out.
     - Minor
     - The keeper hold rows also run at ``ff`` with 125 C.
     - Fixed with the fast corner (step 2). The ``doe_keeper_hold`` rows of both gates run at 25 and 125 C on
       ``tt``, ``ss`` and ``ff``. At ``ff`` and 125 C the NOR4's NOD drooped 50.6 mV and the NOR2's 25.5 mV,
       against the 0.12 V bound. The Domino OR4's ``keeper_hold_hot`` row bounds X at ``ff`` and 125 C, where its
       NOD drooped 51.1 mV and X stayed below 5.1 mV.


Review of the DOE gates
-----------------------

The DOE gates, their Liberty and the redrawn delay cell were checked by runs made outside the project on commit
195f15e. E1 had to be mended before the delay cell's redesign could route. E2 to E4 were taken up with the repairs
of the DOE gates. E5 concerns the chain's speed and comes with the chain experiment.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - E1
     - In a block with two of each DOE gate at placement density 0.8, the detailed router found no access pattern for
       either NOR2 (DRT-0087, then DRT-0085), in one flipped and one unflipped row. After the delay cell grew by a
       site, ``cdly_line`` placed both DOE gates in flipped rows and stopped in the same way.
     - Serious
     - CLKD's only Via1 landing was on the Metal2 track of input B (and of C and D in the NOR4), less than a Metal2
       space from that input's landing, so no pattern could serve both. CLKD has a second pin box up to the Metal1
       track at 2.10 um. The block's Metal1 tracks follow the kit's technology LEF, 0.42 um from y = 0, so every row
       and flip sees the same tracks inside a cell.
     - The router's pin access alone, run on the placed ``cdly_line`` with both gates moved to an unflipped and a
       flipped row, mirrored and not, at two places each: all eight passed, and all eight failed before.
       ``test_clkd_landing_clear_of_other_pins`` in ``tests/test_cells.py`` checks the landing. The block
       ``pin_access`` routes each DOE gate in R0, MY, MX and R180 with no violation, and ``block/report_access.tcl``
       fails the flow on a pin without an access point (``block/README.md``).
   * - E2
     - All pairs of our four cells abut clean in the kit's DRC deck, yet the block kept one site of padding around
       every cell, because abutting delay cells had once stopped the detailed router with DRT-0206 on VBN and VBP.
     - Moderate
     - The padding is gone. Without it the router stopped again, on the bias nets of four abutting delay cells, and
       named the middle two as not reached. The full-width VBN and VBP pins of abutting cells touched. The pins of
       ``lipipe_bias`` and ``lipipe_cdly`` now stop 0.105 um, half a Metal3 space, short of each cell edge, so the
       router reaches each pin on its own and two abutting cells on different bias nets cannot short.
     - The block ``pin_access`` places delay cells against each other edge to edge in all four ways and lets the
       flow abut others, and routes with no violation (``block/README.md``, run on commit af1a496). The sign-off's
       abutment check covers every pair of our cells. ``tests/test_lef.py`` checks the pins' ends.
   * - E3
     - Every ngspice job stopped after 300 s (60 s in the hand calculation, 600 s in the setup bench), which fails a
       correct run on a loaded machine.
     - Moderate
     - No job has a limit in seconds. The run fails on ngspice's exit status and on ngspice's own messages of a
       failed analysis, which ngspice can print while still exiting with 0. CI's own limit bounds the whole run.
       Note that an ``op`` on a circuit with no operating point at all can keep ngspice in its transient operating
       point search. A comparator loop around an RC ran for 10 minutes in an ``op`` until we stopped it, while the
       same loop in a ``tran`` failed at once. Such a deck is bounded only by CI's limit.
     - ``tests/test_ngspice.py`` runs a deck whose transient cannot converge and a garbled deck, and both fail with
       ngspice's message.
   * - E4
     - At the kit's grid point of 0.0966 ns and 23.4 fF at ``tt``, ``sg13g2_nor4_1`` on its CDL fell in 117.6 ps with
       our straight ramp and in 133.4 ps with the edge of two kit inverters, against 132.1 ps in the kit's Liberty.
       A block that mixes our cells with the kit's was off by up to 13% on falling edges.
     - Moderate
     - Every characterisation deck drives its pins with one edge, the mean of the rising and falling output of two
       kit ``sg13g2_inv_1`` with 23.4 fF on the second, in units of its 20% to 80% time. The same edge is the
       ``waveform`` under ``[models]`` in ``signoff/lipipe.toml``, so the arcs check simulates with it. The Liberty
       files were made again with it.
     - ``test_kit_grid_point_on_its_cdl_matches_its_liberty`` in ``tests/test_compare.py`` runs our arc deck on the
       kit's CDL at that point and holds all four figures to 3% of the kit's at ``tt`` and 5% at ``ss``.
       ``tests/test_edge.py`` simulates the inverter pair again and compares it with the configured edge. *DOE NOR4
       against sg13g2_nor4_1* gives the figures on the CDL and on our extraction of the kit cell.
