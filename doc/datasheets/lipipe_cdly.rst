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

Operation
---------

The ``bias`` bench drives CLK at 400 MHz with 50 ps edges from one ``lipipe_bias`` and loads CLKD with 6 fF. That
load stands for one DOE gate. Its NAND input and its CLKD precharge PMOS, at the kit's NOR4 sizes, took 6.2 fC on a
0 to 1.2 V edge at ``tt``, which is 5.2 fF with the Miller charge, and a neighbour's wire adds about 1 fF. Delays run
from 50% of CLK to 50% of CLKD in the second clock period.

.. list-table:: Delay figures, extracted netlists
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - ``ss`` / ``tt``
   * - ΔCLK, rising edge (ps)
     - 291.5
     - 503.3
     - 1.73
   * - ΔCLK, falling edge (ps)
     - 284.6
     - 478.7
     - 1.68
   * - CLK rise to S1 fall (ps)
     - 85.7
     - 146.8
     - 1.71
   * - CLK fall to S1 rise (ps)
     - 82.6
     - 136.4
     - 1.65

On the schematic netlists ΔCLK was 298.3 and 507.1 ps on the rising edge and 294.5 and 487.2 ps on the falling edge
(``tt`` and ``ss``). The extracted cell is slightly faster even with 1.0 fF of wiring on S1. Its devices carry the
kit's post-layout setting (``pre_layout=0``), which shortens the overlap and charge lengths of the model cards, and
we have not separated the two effects.

Delay window
------------

ΔCLK must be long enough for the slowest dynamic node to fall, and short enough to leave room for the output stage
and the precharge in half a period. The window below is for the thesis experiment, 400 MHz at 50% duty cycle and no
skew, so half a period is 1250 ps (*lipipe architecture*, section Two-phase timing).

Estimates of the gate
~~~~~~~~~~~~~~~~~~~~~

The DOE gates are not drawn yet, so ``benches/tdis_estimate.sp`` estimates them. It is a footed dynamic NOR4 with
every NMOS at the kit's ``sg13g2_nor4_1`` size (0.74 / 0.13 µm) and every PMOS but the keeper at 1.12 / 0.13 µm.
It has a series precharge pair on CLK and CLKD, a keeper inverter and a PMOS keeper, and the NAND2 and inverter to
Y. NOD carries 2 fF of
wiring and Y 4 fF. Input A is high before CLK rises, which is how a chain presents it, and the other inputs are
off. The keeper is not sized yet, so the deck carries a second gate with a keeper twice as wide (0.30 and 0.60 µm,
both 0.13 µm long). We write t_dis for the time from CLK at 50% to NOD at the keeper inverter's threshold, and also
measure the time to 10% of VDD. All of these are schematic-level figures.

.. list-table:: DOE gate estimate, schematic
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
   * - keeper inverter threshold (V)
     - 0.606
     - 0.545
   * - t_dis, 0.30 µm keeper (ps)
     - 103
     - 164
   * - t_dis, 0.60 µm keeper (ps)
     - 150
     - 261
   * - NOD to 10% of VDD, 0.30 µm keeper (ps)
     - 183
     - 293
   * - NOD to 10% of VDD, 0.60 µm keeper (ps)
     - 245
     - 418
   * - t_out, CLKD rise to Y rise (ps)
     - 82
     - 126
   * - t_out, CLKD fall to Y fall (ps)
     - 68
     - 101
   * - precharge, CLKD fall to NOD at 90% of VDD (ps)
     - 193
     - 294

Conditions
~~~~~~~~~~

Let stage i evaluate from the rise of its CLK. The CLK of stage i + 1 rises half a period later, just as stage i's
CLK falls.
Stage i's Y stays high until its CLKD has fallen, so stage i + 1 sees its input for the falling ΔCLK (plus t_out,
which we leave out as margin). This gives four conditions.

