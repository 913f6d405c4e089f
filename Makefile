# FALIX

SHELL      := /bin/bash
CORNER     ?= tt
CONFIG     := signoff/falix.toml
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN      := tspc_div2 quad_div2 phase_mux
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
PYTHON     ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS       ?= $(shell nproc)

# Give the tools a HOME of their own where it is unset, missing or unwritable, as .ci/run
# does: xschem stops with no message without one
ifneq ($(shell test -n "$$HOME" && test -d "$$HOME" && test -w "$$HOME" && echo ok),ok)
export HOME := $(shell mktemp -d /tmp/falix-home.XXXXXX)
endif

# Time limits of the test steps, in seconds. The measurement tests and the drawn block's
# configuration (two bench runs at a time, DRAWN_JOBS) run beside signoff/falix.toml (JOBS
# bench runs), so the three share the test step's time: 6450 s, after the layout is drawn,
# inside .ci/run's 6570. The measurement tests took 116 s beside the sign-off runs in the
# clean-clone CI run of 4c665ad, so 300. The drawn block's configuration took 1068 to 1167 s
# in the clean-clone runs of 6f6288c and c798e57, and the landing machines have run benches
# up to 1.4 times as long, so 2400.
MEAS_LIMIT    ?= 300
SIGNOFF_LIMIT ?= 6450
DRAWN_LIMIT   ?= 2400
DRAWN_JOBS    ?= 2

.PHONY: all netlist gds layout layoutplot loop osc prescaler lockdet cpfilter coldstart model startup logic lockplot test test-meas signoff signoff-drawn clean
# Later issues add: sweeps datasheet

all: netlist

netlist: $(NETLISTS)

# The drawn prescaler: Magic draws the three cells from layout/prescaler.tcl
gds: $(LAYOUTS)

$(LAYOUTS) &: layout/prescaler.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/prescaler.tcl > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@for f in $(LAYOUTS); do test -s $$f || { echo "Magic wrote no $$f"; exit 1; }; done

# Draw, then DRC (Magic and KLayout), extraction and LVS (netgen) and the drawn block's row
layout: netlist gds
	signoff run signoff/prescaler.toml -j $(JOBS)

# The layout's picture for the README, from the drawn cells
layoutplot: gds
	$(KLAYOUT_PYTHON) layout/plot.py build/layout doc/plots/layout.png

# Refuse an unconnected pin, which xschem netlists as an auto-named net (netN)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@if grep -Eq '(^| )net[0-9]+( |$$)' $@; then echo "$@: unconnected pin (auto-named net)"; grep -En '(^| )net[0-9]+( |$$)' $@; rm -f $@; exit 1; fi

# Whole-transistor settling run, outside CI; benches that hold the prescaler simulate its
# drawn cells, so they need the layouts
loop: netlist gds
	signoff sim $(CONFIG) loop_whole --corner $(CORNER)

osc: netlist gds
	signoff sim $(CONFIG) osc --corner $(CORNER)

prescaler: netlist gds
	signoff sim $(CONFIG) prescaler --corner $(CORNER)
	signoff sim $(CONFIG) prescaler_top --corner $(CORNER)

lockdet: netlist
	signoff sim $(CONFIG) lockdet --corner $(CORNER)

cpfilter: netlist
	signoff sim $(CONFIG) cpfilter --corner $(CORNER)

# Cold start at N = 20: the controller's co-simulation with the transistor pumps (bench
# coldstart; tt, ss and ff, whose case files hold the ring)
coldstart: netlist
	signoff sim $(CONFIG) coldstart --corner $(CORNER)

# Bandwidth and margin over N and the control window, from this corner's block decks
model: netlist gds
	signoff sim $(CONFIG) model --corner $(CORNER)

startup: netlist gds
	signoff sim $(CONFIG) startup --corner $(CORNER)

# Controller: Icarus bench on the tt, ss and ff case files, then its co-simulation with the core at tt; make test runs it through signoff
logic: netlist
	signoff sim $(CONFIG) logic --corner tt

# Copy the lock transient of the last bench loop run at tt
lockplot:
	@test -f build/signoff/falix.sim.loop/spec/loop/tt/lock.png || { echo "run: signoff sim $(CONFIG) loop --corner tt"; exit 1; }
	mkdir -p doc/plots
	cp build/signoff/falix.sim.loop/spec/loop/tt/lock.png doc/plots/lock_tt.png

# Run a step under a time limit and print its wall time; $(1) name, $(2) seconds, $(3) command
define timed
	@start=$$(date +%s); rc=0; timeout --kill-after=30 $(2) $(3) || rc=$$?; \
	echo "step $(1): $$(( $$(date +%s) - start )) s of $(2) s allowed, exit $$rc"; \
	if [ $$rc -eq 124 ] || [ $$rc -eq 137 ]; then echo "step $(1) timed out"; fi; exit $$rc
endef

test-meas:
	$(call timed,meas,$(MEAS_LIMIT),$(PYTHON) -m pytest -q meas/tests model/tests tests/test_make_cases.py)

signoff: netlist gds
	$(call timed,signoff,$(SIGNOFF_LIMIT),signoff run $(CONFIG) -j $(JOBS))

signoff-drawn: netlist gds
	$(call timed,signoff-drawn,$(DRAWN_LIMIT),signoff run signoff/prescaler.toml -j $(DRAWN_JOBS))

# The measurement tests and the two configurations run side by side; each one's output is
# printed when it ends
test: netlist gds
	$(MAKE) --no-print-directory -j 3 --output-sync=target test-meas signoff-drawn signoff

clean:
	rm -rf build
