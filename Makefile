# Mysbend make targets

CONFIG := signoff/mysbend.toml
CORNER ?= tt
VENV := build/venv
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := signoff/mysbend_core.toml signoff/mysbend_amplifier.toml signoff/mysbend_startup.toml \
	signoff/mysbend_converter.toml signoff/mysbend_top.toml

# Put the project's Python environment first, because the model and the plots need scipy and matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ tc test check pending gds layout crossings model venv sweeps plots

# Whole circuit at typical, both ranges
typ: gds
	signoff sim $(CONFIG) whole --corner tt

# VREF over temperature at one corner
tc: gds
	signoff sim $(CONFIG) tc --corner $(CORNER)

test: venv
	$(PYTHON) -m unittest discover -s tests -v

# Python environment from requirements.txt
# A stamp marks the install, because the venv's python is a link whose date is the system's.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# Model fitted at one corner, with its error at each temperature point
model: gds venv
	signoff sim $(CONFIG) model --corner $(CORNER)
	@grep '^model:' build/signoff/mysbend.sim.model/spec/model/$(CORNER)/command.log

# Every drawn block, then the top once it exists
gds:
	@for script in $(wildcard layout/mysbend_*.py) $(wildcard layout/mysbend.py); do \
	  $(PYTHON) $$script || exit 1; \
	done

# Every drawn block and the top with their DRC, LVS and extraction, and the picture of the whole IP
layout: gds
	@status=0; \
	for config in $(DRAWN); do \
	  echo "== signoff run $$config --only drc,lvs,pex"; \
	  signoff run $$config --only drc,lvs,pex || status=1; \
	done; \
	$(PYTHON) layout/render.py build/layout/mysbend.gds doc/layout.png || status=1; \
	exit $$status

# Each bench once at the crossings, outside CI; the record is written whatever the verdict
crossings: gds
	@status=0; \
	signoff run crossings/mysbend_crossings.toml || status=$$?; \
	$(PYTHON) crossings/record.py || status=1; \
	exit $$status

# Long sweeps outside CI, their record and the datasheet plots; the record is written whatever the verdict
sweeps: venv gds
	@status=0; \
	$(PYTHON) sweeps/run.py || status=$$?; \
	$(PYTHON) sweeps/record.py || status=1; \
	$(PYTHON) doc/plot.py || status=1; \
	exit $$status

# Datasheet plots from the committed curves
plots: venv
	$(PYTHON) doc/plot.py

# Tests, then sign-off of every configuration, then the open items
check: test
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== open items in signoff/pending"
	@cat signoff/pending
