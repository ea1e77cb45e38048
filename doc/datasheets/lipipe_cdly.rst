lipipe_cdly
===========

Design
------

``lipipe_cdly`` makes the delayed clock CLKD of one DOE gate. It is two current-starved inverters, each followed by a
plain inverter that restores a sharp edge, so CLKD has the polarity of CLK and arrives ΔCLK later. In each starved
inverter an NMOS starver on VBN sits below the switching NMOS and a PMOS starver on VBP sits above the switching
PMOS. The starvers are 0.30 µm long and have the sizes of the diodes in ``lipipe_bias``, so each copies the bias
reference current 1:1.

A rising CLK travels through two NMOS-starved falls, at S1 and S2. A falling CLK travels through two PMOS-starved
rises. ΔCLK therefore has a rising and a falling value, and the two serve different conditions of the two-phase
timing (see `Delay window`_).

.. list-table:: Devices
   :header-rows: 1

   * - Stage
     - Devices, W / L (µm)
     - Output
   * - first starved inverter
     - MPS1 1.12 / 0.30 on VBP, MP1 1.12 / 0.13, MN1 0.74 / 0.13, MNS1 0.74 / 0.30 on VBN
     - S1
   * - first restoring inverter
     - MPR1 1.12 / 0.13, MNR1 0.74 / 0.13
     - R1
   * - second starved inverter
     - MPS2, MP2, MN2, MNS2 as in the first
     - S2
   * - output inverter
     - MPR2 1.12 / 0.13, MNR2 0.74 / 0.13
     - CLKD

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - stage clock
   * - VBN
     - input
     - NMOS starver bias from ``lipipe_bias``
   * - VBP
     - input
     - PMOS starver bias from ``lipipe_bias``
   * - CLKD
     - output
     - CLK delayed by ΔCLK
   * - VDD
     - supply
     -
   * - VSS
     - ground
     -

Layout
------

The cell is 11 sites wide, 5.28 by 3.78 µm, and is drawn on device rows, so the device sizes come from the schematic
and the rows place and contact them. The first starved inverter and the first restoring inverter share one diffusion
and the rail strap between them. The second starved inverter and the output inverter each stand on a diffusion of
their own to the right. In both starved inverters the starvers sit next to the rail strap and the switching devices
next to the output, with the VBN gates contacted on the low Metal1 track between the rows and the VBP gates on the
high one.

The wiring stays on Metal1. S1 and R1 run over the PMOS band, at y = 2.72 µm, to the gates they drive, and S2 runs
on the low track to the output inverter. No Metal2 crosses the cell. The only Metal2 is in the four Via1 to Via2
stacks that bring VBN and VBP down from Metal3 to the starver gates.

.. list-table:: Pins and antenna areas in the LEF
   :header-rows: 1

   * - Pin
     - Shape
     - Antenna area (µm²)
   * - CLK
     - Metal1 on the contact of the shared MN1 and MP1 gate on the low track, widened down over the NMOS switch to
       cover the vertical Metal2 track at x = 0.96 µm
     - gate 0.2418, MN1 and MP1
   * - CLKD
     - Metal1 on the output straps at x = 4.88 to 5.04 µm, with a tab on the high track over the Metal2 track at
       x = 4.80 µm
     - diffusion 0.6324, drains of MNR2 and MPR2
   * - VBN
     - Metal3 track 3 of the row (y = 1.26 µm), full width
     - gate 0.444 on Metal1 to Metal3, MNS1 and MNS2
   * - VBP
     - Metal3 track 6 of the row (y = 2.52 µm), full width
     - gate 0.672 on Metal1 to Metal3, MPS1 and MPS2

VBN and VBP lie on the same tracks as the outputs of ``lipipe_bias``. The antenna areas let OpenROAD's antenna check
see the gates behind CLK, VBN and VBP.

