SIGNOFF ?= signoff
CONFIG := signoff/osc.toml
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
STEP_JOBS ?= 4

CROSS := build/crossings
CROSSINGS := ss_cold_low ff_hot_low ff_wcs_low ff_wcs_high ss_bcs_low ss_bcs_high
LOW_SUPPLY := ss_cold_low ff_hot_low ff_wcs_low ss_bcs_low
PASSIVES := ff_wcs_nom ss_bcs_nom
BLOCK_BENCHES := bias_ramp vtoi_dc vtoi_loop offset replica_loop core_ramp osc
RUNS := $(foreach bench,$(BLOCK_BENCHES),$(addprefix $(bench)-,$(CROSSINGS))) \
	$(addprefix headroom-,$(LOW_SUPPLY)) $(addprefix trim-,$(PASSIVES))

# long runs first, so the two slots finish together
RUN_ORDER := $(filter trim-%,$(RUNS)) $(filter osc-%,$(RUNS)) $(filter-out trim-% osc-%,$(RUNS))

.PHONY: all osc test test-logic check bench layout layout-png model model-params dips clean crossings curves wake-curve temp-sweep steps times

all: osc

osc: layout
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

bench: layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

test-logic:
	tclsh tests/all.tcl -file logic.test

layout: build/layout/osc_core.gds

build/layout/osc_core.gds: layout/osc_core.tcl layout/extblock.py
	mkdir -p build/layout
	cd build/layout && LAYOUT_OUT=osc_core.gds magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/osc_core.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py $@

model: build/model/osc_top.osdi

build/model/osc_top.osdi: model/osc_top.va
	mkdir -p build/model
	openvaf $< -o $@

# one model run a process corner at 1.2 V and 27 C, about 4 minutes each
model-params: $(addprefix model-params-,tt slow fast)

model-params-%: layout model
	tclsh model/write_params.tcl $*

layout-png: build/layout/osc_core.gds
	$(PYTHON_EXE) layout/png.py $< doc/osc_core_layout.png

dips:
	tclsh benches/dip_sweep.tcl

# osc at tt over temperature at three supplies, for the datasheet
temp-sweep: layout
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --at vdd=1.08,1.2,1.32 \
	  --at temp=-40,-15,10,27,55,85 -j 2 --out build/temp_sweep

# maximum time step of the whole-IP benches against a 5 ps reference
steps: layout
	rm -rf build/steps
	mkdir -p build/steps
	git rev-parse --short=12 HEAD > build/steps/commit
	tclsh sweeps/steps.tcl commands build/steps | xargs -d '\n' -n 1 -P $(STEP_JOBS) sh -c
	tclsh sweeps/steps.tcl report build/steps doc/time_steps.rst

# each bench's runs and summed seconds in the last sign-off runs, from their run folders
times:
	tclsh sweeps/times.tcl $(wildcard build/signoff/*/spec)

# datasheet curves from a sign-off run of $(CONFIG) and the temperature sweep
curves:
	tclsh plots/curves.tcl -run build/signoff/osc -sweep build/temp_sweep

# datasheet wake-up curve from the wake bench at tt of a sign-off run or a signoff sim
WAKE_RUN ?= build/signoff/osc
wake-curve:
	tclsh plots/wake.tcl -run $(WAKE_RUN)

check: test layout model
	cat signoff/pending
	set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

crossings:
	rm -rf $(CROSS)
	mkdir -p $(CROSS)
	date +%s > $(CROSS)/started
	git rev-parse --short=12 HEAD > $(CROSS)/commit
	git status --porcelain --untracked-files=no -- cells benches signoff sweeps tcl Makefile > $(CROSS)/changes
	tclsh sweeps/config.tcl sweeps/crossings.toml $(CONFIG) $(CROSS)/crossings.toml
	$(MAKE) --no-print-directory -j2 $(addprefix $(CROSS)/,$(addsuffix /status,$(RUN_ORDER)))
	date +%s > $(CROSS)/finished
	tclsh sweeps/table.tcl $(CROSS) doc/crossings.rst sweeps/crossings.toml \
	  "signoff/osc.limits.toml $(CONFIG)" $(RUNS)

# A failed simulation only writes its exit status, so that every other run
# goes on and the table keeps the failure.
$(CROSS)/%/status:
	mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSS)/crossings.toml $(word 1,$(subst -, ,$*)) \
	  --corner $(word 2,$(subst -, ,$*)) -j 1 --out $(@D)/signoff > $(@D)/sim.log 2>&1; \
	  echo $$? > $@

clean:
	rm -rf build
