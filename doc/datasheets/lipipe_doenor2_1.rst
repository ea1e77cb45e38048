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
sets where the static section starts. NOD runs on Metal1 over both bands of the bank and then on the
low track to the NAND, and CLKD runs on the high track. The only Metal2 in the cell is two short columns, one joining
the NMOS and PMOS halves of NOD and one those of KB. Every signal pin covers a vertical Metal2 track. The extracted
netlist carries 6.3 fF of wiring capacitance in all.

Ports
-----

The gate areas are those that the LEF gives for the antenna check. Each equals the summed W · L of the devices that
the pin drives, for example 1.48 · 0.13 + 2 · 1.12 · 0.13 = 0.4836 µm² for CLK.

.. list-table:: Ports (areas from the LEF of commit 7aaad27)
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Antenna area (µm²)
   * - A, B
     - input
     - logic inputs. They may change while CLK is low, and a high input must stay high from the rise of CLK for
       t_dis and a margin (see `Two-phase timing`_).
     - gate 0.0962 each
   * - CLK
     - input
     - stage clock, on the footer and on MPC1 and MPC2
     - gate 0.4836
   * - CLKD
     - input
     - CLK delayed by the stage's own ``lipipe_cdly``, on MPD1, MPD2 and the NAND2
     - gate 0.533
   * - Y
     - output
     - NOD · CLKD, low in precharge
     - diffusion 0.8835
   * - VDD
     - supply
     - 1.2 V at ``tt``, 1.08 V at ``ss``
     -
   * - VSS
     - ground
     -
     -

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

.. list-table:: Timing of the extracted gate (``signoff run`` on commit 7aaad27)
   :header-rows: 1

   * - Figure
     - Spec row
     - ``tt``
     - ``ss``
   * - t_dis (ps)
     - ``doe_nor2_tdis``
     - 51.4
     - 77.7
   * - t_out, CLKD rise to Y rise (ps)
     - ``doe_nor2_tout_rise``
     - 103.7
     - 169.4
   * - t_out, CLKD fall to Y fall (ps)
     - ``doe_nor2_tout_fall``
     - 89.7
     - 147.4
   * - precharge, CLKD fall to NOD at 90% of VDD (ps)
     - ``doe_nor2_precharge``
     - 93.8
     - 145.7
   * - keeper inverter threshold (V)
     -
     - 0.609
     - 0.553

The threshold row comes from our own run of the same bench (see `Runs`_), which gave every other row of this table
to the printed digits. Against the NOR4, t_dis is about 10% shorter and the precharge 13 to 14% shorter, because
NOD and FOOT carry two input devices fewer. t_out is the NOR4's within 1.2 ps, since the output stage is the same.
It is large mainly because the CLKD edge of ``lipipe_cdly`` is slow. On the schematic at ``tt`` that edge takes
about 56 ps from 20% to 80% into about 10 fF of gate, and the keeper adds 3 to 5 ps to t_dis.

Precharge pulse
---------------

The series pairs keep NOD from rising between the fall of CLK and the fall of CLKD, so a gate that evaluated to 0
sends no pulse on Y into the next stage while that stage evaluates. The ``pulse`` and ``pulse_single`` benches run
the NOR4 only, and this datasheet takes their figures from ``lipipe_doenor4_1``. The NOR2 has the same precharge
pairs, keeper, NAND2 and output inverter, so the same mechanism holds, but its own pulse was not simulated.

.. list-table:: Highest Y of the NOR4 after evaluating 0 (``signoff run`` on commit 7aaad27)
   :header-rows: 1

   * - Precharge
     - Netlist of the gate
     - y_peak_v, ``tt``
     - y_peak_v, ``ss``
     - y_peak_cycle_v, ``tt``
     - y_peak_cycle_v, ``ss``
   * - two series pairs on CLK and CLKD
     - extracted
     - 0.65 mV
     - 0.49 mV
     - 0.65 mV
     - 0.49 mV
   * - one 2.24 µm PMOS on CLK
     - schematic variant
     - 1.246 V
     - 1.121 V
     - 1.246 V
     - 1.121 V

y_peak_v is the highest Y between the fall of CLK and the next rise of CLKD, and y_peak_cycle_v the highest Y over
whole cycles. The locked row ``doe_precharge_pulse`` bounds y_peak_v between -0.1 and 0.12 V. The series pairs meet
it with Y below 1 mV, and a single precharge device would miss it by a full-swing pulse. The ``lipipe_doenor4_1``
datasheet gives the benches and the pulse's width.

Keeper
------

