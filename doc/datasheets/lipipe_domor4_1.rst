lipipe_domor4_1
===============

Design
------

``lipipe_domor4_1`` is a Domino OR4. While CLK is high, X = A | B | C | D, and while CLK is low the gate precharges
and X is 0. It is a footed dynamic NOR4 with one PMOS precharge on CLK, an inverter from the dynamic node NOD to X,
and a weak PMOS keeper driven by X (*lipipe architecture*, section Domino OR4). The library keeps it as the
reference that shows the two-phase failure. A Domino gate has no CLKD and no hold phase, so X falls as soon as CLK
falls, which in a two-phase chain is the moment the next stage starts to evaluate. A Domino chain therefore stops
after its second gate, where a DOE chain goes on.

.. list-table:: Phases
   :header-rows: 1

   * - CLK
     - Phase
     - NOD
     - X
   * - 1
     - evaluation
     - falls if any input is high, held by the keeper otherwise
     - OR of the inputs
   * - 0
     - precharge
     - rises to VDD
     - 0

The inputs may change at will while CLK is low, because the footer is off. While CLK is high they may only rise. An
input that rises and falls again in evaluation has already discharged NOD, and nothing raises it before the next
precharge.

The devices below are those of ``cells/lipipe_domor4_1.cdl``. All lengths but the keeper's are the minimum. The
footer, the inputs and the keeper have the sizes of the DOE NOR4's. The DOE gate's two series precharge pairs are
one device on CLK here, and its NAND2 with CLKD becomes a plain inverter. The keeper inverter is gone, because X
drives the keeper.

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
   * - precharge
     - MPC 2.24 / 0.13 in two fingers, on CLK
     - NOD
   * - keeper
     - MPK 0.30 / 1.0, on X
     - NOD
   * - output inverter
     - MPX 1.12 / 0.13, MNX 0.74 / 0.13
     - X

The cell is 12 sites wide, 5.76 by 3.78 µm (21.8 µm²), and is drawn on device rows of the row template by
``lipipe/cells/domor.py``. The footer's two fingers stand at the left of the NMOS band and the four inputs follow,
one finger each, around shared NOD and FOOT straps. The precharge's two fingers sit above the footer, so each CLK
gate is one poly column through both bands. The keeper stands a diffusion space to the right of the precharge, on
the outer edge of the PMOS band above the inputs, and the output inverter follows to the right. NOD runs on Metal1
over both bands of the bank. Its two halves are joined by a Metal2 column at x = 3.82 µm beyond the bank, which is
the only Metal2 in the cell, and NOD then runs on the low track to the inverter. X passes back under the inverter's
VDD strap to the keeper's gate. For the hold run below, ``signoff sim`` extracted the cell again and Netgen found
it to match the CDL uniquely. The extracted netlist carries 4.5 fF of wiring capacitance in all, 1.9 fF of it on
NOD (summed from ``build/extracted/lipipe_domor4_1.spice``).

Ports
-----

The antenna areas are those of ``lef/lipipe_domor4_1.lef``. Each gate area is the summed W · L of the devices that
the pin drives, for example 1.48 · 0.13 + 2.24 · 0.13 = 0.4836 µm² for CLK.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Antenna area (µm²)
   * - A, B, C, D
     - input
     - logic inputs, which may only rise while CLK is high
     - gate 0.0962 each
   * - CLK
     - input, clock
     - stage clock, on the footer and the precharge
     - gate 0.4836
   * - X
     - output
     - A | B | C | D in evaluation, 0 in precharge. X also drives the keeper's gate inside the cell.
     - diffusion 0.8835
   * - VDD
     - supply
     - 1.2 V at ``tt``, 1.08 V at ``ss``, 1.32 V at ``ff``
     -
   * - VSS
     - ground
     -
     -

Timing
------

The Liberty files give X two edge arcs from CLK, in the way the DOE gates give Y two from CLKD. X rises on the rise
of CLK when an input is high, and falls on the fall of CLK for precharge. An input that rises while CLK is high
also raises X, which is a late arc from that input with the other inputs low. Each table is the slowest of the side
states its condition allows. For the rise that is one input high, because all four together discharge NOD up to
36% faster, and for the fall it is all four high, because the precharge then also lifts FOOT through every input
device, which makes it 2 to 9% slower.

An input that evaluates a 1 has a hold against the rise of CLK, since it must keep NOD falling until X is safely
high. An input that evaluates a 0 has a setup against the same edge. Both are found by bisection with the gate's
output at the load where each is longest (0.5 fF for the setup, the longer of 0.5 and 30 fF for the hold), and the
table gives them at 0.08 ns clock and data edges. The setup is negative, so A may still fall a
little after CLK rises. NOD then dips only part of the way, X stays low and the keeper brings NOD back. Note that
between the two limits the gate may do either, and an input must not fall inside that window.

