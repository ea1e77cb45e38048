lipipe_doenor4_1
================

Design
------

``lipipe_doenor4_1`` is a DOE NOR4. While CLK and CLKD are high, Y = !(A | B | C | D), and while the gate
precharges Y is 0. It is a footed dynamic stage with a NAND2 of the dynamic node NOD and the delayed clock CLKD,
followed by an inverter, so Y = NOD · CLKD. CLKD comes from the stage's own ``lipipe_cdly`` and follows CLK by ΔCLK
(*lipipe architecture*, section DOE gate).

NOD is precharged through two PMOS pairs in series, one device of each pair on CLK and one on CLKD. The gate
therefore does not start to precharge when CLK falls but when CLKD falls, and between those edges NOD and Y keep
their evaluated values. We call that interval the hold phase. A weak PMOS keeper, driven from NOD by an inverter,
holds a high NOD against leakage and input noise. One cycle runs through four phases.

.. list-table:: Phases
   :header-rows: 1

   * - CLK
     - CLKD
     - Phase
     - NOD
     - Y
   * - 1
     - 0
     - evaluation, output still closed
     - falls if any input is high
     - 0
   * - 1
     - 1
     - evaluation, output open
     - evaluated
     - NOR of the inputs
   * - 0
     - 1
     - hold
     - held, footer and precharge both off
     - held
   * - 0
     - 0
     - precharge
     - rises to VDD
     - 0

The devices below are those of ``cells/lipipe_doenor4_1.cdl``. All lengths but the keeper's are the minimum.

.. list-table:: Devices
   :header-rows: 1

   * - Group
     - Devices, W / L (µm)
     - Output
   * - footer
     - MNF 1.48 / 0.13 in two fingers, on CLK
     - FOOT
   * - pull-down network
     - MNA, MNB, MNC, MND 0.74 / 0.13 each, from NOD to FOOT
     - NOD
   * - precharge, two series pairs
     - MPC1 and MPC2 1.12 / 0.13 on CLK at VDD, each in series with MPD1 or MPD2 1.12 / 0.13 on CLKD
     - NOD
   * - keeper
     - MPK 0.30 / 1.0 on KB
     - NOD
   * - keeper inverter
     - MPI 0.50 / 0.13, MNI 0.30 / 0.13
     - KB
   * - NAND2 of NOD and CLKD
     - MPN1 1.12 / 0.13 on CLKD, MPN2 0.80 / 0.13 on NOD, MNN2 0.60 / 0.13 on NOD above MNN1 0.74 / 0.13 on CLKD
     - YB
   * - output inverter
     - MPY 1.12 / 0.13, MNY 0.74 / 0.13
     - Y

The cell is 17 sites wide, 8.16 by 3.78 µm (30.8 µm²), and is drawn on device rows of the row template. The
footer's two fingers stand at the left of the NMOS band and the four inputs follow, one finger each, around shared
NOD and FOOT straps. The precharge pairs sit above the footer in the order MPD1, MPC1, VDD strap, MPC2, MPD2, so each
CLK gate is one poly column through both bands. The keeper stands on the outer edge of the PMOS band above the
inputs, and the keeper inverter, the NAND2 and the output inverter follow to the right. NOD runs on Metal1 over both
bands of the bank and then on the low track to the NAND, and CLKD runs on the high track. A Metal1 tab rises from
CLKD to a second Via1 landing at y = 2.10 µm, on the Metal2 track at x = 2.88 µm. A landing on the high track stands
on an input's Metal2 track, closer than the Metal2 space to that input's landing, and the router then found no
access pattern in some rows (finding E1 of the design review). The only Metal2 in the cell is two short columns, one
joining the NMOS and PMOS halves of NOD and one those of KB. Every signal pin covers a vertical Metal2 track. The
extracted netlist of commit 12f6be8 carries 7.6 fF of wiring capacitance in all.

Ports
-----

Capacitances are charge over swing, as the Liberty views give them, and the table shows the mean of a pin's rise
and fall figures. The antenna areas are those of the LEF. Each equals the summed W · L of the devices that the pin
drives, for example 1.48 · 0.13 + 2 · 1.12 · 0.13 = 0.4836 µm² for CLK.

.. list-table:: Ports (capacitance from the committed Liberty of commit a30c7f8, areas from its LEF)
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Capacitance, ``tt`` (fF)
     - Capacitance, ``ss`` (fF)
     - Capacitance, ``ff`` (fF)
     - Antenna area (µm²)
   * - A, B, C, D
     - input
     - logic inputs. They may change while CLK is low, and a high input must stay high from the rise of CLK for
       t_dis and a margin (see `Two-phase timing`_).
     - 1.11 to 1.16
     - 1.09 to 1.14
     - 1.13 to 1.18
     - gate 0.0962 each
   * - CLK
     - input, clock
     - stage clock, on the footer and on MPC1 and MPC2
     - 4.64
     - 4.43
     - 4.88
     - gate 0.4836
   * - CLKD
     - input, clock
     - CLK delayed by the stage's own ``lipipe_cdly``, on MPD1, MPD2 and the NAND2
     - 6.53
     - 6.31
     - 6.78
     - gate 0.533
   * - Y
     - output
     - NOD · CLKD, low in precharge. The Liberty allows up to 30 fF.
     -
     -
     -
     - diffusion 0.8835
   * - VDD
     - supply
     - 1.2 V at ``tt``, 1.08 V at ``ss``, 1.32 V at ``ff``
     -
     -
     -
     -
   * - VSS
     - ground
     -
     -
     -
     -
     -

An input's rise capacitance is the mean of a rise in precharge and a rise in evaluation, because a chain's inputs
may rise in either phase. The two differ by about two to one. For A at ``tt`` the Liberty's range runs from 0.82 to
1.61 fF, since in evaluation NOD falls with the input and pulls on its gate through the drain overlap. The fall
capacitance is 1.01 to 1.05 fF at ``tt`` for all four inputs. CLKD has 0.04 fF more than in the Liberty of commit
195f15e. The first 0.03 fF came in the Liberty of commit 12f6be8, which we put down to the tab of its second
landing, and the other 0.01 fF with the kit driver's edge of commit a30c7f8.

Operation
---------

The plot shows the extracted NOR4 over three cycles at ``tt``. Its deck is that of the ``doe_timing`` bench, with
the gate on its own supply and its own ``lipipe_cdly``, one ``lipipe_bias``, CLK at 400 MHz with 50 ps edges and
11 fF on Y. A is high in the first and third cycle shown and low in the second, while B, C and D stay low. The
shading marks the four phases of the table above, taken from where CLK and CLKD cross half the supply.

