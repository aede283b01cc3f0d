PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PYTHONPATH := $(CURDIR)/python

CELLS := jt_tff_1 jt_tff_1_pair
CONFIG := signoff/jatrace.toml

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
GENERATOR := $(wildcard python/jatrace/*.py python/jatrace/cells/*.py)

.PHONY: all views extract deps test signoff check clean

all: views extract

views: $(GDS)

build/gds/%.gds: $(GENERATOR)
	$(PYTHON) -m jatrace.build $*

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract $(CONFIG) $*

deps:
	@$(PYTHON) -c "import pytest, liberty.parser" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest liberty-parser==0.0.29

test: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf build