.. list-table:: Liberty figures at 0.08 ns input edges and 5 fF on X (``lib/`` of commit 4bfcd82, see `Runs`_)
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - ``ff``
   * - CLK rise to X rise (ps)
     - 129.2
     - 196.3
     - 89.4
   * - X rising edge, 20% to 80% (ps)
     - 46.0
     - 70.3
     - 31.7
   * - CLK fall to X fall (ps)
     - 96.1
     - 138.1
     - 68.3
   * - X falling edge, 80% to 20% (ps)
     - 36.8
     - 58.2
     - 26.5
   * - A rise to X rise with CLK high (ps)
     - 127.9
     - 186.4
     - 92.5
   * - setup of a falling A against the rise of CLK (ps)
     - -101.9
     - -137.7
     - -77.7
   * - hold of a falling A after the rise of CLK (ps)
     - 142.1
     - 201.6
     - 107.8
   * - CLK capacitance (fF)
     - 5.22
     - 4.99
     - 5.47
   * - A capacitance (fF)
     - 1.07
     - 1.05
     - 1.09
   * - leakage, mean of four states (pW)
     - 193.7
     - 856.3
     - 417.2

Against the kit's static ``sg13g2_or4_1`` at the same edge and load, X rises later (CLK to X 129 ps at ``tt``
against the kit cell's 114 ps from A), because NOD falls through the footer in series with one input and carries
the drains of the wide precharge device. X falls much sooner (96 against 209 ps), because the kit cell pulls its
inner node up through four PMOS in series. The whole comparison, with area, energy and leakage, is in
``doc/results/domor4_comparison.rst``.

Keeper
------

The keeper must hold a high NOD while the clock stops high for 1 µs with every input at a DC noise level of 0.2 V,
which is the stress of finding R1 of the design review. The ``hold`` bench (``benches/keeper_hold.sp``) precharges
the gate for 2 ns, raises CLK and holds it high with 10 fF on X, and prints the highest X and how far NOD falls
below VDD. The locked row ``keeper_hold`` bounds X at 0.12 V at each corner's own temperature, and our row
``keeper_hold_hot`` applies the same bound at ``ff`` with 125 C, where finding D6 places the keeper's worst case.

KPDN is the keeper's W/L over that of the pull-down path, the footer in series with the four inputs in parallel, at
the minimum length (nanopipeline thesis, section 2.2.1). ``benches/doe_kpdn.py --gates or4`` reads it from the CDL
and printed ``or4_kpdn = 0.03953``. From the sizes, the path is 1 / (1 / 1.48 + 1 / 2.96) = 0.987 µm wide, so its W/L is
7.59, and the keeper's 0.30 / 1.0 gives 0.30 / 7.59 = 0.0395. That is the DOE NOR4's figure, since the two gates
share the sizes.

.. list-table:: Keeper hold on the extracted cell (``signoff sim``, see `Runs`_)
   :header-rows: 1

   * - Corner
     - Highest X (mV)
     - NOD below VDD (mV)
     - Rows that judge X
   * - ``tt`` 1.2 V 25 C
     - 4.70
     - 0.89
     - ``keeper_hold``
   * - ``tt`` 1.2 V 125 C
     - 5.28
     - 14.9
     -
   * - ``ss`` 1.08 V 25 C
     - 5.28
     - 0.54
     -
   * - ``ss`` 1.08 V 125 C
     - 5.83
     - 2.67
     - ``keeper_hold``
   * - ``ff`` 1.32 V -40 C
     - 4.45
     - 0.67
     - ``keeper_hold``
   * - ``ff`` 1.32 V 25 C
     - 4.72
     - 3.39
     -
   * - ``ff`` 1.32 V 125 C
     - 5.07
     - 51.1
     - ``keeper_hold_hot``

The stretch row ``keeper_hold_nod`` prints NOD's droop at 25 and 125 C on every corner, and the ``ff`` -40 C figure
is the one the bench printed in the ``keeper_hold`` run. Both rows with a limit were met. NOD droops most at ``ff`` with 125 C, by
51.1 mV, which is about 3.4 times the droop at ``tt`` with 125 C and close to the DOE NOR4's 50.6 mV in the same
stress.

The highest X is not a droop. It is the step that CLK's rising edge couples onto X, at 2.035 ns in the run at ``ss``
25 C and at the top of the edge, 2.05 ns, in every other run. From 10 ns on, X stays within 0.051 mV of 0 V at every corner and temperature of the table. The
same edge pushes NOD 78 to 87 mV above VDD through the precharge device's overlap. NOD then reaches its lowest level
within 2 ns and ends the microsecond within 0.71 mV of it, so the keeper holds NOD at a level where its current
matches that of the pull-down network.

Waveform
--------

The plot shows the same bench at ``ss`` with 125 C, run once on the extracted netlist and once on a copy of it
without the keeper. ``doc/plots/keeper_hold.py`` finds the keeper in the extracted netlist by its nets (gate on X,
between NOD and VDD) and by the keeper's length in the CDL, and stops unless exactly one device matches. Only the
device is taken out, and the wiring capacitance of its nets stays as extracted.