.. figure:: lipipe_doenor4_1_waveform.svg
   :alt: CLK, CLKD, A, NOD and Y of the extracted NOR4 over three cycles at tt

   CLK, CLKD, A, NOD and Y of the extracted ``lipipe_doenor4_1`` at ``tt``, drawn by ``doc/plots/doe_waveform.py``

In the first cycle A is already high when CLK rises, so NOD falls in the evaluation phase, before CLKD opens the
NAND2, and Y stays at 0. The time between the two is the margin of ΔCLK over t_dis, which the ``lipipe_cdly``
datasheet bounds. After CLK falls the footer isolates NOD, which stays low through the hold phase until CLKD falls
and the precharge pulls it back to VDD. A falls during that precharge. In the second cycle NOD stays
high, so Y rises t_out after CLKD rises, holds through the hold phase and falls t_out after CLKD falls. A rises
again in the precharge, ready for the third cycle, which repeats the first.

Two details of the plot are easy to misread. When CLKD rises while NOD is high, NOD is pushed up to 1.43 V, about
0.23 V above VDD, through the gate overlap of MPD1 and MPD2. Both precharge pairs are off by then and the keeper is
weak, so NOD takes about a nanosecond to settle back. When CLKD falls while NOD is low, NOD is pulled to about
-0.12 V in the same way before the precharge lifts it. Y does not move in either case. With the sharper CLKD edge
of the present delay cell both steps are a little larger than with the first one, which gave 1.39 V and -0.11 V.

Timing
------

The ``doe_timing`` bench runs the extracted NOR4 and NOR2 side by side. Each gate has its own supply and its own
``lipipe_cdly``, both delay cells hang on one ``lipipe_bias``, and CLK runs at 400 MHz with 50% DTC and 50 ps
edges. Input A alternates between cycles while B, C and D stay low, so NOD falls through a single input, which is
the slowest case. Y carries 11 fF, which stands for four DOE inputs and 5 fF of wire. The figures are defined as
follows.

* t_dis runs from CLK rising through 50% of VDD to NOD falling through the switching threshold of the keeper
  inverter. A copy of MPI and MNI with input and output joined gives that threshold.
* t_out runs from CLKD at 50% to Y at 50%, on the rising and on the falling edge.
* The precharge time runs from CLKD falling through 50% to NOD back at 90% of VDD.

.. list-table:: Timing of the extracted gate (``signoff run`` on commit 12f6be8)
   :header-rows: 1

   * - Figure
     - Spec row
     - ``tt``
     - ``ss``
     - ``ff``
   * - t_dis (ps)
     - ``doe_nor4_tdis``
     - 57.4
     - 86.5
     - 42.4
   * - t_out, CLKD rise to Y rise (ps)
     - ``doe_nor4_tout_rise``
     - 94.2
     - 152.4
     - 61.9
   * - t_out, CLKD fall to Y fall (ps)
     - ``doe_nor4_tout_fall``
     - 80.8
     - 131.3
     - 52.4
   * - precharge, CLKD fall to NOD at 90% of VDD (ps)
     - ``doe_nor4_precharge``
     - 100.0
     - 152.3
     - 66.0
   * - keeper inverter threshold (V)
     -
     - 0.609
     - 0.553
     - 0.668

The threshold row comes from our own run of the same bench (see `Runs`_), which gave every other row of this table
to the printed digits. On the schematic the keeper adds 3 to 5 ps to t_dis (a schematic study reported with commit
6b954bc and not repeated). t_out is now mostly the NAND2 and the output inverter. The present ``lipipe_cdly`` gives
CLKD an edge of 29 ps from 20% to 80% in the waveform run at ``tt``, where the first delay cell's took 55 ps, and
t_out came down from 104.4 to 94.2 ps rising and from 89.7 to 80.8 ps falling (``signoff run`` on commit 7aaad27
against this table). Read from the Liberty with a 10 ps CLKD edge and 11 fF, t_out would still be 87.6 ps rising
and 72.3 ps falling at ``tt``.

Liberty tables
~~~~~~~~~~~~~~

The Liberty views give Y two edge arcs from CLKD, in the way the kit's flip-flops give Q arcs from their clock. The
rising arc comes from a deck with the inputs low in which CLKD rises in evaluation, and the falling arc from
the same deck, in which CLKD then falls in the hold phase. CLKD can also fall while CLK is still high, or after an
input has risen in the hold phase and NOD has shared its charge with FOOT. These two cases run only at the two
corners and the middle of the grid, and the characterisation stops if either is slower than the hold phase there by
more than 1% or 1 ps. The tables are 5 x 5, input transition from 10 to 500 ps by load from 0.5 to 30 fF, and
the entries below are grid points.

.. list-table:: CLKD rise to Y rise (ps), committed Liberty of commit a30c7f8
   :header-rows: 1

   * - Input transition (ps)
     - ``tt``, 2 fF
     - ``tt``, 5 fF
     - ``tt``, 12 fF
     - ``ss``, 2 fF
     - ``ss``, 5 fF
     - ``ss``, 12 fF
     - ``ff``, 2 fF
     - ``ff``, 5 fF
     - ``ff``, 12 fF
   * - 30
     - 69.5
     - 79.4
     - 100.1
     - 105.5
     - 121.0
     - 153.3
     - 49.0
     - 55.7
     - 69.1
   * - 80
     - 88.6
     - 98.8
     - 119.7
     - 129.4
     - 145.0
     - 177.5
     - 62.9
     - 69.7
     - 83.5
   * - 200
     - 120.2
     - 131.0
     - 152.3
     - 173.0
     - 189.2
     - 222.2
     - 83.9
     - 91.5
     - 105.8

.. list-table:: CLKD fall to Y fall (ps), committed Liberty of commit a30c7f8
   :header-rows: 1

   * - Input transition (ps)
     - ``tt``, 2 fF
     - ``tt``, 5 fF
     - ``tt``, 12 fF
     - ``ss``, 2 fF
     - ``ss``, 5 fF
     - ``ss``, 12 fF
     - ``ff``, 2 fF
     - ``ff``, 5 fF
     - ``ff``, 12 fF
   * - 30
     - 60.5
     - 68.7
     - 85.3
     - 88.7
     - 101.8
     - 129.2
     - 42.4
     - 47.9
     - 59.1
   * - 80
     - 80.5
     - 88.9
     - 105.8
     - 114.0
     - 127.3
     - 154.9
     - 56.7
     - 62.5
     - 73.9
   * - 200
     - 111.4
     - 120.4
     - 137.8
     - 157.0
     - 171.0
     - 199.1
     - 76.7
     - 83.2
     - 95.2

