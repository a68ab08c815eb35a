PYTHON ?= python3
VENV := build/venv
TRPASS := $(VENV)/bin/trpass
CELLS := $(sort $(notdir $(wildcard cells/*)))
export PDK_ROOT ?= /opt/pdk

.PHONY: setup cells views publish signoff report test clean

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

# copy the built views over the committed ones
publish: views
	cp build/lef/*.lef lef/

signoff: views
	signoff run signoff/trpass.toml

report: signoff

test: setup
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build/gds build/lef build/signoff build/extracted
