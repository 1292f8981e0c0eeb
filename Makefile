# ----------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of hullclock
# ----------------------------------------------------------------------------

CONFIG  := signoff/hullclock.toml
CORNER  ?= tt
BLOCK   ?=
PYTHON  ?= python3

# signoff starts this many bench runs at once, enough for every run of the rows
# (52 on 8 cores), so the loop bench starts with the others; the core slots of
# scripts/lib/slot hold the simulators to nproc.
JOBS    := $(shell echo $$(( 8 * $$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc) )))

CORNERS := tt ss ff
LEAVES  := bias pfd cp lf varactor coil vco_core boost bank_cd bank_cc bank_ct \
           div_cml cml2cmos div_tspc outmux cal_buf peak_det cal_amp cal_dac comparator vtune_mon
BENCHES := $(LEAVES) vco pfd_cp fbchain calchain model loop

.PHONY: help test unit signoff pending loop bench model tables bank datasheet crossings clean packages

help:
	@echo "make loop CORNER=tt|ss|ff           settling run and transistor run of the loop"
	@echo "make bench BLOCK=name CORNER=tt     one block's bench at one corner"
	@echo "make model CORNER=tt|ss|ff          model bench, then loop bench; plot and plant"
	@echo "make logic                          logic bench in Icarus"
	@echo "make tables RUN=\"name\"              generated tables of README.md and doc/ from build/signoff/hullclock"
	@echo "make test                           unit tests, then signoff run of $(CONFIG)"
	@echo "blocks: $(BENCHES)"

# ----------------------------------------------------------------- Python packages

# The model, the measurements and the tests import these. A fresh machine gets
# them from pip on the first make loop or make test; without pip that fails.
PACKAGES := numpy scipy matplotlib pytest

packages:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest"

# ----------------------------------------------------------------- checks of the arguments

check-corner:
	@test -n "$(filter $(CORNER),$(CORNERS))" -a "$(words $(CORNER))" = 1 || \
	  { echo "unknown corner '$(CORNER)'; valid corners: $(CORNERS)"; exit 2; }

check-block:
	@test -n "$(BLOCK)" -a -n "$(filter $(BLOCK),$(BENCHES))" -a "$(words $(BLOCK))" = 1 || \
	  { echo "unknown block '$(BLOCK)'; valid blocks: $(BENCHES)"; exit 2; }

# ----------------------------------------------------------------- benches

loop: packages check-corner
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Each signoff sim empties the bench's folder, so every corner's run is kept
# under build/blocks for the documents' tables, whatever its verdict.
bench: packages check-block check-corner
	@status=0; signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER) || status=$$?; \
	  rm -rf build/blocks/spec/$(BLOCK)/$(CORNER); mkdir -p build/blocks/spec/$(BLOCK); \
	  if [ -d build/signoff/hullclock.sim.$(BLOCK)/spec/$(BLOCK)/$(CORNER) ]; then \
	    cp -r build/signoff/hullclock.sim.$(BLOCK)/spec/$(BLOCK)/$(CORNER) build/blocks/spec/$(BLOCK)/; fi; \
	  exit $$status

# The logic bench simulates no corner, so it runs once at tt.
.PHONY: logic
logic:
	signoff sim $(CONFIG) logic --corner tt

# ----------------------------------------------------------------- tests and sign-off

unit: packages
	$(PYTHON) -m pytest -q tests

signoff: packages
	signoff run -j $(JOBS) $(CONFIG)

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

# The pending list is printed whatever the verdict, so a failed run still shows it.
test: unit
	@status=0; signoff run -j $(JOBS) $(CONFIG) || status=$$?; \
	  echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------- model

MODEL_RUN := build/signoff/hullclock.sim.model/spec/model/$(CORNER)

# The corner's loop inputs are kept in tests/cases, so the committed plant of the
# logic bench can be regenerated and checked against them.
model: packages check-corner
	signoff sim $(CONFIG) model --corner $(CORNER)
	signoff sim $(CONFIG) loop --corner $(CORNER)
	cp $(MODEL_RUN)/phase_noise.png doc/phase_noise_$(CORNER).png
	cp $(MODEL_RUN)/loop_inputs.json tests/cases/loop_inputs_$(CORNER).json
	$(PYTHON) model/plant.py tests/cases/loop_inputs_$(CORNER).json tb/plant_$(CORNER).svh

# ----------------------------------------------------------------- documents

# The tables name the run they come from, so RUN must say which run that is.
tables:
	@test -n "$(RUN)" || { echo "make tables needs RUN=\"name of the sign-off run\""; exit 2; }
	$(PYTHON) scripts/tables.py README.md doc/*.md --label "$(RUN)"

# ----------------------------------------------------------------- parts not built yet

bank datasheet crossings:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build spec