At 80 ps and 5 fF, Y rises in 34.7 ps and falls in 27.4 ps from 20% to 80% at ``tt``, in 53.3 and 43.4 ps at
``ss``, and in 23.7 and 19.3 ps at ``ff``. The delays shown are 0.2 to 8.0% longer than in the Liberty of commit
12f6be8, which drove CLKD with a straight ramp. They moved most at 30 and 80 ps and least at 200 ps.

The script that draws the plot also prints CLKD's edges and t_out for the cycle in which Y rises, and reads the
tables at those edges and 11 fF as a timer would. The tables come within 2.8% of that simulation at all three
corners. They are slightly slow on both edges, by 2.2 to 2.8% on the rise and by 1.3 to 2.2% on the fall. The
characterisation drives CLKD with the configured input edge, shaped like the output of a pair of kit
``sg13g2_inv_1`` (``[models] waveform`` in ``signoff/lipipe.toml``), while in the plot's deck CLKD comes from the
restoring inverter of ``lipipe_cdly``. The two edges have the same 20% to 80% time but not the same shape, which we
take to be the reason. With the straight ramp of the Liberty of commit 12f6be8 the tables were fast instead, by
under 1% on the rise and by about 3% on the fall.

The Liberty column below was read by ``doc/plots/doe_waveform.py`` on commit a30c7f8 (see `Runs`_). That run printed
the same CLKD edges and t_out as the plot's run on commit 12f6be8, so the run column stands.

.. list-table:: Liberty against the waveform run, 11 fF on Y
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - ``ff``
   * - CLKD rise and fall, 20% to 80% (ps)
     - 29.3, 29.4
     - 46.6, 46.4
     - 20.0, 20.3
   * - t_out rise, run and Liberty (ps)
     - 94.3, 96.8 (1.027)
     - 152.5, 156.7 (1.028)
     - 61.9, 63.3 (1.022)
   * - t_out fall, run and Liberty (ps)
     - 80.9, 82.6 (1.022)
     - 131.4, 133.7 (1.018)
     - 52.5, 53.2 (1.013)

The run's t_out is that of the ``doe_timing`` rows above within 0.12 ps at each corner.

Late arcs
~~~~~~~~~

Y also falls with CLKD already high, when an input rises or when CLK rises. The Liberty gives both cases as
negative-unate arcs with a ``when`` condition, so a timer sees them and times a path through the gate. The input
arc is a late input that the gate still evaluates. It rises while the output is open, and Y, which had risen, falls
again. The CLK arc covers a CLKD that is still high when CLK rises again with an input high. It is run with A
high alone, since the four inputs are equal devices. The CLKD-exists row of
the two-phase timing excludes that in a correctly clocked block, but the arc keeps the case visible to a timer.

.. list-table:: Late arcs at 80 ps and 5 fF, committed Liberty of commit a30c7f8
   :header-rows: 1

   * - Arc
     - Condition
     - ``tt`` (ps)
     - ``ss`` (ps)
     - ``ff`` (ps)
   * - A rise to Y fall
     - ``CLK&CLKD&!B&!C&!D``
     - 157.6
     - 235.8
     - 112.1
   * - B, C or D rise to Y fall
     - CLK, CLKD and the other inputs low
     - 157.8 to 158.1
     - 236.2 to 236.6
     - 112.2 to 112.4
   * - CLK rise to Y fall
     - ``CLKD&(A|B|C|D)``
     - 151.3
     - 232.4
     - 103.8

Y falls in 28.9 to 29.1 ps at ``tt``, 47.1 ps at ``ss`` and 19.7 to 19.8 ps at ``ff`` on every late arc at that
point.

Input constraints
~~~~~~~~~~~~~~~~~

Each input has four checks, two for a falling input and two for a rising one. The values run from the clock's 50%
point to the input's, with the usual Liberty signs. A setup is how long before the clock edge the input edge must
come, and a hold is how long after the clock edge the input edge may come at the earliest. A negative value moves
the limit to the other side of the clock edge. The checks against CLK take CLKD from the gate's own
``lipipe_cdly``, so they hold for the present ΔCLK. The check against CLKD drives CLKD from a source of its own,
with CLK high long before.

.. list-table:: Input checks
   :header-rows: 1

   * - Check
     - Liberty
     - Input edge
     - Clock edge
     - The input passes when
   * - setup against CLK
     - ``setup_rising``, ``fall_constraint``
     - fall
     - CLK rise
     - Y crosses 50% no later than 1.1 times the CLKD to Y delay of a run with the input low, and ends above 90%
       of VDD
   * - hold against CLK
     - ``hold_rising``, ``fall_constraint``
     - fall
     - CLK rise
     - Y stays below 10% of VDD from the rise of CLK
   * - hold against the fall of CLK
     - ``hold_falling``, ``rise_constraint``
     - rise
     - CLK fall
     - Y stays above 90% of VDD until CLKD falls
   * - setup against CLKD
     - ``setup_rising``, ``rise_constraint``
     - rise
     - CLKD rise
     - Y stays below 10% of VDD from the rise of CLKD

The first two checks frame a falling input around the rise of CLK. Take A at ``tt`` with 80 ps edges on CLK and A.
Its setup is -77.0 ps and its hold 135.4 ps, so A may fall as late as 77 ps after CLK rises and the gate still
gives a 1 in time. For the gate to give a 0, A must stay high until 135 ps after CLK rises. A fall between those
two times leaves Y late or short of its level. The setup is negative because a falling input and the footer
overlap only briefly at the start of evaluation, so NOD only dips and the keeper holds it. With the first delay
cell the setup was -90.0 ps, and A falling at it let NOD dip to 0.97 V (our run on the netlists of commit 7aaad27,
not repeated with the present cell). We read the move to -77.0 ps as the shorter ΔCLK, which opens the output
sooner, so that NOD must be back up sooner. The kit driver's edge moved it by only 0.2 ps.

