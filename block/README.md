# Routed block

This folder holds the block that OpenROAD-flow-scripts places and routes with our row cells on the `ihp-sg13g2`
platform. For now it is `pin_access`, which shows that the router reaches every pin of every row cell however the cell
stands and whatever stands beside it. It has two parts. The line is one `lipipe_bias` driving VBN and VBP of ten
`lipipe_cdly` in series, and the flow places it. Two rows of the core are placed from our table instead. They hold each
of the five row cells in R0 and MY in an unflipped row and in MX and R180 in a flipped row, beside kit cells and beside
each other, with delay cells abutting on purpose. Each DOE gate takes CLK and CLKD around one of the delay cells, and
its unused inputs are tied low by a kit `sg13g2_tielo`. Two Domino OR4 in series at each end of a row run on
the row's clock, and the second one drives input B of the row's last NOR4. Every signal pin of every lipipe instance is on a net, so the
router has to reach it. The block shows that the cells route and pass the sign-off's DRC and LVS, and it is not a
working chain. The demonstrator's chains will join it as a second design that shares `config.mk` and the Tcl hooks.

| Port | Direction | Use |
|---|---|---|
| `CLK` | input | clock into the line's first delay cell, and through `buf_u` into the unflipped row |
| `A` | input | through `inv_u` into input A of the unflipped row's first NOR4 |
| `CLKD` | output | CLKD of the line's tenth delay cell |
| `Y` | output | Y of the flipped row's last NOR4 |

## Running the flow

`make` runs the flow after the cells are built, and `make block` runs it alone. `FLOW_HOME` must point to the flow
folder of OpenROAD-flow-scripts, and the flow uses `JOBS` cores (all of them unless given). The Liberty comes from
`LIPIPE_LIBERTY`, which defaults to `lib/lipipe_tt.lib`. The flow's output goes to `build/block`, and nothing is
written into `FLOW_HOME`. Because the netlist skips synthesis, ORFS cannot tell that its results are current, so the
top Makefile leaves a stamp in `build/block` and runs the whole flow again only when a layout, LEF, Liberty or file
of `block/` has changed. To try another Liberty file, remove the stamp first, for example
`rm build/block/.done && make block LIPIPE_LIBERTY=/path/to/other.lib`.

| Result | Path |
|---|---|
| final database | `build/block/results/ihp-sg13g2/pin_access/base/6_final.odb` |
| final layout | `build/block/results/ihp-sg13g2/pin_access/base/6_final.gds` |
| detailed-route log | `build/block/logs/ihp-sg13g2/pin_access/base/5_2_route.log` |

The netlist is read through `SYNTH_NETLIST_FILES`, so synthesis only copies it. The nets are marked do-not-touch
before the floorplan, because the chain netlist is later written from this Verilog and the routed block's
parasitics, and a buffer added by the flow would break that match. The flow therefore ends with the 45 instances of
the Verilog plus the platform's fill and decap cells.

The clock in `pin_access.sdc` is virtual. Every lipipe stage takes its own clock net, and with the clock on the CLK
port CTS treated the DOE gate's CLK pin as a sink and tried to buffer a net that is kept as drawn. The top Makefile
empties `build/block` before each run, because ORFS keeps its KLayout technology file, with the LEF list of its first
run, and a cell added later then landed in the final GDS with the wrong transform.

## Placement table

`pin_access.place` holds one instance a line with its row, site and orientation. Rows and sites count from 0 at the
lower left of the core, so `delay_u1 12 46 R0` puts `delay_u1` unmirrored on site 46 of row 12. After the floorplan,
`floorplan.tcl` runs `placement.tcl` and then `check_grid.tcl`. The placement script places the table's instances
FIRM, so that neither placer moves or mirrors them, and then checks that every lipipe row cell of the netlist stands
in all four orientations. It fails the flow on a line that is not four fields, a row or site that is no whole number,
an unknown orientation, an instance that is not in the netlist or is listed twice, a row or site off the core, an
orientation that the row cannot take and two instances that overlap. We read the table after the floorplan rather
than through `FOOTPRINT_TCL`, because that hook makes the platform skip pin placement and load its pad cells.

Both rows list the same cells from site 6 to site 202, left to right. The flipped row turns each R0 cell of the
unflipped row into MX and each MY cell into R180, and its names end in `_f` instead of `_u`.

