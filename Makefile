# Onset-Quad build: the sequencer for the whole-circuit benches, and the tests

.PHONY: all deps test signoff osc
all: sequencer layout extracted models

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
	build/rtl/sequencer_xspice.sp build/rtl/sequencer_awake_xspice.sp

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
build/rtl/sequencer_xspice.sp: build/rtl/sequencer_cells.json scripts/cells_to_xspice.py scripts/yosys_netlist.py $(STDCELL_LIB)
	python3 scripts/cells_to_xspice.py $< $@ --top sequencer --liberty $(STDCELL_LIB) \
		--inputs "ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd" --outputs "ph0 ph1 ph2 ph3 clk_good"

# the same gates starting where a wake-up leaves them (32 edges counted, clk_good high, every gate
# open), for the benches that start the circuit near its settled oscillation
SEQUENCER_AWAKE = control.count=32 control.clk_good=1 control.enable=15

build/rtl/sequencer_awake_xspice.sp: build/rtl/sequencer_cells.json scripts/cells_to_xspice.py scripts/yosys_netlist.py $(STDCELL_LIB)
	python3 scripts/cells_to_xspice.py $< $@ --top sequencer --liberty $(STDCELL_LIB) \
		--inputs "ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd" --outputs "ph0 ph1 ph2 ph3 clk_good" \
		--state "$(SEQUENCER_AWAKE)"

# Verilog-A models of the frequency against code, compiled by OpenVAF for ngspice

VA_MODELS = dac squarer vdba damp agc

.PHONY: models
models: $(VA_MODELS:%=build/models/%.osdi)

build/models/%.osdi: models/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# layouts: each Magic Tcl script writes its cell's GDS

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = build/layout/squarer.gds build/layout/vdba.gds

.PHONY: layout layout-rules layout-png
layout: $(LAYOUTS)

# Magic goes on after a Tcl error, so a missing GDS is what tells a failed script.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "$< wrote no GDS"; exit 1; }

# extracted netlists of the drawn cells, their parallel fingers merged for the whole-circuit runs
EXTRACTED = build/extracted/squarer_merged.spice build/extracted/vdba_merged.spice

.PHONY: extracted
extracted: $(EXTRACTED)

build/extracted/%_merged.spice: build/layout/%.gds circuits/%.sp signoff/%.toml scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

# own check of LU.b and the wide-metal spacing rules on the drawn cells
layout-rules: layout
	python3 scripts/layout_rules.py $(LAYOUTS)

# pictures of the drawn cells in doc/, committed
layout-png: $(LAYOUTS:build/layout/%.gds=doc/%.png)

doc/%.png: build/layout/%.gds scripts/layout_png.py
	python3 scripts/layout_png.py $< $@

# corner crossings: each block's shortest bench once at the crossings of the specification's ranges,
# outside the sign-off; doc/crossings.rst is written from the run
CROSSING_BENCHES = dac_bits squarer headroom vdba_gm damp agc agc_loop comparator level logic pd dc wake
CROSSING_CORNERS = ss_cold,ff_hot_3v0,ss_bcs,ff_wcs

.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--out build/crossings/sim -j 3 | tee build/crossings/run.txt
	python3 scripts/crossings_table.py build/crossings/run.txt doc/crossings_table.rst

# quadrature over mismatch samples, split into the sines' part and the comparators' part (outside CI)

QUADRATURE_SAMPLES ?= 10

.PHONY: quadrature-split
quadrature-split: all deps
	signoff sim signoff/onset_quad.toml osc --corner tt --samples $(QUADRATURE_SAMPLES) --out build/quadrature -j 2
	python3 scripts/quadrature_split.py build/quadrature/spec/osc > build/quadrature/split.md
	cat build/quadrature/split.md

# datasheet curves from the records of a sign-off run, named in each caption (RUN="...")
SIGNOFF_RECORDS ?= build/signoff/onset_quad/spec

.PHONY: plots area
plots:
	@test -n "$(RUN)" || { echo 'make plots RUN="name of the run that made the records"'; exit 1; }
	python3 scripts/plots.py $(SIGNOFF_RECORDS) doc "$(RUN)"

# area of the drawn cells and an estimate for the rest, for the datasheet
area: layout
	python3 scripts/area_estimate.py $(SEQUENCER_AREA_UM2)

# sequencer through the stock OpenROAD flow into build/flow, and a picture of its routed layout in doc/

SEQUENCER_GDS = build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds
ROUTED_LAYERS = Metal1.drawing,Via1.drawing,Metal2.drawing,Via2.drawing,Metal3.drawing,Via3.drawing,Metal4.drawing,Via4.drawing,Metal5.drawing,prBoundary.drawing

