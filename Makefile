# doorway-biquad

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON := build/venv/bin/python
CONFIG := signoff/doorway_biquad.toml
CORNER ?= typ
KLAYOUT_TMP := build/layout/tmp
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/$(KLAYOUT_TMP) klayout -zz

.PHONY: all venv decoder model model-records code15-mismatch input-range responses notch-record datasheet-plots logic flow layout pex layout-signoff layout-image test budget signoff sim bandstop code-table crossings magic-extracted clean

all: decoder layout pex model

venv: build/venv/.done

build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir -q numpy scipy pytest matplotlib
	touch $@

decoder: build/spice/mode_decoder.spice

# The mapped netlist, in JSON for the transistor netlist and in Verilog for the stock flow
build/rtl/mode_decoder.json build/rtl/mode_decoder_mapped.v &: rtl/mode_decoder.sv rtl/code_table.svh
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang -I rtl rtl/mode_decoder.sv; \
	  synth -top mode_decoder -flatten; abc -liberty $(LIBERTY); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	  insbuf -buf sg13g2_buf_1 A X; opt_clean; stat -liberty $(LIBERTY); write_json build/rtl/mode_decoder.json; \
	  write_verilog -noattr build/rtl/mode_decoder_mapped.v"

build/spice/mode_decoder.spice: build/rtl/mode_decoder.json scripts/decoder_spice.py
	python3 scripts/decoder_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

model: build/model/doorway_biquad.osdi

build/model/doorway_biquad.osdi: model/doorway_biquad.va
	mkdir -p build/model
	openvaf $< -o $@

# The decoder's testbench and reset test in Icarus, on the RTL and on the mapped netlist
logic: decoder
	python3 scripts/logic_bench.py

# The decoder through the stock flow, routed and timed at the slow and fast corners, in build/flow,
# and the netlist of its routed layout in the port order of the synthesised one
NUM_CORES ?= 2
FLOW_RESULTS := build/flow/results/ihp-sg13g2/mode_decoder/base
FLOW_GDS := $(FLOW_RESULTS)/6_final.gds

flow: $(FLOW_GDS)

$(FLOW_GDS): build/rtl/mode_decoder_mapped.v flow/config.mk flow/pins.tcl flow/constraint.sdc flow/timing.tcl scripts/decoder_flow.sh
	NUM_CORES=$(NUM_CORES) scripts/decoder_flow.sh build/flow

build/spice/mode_decoder_routed.spice: $(FLOW_GDS) build/spice/mode_decoder.spice scripts/decoder_spice.py
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW_RESULTS)/6_final.v; \
	  hierarchy -top mode_decoder; write_json build/rtl/mode_decoder_routed.json"
	python3 scripts/decoder_spice.py build/rtl/mode_decoder_routed.json $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
	  --ports-like build/spice/mode_decoder.spice --source routed

# Long records on the model, from its parameters at typical over temperature and at both extreme
# corners. About 35 CPU-minutes.
RECORDS := build/signoff/records

model-records: decoder layout pex model venv
	signoff sim $(CONFIG) model --corner typ --at temp=-40,27,85 -j 3 --out $(RECORDS)/temperature
	signoff sim $(CONFIG) model --corner slow_cold,fast_hot -j 2 --out $(RECORDS)/corners
	$(PYTHON) model/records.py doc/records $(RECORDS)/temperature/spec/model $(RECORDS)/corners/spec/model \
	  --commit $$(git rev-parse --short HEAD)

# Input range of every mode at four swings, at typical and slow_cold, on the extracted core.
# About 30 CPU-minutes.
INPUT_RANGE_SWEEP := --at play_mode=0,1,2,3,4,5,6 --at swing=25m,50m,75m,100m

input-range: decoder layout pex venv
	signoff sim scripts/records.toml input_range --corner typ,slow_cold $(INPUT_RANGE_SWEEP) \
	  -j $(shell nproc) --out $(RECORDS)/input_range
	$(PYTHON) scripts/input_range_records.py $(RECORDS)/input_range/spec/input_range doc/records/input_range.csv \
	  doc/input_range_rows.rst --commit $$(git rev-parse --short HEAD)

