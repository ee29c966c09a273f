# HUSK: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_1v32,ff_hot_1v08,ss_bcs_cold_1v08,ss_bcs_cold_1v32,ff_wcs_hot_1v08,ff_wcs_hot_1v32,ss_hot_1v08,ff_cold_1v32
CROSSING_BENCHES ?= nres recv recv_edge padleak startup alc xcenlow

.PHONY: sim crossings ratings check install test gds signoff pending padleak-devices layout-picture netlists latchup extracted datasheet datasheet-check clean

# main job: oscillation and receive at typical on the drawn core, built here first. Both benches
# always run. A row that misses is listed at the end and leaves the exit status at 0; a run that
# gives no figure makes it 1.
sim: install gds extracted
	@mkdir -p build/sim; failed=0; \
	for bench in osc recv; do \
		options=$$([ $$bench = osc ] && echo "--samples 0 --at trim=4"); \
		$(SIGNOFF) sim signoff/husk.toml $$bench --corner tt $$options > build/sim/$$bench.log 2>&1; \
		cat build/sim/$$bench.log; \
		if ! grep -q "^row " build/sim/$$bench.log || grep -q "not measured" build/sim/$$bench.log; then \
			failed=1; \
		fi; \
	done; \
	echo "== rows missed at tt"; \
	grep -h "^row .*, missed" build/sim/*.log || echo "none"; \
	exit $$failed

# the short benches and the oscillation stress benches at the crossing corners, outside CI, two runs
# at a time; in a second pass the seeded oscillation at codes 0, 4 and 7, with the EN-pulse and
# kick benches, which wait for the osc bench's holding point in the same run
CROSSING_CORES ?= 2
crossings:
	@status=0; \
	$(SIGNOFF) sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_CORES) --out build/signoff/crossings || status=1; \
	$(SIGNOFF) sim runs/crossings.toml osc enpulse hostrelease --corner $(CROSSINGS) --samples 0 -j $(CROSSING_CORES) --out build/signoff/crossings_osc || status=1; \
	exit $$status

# XI's ratings, outside CI: the receive and edge decks with the host's high level raised and its
# low level below VSS at the sign-off corners and the 1.08 V crossings, then the board note's
# trace at two source resistances
RATING_CORNERS := tt,ss_cold,ff_hot,ff_hot_1v08,ss_bcs_cold_1v08,ff_wcs_hot_1v08,ss_hot_1v08
RATING_OVERSHOOTS ?= 0,0.01,0.025,0.05,0.075,0.1
RATING_UNDERSHOOTS ?= 0.025,0.05,0.1
RATING_CORES ?= 2
ratings:
	@status=0; \
	$(SIGNOFF) sim runs/ratings.toml ratings_recv ratings_edge --corner $(RATING_CORNERS) --samples 0 --at overshoot=$(RATING_OVERSHOOTS) -j $(RATING_CORES) --out build/signoff/ratings_overshoot || status=1; \
	$(SIGNOFF) sim runs/ratings.toml ratings_recv ratings_edge --corner $(RATING_CORNERS) --samples 0 --at undershoot=$(RATING_UNDERSHOOTS) -j $(RATING_CORES) --out build/signoff/ratings_undershoot || status=1; \
	$(SIGNOFF) sim runs/ratings.toml ratings_board --corner tt,ff_hot --samples 0 --at rsource=50,150 -j $(RATING_CORES) --out build/signoff/ratings_board || status=1; \
	exit $$status

# the CI job, timing each stage
check:
	@for stage in install test gds extracted latchup signoff netlists datasheet-check pending; do \
		start=$$(date +%s); \
		echo "== stage $$stage"; \
		$(MAKE) --no-print-directory $$stage || exit $$?; \
		echo "== stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,doc]'
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check klayout

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

# signoff's table calls the core's rows schematic; each run's cells say which netlist it was
netlists:
	@found=0; for cells in build/signoff/husk/spec/*/*/cells.spice; do \
		[ -f "$$cells" ] || continue; found=1; \
		grep -q "husk_core, extracted by the project" "$$cells" || { echo "not the extracted core: $$cells"; exit 1; }; \
	done; \
	[ $$found = 1 ] || { echo "no run of signoff/husk.toml to look at"; exit 1; }; \
	echo "every bench run of signoff/husk.toml simulated the extracted core"

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the drawn core, from its script. The kit's PCell library writes each module to a fixed name in
# the temporary folder and deletes it after loading, so builds running side by side (the planted
# faults) each get a temporary folder of their own.
gds:
	@mkdir -p build/tmp
	@pcells=$$(mktemp -d $(CURDIR)/build/tmp/pcells.XXXXXX); \
	TMPDIR=$$pcells KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
		$(LAYOUT_PYTHON) layout/husk_core.py build/gds/husk_core.gds; \
	status=$$?; rm -rf $$pcells; exit $$status

# pad current split by device, on the schematic (recorded under runs/)
padleak-devices:
	$(SIGNOFF) sim runs/schematic.toml padleak_devices --corner ff_hot --schematic

# the layout picture in doc/, from the drawn core
layout-picture: gds
	$(LAYOUT_PYTHON) layout/picture.py build/gds/husk_core.gds doc/husk_core_layout.png

# LU.b on the drawn core, every part of every N+ area
latchup:
	$(LAYOUT_PYTHON) layout/latchup.py build/gds/husk_core.gds husk_core

# Magic's netlist of the drawn core, plus the floating well's capacitance
extracted:
	$(SIGNOFF) extract signoff/husk_core.toml -D extracted=
	$(LAYOUT_PYTHON) layout/well_cap.py build/gds/husk_core.gds husk_core \
		build/extracted/husk_core.spice build/extracted/husk_core_fnw.spice --net xtolerant_FNW

# the datasheet's plots and tables from a finished run of signoff/husk.toml; CORE_RUN adds the core's
# row from a run of signoff/husk_core.toml, and SEEDED_RUN takes the oscillation waveform from
# another osc run. Needs matplotlib: $(PYTHON) -m pip install -e '.[doc]'
RUN ?= build/signoff/husk
CORE_RUN ?=
SEEDED_RUN ?=
datasheet:
	$(PYTHON) doc/plots.py $(RUN) $(if $(CORE_RUN),--core $(CORE_RUN)) $(if $(SEEDED_RUN),--seeded $(SEEDED_RUN))

# in CI: the datasheet's tables and plots written from this run into build/datasheet, which
# fails on any missing run, figure or netlist that is not the extracted core
datasheet-check:
	@mkdir -p build/datasheet
	@cp doc/datasheet.md build/datasheet/datasheet.md
	$(PYTHON) doc/plots.py build/signoff/husk --core build/signoff/husk_core --datasheet build/datasheet/datasheet.md

clean:
	rm -rf build
