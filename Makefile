# ------------------------------------------------------------
# Makefile  build, simulate and sign off the current-sense IP
# ------------------------------------------------------------
CONFIG  ?= signoff/dip_led_current_sense.toml
CROSSING_CONFIG  = benches/crossings.toml
CROSSING_CORNERS = ss_cold_hv ff_hot_lv ss_hot_hires_lv ss_hot_hires_hv \
                   ff_cold_lores_lv ff_cold_lores_hv sf_cold_lv fs_hot_hv
CROSSING_BENCHES = trip testmode delay stability startup iq supply loop restart uvlo brownout wake
CROSSING_FLAGS  ?=
CROSSING_DOC    ?= doc/crossings.rst
RECORD_CONFIG    = benches/records.toml
RECORD_CORNERS   = tt ss_cold ss_hot ff_cold ff_hot tt_m40 tt_0 tt_70 tt_105
RECORD_DOC      ?= doc/records.rst
RECORD_PLOTS    ?= doc/plots
BENCH   ?= loop
CORNER  ?= tt
PYTHON  ?= python3
LOOP_RUN = build/signoff/dip_led_current_sense.sim.loop/spec/loop/$(CORNER)_vdd_5.0

.PHONY: all rtl logic layout m10_loop flow stimulus plot_tools loop sim mismatch delay_terms crossings records \
        dimming board_cases uvlo_plot headroom signoff test check clean

all: rtl

# ------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------
rtl: build/test_controller.vvp

build/test_controller.vvp: rtl/test_controller.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------
# Controller benches
# ------------------------------------------------------------
LOGIC_RUNS = test_controller_tb:failures test_controller_reset_tb:unknown_outputs

# A bench that stops early prints no figure line, so each run must exit 0
# and print its figure exactly once.
logic: build/test_controller_tb.vvp build/test_controller_reset_tb.vvp
	@for run in $(LOGIC_RUNS); do \
	  bench=$${run%%:*}; figure=$${run#*:}; \
	  vvp -n build/$$bench.vvp > build/$$bench.log 2>&1; status=$$?; \
	  cat build/$$bench.log; \
	  test $$status -eq 0 || { echo "logic: $$bench stopped with status $$status"; exit 1; }; \
	  test "$$(grep -Ec "^$$figure = [0-9]+\$$" build/$$bench.log)" -eq 1 || \
	    { echo "logic: $$bench printed no single $$figure line"; exit 1; }; \
	done

build/%_tb.vvp: tests/%_tb.sv rtl/test_controller.sv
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

# Outside CI. M10's loop resistance, MID side and ground side, from an
# RC extraction of the comparator (about 30 s).
m10_loop: layout
	mkdir -p build/rc
	cd build/rc && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator_rc.tcl \
	  < /dev/null > comparator_rc.log 2>&1
	test -s build/rc/comparator_rc.spice
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) layout/loop_resistance.py build/rc/comparator_rc.spice

# ------------------------------------------------------------
# Controller through the stock OpenROAD flow
# ------------------------------------------------------------
flow:
	flow/run.sh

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

# The lockout's slow ramp at tt, for the datasheet
UVLO_RUN = build/signoff/dip_led_current_sense.sim.uvlo/spec/uvlo/$(CORNER)
uvlo_plot: rtl layout plot_tools
	signoff sim $(CONFIG) uvlo --corner $(CORNER)
	$(PYTHON) -m dip_led_current_sense.plot $$(ls -d $(UVLO_RUN)*/ | head -n 1)uvlo.txt doc/plots/uvlo_$(CORNER).png --bench uvlo

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI. Trip statistics over the 30 mismatch samples of the trip bench.
mismatch: rtl layout
	signoff sim $(CONFIG) trip --samples 30 -j 4 --out build/mismatch
	$(PYTHON) -m dip_led_current_sense.mismatch build/mismatch/spec/trip

# The tester's delay terms, from the model bench at the typical corner.
# Rerun after any change to the circuit or the board, and commit the table.
delay_terms: rtl layout
	signoff sim $(CONFIG) model --corner tt --out build/delay_terms
	cp build/delay_terms/spec/model/tt/delay_terms.toml model/delay_terms.toml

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

# Outside CI. The model bench runs at the corners of the lock and at the
# typical process over temperature, three runs side by side on one core
# each. A run that fails is listed in the document, and the target fails.
records: rtl layout plot_tools
	rm -rf build/records
	mkdir -p build/records
	@echo $(RECORD_CORNERS) | tr ' ' '\n' | xargs -P 3 -I CORNER sh -c '\
	  signoff sim $(RECORD_CONFIG) model --corner CORNER -j 1 \
	    --out build/records/CORNER > build/records/CORNER.log 2>&1; true'
	$(PYTHON) -m dip_led_current_sense.records build/records $(RECORD_DOC) $(RECORD_PLOTS) \
	  --command "make records" --commit $$(git describe --always --dirty --abbrev=7)

# Outside CI. The long DIM pulse, the direct PWM runs and the t_min pulses
# at every corner run three side by side on one core each. The report is
# written even when a run fails, and then lists the failure and fails.
dimming: rtl layout plot_tools
	rm -rf build/dimming
	$(PYTHON) -m dip_led_current_sense.dimming simulate build/dimming -j 3; \
	$(PYTHON) -m dip_led_current_sense.dimming report build/dimming doc/dimming.rst doc/plots/dimming.png \
	  --command "make dimming"

# Outside CI. The DIM glitch and the VIN dips on the whole converter at tt,
# three runs side by side on one core each. The report is written even
# when a run fails, and then lists the failure and fails.
board_cases: rtl layout
	rm -rf build/board_cases
	$(PYTHON) -m dip_led_current_sense.board_cases simulate build/board_cases -j 3; \
	$(PYTHON) -m dip_led_current_sense.board_cases report build/board_cases doc/board_cases.rst \
	  --command "make board_cases"

# Outside CI. VDS against VDSAT of every tail and cascode of the sensor,
# the comparator and the reference in both comparator states, on the
# schematics, at one corner (make headroom CORNER=ss_hot).
headroom: rtl
	signoff sim $(CONFIG) headroom --corner $(CORNER) --schematic --out build/headroom
	$(PYTHON) -m dip_led_current_sense.headroom build/headroom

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
