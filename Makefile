# ravspread build and run targets

CORNER ?= tt
PYTHON := .venv/bin/python
VA := $(wildcard model/va/*.va)
OSDI := $(patsubst model/va/%.va,build/osdi/%.osdi,$(VA))
RTL := $(sort $(wildcard rtl/*.sv))
COSIM := build/cosim/ravspread_cosim.vvp

.PHONY: all venv osdi cosim loop loop-whole model analysis budget drift pump-mismatch startup crossings wireload test clean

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

pump-mismatch: venv
	$(PYTHON) benches/pump_mismatch.py

startup: venv
	$(PYTHON) benches/startup.py

test: venv cosim
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

clean:
	rm -rf build
