# DIASP build, benches and checks
SYSTEM_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := .venv
PYTHON := $(VENV)/bin/python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(wildcard model/*.va))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# benches started by signoff call python3, so the environment's comes first on PATH
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all deps osdi layout test lock sim check signoff pending corners crossings loop-case mismatch plots layout-plot clean need-corner cosim

all: osdi layout

# pinned Python packages, in a virtual environment made from the system Python
deps: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# the drawn sampler pair; GDS stays in build/
layout: deps build/gds/sspd.gds

build/gds/sspd.gds: layout/sampler.py circuits/sspd.spice circuits/ss_pump.spice
	$(PYTHON) layout/sampler.py build/gds

# pll_ctrl and its APB master as a d_cosim library (ngspice's vlnggen script, Verilator)
cosim: build/cosim/phase_top.so

build/cosim/phase_top.so: tb/phase_top.sv $(wildcard rtl/*.sv)
	$(PYTHON) -c "from benches import phase_run; phase_run.build_library()"

test: deps osdi
	$(PYTHON) -m pytest -q

# loop bench at the typical corner, through signoff
lock: deps osdi
	$(SIGNOFF) sim signoff/diasp.toml loop --corner tt

need-corner:
	@test -n "$(CORNER)" || { echo "name the corner: CORNER=tt, ss or ff"; exit 2; }

# one bench at one corner while designing: make sim BENCH=vco CORNER=ss
sim: deps osdi need-corner
	$(SIGNOFF) sim signoff/diasp.toml $(BENCH) --corner $(CORNER)

signoff: deps osdi layout
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config; done

pending:
	@echo "signoff/pending: rows, cells and faults not built or not met yet"
	@cat signoff/pending

check: test signoff pending

# block benches at every corner, outside CI; the record is doc/corners.txt. Each bench runs in
# its own folder under build/corners. A bench that exits non-zero or prints an _ok flag of 0 is
# recorded as failed and the rest still run, so the target fails only after the record is written.
corners: deps osdi
	$(PYTHON) benches/record.py doc/corners.txt --target corners \
	  --point tt --point ss --point ff \
	  --bench bias --bench fll --bench peak --bench divider --bench outbuf

# the crossings of the operating range that the corners leave out; doc/crossings.txt
crossings: deps osdi
	$(PYTHON) benches/record.py doc/crossings.txt --target crossings \
	  --point ss,-40,1.71 --point ff,125,1.71 --point tt,-40,1.71 --point tt,125,1.89 \
	  --bench bias --bench fll --bench peak --bench divider --bench outbuf --bench vco

# review finding R8: the loop bench started 5 mV off the refined preset, by hand
loop-case: deps osdi need-corner
	LOOP_CASE=vctrl_offset SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py

# the sampler bench's 30 mismatch samples at one corner, outside CI: make mismatch CORNER=ff VCTRL=1.25
# (vctrl 0.85 V unless named). The record doc/mismatch_CORNER.txt names its command and commit.
MISMATCH_COMMAND = make mismatch CORNER=$(CORNER)$(if $(VCTRL), VCTRL=$(VCTRL))
mismatch: deps osdi layout need-corner
	@commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits benches diasp layout signoff/*.toml || echo ' with uncommitted changes')"; \
	status=0; $(if $(VCTRL),SAMPLER_VCTRL=$(VCTRL)) $(SIGNOFF) sim signoff/diasp.toml sampler --corner $(CORNER) \
	  --samples 30 -j $(JOBS) --out build/mismatch_$(CORNER) || status=$$?; \
	$(PYTHON) -m diasp.mismatch build/mismatch_$(CORNER) $(CORNER) doc/mismatch_$(CORNER).txt \
	  --command "$(MISMATCH_COMMAND)" --commit "$$commit" && exit $$status

plots: deps
	$(PYTHON) doc/plots.py

# doc/sampler_layout.png from the GDS that layout/sampler.py writes
layout-plot: layout
	$(PYTHON) doc/layout_plot.py build/gds doc/sampler_layout.png

clean:
	rm -rf build
