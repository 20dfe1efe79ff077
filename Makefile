PYTHON ?= .venv/bin/python
STEP := scripts/step
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
TOMLS := $(CELLS:%=cells/%.toml)
SIGNOFF_CONFIG := signoff/rulix.toml

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup template rules netlists cells verilog readme views extract signoff bench-decks benches pytest test clean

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

netlists: | setup
	$(STEP) netlists $(PYTHON) -m rulix.netlist $(TOMLS) --out build/netlists

cells: netlists build/template.json build/rules.json
	$(STEP) layout $(PYTHON) -m rulix.layout --template build/template.json --rules build/rules.json \
	  --gds build/gds --lef build/lef --record build/layout_paths.json $(TOMLS)

verilog: | setup
	$(STEP) verilog $(PYTHON) -m rulix.verilog $(TOMLS) --out build/verilog

readme: cells
	$(STEP) readme $(PYTHON) -m rulix.readme --out build/README.md

# The ratio bench's deck, written from the [[ratio]] cases of the cells
bench-decks: | setup
	$(STEP) bench-decks $(PYTHON) -m rulix.size bench $(TOMLS) --deck build/benches/ratio.sp

views: cells verilog readme bench-decks
	cp build/benches/ratio.sp benches/ratio/ratio.sp
	cp build/netlists/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/doc/rules.md doc/rules.md
	cp build/README.md README.md

# SIGN-OFF
extract: cells
	signoff extract $(SIGNOFF_CONFIG)

signoff: cells verilog readme bench-decks
	$(STEP) signoff signoff run $(SIGNOFF_CONFIG)

benches: cells bench-decks
	signoff sim $(SIGNOFF_CONFIG) ratio

# TESTS
pytest: | setup
	$(STEP) pytest $(PYTHON) -m pytest -q

test: pytest signoff

clean:
	rm -rf build
