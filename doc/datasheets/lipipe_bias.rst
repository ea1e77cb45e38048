lipipe_bias
===========

Design
------

``lipipe_bias`` sets the two gate voltages that starve the delay cells. A long-channel NMOS, MNREF, with its gate
at VDD draws one reference current through the diode-connected PMOS MPD, whose gate and drain are VBP. MPM copies
that current 1:1 into the diode-connected NMOS MND, whose gate and drain are VBN. The starving devices of
``lipipe_cdly`` have the sizes of MPD and MND, so each of them carries about the reference current. Two long MOS
capacitors, MNC on VBN and MPC on VBP, hold the bias nodes against the clock edges that couple in through the
starvers.

MNREF runs in its linear region, because its drain sits at VBP, about 0.25 V. Its current falls from the typical to
the slow corner much as the discharge current of a footed NMOS stack does (*Design review of the architecture*,
section Checked and not a fault), so ΔCLK grows at least as fast as the dynamic gates' discharge between ``tt`` and
``ss``. The ``lipipe_cdly`` datasheet compares the two. Finding D2 in section Review of the first cells of the same
review shows that the current also follows the PMOS diode and the supply, so that ΔCLK fell below the discharge at
other corners. The reference is to be redesigned with ΔCLK tracking (pending row ``plan:review:dclk_tracking``).

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Type
     - W / L (µm)
     - Role
   * - MNREF
     - NMOS
     - 0.74 / 1.00
     - reference, gate at VDD
   * - MPD
     - PMOS
     - 1.12 / 0.30
     - diode at VBP
   * - MPM
     - PMOS
     - 1.12 / 0.30
     - mirror into VBN
   * - MND
     - NMOS
     - 0.74 / 0.30
     - diode at VBN
   * - MNC
     - NMOS
     - 0.74 / 2.00
     - capacitor on VBN
   * - MPC
     - PMOS
     - 1.12 / 2.00
     - capacitor on VBP

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VBN
     - output
     - gate voltage of the NMOS starvers, on Metal3 track 3
   * - VBP
     - output
     - gate voltage of the PMOS starvers, on Metal3 track 6
   * - VDD
     - supply
     - 1.2 V at ``tt``, 1.08 V at ``ss``
   * - VSS
     - ground
     -

Both outputs are high-impedance analog nets. They should be routed away from the clocks, and every delay cell of a
block hangs on the same pair.

Layout
------

The cell is 11 sites wide, 5.28 by 3.78 µm. VBN and VBP run across its full width on Metal3 tracks 3 and 6 of the
row's 0.42 µm grid (y = 1.26 and 2.52 µm), the tracks on which every ``lipipe_cdly`` takes them. The two tracks are
symmetric about the middle of the row, so a flipped row swaps them onto each other's track and both stay on the grid.
They were tracks 4 and 5 (1.68 and 2.10 µm) until ``lipipe_cdly`` was redrawn. Moving them apart keeps the VBN and VBP
Via1 to Via2 stacks of one starver column from crowding each other. The rest of the cell was not redrawn.

The LEF gives each output the diffusion area of the two drains on it, 0.6324 µm² on Metal1 to Metal3 (MND and MPM on
VBN, MPD and MNREF on VBP), so that OpenROAD's antenna check counts the diffusion on the two longest nets of a
block.

Operation
---------

The ``bias`` bench feeds one ``lipipe_cdly`` from one ``lipipe_bias``, clocks it at 400 MHz with 50 ps edges and
loads CLKD with 6 fF for one DOE gate and its wire. VBN and VBP are averaged over the second clock period. The
bias cell has its own supply source, so its current is seen alone.

.. list-table:: Bias figures, extracted netlists of commit 7aaad27
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - Spec row
   * - VBN (V)
     - 0.699
     - 0.645
     - ``bias_vbn``
   * - VBP (V)
     - 0.246
     - 0.243
     - ``bias_vbp``
   * - Supply current (µA)
     - 97.9
     - 50.9
     -
   * - VBN ripple, peak to peak (mV)
     - 17
     - 17
     -

The supply current halves from ``tt`` to ``ss`` (0.52 of the typical value). It feeds two branches. An operating
point of the schematic, without the delay cell, put 50.9 µA in the reference branch and 47.0 µA in the mirror at
``tt``, and 26.4 µA and 24.5 µA at ``ss``. They differ because MPM has about 0.5 V across it while MPD has 0.95 V.
Half the supply current is therefore 4% above the current that the NMOS starvers copy, which the hand calculation of
``lipipe_cdly`` accepts.

Bounds
------

The VBN and VBP rows keep the starvers where the delay follows the mirrored current. The same operating point gave
MND a threshold of 0.33 V at ``tt`` and 0.32 V at ``ss``, and MPD a threshold of 0.38 V and 0.36 V.

* VBN at or above 0.55 V keeps the NMOS starvers at least 0.2 V above threshold. Below that they drift towards
  weak inversion, where the current depends exponentially on VBN and on temperature.
* VBN at or below 0.78 V leaves at least 0.3 V across MPM at the ``ss`` supply, so that the mirror still copies
  the reference.
* VBP at or below 0.50 V gives the PMOS starvers at least 0.2 V of overdrive at the ``ss`` supply.
* VBP at or above 0.15 V limits their overdrive to about 0.7 V at ``tt``. A lower VBP means that the reference
  branch draws far more than its design current.

The delay itself is bounded by the ΔCLK rows, which are described with ``lipipe_cdly``.

Timing views
------------

The Liberty files hold ``lipipe_bias`` with its area and its two output pins, and no arc, because VBN and VBP are
levels and not logic. Both cells in the Liberty files are marked ``dont_use``, so the flow's resizer never takes a
delay cell for a buffer. Note that the Liberty leakage of ``lipipe_cdly`` leaves out this cell's supply current,
which a block pays once for its bias and which the table above gives.

Runs
----

VBN and VBP come from ``signoff run signoff/lipipe.toml`` on commit 7aaad27, on the netlists that
``signoff extract`` wrote for the layouts of that commit. That run judged the two bias rows and the four ΔCLK rows
of the ``bias`` bench as met. The supply current and the ripple come from ``signoff sim signoff/lipipe.toml bias``
with ``--corner tt`` and ``--corner ss`` on a copy of the same commit, which printed the same VBN and VBP. Runs with
``--schematic`` gave the same VBN, VBP and supply current to three digits. The branch currents and thresholds are
from our own ngspice operating point of the schematic at both corners, run again on that commit, and are
schematic-level figures. The fast corner was not simulated.
