lipipe_cdly
===========

Design
------

``lipipe_cdly`` makes the delayed clock CLKD of one DOE gate. It is one current-starved inverter followed by a
restoring inverter, so CLKD has the polarity of CLK, arrives ΔCLK later and has a sharp edge. In the starved
inverter an NMOS starver on VBN sits below the switching NMOS MN1 and a PMOS starver on VBP sits above the
switching PMOS MP1.

A rising CLK discharges S1 through MN1 and the NMOS starver in series. That is the same kind of stack as the
footer and input that discharge a DOE gate's dynamic node NOD, a device on the clock over a device held on, and the
starver's current is itself a copy of the replica of that stack in ``lipipe_bias``. The rising ΔCLK therefore
follows the gate's discharge time t_dis from corner to corner, with temperature and with the supply. A falling CLK
charges S1 through MP1 and the PMOS starver, which copies the same reference, so the falling ΔCLK follows it too.
Both starvers copy four times the reference current (see ``lipipe_bias``), so that the switch in series shares the
control of the current. That keeps ΔCLK short, which is what the library's speed rests on, and makes it less
sensitive to the clock edges that couple into VBN and VBP.

The first design had two starved stages and a reference that followed the PMOS and the supply. It gave ΔCLK =
301 ps at ``tt`` and 523 ps at ``ss``, five times t_dis, which capped a two-phase chain below a static pipeline of
kit flip-flops (*Design review of the architecture*, section Review of the first cells, findings D1 to D3).

.. list-table:: Devices
   :header-rows: 1

   * - Stage
     - Devices, W / L (µm)
     - Output
   * - starved inverter
     - MPS1 4.48 / 0.13 (four fingers) on VBP, MP1 0.74 / 0.13, MN1 0.50 / 0.13, MNS1 2.96 / 0.30 (four fingers)
       on VBN
     - S1
   * - restoring inverter
     - MPR1 2.24 / 0.13, MNR1 1.48 / 0.13, two fingers each
     - CLKD

MN1 and MP1 are narrower than the kit's smallest inverter, and that sets the margin below (see `Margin`_). The
restoring inverter is twice the size of the first design's, because CLKD drives the NAND and the CLKD precharge
devices of a DOE gate, about 8 fF with the wire, and a slow CLKD edge lengthens the gate's output delay t_out.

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

The cell is 12 sites wide, 5.76 by 3.78 µm, and is drawn on device rows, so the device sizes come from the
schematic and the rows place and contact them. The four starver fingers of each band stand on the left between
straps of N1 (or P1) and the rail, and N1 and P1 join over their bands. The switch MN1 and MP1 shares its poly column
and stands on the last N1 and P1 straps, and the restoring inverter stands on its own diffusion to the right. The
starvers' gates are split between the bands, VBN contacted on the low track and VBP on the high track, each joined
along its track and brought up to its Metal3 track by one Via1 to Via2 stack. S1 runs on the high track to the first
restoring finger, and a poly bar under the CLKD column joins the second. No Metal2 crosses the cell.

.. list-table:: Pins and antenna areas in the LEF
   :header-rows: 1

   * - Pin
     - Shape
     - Antenna area (µm²)
   * - CLK
     - Metal1 on the contact of the switch gate on the low track, rising 0.43 µm into the band over the vertical
       Metal2 track at x = 3.36 µm
     - gate 0.1612, MN1 and MP1
   * - CLKD
     - Metal1 on the output straps, with a tab on the low track over the nearest Metal2 track
     - diffusion 0.7068, drains of MNR1 and MPR1
   * - VBN
     - Metal3 track 3 of the row (y = 1.26 µm), across the cell but 0.105 µm at each edge
     - gate 0.888 on Metal1 to Metal3, MNS1
   * - VBP
     - Metal3 track 6 of the row (y = 2.52 µm), across the cell but 0.105 µm at each edge
     - gate 0.5824 on Metal1 to Metal3, MPS1

``test_delay_cell_gate_areas_by_hand`` in ``tests/test_lef.py`` compares the gate areas with a count from the
schematic, and ``test_committed_signal_pins_cover_track`` checks that each signal pin covers a Metal2 track.

Operation
---------

The ``bias`` bench drives CLK at 400 MHz with 50 ps edges from one ``lipipe_bias`` and loads CLKD with 6 fF. The
``dclk_margin`` bench clocks a ``lipipe_doenor4_1`` with the cell's CLKD instead, loads Y with 11 fF (four DOE
inputs and 5 fF of wire) and lets A be high in one cycle and low in the next, so the gate evaluates 0 and then 1.
Delays run from 50% of CLK to 50% of CLKD in the second clock period.

