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

.PHONY: all venv osdi cosim loop loop-whole model analysis budget drift drift-range tracking pump-mismatch trk-mismatch pushing startup crossings wireload area datasheet bringup flow layout-plot test clean

all: osdi cosim

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

osdi: $(OSDI)

build/osdi/%.osdi: model/va/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

cosim: $(COSIM)

$(COSIM): $(RTL) rtl/cosim/ravspread_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

loop: venv osdi cosim
	$(PYTHON) model/bench.py --loop --corner $(CORNER)

loop-whole: venv
	$(PYTHON) benches/loop.py --corner $(CORNER) --whole

analysis: venv
	$(PYTHON) -m model.corners

model: venv osdi cosim
	$(PYTHON) model/bench.py --corner $(CORNER)

budget: venv
	$(PYTHON) benches/budget.py --corner ss --plot

crossings: venv osdi cosim
	$(PYTHON) benches/crossings.py

wireload: venv osdi cosim
	$(PYTHON) benches/wireload.py

drift: venv
	$(PYTHON) benches/drift.py

drift-range: venv
	$(PYTHON) benches/drift.py --range --corner $(CORNER)

tracking: venv
	$(PYTHON) benches/tracking.py

pump-mismatch: venv
	$(PYTHON) benches/pump_mismatch.py

trk-mismatch: venv
	$(PYTHON) benches/trk_mismatch.py

pushing: venv
	$(PYTHON) benches/pushing.py

startup: venv
	$(PYTHON) benches/startup.py

flow: venv
	$(PYTHON) flow/run.py --out build/flow

layout-plot:
	$(PYTHON_EXE) flow/plot_layout.py build/flow

area: venv
	$(PYTHON) benches/area.py --rst doc/datasheet_area.rst

datasheet: venv
	@test -n "$(RUN)" || { echo "datasheet: name the run, for example make datasheet RUN='sign-off run of 1a2b3c4'"; exit 1; }
	$(PYTHON) doc/datasheet_rows.py $(REPORT) --run "$(RUN)"

# Check FOUT and SPREAD before the fit, so that a bad request writes nothing
bringup: venv osdi $(BRINGUP_DRIVER) $(BRINGUP_LOGIC)
	$(BRINGUP_DRIVER) --check --fout '$(FOUT)' --spread '$(SPREAD)'
	$(MAKE) --no-print-directory $(BRINGUP)/$(CORNER)/fit.json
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

test: venv cosim $(BRINGUP_DRIVER) $(BRINGUP_LOGIC)
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

clean:
	rm -rf build