The other two checks bound a rising input. One for the next cycle may rise up to 91.9 ps before CLK falls without
pulling Y down. An input that rises while CLK is high must rise at least 1.1 ps before CLKD rises at ``tt`` and
5.2 ps before at ``ff``, or Y starts to rise before NOD has fallen. At ``ss`` it may rise up to 7.2 ps after CLKD.
An input that rises later still is a late input, and the late arcs above time its pulse on Y.

.. list-table:: Middle entries, 80 ps on the clock and on the input (ps), committed Liberty of commit a30c7f8
   :header-rows: 1

   * - Check
     - A, ``tt``
     - B, C, D, ``tt``
     - A, ``ss``
     - B, C, D, ``ss``
     - A, ``ff``
     - B, C, D, ``ff``
   * - setup against CLK
     - -77.0
     - -76.0
     - -100.1
     - -98.2
     - -56.4
     - -57.5 to -55.7
   * - hold against CLK
     - 135.4
     - 135.1
     - 186.1
     - 184.9 to 186.8
     - 103.8
     - 103.7
   * - hold against the fall of CLK
     - -91.9
     - -92.6
     - -129.1
     - -129.5
     - -67.2
     - -66.8
   * - setup against CLKD
     - 1.1
     - 0.0 to 1.1
     - -7.2
     - -6.7 to -5.6
     - 5.2
     - 5.6

A is run over the whole grid of 10, 80 and 500 ps on the clock by the same three on the input, with a bisection
that stops at 2 ps. B, C and D run the middle point only and take A's table moved by their difference there, which
the characteriser refuses beyond 20 ps. The differences are 2.0 ps at most (the setup of B, C and D against CLK at
``ss``), about the search's resolution.

.. list-table:: Setup of a falling A against the rise of CLK at ``tt`` (ps), committed Liberty of commit a30c7f8
   :header-rows: 1

   * - CLK transition (ps)
     - A transition 10 ps
     - A transition 80 ps
     - A transition 500 ps
   * - 10
     - -30.1
     - -52.6
     - -99.5
   * - 80
     - -54.5
     - -77.0
     - -118.2
   * - 500
     - -108.9
     - -131.4
     - -176.4

A hold against the fall of CLKD was asked for at first. We relate the rising input's hold to the fall of CLK
instead, because the footer isolates NOD in the hold phase. An input that rises after CLK has fallen only shares
NOD's charge with FOOT, and Y stays right however close to the fall of CLKD the input comes. The ``doe_setup`` bench
shows this on the extracted NOR4 with its own ``lipipe_cdly`` and ``lipipe_bias``. It lets A fall at the setup time
of the table's middle entry and once 100 ps later, samples Y 250 ps after CLKD rises, and in two more runs raises A
just after CLK falls and just before CLKD falls.

.. list-table:: The ``doe_setup`` bench (``signoff run`` on commit 6b41a41)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - ``tt``
     - ``ss``
     - ``ff``
   * - ``doe_input_setup``
     - setup of A read from the Liberty view (ps)
     -
     - -77.0
     - -100.1
     - -56.4
   * - ``doe_input_setup_y_tt``, ``_ss``, ``_ff``
     - Y with A falling at the setup time (V)
     - at least 90% of VDD
     - 1.2
     - 1.075
     - 1.32
   * - ``doe_input_late_y``
     - Y with A falling 100 ps later (V)
     - -0.05 to 0.12
     - 4.3e-08
     - -7.1e-05
     - 7.9e-08
   * - ``doe_hold_phase_after_clk_y_tt``, ``_ss``, ``_ff``
     - lowest Y while CLKD is high, A rising just after CLK falls (V)
     - at least 90% of VDD
     - 1.197
     - 1.077
     - 1.317
   * - ``doe_hold_phase_before_clkd_y_tt``, ``_ss``, ``_ff``
     - the same, A rising just before CLKD falls (V)
     - at least 90% of VDD
     - 1.197
     - 1.078
     - 1.317
   * - ``doe_hold_phase_after_clk_nod``
     - lowest NOD, A rising just after CLK falls (V)
     -
     - 1.123
     - 0.9646
     - 1.233
   * - ``doe_hold_phase_before_clkd_nod``
     - lowest NOD, A rising just before CLKD falls (V)
     -
     - 0.9129
     - 0.8267
     - 0.9545

The bench reads the setup of A from the committed Liberty, here that of commit a30c7f8. With the Liberty of commit
12f6be8 the setups were -77.1, -98.2 and -57.5 ps, and the other rows agreed with those above to the digits shown
but for ``doe_input_late_y``, whose microvolts move from run to run.

Both hold-phase runs leave Y within 3 mV of VDD at all three corners, while NOD loses at most 0.37 V to FOOT, at
``ff``. A hold against CLKD would therefore be met by any input that rises after CLK falls, and it would say nothing
about the edge that matters.

``tests/test_constraints.py`` runs all four checks of A at ``tt`` in plain decks, 3 ps either side of the value that
the characteriser finds at the middle point, on the extracted NOR4 with its own ``lipipe_bias`` and
``lipipe_cdly`` (the check against CLKD drives CLKD from a source). In each, A 3 ps on the safe side passed and
3 ps on the other side failed, by the criteria of the table above. The four tests passed on the netlists of commit
12f6be8 (see `Runs`_).

Energy
------

Y has an internal energy against CLKD for the cycles in which it rises and falls, and each input, CLK and CLKD
has an energy of its own against its transition.
Each figure is the energy that the gate's own supply gives over the edge, less the leakage over the same window.
On the rise of CLKD the C · V² of Y's load is subtracted as well, since a timer adds it from the load. The energy
that the driver of a pin spends on the pin itself is not included, because a timer counts it from the pin's
capacitance.

.. list-table:: Energy at 80 ps input transition and, for CLKD, 5 fF on Y (committed Liberty of commit a30c7f8)
   :header-rows: 1

   * - Edge
     - Deck
     - ``tt`` (fJ)
     - ``ss`` (fJ)
     - ``ff`` (fJ)
   * - CLKD rise, Y rises
     - evaluation, inputs low
     - 1.81
     - 1.70
     - 1.97
   * - CLKD fall, Y falls
     - hold phase, inputs low
     - 12.15
     - 9.76
     - 15.16
   * - CLKD rise, Y stays low
     - evaluation, A high, CLKD's own energy
     - -2.84
     - -2.25
     - -3.52
   * - CLKD fall, Y stays low
     - precharge of NOD from 0, CLKD's own energy
     - 24.20
     - 19.29
     - 30.11
   * - CLK rise
     - evaluation starts, inputs low
     - -3.09
     - -2.32
     - -3.99
   * - CLK fall
     - hold phase starts, inputs low
     - 2.74
     - 2.06
     - 3.59
   * - A rise
     - precharge
     - 2.33
     - 1.83
     - 3.01
   * - A fall
     - precharge
     - 0.54
     - 0.43
     - 0.66

