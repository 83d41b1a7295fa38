# ----------------------------------------------------------------------------
# Makefile
# Set-up, libraries, tests and sign-off of Mivolt
# ----------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
RUN     := $(VENV)/bin/python
JOBS    ?=
JOBFLAG := $(if $(JOBS),-j $(JOBS),)

.PHONY: lib ci-libs acceptance-libs config release samples grids derate-model twin-grids twin-libs-ci twin-libs survey test signoff acceptance clean

# --- Set-up ---

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# --- Libraries ---

lib: $(VENV)/installed
	$(RUN) -m mivolt library $(JOBFLAG)

ci-libs: $(VENV)/installed
	$(RUN) -m mivolt library --ci $(JOBFLAG)

# Every corner of signoff/cells.toml that has a lib, and the tt base, in one pool
acceptance-libs: $(VENV)/installed
	$(RUN) -m mivolt library --acceptance $(JOBFLAG)

config: $(VENV)/installed
	$(RUN) -m mivolt configure

samples: ci-libs twin-libs-ci
	for corner in tt_025C_1v80 tt_125C_1v60 tt_n40C_1v10 ss_125C_1v40; do \
	    cp build/lib/cells/$$corner/mivolt_cells_$$corner.lib libs/; \
	done
	for corner in tt_025C_1v80 ss_n40C_1v28; do \
	    cp build/lib/twins/$$corner/mivolt_twins_$$corner.lib libs/; \
	done

grids: $(VENV)/installed
	for section in tt ss ff sf fs; do $(RUN) -m mivolt grid $$section $(JOBFLAG) || exit 1; done

# --- Step derate ---

# Training runs and calibration again, into build/derate; signoff's rebuilt views compare it with reports/
derate-model: $(VENV)/installed
	$(RUN) -m mivolt derate steps --phase 1 --out build/derate $(JOBFLAG)

# --- Twins at the shipped corners ---

twin-grids: $(VENV)/installed
	$(RUN) -m mivolt grid twins $(JOBFLAG)

twin-libs-ci: $(VENV)/installed
	$(RUN) -m mivolt twins --ci $(JOBFLAG)

twin-libs: $(VENV)/installed
	$(RUN) -m mivolt twins --all $(JOBFLAG)

# The survey's verdict fails (exit 1) at every corner past the median bound, which is what it measures;
# a configuration or run error (exit 2) still stops it.
survey: twin-libs
	signoff run signoff/twin_survey.toml || [ $$? -eq 1 ]
	$(RUN) -m mivolt survey

# --- Checks ---

test: $(VENV)/installed
	$(RUN) -m pytest -q

signoff: ci-libs twin-libs-ci derate-model
	signoff run signoff/cells_ci.toml
	signoff run signoff/twins_ci.toml

# Both configurations run whole, and the worse verdict is the target's.
acceptance: acceptance-libs twin-libs
	status=0; \
	signoff run signoff/cells.toml || status=$$?; \
	signoff run signoff/twins.toml || status=$$?; \
	exit $$status

# Refused while signoff/pending holds a row
release: $(VENV)/installed
	$(RUN) -m mivolt release $(JOBFLAG)

clean:
	rm -rf build
