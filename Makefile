# teal-shift: build the level shifter's views and sign them off

SPEC ?= spec/level_shifter.toml
SIZES ?= design/level_shifter.sizes.toml
RIVAL_SIZES ?= design/cross_coupled.sizes.toml
CELL := level_shifter
RIVAL := cross_coupled
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
# xschem needs a writable ~/.xschem, which an empty HOME lacks
XSCHEM = HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem"
BENCHES := convert collapse transition static minimum ripple bounce powerup rival_transition pulse
# the benches that rows with mismatch samples read
SAMPLED := convert collapse transition static
CORNER_CARDS := tt27 ss27 ss-40 ff27 ff85
CARDS := $(CORNER_CARDS:%=build/devices/%.json)

.PHONY: all check build views draw size signoff test clean characterise currents crossing minimum montecarlo predictions benchmark environment \
  layout-check verilog-test datasheet datasheet-runs leakage model-timing

all: signoff

# Python environment
# Every Python step runs in build/venv, which holds the packages that pyproject.toml pins and is made by
# the first make that needs it. PYTHON=... on the command line or in the environment runs another
# interpreter instead and makes no environment. PYTHON is exported, so that the makes which the tests
# and signoff start in copies of the project use the same interpreter rather than make their own.
VENV ?= build/venv
PYTHON_BASE ?= python3
ifeq ($(origin PYTHON),undefined)
PYTHON := $(abspath $(VENV))/bin/python
ENVIRONMENT := $(VENV)/ready
endif
export PYTHON

# The stamp is written last, so an environment that a failure or an interrupt leaves half made is not
# taken as complete, and the next make removes it and starts again.
$(VENV)/ready: pyproject.toml
	@rm -rf $(VENV)
	@$(PYTHON_BASE) -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || \
	  { echo "make: $(PYTHON_BASE) is missing or older than Python 3.11, which teal-shift needs; install python3 or give PYTHON_BASE=..." >&2; exit 1; }
	@$(PYTHON_BASE) -c 'import ensurepip, venv' 2>/dev/null || \
	  { echo "make: $(PYTHON_BASE) can't make a virtual environment, as its venv or ensurepip module is missing; on Debian, install python3-venv (apt-get install python3-venv)" >&2; exit 1; }
	@$(PYTHON_BASE) -c 'import tkinter' 2>/dev/null || \
	  { echo "make: $(PYTHON_BASE) has no tkinter, which CACE imports for its plots as it starts; on Debian, install python3-tk (apt-get install python3-tk)" >&2; exit 1; }
	@echo "make: making $(VENV) with $$($(PYTHON_BASE) -c 'import sys; print(sys.executable, sys.version.split()[0])')"
	@$(PYTHON_BASE) -m venv $(VENV) || \
	  { rm -rf $(VENV); echo "make: $(PYTHON_BASE) -m venv $(VENV) failed; on Debian, install python3-venv (apt-get install python3-venv)" >&2; exit 1; }
	@packages=$$($(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))') || \
	  { rm -rf $(VENV); echo "make: pyproject.toml gives no package list" >&2; exit 1; }; \
	echo "make: installing $$packages"; \
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check $$packages || \
	  { rm -rf $(VENV); echo "make: pip could not install $$packages into $(VENV); they come from PyPI, so check the network or pip's index (PIP_INDEX_URL), or bring an environment with PYTHON=..." >&2; exit 1; }
	@$(VENV)/bin/python -m pip freeze --disable-pip-version-check > $@.partial && mv $@.partial $@

environment: $(ENVIRONMENT)

check: | $(ENVIRONMENT)
	$(PYTHON) -m teal_shift check $(SPEC) $(SIZES)

# generated views, rebuilt under build/ and copied to their committed places by 'make views'
build: check $(CARDS) build/netlist/$(CELL).spice build/netlist/$(RIVAL).spice $(BENCHES:%=build/benches/%.spice) \
  build/gds/$(CELL).gds build/lef/$(CELL).lef build/gds/$(RIVAL).gds build/lef/$(RIVAL).lef \
  build/pictures/$(CELL).svg build/pictures/$(RIVAL).svg

# device cards, one per process corner and temperature, from one ngspice process per process corner
# The fits depend on the versions of numpy and scipy, so a new environment rebuilds the cards.
$(CARDS) &: teal_shift/characterise.py teal_shift/cards.py $(ENVIRONMENT)
	@mkdir -p build/devices
	$(PYTHON) -m teal_shift characterise --out build/devices --folder build/characterise