* Capture, on the falling ΔCLK. The architecture asks for t_dis plus a stated margin. We take as margin the further
  fall of NOD from the keeper threshold to 10% of VDD, so that the node is low and not just past the threshold when
  the input goes. With the wider keeper that margin is 95 ps at ``tt`` and 157 ps at ``ss``, and the falling ΔCLK
  must reach 245 ps and 418 ps.
* NOD settled before the NAND opens, on the rising ΔCLK. If CLKD rises while NOD is still falling, Y pulses high.
  That pulse does no harm while the next stage precharges at 50% duty cycle, but it discharges the next stage for
  good once duty cycle or skew let the stages overlap, which the sweeps explore. The rising ΔCLK takes the same
  lower bound as the falling one.
* Output ready, on the rising ΔCLK. ΔCLK + t_out must fit in the 1250 ps half period, less 250 ps that we keep
  for clock skew and the clock buffers. With t_out = 126 ps at ``ss`` that leaves 874 ps.
* Precharge, on the falling ΔCLK. NOD must precharge between the fall of CLKD and the next rise of CLK, with the
  same 250 ps kept back. With 294 ps of precharge at ``ss`` that leaves 706 ps.

The ``ss`` values of t_out and precharge set the upper bounds at both corners, since they are the larger.

.. list-table:: ΔCLK bounds and the extracted figures
   :header-rows: 1

   * - Spec row
     - Lower bound (ps)
     - Upper bound (ps)
     - Figure (ps)
   * - ``dclk_rise_tt``
     - 250
     - 870
     - 291.5
   * - ``dclk_rise_ss``
     - 420
     - 870
     - 503.3
   * - ``dclk_fall_tt``
     - 250
     - 700
     - 284.6
   * - ``dclk_fall_ss``
     - 420
     - 700
     - 478.7

Lower bounds are rounded up and upper bounds down to 10 ps. The rows hold at their own corner only, because the
discharge that sets the lower bound is itself slower at ``ss``.

Spread
~~~~~~

ΔCLK grows by 1.73 (rising) and 1.68 (falling) from ``tt`` to ``ss``. The estimated fall of NOD to 10% of VDD grows
by 1.71 with the wider keeper and 1.60 with the narrower one. The bias therefore tracks the dynamic gate, and the
falling ΔCLK stays about 15% above the capture requirement at both corners (40 ps at ``tt``, 61 ps at ``ss``). That margin
is thin on paper, but it sits on top of the stated one and ignores both the t_out that extends the input and the
narrower keeper. A DOE keeper wider than 0.60 µm, or a NOD with much more than 2 fF of wiring, needs this window run
again.

Timing views
------------

``lib/lipipe_tt.lib`` and ``lib/lipipe_ss.lib`` come from our characteriser in ``lipipe/characterise``, which runs
ngspice on the netlists that ``signoff extract`` writes. Each deck holds one ``lipipe_bias`` on a supply of its own,
so the bias current stays out of this cell's leakage and energy, as it would in a block where one bias serves many
delay cells. CLK is driven by a straight ramp, and the kit's thresholds apply (50% for delays, 20% to 80% for
transitions). The tables are 5 x 5, input transition from 10 to 500 ps by load from 0.5 to 30 fF, both on geometric
steps. The characteriser also simulates the midpoint of every interval and would add a point where a midpoint lies
more than 2% or 1 ps off the straight line between its neighbours. None did, and the worst midpoint used 40% of that
allowance. The Verilog model takes its ``specify`` delays from the middle entry below, as ``tt:tt:ss``.