Over the whole grid the energy of Y's arcs runs from 1.57 to 2.45 fJ rising and from 11.96 to 13.23 fJ falling at
``tt``, from 1.41 to 2.13 fJ and 9.52 to 10.24 fJ at ``ss``, and from 1.80 to 5.08 fJ and 14.88 to 19.23 fJ at
``ff``. At ``ff`` the highest figures all lie in the row of 500 ps CLKD edges, 2.4 to 3.2 fJ above the row of
200 ps.
The inputs B, C and D are within 0.16 fJ of A. CLK's rising energy is negative. As CLK rises, MPC1 and MPC2 turn
off, and we read the figure as the charge that CLK pushes through their gates flowing back into VDD. Over a cycle the
two CLK edges nearly cancel, at -0.35 fJ at ``tt``.

CLKD's own energy covers the cycle that evaluates 0, where Y does not move and no arc of Y can hold it. Its deck
keeps A high through evaluation, so NOD is at 0 when CLKD falls, and the precharge then draws NOD's whole charge
from the supply. This is the largest energy of a DOE cycle. As a hand check, the ``doe_timing`` bench measures
14.4 fF of charge over NOD's swing at ``tt`` (row ``doe_nor4_nod_capacitance`` of ``signoff run`` on commit
12f6be8), and 14.4 fF · (1.2 V)² is 20.8 fJ against the table's 24.20 fJ. At ``ss`` the bench's 14.1 fF give
16.4 fJ against 19.29 fJ. The tables are about 17% higher. We take part of that to be the keeper inverter and the
NAND2 switching as NOD rises, and part to be the bench's window, which since commit 12f6be8 opens only when CLKD
crosses half the supply and so leaves out what the precharge draws earlier in CLKD's edge. We have not separated
the two. With the first delay cell the bench gave 16.2 fF and the tables were 4 to 5% higher (``signoff run`` on
commit 7aaad27). The rise of CLKD in that cycle returns charge to VDD, as the rise of CLK does.

CLKD's own energy holds only while an input is high (``when`` on any input), which is when NOD has fallen, so a
power tool does not add it to the energy of Y's arcs on an edge that moves Y. The condition is read at the edge,
so an input that rises in the hold phase of a cycle that evaluated 1 still makes a tool count about 24 fJ at
``tt`` for that cycle's CLKD fall, where NOD is in fact high. *DOE NOR4 against sg13g2_nor4_1* gives the supply
energy of whole cycles, with the gate's drivers and its own ``lipipe_cdly``, from a simulation of its own at ``tt``
and ``ss`` (``make compare`` on commit 12f6be8).

The waveform run checks the CLKD energies of the cycle in which Y rises. The plot script integrates the gate's
supply current from 150 ps before each CLKD edge, and with the present ΔCLK that window takes in the CLK edge as
well, so we set the run beside the sum of the CLK and CLKD tables at the run's edges and 11 fF. At ``tt`` the
supply gave -0.80 fJ over the rise, after the 15.8 fJ of the load's C · V², and 15.15 fJ over the fall, where the
tables give -3.08 + 2.16 = -0.92 fJ and 2.73 + 12.47 = 15.20 fJ. At ``ff`` the run gave -1.46 and 18.95 fJ, and the
tables -1.60 and 19.02 fJ. At ``ss`` the windows open only 14 to 17 ps before CLK's 50% point and hold part of
its edge, so the run's 0.06 and 11.55 fJ lie 0.44 and 0.47 fJ from the sums of -0.38 and 12.02 fJ. The cycles that
evaluate 0 have no such check now, since no table holds the CLK edges with an input high. With the first delay
cell, whose windows held no CLK edge, the fall of CLKD in those cycles drew 24.05 fJ at ``tt`` against 24.28 fJ
from CLKD's own table, and its rise gave -1.93 fJ against -2.82 fJ (our run on the netlists of commit 7aaad27 and
the Liberty of commit 2643dd4).

Leakage
-------

The Liberty gives the leakage of seven states, each from an operating point with NOD set where the state leaves it
open. The clock and input drivers are counted, because they feed the gates' tunnel current. The cell's leakage is
the mean of the states.

.. list-table:: Leakage (pW), committed Liberty of commit a30c7f8
   :header-rows: 1

   * - State
     - ``tt``
     - ``ss``
     - ``ff``
   * - precharge, inputs low
     - 258.1
     - 900.4
     - 576.0
   * - precharge, inputs high
     - 281.1
     - 1060.2
     - 577.0
   * - evaluation, inputs low
     - 334.3
     - 1330.5
     - 716.1
   * - evaluation, A high (NOD low)
     - 290.4
     - 1859.4
     - 688.3
   * - output open, inputs low
     - 359.8
     - 1673.4
     - 715.6
   * - output open, A high (NOD low)
     - 244.2
     - 1160.7
     - 720.2
   * - hold, inputs low
     - 283.6
     - 1243.1
     - 575.5
   * - cell, mean of the states
     - 293.1
     - 1318.2
     - 652.7

The ``ff`` column lies below the ``ss`` column because the fast corner runs at -40 C and the slow one at 125 C. The
two states with NOD low leak exactly as much as in ``lipipe_doenor2_1`` at every corner. With NOD and FOOT both at
ground the inputs that stay low see no drain voltage, and the rest of the gate is the same in both cells.

Precharge pulse
---------------

With a single precharge device on CLK, NOD would start to rise when CLK falls while CLKD is still high, so a gate
that evaluated to 0 would send a pulse on Y into the next stage, which is evaluating at that moment. The series
pairs are there to prevent that pulse, and two benches measure it in both forms. The ``pulse`` bench drives the
NOR4 from a ``lipipe_bias`` and a ``lipipe_cdly`` at 400 MHz and 50% DTC with A held high, so that Y evaluates to 0
in every cycle, and loads Y with 11 fF. y_peak_v is the highest Y between the fall of CLK and the next rise of
CLKD, and y_peak_cycle_v the highest Y over whole cycles, both taken over cycles 2 to 5. The ``pulse_single`` bench
is the same with a schematic NOR4 whose two pairs are replaced by one 2.24 µm PMOS on CLK. Its bias and delay cell
are extracted as in ``pulse``.

