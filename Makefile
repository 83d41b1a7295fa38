# ----------------------------------------------------------------------------
# Makefile
# Set-up, libraries, tests and sign-off of Mivolt
# ----------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
RUN     := $(VENV)/bin/python
JOBS    ?=
JOBFLAG := $(if $(JOBS),-j $(JOBS),)

.PHONY: lib ci-libs samples grids test signoff clean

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

samples: ci-libs
	for corner in tt_025C_1v80 tt_125C_1v60 tt_n40C_1v10 ss_125C_1v40; do \
	    cp build/lib/cells/$$corner/mivolt_cells_$$corner.lib libs/; \
	done

grids: $(VENV)/installed
	$(RUN) -m mivolt grid tt $(JOBFLAG)
	$(RUN) -m mivolt grid ss $(JOBFLAG)

# --- Checks ---

test: $(VENV)/installed
	$(RUN) -m pytest -q

signoff: ci-libs
	signoff run signoff/cells_ci.toml

clean:
	rm -rf build