.. figure:: lipipe_domor4_1_hold.svg
   :alt: NOD and X of the extracted Domino OR4 over 1 µs of evaluation at ss, with and without the keeper

   NOD and X of the extracted ``lipipe_domor4_1`` at ``ss`` with 125 C, with the keeper and with it removed, drawn by
   ``doc/plots/keeper_hold.py``

With the keeper, NOD and X keep their precharged levels for the whole microsecond, and the script printed the same
highest X and NOD droop as the ``signoff sim`` run above. Without it, NOD falls from the start, and X first reaches
10% of VDD 117.6 ns after CLK rises and reaches VDD for good. The design review found about 115 ns for its own gate
at the slow corner (finding R1). NOD falls more slowly around 150 ns, while X rises and pulls on NOD through the
output inverter's gate overlap.

The same script run at the other corners and temperatures gives the time that X takes to reach 10% of VDD without
the keeper. With the keeper it printed the figures of the table above.

.. list-table:: Keeper removed: CLK rise to X at 10% of VDD (``doc/plots/keeper_hold.py``, see `Runs`_)
   :header-rows: 1

   * - Corner
     - 25 C (ns)
     - 125 C (ns)
     - -40 C (ns)
   * - ``tt``
     - 391.3
     - 18.6
     -
   * - ``ss``
     - X stays below 10%, at most 3.0 mV
     - 117.6
     -
   * - ``ff``
     - 62.9
     - 4.6
     - 647.0

The locked row runs at ``tt`` 25 C, ``ss`` 125 C and ``ff`` -40 C, and without the keeper X reaches VDD within the
microsecond at all three. The deliberate fault ``tests/faults/keeper_removed.patch`` draws the cell again without
its keeper, and ``signoff run --only faults`` found ``keeper_hold`` failing on it with X at 1.08 to 1.28 V at the
three corners (1.08 V at ``ss``, its full supply). The least time to spare is at ``ff`` -40 C, where X takes 647 ns.

Not covered
-----------

* Keeper at ``ss`` 25 C. The slow models leak so little there that X stays low without the keeper, so the bench
  cannot tell a keeper from none at that point. NOD still fell 48.7 mV without the keeper against 0.54 mV with it
  (our survey of the stripped netlist, see `Runs`_), but no row bounds NOD.
* The fast corner at 125 C is judged only by our row ``keeper_hold_hot``, since the locked row runs ``ff`` at its
  own -40 C (findings R8 and D6).
* Mismatch and supply. The hold rows run without samples, and only at each corner's own supply.
* Noise other than a DC level. The bench holds the inputs at 0.2 V and sends no glitch into them.
* The keeper's cost in evaluation speed. No run compared the discharge of NOD with and without the keeper.
* The waveform without the keeper comes from the extracted netlist with the keeper device taken out, while the
  fault draws the cell again without it, so the two differ in wiring.
* Waveforms at other corners. The plot is drawn at ``ss`` with 125 C only.

Runs
----

The keeper runs used the tree of commit da7663a with the Domino OR4, its bench and its fault patch not yet
committed, and the extracted netlist that ``signoff extract signoff/lipipe.toml lipipe_domor4_1`` wrote to
``build/extracted/lipipe_domor4_1.spice`` (sha256 a4cbf73dc433). The cell was later committed with the same layout
in 93effca. Each ngspice run had one thread.

* Liberty. ``make lib JOBS=5`` wrote the Liberty files that commit 4bfcd82 holds in ``lib/``, and printed
  ``characterisation: 669 s`` for the whole library. The timing table reads them at the middle of the grid.

* Keeper hold. ``signoff sim signoff/lipipe.toml hold --out <run folder> --samples 0 -j 3`` ran the bench
  on the cell it extracted, whose netlist was the same file, at the three corners and at 25 and 125 C. The ngspice
  log of each run gives each measure's time, which gave the times of the highest X and of the lowest NOD.
* KPDN. ``.venv/bin/python benches/doe_kpdn.py --gates or4`` printed ``or4_kpdn = 0.03953``. The ``doe_hold``
  bench runs the script after each run, and the stretch row ``domino_kpdn_or4`` printed the same figure at every
  corner in ``signoff run -j 6 signoff/lipipe.toml --only spec,faults``, run on the working tree that was then
  committed as 40440d2.
* Fault. The same sign-off run planted ``tests/faults/keeper_removed.patch`` in a copy, drew the cell again and
  found ``keeper_hold`` failing with X at 1.200 V at ``tt``, 1.080 V at ``ss`` and 1.284 V at ``ff``.
* Waveform. ``.venv/bin/python doc/plots/keeper_hold.py --run <run folder>`` drew the plot at ``ss``
  with 125 C, the script's default. The same script with ``--corner`` and ``--temp`` at the other six points gave
  the crossing times. At ``ss`` 25 C it stopped with the message that X stayed below 10% of VDD, peaking at
  3.0 mV. The levels of X after 10 ns and of NOD's step, lowest point and end were read from the waves that these
  runs wrote.
* Survey. A script that calls the plot script's functions ran both netlists at the seven points without the
  script's check, for NOD's droop without the keeper at ``ss`` 25 C.
