# Pokick

Pokick is a small standard-cell library on the thick-oxide devices of IHP SG13G2 (`sg13_hv_nmos` and `sg13_hv_pmos`), and the test die that measures it on a shuttle. It gives the I/O side of a chip a 3.3 V logic row, and it carries three bootstrapped drivers so that the die can show whether the leakage-free driver of the enhanced bootstrapped CMOS driver letter is worth a place in that logic.

The row and its numbers are described in `doc/row.rst`, the cells and their sizes in `doc/cells.rst`. The design review's findings and the test or run that covers each are in `doc/design_review.rst`.

## Cells

| cell | function | state |
|---|---|---|
| tap | NWell and substrate ties | drawn, signed off in hv33 |
| fill_1, fill_2, fill_4, fill_8 | rails, wells and ThickGateOx | drawn, signed off in hv33 |
| inv_1 | Y = !A | drawn, signed off in hv33 |
| buf_4 | Y = A | drawn, signed off in hv33 |

Everything else that the specification names stands in `signoff/pending`.

## Setting up

You need these tools on the PATH: `klayout` (0.30), `magic`, `netgen`, `ngspice`, `make`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. The IHP SG13G2 kit must be installed under `$PDK_ROOT/ihp-sg13g2`.

Two commands do the work.

| command | what it does |
|---|---|
| `make` | draws every cell into `build/gds/`, writes the LEF views into `build/lef/` and runs `signoff run signoff/hv33.toml` |
| `make test` | runs the tests in `tests/` |

`make lef` copies the rebuilt LEF views into `lef/` for committing, and `make sizing` runs the schematic sizing bench of the unit inverter. CI runs `.ci/run`, which installs the packages, prints `signoff/pending`, runs `make` and then `make test`.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason, and no release is cut while that list holds a row. The locked limits `signoff/hv33.limits.toml` and `signoff/boot15.limits.toml` are exact copies of the specification's and are never edited here.

## Layout

| path | content |
|---|---|
| `layout/row.rb` | the row template and the PCell wrappers that every cell macro loads |
| `cells/CELL/` | a cell's CDL schematic and its KLayout Ruby layout macro |
| `lef/` | generated LEF views, committed |
| `pokick/` | Python drivers: the LEF writer and the row checks |
| `benches/` | SPICE benches |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests, with `tests/faults/` for planted faults |
| `doc/` | the row, the design review |

GDS files, extraction output and waveforms are built into `build/` and never committed.
