# trolleylink build and runs

PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
CORNER ?= tt
XSCHEM = xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlists/%.spice,$(SCHEMATICS))

.PHONY: all netlists channel sim test clean

all: netlists channel

# xschem writes one .subckt a leaf cell; cells.spice holds them all for design-time runs
netlists: build/netlists/cells.spice

build/netlists/%.spice: cells/%.sch $(wildcard cells/symbols/*.sym) cells/xschemrc
	@mkdir -p build/netlists $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o build/netlists $< > build/netlists/$*.log 2>&1 || (cat build/netlists/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; exit 1)

build/netlists/cells.spice: $(NETLISTS)
	cat $(NETLISTS) > $@

# one deck at one corner while designing: make sim DECK=benches/x.sp CORNER=ss
sim: netlists
	$(PYTHON) -m trolleylink.sim $(DECK) --corner $(CORNER)

clean:
	rm -rf build/netlists build/runs build/channel
