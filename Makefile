# sustainbitcells build and sign-off

PYTHON ?= python3
CONFIG := signoff/sram16x16.toml

.PHONY: all netlists layouts signoff test clean

all: netlists layouts signoff

netlists:
	$(PYTHON) -m sustainbitcells.schematic

layouts:
	$(PYTHON) -m sustainbitcells.build

signoff: netlists layouts
	signoff run $(CONFIG)

# pytest first, then the sign-off, then the open items
test: netlists layouts
	$(PYTHON) -m pytest
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
