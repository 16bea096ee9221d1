# Pokick thick-oxide library

CELLS := tap fill_1 fill_2 fill_4 fill_8 inv_1 buf_4
PYTHON ?= python3
KLAYOUT ?= klayout
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

GDS := $(CELLS:%=build/gds/%.gds)
LEF := lef/hv_site.lef $(CELLS:%=lef/%.lef)
BUILT_LEF := build/lef/hv_site.lef $(CELLS:%=build/lef/%.lef)

# Print how long each target took
TIMED = @start=$$(date +%s); $(1); status=$$?; echo "make: $@ took $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells lef signoff test sizing clean
.DELETE_ON_ERROR:

all: signoff

cells: $(GDS)

.SECONDEXPANSION:
# Give each KLayout run a temporary folder of its own, because the kit's PCell
# library writes its preprocessed modules there under fixed names and deletes them
build/gds/%.gds: cells/$$*/$$*.rb layout/row.rb
	@mkdir -p $(@D) build/tmp/$*
	$(call TIMED,TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -r $< -rd out=$@ > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; false; })

# LEF views, written to build/lef and copied to lef/ for committing
lef: $(LEF)

build/lef/hv_site.lef: pokick/lef.py
	@mkdir -p $(@D)
	$(call TIMED,$(PYTHON) -m pokick.lef site --out $@)

build/lef/%.lef: build/gds/%.gds pokick/lef.py
	@mkdir -p $(@D)
	$(call TIMED,$(PYTHON) -m pokick.lef cell $< --out $@)

lef/%.lef: build/lef/%.lef
	cp $< $@

signoff: cells $(BUILT_LEF)
	$(call TIMED,signoff run signoff/hv33.toml)

# Schematic sizing run, one ngspice thread in a folder of its own
sizing:
	@mkdir -p build/sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	$(call TIMED,cd build/sizing && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../benches/inverter_ratio.sp 2>&1 | grep -E '^(ratio|[0-9])')

test: cells
	$(call TIMED,$(PYTHON) -m pytest -v tests)

clean:
	rm -rf build
