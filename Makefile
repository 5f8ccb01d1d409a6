# begtwin build: xschem netlists of the leaf cells, then signoff
SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all setup netlists test sine signoff clean
all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $*.sch >$(CURDIR)/build/cells/$*.log 2>&1
	@test -s $@ || { cat build/cells/$*.log; exit 1; }

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(HOME)/.xschem

test: setup
	$(PYTHON) -m pytest -q tests

# main bench at the typical corner, with its spectrum plot
sine: setup netlists
	signoff sim signoff/begtwin.toml adc_sine --corner typical --out build/sine -j 1
	$(PYTHON) -m begtwin.plot build/sine doc/spectrum_typical.png

signoff: netlists
	signoff run signoff/begtwin.toml

clean:
	rm -rf build
