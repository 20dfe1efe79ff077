PYTHON ?= .venv/bin/python
STEP := scripts/step
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
PARTS := $(basename $(notdir $(wildcard cells/parts/*.toml)))
# A composite cell is laid out from its parts' layouts, not placed flat
COMPOSITES := $(basename $(notdir $(shell grep -l '^\[\[part\]\]' cells/*.toml)))
FLAT := $(filter-out $(COMPOSITES),$(CELLS))
TOMLS := $(CELLS:%=cells/%.toml)
SIGNOFF_CONFIG := signoff/rulix.toml
# Cells laid out at once when make runs without -j
LAYOUT_JOBS ?= $(shell nproc 2>/dev/null || echo 1)
# ngspice runs at once in characterisation
CHAR_JOBS ?= $(shell nproc 2>/dev/null || echo 1)
LAYOUT_CODE := $(addprefix rulix/,layout.py place.py route.py pdkmaster_path.py lef.py tech.py netlist.py drawing.py landing.py)
LAYOUT_RECORDS := $(CELLS:%=build/layout/%.json)
# Kit cells characterised beside the kit's own tables
REFERENCE_CELLS := sg13g2_inv_1 sg13g2_nand3_1 sg13g2_dlhq_1
TYPICAL_LIBERTY := build/lib/rulix_tt_1p20V_25C.lib

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog

.PHONY: all setup template rules netlists cells place landings lib verilog readme views block block-sim block-sta block-carry extract signoff bench-decks benches pytest test clean

# A recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

all: cells verilog

# ENVIRONMENT
setup: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip==24.3.1
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# BUILD
template: build/template.json
rules: build/rules.json

build/template.json: rulix/template.py | setup
	$(STEP) template $(PYTHON) -m rulix.template --out $@

build/rules.json: rulix/rules.py | setup
	$(STEP) rules $(PYTHON) -m rulix.rules --out $@ --doc build/doc/rules.md

netlists: $(CELLS:%=build/netlists/%.spice)

build/netlists/%.spice: cells/%.toml rulix/netlist.py | setup
	$(PYTHON) -m rulix.netlist $< --out build/netlists

# A composite's schematic holds its parts' subcircuits
$(COMPOSITES:%=build/netlists/%.spice): $(PARTS:%=cells/parts/%.toml) $(FLAT:%=cells/%.toml)

# LAYOUT
# One process a cell routes the placement committed in its toml, in one try
# and with no search. A cell that does not close stops with the nets that
# still clash and leaves none of its old views; the other cells go on.
build/gds/%.gds build/lef/%.lef build/layout/%.json: cells/%.toml build/netlists/%.spice \
    build/template.json build/rules.json $(LAYOUT_CODE) | setup
	$(PYTHON) -m rulix.layout --template build/template.json --rules build/rules.json \
	  --gds build/gds --lef build/lef --records build/layout $<

# A part is laid out like a cell from its committed placement, but is not in the library
build/parts/gds/%.gds build/parts/lef/%.lef build/parts/layout/%.json: cells/parts/%.toml \
    build/template.json build/rules.json $(LAYOUT_CODE) | setup
	$(PYTHON) -m rulix.layout --template build/template.json --rules build/rules.json \
	  --gds build/parts/gds --lef build/parts/lef --records build/parts/layout $<

# A composite lays its parts' layouts side by side and OpenROAD joins them on
# Metal2 and Metal3.
# Its prerequisites are the layout records of the parts that its toml names.
part_record = $(if $(filter $(1),$(PARTS)),build/parts/layout/$(1).json,build/layout/$(1).json)
define composite_rule
build/layout/$(1).json: cells/$(1).toml build/netlists/$(1).spice rulix/composite.py $(LAYOUT_CODE) \
    $(foreach part,$(shell sed -n 's/^cell = "\(.*\)"$$/\1/p' cells/$(1).toml),$(call part_record,$(part))) | setup
	$$(PYTHON) -m rulix.composite --template build/template.json --rules build/rules.json \
	  --parts build/parts/gds build/gds --gds build/gds --lef build/lef --records build/layout $$<
endef
$(foreach cell,$(COMPOSITES),$(eval $(call composite_rule,$(cell))))

# Lays out every cell it can, then merges the cells' records into
# build/layout_paths.json and names the cells that did not build. It goes on
# past a failed cell, so that the sign-off, and a fault's build, judge the
# cells that built; the sign-off fails the others or lists them as pending.
cells: build/template.json build/rules.json | setup
	-$(STEP) layout $(MAKE) --no-print-directory -k $(if $(filter -j%,$(MAKEFLAGS)),,-j$(LAYOUT_JOBS)) \
	  $(LAYOUT_RECORDS)
	$(PYTHON) -m rulix.record --records build/layout --out build/layout_paths.json $(CELLS)

# Design step, not run by CI: make place CELL=ru_culg_xor3_1, or a part such as CELL=ru_cnt_bit_sum
place: build/template.json build/rules.json | setup
	@test -n "$(CELL)" || { echo "make place: name the cell, e.g. make place CELL=ru_culg_nand3_1" >&2; exit 2; }
	$(PYTHON) -m rulix.search --template build/template.json --rules build/rules.json \
	  $(foreach cell,$(CELL),$(firstword $(wildcard cells/$(cell).toml cells/parts/$(cell).toml) cells/$(cell).toml))

# Every signal pin must keep two Via1 landings clear of the cell's own Metal2,
# because ORFS routes from Metal2 down. A cell that did not build has no LEF
# here, and the check fails on it.
landings: cells
	$(STEP) landings $(PYTHON) -m rulix.landing --rules build/rules.json --json build/landings.json \
	  $(CELLS:%=build/lef/%.lef)

# CHARACTERISATION
# The extracted netlists of our cells and of the reference kit cells are
# characterised at every corner, one ngspice run a worker.
lib: extract | setup
	$(STEP) characterisation $(PYTHON) -m rulix.char $(TOMLS) --kit-cells $(REFERENCE_CELLS) --jobs $(CHAR_JOBS)
	$(STEP) reference $(PYTHON) -m rulix.char.reference $(REFERENCE_CELLS) --ours $(CELLS)

verilog: lib | setup
	$(STEP) verilog $(PYTHON) -m rulix.verilog $(TOMLS) --liberty $(TYPICAL_LIBERTY) --out build/verilog

readme: cells
	$(STEP) readme $(PYTHON) -m rulix.readme --out build/README.md

# The ratio bench's deck, written from the [[ratio]] cases of the cells
bench-decks: | setup
	$(STEP) bench-decks $(PYTHON) -m rulix.size bench $(TOMLS) --deck build/benches/ratio.sp

views: cells verilog readme bench-decks
	$(PYTHON) -m rulix.record --records build/layout --check $(CELLS)
	cp build/benches/ratio.sp benches/ratio/ratio.sp
	cp build/netlists/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/doc/rules.md doc/rules.md
	cp build/README.md README.md

# BLOCK
# OpenROAD-flow-scripts places and routes blocks/pixel_counter with the cells
# and Liberty just built, in a run folder of its own that starts empty.
export FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_RUN := $(BLOCK)/work
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/pixel_counter/base

block: cells lib | setup
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(STEP) block sh -c '$(MAKE) --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/blocks/pixel_counter/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_RUN) \
	  > $(BLOCK)/flow.log 2>&1' || { tail -40 $(BLOCK)/flow.log; exit 1; }
	cp $(foreach view,odb gds v spef def sdc,$(BLOCK_RESULTS)/6_final.$(view)) $(BLOCK)/
	$(PYTHON) -m rulix.block --lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef $(wildcard build/lef/*.lef)

# SIGN-OFF
extract: cells
	$(STEP) extract signoff extract $(SIGNOFF_CONFIG) $(CELLS) $(REFERENCE_CELLS)

signoff: cells netlists verilog readme bench-decks landings block
	$(STEP) signoff signoff run $(SIGNOFF_CONFIG)

benches: cells bench-decks
	signoff sim $(SIGNOFF_CONFIG) ratio

# BLOCK SIMULATION
# The pixel counter's netlist with the committed models of our cells and the kit's
block-sim:
	$(STEP) block-sim scripts/block-sim build/block-sim tb_pixel_counter \
	  blocks/pixel_counter/tb_pixel_counter.v blocks/pixel_counter/pixel_counter.v \
	  $(wildcard verilog/*.v) $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

# BLOCK TIMING
# make block writes the routed block, build/block/6_final.*
BLOCK_ROUTED := $(BLOCK)/6_final.v $(BLOCK)/6_final.spef
BLOCK_SDC := blocks/pixel_counter/constraint.sdc
CHAR_CODE := $(wildcard rulix/char/*.py)
# The kit ships no Liberty at the cold corners, so the kit cells of the routed
# block are characterised there, into files of their own
BLOCK_KIT_CORNERS := ss_cold sf_cold
BLOCK_KIT_LIBERTY := $(BLOCK)/lib/sg13g2_rulix_ss_1p08V_m40C.lib $(BLOCK)/lib/sg13g2_rulix_sf_1p08V_m40C.lib
# The carry ripple that sets the clock period: from PHI2 rising at the first
# counter bit and at the synchroniser, into the overflow register's master
CARRY_STARTS := counter_bit_0/PHI2 sync_slave/GATE
CARRY_END := overflow_master/D

# Rewritten only when the set of kit cells changes
$(BLOCK)/kit_cells.txt: $(BLOCK)/6_final.def rulix/sta.py rulix/uses.py | setup
	$(PYTHON) -m rulix.sta cells $< --out $@

$(BLOCK_KIT_LIBERTY) &: $(BLOCK)/kit_cells.txt $(CHAR_CODE) signoff/rulix.limits.toml | setup
	$(STEP) block-extract signoff extract $(SIGNOFF_CONFIG) $$(cat $<)
	$(STEP) block-characterisation $(PYTHON) -m rulix.char --kit-cells $$(cat $<) --only $(BLOCK_KIT_CORNERS) \
	  --kit-liberty $(BLOCK)/lib --work $(BLOCK)/char --jobs $(CHAR_JOBS)

block-sta: $(BLOCK_ROUTED) $(BLOCK_KIT_LIBERTY) | setup
	$(STEP) block-sta $(PYTHON) -m rulix.sta check --netlist $(BLOCK)/6_final.v --spef $(BLOCK)/6_final.spef \
	  --sdc $(BLOCK_SDC) --kit-lib $(BLOCK)/lib --json $(BLOCK)/slack.json --reports $(BLOCK)/sta

# Measures the ripple that constraint.sdc's period is set from
block-carry: $(BLOCK_ROUTED) $(BLOCK_KIT_LIBERTY) | setup
	$(PYTHON) -m rulix.sta carry --corner ss_cold --netlist $(BLOCK)/6_final.v --spef $(BLOCK)/6_final.spef \
	  --sdc $(BLOCK_SDC) --kit-lib $(BLOCK)/lib --start $(CARRY_STARTS) --to $(CARRY_END)

# TESTS
# pytest runs last, because its use check reads the routed block
pytest: | setup
	$(STEP) pytest $(PYTHON) -m pytest -q

test: block-sim signoff block-sta pytest

clean:
	rm -rf build
