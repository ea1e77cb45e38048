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
section Checked and not a fault), which is what lets ΔCLK track the dynamic gates. The ``lipipe_cdly`` datasheet
shows that tracking.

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
     - gate voltage of the NMOS starvers, on its own Metal3 track
   * - VBP
     - output
     - gate voltage of the PMOS starvers, on its own Metal3 track
   * - VDD
     - supply
     - 1.2 V at ``tt``, 1.08 V at ``ss``
   * - VSS
     - ground
     -

Both outputs are high-impedance analog nets. They should be routed away from the clocks, and every delay cell of a
block hangs on the same pair.

Operation
---------

The ``bias`` bench feeds one ``lipipe_cdly`` from one ``lipipe_bias``, clocks it at 400 MHz with 50 ps edges and
loads CLKD with 6 fF for one DOE gate and its wire. VBN and VBP are averaged over the second clock period. The
bias cell has its own supply source, so its current is seen alone.

.. list-table:: Bias figures, extracted netlists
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
     - 14
     - 13
     -

The supply current halves from ``tt`` to ``ss`` (0.52 of the typical value). It feeds two branches. An operating
point of the schematic put 50.9 µA in the reference branch and 47.0 µA in the mirror at ``tt``, and 26.4 µA and
24.5 µA at ``ss``. They differ because MPM has about 0.5 V across it while MPD has 0.95 V. Half the supply current
is therefore 4% above the current that the NMOS starvers copy, which the hand calculation of ``lipipe_cdly``
accepts.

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
levels and not logic. Both of our cells are marked ``dont_use``, so the flow's resizer never takes a delay cell for a
buffer. Note that the Liberty leakage of ``lipipe_cdly`` leaves out this cell's supply current, which a block pays once
for its bias and which the table above gives.

Runs
----

The figures above come from ``signoff sim signoff/lipipe.toml bias --corner tt`` and ``--corner ss`` on the
netlists that ``signoff extract`` wrote for the present layouts, and ``signoff run signoff/lipipe.toml --only spec``
judged the six bias rows as passing at both corners. Runs with ``--schematic`` gave the same VBN, VBP and supply
current to three digits. The branch currents and thresholds are from a separate ngspice operating point of the
schematic and are schematic-level figures. The fast corner was not simulated.
