CI time on two cores
====================

The architecture plans CI at 45 minutes on a machine with two cores, with 15 minutes of the 60 kept as slack
(*Design review of the architecture*, finding R2). This page records measured times in place of the planned ones, one
run at a time, with the run that made them.

Run
---

Commit ``4ddc79f`` was cloned into a new folder and run as
``env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run < /dev/null``, so ``nproc`` gave 2 and every
parallel step used two jobs. The machine was an Intel Xeon at 2.00 GHz with 8 cores, of which the run saw two. The
project at that commit holds the row template, ``lipipe_bias`` and ``lipipe_cdly``. The run ended in
``SIGNOFF OPEN`` with exit 0.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - Step
     - Planned on 2 cores
     - Measured (s)
   * - tools (checks only, nothing was missing)
     -
     - 0
   * - install Python packages into ``.venv``
     - 2 min
     - 49
   * - ``make``: layouts, LEF, Verilog and ``signoff extract``
     - 3 min (with extraction)
     - 6
   * - pytest, 108 tests
     - 2 min
     - 11
   * - ``signoff run``
     - 25 min (with the block)
     - 35
   * - whole run
     - 45 min
     - 109

Inside ``signoff run`` the checks ran two at a time. The longest were abutment (34 s), DRC of the two cells (23 s),
spec with the bias bench at both corners (16 s) and logic (16 s).

Not yet in the run
------------------

Characterisation, place and route of a block, the chain, pulse and hold benches, the faults and the block's DRC
come with later steps of the build order, so most of the planned budget is still unused. Each later step adds its
lines here with the run that measured them.
