# Skavo build, benches and sign-off

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN   := netgen -batch

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIGS  := $(wildcard signoff/*.toml)
LIMITS   := $(wildcard signoff/*.limits.toml)

.PHONY: all build netlists rtl synth views layout pex layout-png pytest signoff test typ mc logic flow model clean

all: build

build: netlists rtl synth views layout

netlists: $(NETLISTS)

# xschem wants its user folder, and runs that start together need the in-memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< >/dev/null
	@grep -q '^\.subckt $*' $@ || (echo "no subcircuit in $@"; rm -f $@; exit 1)

rtl: build/rtl/skavo_seq_cosim.vvp build/rtl/macro_seq.vvp

build/rtl/skavo_seq_cosim.vvp: rtl/skavo_seq_cosim.sv rtl/skavo_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/macro_seq.vvp: benches/macro_seq.sv rtl/skavo_seq_cosim.sv rtl/skavo_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the loop bench measures the amplifier leaf itself, with its common-mode gates broken out
views: build/bench/skavo_amp_cmopen.spice

build/bench/skavo_amp_cmopen.spice: build/xschem/skavo_amp.spice tools/loop_view.py
	@mkdir -p build/bench
	$(PYTHON) tools/loop_view.py $< skavo_amp skavo_amp_cmopen -o $@ \
	  --break cm1:cm1x:XM3,XM4 --break cm2p:cm2x:XM7B,XM8B

synth: build/synth/skavo_seq.json

build/synth/skavo_seq.json: rtl/skavo_seq.sv flow/synth.tcl
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ is run whole; the pending list is printed whatever the verdict
signoff: build
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: build pytest signoff

# the whole macro from power-down release: pulse and sine captures, readouts, doc/typ_captures.png
typ: build
	signoff sim benches/typ.toml typ --corner tt

# the sequencer's Icarus benches, and its route through the stock OpenROAD flow
logic: synth
	$(PYTHON) benches/logic/logic_bench.py --out build/logic

flow:
	$(PYTHON) flow/route.py

# the mismatch rows of the line and the array, at their corners and samples, for use while designing
mc: build
	signoff sim signoff/skavo.toml intervals readback

# storage row drawn by layout/skavo_store.tcl; the generators reuse a cell left from an earlier run,
# so every run starts from an empty folder
layout: build/layout/skavo_store.gds build/layout/skavo_cell.spice build/layout/skavo_dummy.spice

build/layout/skavo_store.gds: layout/skavo_store.tcl
	rm -rf build/layout/*.mag build/layout/*.gds build/layout/ext
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/draw.log 2>&1 || (tail build/layout/draw.log; exit 1)
	@tail -1 build/layout/draw.log

# LVS views of the cells: the drawn row carries its own wires, so the cells' wire estimates go
build/layout/%.spice: build/xschem/%.spice
	@mkdir -p build/layout
	sed '/^CW[0-9]/d' $< > $@

# Magic DRC, extraction and netgen LVS of the row, then the extraction that signoff simulates
pex: layout
	$(MAGIC) layout/drc.tcl > build/layout/drc.log 2>&1
	@grep -A100 "^drc_errors\|:" build/layout/drc.log | grep -v "^Loading\|^Cell\|^Scaled" | tail -5
	@grep -q "^drc_errors = 0$$" build/layout/drc.log
	@mkdir -p build/layout/ext
	$(MAGIC) layout/extract.tcl > build/layout/extract.log 2>&1
	cat spice/skavo_store.spice build/layout/skavo_cell.spice build/layout/skavo_dummy.spice > build/layout/skavo_store_schematic.spice
	$(NETGEN) lvs "build/layout/skavo_store_lvs.spice skavo_store_flat" "build/layout/skavo_store_schematic.spice skavo_store" \
	  $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl build/layout/lvs.out > build/layout/lvs.log 2>&1
	@grep -A1 "^Final result" build/layout/lvs.out
	@grep -q "Circuits match uniquely" build/layout/lvs.out
	signoff extract signoff/skavo_store.toml skavo_store

# the PNG of the row's left end in the documentation; KLayout's Python module is in $(KLAYOUT_PYTHON)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: layout
	$(KLAYOUT_PYTHON) layout/render.py build/layout/skavo_store.gds doc/skavo_store.png --width-um 180

model:
	@echo "make model: not built yet. It needs the Python model of errors and noise (model/) and its fit to the block runs."; exit 1

clean:
	rm -rf build
