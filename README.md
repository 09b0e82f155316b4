# roic

roic generates the column readout of a microbolometer focal plane from one description. The circuit is the dual-integration CDS readout of "Column readout circuit with dual integration CDS for infrared imagers" (Park, Yang, Ahn and Kim, IEICE Electronics Express). Each cell is described once in Python, and both its SPICE netlist and its layout are written from that description. Placement and routing use laygo2 templates and grids on the project's own device drawings, and the layout is exported to GDS through klayout.db.

Both kits are built: SKY130 (sky130A) with the 3.3 V devices nfet_g5v0d10v5 and pfet_g5v0d10v5, and IHP SG13G2 (ihp-sg13g2) with sg13_hv_nmos and sg13_hv_pmos. Each kit module holds the kit's layers by role, its rules and pitches and the project's own device templates, so every generator runs unchanged on both.

## Set-up

On a fresh machine two commands do all the set-up:

```
make          # builds the default column: sky130A, N = 2
make test     # runs the tests
```

`make` creates a virtual environment in `.venv`, installs the package and its Python dependencies (laygo2, klayout, numpy, pyyaml, matplotlib, pytest), and builds. Python 3.11 is needed.

## Inputs

| Input | Make variable | Command-line option | Values |
|---|---|---|---|
| kit | `KIT` | `--kit` | `sky130A` or `ihp-sg13g2` |
| split ratio N = 1 + C1/C2 | `N` | `--split` | 1, 2, 4 or 8, or several of them |
| description | `SPEC` | `--spec` | YAML file, default `specs/column.yaml` |

For example, `make KIT=ihp-sg13g2 N=4` builds the SG13G2 column at N = 4, and `make KIT=sky130A N=4` runs `python -m roic build --kit sky130A --spec specs/column.yaml --split 4`. `make N="1 2 4 8"` builds all four split ratios in one command, which draws the cells that do not change with N once; CI builds this way. An unknown kit, any other N, a missing or malformed YAML file, a missing or unknown key, and a value of the wrong type or out of range are refused with a one-line message and a non-zero exit, and nothing is written under `build/`.

## Outputs

Everything is written under `build/KIT/nN/` and is never committed.

| Output | Path |
|---|---|
| SPICE netlist of each cell, with the cells below it | `spice/CELL.spice` |
| GDS of each cell | `gds/CELL.gds` |
| build report, naming what was drawn outside laygo2's grids | `report.txt` |

The cells built so far, on both kits, are listed below. Every build writes all of them, and only `amp` changes with N, because its Miller capacitor is split in the C1:C2 ratio. `src/roic/model.py` is the hand model of equations (1), (2) and (8) that the integrator is checked against. `doc/row.rst` describes a row of the column (the integrator with its input unit, hold cell and bolometers) and the `row` testbench that holds its charge balance, gain balance and memory.

| Cell | Contents | Document |
|---|---|---|
| `current_mirror`, `diff_pair` | common-centroid MOS arrays with dummies on every side | `doc/amp.rst` |
| `amp` | two-stage Miller amplifier, Miller capacitor in sections CM1 and CM2 behind a PMOS nulling resistor (`miller_resistor`) | `doc/amp.rst` |
| `cint_n1`, `cint_n2`, `cint_n4`, `cint_n8` | 16 MIM units of 187.5 fF split into C1 and C2 at each N | `doc/primitives.rst` |
| `chold` | C_RS and C_SS, 8 MIM units of 250 fF each, interleaved | `doc/primitives.rst` |
| `switch_line`, `switch_reset`, `switch_sample` | transmission gates with half-size dummies and their own inverter, no end dummies or dummy rows | `doc/primitives.rst` |
| `poly_resistor` | 16-unit poly string of the calibration DAC with dummy ends | `doc/primitives.rst` |
| `integrator_n1`, `integrator_n2`, `integrator_n4`, `integrator_n8` | `amp_nN` with its Miller capacitor split and trimmed for the summing-node capacitance, `cint_nN`, reset, C1, park (`switch_park`) and Miller-section (`switch_miller`) switches, and the PMOS `comp_nN` that cancels the Miller switch's charge; loop margins in both resets and both counts | `doc/integrator.rst`, `doc/integrator_loop.rst` |
| `hold` | `chold` with a top-plate switch to VCOM and a bottom-plate switch to OUT for each capacitor, all `switch_sample`, and a clear of each bottom plate to VCOM before it joins the output | `doc/hold.rst` |
| `switch_pair` | the two line switches onto the summing node, LINE_S and LINE_CDS, in one common-centroid array of each device type | `doc/input_unit.rst` |
| `input_unit` | `switch_pair` and six `switch_line` cells that steer the four lines between SUM and VCOM, break-before-make, with the gap made from each control | `doc/input_unit.rst` |

