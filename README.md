# Pokick

Pokick is a small standard-cell library on the thick-oxide devices of IHP SG13G2 (`sg13_hv_nmos` and `sg13_hv_pmos`), and the test die that measures it on a shuttle. It gives the I/O side of a chip a 3.3 V logic row, and it carries three bootstrapped drivers so that the die can show whether the leakage-free driver of the enhanced bootstrapped CMOS driver letter is worth a place in that logic.

The row and its numbers are described in `doc/row.rst`, the cells, their sizes and their characterisation in `doc/cells.rst`, the routed hv33 and boot15 blocks and how you use the library in your own OpenROAD-flow-scripts design in `doc/block.rst`, and the bootstrapped drivers, their bench and the shared load in `doc/drivers.rst`. The design review's findings and the test or run that covers each are in `doc/design_review.rst`.

## Cells

| cell | function | state |
|---|---|---|
| tap | NWell and substrate ties | drawn and characterised |
| fill_1, fill_2, fill_4, fill_8 | rails, wells and ThickGateOx | drawn and characterised |
| inv_1 | Y = !A | drawn and characterised in both configurations |
| buf_4 | Y = A | drawn and characterised in both configurations |
| bsdrv_4 | Y = A, the letter's Fig. 2 | drawn and characterised at the boot15 corners |
| bsconv_4 | Y = A, the letter's Fig. 1(a) | schematic, judged by the driver and start-up benches |
| bsee_4 | Y = A, the letter's Fig. 1(b), rebuilt from its text | schematic, judged by the driver and start-up benches |
| buf_16 | Y = A, the row's strong buffer | schematic, judged by the driver and start-up benches |
| rcload | the drivers' shared 1 kOhm, 1 pF load, not a row cell | drawn and checked by its bench |

`signoff run signoff/hv33.toml` passes for the hv33 cells, with the routed hv33 block of 320 inv_1 and buf_4 instances. `signoff run signoff/boot15.toml` judges inv_1, buf_4, tap, the fill cells, bsdrv_4 and rcload at the 1.5 V corners, the rows of the three drivers on bsdrv_4's own netlist and on the schematics of bsconv_4, bsee_4 and buf_16, and the routed boot15 block of 200 inv_1, buf_4 and bsdrv_4 instances. Both configurations run the project's row deck, `decks/hvrow.drc`. What is not built yet, and what signoff can't judge, stands in `signoff/pending`.

## Setting up

The EDA tools and the kit are prerequisites of the machine, which you install yourself: `klayout` (0.30), `magic`, `netgen`, `ngspice`, `openroad`, `yosys`, `sta`, `make`, Python 3.11 with pip and `signoff`, the project's sign-off command, on the PATH, OpenROAD-flow-scripts with its `flow` folder in `$FLOW_HOME` (the Makefile defaults it to `/opt/orfs/flow`), and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

The Python packages need no step of yours. Before it runs any Python, `make` checks the versions pinned in `requirements.txt` and installs those that the interpreter lacks into `build/python/`, a folder of the clone that needs neither root nor a HOME. Every recipe, and every post script and bench command that signoff starts from one, finds them there through `PYTHONPATH`. Set `PYTHON` to use another interpreter than `python3`.

Two commands do the work.

| command | what it does |
|---|---|
| `make` | draws every cell into `build/gds/`, writes the LEF views into `build/lef/`, writes bsdrv_4's own netlist into `build/own/`, characterises the extracted cells into `build/lib/`, writes their Verilog models into `build/cells/`, routes the hv33 and boot15 blocks into `build/block/hv33/` and `build/block/boot15/`, runs `signoff run signoff/hv33.toml` and `signoff run signoff/boot15.toml`, and then `make fault-bench` and `make cycle-energy` |
| `make test` | runs the tests in `tests/`, which read the routed blocks and the last boot15 sign-off run, so it routes the blocks and signs off first where no run has left them |