characterise: $(CARDS)

# each cell's schematic and symbol, drawn afresh on every build from its sizes file
SIZES_OF_$(CELL) = $(SIZES)
SIZES_OF_$(RIVAL) = $(RIVAL_SIZES)
draw: draw-$(CELL) draw-$(RIVAL)

draw-%: check | $(ENVIRONMENT)
	$(PYTHON) -m teal_shift draw $(SIZES_OF_$*) --out xschem

# The sizer writes both sizes files, reports/predictions.csv and reports/sizing.md, building and
# extracting the core's layout in build/size each round. It runs only when asked for, since it takes
# minutes; make then builds and signs off what it wrote. START=FILE starts its search from that design
# in place of the first cut.
size: check $(CARDS)
	$(PYTHON) -m teal_shift size $(SPEC) --cards build/devices $(if $(START),--start $(START))

# xschem's own output goes to build/xschem, and the copy without absolute paths to its place
build/netlist/%.spice: draw-%
	@mkdir -p build/home/.xschem build/xschem build/netlist
	$(XSCHEM) -o $(CURDIR)/build/xschem --netlist_filename $*.spice xschem/$*.sch
	$(PYTHON) -m teal_shift netlist --subckt build/xschem/$*.spice xschem/$*.sch > $@

build/benches/%.spice: xschem/tb_%.sch draw-$(CELL)
	@mkdir -p build/home/.xschem build/xschem build/benches
	$(XSCHEM) -o $(CURDIR)/build/xschem --netlist_filename tb_$*.spice $<
	$(PYTHON) -m teal_shift netlist build/xschem/tb_$*.spice $< > $@

build/benches/rival_transition.spice: draw-$(RIVAL)

# Pictures of the schematics for the design document. xschem's --svg draws on a fixed 1000 x 700 canvas,
# where the core's long row is too small to read, so each cell is printed at a size of its own.
PICTURE_SIZE_$(CELL) = 2400 400
PICTURE_SIZE_$(RIVAL) = 1200 400
build/pictures/%.svg: draw-%
	@mkdir -p build/home/.xschem build/xschem build/pictures
	HOME=$(CURDIR)/build/home xschem -q -x --rcfile $(XSCHEMRC) --tcl "set dark_colorscheme 0" \
	  --command "xschem zoom_full; xschem print svg $(CURDIR)/build/xschem/$*.svg $(PICTURE_SIZE_$*)" xschem/$*.sch
	$(PYTHON) -m teal_shift picture build/xschem/$*.svg xschem/$*.sch > $@

# Both cells are drawn by the core's layout script from their sizes files. The kit's PCell library
# writes a fixed file name in the temporary folder while it loads, so two KLayout runs at once (sign-off
# builds its faults side by side, make -j the two cells) need temporary folders of their own. The wire
# lengths beside the GDS feed the wiring estimate.
.SECONDEXPANSION:
build/gds/%.gds build/gds/%.wires.json: check layout/$(CELL).py $$(SIZES_OF_$$*)
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r layout/$(CELL).py -rd sizes=$(SIZES_OF_$*) -rd gds=build/gds/$*.gds \
	  -rd wires=build/gds/$*.wires.json

build/lef/%.lef: build/gds/%.gds layout/lef.py | $(ENVIRONMENT)
	@mkdir -p build/lef
	$(PYTHON) layout/lef.py $< $@

# the behavioural model against the convert and collapse sequences, in Icarus Verilog
verilog-test:
	@mkdir -p build/verilog
	iverilog -g2005 -o build/verilog/tb_level_shifter.vvp verilog/level_shifter.v verilog/tb_level_shifter.v
	vvp -n build/verilog/tb_level_shifter.vvp

# guard ring, well taps and tap distance of every built layout, which extraction can't see
layout-check: build/gds/$(CELL).gds build/gds/$(RIVAL).gds layout/check.py | $(ENVIRONMENT)
	$(PYTHON) layout/check.py build/gds/$(CELL).gds build/gds/$(RIVAL).gds

# signoff's own extraction, for the tests and studies that simulate the laid-out block outside sign-off
build/extracted/$(CELL).spice: build/gds/$(CELL).gds build/netlist/$(CELL).spice
	signoff extract signoff/$(CELL).toml $(CELL)

build/extracted/$(RIVAL).spice: build/gds/$(RIVAL).gds build/netlist/$(RIVAL).spice
	signoff extract signoff/$(CELL).toml $(RIVAL)