This drawing fixes finding D4 of *Design review of the architecture*, section Review of the first cells, and the
antenna areas fix finding D5. The first layout was 12 sites (5.76 µm) wide, CLK and CLKD covered no Metal2 track, and
R1 crossed the cell on Metal2.
``test_committed_signal_pins_cover_track`` in ``tests/test_lef.py`` checks that every signal pin of the committed
LEF covers a track, and ``test_delay_cell_gate_areas_by_hand`` compares the gate areas with a count from the
schematic. In ``signoff run`` on commit 7aaad27 the cell passed DRC, abutment, LVS (12 devices and 6 ports) and the
LEF checks, and ``cdly_line``, a routed block with a bias cell, ten delay cells and the two DOE gates, passed LVS and
DRC. The extraction of that run gave the cell 5.22 fF of wiring, 1.15 fF of it on S1.

Operation
---------

The ``bias`` bench drives CLK at 400 MHz with 50 ps edges from one ``lipipe_bias`` and loads CLKD with 6 fF. That
load stands for one DOE gate. Its NAND input and its CLKD precharge PMOS, at the kit's NOR4 sizes, took 6.2 fC on a
0 to 1.2 V edge at ``tt``, which is 5.2 fF with the Miller charge, and a neighbour's wire adds about 1 fF. Delays run
from 50% of CLK to 50% of CLKD in the second clock period.

.. list-table:: Delay figures, extracted netlists of commit 7aaad27
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - ``ss`` / ``tt``
   * - ΔCLK, rising edge (ps)
     - 301.0
     - 523.5
     - 1.74
   * - ΔCLK, falling edge (ps)
     - 294.5
     - 499.2
     - 1.70
   * - CLK rise to S1 fall (ps)
     - 91.6
     - 158.5
     - 1.73
   * - CLK fall to S1 rise (ps)
     - 88.7
     - 148.4
     - 1.67

On the schematic netlists ΔCLK was 298.3 and 507.1 ps on the rising edge and 294.5 and 487.2 ps on the falling edge
(``tt`` and ``ss``), and S1 fell 87.3 ps after CLK at ``tt``. The extracted cell is slower than the schematic by up
to 3%, at ``ss``. Its wiring adds load, while its devices carry the kit's post-layout setting (``pre_layout=0``),
which shortens the overlap and charge lengths of the model cards. We have not separated the two effects.

With a drawn ``lipipe_doenor4_1`` as its load instead of 6 fF, in the ``doe_timing`` bench, the rising ΔCLK was
293.5 ps at ``tt`` and 510.8 ps at ``ss``, 2.5% below the ``bias`` bench. That bench also runs a second delay cell on
the same bias, so the difference is not the load alone.

Delay window
------------

ΔCLK must be long enough for the slowest dynamic node to fall, and short enough to leave room for the output stage
and the precharge in half a period. The window below is for the thesis experiment, 400 MHz at 50% duty cycle and no
skew, so half a period is 1250 ps (*lipipe architecture*, section Two-phase timing).

Estimate behind the bounds
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bounds were set before the DOE gates were drawn, from ``benches/tdis_estimate.sp``. That deck is a footed
dynamic NOR4 on the schematic, with every NMOS at the kit's ``sg13g2_nor4_1`` size (0.74 / 0.13 µm), every PMOS but
the keeper at 1.12 / 0.13 µm, 2 fF of wiring on NOD, 4 fF on Y and an ideal CLKD. Its keeper is 0.30 or 0.60 µm wide
and 0.13 µm long, and the bounds take the wider one. The figures that the bounds rest on are below. They describe
that deck and not the drawn gates.

.. list-table:: DOE gate estimate behind the bounds, schematic, 0.60 µm keeper
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
   * - t_dis, CLK at 50% to NOD at the keeper inverter's threshold (ps)
     - 150
     - 261
   * - CLK at 50% to NOD at 10% of VDD (ps)
     - 245
     - 418
   * - t_out, CLKD rise to Y rise (ps)
     - 82
     - 126
   * - precharge, CLKD fall to NOD at 90% of VDD (ps)
     - 193
     - 294

The drawn gates
~~~~~~~~~~~~~~~

``lipipe_doenor2_1`` and ``lipipe_doenor4_1`` are now drawn, and the ``lipipe_doenor4_1`` datasheet describes them
and their extracted timing. In the ``doe_timing`` bench each gate takes CLKD from its own ``lipipe_cdly`` and drives
11 fF on Y. The rows below are recorded without bounds.