The keeper must hold a high NOD while the clock stops high with every input at a DC noise level of 0.2 V, which is
the stress of finding R1. KPDN is the keeper's W/L over that of the pull-down path, the footer in series with the two
inputs in parallel, at the minimum length (nanopipeline thesis, section 2.2.1). ``benches/doe_kpdn.py`` reads it from
the CDL. The keeper is the NOR4's, so KPDN is higher here because the pull-down path is narrower. The ``doe_hold``
bench precharges the gate, raises CLK and, 0.5 ns later, CLKD, holds both high for 1 µs with 10 fF on Y, and prints
how far NOD and Y fall below VDD. The rows allow 0.12 V.

.. list-table:: Keeper strength and droop after 1 µs (``signoff run`` on commit 7aaad27)
   :header-rows: 1

   * - Figure
     - ``tt`` 25 C
     - ``tt`` 125 C
     - ``ss`` 25 C
     - ``ss`` 125 C
   * - KPDN (``doe_kpdn_nor2``)
     - 0.0527
     - 0.0527
     - 0.0527
     - 0.0527
   * - NOD droop, mV (``doe_keeper_hold_nor2_nod``)
     - 0.38
     - 7.2
     - 0.027
     - 1.3
   * - Y droop, mV (``doe_keeper_hold_nor2_y``)
     - 0.030
     - 0.021
     - 0.26
     - 0.18

The fast corner was not simulated in sign-off. The configured corners are ``tt`` and ``ss`` (finding R8), while
finding D6 places the keeper's worst case at ``ff`` with 125 C, where the pull-down network leaks most. The hold rows
at ``ff`` wait for the fast corner to join the corners, and a pending row keeps them open until then. We ran the
hold deck outside the sign-off at ``ff`` 1.32 V 125 C (see `Runs`_). NOD fell by 25.6 mV on the schematic and by 25.5 mV on the
extracted netlist, and Y by less than 0.1 mV, well within the 0.12 V of the rows.

The bench has a weakness at ``ss`` 25 C. In a schematic study of the NOR4 with the keeper removed, NOD collapsed
within 1 µs at ``tt`` 25 C, ``tt`` 125 C and ``ss`` 125 C, but not at ``ss`` 25 C, where the slow models leak so
little that the bench cannot tell a keeper from none. The NOR2 leaks through two inputs instead of four, so we
expect the same blind spot, but the NOR2 without its keeper was not run.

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
   * - NOD, gates of MPI, MNI, MPN2, MNN2 (fF)
     - 4.77
     - 4.58
   * - NOD, overlaps (fF)
     - 2.84
     - 2.73
   * - NOD, drain junctions at zero bias (fF)
     - 1.57
     - 1.69
   * - NOD, wiring (fF)
     - 2.05
     - 2.05
   * - NOD, total (fF)
     - 11.22
     - 11.05
   * - FOOT, total of overlaps, junctions and wiring (fF)
     - 3.32
     - 3.36
   * - keeper inverter threshold (V)
     - 0.609
     - 0.553
   * - stack current, MNA over MNF (µA)
     - 206
     - 112
   * - FOOT after the precharge, and while the stack conducts (V)
     - 0.715, 0.114
     - 0.613, 0.096

.. list-table:: t_dis from the hand calculation against ngspice (our run, see `Runs`_)
   :header-rows: 1

   * - Part
     - ``tt`` (ps)
     - ``ss`` (ps)
   * - C · ΔV / I for NOD
     - 32.2
     - 52.3
   * - FOOT's charge over I
     - 9.7
     - 15.6
   * - quarter of the CLK edge
     - 12.5
     - 12.5
   * - estimate
     - 54.4
     - 80.3
   * - simulated t_dis
     - 51.4
     - 77.7
   * - C · ΔV / I over simulated
     - 0.63
     - 0.67
   * - estimate over simulated
     - 1.06
     - 1.03

The plain C · ΔV / I gives about two thirds of the simulated t_dis here as for the NOR4, and the two added terms
bring the estimate within 6%. The charge that the precharge draws over NOD's swing was 13.9 fF at ``tt`` and
13.4 fF at ``ss`` in the same bench, and the model puts it at 13.2 and 13.0 fF (0.95 and 0.97). The test in
``tests/test_handcalc.py`` covers the NOR4 at ``tt`` only, so these NOR2 figures are single evaluations and not
tested.

Two-phase timing
----------------

With the present ``lipipe_cdly``, ΔCLK is 301.0 ps rising and 294.5 ps falling at ``tt``, and 523.5 ps and
499.2 ps at ``ss`` (rows ``dclk_rise_tt``, ``dclk_fall_tt``, ``dclk_rise_ss`` and ``dclk_fall_ss`` of the same
run). That is 5.7 to 6.7 times the NOR2's t_dis. The gate alone would allow ΔCLK near t_dis plus a margin, and the
rest of ΔCLK is time that every half period pays. This is finding D1. The lower bounds of the ΔCLK rows, which the
``lipipe_cdly`` datasheet describes, still rest on a schematic estimate made before the gate was drawn, and they are
set again with ΔCLK tracking.

