# NEECA: third-order 0.5 dB Chebyshev current-mode low-pass filter, SKY130.
#   make                      the main job at the typical corner: the 1.5 and 6 MHz codes, the
#                             results table, and docs/response_tt.png
#   make test                 the CI command: pytest, the layout, `signoff run` on each
#                             configuration in signoff/, then the pending list
#   make layout               the end-pole core's GDS, build/layout/neeca_int_end.gds
#   make layout-png           doc/neeca_int_end.png, drawn from that GDS
#   make sim BENCH=x CORNER=y one bench at one corner (signoff sim)
#   make pytest               the measurement code's tests alone
# Python packages (numpy, scipy, pytest, matplotlib) go into build/venv on first use.

SHELL   := /bin/bash
# The layout script needs the klayout module, which the tools' Python has; taken before the venv.
LAYOUT_PY := $(or $(PYTHON_EXE),$(shell command -v python3))
VENV    := $(CURDIR)/build/venv
PY      := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH   ?= trim
CORNER  ?= tt
TT_RUN  := build/signoff/neeca.sim.trim/spec/trim/tt

.PHONY: all check-env venv test pytest layout layout-png signoff sim clean

# signoff sim exits 1 when a row is missed (triode_margin_1m5 stands pending); the run goes on,
# and results_table.py fails if a bench printed no figure (a crashed or missing run).
all: check-env venv
	-signoff sim signoff/neeca.toml trim --corner tt
	-signoff sim signoff/neeca.toml tone --corner tt
	$(PY) tools/plot_response.py $(TT_RUN)/response.txt docs/response_tt.png \
	    "NEECA at tt, 1.8 V, 27 C (schematic, bench trim)"
	@echo "wrote docs/response_tt.png"
	@echo "results at tt (schematic):"
	@$(PY) tools/results_table.py tt build/signoff

check-env:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the sky130A kit's parent folder)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@for t in ngspice signoff python3; do command -v $$t >/dev/null || { echo "error: $$t is not on PATH"; exit 1; }; done

$(PY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest matplotlib

venv: $(PY)
	@$(PY) -c "import numpy, scipy, pytest, matplotlib" || $(VENV)/bin/pip install --quiet numpy scipy pytest matplotlib

pytest: venv
	$(PY) -m pytest -q tests

layout:
	$(LAYOUT_PY) layout/neeca_int_end.py

layout-png: layout
	klayout -zz -r tools/layout_png.py -rd gds=build/layout/neeca_int_end.gds -rd png=doc/neeca_int_end.png

signoff: check-env venv layout
	@rc=0; for c in $(CONFIGS); do \
	    echo "=== signoff run $$c"; \
	    signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	    last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	    case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "=== $$c: $$last"; rc=1;; esac; \
	done; \
	echo "=== signoff/pending (open items)"; cat signoff/pending; exit $$rc

test: check-env pytest layout signoff

sim: check-env venv
	signoff sim signoff/neeca.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build/signoff build/signoff-*.log

# block benches outside signoff (corner headers generated into build/hdr)
.PHONY: blocks
blocks: check-env venv
	$(PY) tools/corner_headers.py build/hdr
	$(PY) benches/blocks/tune.py tt ss_cold ss_hot ff_cold ff_hot
