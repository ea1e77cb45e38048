# Routed block

This folder holds the block that OpenROAD-flow-scripts places and routes with our row cells on the `ihp-sg13g2`
platform. For now it is `cdly_line`, one `lipipe_bias` driving VBN and VBP of ten `lipipe_cdly` in series, with a
`lipipe_doenor4_1` and a `lipipe_doenor2_1` so that every drawn cell is placed and routed. Each DOE gate takes CLK
from the line and CLKD from the delay cell that this CLK feeds, and its unused inputs are tied low by a kit
`sg13g2_tielo`. The block shows that the cells route and pass the sign-off's DRC and LVS, and it is not a working
chain. The demonstrator's chains will join it as a second design that shares `config.mk` and the Tcl hooks.

| Port | Direction | Use |
|---|---|---|
| `CLK` | input | clock into the first delay cell and the NOR4 |
| `A` | input | input A of the NOR4 |
| `CLKD` | output | CLKD of the tenth delay cell |
| `Y` | output | Y of the NOR2, whose A is the NOR4's Y |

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
| final database | `build/block/results/ihp-sg13g2/cdly_line/base/6_final.odb` |
| final layout | `build/block/results/ihp-sg13g2/cdly_line/base/6_final.gds` |
| detailed-route log | `build/block/logs/ihp-sg13g2/cdly_line/base/5_2_route.log` |

The netlist is read through `SYNTH_NETLIST_FILES`, so synthesis only copies it. The nets are marked do-not-touch
before the floorplan, because the chain netlist is later written from this Verilog and the routed block's
parasitics, and a buffer added by the flow would break that match. The flow therefore ends with the fourteen
instances of the Verilog plus the platform's fill and decap cells.

The clock in `cdly_line.sdc` is virtual. Every lipipe stage takes its own clock net, and with the clock on the CLK
port CTS treated the DOE gate's CLK pin as a sink and tried to buffer a net that is kept as drawn. The top Makefile empties `build/block` before each run, because ORFS keeps its KLayout technology file,
with the LEF list of its first run, and a cell added later then landed in the final GDS with the wrong transform.

## Where the block differs from the platform

The platform's `make_tracks.tcl` puts Metal3 on a 0.48 um pitch, which does not divide the 3.78 um row. We use
`tracks.tcl` instead, with Metal3 at the kit's 0.42 um, so VBN and VBP lie on a track in every row and in flipped
rows. Metal1 takes the kit's 0.42 um for the same reason. On the platform's 0.48 um its tracks crossed each row at
another height, so a pin could find a track in one row and none in the next, and the router's access to a cell
depended on where it was placed. The same file puts Metal2 at the kit's 0.48 um instead of the platform's 0.42 um,
because every signal pin of our cells covers a vertical Metal2 track of the 0.48 um grid and the core starts on a
whole site. On the block of
commit f2cd102 the detailed router found 497 via access points on the 55 cell pins with the platform's Metal2
tracks and 511 with ours, and both runs ended with no violation. Two hooks hold this in place. After the floorplan, `check_grid.tcl` places every Metal3 pin of every lipipe
cell in every row and both flips and stops the flow if one misses a track. After detailed routing,
`report_access.tcl` prints each VBN and VBP access point into the route log and stops the flow if one lies off a
track. With the platform's tracks, 8 of the 22 bias access points were off the grid.

The floorplan is given as a die and core area. The core is 210 sites by 27 rows, and the margin around it holds
the platform's power ring. Placement keeps one site of padding on each side of every cell. Without it, abutting
delay cells joined their full-width bias pins at the cell edges, and the detailed router stopped with DRT-0206 on
VBN and VBP. Ports are not buffered. Note that our Liberty files carry a default transition and capacitance limit. Without
them OpenSTA read an undefined slew limit on our pins, and the flow's stage reports failed at random with a Tcl domain
error.

The power grid, tap handling, fill cells, pin placement and placement density are the platform's. Our cells carry
their own taps, so the platform's tap step only cuts the rows. The platform's TopMetal1 stripes do not cross our
cells in this placement, so we also ran the flow once with the stripes moved over the delay cells. The via stacks
then landed on their rails and the block still passed DRC and LVS.

## Warnings in the logs

These warnings are expected and were judged harmless.

| Warning | Why it is harmless here |
|---|---|
| `CTS-0082`, `CTS-0083`, `CTS-0041` | the block has no flip-flops, so there is no clock tree to build, and every clock net has one sink |
| `GPL-0102`, `FLW-0013`, the unconstrained `CLKD` in check_setup | the only timed port is `CLK`, and no path has a slack to work on |
| `STA-0450` | the SDC's clock is virtual (see above), so the timer has no clock network to propagate it through |
| `EST-0027` | the floorplan's timing repair runs on wire-load estimates and changes nothing, because the nets are do-not-touch |
| `DRT-0349` (`LEF58_ENCLOSURE` without a cut class) | the router skips a rule of the kit's technology LEF, and the kit's DRC deck in `signoff` checks the routed layout instead |
| `GUI-0010`, `GUI-0066`, `GUI-0076` | the report images of the final step |