# The datasheet's records and plots. make responses runs every mode at code 8 and typ;
# make notch-record reads the Monte Carlo samples of a whole sign-off run (SIGNOFF_SPEC), whose
# source and run RUN names in words; make datasheet-plots draws the PNGs from the records.
SIGNOFF_SPEC ?= build/signoff/doorway_biquad/spec
RUN ?= signoff run of commit $$(git rev-parse --short HEAD)

responses: decoder layout pex venv
	signoff sim scripts/records.toml responses --corner typ --out $(RECORDS)/responses
	$(PYTHON) scripts/datasheet_plots.py responses $(RECORDS)/responses/spec/responses/typ \
	  doc/records/responses_typ.csv --commit $$(git rev-parse --short HEAD)

notch-record: venv
	$(PYTHON) scripts/datasheet_plots.py notch $(SIGNOFF_SPEC) doc/records/notch_position_samples.csv --run "$(RUN)"

datasheet-plots: venv
	$(PYTHON) scripts/datasheet_plots.py plot doc/records doc

# The PCell library writes temporary copies under TMPDIR, so drawing runs get a folder of their own.
LAYOUT_GDS := $(addprefix build/layout/,tune_bank.gds gm_cell.gds gm_cell_ratio.gds keeper.gds hold.gds gm_core.gds)

LVS_NETLISTS := $(addprefix build/spice/lvs/,gm_core.spice gm_cell.spice gm_cell_ratio.spice biquad.spice doorway_biquad.spice) \
  build/spice/mode_decoder_routed.spice build/spice/lvs/filter_caps.spice
BLOCK_GDS := $(addprefix build/layout/,filter_caps.gds c2_lead.gds buffer.gds)

layout: $(LAYOUT_GDS) $(BLOCK_GDS) build/layout/doorway_biquad.gds $(LVS_NETLISTS)

$(LAYOUT_GDS) &: layout/gm_core.py spice/gm_core.spice spice/gm_cell.spice spice/gm_cell_ratio.spice spice/keeper.spice spice/hold.spice spice/tune_bank.spice
	mkdir -p build/layout/tmp
	$(KLAYOUT) -rd out=build/layout -r layout/gm_core.py

# The blocks beside gm_core, each drawn by a script of its own that borrows gm_core's row drawer or
# layer table, in a TMPDIR of its own
$(BLOCK_GDS): KLAYOUT_TMP = build/layout/tmp_$*
$(BLOCK_GDS): build/layout/%.gds: layout/%.py layout/gm_core.py
	mkdir -p $(KLAYOUT_TMP)
	$(KLAYOUT) -rd out=build/layout -r $<

build/layout/buffer.gds: spice/buffer.spice
build/layout/c2_lead.gds: spice/c2_lead.spice

# The whole IP from its blocks and the decoder's routed layout, joined by straight wires
build/layout/doorway_biquad.gds: KLAYOUT_TMP := build/layout/tmp_top
build/layout/doorway_biquad.gds: layout/doorway_biquad.py $(LAYOUT_GDS) $(BLOCK_GDS) $(FLOW_GDS)
	mkdir -p $(KLAYOUT_TMP)
	$(KLAYOUT) -rd out=build/layout -r layout/doorway_biquad.py

# LVS refuses ideal elements, so gm_core and gm_cell are compared without the wire loads read from
# gm_core's drawing, and the schematic files are given one by one without their includes.
build/spice/lvs/%.spice: spice/%.spice
	mkdir -p build/spice/lvs
	grep -v -i -e cparasitic -e '^\.include' $< > $@

# The project's extractions: Magic's netlist (signoff extract) with its fingers merged and its
# floating metal dropped. The main configuration simulates the whole IP's through the cell's
# `extracted` key, and the model bench characterises each block on its own.
BLOCKS := gm_core filter_caps c2_lead buffer
PEX_NETLISTS := $(addprefix build/spice/pex/,$(addsuffix .spice,$(BLOCKS) doorway_biquad))

pex: $(PEX_NETLISTS)

