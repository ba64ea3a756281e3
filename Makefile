CONFIG := signoff/cutwater_image.toml
BENCHES := function irr gain noise im3 wake powerdown idd stability startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all section test unit layout picture signoff clean $(BENCHES)

all: section

# Whole section at tt, one bench after another, figures as printed
section: $(BENCHES)

$(BENCHES):
	@echo "== $@ (tt, schematic)"
	@signoff sim $(CONFIG) $@ --corner tt --samples 0

test: unit layout signoff

unit:
	tclsh tests/all.tcl

signoff:
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# Drawn core, rebuilt from its script every time
layout:
	@mkdir -p build
	@rm -f build/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/core_layout.log 2>&1 \
	    || { tail -20 build/core_layout.log; exit 1; }
	@if grep -q "Error parsing" build/core_layout.log; then grep -A3 "Error parsing" build/core_layout.log; exit 1; fi
	@test -s build/core.gds || { echo "layout: build/core.gds was not written"; exit 1; }

# Picture of the drawn core for the documentation, not part of make test
picture: layout
	$(PYTHON_EXE) layout/core_picture.py build/core.gds doc/core_layout.png

clean:
	rm -rf build
