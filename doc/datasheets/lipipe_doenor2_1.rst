lipipe_doenor2_1
================

Design
------

``lipipe_doenor2_1`` is a DOE NOR2. While CLK and CLKD are high, Y = !(A | B), and while the gate precharges Y is
0. It is a footed dynamic stage with a NAND2 of the dynamic node NOD and the delayed clock CLKD, followed by an
inverter, so Y = NOD · CLKD. CLKD comes from the stage's own ``lipipe_cdly`` and follows CLK by ΔCLK (*lipipe
architecture*, section DOE gate). It comes from the same generator as ``lipipe_doenor4_1`` with two inputs instead of
four, and every device but the pull-down network has the NOR4's size.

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

The devices below are those of ``cells/lipipe_doenor2_1.cdl``. All lengths but the keeper's are the minimum.

.. list-table:: Devices
   :header-rows: 1

   * - Group
     - Devices, W / L (µm)
     - Output
   * - footer
     - MNF 1.48 / 0.13 in two fingers, on CLK
     - FOOT
   * - pull-down network
     - MNA, MNB 0.74 / 0.13 each, from NOD to FOOT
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
footer's two fingers stand at the left of the NMOS band and the two inputs follow, one finger each. The precharge
pairs sit above the footer in the order MPD1, MPC1, VDD strap, MPC2, MPD2, so each CLK gate is one poly column
through both bands. The keeper stands on the outer edge of the PMOS band, and the keeper inverter, the NAND2 and the
output inverter follow to the right. The cell is as wide as the NOR4, because the keeper and not the shorter bank
sets where the static section starts. NOD runs on Metal1 over both bands of the bank and then on the low track to
the NAND, and CLKD runs on the high track. As in the NOR4, a Metal1 tab rises from CLKD to a second Via1 landing at
y = 2.10 µm on the Metal2 track at x = 2.88 µm, clear of input B's landing, so that the router reaches CLKD in any
row (finding E1 of the design review). The only Metal2 in the cell is two short columns, one joining the NMOS and
PMOS halves of NOD and one those of KB. Every signal pin covers a vertical Metal2 track. The extracted netlist of
commit 12f6be8 carries 6.4 fF of wiring capacitance in all.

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
   * - A, B
     - input
     - logic inputs. They may change while CLK is low, and a high input must stay high from the rise of CLK for
       t_dis and a margin (see `Two-phase timing`_).
     - 1.10 to 1.15
     - 1.08 to 1.13
     - 1.12 to 1.17
     - gate 0.0962 each
   * - CLK
     - input, clock
     - stage clock, on the footer and on MPC1 and MPC2
     - 4.62
     - 4.42
     - 4.86
     - gate 0.4836
   * - CLKD
     - input, clock
     - CLK delayed by the stage's own ``lipipe_cdly``, on MPD1, MPD2 and the NAND2
     - 6.42
     - 6.20
     - 6.67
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
capacitance is 0.99 fF for A and 1.02 fF for B at ``tt``. CLKD has 0.04 fF more than in the Liberty of commit
195f15e. The first 0.03 fF came in the Liberty of commit 12f6be8, which we put down to the tab of its second
landing, and the other 0.01 fF with the kit driver's edge of commit a30c7f8.

Operation
---------

The plot shows the extracted NOR2 over three cycles at ``tt``. Its deck is that of the ``doe_timing`` bench, with the
gate on its own supply and its own ``lipipe_cdly``, one ``lipipe_bias``, CLK at 400 MHz with 50 ps edges and 11 fF on
Y. A is high in the first and third cycle shown and low in the second, while B stays low. The NOR2 has a plot of its
own, from the same run as the NOR4's. The shading marks the four phases of the table above, taken from where CLK and
CLKD cross half the supply.

.. figure:: lipipe_doenor2_1_waveform.svg
   :alt: CLK, CLKD, A, NOD and Y of the extracted NOR2 over three cycles at tt

   CLK, CLKD, A, NOD and Y of the extracted ``lipipe_doenor2_1`` at ``tt``, drawn by ``doc/plots/doe_waveform.py``

