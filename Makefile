PYTHON_EXE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
EBES := $(PYTHON) -m ebes

SIZED := build/sized/mixer_sg13g2.json
VIEWS := build/views/mixer_sg13g2.sch build/views/mixer_sg13g2.sym build/views/mixer_sg13g2.spice
GDS := build/gds/mixer_sg13g2.gds
TABLES := build/tables/built
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: design check install tables charts sized built-views views gds guard-ring test signoff pending clean

design: install gds built-views guard-ring
	signoff run signoff/mixer_sg13g2.toml

# the pending list is printed after the verdicts, whatever they are
check: install tables gds built-views
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory guard-ring || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test,charts]'
	touch $@

# every kit and corner in one pool of single-threaded ngspice runs
tables: $(TABLES)

$(TABLES): ebes/tables.py ebes/ngspice.py $(wildcard ebes/kits/*.py) $(wildcard signoff/*.limits.toml) | install
	$(EBES) tables --kit sg13g2 --kit sky130
	touch $@

charts: tables
	$(EBES) charts --kit sg13g2
	$(EBES) charts --kit sky130

# the sizer comes later, so the hand-sized design stands in for its output
sized: $(SIZED)

$(SIZED): designs/mixer_sg13g2.hand.json
	mkdir -p $(dir $@)
	cp $< $@

built-views: $(VIEWS)

$(VIEWS) &: $(SIZED) $(wildcard ebes/*.py ebes/*/*.py) | install
	$(EBES) views mixer --kit sg13g2 --sized $(SIZED) --out build/views

views: built-views
	cp build/views/mixer_sg13g2.sch build/views/mixer_sg13g2.sym xschem/
	cp build/views/mixer_sg13g2.spice netlist/

gds: $(GDS)

$(GDS): $(SIZED) layout/mixer.py layout/primitives.py layout/route.py ebes/kits/sg13g2.py ebes/sized.py
	$(PYTHON_EXE) layout/mixer.py --sized $(SIZED) --out $@

guard-ring: $(GDS) | install
	$(PYTHON) -m ebes.guard_ring $(GDS) --report build/rules/guard_ring.lyrdb

# every configuration runs whole; a failed one fails the target after the rest have run
signoff: $(GDS) built-views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "unmet rows of the specification (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