.. list-table:: Extracted DOE gates, ``signoff run`` on commit 7aaad27
   :header-rows: 1

   * - Figure
     - Spec row
     - ``tt``
     - ``ss``
   * - t_dis, NOR4 (ps)
     - ``doe_nor4_tdis``
     - 57.2
     - 86.9
   * - t_dis, NOR2 (ps)
     - ``doe_nor2_tdis``
     - 51.4
     - 77.7
   * - t_out, NOR4, CLKD rise to Y rise (ps)
     - ``doe_nor4_tout_rise``
     - 104.4
     - 170.6
   * - precharge, NOR4 (ps)
     - ``doe_nor4_precharge``
     - 109.0
     - 168.1

The drawn NOR4's t_dis is 38% of the estimate's at ``tt`` and 33% at ``ss``, so the lower bounds ask far more than
the drawn gates need. The bench does not measure NOD's fall to 10% of VDD, on which the
capture bound rests, and the bounds stay as set until they are set again with ΔCLK tracking (pending row
``plan:review:dclk_window``). The drawn gate's t_out is longer than the estimate's. Its Y carries 11 fF instead of
4 fF, and its CLKD comes from a delay cell, whose edge is slower than the estimate's ideal one. At ``ss`` that t_out
would leave 829 ps for the rising ΔCLK instead of the 874 ps used below, and the cell's 523 ps fits either. The drawn
gate's precharge is shorter than the estimate's at both corners.

Conditions
~~~~~~~~~~

Let stage i evaluate from the rise of its CLK. The CLK of stage i + 1 rises half a period later, just as stage i's
CLK falls. Stage i's Y stays high until its CLKD has fallen, so stage i + 1 sees its input for the falling ΔCLK (plus
t_out, which we leave out as margin). This gives four conditions, each evaluated with the estimate above.

* Capture, on the falling ΔCLK. The architecture asks for t_dis plus a stated margin. We take as margin the further
  fall of NOD from the keeper threshold to 10% of VDD, so that the node is low and not just past the threshold when
  the input goes. That margin is 95 ps at ``tt`` and 157 ps at ``ss``, and the falling ΔCLK must reach 245 ps and
  418 ps.
* NOD settled before the NAND opens, on the rising ΔCLK. If CLKD rises while NOD is still falling, Y pulses high.
  That pulse does no harm while the next stage precharges at 50% duty cycle, but it discharges the next stage for
  good once duty cycle or skew let the stages overlap, which the sweeps explore. The rising ΔCLK takes the same
  lower bound as the falling one.
* Output ready, on the rising ΔCLK. ΔCLK + t_out must fit in the 1250 ps half period, less 250 ps that we keep
  for clock skew and the clock buffers. With t_out = 126 ps at ``ss`` that leaves 874 ps.
* Precharge, on the falling ΔCLK. NOD must precharge between the fall of CLKD and the next rise of CLK, with the
  same 250 ps kept back. With 294 ps of precharge at ``ss`` that leaves 706 ps.

The ``ss`` values of t_out and precharge set the upper bounds at both corners, since they are the larger.

.. list-table:: ΔCLK bounds and the figures of ``signoff run`` on commit 7aaad27
   :header-rows: 1

   * - Spec row
     - Lower bound (ps)
     - Upper bound (ps)
     - Figure (ps)
   * - ``dclk_rise_tt``
     - 250
     - 870
     - 301.0
   * - ``dclk_rise_ss``
     - 420
     - 870
     - 523.5
   * - ``dclk_fall_tt``
     - 250
     - 700
     - 294.5
   * - ``dclk_fall_ss``
     - 420
     - 700
     - 499.2

Lower bounds are rounded up and upper bounds down to 10 ps. The rows hold at their own corner only, because the
discharge that sets the lower bound is itself slower at ``ss``.

Spread
~~~~~~