In the first cycle A is already high when CLK rises, so NOD falls in the evaluation phase, before CLKD opens the
NAND2, and Y stays at 0. ΔCLK tracks the NOR4's t_dis, so the NOR2, whose NOD falls sooner, has a little more margin
than the NOR4 (see `Two-phase timing`_). After CLK falls the footer isolates NOD, which stays low through the hold
phase until CLKD falls and the precharge pulls it back to VDD. A falls during that precharge. In the second cycle NOD
stays high, so Y rises t_out after CLKD rises, holds through the hold phase and falls t_out after CLKD falls. A rises
again in the precharge, ready for the third cycle, which repeats the first.

Two details of the plot are easy to misread. When CLKD rises while NOD is high, NOD is pushed up to 1.47 V, about
0.27 V above VDD, through the gate overlap of MPD1 and MPD2. Both precharge pairs are off by then and the keeper is
weak, so NOD takes about a nanosecond to settle back. When CLKD falls while NOD is low, NOD is pulled to about
-0.15 V in the same way before the precharge lifts it. Y does not move in either case. With the sharper CLKD edge
of the present delay cell both steps are a little larger than with the first one, which gave 1.42 V and -0.14 V.

Timing
------

The ``doe_timing`` bench runs the extracted NOR2 and NOR4 side by side. Each gate has its own supply and its own
``lipipe_cdly``, both delay cells hang on one ``lipipe_bias``, and CLK runs at 400 MHz with 50% DTC and 50 ps
edges. Input A alternates between cycles while B stays low, so NOD falls through a single input, which is the
slowest case. Y carries 11 fF, which stands for four DOE inputs and 5 fF of wire. The figures are defined as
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
     - ``doe_nor2_tdis``
     - 50.9
     - 76.6
     - 37.5
   * - t_out, CLKD rise to Y rise (ps)
     - ``doe_nor2_tout_rise``
     - 93.3
     - 150.8
     - 61.3
   * - t_out, CLKD fall to Y fall (ps)
     - ``doe_nor2_tout_fall``
     - 80.7
     - 131.3
     - 52.4
   * - precharge, CLKD fall to NOD at 90% of VDD (ps)
     - ``doe_nor2_precharge``
     - 84.8
     - 129.9
     - 55.9
   * - keeper inverter threshold (V)
     -
     - 0.609
     - 0.553
     - 0.668

The threshold row comes from our own run of the same bench (see `Runs`_), which gave every other row of this table
to the printed digits. Against the NOR4, t_dis is about 11% shorter and the precharge 15% shorter, because NOD and
FOOT carry two input devices fewer. t_out is the NOR4's within 1.6 ps, since the output stage is the same. It is
now mostly the NAND2 and the output inverter. The present ``lipipe_cdly`` gives CLKD an edge of 29 ps from 20% to
80% in the waveform run at ``tt``, where the first delay cell's took 54 ps, and t_out came down from 103.7 to
93.3 ps rising and from 89.7 to 80.7 ps falling (``signoff run`` on commit 7aaad27 against this table). On the
schematic the keeper adds 3 to 5 ps to t_dis (a schematic study reported with commit 6b954bc and not repeated).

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
     - 68.7
     - 78.7
     - 99.4
     - 104.1
     - 119.6
     - 151.9
     - 48.6
     - 55.3
     - 68.7
   * - 80
     - 88.1
     - 98.3
     - 119.1
     - 128.4
     - 144.0
     - 176.4
     - 62.6
     - 69.5
     - 83.2
   * - 200
     - 119.9
     - 130.6
     - 152.0
     - 172.3
     - 188.5
     - 221.4
     - 83.8
     - 91.3
     - 105.6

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
     - 68.6
     - 85.3
     - 88.6
     - 101.7
     - 129.2
     - 42.4
     - 47.8
     - 59.0
   * - 80
     - 80.4
     - 88.8
     - 105.7
     - 113.8
     - 127.1
     - 154.8
     - 56.6
     - 62.4
     - 73.9
   * - 200
     - 111.2
     - 120.3
     - 137.7
     - 156.8
     - 170.8
     - 198.9
     - 76.7
     - 83.1
     - 95.1

At 80 ps and 5 fF, Y rises in 34.6 ps and falls in 27.4 ps from 20% to 80% at ``tt``, in 53.2 and 43.4 ps at
``ss``, and in 23.6 and 19.3 ps at ``ff``. The delays shown are 0.2 to 7.9% longer than in the Liberty of commit
12f6be8, which drove CLKD with a straight ramp. They moved most at 30 and 80 ps and least at 200 ps.

