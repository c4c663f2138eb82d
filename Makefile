# ------------------------------------------------------------
# Makefile  build, simulate and sign off the current-sense IP
# ------------------------------------------------------------
CONFIG  ?= signoff/dip_led_current_sense.toml
CROSSING_CONFIG  = benches/crossings.toml
CROSSING_CORNERS = ss_cold_hv ff_hot_lv ss_hot_hires_lv ss_hot_hires_hv \
                   ff_cold_lores_lv ff_cold_lores_hv sf_cold_lv fs_hot_hv
CROSSING_BENCHES = trip testmode delay stability startup iq supply loop
CROSSING_FLAGS  ?=
CROSSING_DOC    ?= doc/crossings.rst
BENCH   ?= loop
CORNER  ?= tt
PYTHON  ?= python3
LOOP_RUN = build/signoff/dip_led_current_sense.sim.loop/spec/loop/$(CORNER)_vdd_5.0

.PHONY: all rtl layout stimulus plot_tools loop sim crossings dimming signoff test check clean

all: rtl

# ------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------
rtl: build/test_controller.vvp

build/test_controller.vvp: rtl/test_controller.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------
MAGICRC      = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = sensor_front sensor_output hysteretic_comparator

# Magic goes on after a Tcl error in batch, so every view is removed
# first and must be there afterwards.
layout:
	mkdir -p build/layout
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@for cell in $(LAYOUT_CELLS); do \
	  test -s build/layout/$$cell.gds || { echo "layout: $$cell.gds not written, see build/layout/core.log"; exit 1; }; \
	done

# ------------------------------------------------------------
# Generated bench stimulus
# ------------------------------------------------------------
stimulus: benches/testmode_stimulus.spice

benches/testmode_stimulus.spice: dip_led_current_sense/pattern.py
	$(PYTHON) -m dip_led_current_sense.pattern > $@

# ------------------------------------------------------------
# Simulation
# ------------------------------------------------------------
# The plot needs matplotlib, which a fresh machine lacks.
plot_tools:
	$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --root-user-action=ignore numpy matplotlib

loop: rtl layout plot_tools
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m dip_led_current_sense.plot $(LOOP_RUN)/loop.txt build/loop.png

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI. Each crossing runs every short bench at the VIN of its rows,
# and the start-up bench once more at the other supply end. Four crossings
# run side by side on two cores each.
crossings: rtl layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@echo $(CROSSING_CORNERS) | tr ' ' '\n' | xargs -P 4 -I CORNER sh -c '\
	  signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner CORNER -j 2 $(CROSSING_FLAGS) \
	    --out build/crossings/CORNER > build/crossings/CORNER.log 2>&1; \
	  signoff sim $(CROSSING_CONFIG) startup --corner CORNER --at vdd=5.5 $(CROSSING_FLAGS) \
	    --out build/crossings/CORNER-startup-5.5 > build/crossings/CORNER-startup-5.5.log 2>&1; true'
	$(PYTHON) -m dip_led_current_sense.crossings build/crossings $(CROSSING_DOC) \
	  --command "make crossings $(if $(CROSSING_FLAGS),CROSSING_FLAGS=$(CROSSING_FLAGS))"

# Outside CI. The long DIM pulse, the direct PWM runs and the t_min pulses
# at every corner run three side by side on one core each. The report is
# written even when a run fails, and then lists the failure and fails.
dimming: rtl layout plot_tools
	rm -rf build/dimming
	$(PYTHON) -m dip_led_current_sense.dimming simulate build/dimming -j 3; \
	$(PYTHON) -m dip_led_current_sense.dimming report build/dimming doc/dimming.rst doc/plots/dimming.png \
	  --command "make dimming"

# ------------------------------------------------------------
# Checks
# ------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

check: rtl stimulus test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