.. list-table:: Liberty figures at 80 ps input transition and 5 fF load
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
   * - CLK to CLKD, rising (ps)
     - 295.2
     - 501.8
   * - CLK to CLKD, falling (ps)
     - 290.7
     - 479.6
   * - CLKD rise transition (ps)
     - 49.6
     - 82.5
   * - CLKD fall transition (ps)
     - 46.2
     - 77.1
   * - internal energy, CLKD rising (fJ)
     - 12.3
     - 9.9
   * - internal energy, CLKD falling (fJ)
     - 16.5
     - 13.3
   * - CLK capacitance, charge over swing (fF)
     - 3.53
     - 3.41
   * - VBN capacitance, small signal at the bias point (fF)
     - 7.05
     - 6.67
   * - VBP capacitance, small signal at the bias point (fF)
     - 9.12
     - 8.73
   * - leakage, CLK low (pW)
     - 260.7
     - 1220.9
   * - leakage, CLK high (pW)
     - 236.2
     - 1216.6

The ``bias`` bench gives CLK 50 ps edges, a 30 ps transition by the kit's thresholds, and loads CLKD with 6 fF. Read
from the Liberty tables at that point, ΔCLK agrees with the bench's own simulation within 0.3%.

.. list-table:: ΔCLK from Liberty against the bias bench
   :header-rows: 1

   * - Edge and corner
     - Liberty at 30 ps and 6 fF (ps)
     - ``bias`` bench (ps)
   * - rising, ``tt``
     - 291.0
     - 291.5
   * - falling, ``tt``
     - 284.2
     - 284.6
   * - rising, ``ss``
     - 501.8
     - 503.3
   * - falling, ``ss``
     - 477.9
     - 478.7

A rising CLK charges R1 and the output's own capacitance from the supply, and a falling CLK charges S1 and S2. The
hand count takes each net's load as in `Hand calculation`_ and multiplies it by VDD². At the heaviest load it stays
within 16% of the Liberty energy, and the edge that charges more is the same in both.

.. list-table:: Internal energy against C·V² at ``tt``, 10 ps and 30 fF
   :header-rows: 1

   * - Edge
     - Nets (fF)
     - C·V² (fJ)
     - Liberty (fJ)
     - Ratio
   * - CLKD rising
     - R1 7.31, CLKD 2.29
     - 13.8
     - 12.8
     - 1.08
   * - CLKD falling
     - S1 6.89, S2 6.83
     - 19.8
     - 17.1
     - 1.16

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

.. list-table:: Load of S1 at ``tt``, extracted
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
     - 1.02
   * - total
     - 6.89

.. list-table:: Estimate against ngspice, CLK rise to S1 fall
   :header-rows: 1

   * - Netlist and corner
     - Estimate (ps)
     - Simulated (ps)
     - Ratio
   * - extracted, ``tt``
     - 84.4
     - 85.7
     - 0.98
   * - extracted, ``ss``
     - 143.1
     - 146.8
     - 0.98
   * - schematic, ``tt``
     - 78.6
     - 87.3
     - 0.90

``tests/test_handcalc.py`` checks the first row. It runs its own short ngspice job, the bias bench at ``tt`` on the
extracted netlists with one thread, reads S1's fall and the bias current from it, and passes when the ratio lies
between 0.67 and 1.5, so that an estimate or a simulation off by a factor of 2 fails it. The other two rows come from single evaluations and are
not tested.

Runs
----

The delay figures come from ``signoff sim signoff/lipipe.toml bias --corner tt`` and ``--corner ss`` on the netlists
that ``signoff extract`` wrote for the present layouts, and from the same commands with ``--schematic``.
``signoff run signoff/lipipe.toml --only spec`` judged the four ΔCLK rows as passing. The gate estimates at ``ss``
come from ``PDK=ihp-sg13g2 ngspice -b tdis_estimate.sp`` in ``benches/``, with the kit's ``.spiceinit`` copied
beside the deck and ``set num_threads=1`` added to it. The ``tt`` column comes from the same deck with its library
section, temperature and supply changed to ``mos_tt``, 25 C and 1.2 V. The Liberty figures come from ``make lib``
in the commit that added the characteriser, and the comparison with the bench from the ``spec/values.csv`` of a
``signoff run`` on the same tree. The fast corner was not simulated.