The script that draws the plot also prints CLKD's edges and t_out for the cycle in which Y rises, and reads the
tables at those edges and 11 fF as a timer would. The tables come within 2.9% of that simulation at all three
corners. They are slightly slow on both edges, by 2.3 to 2.9% on the rise and by 1.3 to 2.0% on the fall. The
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
     - 29.0, 29.2
     - 46.2, 46.1
     - 19.9, 20.2
   * - t_out rise, run and Liberty (ps)
     - 93.3, 96.0 (1.028)
     - 150.8, 155.2 (1.029)
     - 61.4, 62.8 (1.023)
   * - t_out fall, run and Liberty (ps)
     - 80.8, 82.5 (1.020)
     - 131.3, 133.5 (1.017)
     - 52.5, 53.1 (1.013)

The run's t_out is that of the ``doe_timing`` rows above within 0.11 ps at each corner.

Late arcs
~~~~~~~~~

Y also falls with CLKD already high, when an input rises or when CLK rises. The Liberty gives both cases as
negative-unate arcs with a ``when`` condition, so a timer sees them and times a path through the gate. The input
arc is a late input that the gate still evaluates. It rises while the output is open, and Y, which had risen, falls
again. The CLK arc covers a CLKD that is still high when CLK rises again with an input high. It is run with A
high alone, since the two inputs are equal devices. The CLKD-exists row of
the two-phase timing excludes that in a correctly clocked block, but the arc keeps the case visible to a timer.

.. list-table:: Late arcs at 80 ps and 5 fF, committed Liberty of commit a30c7f8
   :header-rows: 1

   * - Arc
     - Condition
     - ``tt`` (ps)
     - ``ss`` (ps)
     - ``ff`` (ps)
   * - A rise to Y fall
     - ``CLK&CLKD&!B``
     - 148.6
     - 221.5
     - 105.7
   * - B rise to Y fall
     - ``CLK&CLKD&!A``
     - 149.1
     - 222.3
     - 106.0
   * - CLK rise to Y fall
     - ``CLKD&(A|B)``
     - 141.1
     - 216.8
     - 96.5

Y falls in 28.7 to 28.8 ps at ``tt``, 46.6 to 46.7 ps at ``ss`` and 19.6 to 19.8 ps at ``ff`` on every late arc
at that point.

Input constraints
~~~~~~~~~~~~~~~~~

Each input has four checks, two for a falling input and two for a rising one, with the usual Liberty signs. A setup
is how long before the clock edge the input edge must come, and a hold is how long after the clock edge the input
edge may come at the earliest, both from 50% to 50%. A negative value moves the limit to the other side of the
clock edge. The checks, their pass criteria and the ``doe_setup`` bench that shows them on the extracted NOR4 are
set out in the ``lipipe_doenor4_1`` datasheet, section Input constraints. The NOR2's own figures follow.

.. list-table:: Middle entries, 80 ps on the clock and on the input (ps), committed Liberty of commit a30c7f8
   :header-rows: 1

   * - Check
     - Liberty
     - A, ``tt``
     - B, ``tt``
     - A, ``ss``
     - B, ``ss``
     - A, ``ff``
     - B, ``ff``
   * - setup of a falling input against the rise of CLK
     - ``setup_rising``, ``fall_constraint``
     - -71.7
     - -70.5
     - -93.4
     - -92.6
     - -53.1
     - -52.0
   * - hold of a falling input against the rise of CLK
     - ``hold_rising``, ``fall_constraint``
     - 126.1
     - 125.9
     - 172.3
     - 172.0
     - 97.4
     - 96.3
   * - hold of a rising input against the fall of CLK
     - ``hold_falling``, ``rise_constraint``
     - -87.4
     - -87.1
     - -118.3
     - -120.3
     - -62.4
     - -63.1
   * - setup of a rising input against the rise of CLKD
     - ``setup_rising``, ``rise_constraint``
     - -1.9
     - -2.2
     - -11.3
     - -10.1
     - 3.4
     - 2.2

