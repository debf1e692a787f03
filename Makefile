# ==========================================================================================
# Makefile: build every netlist and layout from source, then sign off
# ==========================================================================================
PDK := ihp-sg13g2
# PDK_ROOT is the machine's: the folder that holds ihp-sg13g2
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; set it to the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK
PYTHON ?= python3.11
PY := .venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: venv netlists layout top benches signoff bias-gain check-starts check-noise klvs rules check-rings \
        mc crossings stat test

venv: .venv/.done

.venv/.done: requirements.txt
	$(PYTHON) -m venv .venv
	.venv/bin/pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

netlists: venv
	$(PY) -m taflay.netlist.render

layout: venv
	$(PY) -m taflay.layout.build primitives blocks -j $(JOBS)

# The biquad's cell alone, with every cell below it: a fault's copy rebuilds only this
top: venv
	$(PY) -m taflay.layout.build biquad

# The biquad's decks start from its extraction, the netlist that signoff runs them on; the
# GDS is not rebuilt. Every ngspice run of biquad.toml loads the compiled model, so it comes
# first.
benches: venv model
	signoff extract signoff/biquad.toml biquad --out build/extract --to build/extracted
	$(PY) -m taflay.benches build/extracted/biquad.spice

# Both runs always go; the target fails when either fails. The last line of each is its verdict.
signoff: netlists layout benches symbol lef
	@rc=0; \
	for cfg in signoff/primitives.toml signoff/biquad.toml; do \
	  signoff run $$cfg || rc=1; \
	done; exit $$rc

# The bias inputs' gains at the five corners: no row judges them, so signoff run leaves the
# bench out
bias-gain: benches
	signoff sim signoff/biquad.toml bias_gain --out build/signoff/bias_gain

# No bench run of signoff run or bias-gain started from a node that its netlist lacks
check-starts: venv
	$(PY) -m taflay.checks.starts build/signoff/biquad build/signoff/bias_gain

# The noise bench's HBT and resistor sources at tt against the hand sum
check-noise: venv
	$(PY) -m taflay.checks.noise_sum build/signoff/biquad/spec/noise/tt

# The kit's KLayout LVS deck on every drawn cell, one run folder each under build/klvs
klvs: netlists layout
	$(PY) -m taflay.checks.klvs -j $(JOBS)

# LU.b and the wide-metal space rules measured on every built GDS, a line a cell
rules: layout
	$(PY) -m taflay.checks.rules

# Every npn13G2 and MIM of the built biquad inside its tap rings; the GDS is not rebuilt
check-rings: venv
	$(PY) -m taflay.checks.guard_rings build/gds/biquad.gds

# ------------------------------------------------------------------------------------------
# Mismatch at every corner, outside CI
# ------------------------------------------------------------------------------------------
# MC_SAMPLES gives the samples at tt, then at each other corner. Each bench and corner has
# its own --out folder. taflay.mc reads every folder under build/mc, so the target empties it
# first: a folder left from an earlier design would join the table.
MC_SAMPLES ?= 300 60
MC_BENCHES := bp lp psrr op
MC_CORNERS := tt slow_hot slow_cold fast_cold fast_hot

# signoff sim exits 1 on a missed row, which taflay.mc counts; 2 is an error
mc: benches
	@rm -rf build/mc; mkdir -p build/mc; rc=0; \
	for corner in $(MC_CORNERS); do \
	  n=$(word 2,$(MC_SAMPLES)); [ $$corner = tt ] && n=$(word 1,$(MC_SAMPLES)); \
	  for bench in $(MC_BENCHES); do \
	    signoff sim signoff/biquad.toml $$bench --corner $$corner --samples $$n -j $(JOBS) \
	      --out build/mc/$$bench-$$corner > build/mc/$$bench-$$corner.log 2>&1; \
	    [ $$? -le 1 ] || rc=1; \
	    tail -n 1 build/mc/$$bench-$$corner.log; \
	  done; \
	done; \
	$(PY) -m taflay.mc build/mc || rc=1; exit $$rc

