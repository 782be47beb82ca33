PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
LAYOUTS := xo_tia xo_comp
CONFIG := signoff/figxtal.toml
CORNER ?= tt
BENCH ?= osc

.PHONY: deps build layout drc test run sim signoff results crossings clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: layout
	for config in signoff/*.toml; do signoff validate $$config || exit 1; done

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/mark_resistors.py
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	$(PYTHON) layout/mark_resistors.py $@

# the benches read magic's extraction with its fingers merged and its floating
# conductors taken out. the block's own configuration reads that netlist, so
# magic's comes through a configuration with the layout alone
build/layout/%.spice: build/layout/%.gds tools/reduce_extraction.py
	printf 'include = "signoff/%s.limits.toml"\n[library]\ncells = ["%s"]\nschematic = "ip/{cell}.sp"\nlayout = "build/layout/{cell}.gds"\n' $* $* > build/layout/$*.extract.toml
	signoff extract build/layout/$*.extract.toml $*
	$(PYTHON) tools/reduce_extraction.py build/extracted/$*.spice $@

# the kit's wide-line space rules, which the sign-off's drc does not report
drc: deps layout
	$(PYTHON) tools/wide_space.py $(LAYOUTS:%=build/layout/%.gds)

test: deps
	$(PYTHON) -m pytest -q tests

run: deps layout
	bash tools/run_tt.sh

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: layout
	signoff run $(CONFIG)

results:
	$(PYTHON) tools/results.py doc/results.md

crossings:
	bash tools/crossings.sh

clean:
	rm -rf build