## Source folders

| Folder | Contents | Where a new one goes |
|---|---|---|
| `src/roic/kits/` | one module for each kit: layers by role, rules, pitches, device templates, tap and MIM data | a new kit is a new module, listed in `kits/__init__.py` |
| `src/roic/layout/` | laygo2 drawing, MOS and MIM arrays, via stacks, tap rings, block routing, GDS export | |
| `src/roic/cells/` | cell generators, each building one `Cell` with its netlist and layout | a new cell, called from `build.py` |
| `src/roic/rules/` | the project's own guard ring and arrays rules, which read the GDS alone | |
| `src/roic/lvs.py` | the KLayout LVS stage of SG13G2 | |
| `benches/` | ngspice decks that `signoff` runs | |
| `signoff/` | sign-off configurations, the locked limits and `pending` | |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. It runs the kit's DRC and LVS, extracts parasitics, and simulates the project's benches in `benches/` on the extracted netlists at every corner of the specification:

```
make signoff                    # or: signoff run signoff/column_sky130.toml
make signoff KIT=ihp-sg13g2     # or: signoff run signoff/column_sg13g2.toml
```

Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which holds every part of the column that is not built or not met yet.

Two more configurations of each kit serve studies outside CI. `signoff/crossings_KIT.toml` adds the crossings of the specification's ranges as corners, and `signoff/study_KIT.toml` holds the operating-point, offset and hand-check benches of the amplifier, the switch, the capacitor arrays and the resistor string, for example `signoff sim signoff/study_sky130.toml amp_offset --samples 40 --corner tt`.

The requirements name the kit's own KLayout LVS deck as the LVS of SG13G2, and `signoff` matches layouts with Magic and netgen. The project therefore also runs the deck under `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs` on every SG13G2 cell with `make klayout-lvs KIT=ihp-sg13g2`, which fails on a mismatch, on a deck that cannot run and on a report that cannot be read.

Two layout rules are the project's own, because extraction cannot see what they guard. Both read the GDS alone and exit non-zero on any problem:

```
.venv/bin/python -m roic.rules.guard_ring sky130A build/sky130A/n2/gds/*.gds
.venv/bin/python -m roic.rules.arrays sky130A build/sky130A/n2/gds/*.gds
```

The guard ring rule fails when a device does not lie inside a closed tap ring of its type. The arrays rule fails on a missing array position, a side without dummies, a device with no units that the array does not declare empty, centroids more than one grid step apart, and a unit label that sits on no unit or a unit with no label. `doc/primitives.rst` describes both, and the signoff configurations plant a fault for each (`tests/faults/`).

## Continuous integration

`.ci/run` installs what it uses, builds every split ratio of both kits from source, runs the own arrays and guard ring rules on every GDS, runs the KLayout LVS stage on every SG13G2 cell at N = 2 and on `amp` at the other split ratios, runs `make test`, runs `signoff run` on `signoff/column_sky130.toml` and `signoff/column_sg13g2.toml` side by side, and prints `signoff/pending`. It fails when any stage fails. The stage times are kept in `doc/ci_times.rst`.
