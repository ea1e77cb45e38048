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
bands of the bank and then on the low track to the NAND, and CLKD runs on the high track. The only Metal2 in the
cell is two short columns, one joining the NMOS and PMOS halves of NOD and one those of KB. Every signal pin covers a
vertical Metal2 track. The extracted netlist carries 7.5 fF of wiring capacitance in all.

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
   * - A, B, C, D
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

The ``doe_timing`` bench runs the extracted NOR4 and NOR2 side by side. Each gate has its own supply and its own
``lipipe_cdly``, both delay cells hang on one ``lipipe_bias``, and CLK runs at 400 MHz with 50% DTC and 50 ps
edges. Input A alternates between cycles while B, C and D stay low, so NOD falls through a single input, which is
the slowest case. Y carries 11 fF, which stands for four DOE inputs and 5 fF of wire. The figures are defined as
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
     - ``doe_nor4_tdis``
     - 57.2
     - 86.9
   * - t_out, CLKD rise to Y rise (ps)
     - ``doe_nor4_tout_rise``
     - 104.4
     - 170.6
   * - t_out, CLKD fall to Y fall (ps)
     - ``doe_nor4_tout_fall``
     - 89.7
     - 147.4
   * - precharge, CLKD fall to NOD at 90% of VDD (ps)
     - ``doe_nor4_precharge``
     - 109.0
     - 168.1
   * - keeper inverter threshold (V)
     -
     - 0.609
     - 0.553

The threshold row comes from our own run of the same bench (see `Runs`_), which gave every other row of this table
to the printed digits. On the schematic the keeper adds 3 to 5 ps to t_dis. t_out is large mainly because the
CLKD edge of ``lipipe_cdly`` is slow. On the schematic at ``tt`` it takes about 56 ps from 20% to 80%, and it drives
about 10 fF of gate in this cell.

Precharge pulse
---------------

With a single precharge device on CLK, NOD would start to rise when CLK falls while CLKD is still high, so a gate
that evaluated to 0 would send a pulse on Y into the next stage, which is evaluating at that moment. The series
pairs are there to prevent that pulse, and two benches measure it in both forms. The ``pulse`` bench drives the NOR4 from a ``lipipe_bias`` and a
``lipipe_cdly`` at 400 MHz and 50% DTC with A held high, so that Y evaluates to 0 in every cycle, and loads Y with
11 fF. y_peak_v is the highest Y between the fall of CLK and the next rise of CLKD, and y_peak_cycle_v the highest
Y over whole cycles, both taken over cycles 2 to 5. The ``pulse_single`` bench is the same with a schematic NOR4
whose two pairs are replaced by one 2.24 µm PMOS on CLK. Its bias and delay cell are extracted as in ``pulse``.

.. list-table:: Highest Y after evaluating 0 (``signoff run`` on commit 7aaad27)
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

The locked row ``doe_precharge_pulse`` bounds y_peak_v between -0.1 and 0.12 V. The series pairs meet it with Y
below 1 mV at both corners, and the single device would miss it by a full-swing pulse. In our own run of both decks
(see `Runs`_) the single device kept Y above half the supply for 235 ps of the 279 ps from the fall of CLK to the
fall of CLKD at ``tt``, and for 412 ps of 473 ps at ``ss``, so the pulse lasts nearly ΔCLK as expected. With the
series pairs Y never reached half the supply.

Keeper
------

The keeper must hold a high NOD while the clock stops high with every input at a DC noise level of 0.2 V, which is
the stress of finding R1. KPDN is the keeper's W/L over that of the pull-down path, the footer in series with the
four inputs in parallel, at the minimum length (nanopipeline thesis, section 2.2.1). ``benches/doe_kpdn.py`` reads
it from the CDL. The ``doe_hold`` bench precharges the gate, raises CLK and, 0.5 ns later, CLKD, holds both high for
1 µs with 10 fF on Y, and prints how far NOD and Y fall below VDD. The rows allow 0.12 V.

.. list-table:: Keeper strength and droop after 1 µs (``signoff run`` on commit 7aaad27)
   :header-rows: 1

   * - Figure
     - ``tt`` 25 C
     - ``tt`` 125 C
     - ``ss`` 25 C
     - ``ss`` 125 C
   * - KPDN (``doe_kpdn_nor4``)
     - 0.0395
     - 0.0395
     - 0.0395
     - 0.0395
   * - NOD droop, mV (``doe_keeper_hold_nod``)
     - 0.63
     - 14.4
     - 0.053
     - 2.6
   * - Y droop, mV (``doe_keeper_hold_y``)
     - 0.025
     - 0.015
     - 0.29
     - 0.20

The fast corner was not simulated in sign-off. The configured corners are ``tt`` and ``ss`` (finding R8), while
finding D6 places the keeper's worst case at ``ff`` with 125 C, where the pull-down network leaks most. The hold rows
at ``ff`` wait for the fast corner to join the corners, and a pending row keeps them open until then. We ran the
hold deck outside the sign-off at ``ff`` 1.32 V 125 C (see `Runs`_). NOD fell by 50.7 mV on the schematic and by 50.6 mV on the
extracted netlist, and Y by less than 0.1 mV. That is about 3.5 times the droop at ``tt`` 125 C, and it stays
within the 0.12 V of the rows.

