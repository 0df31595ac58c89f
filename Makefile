# DIASP build, benches and checks
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
CORNER ?= tt

OSDI := build/osdi/vco_behav.osdi
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps osdi test lock sim check signoff pending corners loop-cases loop-fitted plots clean

all: osdi

# pinned Python packages
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

test: deps osdi
	$(PYTHON) -m pytest -q

# loop bench at the typical corner, through signoff
lock: deps osdi
	$(SIGNOFF) sim signoff/diasp.toml loop --corner tt

# one bench at one corner while designing: make sim BENCH=vco CORNER=ss
sim: osdi
	$(SIGNOFF) sim signoff/diasp.toml $(BENCH) --corner $(CORNER)

signoff: osdi
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config; done

pending:
	@echo "signoff/pending: rows, cells and faults not built or not met yet"
	@cat signoff/pending

check: test signoff pending

# block benches at every corner, outside CI; results go to doc/corners.txt
corners: osdi
	@set -e; for corner in tt ss ff; do for bench in bias fll peak divider outbuf; do \
	  echo "== $$bench $$corner"; SIGNOFF_CORNER=$$corner $(PYTHON) benches/$$bench.py; done; done

# listed loop cases (review findings R5 and R8), outside signoff
loop-cases: osdi
	LOOP_CASE=ss_en_low $(PYTHON) benches/loop.py
	LOOP_CASE=vctrl_offset $(PYTHON) benches/loop.py

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# settling run on the fitted oscillator and dividers, even where the whole transistor deck fits the budget
loop-fitted: osdi
	LOOP_SETTLING=fitted $(PYTHON) benches/loop.py