.. list-table:: Highest Y after evaluating 0 (``signoff run`` on commit 12f6be8)
   :header-rows: 1

   * - Precharge
     - Netlist of the gate
     - y_peak_v, ``tt``
     - y_peak_v, ``ss``
     - y_peak_v, ``ff``
     - y_peak_cycle_v, ``tt``
     - y_peak_cycle_v, ``ss``
     - y_peak_cycle_v, ``ff``
   * - two series pairs on CLK and CLKD
     - extracted
     - 1.16 mV
     - 0.91 mV
     - 1.42 mV
     - 1.16 mV
     - 0.91 mV
     - 1.42 mV
   * - one 2.24 µm PMOS on CLK
     - schematic variant
     - 0.0965 V
     - 0.0841 V
     - 0.0910 V
     - 0.0965 V
     - 0.0841 V
     - 0.0910 V

The locked row ``doe_precharge_pulse`` bounds y_peak_v between -0.1 and 0.12 V. The series pairs meet it with Y
near 1 mV at all three corners. With the present delay cell the single device would meet it too. Its pulse can
only last from the fall of CLK to the fall of CLKD, and with ΔCLK near t_dis that is 60 to 136 ps, so the pulse is
short and small and stays under 0.1 V at every corner. The first delay cell, with ΔCLK near 300 ps, let the same
variant send a full-swing pulse, 1.246 V at ``tt`` and 1.121 V at ``ss`` (``signoff run`` on commit 7aaad27), and
in our run of both decks on those netlists Y stayed above half the supply for 235 ps of the 279 ps from the fall of
CLK to the fall of CLKD at ``tt`` and for 412 ps of 473 ps at ``ss``.

So the series pairs no longer decide whether the gate meets the row. They keep the pulse near 1 mV instead of
near 0.1 V, and they give the gate the hold phase on which the statetable of the Liberty, the Verilog model and the
input checks above rest. We keep them for those reasons.

Keeper
------

The keeper must hold a high NOD while the clock stops high with every input at a DC noise level of 0.2 V, which is
the stress of finding R1. KPDN is the keeper's W/L over that of the pull-down path, the footer in series with the
four inputs in parallel, at the minimum length (nanopipeline thesis, section 2.2.1). ``benches/doe_kpdn.py`` reads
it from the CDL. The ``doe_hold`` bench precharges the gate, raises CLK and, 0.5 ns later, CLKD, holds both high for
1 µs with 10 fF on Y, and prints how far NOD and Y fall below VDD. The rows allow 0.12 V.

.. list-table:: Keeper strength and droop after 1 µs (``signoff run`` on commit 12f6be8)
   :header-rows: 1

   * - Figure
     - ``tt`` 25 C
     - ``tt`` 125 C
     - ``ss`` 25 C
     - ``ss`` 125 C
     - ``ff`` 25 C
     - ``ff`` 125 C
   * - KPDN (``doe_kpdn_nor4``)
     - 0.0395
     - 0.0395
     - 0.0395
     - 0.0395
     - 0.0395
     - 0.0395
   * - NOD droop, mV (``doe_keeper_hold_nod``)
     - 0.63
     - 14.4
     - 0.052
     - 2.6
     - 3.3
     - 50.6
   * - Y droop, mV (``doe_keeper_hold_y``)
     - 0.026
     - 0.015
     - 0.29
     - 0.20
     - 0.038
     - 0.050

The hold rows run at ``ff`` as well, since the fast corner joined the configuration (findings R8 and D6). Finding
D6 places the keeper's worst case at ``ff`` with 125 C, where the pull-down network leaks most, and there NOD fell
by 50.6 mV, about 3.5 times the droop at ``tt`` 125 C and well within the 0.12 V of the rows. Y fell by 0.05 mV.
Before the fast corner joined, a hand run of the same deck at ``ff`` 1.32 V 125 C had given 50.6 mV on the extracted
netlist and 50.7 mV on the schematic (our run on the netlists of commit 7aaad27).

The bench has a weakness at ``ss`` 25 C. In a schematic study with the keeper removed (reported with commit
6b954bc), NOD collapsed within 1 µs at ``tt`` 25 C, ``tt`` 125 C and ``ss`` 125 C, but not at ``ss`` 25 C. The slow
models leak so little there that the bench cannot tell a keeper from none, so the ``ss`` 25 C column shows only
that nothing else pulls NOD down.

Hand calculation
----------------

``lipipe.characterise.handcalc`` estimates t_dis as a charge removed by a current. The plain form is C · ΔV / I,
where C is the capacitance on NOD, ΔV is the fall from VDD to the keeper inverter's threshold, and I is the
saturation current of one input in series with the footer. C is summed from the schematic's devices with the kit's
model cards, post-layout overlap (``pre_layout=0``) and the wiring of NOD from the extracted netlist. Overlaps to
KB count twice, because KB rises while NOD falls. A short operating-point run of copies of MPI, MNI, MNA and MNF
gives the threshold, the stack current and FOOT's voltages.

That plain form gives only about two thirds of the simulated t_dis, so the model adds two terms. FOOT is left one
input threshold below VDD after the precharge, because A is high before CLK rises, and the stack must remove FOOT's
charge down to its on-state voltage as well. The footer also reaches its full current only at the top of CLK's
edge, and a current that rises linearly from CLK's 50% point costs a quarter of the edge.

.. list-table:: Inputs of the hand calculation, extracted NOR4 (our run, see `Runs`_)
   :header-rows: 1

   * - Term
     - ``tt``
     - ``ss``
     - ``ff``
   * - NOD, gates of MPI, MNI, MPN2, MNN2 (fF)
     - 4.77
     - 4.58
     - 4.96
   * - NOD, overlaps (fF)
     - 3.30
     - 3.17
     - 3.44
   * - NOD, drain junctions at zero bias (fF)
     - 2.18
     - 2.35
     - 2.00
   * - NOD, wiring (fF)
     - 2.64
     - 2.64
     - 2.64
   * - NOD, total (fF)
     - 12.88
     - 12.75
     - 13.05
   * - FOOT, total of overlaps, junctions and wiring (fF)
     - 4.73
     - 4.80
     - 4.66
   * - keeper inverter threshold (V)
     - 0.609
     - 0.553
     - 0.668
   * - stack current, MNA over MNF (µA)
     - 206
     - 112
     - 334
   * - FOOT after the precharge, and while the stack conducts (V)
     - 0.715, 0.114
     - 0.613, 0.096
     - 0.839, 0.143
   * - CLK edge in the bench (ps)
     - 50
     - 50
     - 50

