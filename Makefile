# unawideband build

CONFIG := signoff/unawideband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := trim sparams noise psrr startup p1db cmstab kick
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(basename $(notdir $(wildcard layout/lna_*.tcl)))
BLOCKS := lna_stage1 lna_driver lna_bias lna_trim

.PHONY: all typical test check wired layout layout-pictures merged model signoff study crossings decomposition mismatch spread spread-plot compression dice dice-plot plots trim-table clean

all: typical

# every bench at the typical corner, then the results table
typical: wired
	@for bench in $(BENCHES); do \
		echo "running $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@$(PYTHON) -m measure.table build/signoff

# design studies, outside CI
study: wired
	$(PYTHON) benches/study/run.py

# recorded runs outside CI: crossings, gain terms, mismatch at tt, gain spread
crossings decomposition mismatch spread: wired
	$(PYTHON) benches/study/records.py $@

# recorded runs of the behavioural model outside CI: compression and intercept at tt, 200 dice
compression dice: model wired
	$(PYTHON) benches/study/model_records.py $@

# target table of the trim procedure, committed with its generator
trim-table: wired
	$(PYTHON) trim/table.py

# datasheet curves, committed with their generator
plots:
	$(PYTHON) doc/plots.py

# gain spread figure, from the CSV of make spread
spread-plot:
	$(PYTHON) doc/spread_plot.py

# histogram of the dice, from the CSV of make dice
dice-plot:
	$(PYTHON) doc/dice_plot.py

# schematics of the blocks with their estimated wire loads, which every deck includes
wired: $(BLOCKS:%=build/wired/%.sp)

build/wired/%.sp: circuits/%.sp circuits/lna_wires.sp benches/wired.py
	$(PYTHON) benches/wired.py $* $@

# drawn blocks, from their Magic scripts
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/add_extblock.py
	@mkdir -p build/layout/$* build/gds
	@echo "drawing $*"
	@cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; echo "no GDS for $*"; exit 1; }
	$(KLAYOUT_PYTHON) layout/add_extblock.py build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# extracted blocks with their parallel fingers merged, for simulation
merged: $(LAYOUTS:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# pictures of the drawn blocks, committed with their generator
layout-pictures: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

# behavioural model, compiled for ngspice
model: build/model/unawideband.osdi

build/model/unawideband.osdi: model/unawideband.va
	@mkdir -p build/model
	openvaf $< -o $@

# what CI runs
test: check wired layout merged model signoff

check:
	$(PYTHON) -m pytest -v tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
