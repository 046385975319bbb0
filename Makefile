# ravspread build and run targets

CORNER ?= tt
REPORT ?= build/signoff/ravspread/report.json
PYTHON := .venv/bin/python
VA := $(wildcard model/va/*.va)
OSDI := $(patsubst model/va/%.va,build/osdi/%.osdi,$(VA))
RTL := $(sort $(wildcard rtl/*.sv))
COSIM := build/cosim/ravspread_cosim.vvp
FOUT ?= 3.0e9
SPREAD ?= 0.5
BRINGUP := build/bringup
BRINGUP_DRIVER := $(BRINGUP)/bringup
BRINGUP_LOGIC := $(BRINGUP)/ravspread_bus.so
FLOW_RUN ?= build/flow
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: all help venv osdi cosim loop loop-whole model analysis budget drift drift-range tracking pump-mismatch trk-mismatch pushing startup crossings wireload area datasheet bringup flow layout-plot test clean

all: osdi cosim ## the OpenVAF models and the logic image, which plain make builds

# List every target that carries a description after two hashes
help: ## list these targets
	@echo "make targets (CORNER=tt, ss or ff where a target takes a corner):"
	@sed -n 's/^\([a-z][a-z-]*\):.*## \(.*\)$$/\1\t\2/p' $(MAKEFILE_LIST) | \
		while IFS="$$(printf '\t')" read -r target text; do printf '  %-15s %s\n' "$$target" "$$text"; done

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

osdi: $(OSDI) ## the OpenVAF models of the Verilog-A blocks

build/osdi/%.osdi: model/va/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

cosim: $(COSIM) ## the logic image for d_cosim (Icarus)

$(COSIM): $(RTL) rtl/cosim/ravspread_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

loop: venv osdi cosim ## the model's block fit, then the transistor loop runs at CORNER
	$(PYTHON) model/bench.py --loop --corner $(CORNER)

loop-whole: venv ## the whole loop on transistors for 1.0 us at CORNER (hours)
	$(PYTHON) benches/loop.py --corner $(CORNER) --whole

analysis: venv ## the loop analysis over corners, into doc/loop_analysis.rst
	$(PYTHON) -m model.corners

model: venv osdi cosim ## the block benches, the fit and the behavioural loop at CORNER
	$(PYTHON) model/bench.py --corner $(CORNER)

budget: venv ## the noise budget at ss and doc/plots/phase_noise_budget.png
	$(PYTHON) benches/budget.py --corner ss --plot

crossings: venv osdi cosim ## each block's shortest bench at the four crossings
	$(PYTHON) benches/crossings.py

wireload: venv osdi cosim ## every bench at its worst corner with the wire load doubled
	$(PYTHON) benches/wireload.py

drift: venv ## each calibrated band over the supply and temperature ranges
	$(PYTHON) benches/drift.py

drift-range: venv ## the tracking code's reach from each calibration extreme at CORNER
	$(PYTHON) benches/drift.py --range --corner $(CORNER)

tracking: venv ## the tracker logic closed around the loop model
	$(PYTHON) benches/tracking.py

pump-mismatch: venv ## Icp x R over seeded threshold samples
	$(PYTHON) benches/pump_mismatch.py

trk-mismatch: venv ## the tracking code's steps over seeded threshold samples
	$(PYTHON) benches/trk_mismatch.py

pushing: venv ## the ring's supply pushing at a held band
	$(PYTHON) benches/pushing.py

startup: venv ## bias and oscillator from power-down at tt, ss and ff
	$(PYTHON) benches/startup.py

flow: venv ## the logic through the OpenROAD flow into build/flow
	$(PYTHON) flow/run.py --out build/flow

layout-plot: ## doc/plots/logic_layout.png from FLOW_RUN (build/flow), RUN='flow run of 1a2b3c4'
	@test -n "$(RUN)" || { echo "layout-plot: name the run, for example make layout-plot RUN='flow run of 1a2b3c4'" >&2; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE is empty; set it to a Python with the klayout module," \
		"for example PYTHON_EXE=/opt/eda/bin/python" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db, klayout.lay' >/dev/null 2>&1 || { echo "layout-plot: PYTHON_EXE=$(PYTHON_EXE)" \
		"cannot import the klayout module (klayout.db and klayout.lay); set PYTHON_EXE to a Python that has it" >&2; exit 1; }
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_RUN) --run '$(RUN)'

area: venv ## the analog area estimate, into doc/datasheet_area.rst
	$(PYTHON) benches/area.py --rst doc/datasheet_area.rst

datasheet: venv ## the datasheet's row tables, RUN='sign-off run of 1a2b3c4'
	@test -n "$(RUN)" || { echo "datasheet: name the run, for example make datasheet RUN='sign-off run of 1a2b3c4'"; exit 1; }
	$(PYTHON) doc/datasheet_rows.py $(REPORT) --run "$(RUN)"

# Check FOUT and SPREAD with the driver alone, so that a bad request builds and writes nothing else
bringup: $(BRINGUP_DRIVER) ## the C bring-up driver in the model, FOUT=3.0e9 (Hz) SPREAD=0.5 (%)
	$(BRINGUP_DRIVER) --check --fout '$(FOUT)' --spread '$(SPREAD)'
	$(MAKE) --no-print-directory venv osdi $(BRINGUP_LOGIC) $(BRINGUP)/$(CORNER)/fit.json
	$(PYTHON) bringup/run.py run --fout '$(FOUT)' --spread '$(SPREAD)' --fit $(BRINGUP)/$(CORNER)/fit.json \
		--out $(BRINGUP)/$(CORNER)

$(BRINGUP)/%/fit.json: $(wildcard circuits/*.sp) benches/model_osc.sp benches/model_pump.sp benches/model_pfd.sp \
		benches/ngrun.py model/bench.py
	@mkdir -p $(@D)
	$(PYTHON) bringup/run.py fit --corner $* --out $@

$(BRINGUP_DRIVER): bringup/bringup.c bringup/ravspread_regs.h
	@mkdir -p $(BRINGUP)
	gcc -std=gnu11 -O2 -Wall -Wextra -o $@ bringup/bringup.c -ldl -lpthread -lm

# vlnggen names the library after the first .v file it is given, so the top goes in through a .v link
$(BRINGUP_LOGIC): $(RTL) rtl/cosim/ravspread_bus.sv
	@rm -rf $(BRINGUP)/logic && mkdir -p $(BRINGUP)/logic
	ln -s ../../../rtl/cosim/ravspread_bus.sv $(BRINGUP)/logic/ravspread_bus.v
	cd $(BRINGUP)/logic && ngspice vlnggen -- -Wno-fatal --top-module ravspread_bus $(abspath $(RTL)) ravspread_bus.v \
		> vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $(BRINGUP)/logic/ravspread_bus.so || { tail -20 $(BRINGUP)/logic/vlnggen.log; exit 1; }
	cp $(BRINGUP)/logic/ravspread_bus.so $@

test: venv cosim $(BRINGUP_DRIVER) $(BRINGUP_LOGIC) ## the Python tests and the logic testbenches
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

clean: ## remove build/
	rm -rf build