`make lef`, `make lib` and `make verilog` copy the rebuilt LEF views, Liberty files and Verilog models into `lef/`, `lib/` and `cells/` for committing. Signoff compares the committed views with the ones it has just seen built. `make block` routes both blocks without signing them off, `make block-hv33` and `make block-boot15` route one, and `make block-tables` writes the tables of `doc/block.rst` from their last runs. `make sizing` runs the schematic sizing bench of the unit inverter, `make driver-sizing` the sizing sweep of bsdrv_4, bsconv_4 and bsee_4 (about 2 minutes on two cores, so it is not part of `make`), `make baselines` sizes a plain buffer of equal area and one of equal input gate for each bootstrapped driver and runs them into rcload at tt and ss in a second simulation, `make driver-tables` runs `make baselines` and writes the driver tables of `doc/drivers.rst`, its two hold plots and the draft datasheets of bsdrv_4, bsconv_4 and bsee_4 from the last boot15 run and a run on the schematic, `make own` writes bsdrv_4's own netlist, signoff's extraction with its pocket junctions as two capacitors, `make fault-bench` extracts bsdrv_4 with Magic, adds the own netlist's two capacitors and runs the driver bench on it at every corner of the N side's boost row, which must hold here and break in the copy of the C_N contact fault, `make cycle-energy` holds bsdrv_4's Liberty energy to the driver bench's, where signoff's own energy item starts from the DC state, `make peak-supply` sweeps the supply of bsdrv_4's extracted netlist to find where each peak reaches 3.3 V and writes the peak figures of `doc/drivers.rst` and the two peak fault patches (86 s on 8 cores, so it is not part of `make`), `make fanout` the fanout-of-4 delay of inv_1 on its extracted and schematic netlists, and `make compare` sets inv_1 and buf_4 beside the kit's cells. CI runs `.ci/run`, which installs `make` and `patch` from Debian, prints `signoff/pending`, runs `make block` and `make` with the time of each, and then `make test`.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason, and no release is cut while that list holds a row. The locked limits `signoff/hv33.limits.toml` and `signoff/boot15.limits.toml` are exact copies of the specification's and are never edited here.

## Layout

| path | content |
|---|---|
| `layout/row.rb` | the row template and the PCell wrappers that every cell macro loads |
| `layout/extract.tcl` | the Magic script of the fault bench's flat extraction |
| `cells/CELL/` | a cell's CDL schematic, its KLayout Ruby layout macro and its generated Verilog model |
| `cells/hv33.toml`, `cells/boot15.toml` | the cell functions and index grids of each configuration's characterisation |
| `cells/bsdrv_4/datasheet.md` | the draft datasheet of bsdrv_4, generated |
| `block/hv33/`, `block/boot15/` | each routed block's generated netlist, constraints and flow configuration, and boot15's tap script, which places the drivers |
| `block/common/` | the flow settings and scripts that both blocks share, and the tie offsets that the block check reads |
| `lef/` | generated LEF views, committed |
| `lib/` | generated Liberty files, `hv33_tt.lib`, `hv33_ss.lib`, `boot15_tt.lib`, `boot15_ss.lib` and `boot15_ff.lib`, committed |
| `pokick/` | Python drivers: one SPICE module with the netlist reader and the ngspice runner that every bench shares, the LEF writer, the row checks, the characteriser with its Liberty and Verilog writers, the fanout and kit comparisons, the block's netlist writer and checks, the row deck's driver, bsdrv_4's own netlist with its pocket junctions, the post scripts of the driver and rcload benches, the commands of the start-up and device-count benches, the pinned package installer, the fault bench's netlist and its check of the boost row, the energy comparison that stands in for signoff's, and the peak supply study |
| `benches/` | SPICE benches, among them `drivers.sp`, `start_up.sp` and `rcload.sp` |
| `decks/` | the project's own KLayout Ruby deck, `hvrow.drc`, for the rules that the kit's decks leave to the row |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests, with `tests/faults/` for planted faults |
| `doc/` | the row, the cells, the routed blocks, the drivers, the design review |

GDS files, extraction output, waveforms and the flow's results are built into `build/` and never committed.