.. list-table:: t_dis from the hand calculation against ngspice (our run, see `Runs`_)
   :header-rows: 1

   * - Part
     - ``tt`` (ps)
     - ``ss`` (ps)
     - ``ff`` (ps)
   * - C · ΔV / I for NOD
     - 37.0
     - 60.3
     - 25.4
   * - FOOT's charge over I
     - 13.8
     - 22.3
     - 9.7
   * - quarter of the CLK edge
     - 12.5
     - 12.5
     - 12.5
   * - estimate
     - 63.3
     - 95.1
     - 47.7
   * - simulated t_dis
     - 57.4
     - 86.5
     - 42.4
   * - C · ΔV / I over simulated
     - 0.64
     - 0.70
     - 0.60
   * - estimate over simulated
     - 1.10
     - 1.10
     - 1.12

The bench also prints the charge that the precharge draws over NOD's swing, 14.4 fF at ``tt``, 14.1 fF at ``ss``
and 14.9 fF at ``ff`` (row ``doe_nor4_nod_capacitance``). Since commit 12f6be8 it integrates the gate's supply
current only while the gate's CLKD is low, so that the series nodes, which CLK recharges first, stay out of the
charge whatever ΔCLK is. The first window opened 150 ps after CLK fell, which with ΔCLK near 90 ps would be after
NOD had started to rise. With the first delay cell it gave 16.2 fF at ``tt``. The same model puts the charge at
15.70, 15.47 and 16.01 fF, NOD's load plus FOOT's share, which is 1.09, 1.10 and 1.07 times the bench's figure.
``tests/test_handcalc.py::test_nor4_discharge_against_ngspice`` runs the bench at ``tt`` on the extracted netlists
and passes when both ratios lie between 0.6 and 1.6. The ``ss`` and ``ff`` columns come from one evaluation of the
same functions and are not tested.

Two-phase timing
----------------

The two-phase timing of the architecture takes the figures above together with ΔCLK. With the present
``lipipe_cdly``, ΔCLK is 84.2 ps rising and 88.6 ps falling at ``tt``, 134.2 and 136.0 ps at ``ss``, and 58.0 and
60.2 ps at ``ff`` (rows ``dclk_rise_points`` and ``dclk_fall_points`` at each corner's own point, of the same
run). That is 1.4 to 1.6 times t_dis. The first delay cell gave 301.0 and 294.5 ps at ``tt``, five to six
times t_dis, and the time beyond t_dis and a margin was paid in every half period (finding D1). ΔCLK now follows
t_dis from corner to corner, and the ``lipipe_cdly`` datasheet, section Margin, bounds its margin over the NOR4's
t_dis in the same run at every corner, supply and temperature.

As a worked example, take the thesis experiment at 400 MHz, 50% DTC and no skew, so T/2 is 1250 ps. The next stage
sees this stage's Y until CLKD falls, so the capture row takes the falling ΔCLK. Y rises a rising ΔCLK and t_out
after CLK, so the output-ready row takes the rising one. We add the precharge window, which the architecture pairs
with output ready.

.. list-table:: Conditions at 400 MHz, 50% DTC, no skew (``signoff run`` on commit 12f6be8)
   :header-rows: 1

   * - Condition
     - Expression with s = 0
     - ``tt`` (ps)
     - ``ss`` (ps)
     - ``ff`` (ps)
   * - capture
     - t_dis + margin < ΔCLK fall
     - 57.4 < 88.6, leaving 31.2 for the margin
     - 86.5 < 136.0, leaving 49.4 for the margin
     - 42.4 < 60.2, leaving 17.8 for the margin
   * - output ready
     - ΔCLK rise + t_out rise < T/2
     - 84.2 + 94.2 = 178.4 < 1250
     - 134.2 + 152.4 = 286.6 < 1250
     - 58.0 + 61.9 = 119.9 < 1250
   * - precharge
     - ΔCLK fall + precharge < (1 - DTC) · T
     - 88.6 + 100.0 = 188.6 < 1250
     - 136.0 + 152.3 = 288.3 < 1250
     - 60.2 + 66.0 = 126.2 < 1250

Every row holds at 400 MHz. Counting the t_out fall that extends the input, as the architecture does, the capture
margin grows to 112.0 ps at ``tt``, 180.7 ps at ``ss`` and 70.2 ps at ``ff``. Output ready and precharge now take
less than a sixth of the half period at ``tt``. The precharge row is the longer of the two at ``tt`` and ``ff``, and
at ``ss`` the two lie within 2 ps of each other. The ``lipipe_cdly`` datasheet, section Speed, solves the same two
conditions for the clock rate with the figures of one bench and sets the result against a static pipeline of kit
flip-flops (rows ``doe_rate_tt``, ``doe_rate_ss`` and ``doe_rate_ff``). These are bounds from two rows and not a
simulated chain. The rate sweep, which is not written yet, will measure the chain's highest rate.

Views
-----

.. list-table:: Views
   :header-rows: 1

   * - View
     - Where
     - State
   * - layout
     - ``build/gds``, written by ``python -m lipipe gds``
     - passed the DRC, abutment, LVS and pex checks of ``signoff run`` on commit 12f6be8. GDS is built and never
       committed.
   * - schematic
     - ``cells/lipipe_doenor4_1.cdl``
     - reference for LVS, KPDN and the hand calculation
   * - LEF
     - ``lef/lipipe_doenor4_1.lef``
     - pins on Metal1 over Metal2 tracks, with CLKD's second landing, the antenna gate areas of the inputs and
       clocks and the diffusion area of Y. Passed the LEF check of ``signoff run`` on commit 12f6be8.
   * - Verilog behaviour
     - ``verilog/lipipe_doenor4_1.v``
     - a primitive for NOD that keeps the hold phase, then the NAND2 and the inverter. Passed the logic check of
       ``signoff run`` on commit 12f6be8, whose vectors step CLK and CLKD through evaluation, hold and precharge
       (finding R7). The fault check of the same run passed, so the logic check catches the planted fault that
       keeps Y through precharge in the NOR2's model.
   * - Liberty
     - ``lib/lipipe_ff.lib``, ``lib/lipipe_tt.lib``, ``lib/lipipe_ss.lib``, written by ``make lib``
     - edge arcs from CLKD, late arcs, pin capacitances, energies, leakage of seven states, the statetable of
       NOD and four checks on each input. Passed the Liberty check of ``signoff run`` on commit 12f6be8. Its arcs
       check failed only on the delay cell's leakage, a tool limit listed in ``signoff/pending``, and did not
       simulate the late arcs, the energy of A or the input checks of the DOE gates.
   * - Verilog timing
     - ``specify`` block of ``verilog/lipipe_doenor4_1.v``
     - ``(CLKD => Y)``, the late arcs, and for each input ``$setuphold`` against the rise of CLK, ``$hold``
       against its fall and ``$setup`` against the rise of CLKD. The values are the middle entries of the tables,
       written as ``ff:tt:ss``. Negative limits in ``$hold`` and ``$setup`` are outside the Verilog standard, and
       Icarus Verilog ignores timing checks, so a simulation there flags no violation.
   * - comparison with ``sg13g2_nor4_1``
     - *DOE NOR4 against sg13g2_nor4_1*
     - generated by ``make compare`` on commit 12f6be8, at ``tt`` and ``ss``
   * - waveform plot
     - ``doc/plots/doe_waveform.py``
     - generated SVG beside this datasheet, from the extracted netlists of commit 12f6be8 at ``tt``

