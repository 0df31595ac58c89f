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

.PHONY: all deps osdi test lock sim check signoff pending corners crossings loop-case plots clean need-corner

all: osdi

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

signoff: deps osdi
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config; done

pending:
	@echo "signoff/pending: rows, cells and faults not built or not met yet"
	@cat signoff/pending

check: test signoff pending

# block benches at every corner, outside CI; the record is doc/corners.txt
# Each bench runs in its own folder under build/corners (SIGNOFF_DIR), away from runs by hand.
# A bench that exits non-zero or prints an _ok flag of 0 is recorded as failed and the rest
# still run, so the target exits non-zero only after the whole record is written.
corners: deps osdi
	@failed=""; \
	{ echo "# written by 'make corners' (benches/{bias,fll,peak,divider,outbuf}.py at tt, ss and ff, schematic)"; \
	  changes=$$(git status --short circuits/ | tr '\n' ' '); \
	  echo "# commit $$(git log -1 --format=%h); circuits/ against it: $${changes:-unchanged}"; \
	  echo "# a run is completed (exit 0 and every _ok flag 1) or FAILED with its last line or flags; figures are not judged against limits here"; \
	  for corner in tt ss ff; do for bench in bias fll peak divider outbuf; do \
	    folder=$(CURDIR)/build/corners/$$corner/$$bench; mkdir -p $$folder; \
	    echo "== $$bench $$corner"; \
	    env -u SIGNOFF_VDD -u SIGNOFF_TEMP -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
	      SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$$folder $(PYTHON) benches/$$bench.py > $$folder/bench.out 2>&1; \
	    status=$$?; cat $$folder/bench.out; \
	    flags=$$(grep -E '^[a-z0-9_]+_ok = 0$$' $$folder/bench.out | tr '\n' ' '); \
	    if [ $$status -ne 0 ]; then echo "-- $$bench $$corner: FAILED, exit $$status: $$(grep -v '^ *$$' $$folder/bench.out | tail -1)"; \
	      failed="$$failed $$bench/$$corner"; \
	    elif [ -n "$$flags" ]; then echo "-- $$bench $$corner: FAILED, $$flags"; failed="$$failed $$bench/$$corner"; \
	    else echo "-- $$bench $$corner: completed"; fi; \
	  done; done; \
	  if [ -n "$$failed" ]; then echo "# failed:$$failed"; else echo "# every run completed"; fi; \
	} > doc/corners.txt; \
	grep -e '^-- ' -e '^# failed' doc/corners.txt; test -z "$$failed"

# block benches at the crossings of the operating range that the corners leave out; the
# record is doc/crossings.txt, written and judged the same way as doc/corners.txt
crossings: deps osdi
	@failed=""; \
	{ echo "# written by 'make crossings' (benches/{bias,fll,peak,divider,outbuf,vco}.py at ss -40 C 1.71 V, ff 125 C 1.71 V, tt -40 C 1.71 V and tt 125 C 1.89 V, schematic)"; \
	  changes=$$(git status --short circuits/ | tr '\n' ' '); \
	  echo "# commit $$(git log -1 --format=%h); circuits/ against it: $${changes:-unchanged}"; \
	  echo "# a run is completed (exit 0 and every _ok flag 1) or FAILED with its last line or flags; figures are not judged against limits here"; \
	  for point in ss,-40,1.71 ff,125,1.71 tt,-40,1.71 tt,125,1.89; do \
	    set -- $$(echo $$point | tr , ' '); corner=$$1; temp=$$2; supply=$$3; \
	    for bench in bias fll peak divider outbuf vco; do \
	      folder=$(CURDIR)/build/crossings/$$corner$$temp-$$supply/$$bench; mkdir -p $$folder; \
	      echo "== $$bench $$corner $$temp C $$supply V"; \
	      env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST SIGNOFF_CORNER=$$corner SIGNOFF_TEMP=$$temp SIGNOFF_VDD=$$supply \
	        SIGNOFF_DIR=$$folder $(PYTHON) benches/$$bench.py > $$folder/bench.out 2>&1; \
	      status=$$?; cat $$folder/bench.out; point="$$corner $$temp C $$supply V"; \
	      flags=$$(grep -E '^[a-z0-9_]+_ok = 0$$' $$folder/bench.out | tr '\n' ' '); \
	      if [ $$status -ne 0 ]; then echo "-- $$bench $$point: FAILED, exit $$status: $$(grep -v '^ *$$' $$folder/bench.out | tail -1)"; \
	        failed="$$failed $$bench/$$corner/$${temp}C/$${supply}V"; \
	      elif [ -n "$$flags" ]; then echo "-- $$bench $$point: FAILED, $$flags"; failed="$$failed $$bench/$$corner/$${temp}C/$${supply}V"; \
	      else echo "-- $$bench $$point: completed"; fi; \
	    done; \
	  done; \
	  changes=$$(git status --short circuits/ | tr '\n' ' '); \
	  echo "# at the end, commit $$(git log -1 --format=%h); circuits/ against it: $${changes:-unchanged}"; \
	  if [ -n "$$failed" ]; then echo "# failed:$$failed"; else echo "# every run completed"; fi; \
	} > doc/crossings.txt; \
	grep -e '^-- ' -e '^# failed' doc/crossings.txt; test -z "$$failed"

# review finding R8: the loop bench started 5 mV off the refined preset, by hand
loop-case: deps osdi need-corner
	LOOP_CASE=vctrl_offset SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py

plots: deps
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
