# unawideband build

CONFIG := signoff/unawideband.toml
BENCHES := sparams noise psrr startup p1db cmstab
PYTHON ?= python3

.PHONY: all typical test check signoff study plots clean

all: typical

# every bench at the typical corner, then the results table
typical:
	@for bench in $(BENCHES); do \
		echo "running $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@$(PYTHON) -m measure.table build/signoff

# design studies, outside CI
study:
	$(PYTHON) benches/study/run.py

# datasheet curves, committed with their generator
plots:
	$(PYTHON) doc/plots.py

# what CI runs
test: check signoff

check:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