For example, at ``tt`` with 80 ps edges A may fall as late as 72 ps after CLK rises and the gate still gives a 1
in time, while for a 0 it must stay high until 126 ps after CLK rises. An input for the next cycle may rise up to
87 ps before CLK falls, and an input that rises while CLK is high must rise by 1.9 ps after CLKD rises, or Y starts
to rise before NOD has fallen. At ``ff`` it must rise 3.4 ps before CLKD does. The checks against CLK take CLKD
from the gate's own ``lipipe_cdly``, so they hold for the present ΔCLK. With the first delay cell the setup of A
was -86.8 ps at ``tt``.

A is run over the whole grid of 10, 80 and 500 ps on the clock by the same three on the input, with a bisection
that stops at 2 ps. B runs the middle point only and takes A's table moved by its difference there, which the
characteriser refuses beyond 20 ps. The differences are 2.0 ps at most (the hold against the fall of CLK at ``ss``),
about the search's resolution.

.. list-table:: Setup of a falling A against the rise of CLK at ``tt`` (ps), committed Liberty of commit a30c7f8
   :header-rows: 1

   * - CLK transition (ps)
     - A transition 10 ps
     - A transition 80 ps
     - A transition 500 ps
   * - 10
     - -28.6
     - -51.1
     - -96.1
   * - 80
     - -51.1
     - -71.7
     - -113.0
   * - 500
     - -103.6
     - -122.4
     - -163.6

The rising input's hold is related to the fall of CLK and not of CLKD, because the footer isolates NOD in the hold
phase. An input that rises after CLK has fallen only shares NOD's charge with FOOT, and Y stays right however close
to the fall of CLKD it comes. The ``doe_setup`` bench shows this for the NOR4 only. With the first delay cell and
the Liberty of commit 2643dd4, we ran all four checks of A at the middle point at ``tt`` a second time in plain
decks, 3 ps either side of each entry (see `Runs`_). In each, A on the safe side passed and A on the other side
failed. That run was not repeated with the present cell, and no test runs the NOR2's checks.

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
     - 1.67
     - 1.58
     - 1.80
   * - CLKD fall, Y falls
     - hold phase, inputs low
     - 12.26
     - 9.85
     - 15.30
   * - CLKD rise, Y stays low
     - evaluation, A high, CLKD's own energy
     - -2.75
     - -2.18
     - -3.41
   * - CLKD fall, Y stays low
     - precharge of NOD from 0, CLKD's own energy
     - 20.91
     - 16.59
     - 26.14
   * - CLK rise
     - evaluation starts, inputs low
     - -3.13
     - -2.36
     - -4.01
   * - CLK fall
     - hold phase starts, inputs low
     - 2.75
     - 2.08
     - 3.59
   * - A rise
     - precharge
     - 1.45
     - 1.17
     - 1.85
   * - A fall
     - precharge
     - 0.53
     - 0.42
     - 0.65

Over the whole grid the energy of Y's arcs runs from 1.43 to 2.33 fJ rising and from 12.07 to 13.35 fJ falling at
``tt``, from 1.29 to 2.02 fJ and 9.61 to 10.34 fJ at ``ss``, and from 1.63 to 4.92 fJ and 15.03 to 19.38 fJ at
``ff``. At ``ff`` the highest figures all lie in the row of 500 ps CLKD edges, as in the NOR4. B takes 1.35 fJ
rising and 0.66 fJ falling at ``tt``. CLK's rising energy is negative. As CLK rises, MPC1 and MPC2 turn off, and we
read the figure as the charge that CLK pushes through their gates flowing back into VDD. Over a cycle the two CLK
edges nearly cancel, at -0.37 fJ at ``tt``. A rising input costs less than in the NOR4, whose FOOT carries two
input devices more.

CLKD's own energy covers the cycle that evaluates 0, where Y does not move and no arc of Y can hold it. Its deck
keeps A high through evaluation, so NOD is at 0 when CLKD falls, and the precharge then draws NOD's whole charge
from the supply. As a hand check, our run of the ``doe_timing`` bench (see `Runs`_) measured 12.05 fF of charge
over NOD's swing at ``tt``, and 12.05 fF · (1.2 V)² is 17.4 fJ against the table's 20.91 fJ. At ``ss`` its
11.74 fF give 13.7 fJ against 16.59 fJ. The tables are about 21% higher. We take part of that to be the keeper
inverter and the NAND2 switching as NOD rises, and part to be the bench's window, which since commit 12f6be8 opens
only when CLKD crosses half the supply. We have not separated the two. With the first delay cell and the bench's
first window the figures were 13.9 and 13.4 fF, and the tables were 4 to 6% higher (our run on the netlists of
commit 7aaad27).