views: build
	@mkdir -p data/devices
	cp $(CARDS) data/devices/
	cp build/netlist/$(CELL).spice build/netlist/$(RIVAL).spice netlist/
	cp $(BENCHES:%=build/benches/%.spice) benches/
	cp build/lef/$(CELL).lef build/lef/$(RIVAL).lef lef/
	cp build/pictures/$(CELL).svg build/pictures/$(RIVAL).svg doc/schematics/

# The run times go to build/signoff_times.md; reports/signoff_times.md keeps those of one named run.
define run_signoff
@start=$$(date +%s); signoff run signoff/$(CELL).toml; status=$$?; seconds=$$(( $$(date +%s) - start )); \
$(PYTHON) -m teal_shift times build/signoff/$(CELL) --run "signoff run signoff/$(CELL).toml" \
  --seconds $$seconds --cores $$(nproc) > build/signoff_times.md; timed=$$?; \
cat build/signoff_times.md; [ $$status -ne 0 ] && exit $$status; exit $$timed
endef

signoff: build layout-check
	$(run_signoff)

test: build layout-check verilog-test build/extracted/$(CELL).spice
	$(PYTHON) -m pytest -q tests
	$(run_signoff)
	$(PYTHON) -m teal_shift datasheet --signoff build/signoff/$(CELL) --run "the sign-off of this make test" \
	  --config signoff/$(CELL).toml --reports reports --out build/doc

clean:
	rm -rf build

# The datasheet's design points through CACE, with batch ngspice where CACE fails, outside CI
datasheet-runs: build build/extracted/$(CELL).spice
	$(PYTHON) -m teal_shift runs --out reports --jobs $(JOBS)

# The datasheet, doc/datasheet.md with its plots, from the last sign-off run and the committed reports,
# such as make datasheet RUN=".ci/run on a clean clone of commit abc1234". CI builds it under build/.
datasheet: | $(ENVIRONMENT)
	@test -n "$(RUN)" || { echo "make: give RUN=..., the words that name the sign-off run" >&2; exit 1; }
	$(PYTHON) -m teal_shift datasheet --signoff build/signoff/$(CELL) --run "$(RUN)" --config signoff/$(CELL).toml \
	  --reports reports --out doc

