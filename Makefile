# Onset-Quad build: the sequencer for the whole-circuit benches, and the tests

.PHONY: all deps test signoff osc
all: sequencer

deps:
	python3 -m pip install -q -r requirements.txt

test: deps
	python3 -m pytest -q tests

osc: all deps
	signoff sim signoff/onset_quad.toml osc --corner tt --samples 0

signoff: all deps
	signoff run signoff/onset_quad.toml

# sequencer: Icarus image for d_cosim, synthesis to sg13g2_stdcell and its SPICE netlist

STDCELL_DIR ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB ?= $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE ?= $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
SEQUENCER_PORTS = ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd ph0 ph1 ph2 ph3 clk_good

.PHONY: sequencer
sequencer: build/rtl/sequencer.vvp build/rtl/sequencer_cells.v build/rtl/sequencer_cells.sp \
	build/rtl/sequencer_xspice.sp

# d_cosim runs the control alone: it can't take back an event of a step that ngspice rejects,
# so the gating ANDs, which switch on every edge, are XSPICE gates in circuits/sequencer_cosim.sp.
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sequencer_control -o $@ $<

# Constants go to tie cells so that the SPICE netlist has no bare rails on cell inputs.
build/rtl/sequencer_cells.v build/rtl/sequencer_cells.json &: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	yosys -q -l build/rtl/sequencer_synth.log -p "read_slang $<; \
		synth -top sequencer -flatten; \
		dfflibmap -liberty $(STDCELL_LIB); \
		abc -liberty $(STDCELL_LIB); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		opt_clean; \
		stat -liberty $(STDCELL_LIB); \
		write_verilog -noattr build/rtl/sequencer_cells.v; \
		write_json build/rtl/sequencer_cells.json"

build/rtl/sequencer_cells.sp: build/rtl/sequencer_cells.json scripts/cells_to_spice.py scripts/yosys_netlist.py
	python3 scripts/cells_to_spice.py $< $(STDCELL_SPICE) $@ \
		--top sequencer --ports "$(SEQUENCER_PORTS)" --power dvdd --ground vss

# the same netlist as XSPICE gates, for the whole-circuit benches
build/rtl/sequencer_xspice.sp: build/rtl/sequencer_cells.json scripts/cells_to_xspice.py scripts/yosys_netlist.py
	python3 scripts/cells_to_xspice.py $< $@ --top sequencer \
		--inputs "ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd" --outputs "ph0 ph1 ph2 ph3 clk_good"

# quadrature over mismatch samples, split into the sines' part and the comparators' part (outside CI)

QUADRATURE_SAMPLES ?= 10

.PHONY: quadrature-split
quadrature-split: all deps
	signoff sim signoff/onset_quad.toml osc --corner tt --samples $(QUADRATURE_SAMPLES) --out build/quadrature -j 2
	python3 scripts/quadrature_split.py build/quadrature/spec/osc > build/quadrature/split.md
	cat build/quadrature/split.md