CLKD's own energy holds only while an input is high (``when`` on any input), which is when NOD has fallen, so a
power tool does not add it to the energy of Y's arcs on an edge that moves Y. The condition is read at the edge,
so an input that rises in the hold phase of a cycle that evaluated 1 still makes a tool count about 21 fJ at
``tt`` for that cycle's CLKD fall, where NOD is in fact high. *DOE NOR4 against sg13g2_nor4_1* gives whole cycles
of the NOR4 only.

The waveform run checks the CLKD energies of the cycle in which Y rises. As the ``lipipe_doenor4_1`` datasheet
explains, the plot script's windows now take in the CLK edge, so we set the run beside the sum of the CLK and CLKD
tables at the run's edges and 11 fF. At ``tt`` the supply gave -1.08 fJ over the rise, after the 15.8 fJ of the
load's C · V², and 15.28 fJ over the fall, where the tables give -3.12 + 2.03 = -1.09 fJ and 2.75 + 12.59 =
15.34 fJ. At ``ff`` the run gave -1.80 and 19.10 fJ, and the tables -1.79 and 19.18 fJ. At ``ss`` the windows hold
only part of CLK's edge, and the run's -0.38 and 11.68 fJ lie 0.16 and 0.47 fJ from the sums of -0.54 and
12.15 fJ. With the first delay cell the fall of CLKD in the cycles that evaluate 0 drew 20.80 fJ at ``tt``,
against 20.96 fJ from CLKD's own table, and its rise gave -2.55 fJ against -2.73 fJ (our run on the netlists of
commit 7aaad27 and the Liberty of commit 2643dd4). That check was not repeated.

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
     - 255.7
     - 889.6
     - 571.7
   * - precharge, inputs high
     - 280.6
     - 1055.2
     - 576.7
   * - evaluation, inputs low
     - 295.9
     - 1077.5
     - 702.3
   * - evaluation, A high (NOD low)
     - 290.4
     - 1859.4
     - 688.3
   * - output open, inputs low
     - 321.5
     - 1420.3
     - 701.9
   * - output open, A high (NOD low)
     - 244.2
     - 1160.7
     - 720.2
   * - hold, inputs low
     - 281.3
     - 1232.4
     - 571.2
   * - cell, mean of the states
     - 281.4
     - 1242.1
     - 647.5

The ``ff`` column lies below the ``ss`` column because the fast corner runs at -40 C and the slow one at 125 C. The
two states with NOD low leak exactly as much as in ``lipipe_doenor4_1`` at every corner. With NOD and FOOT both at
ground the inputs that stay low see no drain voltage, and the rest of the gate is the same in both cells.

Precharge pulse
---------------

The series pairs keep NOD from rising between the fall of CLK and the fall of CLKD, so a gate that evaluated to 0
sends no pulse on Y into the next stage while that stage evaluates. The ``pulse`` and ``pulse_single`` benches run
the NOR4 only, and this datasheet takes their figures from ``lipipe_doenor4_1``. The NOR2 has the same precharge
pairs, keeper, NAND2 and output inverter, so the same mechanism holds, but its own pulse was not simulated.

.. list-table:: Highest Y of the NOR4 after evaluating 0 (``signoff run`` on commit 12f6be8)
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

y_peak_v is the highest Y between the fall of CLK and the next rise of CLKD, and y_peak_cycle_v the highest Y over
whole cycles. The locked row ``doe_precharge_pulse`` bounds y_peak_v between -0.1 and 0.12 V. The series pairs meet
it with Y near 1 mV at all three corners. With the present delay cell a single precharge device would meet it too.
ΔCLK is now close to t_dis, so the pulse that the series pairs exist to stop is short and small, under 0.1 V at
every corner. With the first delay cell, whose ΔCLK was about 300 ps, the same variant sent a full-swing pulse of
1.246 V at ``tt`` (``signoff run`` on commit 7aaad27). What the series pairs now buy is a pulse near 1 mV instead
of near 0.1 V, and the hold phase on which the gate's Liberty statetable, Verilog model and input checks rest. The
``lipipe_doenor4_1`` datasheet gives the benches and the pulse's width.

Keeper
------

