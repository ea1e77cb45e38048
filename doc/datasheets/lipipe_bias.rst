lipipe_bias
===========

Design
------

``lipipe_bias`` sets the two gate voltages that starve the delay cells. Its reference current comes from a copy of
the path that discharges a DOE gate's dynamic node. MNRA stands for one input and MNRF for the footer, both at the
least length and with their gates at VDD, in series as in the gate. The copy is scaled to 0.41 of the gate's
devices (0.30 and 0.60 µm against 0.74 and 1.48 µm), so that the cell draws about 120 µA at ``tt``. The
diode-connected PMOS MPD carries that current and sets VBP. MPM copies it 1:1 into the diode-connected NMOS MND,
which sets VBN. Two long MOS capacitors, MNC on VBN and MPC on VBP, hold the bias nodes against the clock edges
that couple in through the starvers.

Because the reference is the same kind of device stack as the gate's pull-down, with its gates at the supply, its
current follows the discharge current of NOD from corner to corner, with temperature and with the supply. The
first design drew its reference through a long NMOS in its linear region, whose drain sat at VBP, so that its
current followed the PMOS diode and the supply instead. *Design review of the architecture*, section Review of the
first cells, finding D2, shows where that let ΔCLK fall below the discharge. The ``lipipe_cdly`` datasheet gives the
margin that the new reference keeps at every corner, supply and temperature.

The replica's drain is VBP, which sits one PMOS threshold and a little overdrive below VDD. The replica therefore
does not run with its full drain voltage, as NOD's discharge starts, but at 0.34 to 0.47 V (see `Operation`_). An
operating point of the replica at ``tt`` gave 56.0 µA at 0.30 V on its drain, 63.7 µA at 0.40 V and 82.6 µA at
1.2 V, so the reference is 0.68 to 0.77 of what the same devices draw with the drain at VDD. That share moves a
little with VBP from corner to corner, and it is part of the tracking error that the margin covers.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Type
     - W / L (µm)
     - Role
   * - MNRA
     - NMOS
     - 0.30 / 0.13
     - copy of one DOE input, gate at VDD
   * - MNRF
     - NMOS
     - 0.60 / 0.13
     - copy of the DOE footer, gate at VDD
   * - MPD
     - PMOS
     - 1.12 / 0.13
     - diode at VBP, load of the reference
   * - MPM
     - PMOS
     - 1.12 / 0.13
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

The NMOS starvers of ``lipipe_cdly`` have MND's length and four times its width, and its PMOS starvers have MPD's
length and four times its width, so each copies four times the reference current.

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
     - 1.2 V at ``tt``, 1.08 V at ``ss``, 1.32 V at ``ff``
   * - VSS
     - ground
     -

Both outputs are high-impedance analog nets. They should be routed away from the clocks, and every delay cell of a
block hangs on the same pair.

Layout
------

The cell is 11 sites wide, 5.28 by 3.78 µm, and is drawn on device rows, so the device sizes come from the
schematic and the rows place and contact them. The NMOS row holds the replica from the VBP column on the left,
then the decoupling MNC between two VSS straps and MND ending on the VBN column on the right. The PMOS row holds MPD
next to the VBP column, MPC between two VDD straps and MPM next to the VBN column. The diode columns join their
NMOS and PMOS straps across the band. The replica's gates are contacted on the low track and tied to VDD by a
Metal1 wire that rises through the open column of the PMOS row. The VBN gates are contacted on the low track, and
the three PMOS gates, all on VBP, are joined by a poly bar above their row, next to the well tap.

VBN and VBP run across the cell on Metal3 tracks 3 and 6 of the row's 0.42 µm grid (y = 1.26 and 2.52 µm),
the tracks on which every ``lipipe_cdly`` takes them. The two tracks are symmetric about the middle of the row, so a
flipped row swaps them onto each other's track and both stay on the grid. Both pins stop 0.105 µm short of each
cell edge, half the Metal3 space, so that the pins of two abutting cells stay one space apart and the router reaches
each of them. The LEF gives each output the diffusion
area of the drains on it, 0.7276 µm² on VBN (MND and MPM) and 0.4828 µm² on VBP (MPD and MNRA), on Metal1 to
Metal3, so that OpenROAD's antenna check counts the diffusion on the two longest nets of a block.