.. list-table:: Delay figures at the corners, ``signoff run`` on commit 12f6be8
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - ``ff``
   * - ΔCLK rising, 6 fF on CLKD (ps)
     - 82.7
     - 132.4
     - 56.9
   * - ΔCLK falling, 6 fF on CLKD (ps)
     - 90.0
     - 138.6
     - 60.9
   * - ΔCLK rising, a NOR4 on CLKD (ps)
     - 84.2
     - 134.2
     - 58.0
   * - ΔCLK falling, a NOR4 on CLKD (ps)
     - 88.6
     - 136.0
     - 60.2
   * - CLK rise to S1 fall, 6 fF on CLKD (ps)
     - 45.4
     - 69.2
     - 33.5

Margin
------

ΔCLK must be long enough for NOD to fall past the keeper inverter's threshold before CLKD opens the NAND, or Y pulses
high on a gate that evaluates 0, and no longer, because half a clock period must hold ΔCLK and the output stage. The
figure we bound is the rising margin, ΔCLK less t_dis, both measured in the same run on the extracted NOR4 with its
own delay cell and bias. The falling margin, the falling ΔCLK less t_dis, is how long a stage's Y stays valid into
the next stage's evaluation before its own fall. The capture condition of *lipipe architecture*, section Two-phase
timing, asks for t_dis plus a margin there and leaves the output stage's fall delay aside as extra, and we bound it
in the same way.

Both margins must stay at or above 12 ps at every corner, at -40, 25 and 125 C and at 1.08, 1.2 and 1.32 V. The
12 ps are what two effects that the nominal runs leave out can take away, rounded up.

* Mismatch. Over 30 samples of every device in the bias, delay cell and gate at ``tt``, the rising margin had a
  standard deviation of 2.48 ps, so three standard deviations take 7.4 ps. We keep 8 ps for it.
* A shared bias. Sixteen delay cells switching on the same edge of one bias, with the clock coupling described
  under `Shared bias`_, shortened the rising margin by 3.3 ps at ``tt``. We keep 4 ps for it.

Both effects scale with the delays, so at the fast corner, where the margin is least, they take less than this,
and at the slow corner, where they take more, the margin is twice as large. The sizes were then set so that the
least margin of all 27 points holds the 12 ps with a little to spare. With MN1 at 0.74 µm and MP1 at 1.12 µm the
least margin was 8.9 ps at ``ff``, 125 C and 1.32 V, and the present cell gives 15.4 ps (rising) and 14.2 ps
(falling) there. The rows are ``dclk_margin_rise`` and ``dclk_margin_fall``.

.. table:: ΔCLK, t_dis and margin, ``signoff run`` on commit 12f6be8

   ======  ========  =======  ==============  ==============  ==========  ================  ================
   Corner  Temp (C)  VDD (V)  ΔCLK rise (ps)  ΔCLK fall (ps)  t_dis (ps)  Rise margin (ps)  Fall margin (ps)
   ======  ========  =======  ==============  ==============  ==========  ================  ================
   ``tt``  -40       1.08     107.4           114.1           71.1        36.3              43.0
   ``tt``  -40       1.2      83.2            88.6            57.3        25.9              31.3
   ``tt``  -40       1.32     68.4            72.9            48.4        19.9              24.4
   ``tt``  25        1.08     106.1           111.5           69.9        36.2              41.6
   ``tt``  25        1.2      84.2            88.6            57.7        26.5              30.9
   ``tt``  25        1.32     70.4            74.0            49.6        20.8              24.4
   ``tt``  125       1.08     106.4           107.1           73.5        32.9              33.6
   ``tt``  125       1.2      87.4            88.2            62.2        25.1              25.9
   ``tt``  125       1.32     74.7            75.5            54.4        20.3              21.1
   ``ss``  -40       1.08     135.4           144.9           84.1        51.3              60.8
   ``ss``  -40       1.2      100.6           108.0           66.2        34.4              41.8
   ``ss``  -40       1.32     80.7            86.5            55.6        25.1              30.9
   ``ss``  25        1.08     134.2           142.3           83.0        51.2              59.2
   ``ss``  25        1.2      102.7           108.9           67.3        35.4              41.6
   ``ss``  25        1.32     83.9            88.7            57.5        26.4              31.2
   ``ss``  125       1.08     134.2           136.0           87.1        47.1              48.9
   ``ss``  125       1.2      106.8           108.3           72.7        34.0              35.6
   ``ss``  125       1.32     89.4            90.6            63.3        26.1              27.4
   ``ff``  -40       1.08     85.8            89.3            60.3        25.5              29.0
   ``ff``  -40       1.2      68.9            71.6            49.7        19.1              21.9
   ``ff``  -40       1.32     58.0            60.2            42.6        15.4              17.6
   ``ff``  25        1.08     85.3            87.4            59.9        25.4              27.5
   ``ff``  25        1.2      69.9            71.5            50.3        19.5              21.2
   ``ff``  25        1.32     59.7            61.0            43.7        16.0              17.3
   ``ff``  125       1.08     86.5            84.9            63.8        22.8              21.1
   ``ff``  125       1.2      73.0            71.6            54.7        18.2              16.9
   ``ff``  125       1.32     63.6            62.4            48.2        15.4              14.2
   ======  ========  =======  ==============  ==============  ==========  ================  ================

