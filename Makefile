PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= filter_ac
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MODEL_BUILD ?= build/models
JOBS ?= 6

.PHONY: all deps filter test pytest signoff sim datasheet parents layout layout-png model sweep spectrum passband-300

all: filter

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }

# the filter at tt on the conveyor as drawn and extracted, the netlist that signoff judges:
# trim search, figures and the response plot
FILTER_RUN := build/filter/spec/filter_ac/tt

filter: deps layout model
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	rm -rf build/filter
	signoff sim signoff/athryx.toml filter_ac --corner tt --samples 0 --out build/filter
	@grep -q "^\* ccii, extracted" $(FILTER_RUN)/cells.spice || { echo "the run did not simulate the extracted conveyor"; exit 1; }
	@echo "conveyor netlist: extracted from build/layout/ccii.gds ($(FILTER_RUN)/cells.spice)"
	$(PYTHON) -m athryx.plot $(FILTER_RUN) build/response.png

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q

signoff: deps layout model
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "open items, signoff/pending:"
	@cat signoff/pending

# one bench at one corner while designing, with the conveyor as drawn
sim: deps layout model
	signoff sim signoff/athryx.toml $(BENCH) --corner $(CORNER) --samples 0

# passband gain over 300 mismatch samples at tt, outside ci; the design notes record it
passband-300: deps layout model
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	signoff sim signoff/athryx.toml filter_ac --corner tt --samples 300 --out build/passband-300

# the datasheet's record, outside ci: make datasheet LABEL=D1
datasheet: deps layout model
	@test -n "$(LABEL)" || { echo "name the record: make datasheet LABEL=D1"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	$(PYTHON) -m athryx.datasheet record $(LABEL)

# the edited parents that loops.sp and kick.sp include, after a change in cells/
parents:
	$(PYTHON) -m athryx.deck

# the conveyor's layout from its script. magic ends with status 0 even when the script
# fails, so the gds is removed first and must be there afterwards.
layout:
	@command -v magic >/dev/null || { echo "magic is not on PATH"; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/ccii.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccii.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s build/layout/ccii.gds || { grep -i error build/layout/magic.log; exit 1; }

# doc/ccii_layout.png, generated from the built layout
layout-png: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/ccii.gds doc/ccii_layout.png

# behavioural conveyor and buffer, compiled for ngspice's osdi loader. openvaf tunes
# for the build machine's cpu unless told otherwise, so generic is asked for.
model: $(MODEL_BUILD)/ccii.osdi $(MODEL_BUILD)/buffer.osdi

$(MODEL_BUILD)/%.osdi: models/%.va
	@command -v openvaf >/dev/null || { echo "openvaf is not on PATH"; exit 1; }
	@mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

# records outside CI, on the model with the extracted conveyor. each writes its results
# into doc/ and prints its summary, which the design notes record with the run.
EXTRACTED_CELLS := build/records/cells.spice

$(EXTRACTED_CELLS): layout
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	signoff extract signoff/ccii.toml ccii
	@mkdir -p $(@D)
	printf '.include %s\n' $(abspath build/extracted/ccii.spice) $(abspath cells/buffer.spice) \
		$(abspath cells/bias.spice) $(abspath cells/trimcap.spice) > $@

sweep: deps model $(EXTRACTED_CELLS)
	$(PYTHON) -m athryx.sweep $(EXTRACTED_CELLS) doc/sweep.csv --jobs $(JOBS)

spectrum: deps model $(EXTRACTED_CELLS)
	$(PYTHON) -m athryx.spectrum $(EXTRACTED_CELLS) doc/noise_spectrum.png