Operation
---------

The ``bias`` bench feeds one ``lipipe_cdly`` from one ``lipipe_bias``, clocks it at 400 MHz with 50 ps edges and
loads CLKD with 6 fF. VBN and VBP are averaged over the second clock period. The bias cell has its own supply
source, so its current is seen alone.

.. list-table:: Bias figures, ``signoff run`` on commit 12f6be8
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - ``ff``
     - Spec row
   * - VBN (V)
     - 0.729
     - 0.674
     - 0.769
     - ``bias_vbn``
   * - VBP (V)
     - 0.388
     - 0.342
     - 0.469
     - ``bias_vbp``
   * - Supply current (µA)
     - 118.0
     - 62.3
     - 198.0
     - ``bias_supply``
   * - VBN ripple with one delay cell, peak to peak (mV)
     - 20.6
     - 19.8
     - 21.4
     -

One bias cell serves up to sixteen delay cells in each clock phase, 32 in a two-phase block. The ``shared_bias``
bench holds that case. Each clock edge then couples into VBN and VBP through the sixteen cells' starvers and
through the clock wiring, and VBN moves by about 0.2 V peak to peak and VBP by about 0.28 V. That looks large, but
the starvers of ``lipipe_cdly`` are sized so that the switch in series with each of them shares the control of
the current, and the rising margin moves by only 1.6 to 6.4 ps (see the ``lipipe_cdly`` datasheet, Shared bias). We
therefore kept the decoupling of the first design, MNC and MPC. In the schematic study behind the sizing, four
times that decoupling cut the ripple by a fifth and moved the margin with sixteen cells by under 1 ps.

Bounds
------

The VBN and VBP rows keep the replica and the starvers where the mirrored current follows the DOE pull-down path.

* VBN at or above 0.55 V keeps the NMOS starvers at least 0.2 V above their threshold of about 0.33 V. Below that
  they drift towards weak inversion, where the current depends exponentially on VBN and on temperature.
* VBN at or below 0.78 V leaves at least 0.3 V across MPM at the ``ss`` supply, so that the mirror still copies
  the reference.
* VBP at or above 0.30 V keeps the replica at two thirds or more of the current it draws with its drain at VDD
  (0.68 at 0.30 V at ``tt``, see `Design`_), so that its current is still set by its gates and not by VBP.
* VBP at or below 0.50 V gives the PMOS starvers at least 0.2 V of overdrive at the ``ss`` supply.

The delay itself is bounded by the margin rows of ``lipipe_cdly``.

Timing views
------------

The Liberty files hold ``lipipe_bias`` with its area and its two output pins, and no arc, because VBN and VBP are
levels and not logic. There is one file for each of the corners ``tt``, ``ss`` and ``ff``. Both cells in the Liberty
files are marked ``dont_use``, so the flow's resizer never takes a delay cell for a buffer. Note that the Liberty
leakage of ``lipipe_cdly`` leaves out this cell's supply current, which a block pays once for its bias and which
the table above gives.

Runs
----

The figures of `Operation`_ come from ``signoff run signoff/lipipe.toml`` on commit 12f6be8, on the netlists that
``signoff extract`` wrote for its layouts, except the ripple with one delay cell, which comes from ``signoff sim
signoff/lipipe.toml bias --corner tt,ss,ff`` on the same layouts but for a Via1 of VBP that moved afterwards (VBN and
VBP agreed with the full run to four digits). The replica's currents come from our own ngspice
operating point of MNRA and MNRF at ``tt``, with the drain swept from 0.2 to 1.2 V. The schematic study of the
decoupling ran sixteen schematic delay cells of an earlier sizing on one bias with 1 fF of clock coupling per cell
on each bias net, at ``tt``, with the decoupling as drawn and four times as large. It is not part of the repository.
