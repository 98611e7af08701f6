# gougetiming front end

VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim check test signoff pending clean layout gds

all: check

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# pulse bench at the typical corner: firing, gain and TOT
sim: $(VENV)/done
	signoff sim signoff/frontend.toml pulse --corner tt --samples 0 --out build/sim

test: $(VENV)/done
	$(PYTHON) -m pytest -v tests crossings

# drawn core and its picture
GDS := build/gds/core.gds

gds: $(GDS)

$(GDS): layout/core.py $(VENV)/done
	$(PYTHON) layout/core.py $@

layout: $(GDS)
	$(PYTHON) layout/render.py $(GDS) doc/core_layout.png

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: $(VENV)/done $(GDS)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

# listed benches at every crossing, outside CI; misses are recorded, not fatal
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 8

.PHONY: crossings crossing-runs
crossings: $(VENV)/done $(GDS)
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	date -u '+%Y-%m-%d %H:%M:%S' > $(CROSSINGS_OUT)/started
	signoff --version > $(CROSSINGS_OUT)/version
	$(PYTHON) crossings/generate.py benches $(CROSSINGS_CONFIG) > $(CROSSINGS_OUT)/benches
	$(PYTHON) crossings/generate.py corners $(CROSSINGS_CONFIG) > $(CROSSINGS_OUT)/corners
	$(MAKE) --no-print-directory -j $(CROSSINGS_JOBS) crossing-runs CROSSINGS_NAMES="$$(cat $(CROSSINGS_OUT)/corners)"
	$(PYTHON) crossings/generate.py write $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) doc/crossings.rst

# one signoff sim a crossing, CROSSINGS_JOBS of them at once, one thread each
crossing-runs: $(patsubst %,$(CROSSINGS_OUT)/%.status,$(CROSSINGS_NAMES))

# The recipe always succeeds, so that one failed crossing stops no other; its
# exit code goes to the status file, which generate.py reads.
$(CROSSINGS_OUT)/%.status:
	@echo "== signoff sim $$(cat $(CROSSINGS_OUT)/benches) at $*"
	@signoff sim $(CROSSINGS_CONFIG) $$(cat $(CROSSINGS_OUT)/benches) --corner $* --samples 0 \
	  -j 1 --out $(CROSSINGS_OUT)/$* > $(CROSSINGS_OUT)/$*.log 2>&1; \
	echo $$? > $@; \
	echo "== $* ended with exit code $$(cat $@)"; \
	grep '^row .*, [a-z]' $(CROSSINGS_OUT)/$*.log | grep -v ', met' || true

# datasheet tables and plots, and the README's results, from the last sign-off run
DATASHEET_RUN ?= build/signoff/frontend
DATASHEET_CORE ?= build/signoff/core

.PHONY: datasheet
datasheet: $(VENV)/done
	$(PYTHON) doc/datasheet.py $(DATASHEET_RUN) --core $(DATASHEET_CORE)

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