ΔCLK over t_dis runs from 1.32 at ``ff``, 125 C and 1.32 V to 1.61 at ``ss``, -40 C and 1.08 V. The ratio falls as
the supply rises at every corner and temperature, so the least margins lie at 1.32 V. At the three corners' own
points Y rose no higher than 1.3 mV while the gate evaluated 0 (row ``doe_y_pulse_evaluating_0``).

Cross corners
~~~~~~~~~~~~~

The sign-off knows only ``tt``, ``ss`` and ``ff``. At ``sf`` and ``fs`` the NMOS and PMOS part company, which is
where the first design's reference failed. ``make sweep`` runs the same bench at those two corners and the same nine
points and fails on a negative margin. Its report, ``doc/results/dclk_cross_corners.rst``, holds the whole table and
names its run. The least rising margin there is 17.7 ps and the least falling margin 15.7 ps, both at ``sf``,
125 C and 1.32 V, so the 12 ps hold at the cross corners too, although no row asks for it there.

Mismatch
~~~~~~~~

``dclk_margin_mismatch`` runs the ``dclk_margin`` bench at ``tt`` with 30 mismatch samples and fixed seeds, and
requires every sample to keep 12 ps. ``dclk_margin_sigma`` bounds the standard deviation at 2.7 ps, a third of the
8 ps kept for mismatch.

.. list-table:: Rising margin under mismatch at ``tt``, 30 samples, ``signoff run`` on commit 12f6be8
   :header-rows: 1

   * - Figure
     - Value (ps)
   * - nominal
     - 26.5
   * - mean of the samples
     - 26.2
   * - standard deviation
     - 2.48
   * - least sample
     - 19.05
   * - greatest sample
     - 30.80

Shared bias
~~~~~~~~~~~

One ``lipipe_bias`` serves up to sixteen delay cells in each clock phase. The ``shared_bias`` bench runs sixteen
extracted delay cells on one bias, all on the same clock, each clocking its own extracted NOR4 that evaluates 0, and
measures the first gate's margins. Besides the coupling inside the extracted cells, each cell adds 1 fF from its
clock to VBN and 1 fF to VBP. That is our upper estimate for a clock wire on the Metal3 track beside a bias track
along one cell pitch of about 10 µm. In the routed ``cdly_line`` block of commit 12f6be8, OpenROAD's extraction found
0.14 fF between one clock net and VBN over the whole block, and none to VBP.

.. list-table:: Sixteen cells on one bias, ``signoff run`` on commit 12f6be8
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - ``ff``
   * - rising margin, one cell (ps)
     - 26.5
     - 47.1
     - 15.4
   * - rising margin, sixteen cells (ps)
     - 23.2
     - 40.7
     - 13.8
   * - falling margin, sixteen cells (ps)
     - 26.7
     - 40.8
     - 15.2
   * - VBN ripple, peak to peak (mV)
     - 215
     - 204
     - 219
   * - VBP ripple, peak to peak (mV)
     - 284
     - 259
     - 299

The rows ``dclk_margin_shared_rise`` and ``dclk_margin_shared_fall`` require 8 ps with sixteen cells, which is the
12 ps margin less the 4 ps kept for the shared bias, at every corner. The one-cell figures are the nominal points of
each corner from the table above.

Speed
-----