# drain currents behind the first cut's hand calculation
CURRENT_CORNERS := tt:27 ss:27 ff:27 ss:-40 ff:85
currents: check
	@mkdir -p build/currents
	@for point in $(CURRENT_CORNERS); do \
	  corner=$${point%%:*}; temp=$${point##*:}; \
	  for deck in currents leakage; do \
	    folder=build/currents/$$deck-$$corner$$temp; mkdir -p $$folder; \
	    { cat $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit; echo "set num_threads=1"; } > $$folder/.spiceinit; \
	    { echo "* $$corner $$temp C"; echo ".lib cornerMOSlv.lib mos_$$corner"; echo ".temp $$temp"; tail -n +2 design/$$deck.spice; } > $$folder/deck.spice; \
	    (cd $$folder && ngspice -b deck.spice > run.out 2>&1) || { echo "ngspice failed in $$folder" >&2; exit 1; }; \
	  done; \
	done
	$(PYTHON) -m teal_shift currents build/currents $(CURRENT_CORNERS) > reports/device_currents.md
	@cat reports/device_currents.md

# The equations against ngspice, from the equation tests, and at every corner, outside CI. The tests write
# their table to build/predictions.md as they run, in CI too.
EQUATION_TESTS := tests/test_equations.py tests/test_inverter_equations.py tests/test_rival_equations.py tests/test_mismatch.py tests/test_wiring.py
predictions: build build/extracted/$(CELL).spice
	$(PYTHON) -m pytest -q $(EQUATION_TESTS)
	$(PYTHON) -m teal_shift predict $(SIZES) --spec $(SPEC) > build/corners.md
	{ echo "<!-- Generated by make predictions on commit $$(git rev-parse --short HEAD); do not edit. -->"; \
	  echo "# Predictions"; echo; \
	  echo "Each prediction of the equations beside the ngspice run it is held against, on commit $$(git rev-parse --short HEAD)."; \
	  echo "Agreement is predicted over simulated, or the gap for a voltage."; echo; \
	  cat build/predictions.md; echo; \
	  echo "## Against the converged reference"; echo; \
	  echo "Each figure at the comparison points beside the integration run to convergence, reports/converged.md."; echo; \
	  cat build/converged_moves.md; echo; \
	  echo "## The first cut at every corner"; echo; \
	  echo "Predicted at VDDL 0.4 V and the rated load and toggle rate; the delay_derated row carries the mismatch derate."; echo; \
	  cat build/corners.md; } > reports/predictions.md
	@cat reports/predictions.md

JOBS ?= 2

# The static current of the extracted block by device and supply, outside CI
leakage: build build/extracted/$(CELL).spice
	$(PYTHON) -m teal_shift leakage build/extracted/$(CELL).spice --sizes $(SIZES) --jobs $(JOBS) > build/leakage.md
	cp build/leakage.md reports/leakage.md
	@cat reports/leakage.md

# The equations' speed against ngspice and one sizer candidate's time, on one core, outside CI
benchmark: build build/extracted/$(CELL).spice
	$(PYTHON) tests/benchmark.py > build/benchmark.md; status=$$?; cat build/benchmark.md; \
	if [ $$status -le 1 ]; then cp build/benchmark.md reports/benchmark.md; fi; exit $$status

# The crossing study on the extracted core and rival, outside CI. The report is written under build/ first,
# so that a study that fails leaves the committed one as it was.
crossing: build build/extracted/$(CELL).spice build/extracted/$(RIVAL).spice
	$(PYTHON) -m teal_shift crossing build/extracted/$(CELL).spice --rival build/extracted/$(RIVAL).spice \
	  --jobs $(JOBS) > build/crossing.md
	cp build/crossing.md reports/crossing.md
	@cat reports/crossing.md

# The lowest VDDL at which the extracted block converts, at tt, ss and ff, at 100 kHz and 1 kHz, outside CI
minimum: build
	@mkdir -p build/minimum
	@signoff sim signoff/$(CELL).toml minimum --corner tt,ss,ff --at period=10u,1m -j $(JOBS) --out build/minimum \
	  > build/minimum.txt; status=$$?; cat build/minimum.txt; exit $$status

# The behavioural model's edge window, outside CI: every edge of the extracted block over the VDDL range at
# tt, ss and ff with mismatch, and pulses on IN over a sweep of widths. The tables go to tests/cases, where
# the model's tests read them. signoff sim judges the delay rows at VDDL points that they do not set, so its
# exit status is not the verdict, and teal-shift fails instead on any run that is missing or gave no figure.
MODEL_CORNERS := tt,ss,ff
MODEL_VDDLS := 0.35,0.4,0.6,0.8,1.2
MODEL_WIDTHS := 2n,5n,10n,20n,50n,100n,200n,500n,1u
MODEL_SAMPLES := 40
MODEL_SEED := 45
model-timing: build
	@rm -rf build/model-timing; mkdir -p build/model-timing
	-signoff sim signoff/$(CELL).toml transition --corner $(MODEL_CORNERS) --at vddl=$(MODEL_VDDLS) --samples $(MODEL_SAMPLES) \
	  --seed $(MODEL_SEED) -j $(JOBS) --out build/model-timing/edges > build/model-timing/edges.txt
	-signoff sim signoff/$(CELL).toml pulse --corner $(MODEL_CORNERS) --at vddl=$(MODEL_VDDLS) --at width=$(MODEL_WIDTHS) \
	  -j $(JOBS) --out build/model-timing/pulses > build/model-timing/pulses.txt
	$(PYTHON) -m teal_shift model-timing build/model-timing --corners $(MODEL_CORNERS) --vddls $(MODEL_VDDLS) \
	  --samples $(MODEL_SAMPLES) --widths $(MODEL_WIDTHS) > build/model_timing.md
	cp build/model_timing.md reports/model_timing.md
	@cat reports/model_timing.md

# A mismatch draw of the sampled rows on the extracted block, outside CI, such as
# make montecarlo SAMPLES=1000 SEED=424242 CORNERS=ss. signoff sim prints each row's verdict and names
# every sample that gave no figure, and exits non-zero on either.
SAMPLES ?= 40
SEED ?= 1
CORNERS ?= tt,ss,ff
comma := ,
DRAW = build/montecarlo/$(subst $(comma),-,$(CORNERS))-$(SEED)
montecarlo: build
	@mkdir -p build/montecarlo
	@signoff sim signoff/$(CELL).toml $(SAMPLED) --corner $(CORNERS) --samples $(SAMPLES) --seed $(SEED) \
	  -j $(JOBS) --out $(DRAW) > $(DRAW).txt; status=$$?; cat $(DRAW).txt; exit $$status