| Instance | Cell | Row 12, unflipped | Row 13, flipped |
|---|---|---|---|
| `domino_u1` | `lipipe_domor4_1` | R0 | MX |
| `doe_u1` | `lipipe_doenor4_1` | R0 | MX |
| `bias_u1` | `lipipe_bias` | R0 | MX |
| `delay_u1`, `delay_u2` | `lipipe_cdly` | R0 | MX |
| `delay_u3` | `lipipe_cdly` | MY | R180 |
| `doe_u2` | `lipipe_doenor2_1` | MY | R180 |
| `delay_u4` | `lipipe_cdly` | MY | R180 |
| `inv_u` | `sg13g2_inv_1` | R0 | MX |
| `doe_u3` | `lipipe_doenor2_1` | R0 | MX |
| `doe_u4` | `lipipe_doenor4_1` | MY | R180 |
| `delay_u5` | `lipipe_cdly` | MY | R180 |
| `delay_u6` | `lipipe_cdly` | R0 | MX |
| `buf_u` | `sg13g2_buf_1` | MY | R180 |
| `bias_u2` | `lipipe_bias` | MY | R180 |
| `tie_u` | `sg13g2_tielo` | R0 | MX |
| `domino_u2` | `lipipe_domor4_1` | MY | R180 |

So the delay cells meet left edge to right edge, right edge to right edge and left edge to left edge. `bias_u1` drives
the three delay cells that abut it and `delay_u4`, which stands two cells away. `bias_u2` drives the abutting pair
`delay_u5` and `delay_u6` from behind `buf_u`. Each bias net therefore has pins that touch a neighbour of the same net
and pins that the router must reach across other cells.

## Where the block differs from the platform

The platform's `make_tracks.tcl` puts Metal3 on a 0.48 um pitch, which does not divide the 3.78 um row. We use
`tracks.tcl` instead, with Metal3 at the kit's 0.42 um, so VBN and VBP lie on a track in every row and in flipped
rows. Metal1 takes the kit's 0.42 um for the same reason. On the platform's 0.48 um its tracks crossed each row at
another height, so a pin could find a track in one row and none in the next, and the router's access to a cell
depended on where it was placed. The same file puts Metal2 at the kit's 0.48 um instead of the platform's 0.42 um,
because every signal pin of our cells covers a vertical Metal2 track of the 0.48 um grid and the core starts on a
whole site. On the block of commit f2cd102 the detailed router found 497 via access points on the 55 cell pins with
the platform's Metal2 tracks and 511 with ours, and both runs ended with no violation. With the platform's tracks, 8 of
the 22 bias access points were off the grid.

Two hooks hold this in place. After the floorplan, `check_grid.tcl` places every Metal3 pin of every lipipe cell in
every row and both flips and stops the flow if one misses a track. After detailed routing, `report_access.tcl` prints
a line for each signal pin of each lipipe instance into the route log, with the master, orientation, net, number of
access points and the preferred one. It stops the flow if such a pin has no net, no routed wire, no access point or
no preferred one, if a VBN or VBP pin is reached off the Metal3 tracks, or if a row cell no longer stands in all four
orientations. The router keeps its access points for each class of like instances, which Tcl cannot read directly, so
the script counts them in a scratch copy of the database.

The floorplan is given as a die and core area. The core is 210 sites by 27 rows, and the margin around it holds
the platform's power ring. Cells abut without padding. Up to commit a32494a the VBN and VBP pins of `lipipe_bias` and
`lipipe_cdly` ran the full width of the cell, so the pins of abutting cells touched. Placement kept one site of padding
for that reason, because abutting delay cells had stopped the detailed router with DRT-0206. A trial run of this
block with those pins and no padding stopped in the same way, on `vbn_u1`, `vbp_u1`, `vbn_f1` and `vbp_f1`, and the
router named `delay_u2` and `delay_f2`, in the middle of four abutting cells, as not reached. Since commit c96e00e the
bias pins stop 0.105 um short of each cell edge, half the Metal3 space. Abutting cells now leave one space between
their pins, and the router reaches each of them. Two abutting cells on different bias nets no longer short either.

Ports are not buffered. Note that our Liberty files carry a default transition and capacitance limit. Without them
OpenSTA read an undefined slew limit on our pins, and the flow's stage reports failed at random with a Tcl domain
error.

The power grid, tap handling, fill cells, pin placement and placement density are the platform's. Our cells carry
their own taps, so the platform's tap step only cuts the rows. In the final database the grid's TopMetal1 stripes
cross the table rows at x = 36.16, 73.96 and 111.76 um, and their via stacks land on the rails of `doe_u1`,
`delay_u4`, `bias_u2` and the cells above them, so the sign-off's DRC and LVS of the block cover that case.

## Results of the run on commit af1a496