.PHONY: flow flow-png
flow:
	python3 -m onsetquad.flow --out build/flow

flow-png: flow
	python3 scripts/layout_png.py $(SEQUENCER_GDS) doc/sequencer_routed.png --pixels 600 --only $(ROUTED_LAYERS)

# the model against the transistors and over DAC mismatch (outside CI), recorded in doc/model.rst

CHECK_CODES ?= 48,80,115,140,200,255
MISMATCH_SAMPLES ?= 200
MODEL_JOBS ?= 1

.PHONY: model-check model-mismatch
model-check: all deps
	@mkdir -p build/model-check
	signoff sim signoff/onset_quad.toml model --corner tt,slow,fast --samples 0 --out build/model-check -j 1
	signoff sim signoff/onset_quad.toml resonator --corner tt,slow,fast --at code=$(CHECK_CODES) \
		--at tstop=30u --at window=10u --out build/model-check/transistors -j $(MODEL_JOBS)
	python3 scripts/model_check.py build/model-check build/model-check/transistors > build/model-check/table.md
	cat build/model-check/table.md

model-mismatch: all deps
	signoff sim signoff/onset_quad.toml model --corner tt --samples $(MISMATCH_SAMPLES) \
		--out build/model-mismatch -j $(MODEL_JOBS) | tee build/model-mismatch.txt

# a 27 C trim over temperature on transistors (outside CI): the model trims at 27 C, and the resonator
# runs that code at tt at -40, 27 and 125 C; recorded in doc/drift.rst

.PHONY: drift
drift: all deps
	@mkdir -p build/drift
	signoff sim signoff/onset_quad.toml model --corner tt --samples 0 --out build/drift/model -j 1
	signoff sim signoff/onset_quad.toml resonator --corner tt --at temp=-40,27,125 \
		--at code=$$(python3 scripts/drift_table.py code build/drift/model) \
		--at tstop=30u --at window=10u --out build/drift/transistors -j 3
	python3 scripts/drift_table.py table build/drift/model build/drift/transistors > build/drift/table.md
	cat build/drift/table.md

# period jitter of ph0 at tt, an estimate from noise sources sized by .noise (outside CI), recorded in
# doc/jitter.rst; the resonator bench's run gives the decks their header, cells and settled levels

JITTER_SEED ?= 1

# the settled start against a long run: osc and a 60 us run from power-down at tt (outside CI),
# recorded in the failure notes
.PHONY: osc-long
osc-long: all deps
	signoff sim signoff/onset_quad.toml osc osc_long --corner tt --samples 0 --out build/osc-long -j 2 \
		| tee build/osc-long.txt

.PHONY: jitter
jitter: all deps
	signoff sim signoff/onset_quad.toml resonator --corner tt --out build/jitter/resonator
	python3 -m onsetquad.jitter build/jitter/resonator/spec/resonator/tt build/jitter/run --seed $(JITTER_SEED) -j 2

# supply sensitivity at tt on transistors (outside CI): the model's trimmed code on the supply bench at
# 3.0, 3.3 and 3.6 V, and at 3.0 and 3.6 V with one cause held at its 3.3 V level; recorded in
# doc/supply.rst

SUPPLY_RUNS = build/supply/runs
SUPPLY_GROUPS = vdba squarer bias agc comparator
SUPPLY_SIM = signoff sim signoff/onset_quad.toml supply --corner tt --at code=$$(cat build/supply/code) \
	--at tstop=30u --at window=10u -j 2

.PHONY: supply
supply: all deps
	@mkdir -p build/supply
	signoff sim signoff/onset_quad.toml model --corner tt --samples 0 --out build/supply/model -j 1
	python3 scripts/drift_table.py code build/supply/model > build/supply/code
	rm -rf $(SUPPLY_RUNS)
	$(SUPPLY_SIM) --at vdd=3.0,3.3,3.6 --out $(SUPPLY_RUNS)/whole
	$(SUPPLY_SIM) --at vdd=3.0,3.6 --at vref_hold=$$(python3 -m onsetquad.supply vref $(SUPPLY_RUNS)) \
		--out $(SUPPLY_RUNS)/vref
	for group in $(SUPPLY_GROUPS); do \
		$(SUPPLY_SIM) --at vdd=3.0,3.6 --at vdd_$$group=3.3 --out $(SUPPLY_RUNS)/$$group || exit 1; \
	done
	python3 -m onsetquad.supply table $(SUPPLY_RUNS) > build/supply/table.md
	cat build/supply/table.md
