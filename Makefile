PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= filter_ac
CORNER ?= tt

.PHONY: all deps filter test pytest signoff sim

all: filter

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }

# the filter at tt: trim search, figures and the response plot
filter: deps
	$(PYTHON) -m athryx.benches filter_ac
	$(PYTHON) -m athryx.plot build/run/filter_ac/tt build/response.png

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q

signoff: deps
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "open items, signoff/pending:"
	@cat signoff/pending

# one bench at one corner while designing
sim: deps
	signoff sim signoff/athryx.toml $(BENCH) --corner $(CORNER) --samples 0
