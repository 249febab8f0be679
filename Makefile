SIGNOFF ?= signoff
CONFIG := signoff/osc.toml
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all osc test check bench layout layout-png clean

all: osc

osc:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

layout: build/layout/osc_core.gds

build/layout/osc_core.gds: layout/osc_core.tcl layout/extblock.py
	mkdir -p build/layout
	cd build/layout && LAYOUT_OUT=osc_core.gds magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/osc_core.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: build/layout/osc_core.gds
	$(PYTHON_EXE) layout/png.py $< doc/osc_core_layout.png

check: test
	cat signoff/pending
	set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
