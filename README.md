# lipipe

lipipe is a cell library for nanopipelined logic in IHP SG13G2, built on the 1.2 V thin-oxide transistors. In a
nanopipeline each clock phase drives one dynamic gate and no flip-flop sits between stages, so the clock period comes
down to about two gate delays instead of a register's overhead. The gates follow the DOE form of the thesis
'Development and evaluation of Nanopipeline-based logic architectures' (chapter 2 and section 3.3). A DOE gate is a
footed dynamic stage whose dynamic node meets a delayed clock, CLKD, in a NAND that drives an inverter. Its output can
only rise after CLKD rises and only fall after CLKD falls, so neighbouring stages of a two-phase chain still overlap
at a 50% duty cycle. A Domino chain has no such overlap and stops after its second gate.

## Getting started

On a fresh machine, from the repository's root:

```sh
make
make test
```

`make` creates a Python environment in `.venv`, installs lipipe with its pinned dependencies, and builds the layouts,
LEF abstracts and extracted netlists under `build/`. It then characterises the extracted cells into one Liberty file
a corner, writes the Verilog models with delays and timing checks from those files, compares the DOE NOR4 with the
kit's `sg13g2_nor4_1` and the Domino OR4 with the kit's `sg13g2_or4_1` (`make compare`, into `build/results/`), and
places and routes the block in `block/`.
`make test` runs the test suite and then the sign-off. CI runs the same two commands through `.ci/run`, which also
installs missing tools from Debian and prints the time of every step. The Liberty files cover the corners `tt`,
`ss` and `ff` of `signoff/lipipe.toml`.

`make sweep` runs the library's study, which is not part of CI. For now it runs the delay cell's margin over the
DOE NOR4's discharge at the cross corners `sf` and `fs`, which the sign-off does not know, and writes
`doc/results/dclk_cross_corners.rst`. A test compares that report's hash with the current sources, so it must be
run again after the cells or the bench change.

## Cells

| Cell | Function | Width | Datasheet |
|---|---|---|---|
| `lipipe_bias` | sets VBN and VBP for the delay cells | 11 sites, 5.28 um | `doc/datasheets/lipipe_bias.rst` |
| `lipipe_cdly` | CLKD follows CLK after the starved delay | 12 sites, 5.76 um | `doc/datasheets/lipipe_cdly.rst` |
| `lipipe_doenor2_1` | DOE NOR2, Y = !(A \| B) while CLK and CLKD are high | 17 sites, 8.16 um | `doc/datasheets/lipipe_doenor2_1.rst` |
| `lipipe_doenor4_1` | DOE NOR4, Y = !(A \| B \| C \| D) likewise | 17 sites, 8.16 um | `doc/datasheets/lipipe_doenor4_1.rst` |
| `lipipe_domor4_1` | Domino OR4, X = A \| B \| C \| D while CLK is high, 0 in precharge | 12 sites, 5.76 um | `doc/datasheets/lipipe_domor4_1.rst` |

