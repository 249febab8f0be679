SIGNOFF ?= signoff
CONFIG := signoff/osc.toml
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all osc test check bench dips clean

all: osc

osc:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

dips:
	tclsh benches/dip_sweep.tcl

check: test
	cat signoff/pending
	set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