Half a clock period of a two-phase chain must hold the rising ΔCLK and Y's rise, so that the next stage sees Y
before it evaluates (output ready), and also the falling ΔCLK and NOD's precharge, so that NOD is high again before
its CLK rises (precharge window). The ``dclk_margin`` bench measures all four on the extracted NOR4 with its own
delay cell, 11 fF on Y, and prints 1 / (2 (ΔCLK + t)) for each condition. The lesser of the two is the chain's
highest rate in this estimate, and the rows ``doe_rate_tt``, ``doe_rate_ss`` and ``doe_rate_ff`` require it to beat a
static pipeline of the kit's ``sg13g2_dfrbp_1`` with two ``sg13g2_nor2_1`` a stage at that corner. ``python -m
lipipe.rival`` times that pipeline from the kit's Liberty files. Its choices, which reproduce the architecture's
2.07 and 1.34 GHz within 1%, are given in ``lipipe/rival.py``.

.. list-table:: Highest two-phase rate, ``signoff run`` on commit 12f6be8
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
     - ``ff``
   * - rising ΔCLK + t_out rise (ps)
     - 84.2 + 94.2
     - 134.2 + 152.3
     - 58.0 + 61.9
   * - falling ΔCLK + precharge (ps)
     - 88.6 + 100.1
     - 136.0 + 150.1
     - 60.2 + 66.0
   * - output-ready limit (GHz)
     - 2.80
     - 1.75
     - 4.17
   * - precharge limit (GHz)
     - 2.65
     - 1.75
     - 3.96
   * - static rival (GHz)
     - 2.08
     - 1.33
     - 3.11
   * - first design, ring study (GHz)
     - 1.45
     - 0.86
     -

The precharge window binds at ``tt`` and ``ff``, as the architecture expected once ΔCLK came down, and at ``ss``
the two limits lie within 0.2% of each other. The precharge pairs of the DOE gate are therefore now as large a term
of the speed budget as the output stage. The sweeps will measure the rate on the chain.

Old bounds
~~~~~~~~~~

The first design bounded ΔCLK between 250 and 870 ps at ``tt``. The lower bounds came from a schematic NOR4 whose
t_dis was 2.6 times the drawn gate's, and the upper bounds from the 400 MHz experiment. They are gone. The lower side
is now the margin rows above, which compare ΔCLK with the drawn gate's own t_dis in the same run, and the upper side
is the rate rows, which ask the chain to beat static logic. ``dclk_rise_tt`` adds the target of at most 100 ps at
``tt``.

Timing views
------------

``lib/lipipe_ff.lib``, ``lib/lipipe_tt.lib`` and ``lib/lipipe_ss.lib`` come from our characteriser in
``lipipe/characterise``, which runs ngspice on the netlists that ``signoff extract`` writes. Each deck holds one
``lipipe_bias`` on a supply of its own, so the bias current stays out of this cell's leakage and energy, as it would
in a block where one bias serves many delay cells. CLK is driven by the configured input edge, shaped like the
output of a pair of kit ``sg13g2_inv_1`` (``[models] waveform`` in ``signoff/lipipe.toml``), and the kit's
thresholds apply (50% for delays, 20% to 80% for transitions). The tables start from 5 x 5, input transition from 10
to 500 ps by load from 0.5 to 30 fF, and the characteriser adds a point where a midpoint between two entries lies
more than 2% or 1 ps off the straight line. The delay now bends with the input transition, because with ΔCLK near
80 ps a slow CLK edge is a large part of the delay, so the tables hold 6 x 5 points at all three corners, with an
extra row at 316 ps. The Verilog model takes its ``specify`` delays from the middle of the first grid (80 ps, 5 fF)
as ``ff:tt:ss``.

.. list-table:: Liberty figures at 80 ps input transition and 5 fF load, Liberty files of commit a30c7f8
   :header-rows: 1

   * - Figure
     - ``ff``
     - ``tt``
     - ``ss``
   * - CLK to CLKD, rising (ps)
     - 78.7
     - 109.7
     - 161.9
   * - CLK to CLKD, falling (ps)
     - 82.0
     - 116.1
     - 167.3
   * - CLKD rise transition (ps)
     - 20.7
     - 28.7
     - 44.9
   * - CLKD fall transition (ps)
     - 20.4
     - 29.0
     - 44.6
   * - CLK capacitance, charge over swing (fF)
     - 2.31
     - 2.22
     - 2.14
   * - VBN capacitance, small signal at the bias point (fF)
     - 12.6
     - 11.9
     - 11.2
   * - VBP capacitance, small signal at the bias point (fF)
     - 6.26
     - 6.05
     - 5.82
   * - leakage, CLK low (pW)
     - 395.1
     - 198.3
     - 1032.6
   * - leakage, CLK high (pW)
     - 276.5
     - 146.4
     - 582.2