ΔCLK grows by 1.74 (rising) and 1.70 (falling) from ``tt`` to ``ss``. In the estimate the fall of NOD to 10% of VDD
grew by 1.71, and in the drawn gates t_dis grows by 1.52 (NOR4) and 1.51 (NOR2). Between these two corners ΔCLK
therefore grows at least as fast as the discharge. The falling ΔCLK stays about 20% above the capture requirement of
the estimate, by 49 ps at ``tt`` and 81 ps at ``ss``, and it is more than five times the drawn NOR4's t_dis at both
corners.

Two corners are not enough to show tracking. Finding D2 of *Design review of the architecture*, section Review of the
first cells, found the falling ΔCLK below NOD's fall to 10% of VDD at ``sf`` and at cold corners, because the bias
reference follows the PMOS diode and the supply and not the NMOS path of the gate. The bias reference and this window
are therefore to be done again with ΔCLK tracking (pending rows ``plan:review:dclk_window`` and
``plan:review:dclk_tracking``).

Timing views
------------

``lib/lipipe_tt.lib`` and ``lib/lipipe_ss.lib`` come from our characteriser in ``lipipe/characterise``, which runs
ngspice on the netlists that ``signoff extract`` writes. Each deck holds one ``lipipe_bias`` on a supply of its own,
so the bias current stays out of this cell's leakage and energy, as it would in a block where one bias serves many
delay cells. CLK is driven by a straight ramp, and the kit's thresholds apply (50% for delays, 20% to 80% for
transitions). The tables are 5 x 5, input transition from 10 to 500 ps by load from 0.5 to 30 fF, both on geometric
steps. The characteriser also simulates the midpoint of every interval and would add a point where a midpoint lies
more than 2% or 1 ps off the straight line between its neighbours. None did, and the worst midpoint used 41% of that
allowance. The Verilog model takes its ``specify`` delays from the middle entry below, as ``tt:tt:ss``.

.. list-table:: Liberty figures at 80 ps input transition and 5 fF load, commit 7aaad27
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
   * - CLK to CLKD, rising (ps)
     - 304.6
     - 521.8
   * - CLK to CLKD, falling (ps)
     - 300.4
     - 499.8
   * - CLKD rise transition (ps)
     - 49.5
     - 82.4
   * - CLKD fall transition (ps)
     - 46.0
     - 76.7
   * - internal energy, CLKD rising (fJ)
     - 12.3
     - 10.0
   * - internal energy, CLKD falling (fJ)
     - 16.8
     - 13.6
   * - CLK capacitance, charge over swing (fF)
     - 3.52
     - 3.41
   * - VBN capacitance, small signal at the bias point (fF)
     - 6.18
     - 5.81
   * - VBP capacitance, small signal at the bias point (fF)
     - 8.57
     - 8.18
   * - leakage, CLK low (pW)
     - 260.7
     - 1221.0
   * - leakage, CLK high (pW)
     - 236.2
     - 1216.6

The ``bias`` bench gives CLK 50 ps edges, a 30 ps transition by the kit's thresholds, and loads CLKD with 6 fF. Read
from the Liberty tables at that point, between entries, ΔCLK agrees with the bench's own simulation within 0.3%.

.. list-table:: ΔCLK from Liberty against the bias bench, commit 7aaad27
   :header-rows: 1

   * - Edge and corner
     - Liberty at 30 ps and 6 fF (ps)
     - ``bias`` bench (ps)
   * - rising, ``tt``
     - 300.5
     - 301.0
   * - falling, ``tt``
     - 294.1
     - 294.5
   * - rising, ``ss``
     - 521.9
     - 523.5
   * - falling, ``ss``
     - 498.4
     - 499.2

A rising CLK charges R1 and the output's own capacitance from the supply, and a falling CLK charges S1 and S2. The
hand count takes each net's load as in `Hand calculation`_ and multiplies it by VDD². At the heaviest load it stays
within 15% of the Liberty energy, and the edge that charges more is the same in both.

