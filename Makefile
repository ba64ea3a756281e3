CONFIG := signoff/cutwater_image.toml
BENCHES := function irr gain noise im3 wake powerdown idd stability startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all section test unit signoff clean $(BENCHES)

all: section

# Whole section at tt, one bench after another, figures as printed
section: $(BENCHES)

$(BENCHES):
	@echo "== $@ (tt, schematic)"
	@signoff sim $(CONFIG) $@ --corner tt --samples 0

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
