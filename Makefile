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
# configuration run beside signoff/falix.toml (JOBS bench runs), so the three share the test
# step's time: 6450 s, after the layout is drawn, inside .ci/run's 6570. The measurement
# tests took 116 s beside the sign-off runs in a clean-clone CI run of 4c665ad, so 300.
# Under make test the drawn block's configuration starts when signoff/falix.toml begins its
# fault checks, whose seven bench runs leave cores idle within a few minutes, and runs
# DRAWN_JOBS bench runs at once; it took 865 s two at a time beside the spec checks in the
# clean-clone CI run of 8db8098, so 2400.
MEAS_LIMIT    ?= 300
SIGNOFF_LIMIT ?= 6450
DRAWN_LIMIT   ?= 2400
DRAWN_JOBS    ?= 5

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

# Run a step under a time limit and print its wall time; $(1) name, $(2) seconds, $(3) command,
# $(4) shell commands run first in the same shell (optional)
define timed
	@$(4) start=$$(date +%s); rc=0; timeout --kill-after=30 $(2) $(3) || rc=$$?; \
	echo "step $(1): $$(( $$(date +%s) - start )) s of $(2) s allowed, exit $$rc"; \
	if [ $$rc -eq 124 ] || [ $$rc -eq 137 ]; then echo "step $(1) timed out"; fi; exit $$rc
endef

test-meas:
	$(call timed,meas,$(MEAS_LIMIT),$(PYTHON) -m pytest -q meas/tests model/tests tests/test_make_cases.py)

# signoff/falix.toml; build/falix.ended marks its end, however it ends
signoff: netlist gds
	$(call timed,signoff,$(SIGNOFF_LIMIT),signoff run $(CONFIG) -j $(JOBS),trap 'touch build/falix.ended' EXIT;)

# The drawn block's configuration. With DRAWN_AFTER=faults (make test) it first waits until
# signoff/falix.toml has begun its fault checks in this make test, or has ended.
signoff-drawn: netlist gds
	@if [ "$(DRAWN_AFTER)" = faults ]; then start=$$(date +%s); \
	  until { [ -d build/signoff/falix/faults ] && [ build/signoff/falix/faults -nt build/test.start ]; } || \
	        [ -f build/falix.ended ]; do sleep 5; done; \
	  echo "step signoff-drawn: started $$(( $$(date +%s) - start )) s after signoff/falix.toml"; fi
	$(call timed,signoff-drawn,$(DRAWN_LIMIT),signoff run signoff/prescaler.toml -j $(DRAWN_JOBS))

# The measurement tests and the two configurations run side by side; each one's output is
# printed when it ends
test: netlist gds
	@mkdir -p build; rm -f build/falix.ended; touch build/test.start
	$(MAKE) --no-print-directory -j 3 --output-sync=target DRAWN_AFTER=faults test-meas signoff-drawn signoff

clean:
	rm -rf build
