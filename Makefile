# Pokick thick-oxide library

CELLS := tap fill_1 fill_2 fill_4 fill_8 inv_1 buf_4
BOOT15_CELLS := bsdrv_4
LOADS := rcload
PYTHON ?= python3
KLAYOUT ?= klayout
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Pinned Python packages that the interpreter lacks go into a folder of the build, one for
# each Python version, which PYTHONPATH names for every recipe and for signoff's post scripts
PYTHON_VERSION := $(shell $(PYTHON) -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null)
PACKAGES := build/python/$(PYTHON_VERSION)
export PYTHONPATH := $(CURDIR)/$(PACKAGES)$(if $(PYTHONPATH),:$(PYTHONPATH))
export FLOW_HOME ?= /opt/orfs/flow

CORNERS := tt ss
BOOT15_CORNERS := tt ss ff
DRIVER_RUN := build/signoff/boot15/spec/drivers
JOBS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds) $(BOOT15_CELLS:%=build/gds/%.gds) $(LOADS:%=build/gds/%.gds)
LEF := lef/hv_site.lef $(CELLS:%=lef/%.lef) $(BOOT15_CELLS:%=lef/%.lef)
BUILT_LEF := build/lef/hv_site.lef $(CELLS:%=build/lef/%.lef) $(BOOT15_CELLS:%=build/lef/%.lef)
LIB := $(CORNERS:%=lib/hv33_%.lib) $(BOOT15_CORNERS:%=lib/boot15_%.lib)
BUILT_LIB := $(CORNERS:%=build/lib/hv33_%.lib)
BOOT15_BUILT_LIB := $(BOOT15_CORNERS:%=build/lib/boot15_%.lib)
VERILOG := $(foreach cell,$(CELLS) $(BOOT15_CELLS),cells/$(cell)/$(cell).v)
BUILT_VERILOG := $(foreach cell,$(CELLS),build/cells/$(cell)/$(cell).v)
BOOT15_BUILT_VERILOG := $(foreach cell,$(BOOT15_CELLS),build/cells/$(cell)/$(cell).v)

# Print how long each target took
TIMED = @start=$$(date +%s); $(1); status=$$?; echo "make: $@ took $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all packages cells own lef lib verilog block block-hv33 block-boot15 block-tables signoff signoff-hv33 signoff-boot15 fault-bench cycle-energy peak-supply test sizing driver-sizing driver-tables baselines fanout compare clean
.DELETE_ON_ERROR:

all: signoff fault-bench cycle-energy

# Check the pins on every run, which takes a fraction of a second; rules that run Python
# take this as an order-only prerequisite, so that it never rebuilds them
packages:
	@$(PYTHON) -m pokick.packages requirements.txt --target $(PACKAGES)

cells: $(GDS)

.SECONDEXPANSION:
# Give each KLayout run a temporary folder of its own, because the kit's PCell
# library writes its preprocessed modules there under fixed names and deletes them
build/gds/%.gds: cells/$$*/$$*.rb layout/row.rb
	@mkdir -p $(@D) build/tmp/$*
	$(call TIMED,TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -r $< -rd out=$@ > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; false; })

# LEF views, written to build/lef and copied to lef/ for committing
lef: $(LEF)

build/lef/hv_site.lef: pokick/lef.py | packages
	@mkdir -p $(@D)
	$(call TIMED,$(PYTHON) -m pokick.lef site --out $@)

build/lef/%.lef: build/gds/%.gds pokick/lef.py | packages
	@mkdir -p $(@D)
	$(call TIMED,$(PYTHON) -m pokick.lef cell $< --out $@)

lef/%.lef: build/lef/%.lef
	cp $< $@

# bsdrv_4's own netlist, Magic's extraction with its pocket junctions as two capacitors, which
# boot15 names as the cell's extracted netlist
OWN := build/own/bsdrv_4.spice

own: $(OWN)

build/own/%.spice: build/gds/%.gds cells/$$*/$$*.cdl build/gds/rcload.gds signoff/boot15.toml pokick/own_netlist.py pokick/pockets.py pokick/lef.py pokick/spice.py | packages
	@mkdir -p $(@D)
	$(call TIMED,$(PYTHON) -m pokick.own_netlist build signoff/boot15.toml $* --gds $< --work build/own/$* --out $@)

