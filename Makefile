PYTHON ?= python3
VENV := build/venv
TRPASS := $(VENV)/bin/trpass
CELLS := $(sort $(notdir $(wildcard cells/*)))
RATIOED := $(sort $(notdir $(patsubst %/,%,$(dir $(shell grep -l '^\[fanout\]' cells/*/*.toml)))))
export PDK_ROOT ?= /opt/pdk

CORNERS := typ slow

.PHONY: setup cells views extracted lib context verilog datasheets bench publish signoff report test clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# layout of every cell, with its LEF
cells: setup
	$(TRPASS) layout $(CELLS)

views: cells lib context verilog

extracted: cells
	signoff extract signoff/trpass.toml $(CELLS)

# Liberty of every cell at every corner, from its extracted netlist
lib: setup extracted
	$(TRPASS) char $(CELLS) $(addprefix --corner ,$(CORNERS))

# ngspice against OpenSTA on the nets of a block, and the late cell derate of each corner
CONTEXT := $(VENV)/bin/python benches/context/run.py $(addprefix --cell ,$(CELLS)) \
	$(addprefix --corner ,$(CORNERS)) --lib-dir build/lib --netlist-dir build/extracted

context: setup extracted lib
	$(CONTEXT)

verilog: lib
	$(TRPASS) verilog $(CELLS)

# datasheets read the committed views and reports/context.md
datasheets: setup
	$(TRPASS) datasheet $(CELLS) --lib-dir lib

# write margin and the fan-out search against STA of every ratioed cell, on its extracted netlist
bench: setup extracted lib
	for cell in $(RATIOED); do \
		$(VENV)/bin/python benches/write_margin/run.py structure levels margin fanout \
			--cell $$cell --netlist build/extracted/$$cell.spice \
			--against-sta build/lib/trpass_slow_1p08V_125C.lib || exit 1; \
		$(VENV)/bin/python benches/write_margin/run.py fanout --fanout-driver cell \
			--cell $$cell --netlist build/extracted/$$cell.spice \
			--against-sta build/lib/trpass_slow_1p08V_125C.lib || exit 1; \
	done

# copy the built views over the committed ones
publish: views
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/lib/trpass_derate_*.sdc lib/
	cp build/verilog/*.v verilog/
	$(CONTEXT) --report reports/context.md
	$(MAKE) datasheets

signoff: views
	signoff run signoff/trpass.toml

report: signoff bench
	$(CONTEXT) --report reports/context.md

test: setup
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build/gds build/lef build/signoff build/extracted build/bench build/char build/lib build/verilog
