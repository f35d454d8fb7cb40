# Crovane: set-up, the main loop run, tests and signoff
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/crovane.toml

.PHONY: setup loop test signoff vstep crossings mismatch-groups model-grid layout plots plot-pictures results-table clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# 150 mV loop at the typical corner: amplitude error, settling time, supply current
loop: layout
	@echo "Simulating the whole 150 mV loop at 3.3 V and 27 C for 900 us, the core extracted (ngspice, one thread)."
	@echo "This takes about 7 minutes; the figures follow."
	mkdir -p build
	signoff sim $(CONFIG) loop150 --corner tt --out build/loop > build/loop.txt
	head -1 build/loop.txt | sed 's/^[^:]*: //' | tr ',' '\n' | sed 's/^ *//' \
	  | grep -E '^(amp_err_pct|fund_mv|settle_us|idd_ua)='

# Magic draws each block from the kit's generators, then the resistor layers Magic leaves out are added
LAYOUT_BLOCKS ?= tia servo detector integrator
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: setup
	mkdir -p build/layout
	rm -f build/layout/*.gds
	CROVANE_BLOCKS="$(LAYOUT_BLOCKS)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout.log 2>&1
	for block in $(LAYOUT_BLOCKS); do \
	  python3 layout/fix_gds.py build/layout/crovane_$$block.magic.gds build/layout/crovane_$$block.gds || exit 1; \
	done

test: setup
	python3 -m pytest -q

signoff: setup
	signoff run $(CONFIG)

# VDD stepped 3.0 -> 3.6 -> 3.0 V in the settled 150 mV loop; too long for CI
vstep: setup
	mkdir -p build
	signoff sim $(CONFIG) vstep --corner tt --out build/vstep > build/vstep.txt
	{ echo "# VDD step in the 150 mV loop"; echo; \
	  echo "Written by make vstep from the schematic at the typical corner (bench vstep, ngspice)."; \
	  echo "Steps: 3.0 to 3.6 V at 500 us, back to 3.0 V at 800 us, 1 us edges."; echo; \
	  echo '```'; head -1 build/vstep.txt | sed 's/^[^:]*: //' | tr ',' '\n' | sed 's/^ *//'; echo '```'; echo; \
	  echo "dev is the largest change of the one-cycle fundamental of DRIVE after each step, against"; \
	  echo "the 20 cycles before it. The driver's load returns to VDD, so DRIVE's DC steps with VDD"; \
	  echo "until the servo pulls it back, and the cycle that holds that step is counted in full."; \
	  echo "resettle is the time to come back within 3% and stay."; } > doc/vstep.md
	cat doc/vstep.md

# Each block's shortest bench at the four crossings of the specification's
# ranges, then both loops at the two supply crossings; too long for CI
CROSSINGS := slow_hi,fast_lo,ss_bcs,ff_wcs
JOBS ?= 8
crossings: setup
	@echo "Block benches at four crossing corners, then both loops at two: about 15 minutes on 8 cores."
	mkdir -p build
	signoff sim benches/crossings.toml --schematic bias tia_loop tia_ac servo_loop olstep \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings > build/crossings.txt; echo $$? > build/crossings.status
	signoff sim benches/crossings.toml --schematic loop150 loop500 --corner slow_hi,fast_lo -j $(JOBS) \
	  --out build/crossings_loop > build/crossings_loop.txt; echo $$? >> build/crossings.status
	{ echo "# Crossings"; echo; \
	  echo "Written by make crossings from the schematic (ngspice through signoff sim, benches/crossings.toml)."; \
	  echo "Corners: slow_hi (ss, wcs, -40 C, 3.6 V), fast_lo (ff, bcs, 105 C, 3.0 V),"; \
	  echo "ss_bcs (ss, bcs, -40 C, 3.0 V) and ff_wcs (ff, wcs, 105 C, 3.6 V). Rows are the locked limits,"; \
	  echo "judged here at corners that some of them do not state."; echo; \
	  echo '```'; grep -h -v '^Not a sign-off' build/crossings.txt build/crossings_loop.txt; echo '```'; \
	  cat doc/crossings_notes.md; } > doc/crossings.md
	cat doc/crossings.md
	! grep -qv '^0$$' build/crossings.status

# Setpoint sigma with one device group's mismatch at a time, on the schematics (mm_ok=0
# reaches no extracted netlist); about an hour on 4 cores, too long for CI.
# signoff's verdict on each run is ignored, because the table fails on a missing sample.
MISMATCH_GROUPS := all detector_followers detector_sinks integrator_pair integrator_mirror \
  integrator_rest servo_pair servo_mirror servo_rest tia driver ladder bias
MISMATCH_SAMPLES := 16

mismatch-groups: setup
	mkdir -p build
	for group in $(MISMATCH_GROUPS); do \
	  python3 -m meas.mismatch cells $$group build/mm_cells/$$group || exit 1; \
	  signoff sim $(CONFIG) setpoint --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --schematic \
	    -D cells=build/mm_cells/$$group --out build/mm_$$group > build/mm_$$group.txt; \
	done
	{ echo "# Setpoint mismatch by device group"; echo; \
	  echo "Written by make mismatch-groups: bench setpoint at tt on the schematics, $(MISMATCH_SAMPLES) fixed-seed samples a group,"; \
	  echo "with the kit's mismatch on only in that group's devices (meas/mismatch.py names the groups)."; echo; \
	  python3 -m meas.mismatch table $(filter-out all,$(MISMATCH_GROUPS)); } > doc/mismatch_groups.md
	cat doc/mismatch_groups.md

# Datasheet plots at typical with the core extracted; too long for CI. The mismatch
# histogram reads the samples of an existing run, which make signoff or CI leaves.
PLOT_RUN ?= build/plots
MISMATCH_RUN ?= build/signoff/crovane
PLOT_JOBS ?= 2

plots: layout
	@test -d $(MISMATCH_RUN)/spec/setpoint || { echo "$(MISMATCH_RUN)/spec/setpoint is missing, so run make signoff first or give MISMATCH_RUN" >&2; exit 1; }
	@echo "Simulating loop150, loop500, tia_ac and tia_loop at tt, the core extracted, $(PLOT_JOBS) at a time: about 12 minutes."
	signoff sim $(CONFIG) loop150 loop500 tia_ac tia_loop --corner tt -j $(PLOT_JOBS) --out $(PLOT_RUN) > build/plots.txt
	$(MAKE) --no-print-directory plot-pictures

plot-pictures: setup
	python3 doc/plots/startup.py doc/plots/startup.png \
	  --run $(PLOT_RUN)/spec/loop150/tt/loop.dat 0.150 --run $(PLOT_RUN)/spec/loop500/tt/loop.dat 0.500
	python3 doc/plots/transimpedance.py $(PLOT_RUN)/spec/tia_ac/tt/tia_zt.dat doc/plots/transimpedance.png
	python3 doc/plots/tia_loop.py doc/plots/tia_loop.png $(PLOT_RUN)/spec/tia_loop/tt/tia_loop_*.dat
	python3 doc/plots/setpoint_mismatch.py $(MISMATCH_RUN) doc/plots/setpoint_mismatch.png
	python3 doc/plots/core_layout.py doc/plots/core_layout.png $(foreach block,$(LAYOUT_BLOCKS),build/layout/crovane_$(block).gds)

# Results table of the datasheet from named runs, as in RUNS="sch=build/sch ext=build/signoff/crovane"
results-table: setup
	@test -n "$(RUNS)" || { echo "give RUNS=\"LABEL=RUN ...\"" >&2; exit 1; }
	python3 doc/results_table.py $(RUNS)

# The model bench at tt on the extracted core, then its fitted model over Q and Rm;
# about 4 minutes, outside CI. signoff's verdict is ignored, because the pull row
# is a stretch row that the model misses.
model-grid: layout
	mkdir -p build
	signoff sim $(CONFIG) model --corner tt --out build/model_grid > build/model_grid.txt; \
	  grep -q 'amp_match_pct=' build/model_grid.txt || { cat build/model_grid.txt; exit 1; }
	python3 -m meas.model --grid build/model_grid/spec/model/tt/model_params.json doc/model_grid.md \
	  --figures build/model_grid.txt --corner tt \
	  --source "the block runs of signoff sim signoff/crovane.toml model --corner tt, core extracted"
	cat doc/model_grid.md

clean:
	rm -rf build spec

