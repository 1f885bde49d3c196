# trolleylink build and runs

PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
CORNER ?= tt
SHELL = /bin/bash
XSCHEM = xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlists/%.spice,$(SCHEMATICS))

.PHONY: all netlists channel verilator verilator-slice sim test lane figures clean

all: netlists channel verilator

# xschem writes one .subckt a leaf cell; cells.spice holds them all for design-time runs
netlists: build/netlists/cells.spice

build/netlists/%.spice: cells/%.sch $(wildcard cells/symbols/*.sym) cells/xschemrc
	@mkdir -p build/netlists $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o build/netlists $< > build/netlists/$*.log 2>&1 || (cat build/netlists/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; exit 1)

build/netlists/cells.spice: $(NETLISTS)
	cat $(NETLISTS) > $@

# RLGC ladders of both traces
channel: build/channel/channel_long.sp

build/channel/channel_long.sp: trolleylink/channel.py
	$(PYTHON) -m trolleylink.channel --out build/channel --figure none

# the Verilator binaries of the model benches and the slice bench, one folder per source key
verilator:
	$(PYTHON) benches/model/sv.py

# the slice bench alone, all that the logic bench runs
verilator-slice:
	$(PYTHON) benches/model/sv.py tb_slice

# one deck at one corner while designing: make sim DECK=benches/x.sp CORNER=ss
sim: netlists
	$(PYTHON) -m trolleylink.sim $(DECK) --corner $(CORNER)

# committed plots, each made by its own run
figures: all
	$(PYTHON) -m trolleylink.channel --out build/channel --figure doc/figures/channel_loss.png

# the main job: the lane on the long trace at typical, with its eye
lane: all
	$(PYTHON) benches/lane/lane.py --trace long --corner tt --plot doc/figures/eye_long_tt.png

# the lane on the short trace at typical, with its eye
.PHONY: lane-short pad
lane-short: all
	$(PYTHON) benches/lane/lane.py --trace short --corner tt --plot doc/figures/eye_short_tt.png

# the short trace's unterminated pad at the top swing code: make pad CORNER=ss
pad: all
	$(PYTHON) benches/pad/pad.py --corner $(CORNER)

# the project's tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -q tests benches
	signoff run signoff/trolleylink.toml 2>&1 | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build/netlists build/runs build/channel build/verilator

# the logic's benches: Verilator lint, Icarus module benches and reset test, closed-loop cases
.PHONY: logic logic-synth
logic: all
	$(PYTHON) benches/logic/logic.py

# generic synthesis of rtl/ with Yosys and read_slang, ahead of the OpenROAD flow
logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p "read_slang rtl/trolleylink_pkg.sv $(filter-out rtl/trolleylink_pkg.sv,$(wildcard rtl/*.sv)); synth -top trolleylink_logic; stat"

# the model bench at one corner, then its budget and the bathtubs of both traces
.PHONY: model bathtub budget
model: all
	$(PYTHON) benches/model/model_bench.py --corner $(CORNER)

bathtub: all
	$(PYTHON) benches/model/model_bench.py --corner tt --figures doc/figures

# block benches at the crossed corners, outside CI: make crossed CROSSED="tx_serialiser retimer"
.PHONY: crossed
CROSSED ?= tx_serialiser retimer
crossed: all
	$(PYTHON) benches/crossed/crossed.py $(CROSSED) | tee build/crossed.log; test $${PIPESTATUS[0]} -eq 0

# the block benches at one corner, as signoff runs them: make delay CORNER=ss
.PHONY: delay offset retimer serialiser integrator trim startup
delay: all
	$(PYTHON) benches/delay/delay.py --corner $(CORNER)

# the delay bench with the line also swept in the short mode, whose half periods it holds against those
# decomposed from the long sweep, outside CI: make delay-decomposition CORNER=ss
.PHONY: delay-decomposition
delay-decomposition: all
	$(PYTHON) benches/delay/delay.py --corner $(CORNER) --workers 2 --check-decomposition --folder build/runs/delay_decomposition/$(CORNER)

offset: all
	$(PYTHON) benches/offset/offset.py --corner $(CORNER)

retimer: all
	$(PYTHON) benches/retimer/retimer.py --corner $(CORNER)

serialiser: all
	$(PYTHON) benches/tx/tx_serialiser_bench.py --corner $(CORNER)

integrator: all
	$(PYTHON) -m trolleylink.sim benches/rx/rx_integrator.sp --corner $(CORNER)

trim: all
	$(PYTHON) -m trolleylink.sim benches/rx/rx_trim.sp --corner $(CORNER)

startup: all
	$(PYTHON) -m trolleylink.sim benches/rx/rx_startup.sp --corner $(CORNER)

# the model characterised and trained at ss on the offset bench's 16 mismatch seeds, both traces, and the
# transistor lane on two of them, outside CI; results in build/runs/seeds/summary.txt
.PHONY: seeds
seeds: all
	$(PYTHON) benches/model/seeds.py --corner ss --jobs 3 | tee build/seeds.log; test $${PIPESTATUS[0]} -eq 0

# margins at 1x, slicer nets 2x and all nets 2x wire load, outside CI; several CPU hours on 3 cores
.PHONY: wireload
wireload: all
	$(PYTHON) benches/wireload/sweep.py --jobs 3 | tee build/wireload.log; test $${PIPESTATUS[0]} -eq 0
	$(PYTHON) benches/wireload/wire_tables.py build/wireload --figure doc/figures/wire_loads.png
