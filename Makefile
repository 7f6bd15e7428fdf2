VENV := .venv
PYTHON := $(VENV)/bin/python
EBES := $(PYTHON) -m ebes

SIZED := build/sized/mixer_sg13g2.json build/sized/mixer_sky130.json
VIEWS := build/views/mixer_sg13g2.sch build/views/mixer_sg13g2.sym build/views/mixer_sg13g2.spice \
	build/views/mixer_sky130.sch build/views/mixer_sky130.sym build/views/mixer_sky130.spice
GDS := build/gds/mixer_sg13g2.gds
LEF := build/lef/mixer_sg13g2.lef
LAYOUT := layout/mixer.py layout/primitives.py layout/route.py ebes/kits/sg13g2.py ebes/sized.py
TABLES := build/tables/built
SIZER := $(filter-out ebes/mixer/model.py ebes/mixer/noise.py ebes/mixer/benches.py,$(wildcard ebes/mixer/*.py)) ebes/mos.py ebes/passives.py ebes/sized.py $(wildcard ebes/kits/*.py) \
	designs/mixer.toml $(wildcard signoff/mixer_*.limits.toml)
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
BENCHES := build/benches/sg13g2/rendered build/benches/sky130/rendered
EXTRACTED := build/extracted/mixer_sg13g2.spice
REDUCED := build/reduced/mixer_sg13g2.spice

.PHONY: design check install tables charts sized built-views views gds lef benches reduced edges guard-ring \
	test-cg-prediction signoff pending clean

design: install sized built-views gds lef reduced benches guard-ring
	signoff run signoff/mixer_sg13g2.toml

# tables, sizes, views and layout in that order; the pending list is printed after the
# verdicts, whatever they are
check: install tables sized built-views gds lef reduced benches
	@status=0; \
	$(PYTHON) -m pytest -q --durations=15 || status=1; \
	$(MAKE) --no-print-directory guard-ring || status=1; \
	$(MAKE) --no-print-directory edges || status=1; \
	$(MAKE) --no-print-directory designs || status=1; \
	$(MAKE) --no-print-directory test-cg-prediction || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory test-model || status=1; \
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

# both kits are sized from designs/mixer.toml; a predicted miss of a binding limit fails the step
sized: $(SIZED)

build/sized/mixer_%.json: $(TABLES) $(SIZER) | install
	$(EBES) size mixer --kit $* --out $@

built-views: $(VIEWS)

build/views/mixer_%.sch build/views/mixer_%.sym build/views/mixer_%.spice &: \
		build/sized/mixer_%.json $(wildcard ebes/*.py ebes/*/*.py) | install
	$(EBES) views mixer --kit $* --sized $< --out build/views

views: built-views $(LEF)
	mkdir -p lef
	cp $(LEF) lef/
	cp build/views/mixer_sg13g2.sch build/views/mixer_sg13g2.sym xschem/
	cp build/views/mixer_sg13g2.spice netlist/
	cp build/views/mixer_sky130.sch build/views/mixer_sky130.sym xschem/
	cp build/views/mixer_sky130.spice netlist/

gds: $(GDS)

$(GDS): build/sized/mixer_sg13g2.json $(LAYOUT) | install
	$(PYTHON) layout/mixer.py --sized $< --out $@

# the abstract of the drawn block, its pins in the schematic's order
lef: $(LEF)

$(LEF): $(GDS) build/views/mixer_sg13g2.spice layout/lef.py ebes/kits/sg13g2.py | install
	$(PYTHON) layout/lef.py --gds $(GDS) --netlist build/views/mixer_sg13g2.spice --out $@

# signoff decks and the p1db sweep's predictions, from each kit's sized json
benches: $(BENCHES)

build/benches/%/rendered: build/sized/mixer_%.json $(wildcard benches/*.sp.j2) ebes/mixer/benches.py ebes/spectrum.py | install
	$(EBES) benches mixer --kit $* --sized $< --out build/benches/$*
	touch $@

# Magic's extraction, reduced to the netlist that the benches of mixer_sg13g2 simulate. The
# configuration names the reduced netlist as its own extraction, so signoff is asked with
# that setting empty. Its pex check is asked and not its extract command, because extract
# writes nothing for a layout that does not match its schematic, and the planted LO swap
# must still reach the benches.
reduced: $(REDUCED)

$(EXTRACTED): $(GDS) build/views/mixer_sg13g2.spice
	signoff run signoff/mixer_sg13g2.toml -D own_extraction= --only pex --out build/signoff/mixer_sg13g2.pex
	mkdir -p $(dir $@)
	cp build/signoff/mixer_sg13g2.pex/netlists/mixer_sg13g2.spice $@

$(REDUCED): $(EXTRACTED) ebes/extraction.py ebes/ngspice.py ebes/kits/sg13g2.py | install
	$(EBES) reduce $< --kit sg13g2 --cell mixer_sg13g2 --out $@

# The Verilog-A model of mixer_sg13g2 at tt, from the sized json and signoff's figures after
# extraction, with its spice wrapper and its OSDI library. signoff must have run first.
MODEL := build/model/mixer_sg13g2.va build/model/mixer_sg13g2.spice build/model/mixer_sg13g2.osdi
VALUES := build/signoff/mixer_sg13g2/spec/values.csv
.PHONY: model test-model

model: $(MODEL)

$(MODEL) &: build/sized/mixer_sg13g2.json $(VALUES) ebes/mixer/model.py ebes/mixer/mixer_model.va.j2 \
		ebes/mixer/mixer_model.spice.j2 | install
	$(EBES) model mixer --kit sg13g2 --sized $< --figures $(VALUES) --out build/model/mixer_sg13g2.va

# the model against signoff's CG and IIP3 at tt of the same run, and against the IF phase of
# the reduced block
test-model: build/sized/mixer_sg13g2.json $(REDUCED) $(BENCHES) | install
	$(PYTHON) benches/model_check.py

# The datasheet of mixer_sg13g2 from a signoff run folder, with its layout plot and gain chart,
# into doc/. The chart's points come from make gain-sweep, which runs outside CI.
DATASHEET_RUN := build/signoff/mixer_sg13g2
.PHONY: datasheet gain-sweep

datasheet: | install
	$(EBES) datasheet mixer --kit sg13g2 --run $(DATASHEET_RUN)

# conversion gain at tt on the reduced block against RF frequency, two ngspice runs at once
gain-sweep: $(SIZED) $(REDUCED) | install
	$(PYTHON) benches/gain_sweep.py --jobs 2

# the sizer's CG against the schematic of both kits at every corner
test-cg-prediction: $(SIZED) $(VIEWS) $(BENCHES) | install
	$(PYTHON) benches/cg_prediction.py

# the long cg and idd benches at every crossing of the operating range, outside CI; one kit
# alone with CROSSINGS_KITS=sky130
CROSSINGS_KITS := sg13g2 sky130
.PHONY: crossings
crossings: $(SIZED) $(VIEWS) $(REDUCED) | install
	@status=0; for kit in $(CROSSINGS_KITS); do $(PYTHON) benches/crossings.py --kit $$kit || status=1; done; \
	exit $$status

# the nf bench with a 3 us record, 75 bins over the band, at every corner of both kits
NF_LONG_JOBS := 3
.PHONY: nf-long
nf-long: $(SIZED) $(VIEWS) $(REDUCED) | install
	@status=0; for kit in sg13g2 sky130; do \
		signoff sim signoff/mixer_$$kit.toml nf -D nf_record=3e-6 -j $(NF_LONG_JOBS) --out build/nf_long/$$kit || status=1; \
	done; exit $$status

# the layout at the edges of the kit module's ranges, held to drc and lvs, each edge in a
# folder of its own under the block's cell name
EDGES := low high
edges: $(foreach edge,$(EDGES),build/edges/$(edge)/gds/mixer_sg13g2.gds build/edges/$(edge)/views/mixer_sg13g2.spice)
	@status=0; for edge in $(EDGES); do \
		signoff run signoff/edges/mixer_edge_$$edge.toml --only drc,lvs || status=1; \
	done; exit $$status

build/edges/%/mixer_sg13g2.json: tests/cases/mixer_edges.py build/sized/mixer_sg13g2.json ebes/kits/sg13g2.py | install
	$(PYTHON) tests/cases/mixer_edges.py $* build/sized/mixer_sg13g2.json --out $@

build/edges/%/gds/mixer_sg13g2.gds: build/edges/%/mixer_sg13g2.json $(LAYOUT) | install
	$(PYTHON) layout/mixer.py --sized $< --out $@

build/edges/%/views/mixer_sg13g2.spice: build/edges/%/mixer_sg13g2.json $(wildcard ebes/*.py ebes/*/*.py) | install
	$(EBES) views mixer --kit sg13g2 --sized $< --out build/edges/$*/views

# two more sizes of the block, each from its own table in designs/ and held to drc, lvs and
# pex in a folder of its own under the block's cell name. Each size is built on its own, so a
# size that fails to build still leaves the other to be judged.
DESIGNS := low_current high_linearity
DESIGN_BUILDS := $(foreach design,$(DESIGNS),build/designs/$(design)/mixer_sg13g2.json \
	build/designs/$(design)/gds/mixer_sg13g2.gds build/designs/$(design)/views/mixer_sg13g2.spice)
.PHONY: designs

# tests/test_designs.py reads the sizes' jsons, so check sizes them before its tests run
check: $(foreach design,$(DESIGNS),build/designs/$(design)/mixer_sg13g2.json)

designs: | install
	@status=0; $(MAKE) --no-print-directory -k $(DESIGN_BUILDS) || status=1; \
	for design in $(DESIGNS); do \
		signoff run signoff/designs/mixer_$$design.toml --only drc,lvs,pex || status=1; \
	done; exit $$status

# The sizer writes its json before it exits non-zero on a predicted miss of a binding limit.
# That json is kept aside as .missed, and the size's older layout and views are removed, so
# that neither a later make nor signoff takes them for this size.
build/designs/%/mixer_sg13g2.json: designs/mixer_%.toml $(TABLES) $(filter-out designs/mixer.toml,$(SIZER)) | install
	rm -f $@.missed; $(EBES) size mixer --kit sg13g2 --design $< --out $@ || \
		{ mv -f $@ $@.missed 2>/dev/null; rm -rf build/designs/$*/gds build/designs/$*/views; exit 1; }

build/designs/%/gds/mixer_sg13g2.gds: build/designs/%/mixer_sg13g2.json $(LAYOUT) | install
	$(PYTHON) layout/mixer.py --sized $< --out $@ || { rm -f $@; exit 1; }

build/designs/%/views/mixer_sg13g2.spice: build/designs/%/mixer_sg13g2.json $(wildcard ebes/*.py ebes/*/*.py) | install
	$(EBES) views mixer --kit sg13g2 --sized $< --out build/designs/$*/views || { rm -f $@; exit 1; }

guard-ring: $(GDS) | install
	$(PYTHON) -m ebes.guard_ring $(GDS) --report build/rules/guard_ring.lyrdb

# every configuration runs whole; a failed one fails the target after the rest have run
signoff: $(GDS) $(LEF) built-views reduced benches
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The stretch iip2 row with its ten mismatch samples at tt, outside CI. Its configuration is
# the block's with the iip2 bench added, in a folder that CONFIGS does not read, and signoff sim
# runs that row alone and writes its runs and tables into build/signoff/mixer_sg13g2_iip2.
IIP2_CONFIG := signoff/stretch/mixer_sg13g2_iip2.toml
IIP2_JOBS := 3
.PHONY: iip2
iip2: $(GDS) $(LEF) built-views reduced benches
	signoff sim $(IIP2_CONFIG) iip2 -j $(IIP2_JOBS) --out build/signoff/mixer_sg13g2_iip2

pending:
	@echo "unmet rows of the specification (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
