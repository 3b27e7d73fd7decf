# ==============================================================================
# Makefile                                 main run, tests and sign-off of NEECA
# ==============================================================================

# ---- settings ----------------------------------------------------------------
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
JOBS    ?=                     # signoff's cores, its default if empty
CORES   := $(if $(JOBS),-j $(JOBS))
TT_RUN  := build/signoff/neeca.sim.trim/spec/trim/tt

.PHONY: all check-env venv test pytest layout layout-png signoff sim clean blocks crossings model sweep im3 gains

# ---- main run at tt ----------------------------------------------------------

# signoff sim exits 1 when a row is missed. The run goes on after a plain note, and
# results_table.py fails the target if a bench printed no figure. Each bench's old logs are
# removed first, so that the table never reads a stale one.
all: check-env venv layout
	@for b in trim tone; do \
	    rm -rf build/signoff/neeca.sim.$$b; \
	    echo "signoff sim signoff/neeca.toml $$b --corner tt"; \
	    signoff sim signoff/neeca.toml $$b --corner tt $(CORES) | tee build/sim-$$b-tt.log; \
	    status=$${PIPESTATUS[0]}; \
	    missed=$$(grep -c "^row .*, missed" build/sim-$$b-tt.log); \
	    if [ $$status -ne 0 ] && [ $$missed -gt 0 ]; then \
	        echo "note: $$b at tt missed $$missed row(s), listed above; going on"; \
	    elif [ $$status -ne 0 ]; then \
	        echo "note: signoff sim $$b at tt exited with status $$status; going on to the results table"; \
	    fi; \
	done
	@echo "results at tt (poles 1, 2 and 3 extracted, the rest schematic):"
	@$(PY) tools/results_table.py tt build/signoff
	@$(PY) tools/plot_response.py $(TT_RUN)/response.txt doc/response_tt.png \
	    "NEECA at tt, 1.8 V, 27 C (extracted poles, bench trim)"
	@echo "wrote doc/response_tt.png"

# ---- tools and packages ------------------------------------------------------

check-env:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the sky130A kit's parent folder)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@for t in ngspice openvaf signoff python3; do command -v $$t >/dev/null || { echo "error: $$t is not on PATH"; exit 1; }; done

$(PY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest matplotlib

venv: $(PY)
	@$(PY) -c "import numpy, scipy, pytest, matplotlib" || $(VENV)/bin/pip install --quiet numpy scipy pytest matplotlib

# ---- tests and sign-off ------------------------------------------------------

pytest: venv layout
	$(PY) -m pytest -q tests

LAYOUTS := neeca_int_end neeca_int_mid

layout:
	@for cell in $(LAYOUTS); do echo "$(LAYOUT_PY) layout/$$cell.py"; $(LAYOUT_PY) layout/$$cell.py || exit 1; done

layout-png: layout
	@for cell in $(LAYOUTS); do \
	    klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

signoff: check-env venv layout
	@rc=0; for c in $(CONFIGS); do \
	    echo "=== signoff run $$c"; \
	    signoff run $$c $(CORES) | tee build/signoff-$$(basename $$c .toml).log; \
	    last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	    case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "=== $$c: $$last"; rc=1;; esac; \
	done; \
	echo "=== signoff/pending (open items)"; cat signoff/pending; exit $$rc

test: check-env layout pytest signoff

# ---- one bench and clean-up --------------------------------------------------

sim: check-env venv layout
	signoff sim signoff/neeca.toml $(BENCH) --corner $(CORNER) $(CORES)

clean:
	rm -rf build/signoff build/signoff-*.log build/sim-*.log

# ---- block benches -----------------------------------------------------------

# corner headers are generated into build/hdr
blocks: check-env venv
	$(PY) tools/corner_headers.py build/hdr
	$(PY) benches/blocks/tune.py tt ss_cold ss_hot ff_cold ff_hot
	$(PY) benches/blocks/outmir.py
	$(PY) benches/blocks/integrator.py

# the specification's crossings and the mixer at 0 and 2 pF, once outside CI; logs in build/
crossings: check-env venv layout
	signoff sim benches/crossings.toml trim powerup $(CORES) --out build/crossings-trim | tee build/crossings-trim.log
	signoff sim benches/crossings.toml startup outdc loops --at code=16,255 $(CORES) --out build/crossings-codes | tee build/crossings-codes.log
	signoff sim signoff/neeca.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at cmix=0,2e-12 $(CORES) --out build/mixer-cap | tee build/mixer-cap.log

# ---- model records outside CI ------------------------------------------------

# the compiled model and its five corner libraries, fitted by the model bench
model: check-env venv layout
	mkdir -p build/model
	openvaf model/neeca_int.va -o build/model/neeca_int.osdi
	signoff sim signoff/neeca.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot $(CORES) --out build/model-run | tee build/model-run.log
	$(PY) tools/model_lib.py build/model-run/spec/model model

# the model at all 256 codes at the five corners, the transistors at six codes beside it
sweep: check-env venv layout
	signoff sim benches/records.toml sweep $(CORES) --out build/records-sweep | tee build/records-sweep.log
	$(PY) tools/sweep_report.py build/records-sweep/spec/sweep doc/code_sweep.csv doc/code_edge.png

# two-tone IM3 on the model at the five corners, and once on the transistors at tt
im3: check-env venv layout
	signoff sim benches/records.toml im3 $(CORES) --out build/records-im3 | tee build/records-im3.log
	signoff sim benches/records.toml im3tr --corner tt $(CORES) --out build/records-im3tr | tee build/records-im3tr.log
	$(PY) tools/plot_im3.py build/records-im3tr/spec/im3tr/tt doc/im3_tt.png

# ---- passband gain stage by stage ---------------------------------------------

# mixer, ladder, pole 3 into the mirror and the mirror at both settings, five corners
gains: check-env venv layout
	signoff sim benches/records.toml gainstage $(CORES) --out build/records-gains | tee build/records-gains.log
