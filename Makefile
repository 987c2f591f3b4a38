# sweep points and the placement cases, which must build as cleanly
CELL_FILES := $(wildcard cells/*.toml tests/cases/placements/*.toml)
CELLS := $(basename $(notdir $(CELL_FILES)))
vpath %.toml cells tests/cases/placements
CONFIGS := primitives stimulator dac
LIBRARY := $(wildcard gaumira/*.py)
NETLISTER := gaumira/params.py gaumira/plan.py gaumira/mim_plan.py gaumira/row_heights.py gaumira/tech.py $(wildcard gaumira/netlist/*.py)

LAYOUT_PY := PYTHONPATH=$(CURDIR) $(CURDIR)/.venv/bin/python
HDL21_PY := PYTHONPATH=$(CURDIR) $(CURDIR)/.venv-hdl21/bin/python

.PHONY: all envs netlists gds lef pictures test unit clean characterisation sizes $(addprefix signoff-,$(CONFIGS))

all: envs netlists gds lef

include mk/env.mk

envs: .venv/stamp .venv-hdl21/stamp

BLOCK_CELLS := stimulator_source

netlists: $(CELLS:%=build/netlist/%.spice) build/netlist/stimulator.spice $(BLOCK_CELLS:%=build/netlist/%.spice)
gds: $(CELLS:%=build/gds/%.gds) $(BLOCK_CELLS:%=build/gds/%.gds)
lef: $(CELLS:%=build/lef/%.lef) $(BLOCK_CELLS:%=build/lef/%.lef)
# committed floorplan pictures, rewritten on demand
pictures: $(BLOCK_CELLS:%=doc/%.png)

build/netlist/%.spice: %.toml $(NETLISTER) .venv-hdl21/stamp
	$(HDL21_PY) -m gaumira.netlist $< -o $@

STIMULATOR_NETLISTER := blocks/stimulator/schematic.py blocks/stimulator/connections.py blocks/stimulator/bridge.py \
	blocks/stimulator/sizes.toml

build/netlist/stimulator.spice: $(STIMULATOR_NETLISTER) $(NETLISTER) .venv-hdl21/stamp
	$(HDL21_PY) blocks/stimulator/schematic.py blocks/stimulator/sizes.toml -o $@

build/netlist/stimulator_source.spice: $(STIMULATOR_NETLISTER) $(NETLISTER) .venv-hdl21/stamp
	$(HDL21_PY) blocks/stimulator/schematic.py blocks/stimulator/sizes.toml --cell stimulator_source -o $@

SOURCE_LAYOUT := blocks/stimulator/layout.py blocks/stimulator/connections.py blocks/stimulator/sizes.toml
SOURCE_PORTS := VDD VSS IDAC IBIAS EN OUT

build/gds/stimulator_source.gds: $(SOURCE_LAYOUT) $(LIBRARY) .venv/stamp
	$(LAYOUT_PY) blocks/stimulator/layout.py blocks/stimulator/sizes.toml -o $@

build/lef/stimulator_source.lef: build/gds/stimulator_source.gds gaumira/lef.py .venv/stamp
	$(LAYOUT_PY) -m gaumira.lef $< -o $@ --ports $(SOURCE_PORTS)

doc/%.png: build/gds/%.gds gaumira/picture.py .venv/stamp
	$(LAYOUT_PY) -m gaumira.picture $< -o $@ --labels

# run on demand; the table and the sizes are committed
CHAR_JOBS ?= 2
characterisation: .venv/stamp
	$(LAYOUT_PY) blocks/stimulator/characterise.py --jobs $(CHAR_JOBS)

sizes: .venv/stamp
	$(LAYOUT_PY) blocks/stimulator/sizing.py

build/gds/%.gds: %.toml $(LIBRARY) .venv/stamp
	$(LAYOUT_PY) -m gaumira.build $< -o $@

build/lef/%.lef: build/gds/%.gds gaumira/lef.py .venv/stamp
	$(LAYOUT_PY) -m gaumira.lef $< -o $@

# tests that import hdl21 run in its own environment
HDL21_TESTS := tests/test_netlist.py tests/test_bridge.py tests/test_schematic.py

unit: envs
	$(LAYOUT_PY) -m pytest -q -p no:cacheprovider tests $(HDL21_TESTS:%=--ignore=%)
	$(HDL21_PY) -m pytest -q -p no:cacheprovider $(HDL21_TESTS)

# every configuration runs whole, and the pending list is printed even when one fails
test: all unit
	@status=0; \
	for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run signoff/$$config.toml || status=1; \
		echo "signoff $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

$(addprefix signoff-,$(CONFIGS)): signoff-%: all
	signoff run signoff/$*.toml

clean:
	rm -rf build