The run was `make block JOBS=4`, which printed `place and route: 213 s`. The flow placed the line's cells in R0
and MX only, and its delay cells abutted in four pairs, two in flipped rows and two in unflipped ones.

| Cell | R0 | MY | MX | R180 |
|---|---|---|---|---|
| `lipipe_bias` | `bias_u1` | `bias_u2` | `bias`, `bias_f1` | `bias_f2` |
| `lipipe_cdly` | `delay_2`, `_4`, `_5`, `_7`, `_10`, `delay_u1`, `_u2`, `_u6` | `delay_u3`, `_u4`, `_u5` | `delay_1`, `_3`, `_6`, `_8`, `_9`, `delay_f1`, `_f2`, `_f6` | `delay_f3`, `_f4`, `_f5` |
| `lipipe_doenor2_1` | `doe_u3` | `doe_u2` | `doe_f3` | `doe_f2` |
| `lipipe_doenor4_1` | `doe_u1` | `doe_u4` | `doe_f1` | `doe_f4` |
| `lipipe_domor4_1` | `domino_u1` | `domino_u2` | `domino_f1` | `domino_f2` |

| Figure | Value |
|---|---|
| violations after the last detailed-route iteration | 0 (14, then 1, then 0) |
| DRT-0085 or DRT-0087 in the route log | none |
| lipipe instances and their signal pins | 39 and 170 |
| lipipe signal pins without an access point | 0 |
| access points on those pins | 2064 |
| pins without an access point in the router's own count (`#stdCellPinNoAp`) | 0 of 180 |
| `signoff run signoff/lipipe.toml --only routed` | PASS, 6 of 6 items, LVS 1809 devices match, KLayout DRC no violation |

The router found these access points on each pin. Where instances of one orientation differ, the range is given.

| Cell | Pin | R0 | MY | MX | R180 |
|---|---|---|---|---|---|
| `lipipe_bias` | VBN, VBP | 13 | 12 | 13 | 12 |
| `lipipe_cdly` | CLK | 4 | 4 | 4 | 4 |
| `lipipe_cdly` | VBN, VBP | 13 to 14 | 13 to 14 | 13 to 14 | 13 to 14 |
| `lipipe_cdly` | CLKD | 6 | 6 | 6 | 6 |
| `lipipe_doenor2_1` | A | 24 | 24 | 24 | 24 |
| `lipipe_doenor2_1` | B | 21 | 21 | 21 | 21 |
| `lipipe_doenor2_1` | CLK | 8 | 8 | 8 | 8 |
| `lipipe_doenor2_1` | CLKD | 14 | 14 | 14 | 14 |
| `lipipe_doenor2_1` | Y | 7 | 7 | 7 | 7 |
| `lipipe_doenor4_1` | A | 21 | 21 | 21 | 21 |
| `lipipe_doenor4_1` | B, C | 24 | 24 | 24 | 24 |
| `lipipe_doenor4_1` | D | 18 | 18 | 18 | 18 |
| `lipipe_doenor4_1` | CLK | 8 | 8 | 8 | 8 |
| `lipipe_doenor4_1` | CLKD | 5 | 5 | 5 | 5 |
| `lipipe_doenor4_1` | Y | 6 | 6 | 6 | 6 |
| `lipipe_domor4_1` | A | 23 | 23 | 23 | 23 |
| `lipipe_domor4_1` | B, C | 26 | 26 | 26 | 26 |
| `lipipe_domor4_1` | D | 20 | 20 | 20 | 20 |
| `lipipe_domor4_1` | CLK | 3 | 3 | 3 | 3 |
| `lipipe_domor4_1` | X | 5 | 5 | 5 | 5 |

## Warnings in the logs

These warnings are expected and were judged harmless.

| Warning | Why it is harmless here |
|---|---|
| `CTS-0082`, `CTS-0083` | the block has no flip-flops, so there is no clock tree to build |
| 8 unclocked register pins and 8 unconstrained endpoints in check_setup | the clock is virtual, so no clock reaches the CLKD pin of a DOE gate and its input A has no setup check |
| `STA-0450` | the SDC's clock is virtual (see above), so the timer has no clock network to propagate it through |
| `EST-0027` | the floorplan's timing repair runs on wire-load estimates and changes nothing, because the nets are do-not-touch |
| `DRT-0349` (`LEF58_ENCLOSURE` without a cut class) | the router skips a rule of the kit's technology LEF, and the kit's DRC deck in `signoff` checks the routed layout instead |
| `GUI-0010`, `GUI-0066`, `GUI-0076` | the report images of the final step |