# ------------------------------------------------------------------------------------------
# Range crossings, outside CI
# ------------------------------------------------------------------------------------------
# The corners of signoff/crossings.toml alone, once each, with the shortest bench of each
# block. A missed row is printed and does not fail the target.
CROSSING_BENCHES := ota bp lp

# signoff sim exits 1 on a missed row and on a run that gave no value, which the report
# fails on; 2 is an error
crossings: benches
	@corners=$$($(PY) -m taflay.crossings corners signoff/crossings.toml) || exit 1; \
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corners --samples 0 \
	  -j $(JOBS) --out build/crossings; \
	[ $$? -le 1 ] || exit 1; \
	$(PY) -m taflay.crossings report signoff/crossings.toml build/crossings/spec/values.csv \
	  $(CROSSING_BENCHES)

# ------------------------------------------------------------------------------------------
# Process and mismatch together at tt, outside CI
# ------------------------------------------------------------------------------------------
# Own decks on the kit's _stat and _mismatch sections merged, which signoff sim can't select.
# STAT_CORNERS names a signoff values.csv of the five corners. Without one, signoff sim
# writes it under build/stat/corners. The table exits 1 on a failed run, not on a 3 sigma
# crossing.
STAT_SEEDS   ?= 1-100
STAT_CORNERS ?=

stat: benches
	@rm -rf build/stat; mkdir -p build/stat; \
	corners="$(STAT_CORNERS)"; \
	if [ -z "$$corners" ]; then \
	  corners=build/stat/corners/spec/values.csv; \
	  signoff sim signoff/biquad.toml bp lp psrr op --samples 0 -j $(JOBS) \
	    --out build/stat/corners > build/stat/corners.log 2>&1; \
	  [ $$? -le 1 ] || { tail -n 5 build/stat/corners.log; exit 1; }; \
	fi; \
	$(PY) -m taflay.stat run build/stat --set typical -j $(JOBS) && \
	$(PY) -m taflay.stat run build/stat --set both --seeds $(STAT_SEEDS) -j $(JOBS) && \
	$(PY) -m taflay.stat table build/stat --set both --seeds $(STAT_SEEDS) --corners $$corners

test: venv
	$(PY) -m pytest -q

# ------------------------------------------------------------------------------------------
# Hand-over views
# ------------------------------------------------------------------------------------------
.PHONY: symbol lef model datasheet check-datasheet

# The xschem symbol and its picture, from the biquad's .subckt line
symbol: netlists
	$(PY) -m taflay.views.symbol build/views/biquad.sym --png build/views/biquad_symbol.png \
	  --netlist build/netlist/biquad.spice

# Magic's lef write of the built biquad, read back and held to its schematic and GDS, and
# its picture. views/ holds the committed copies.
lef: layout
	$(PY) -m taflay.views.lef write
	$(PY) -m taflay.views.lef picture build/views/biquad.lef build/views/biquad_lef.png

# The committed model, which make netlists writes again into build/models. A generic CPU
# target lets the .osdi load on any x86-64 machine, not only on the one that built it.
model: build/models/biquad.osdi

build/models/biquad.osdi: models/biquad.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

# views/datasheet.md and its plots from a named run of signoff run and of make bias-gain, the
# studies' tables and the datasheet's own sweeps at tt in build/datasheet. The writer refuses
# a tree whose design sources differ from the commit. CI runs the check alone.
DATASHEET_RUN  ?= build/signoff/biquad
DATASHEET_BIAS ?= build/signoff/bias_gain

datasheet: benches
	$(PY) -m taflay.views.datasheet write views/datasheet.md $(DATASHEET_RUN) $(DATASHEET_BIAS) \
	  -j $(JOBS)

# The tables of the last signoff run and make bias-gain, written again and held to the
# committed datasheet
check-datasheet: venv
	$(PY) -m taflay.views.datasheet check views/datasheet.md build/signoff/biquad \
	  build/signoff/bias_gain
