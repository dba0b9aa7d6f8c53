# unawideband build

CONFIG := signoff/unawideband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := trim sparams noise psrr startup p1db cmstab
PYTHON ?= python3

.PHONY: all typical test check signoff study plots trim-table clean

all: typical

# every bench at the typical corner, then the results table
typical:
	@for bench in $(BENCHES); do \
		echo "running $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@$(PYTHON) -m measure.table build/signoff

# design studies at the typical corner, outside CI
study:
	$(PYTHON) benches/study/run.py

# target table of the trim procedure, committed with its generator
trim-table:
	$(PYTHON) trim/table.py

# datasheet curves, committed with their generator
plots:
	$(PYTHON) doc/plots.py

# what CI runs
test: check signoff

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