The keeper must hold a high NOD while the clock stops high with every input at a DC noise level of 0.2 V, which is
the stress of finding R1. KPDN is the keeper's W/L over that of the pull-down path, the footer in series with the two
inputs in parallel, at the minimum length (nanopipeline thesis, section 2.2.1). ``benches/doe_kpdn.py`` reads it from
the CDL. The keeper is the NOR4's, so KPDN is higher here because the pull-down path is narrower. The ``doe_hold``
bench precharges the gate, raises CLK and, 0.5 ns later, CLKD, holds both high for 1 µs with 10 fF on Y, and prints
how far NOD and Y fall below VDD. The rows allow 0.12 V.

.. list-table:: Keeper strength and droop after 1 µs (``signoff run`` on commit 12f6be8)
   :header-rows: 1

   * - Figure
     - ``tt`` 25 C
     - ``tt`` 125 C
     - ``ss`` 25 C
     - ``ss`` 125 C
     - ``ff`` 25 C
     - ``ff`` 125 C
   * - KPDN (``doe_kpdn_nor2``)
     - 0.0527
     - 0.0527
     - 0.0527
     - 0.0527
     - 0.0527
     - 0.0527
   * - NOD droop, mV (``doe_keeper_hold_nor2_nod``)
     - 0.38
     - 7.2
     - 0.027
     - 1.3
     - 1.7
     - 25.5
   * - Y droop, mV (``doe_keeper_hold_nor2_y``)
     - 0.031
     - 0.022
     - 0.26
     - 0.18
     - 0.041
     - 0.049

The hold rows run at ``ff`` as well, since the fast corner joined the configuration (findings R8 and D6). Finding
D6 places the keeper's worst case at ``ff`` with 125 C, where the pull-down network leaks most, and there NOD fell
by 25.5 mV and Y by 0.05 mV, well within the 0.12 V of the rows and half the NOR4's droop. Before the fast corner
joined, a hand run of the same deck at ``ff`` 1.32 V 125 C had given 25.5 mV on the extracted netlist and 25.6 mV
on the schematic (our run on the netlists of commit 7aaad27).

The bench has a weakness at ``ss`` 25 C. In a schematic study of the NOR4 with the keeper removed (reported with
commit 6b954bc), NOD collapsed within 1 µs at ``tt`` 25 C, ``tt`` 125 C and ``ss`` 125 C, but not at ``ss`` 25 C,
where the slow models leak so little that the bench cannot tell a keeper from none. The NOR2 leaks through two
inputs instead of four, so we expect the same blind spot, but the NOR2 without its keeper was not run.

Hand calculation
----------------

The t_dis estimate of ``lipipe.characterise.handcalc`` is set out in the ``lipipe_doenor4_1`` datasheet. It is C ·
ΔV / I for NOD down to the keeper inverter's threshold, with I the saturation current of one input over the footer,
plus FOOT's charge over the same current and a quarter of CLK's edge. The functions take the schematic and cell as
arguments, and we evaluated them for the NOR2 with its own schematic and the wiring of its extracted netlist. The
threshold and the stack current are the NOR4's, since MPI, MNI, MNA and MNF have the same sizes.

.. list-table:: Inputs of the hand calculation, extracted NOR2 (our run, see `Runs`_)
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
     - 2.83
     - 2.73
     - 2.95
   * - NOD, drain junctions at zero bias (fF)
     - 1.57
     - 1.69
     - 1.44
   * - NOD, wiring (fF)
     - 2.06
     - 2.06
     - 2.06
   * - NOD, total (fF)
     - 11.23
     - 11.06
     - 11.42
   * - FOOT, total of overlaps, junctions and wiring (fF)
     - 3.32
     - 3.36
     - 3.28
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

.. list-table:: t_dis from the hand calculation against ngspice (our run, see `Runs`_)
   :header-rows: 1

   * - Part
     - ``tt`` (ps)
     - ``ss`` (ps)
     - ``ff`` (ps)
   * - C · ΔV / I for NOD
     - 32.2
     - 52.3
     - 22.3
   * - FOOT's charge over I
     - 9.7
     - 15.6
     - 6.8
   * - quarter of the CLK edge
     - 12.5
     - 12.5
     - 12.5
   * - estimate
     - 54.4
     - 80.4
     - 41.6
   * - simulated t_dis
     - 50.9
     - 76.6
     - 37.5
   * - C · ΔV / I over simulated
     - 0.63
     - 0.68
     - 0.59
   * - estimate over simulated
     - 1.07
     - 1.05
     - 1.11