# Magic's flat extraction of bsdrv_4 with the own netlist's two junction capacitors, for the fault bench
FAULT_NETLIST := build/fault_bench/bsdrv_4.spice

# Build the own netlist and signoff's extracted netlists first only where they are missing, as on a
# clean clone. make would remake an order-only prerequisite that is out of date, and in a fault's
# copy the patched layout is newer than both while signoff extract refuses it.
if_missing = $(if $(wildcard $(1)),,$(1))

build/fault_bench/%.spice: build/gds/%.gds cells/$$*/$$*.cdl layout/extract.tcl pokick/fault_netlist.py pokick/pockets.py pokick/lef.py pokick/spice.py $$(wildcard build/own/$$*.json) | $$(call if_missing,build/own/$$*.spice) packages
	@mkdir -p $(@D)
	$(call TIMED,$(PYTHON) -m pokick.fault_netlist $* --gds $< --schematic cells/$*/$*.cdl --own build/own/$*.json \
		--work build/fault_bench/magic --out $@)

# Extracted netlists, the ones that signoff simulates; both configurations write the
# same netlist of a cell that they share, and boot15 copies bsdrv_4's own
build/extracted/stamp: $(GDS) $(OWN) signoff/hv33.toml signoff/boot15.toml
	@mkdir -p $(@D)
	$(call TIMED,signoff extract signoff/hv33.toml && signoff extract signoff/boot15.toml)
	@touch $@

# Liberty for each configuration's corners, written to build/lib and copied to lib/ for committing
lib: $(LIB)

CHARACTERISER := pokick/characterise.py pokick/measure.py pokick/liberty.py

$(BUILT_LIB) &: build/extracted/stamp cells/hv33.toml signoff/hv33.limits.toml $(CHARACTERISER) | packages
	$(call TIMED,$(PYTHON) -m pokick.characterise signoff/hv33.toml --cells cells/hv33.toml --jobs $(JOBS))

$(BOOT15_BUILT_LIB) &: build/extracted/stamp cells/boot15.toml signoff/boot15.limits.toml $(CHARACTERISER) | packages
	$(call TIMED,$(PYTHON) -m pokick.characterise signoff/boot15.toml --cells cells/boot15.toml --jobs $(JOBS))

lib/%.lib: build/lib/%.lib
	cp $< $@

# Verilog models from the typical Liberty, copied to cells/ for committing
verilog: $(VERILOG)

$(BUILT_VERILOG) &: build/lib/hv33_tt.lib pokick/verilog.py pokick/liberty.py | packages
	$(call TIMED,$(PYTHON) -m pokick.verilog build/lib/hv33_tt.lib --cells $(CELLS) --out build/cells)

# The drivers' models come from the boot15 Liberty, the row cells' from hv33's
$(BOOT15_BUILT_VERILOG) &: build/lib/boot15_tt.lib pokick/verilog.py pokick/liberty.py | packages
	$(call TIMED,$(PYTHON) -m pokick.verilog build/lib/boot15_tt.lib --cells $(BOOT15_CELLS) --out build/cells)

cells/%.v: build/cells/%.v
	cp $< $@

# Routed blocks through OpenROAD-flow-scripts, each on a copy of the flow's platform of its own.
# Run the flow's own make with -j1, because its targets race under a job server;
# OpenROAD still takes NUM_CORES threads
BLOCKS := hv33 boot15
BLOCK_STEPS := synth floorplan place cts route finish
BLOCK_CORNERS_hv33 := $(CORNERS)
BLOCK_CORNERS_boot15 := $(BOOT15_CORNERS)
BLOCK_GDS_hv33 := $(CELLS:%=build/gds/%.gds)
BLOCK_GDS_boot15 := $(CELLS:%=build/gds/%.gds) $(BOOT15_CELLS:%=build/gds/%.gds)
block_work = build/block/$(1)
block_results = build/block/$(1)/results/ihp-sg13g2/$(1)/base
block_logs = build/block/$(1)/logs/ihp-sg13g2/$(1)/base
block_platform = build/block/platform/$(1)/ihp-sg13g2
# Share the cores between the blocks, which make -j routes side by side, because OpenROAD's
# placer runs several times slower when its threads outnumber the cores
BLOCK_CORES := $(shell echo $$(( $(JOBS) / $(words $(BLOCKS)) > 1 ? $(JOBS) / $(words $(BLOCKS)) : 1 )))
block_flow = $(MAKE) -j1 --no-print-directory -C $(call block_work,$(1)) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/$(1)/config.mk PLATFORM_DIR=$(CURDIR)/$(call block_platform,$(1)) NUM_CORES=$(BLOCK_CORES)
block_check = --source block/$(1)/$(1)_block.v --routed $(call block_results,$(1))/6_final.def \
	--route-metrics $(call block_logs,$(1))/5_2_route.json --ties block/common/ties.toml \
	--lef $(filter-out lef/hv_site.lef,$(LEF))

