# sustainbitcells build and sign-off

PYTHON ?= python3
CONFIG := signoff/sram16x16.toml

.PHONY: all netlists layouts extracted signoff test study sweep clean

all: netlists layouts signoff

netlists:
	$(PYTHON) -m sustainbitcells.schematic

layouts:
	$(PYTHON) -m sustainbitcells.build

signoff: netlists layouts
	signoff run $(CONFIG)

# flat extractions that the bench tests simulate, in build/extracted
extracted: netlists layouts
	signoff extract $(CONFIG) bitcell array_column array16x16 matched_pair column_io column_pair

# pytest and the guard-ring check first, then the sign-off, then the open items
test: netlists layouts extracted
	$(PYTHON) -m pytest
	$(PYTHON) -m sustainbitcells.ringcheck build/gds/matched_pair.gds matched_pair
	$(PYTHON) -m sustainbitcells.ringcheck build/gds/array_column.gds array_column
	$(PYTHON) -m sustainbitcells.ringcheck build/gds/array16x16.gds array16x16
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

# outside CI: the device study and Table I of the three cells
study: netlists layouts
	$(PYTHON) sizing/device_study.py
	$(PYTHON) sizing/table1.py

# outside CI: the sizing sweep, about two hours on eight cores
sweep: netlists
	$(PYTHON) sizing/sweep.py --write-sizing

clean:
	rm -rf build spec