As a worked example, take the thesis experiment at 400 MHz, 50% DTC and no skew, so T/2 is 1250 ps. The next stage
sees this stage's Y until CLKD falls, so the capture row takes the falling ΔCLK. Y rises a rising ΔCLK and t_out
after CLK, so the output-ready row takes the rising one. We add the precharge window, which the architecture pairs
with output ready.

.. list-table:: Conditions at 400 MHz, 50% DTC, no skew (``signoff run`` on commit 7aaad27)
   :header-rows: 1

   * - Condition
     - Expression with s = 0
     - ``tt`` (ps)
     - ``ss`` (ps)
   * - capture
     - t_dis + margin < ΔCLK fall
     - 51.4 < 294.5, leaving 243 for the margin
     - 77.7 < 499.2, leaving 421 for the margin
   * - output ready
     - ΔCLK rise + t_out rise < T/2
     - 301.0 + 103.7 = 404.7 < 1250
     - 523.5 + 169.4 = 692.9 < 1250
   * - precharge
     - ΔCLK fall + precharge < (1 - DTC) · T
     - 294.5 + 93.8 = 388.3 < 1250
     - 499.2 + 145.7 = 644.9 < 1250

Every row holds with hundreds of picoseconds to spare. Counting the t_out fall that extends the input, as the
architecture does, the capture margin grows to 333 ps at ``tt`` and 569 ps at ``ss``. Solved for the period, output
ready and precharge ask for T/2 of at least 405 ps at ``tt`` and 693 ps at ``ss``, about 1.24 GHz and 0.72 GHz.
With ΔCLK cut to t_dis and no margin yet, the same two rows would ask for 155 ps and 247 ps, about 3.2 GHz and
2.0 GHz, and each picosecond of margin added to ΔCLK adds two to the period. These are bounds from two rows and not
a simulated chain. The rate sweep, which is not written yet, will measure the chain's highest rate.

Views
-----

.. list-table:: Views
   :header-rows: 1

   * - View
     - Where
     - State
   * - layout
     - ``build/gds``, written by ``python -m lipipe gds``
     - passed the DRC, abutment, LVS and pex checks of ``signoff run`` on commit 7aaad27. GDS is built and never
       committed.
   * - schematic
     - ``cells/lipipe_doenor2_1.cdl``
     - reference for LVS, KPDN and the hand calculation
   * - LEF
     - ``lef/lipipe_doenor2_1.lef``
     - pins on Metal1 over Metal2 tracks, with the antenna gate areas of the inputs and clocks and the diffusion
       area of Y. Passed the LEF check.
   * - Verilog behaviour
     - ``verilog/lipipe_doenor2_1.v``
     - a primitive for NOD that keeps the hold phase, then the NAND2 and the inverter, without delays. Passed the
       logic check, whose vectors step CLK and CLKD through evaluation, hold and precharge (finding R7).
   * - Liberty
     - pending
     - comes with the next issue
   * - Verilog timing
     - pending
     - comes with the Liberty views
   * - comparison with ``sg13g2_nor4_1``
     - pending
     - comes with the next issue

Runs
----

Unless a table says otherwise, the figures come from ``signoff run signoff/lipipe.toml`` on commit 7aaad27, all
checks at ``tt`` (1.2 V, 25 C) and ``ss`` (1.08 V, 125 C, with the hold rows also at 25 C) on the netlists that
``signoff extract`` wrote. Its verdict was open on the Liberty, arcs and spec checks, and every row in this
datasheet that has a limit was met.

Our own runs used the same extracted netlists with one ngspice thread each.

* Timing and hand calculation. ``benches/doe_timing.sp`` with the header that ``tests/test_handcalc.py`` gives it,
  at ``tt`` and ``ss``, and the functions of ``lipipe.characterise.handcalc`` called as
  ``test_nor4_discharge_against_ngspice`` calls them, with the NOR2's schematic, cell name and extracted netlist in
  place of the NOR4's. The bench reproduced every ``doe_timing`` row of the sign-off run to the printed digits.
* Fast corner. The ``doe_hold`` deck that ``signoff sim signoff/lipipe.toml doe_hold --corner tt`` wrote for
  125 C, in a copy of the tree, with its MOS libraries changed to ``mos_ff`` and VDD to 1.32 V, run with
  ``ngspice -b`` on the extracted cells and, from the ``--schematic`` run, on the schematic cells.