The plain C · ΔV / I gives about two thirds of the simulated t_dis here as for the NOR4, and the two added terms
bring the estimate within 11%. The charge that the precharge draws over NOD's swing was 12.05 fF at ``tt``,
11.74 fF at ``ss`` and 12.51 fF at ``ff`` in the same bench, whose window since commit 12f6be8 is the time the
gate's CLKD is low, and the model puts it at 13.21, 12.97 and 13.51 fF (1.10, 1.10 and 1.08). The test in
``tests/test_handcalc.py`` covers the NOR4 at ``tt`` only, so these NOR2 figures are single evaluations and not
tested.

Two-phase timing
----------------

With the present ``lipipe_cdly``, ΔCLK is 84.2 ps rising and 88.6 ps falling at ``tt``, 134.2 and 136.0 ps at
``ss``, and 58.0 and 60.2 ps at ``ff`` (rows ``dclk_rise_points`` and ``dclk_fall_points`` at each corner's own point, of the
same run). That is 1.5 to 1.8 times the NOR2's t_dis. The reference of ``lipipe_bias`` is a
copy of the DOE footer and one input, and the margin rows of the ``lipipe_cdly`` datasheet bound ΔCLK over the
NOR4's t_dis. A NOR2 on the same cells has that margin and the 11% by which its own discharge is shorter. The
first delay cell gave 301.0 and 294.5 ps at ``tt``, 5.7 to 6.7 times the NOR2's t_dis, which was finding D1.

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
     - 50.9 < 88.6, leaving 37.7 for the margin
     - 76.6 < 136.0, leaving 59.3 for the margin
     - 37.5 < 60.2, leaving 22.7 for the margin
   * - output ready
     - ΔCLK rise + t_out rise < T/2
     - 84.2 + 93.3 = 177.5 < 1250
     - 134.2 + 150.8 = 285.0 < 1250
     - 58.0 + 61.3 = 119.3 < 1250
   * - precharge
     - ΔCLK fall + precharge < (1 - DTC) · T
     - 88.6 + 84.8 = 173.4 < 1250
     - 136.0 + 129.9 = 265.9 < 1250
     - 60.2 + 55.9 = 116.1 < 1250

Every row holds at 400 MHz. Counting the t_out fall that extends the input, as the architecture does, the capture
margin grows to 118.4 ps at ``tt``, 190.6 ps at ``ss`` and 75.1 ps at ``ff``. Unlike the NOR4, the NOR2's
output-ready row is the longer of the two at every corner, since its precharge is 15% shorter. Both rows stay below
the NOR4's, so in this estimate a chain of NOR2 is at least as fast as the NOR4 of the rate rows in the
``lipipe_cdly`` datasheet. These are bounds from two rows and not a simulated chain. The rate sweep, which is not
written yet, will measure the chain's highest rate.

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
     - ``cells/lipipe_doenor2_1.cdl``
     - reference for LVS, KPDN and the hand calculation
   * - LEF
     - ``lef/lipipe_doenor2_1.lef``
     - pins on Metal1 over Metal2 tracks, with CLKD's second landing, the antenna gate areas of the inputs and
       clocks and the diffusion area of Y. Passed the LEF check of ``signoff run`` on commit 12f6be8.
   * - Verilog behaviour
     - ``verilog/lipipe_doenor2_1.v``
     - a primitive for NOD that keeps the hold phase, then the NAND2 and the inverter. Passed the logic check of
       ``signoff run`` on commit 12f6be8, whose vectors step CLK and CLKD through evaluation, hold and precharge
       (finding R7). The fault check of the same run passed, so the logic check catches the planted fault that
       keeps Y through precharge in this model.
   * - Liberty
     - ``lib/lipipe_ff.lib``, ``lib/lipipe_tt.lib``, ``lib/lipipe_ss.lib``, written by ``make lib``
     - edge arcs from CLKD, late arcs, pin capacitances, energies, leakage of seven states, the statetable of
       NOD and four checks on each input. Passed the Liberty check of ``signoff run`` on commit 12f6be8. Its arcs
       check failed only on the delay cell's leakage, a tool limit listed in ``signoff/pending``, and did not
       simulate the late arcs, the energy of A or the input checks of the DOE gates.
   * - Verilog timing
     - ``specify`` block of ``verilog/lipipe_doenor2_1.v``
     - ``(CLKD => Y)``, the late arcs, and for each input ``$setuphold`` against the rise of CLK, ``$hold``
       against its fall and ``$setup`` against the rise of CLKD. The values are the middle entries of the tables,
       written as ``ff:tt:ss``. Negative limits in ``$hold`` and ``$setup`` are outside the Verilog standard, and
       Icarus Verilog ignores timing checks, so a simulation there flags no violation.
   * - comparison with ``sg13g2_nor4_1``
     - *DOE NOR4 against sg13g2_nor4_1*
     - covers the NOR4 only
   * - waveform plot
     - ``doc/plots/doe_waveform.py``
     - generated SVG beside this datasheet, from the extracted netlists of commit 12f6be8 at ``tt``