The bench has a weakness at ``ss`` 25 C. In a schematic study with the keeper removed, NOD collapsed within 1 µs at
``tt`` 25 C, ``tt`` 125 C and ``ss`` 125 C, but not at ``ss`` 25 C. The slow models leak so little there that the
bench cannot tell a keeper from none, so the ``ss`` 25 C column shows only that nothing else pulls NOD down.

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
   * - NOD, gates of MPI, MNI, MPN2, MNN2 (fF)
     - 4.77
     - 4.58
   * - NOD, overlaps (fF)
     - 3.30
     - 3.17
   * - NOD, drain junctions at zero bias (fF)
     - 2.18
     - 2.35
   * - NOD, wiring (fF)
     - 2.63
     - 2.63
   * - NOD, total (fF)
     - 12.87
     - 12.74
   * - FOOT, total of overlaps, junctions and wiring (fF)
     - 4.73
     - 4.80
   * - keeper inverter threshold (V)
     - 0.609
     - 0.553
   * - stack current, MNA over MNF (µA)
     - 206
     - 112
   * - FOOT after the precharge, and while the stack conducts (V)
     - 0.715, 0.114
     - 0.613, 0.096
   * - CLK edge in the bench (ps)
     - 50
     - 50

.. list-table:: t_dis from the hand calculation against ngspice (our run, see `Runs`_)
   :header-rows: 1

   * - Part
     - ``tt`` (ps)
     - ``ss`` (ps)
   * - C · ΔV / I for NOD
     - 36.9
     - 60.2
   * - FOOT's charge over I
     - 13.8
     - 22.3
   * - quarter of the CLK edge
     - 12.5
     - 12.5
   * - estimate
     - 63.2
     - 95.0
   * - simulated t_dis
     - 57.2
     - 86.9
   * - C · ΔV / I over simulated
     - 0.65
     - 0.69
   * - estimate over simulated
     - 1.10
     - 1.09

The bench also prints the charge that the precharge draws over NOD's swing, 16.2 fF at ``tt`` and 15.7 fF at ``ss``
(row ``doe_nor4_nod_capacitance``). The same model puts it at 15.7 and 15.5 fF, NOD's load plus FOOT's share, which
is 0.97 and 0.99 of the bench's figure. ``tests/test_handcalc.py::test_nor4_discharge_against_ngspice`` runs the
bench at ``tt`` on the extracted netlists and passes when both ratios lie between 0.6 and 1.6. The ``ss`` column
comes from one evaluation of the same functions and is not tested.

Two-phase timing
----------------

The two-phase timing of the architecture takes the figures above together with ΔCLK. With the present
``lipipe_cdly``, ΔCLK is 301.0 ps rising and 294.5 ps falling at ``tt``, and 523.5 ps and 499.2 ps at ``ss``
(rows ``dclk_rise_tt``, ``dclk_fall_tt``, ``dclk_rise_ss`` and ``dclk_fall_ss`` of the same run). That is five to
six times t_dis. The gate alone would allow ΔCLK near t_dis plus a margin, and the rest of ΔCLK is time that every
half period pays. This is finding D1. The lower bounds of the ΔCLK rows, which the ``lipipe_cdly`` datasheet
describes, still rest on a schematic estimate made before the gate was drawn, and they are set again with ΔCLK
tracking.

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
     - 57.2 < 294.5, leaving 237 for the margin
     - 86.9 < 499.2, leaving 412 for the margin
   * - output ready
     - ΔCLK rise + t_out rise < T/2
     - 301.0 + 104.4 = 405.4 < 1250
     - 523.5 + 170.6 = 694.1 < 1250
   * - precharge
     - ΔCLK fall + precharge < (1 - DTC) · T
     - 294.5 + 109.0 = 403.5 < 1250
     - 499.2 + 168.1 = 667.3 < 1250

Every row holds with hundreds of picoseconds to spare. Counting the t_out fall that extends the input, as the
architecture does, the capture margin grows to 327 ps at ``tt`` and 560 ps at ``ss``. Solved for the period, output
ready and precharge ask for T/2 of at least 405 ps at ``tt`` and 694 ps at ``ss``, about 1.23 GHz and 0.72 GHz.
With ΔCLK cut to t_dis and no margin yet, the same two rows would ask for 166 ps and 258 ps, about 3.0 GHz and
1.9 GHz, and each picosecond of margin added to ΔCLK adds two to the period. These are bounds from two rows and not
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
     - ``cells/lipipe_doenor4_1.cdl``
     - reference for LVS, KPDN and the hand calculation
   * - LEF
     - ``lef/lipipe_doenor4_1.lef``
     - pins on Metal1 over Metal2 tracks, with the antenna gate areas of the inputs and clocks and the diffusion
       area of Y. Passed the LEF check.
   * - Verilog behaviour
     - ``verilog/lipipe_doenor4_1.v``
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
  ``test_nor4_discharge_against_ngspice`` calls them. The bench reproduced every ``doe_timing`` row of the sign-off
  run to the printed digits. ``pytest tests/test_handcalc.py -k nor4`` passed.
* Pulse width. ``benches/pulse.sp`` and ``benches/pulse_single.sp`` at ``tt`` and ``ss`` with three measures added,
  the first rise and fall of the windowed Y through half the supply from 4.2 ns and the falling ΔCLK of the cycle.
  Both decks reproduced their y_peak_v rows.
* Fast corner. The ``doe_hold`` deck that ``signoff sim signoff/lipipe.toml doe_hold --corner tt`` wrote for
  125 C, in a copy of the tree, with its MOS libraries changed to ``mos_ff`` and VDD to 1.32 V, run with
  ``ngspice -b`` on the extracted cells and, from the ``--schematic`` run, on the schematic cells.