$(addprefix build/spice/pex/,$(addsuffix .spice,$(BLOCKS))): build/spice/pex/%.spice: build/layout/%.gds signoff/%.toml $(LVS_NETLISTS) scripts/merge_fingers.py
	mkdir -p build/spice/pex build/extracted/magic
	signoff extract signoff/$*.toml $* --to build/extracted/magic
	python3 scripts/merge_fingers.py build/extracted/magic/$*.spice $@

build/spice/pex/doorway_biquad.spice: build/layout/doorway_biquad.gds signoff/doorway_biquad_layout.toml $(LVS_NETLISTS) scripts/merge_fingers.py
	mkdir -p build/spice/pex build/extracted/magic
	signoff extract signoff/doorway_biquad_layout.toml doorway_biquad -D ip_extracted= --to build/extracted/magic
	python3 scripts/merge_fingers.py build/extracted/magic/doorway_biquad.spice $@

# Every drawing's own configuration: DRC, LVS, extraction, its row and its planted fault
DRAWN_CONFIGS := gm_core filter_caps c2_lead buffer doorway_biquad_layout

layout-signoff: layout pex
	status=0; for config in $(DRAWN_CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

layout-image: build/layout/tune_bank.gds build/layout/gm_core.gds build/layout/doorway_biquad.gds scripts/layout_png.py
	$(KLAYOUT) -rd gds=build/layout/tune_bank.gds -rd png=doc/tune_bank.png -r scripts/layout_png.py
	$(KLAYOUT) -rd gds=build/layout/gm_core.gds -rd png=doc/gm_core.png -rd width=800 -rd height=520 -r scripts/layout_png.py
	$(KLAYOUT) -rd gds=build/layout/doorway_biquad.gds -rd png=doc/doorway_biquad.png -rd width=800 -rd height=620 -r scripts/layout_png.py

test: venv decoder
	$(PYTHON) -m pytest -ra model/tests tests

budget: venv
	$(PYTHON) model/error_budget.py

signoff: decoder layout pex model
	signoff run $(CONFIG)

sim: decoder layout pex model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The band-stop function at typical, and the plot of its input and output
bandstop: decoder layout pex model venv
	signoff sim $(CONFIG) function --corner typ --out build/signoff/bandstop
	$(PYTHON) scripts/datasheet_plots.py waves build/signoff/bandstop/spec/function/typ doc/bandstop.png \
	  --run "make bandstop, extracted whole cell, commit $$(git rev-parse --short HEAD)"

# The mismatch rows at code 15, where the spread is smallest, which the sign-off leaves out.
# About 25 CPU-minutes.
code15-mismatch: decoder layout pex
	signoff sim $(CONFIG) notch allpass --samples 30 --at code=15 -j $(shell nproc) --out $(RECORDS)/code15_mismatch

CROSSING_BENCHES := gm_cell buffer_pm vga_pm offset dt notch
CROSSING_SIM := signoff sim scripts/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(shell nproc)

# Run every crossing even where one misses a row, and fail at the end if any did.
crossings: decoder layout pex
	status=0; \
	$(CROSSING_SIM) --corner slow_cold --at temp=-40 --out build/signoff/crossing_slow_cold || status=1; \
	$(CROSSING_SIM) --corner fast_hot --at vdd=1.08 --at temp=85 --out build/signoff/crossing_fast_low_supply || status=1; \
	$(CROSSING_SIM) --corner ss_passives_fast --at temp=-40,85 --out build/signoff/crossing_ss_passives_fast || status=1; \
	$(CROSSING_SIM) --corner ff_passives_slow --at temp=-40,85 --out build/signoff/crossing_ff_passives_slow || status=1; \
	exit $$status

# Every bench and row of the main configuration on Magic's own extraction, as a check of the merge
MAGIC := -D ip_extracted=

magic-extracted: decoder layout pex
	signoff sim $(CONFIG) $(shell sed -n 's/^deck = "benches\/\(.*\)\.sp"/\1/p' $(CONFIG)) $(MAGIC) -j $(shell nproc) --out build/signoff/magic_extracted

code-table: venv decoder
	$(PYTHON) rtl/gen_code_table.py

clean:
	rm -rf build
