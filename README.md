# roic

roic generates the column readout of a microbolometer focal plane from one description. The circuit is the dual-integration CDS readout of "Column readout circuit with dual integration CDS for infrared imagers" (Park, Yang, Ahn and Kim, IEICE Electronics Express). Each cell is described once in Python, and both its SPICE netlist and its layout are written from that description. Placement and routing use laygo2 templates and grids on the project's own device drawings, and the layout is exported to GDS through klayout.db.

The SKY130 kit (sky130A) is built. The IHP SG13G2 kit (ihp-sg13g2) is accepted by the command line and answers that it is not built yet.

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
| split ratio N = 1 + C1/C2 | `N` | `--split` | 1, 2, 4 or 8 |
| description | `SPEC` | `--spec` | YAML file, default `specs/column.yaml` |

For example, `make KIT=sky130A N=4` runs `python -m roic build --kit sky130A --spec specs/column.yaml --split 4`. An unknown kit, any other N, a missing or malformed YAML file, a missing or unknown key, and a value of the wrong type or out of range are refused with a one-line message and a non-zero exit, and nothing is written under `build/`.

## Outputs

Everything is written under `build/KIT/nN/` and is never committed.

| Output | Path |
|---|---|
| SPICE netlist of each cell, with the cells below it | `spice/CELL.spice` |
| GDS of each cell | `gds/CELL.gds` |
| build report, naming what was drawn outside laygo2's grids | `report.txt` |

The cells built so far are `current_mirror`, `diff_pair` and `amp`. The design of the amplifier and its measured figures are in `doc/amp.rst`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. It runs the kit's DRC and LVS, extracts parasitics, and simulates the project's benches in `benches/` on the extracted netlists at every corner of the specification:

```
make signoff          # or: signoff run signoff/column_sky130.toml
```

Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which holds every part of the column that is not built or not met yet.

## Continuous integration

`.ci/run` installs what it uses, builds every split ratio from source, runs `make test`, runs `signoff run signoff/column_sky130.toml` and prints `signoff/pending`. The stage times are kept in `doc/ci_times.rst`.
