# Skavo build, benches and sign-off

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIGS  := $(wildcard signoff/*.toml)
LIMITS   := $(wildcard signoff/*.limits.toml)

.PHONY: all build netlists rtl synth views pytest signoff test typ mc logic flow layout pex model clean

all: build

build: netlists rtl synth views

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

layout pex:
	@echo "make $@: not built yet. It needs the Magic script of the array and read bus (layout/)."; exit 1

model:
	@echo "make model: not built yet. It needs the Python model of errors and noise (model/) and its fit to the block runs."; exit 1

clean:
	rm -rf build