Every cell is 3.78 um high and abuts the kit's `sg13g2_stdcell` rows. The Domino OR4 is the reference that shows
why a two-phase Domino chain stops, and it is compared with the kit's `sg13g2_or4_1` in
`doc/results/domor4_comparison.rst`. The rest of the central set (the entry and exit latches and the demonstrator
block) and the later cells are listed in `signoff/pending` until they are built.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off, `signoff run signoff/lipipe.toml`, and the extracted netlists |
| ngspice | every simulation and the characterisation, with the kit's models |
| OpenROAD-flow-scripts | placing and routing the block, found through `$FLOW_HOME` |
| KLayout | the kit's DRC deck, and `klayout.db` for drawing the cells |
| Magic and Netgen | extraction and LVS inside `signoff` |
| IHP SG13G2 kit | models, DRC deck and the `sg13g2_stdcell` cells, read from `$PDK_ROOT/ihp-sg13g2` |
| Python 3.11 or newer | the generators and the tests |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending` with its reason, and the list is printed on every run. Note that Debian 13 has no package for
Magic, so `.ci/run` stops with a message on a machine that lacks it.

## Layout

| Path | Contents |
|---|---|
| `lipipe/` | the Python package with the row template, drawing primitives, cell generators and view writers |
| `cells/` | CDL schematics, written as source and never derived from the layout |
| `lef/`, `lib/`, `verilog/` | committed views, each marked with the generator that wrote it |
| `block/` | demonstrator netlist, flow configuration and constraints |
| `benches/` | SPICE decks for the sign-off's own benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheets, the design review table, and results in `doc/results/` with the run that made them |
| `tests/` | pytest suite, with `tests/cases/` for inputs we wrote, `tests/fixtures/` for files from elsewhere and `tests/faults/` for deliberate faults |

Layouts are built into `build/gds/` and never committed. After a cell changes, `make views` rewrites the committed LEF
in `lef/`, the Liberty in `lib/` and the Verilog in `verilog/`. The sign-off compares each of them with the views of
a clean build, so a stale view fails.

The Liberty tables are made with the kit's thresholds and with an input edge shaped like a kit driver's, as the
kit's own tables are. The edge is the mean of the rising and falling output of two `sg13g2_inv_1`, written as time
and share of swing under `[models]` in `signoff/lipipe.toml`, where the sign-off's arcs check reads it too. At a
point of the kit's grid our characteriser gives the kit's own figures for `sg13g2_nor4_1` within 3% at `tt`, so
timing that mixes our cells with the kit's is read on one footing. `python -m lipipe.characterise.edge` simulates the
inverter pair and prints the line, and a test compares it with the configured edge.

## What the generator stack could and could not express

The generator stack we started from is PDKMaster, c4m-flexcell and c4m-pdk-ihpsg13g2. An earlier probe, made before
the design was planned, found that c4m-flexcell's compactor does not fit the kit's row. On a canvas 3.78 um high with
a 0.48 um grid its `inv_x1` and `nor4_x0` broke the kit's DRC (Gat.c, Cnt.j, CntB.*, pSD.i, M1.c1 and LU.a among
others), and its NOR and NAND cells failed to build at all with a minimum width of 0.3 um. Its own 5.31 um row gave a
`nor4_x0` that passed the kit's DRC, but that row does not abut `sg13g2_stdcell`.

We then drew single devices with the layout factory of c4m-pdk-ihpsg13g2 and ran the kit's DRC deck on each. The run
used PDKMaster 0.12.1, c4m-pdk-ihpsg13g2 0.1.3 and pdkmaster-io-klayout 0.1.8 for the GDS, and the deck ran in
KLayout 0.30.8 without the density rules. There were three devices, `sg13g2_lv_nmos` with W = 0.74 um at L = 0.13 um
and at L = 0.3 um, and `sg13g2_lv_pmos` with W = 1.12 um at L = 0.13 um, each drawn in four ways.

| Drawn as | Rules broken |
|---|---|
| the factory's bare device (active, gate, implant and well) | LU.b on each NMOS, LU.a on the PMOS |
| with source, drain and gate contacts from the factory | the same, and M1.d on the gate contact's Metal1 |
| as above, with a substrate or well tap below | M1.d on the gate contact's Metal1 |
| as above, with that Metal1 widened to 0.30 x 0.32 um | none |

The latch-up rules ask for a tap within 20 um, which every row cell carries under its rails. M1.d is the 0.09 um²
minimum area of Metal1, and the factory's default gate contact leaves a pad of 0.16 x 0.26 um. So the factory draws a
correct transistor, and with a tap and a larger gate pad added by the caller all three devices passed.

Since the compactor cannot draw our row and the single devices need the same taps and pads that our own drawing adds
anyway, lipipe takes only the layer numbers and rule values from c4m-pdk-ihpsg13g2 (in `lipipe/rules.py`). The
template, the devices, placement and wiring are drawn with `klayout.db`, so every shape in a cell comes from one place.
Transistors are drawn on device rows (`lipipe/rows.py`). A generator lists a row's straps and gates by the names in
the cell's CDL, so the widths, lengths and finger counts come from the schematic, and the row spaces, shares and
contacts them by the kit's rules and refuses a finger that sits between the wrong nets.