.. list-table:: Internal energy against C·V² at ``tt``, 10 ps and 30 fF, commit 7aaad27
   :header-rows: 1

   * - Edge
     - Nets (fF)
     - C·V² (fJ)
     - Liberty (fJ)
     - Ratio
   * - CLKD rising
     - R1 7.06, CLKD 2.27
     - 13.4
     - 12.8
     - 1.05
   * - CLKD falling
     - S1 7.01, S2 6.78
     - 19.9
     - 17.4
     - 1.14

``tests/test_characterise.py`` checks both rows, the leakage of both states against a second simulation with ideal
bias sources, one point at the 5 ps maximum step against a 1 ps run, and the bench's point read between table
entries against ngspice. Note that the sign-off's own leakage items count the bias fixture's supply as well, so they
stand open in ``signoff/pending`` with that reason.

Hand calculation
----------------

The first starved stage is a capacitance discharged by a constant current, t = C·ΔV/I, which
``lipipe.characterise.handcalc`` evaluates. ΔV is VDD/2. I is the NMOS starver current, taken as half the supply
current of ``lipipe_bias`` from the same bench run, since the bias cell's two branches carry the reference and its
1:1 copy. C is the load of S1, with each term from the kit's model cards as read at run time.

.. list-table:: Load of S1 at ``tt``, extracted netlist of commit 7aaad27
   :header-rows: 1

   * - Term
     - fF
   * - gates of MPR1 and MNR1, oxide capacitance per area times W·L
     - 4.03
   * - gate-drain overlap of MN1 and MP1, counted twice as CLK moves against S1
     - 1.11
   * - drain junctions of MN1 and MP1 at zero bias
     - 0.72
   * - wiring of S1 from the extracted netlist
     - 1.15
   * - total
     - 7.01

.. list-table:: Estimate against ngspice, CLK rise to S1 fall
   :header-rows: 1

   * - Netlist and corner
     - Estimate (ps)
     - Simulated (ps)
     - Ratio
   * - extracted, ``tt``
     - 85.9
     - 91.6
     - 0.94
   * - extracted, ``ss``
     - 145.8
     - 158.5
     - 0.92
   * - schematic, ``tt``
     - 78.6
     - 87.3
     - 0.90

``tests/test_handcalc.py`` checks the first row. It runs its own short ngspice job, the bias bench at ``tt`` on the
extracted netlists with one thread, reads S1's fall and the bias current from it, and passes when the ratio lies
between 0.67 and 1.5, so that an estimate or a simulation off by a factor of 2 fails it. The other two rows come from
single evaluations and are not tested.

Runs
----

The ΔCLK figures and the extracted DOE gate figures come from ``signoff run signoff/lipipe.toml`` on commit 7aaad27,
on the netlists that ``signoff extract`` wrote for the layouts of that commit. That run judged the four ΔCLK rows as
met. The S1 delays on both netlists and the schematic ΔCLK come from ``signoff sim signoff/lipipe.toml bias`` with
``--corner tt`` and ``--corner ss``, with and without ``--schematic``, on a copy of the same commit. On the extracted
netlists these runs printed the same ΔCLK as the full run. The ΔCLK with a drawn NOR4 as its load comes from
``signoff sim signoff/lipipe.toml doe_timing`` on that copy.

The Liberty figures are read with the characteriser's own reader and ``Table.lookup`` from the Liberty files of
commit 7aaad27. ``make lib`` wrote them from that commit's extracted netlists, and the full run found no entry in
them that differs from the build's own copy. The bend scores were read back from the logs of that characterisation.
The hand calculation and the C·V² counts come from ``lipipe.characterise.handcalc`` on the extracted ``lipipe_cdly``
netlist of that commit, with the bench figures above. The steps of ``test_first_stage_fall_against_ngspice``, run
with their figures printed, gave the same S1 fall and bias current from the test's own run of the bench.

The gate estimate at ``ss`` comes from ``PDK=ihp-sg13g2 ngspice -b tdis_estimate.sp`` in ``benches/``, with the kit's
``.spiceinit`` copied beside the deck and ``set num_threads=1`` added to it. The ``tt`` column comes from the same deck
with its library section, temperature and supply changed to ``mos_tt``, 25 C and 1.2 V. That deck has not changed
since the estimate was made. The fast corner was not simulated.
