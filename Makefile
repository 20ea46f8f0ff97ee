# screenbias: benches, tests and sign-off

PYTHON ?= build/venv/bin/python
CONFIG := signoff/screenbias.toml
CORNER ?= tt
SIM := PATH=$(abspath build/venv/bin):$$PATH signoff sim $(CONFIG)

.PHONY: all venv cells test signoff typical pending sink ref refloop refrange dac ota bank match rout loop startup power trim

all: test signoff

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# the DAC netlist is typed out by its script; the committed copy must be current
cells:
	mkdir -p build/cells
	python3 cells/gen_sb_dac.py build/cells/sb_dac.spice
	diff -u cells/sb_dac.spice build/cells/sb_dac.spice

test: venv
	$(PYTHON) -m pytest -q tests

# every check, as CI runs it
signoff: venv
	PATH=$(abspath build/venv/bin):$$PATH signoff run $(CONFIG)

# the macro at the typical corner, with every figure it prints
typical: venv
	for bench in bank match rout loop power startup; do $(SIM) $$bench --corner tt || exit 1; done
	$(SIM) trim --corner tt --samples 2

pending:
	@cat signoff/pending

# one bench at one corner: make bank CORNER=ss_1v08_m20c
sink:
	$(SIM) sinkblock --corner $(CORNER)
ref:
	$(SIM) refblock --corner $(CORNER)
refloop: venv
	$(SIM) refloop --corner $(CORNER)

# the reference at all fifteen MOS and rppd corner pairs, for the range code (about 6 minutes)
refrange:
	signoff sim benches/refrange.toml refblock
dac:
	$(SIM) dacblock --corner $(CORNER)
ota:
	$(SIM) otablock --corner $(CORNER)
bank match rout loop power: venv
	$(SIM) $@ --corner $(CORNER)
startup: venv
	$(SIM) startup --corner $(CORNER)
trim: venv
	$(SIM) trim --corner $(CORNER) --samples 2