Not run
-------

* Input constraints in plain decks. The runs of A at ``tt`` were made with the first delay cell and not repeated,
  no test covers the NOR2's checks, and the ``doe_setup`` bench runs the NOR4 only.
* Waveforms at ``ss`` and ``ff``. The plot is drawn at ``tt`` only. At ``ss`` and ``ff`` the script ran for the
  comparisons of t_out and energy with the Liberty, and its plots were not kept.
* CLKD's own energy against a waveform run. The plot script's windows now take in the CLK edge, and no table holds
  a CLK edge with an input high (see `Energy`_).
* Rate sweep. The chain's highest rate and the DTC and skew windows have not been simulated.
* Keeper at ``ss`` 25 C. The NOR4's bench cannot tell a keeper from none there, and the NOR2 without its keeper
  was not run (see `Keeper`_).
* Precharge pulse. The ``pulse`` benches run the NOR4 only.
* Comparison with a kit gate. *DOE NOR4 against sg13g2_nor4_1* covers the NOR4 only.

Runs
----

Unless a table says otherwise, the figures come from ``signoff run signoff/lipipe.toml`` on commit 12f6be8, with
checks at ``tt`` (1.2 V, 25 C), ``ss`` (1.08 V, 125 C) and ``ff`` (1.32 V, -40 C), the hold rows at 25 and 125 C,
on the netlists that ``signoff extract`` wrote. Its verdict was open on the arcs and spec checks, each failure
listed in ``signoff/pending``, and every row in this datasheet that has a limit was met.

A second ``signoff run`` on commit 6b41a41, on the cells with the bias pins of commit c96e00e and the Liberty of
commit a30c7f8, simulated the arcs with the kit driver's edge of ``[models]`` and gave the same verdict. Its spec
rows agreed with those of commit 12f6be8 within 0.2%, but for the NOR4's setup rows, which read the new Liberty,
and the microvolts of ``doe_input_late_y``.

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
  ``test_nor4_discharge_against_ngspice`` calls them, with the NOR2's schematic, cell name and extracted netlist in
  place of the NOR4's. The bench reproduced every ``doe_timing`` row of the sign-off run to the printed digits.

Runs of the first delay cell that were not repeated used the netlists of commit 7aaad27 and the Liberty of commit
2643dd4.

* CLKD's own energy in the waveform run. A script read the waveforms that the plot script wrote at each corner and
  integrated each gate's supply current over the CLKD edges of cycles 3 and 5, where A is high. It used the plot
  script's windows, with the fall window ending 50 ps before A falls.
* Input constraints. A plain deck of the extracted NOR2 at ``tt``, with one ``lipipe_bias`` and ``lipipe_cdly``
  for each copy of the gate, 5 fF on Y and 133 ps ramps (80 ps from 20% to 80%), placed A 3 ps either side of the
  middle entry of each of the four checks. The setup against CLK was judged against a copy with A low, and for
  the setup against CLKD, CLKD came from a ramp 1 ns after CLK. The lowest Y before CLKD falls was judged up to
  280 ps after CLK falls, since CLKD fell 301 ps after it.
* Fast corner. The ``doe_hold`` deck that ``signoff sim signoff/lipipe.toml doe_hold --corner tt`` wrote for
  125 C, in a copy of the tree, with its MOS libraries changed to ``mos_ff`` and VDD to 1.32 V, run with
  ``ngspice -b`` on the extracted cells and, from the ``--schematic`` run, on the schematic cells.