Note that the middle of the grid has an 80 ps input edge, while the benches' 50 ps clock ramps take 30 ps by the
kit's thresholds. At ``tt`` and 5 fF the tables give a rising ΔCLK about 24 ps longer at 80 ps than at 30 ps. Read
at 30 ps and 6 fF, ΔCLK is 3.2 to 6.5% longer than in the ``bias`` bench of commit 12f6be8: rising 87.1 against
82.7 ps at ``tt``, 136.9 against 132.4 ps at ``ss`` and 60.6 against 56.9 ps at ``ff``, and falling 94.2 against
90.0, 143.0 against 138.6 and 64.5 against 60.9 ps. The bench drives CLK with a straight ramp. The configured edge
has the same 20% to 80% time, but it takes 2.0 times that time from its 50% point to the full swing where a ramp
takes 0.83 times, so the switch MN1 or MP1 is driven fully on later. We take that to be the reason, since the
Liberty of commit 12f6be8, made with a straight ramp, agreed with the bench within 0.4%, and the bench rows of the
cells with the new bias pins moved by less than 0.2%. Note that the benches still drive their clocks with straight
ramps, while a clock from a kit buffer has the configured edge's shape.

Hand calculation
----------------

The fall of S1 is a capacitance discharged by a constant current, t = Q/I plus a quarter of CLK's edge, which
``lipipe.characterise.handcalc`` evaluates. The current is that of copies of MN1 and MNS1 in series, with MN1's
gate and drain at VDD and MNS1's gate at the bench's VBN, from an operating point. The charge is S1's load times
VDD/2, less what N1 takes up to its level in those copies, because N1 starts each edge at 0 V and fills from S1
before the starver carries anything. S1's load is the restoring inverter's gates at the model's oxide capacitance
per area, the gate-drain overlap of MN1 and MP1 counted twice because CLK moves against S1, their drain junctions
at zero bias and the wiring of S1 from the extracted netlist. N1's load is counted the same way.

.. list-table:: Hand estimate of CLK rise to S1 fall, ``bias`` bench on the extracted netlists
   :header-rows: 1

   * - Term
     - ``tt``
     - ``ss``
   * - S1: gates, overlaps, junctions and wiring (fF)
     - 8.07 + 0.74 + 0.49 + 0.93 = 10.23
     - 7.76 + 0.71 + 0.53 + 0.93 = 9.93
   * - N1: overlaps, junctions and wiring (fF)
     - 2.18 + 1.37 + 0.76 = 4.32
     - 2.09 + 1.48 + 0.76 = 4.34
   * - VBN from the bench (V)
     - 0.729
     - 0.674
   * - current of the copies (µA) and N1's level (V)
     - 126.4 and 0.134
     - 64.5 and 0.124
   * - estimate (ps)
     - 56.5
     - 87.3
   * - simulated (ps)
     - 45.4
     - 69.2
   * - estimate over simulation
     - 1.24
     - 1.26

Only the ``tt`` column is in the test. The ``ss`` column is a single evaluation with the same code.

``test_first_stage_fall_against_ngspice`` in ``tests/test_handcalc.py`` runs its own ``bias`` bench at ``tt`` on the
extracted netlists and passes when the estimate lies between 0.67 and 1.5 of the simulation, so that either off by
a factor of 2 fails it. The estimate lies about a quarter above the simulation at both corners, and we have not
separated why.

Runs
----

The figures of `Operation`_, `Margin`_ and `Speed`_ come from one ``signoff run signoff/lipipe.toml`` on commit
12f6be8, on the netlists that ``signoff extract`` wrote for its layouts (``spec/values.csv`` of that run). The cross
corners come from ``make sweep`` on commit 968eddc, whose layouts and netlists are those of 12f6be8, and the run on
commit a30c7f8, with the bias pins of commit c96e00e, gave the same least margins. A second ``signoff run`` on
commit 6b41a41 gave every row of this datasheet within 0.2% of the run on 12f6be8. The hand
calculation's figures come from the steps of ``test_first_stage_fall_against_ngspice``, run with their figures
printed, at ``tt`` and ``ss`` on the same netlists. The Liberty figures are those of commit a30c7f8, characterised
with the kit driver's edge on the extracted netlists of that commit, and are read with the characteriser's own
reader from the committed Liberty files. The 8.9 ps of the stronger sizing come from a ``signoff sim`` of the
``dclk_margin`` bench with MN1 at 0.74 µm and MP1 at 1.12 µm, an intermediate step of the sizing that was not
committed. The fast corner is simulated at its own -40 C and at the margin rows' points; leakage at the fast corner
comes only from the Liberty run.