block: $(BLOCKS:%=block-%)

block-hv33: build/block/hv33.stamp

block-boot15: build/block/boot15.stamp

# Run the flow step by step, so that each step's time is printed
build/block/%.stamp: $$(BLOCK_GDS_$$*) $$(wildcard block/$$*/*) $$(wildcard block/common/*) pokick/block.py | packages
	@rm -rf $(call block_work,$*) $(dir $(call block_platform,$*)) $@
	@mkdir -p $(call block_work,$*) $(dir $(call block_platform,$*))
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(call block_platform,$*)
	@for step in $(BLOCK_STEPS); do \
		start=$$(date +%s); \
		$(call block_flow,$*) $$step > $(call block_work,$*)/$$step.log 2>&1 || { tail -40 $(call block_work,$*)/$$step.log; echo "block $*: $$step failed"; exit 1; }; \
		echo "block $*: $$step took $$(( $$(date +%s) - start )) s"; \
	done
	$(PYTHON) -m pokick.block check $(call block_check,$*)
	@for corner in $(BLOCK_CORNERS_$*); do \
		BLOCK_LIB=lib/$*_$$corner.lib BLOCK_DESIGN=$*_block BLOCK_RESULTS=$(call block_results,$*) \
			sta -no_splash -exit block/common/timing.tcl > $(call block_work,$*)/timing_$$corner.txt 2>&1 \
			|| { cat $(call block_work,$*)/timing_$$corner.txt; exit 1; }; \
		$(PYTHON) -m pokick.block timing $(call block_work,$*)/timing_$$corner.txt --corner $$corner || exit 1; \
	done
	@touch $@

# Block tables of doc/block.rst from the last run of each block
block_tables = $(PYTHON) -m pokick.block tables $(call block_check,$(1)) --final-metrics $(call block_logs,$(1))/6_report.json \
	--timing $(foreach corner,$(BLOCK_CORNERS_$(1)),$(corner)=$(call block_work,$(1))/timing_$(corner).txt) \
	--run "make block" --out doc/block_$(1)_figures.rst

block-tables: | packages
	$(call block_tables,hv33)
	$(call block_tables,boot15)

signoff: signoff-hv33 signoff-boot15

signoff-hv33: cells block-hv33 $(BUILT_LEF) $(BUILT_LIB) $(BUILT_VERILOG) | packages
	$(call TIMED,signoff run signoff/hv33.toml)

# Run after hv33, so that the two runs never share the cores
signoff-boot15: cells block-boot15 $(BUILT_LEF) $(BOOT15_BUILT_LIB) $(BOOT15_BUILT_VERILOG) | signoff-hv33 packages
	$(call TIMED,signoff run signoff/boot15.toml)

# The N side's boost row of the driver bench on that netlist, which must hold on the clean
# layout and break in the copy of the C_N contact fault
fault-bench: $(FAULT_NETLIST) | $(call if_missing,build/extracted/stamp) packages
	$(call TIMED,$(PYTHON) -m pokick.fault_bench $(FAULT_NETLIST) --cell bsdrv_4 --schematic cells/bsdrv_4/bsdrv_4.cdl \
		--own build/own/bsdrv_4.json --cells build/extracted/buf_4.spice build/extracted/rcload.spice \
		--bench benches/drivers.sp --config signoff/boot15.toml --spec bsdrv_4_n_boost_ratio --figure n_k \
		--out build/fault_bench/drivers)

# bsdrv_4's switching energy in Liberty against the driver bench of the boot15 run,
# standing in for signoff's energy item, whose deck starts each edge from the DC state
cycle-energy: signoff-boot15 | packages
	$(call TIMED,$(PYTHON) -m pokick.cycle_energy $(DRIVER_RUN) --libraries build/lib --corners $(BOOT15_CORNERS))

# Schematic sizing run, one ngspice thread in a folder of its own
sizing:
	@mkdir -p build/sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	$(call TIMED,cd build/sizing && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../benches/inverter_ratio.sp 2>&1 | grep -E '^(ratio|[0-9])')

# Sizing sweep of the bootstrapped drivers on the schematic
driver-sizing: | packages
	$(call TIMED,$(PYTHON) -m pokick.driver_sizing --jobs $(JOBS))

# Driver tables, the hold plots and the drivers' datasheet drafts from the last boot15 run
# and the baselines, with the schematic's boost beside the extracted netlist's
SCHEMATIC_SIM := build/signoff/boot15.sim.drivers
SCHEMATIC_RUN := $(SCHEMATIC_SIM)/spec/drivers
SCHEMATIC_STATE := The cell is on schematic only, and every figure here comes from its schematic with bsdrv_4's drawn pocket junctions added by the bench.
driver-tables: baselines | packages
	@# signoff sim ends non-zero where a row misses; the table script fails on any figure
	@# that the run did not print. Clear the last run first, so that a sim that dies early
	@# leaves no old figures to read.
	rm -rf $(SCHEMATIC_SIM)
	-signoff sim signoff/boot15.toml drivers --schematic > build/driver_schematic.log 2>&1
	$(PYTHON) -m pokick.driver_table $(DRIVER_RUN) --run "signoff run signoff/boot15.toml" \
		--schematic $(SCHEMATIC_RUN) --schematic-run "signoff sim signoff/boot15.toml drivers --schematic" \
		--baselines build/baselines/figures.json --out doc/driver_figures.rst
	cp $(DRIVER_RUN)/tt/hold.svg doc/drivers_hold_tt.svg
	cp $(DRIVER_RUN)/ss/hold.svg doc/drivers_hold_ss.svg
	$(PYTHON) -m pokick.datasheet bsdrv_4 $(DRIVER_RUN) --run "signoff run signoff/boot15.toml" \
		--state "The cell is drawn, and every figure here comes from its own netlist, the extracted layout with the pocket junctions as the capacitors CJP and CJN." \
		--out cells/bsdrv_4/datasheet.md
	$(PYTHON) -m pokick.datasheet bsconv_4 $(DRIVER_RUN) --run "signoff run signoff/boot15.toml" \
		--state "$(SCHEMATIC_STATE)" --out cells/bsconv_4/datasheet.md
	$(PYTHON) -m pokick.datasheet bsee_4 $(DRIVER_RUN) --run "signoff run signoff/boot15.toml" \
		--state "$(SCHEMATIC_STATE)" --out cells/bsee_4/datasheet.md

# Equal-area and equal-input buffers of each bootstrapped driver, a second simulation on their
# schematics into rcload's extracted netlist at tt and ss, for the driver tables
baselines: | $(call if_missing,build/extracted/stamp) packages
	$(call TIMED,$(PYTHON) -m pokick.baselines --jobs $(JOBS) --run "make baselines" --out build/baselines)

# Supply at which each of bsdrv_4's peaks reaches 3.3 V, on the extracted netlist, with
# the figures of doc/drivers.rst and the two peak fault patches that follow from it
peak-supply: cells own | packages
	$(call TIMED,$(PYTHON) -m pokick.peak_supply run --jobs $(JOBS) --out build/peak_supply \
		--doc doc/peak_supply_figures.rst --faults tests/faults)

# inv_1 fanout-of-4 delay, extracted beside schematic
fanout: build/extracted/stamp | packages
	$(call TIMED,$(PYTHON) -m pokick.fanout signoff/hv33.toml)

# inv_1 and buf_4 beside the kit's cells of the same function
compare: | packages
	$(PYTHON) -m pokick.compare lib/hv33_tt.lib

# The tests read the routed blocks and the last boot15 sign-off run's folders. Sign off only
# when no run has left its report, because CI runs make test right after make
TEST_RUNS := build/block/hv33.stamp build/block/boot15.stamp build/signoff/boot15/report.json

build/signoff/boot15/report.json:
	$(MAKE) --no-print-directory signoff-boot15

test: cells $(TEST_RUNS) | packages
	$(call TIMED,$(PYTHON) -m pytest -v tests)

clean:
	rm -rf build
