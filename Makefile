PYTHON ?= python3
VENV := build/venv
TRPASS := $(VENV)/bin/trpass
CELLS := $(sort $(notdir $(wildcard cells/*)))
RATIOED := $(sort $(notdir $(patsubst %/,%,$(dir $(shell grep -l '^\[fanout\]' cells/*/*.toml)))))
export PDK_ROOT ?= /opt/pdk

.PHONY: setup cells views extracted bench publish signoff report test clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# layout of every cell, with its LEF
cells: setup
	$(TRPASS) layout $(CELLS)

views: cells

extracted: cells
	signoff extract signoff/trpass.toml $(CELLS)

# write margin and the fan-out search of every ratioed cell, on its extracted netlist
bench: setup extracted
	for cell in $(RATIOED); do \
		$(VENV)/bin/python benches/write_margin/run.py structure levels margin fanout \
			--cell $$cell --netlist build/extracted/$$cell.spice || exit 1; \
	done

# copy the built views over the committed ones
publish: views
	cp build/lef/*.lef lef/

signoff: views
	signoff run signoff/trpass.toml

report: signoff bench

test: setup
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build/gds build/lef build/signoff build/extracted build/bench