Not run
-------

* Input constraints in plain decks at ``ss`` and ``ff`` and on B, C and D. The tests cover A at ``tt`` only.
* Waveforms at ``ss`` and ``ff``. The plot is drawn at ``tt`` only. At ``ss`` and ``ff`` the script ran for the
  comparisons of t_out and energy with the Liberty, and its plots were not kept.
* CLKD's own energy against a waveform run. The plot script's windows now take in the CLK edge, and no table holds
  a CLK edge with an input high (see `Energy`_).
* Comparison with ``sg13g2_nor4_1`` at ``ff``. ``make compare`` runs ``tt`` and ``ss`` only.
* Rate sweep. The chain's highest rate and the DTC and skew windows have not been simulated.
* Keeper at ``ss`` 25 C. The bench cannot tell a keeper from none there (see `Keeper`_).

Runs
----

Unless a table says otherwise, the figures come from ``signoff run signoff/lipipe.toml`` on commit 12f6be8, with
checks at ``tt`` (1.2 V, 25 C), ``ss`` (1.08 V, 125 C) and ``ff`` (1.32 V, -40 C), the hold rows at 25 and 125 C,
on the netlists that ``signoff extract`` wrote. Its verdict was open on the arcs and spec checks, each failure
listed in ``signoff/pending``, and every row in this datasheet that has a limit was met.

A second ``signoff run`` on commit 6b41a41, on the cells with the bias pins of commit c96e00e and the Liberty of
commit a30c7f8, simulated the arcs with the kit driver's edge of ``[models]`` and gave the same verdict. Its spec
rows agreed with those of commit 12f6be8 within 0.2%, but for the setup rows named in `Input constraints`_ and
the microvolts of ``doe_input_late_y``.

The Liberty figures are those of commit a30c7f8, whose committed ``lib/lipipe_ff.lib``, ``lib/lipipe_tt.lib`` and
``lib/lipipe_ss.lib`` were characterised on the extracted netlists of that commit with the kit driver's edge on every
input. They were read with the characteriser's own Liberty reader (``lipipe.characterise.liberty``) and interpolated
with ``Table.lookup`` where a point lies between entries.

Our own runs used the extracted netlists of commit 12f6be8 in ``build/extracted`` with one ngspice thread each.

* Waveforms. ``.venv/bin/python doc/plots/doe_waveform.py --liberty lib/lipipe_tt.lib`` drew the plot, and the
  same script with ``--corner ss`` and ``--corner ff``, each with that corner's Liberty, gave the comparisons with
  the Liberty tables and the energies of the cycle in which Y rises. It runs the NOR2 and NOR4 in one deck, each
  with its own supply and ``lipipe_cdly``, and fails if either gate gives a wrong Y in a cycle shown. Our script
  read the NOD steps of `Operation`_ from the waveforms it wrote at ``tt``.
* Waveforms against the Liberty of commit a30c7f8. The same three runs on the extracted netlists of commit a30c7f8,
  each with ``--liberty`` on that corner's committed Liberty and with ``--run`` and ``--output`` in a scratch folder,
  so the plot beside this datasheet is still that of commit 12f6be8. They printed the same CLKD edges, t_out and
  energies as the runs above to the digits shown. The script still passed ``ngspice.run`` a ``timeout`` that the
  runner no longer took, so these runs went through a wrapper that dropped it. The script no longer passes it.
* Timing and hand calculation. ``benches/doe_timing.sp`` with the header that ``tests/test_handcalc.py`` gives it,
  at ``tt``, ``ss`` and ``ff``, and the functions of ``lipipe.characterise.handcalc`` called as
  ``test_nor4_discharge_against_ngspice`` calls them. The bench reproduced every ``doe_timing`` row of the sign-off
  run to the printed digits. ``pytest tests/test_handcalc.py -k "nor4 or first_stage"`` passed.
* Input constraints. ``pytest tests/test_constraints.py -k plain_runs`` ran the four plain-deck tests of A at
  ``tt``, and all four passed.

Runs of the first delay cell that were not repeated used the netlists of commit 7aaad27 and the Liberty of commit
2643dd4.

* Pulse width. ``benches/pulse.sp`` and ``benches/pulse_single.sp`` at ``tt`` and ``ss`` with three measures added,
  the first rise and fall of the windowed Y through half the supply from 4.2 ns and the falling ΔCLK of the cycle.
  Both decks reproduced their y_peak_v rows of that time.
* CLKD's own energy in the waveform run. A script read the waveforms that the plot script wrote at each corner and
  integrated each gate's supply current over the CLKD edges of cycles 3 and 5, where A is high. It used the plot
  script's windows, with the fall window ending 50 ps before A falls.
* NOD dip. A plain deck of the extracted NOR4 at ``tt`` with A falling 3 ps either side of its setup against CLK.
* Fast corner. The ``doe_hold`` deck that ``signoff sim signoff/lipipe.toml doe_hold --corner tt`` wrote for
  125 C, in a copy of the tree, with its MOS libraries changed to ``mos_ff`` and VDD to 1.32 V, run with
  ``ngspice -b`` on the extracted cells and, from the ``--schematic`` run, on the schematic cells.
