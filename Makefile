# screenbias: benches, tests and sign-off

PYTHON ?= build/venv/bin/python
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIG := signoff/screenbias.toml
CORNER ?= tt
SIM := PATH=$(abspath build/venv/bin):$$PATH signoff sim $(CONFIG)

.PHONY: all venv model flow logic register cells layout picture rules crossings refrange test signoff core dacarray typical pending sink ref refloop dac dacloop ota bank match rout loop startup startupword power supply linenoise trim drift rail corerout

all: test signoff

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# the Verilog-A model of one column sink, compiled for ngspice
model: build/model/sb_model.osdi

build/model/sb_model.osdi: model/sb_model.va
	mkdir -p build/model
	openvaf $< -o $@

# the stock OpenROAD flow on the trim register, in build/flow
flow:
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} python3 benches/flow.py

# the DAC netlist is typed out by its script; the committed copy must be current
cells:
	mkdir -p build/cells
	python3 cells/gen_sb_dac.py build/cells/sb_dac.spice
	diff -u cells/sb_dac.spice build/cells/sb_dac.spice

# the drawn core and DAC; the whole-macro benches simulate their extracted netlists
layout:
	$(KLAYOUT) -r layout/sb_core.py
	$(KLAYOUT) -r layout/sb_dac.py

picture: layout
	$(KLAYOUT) -r layout/picture.py

test: venv
	$(PYTHON) -m pytest -q tests

# LU.b and the wide-line spacing rules, measured by our own script on every drawn layout
rules: venv layout
	$(PYTHON) -m measure.kit_rules build/gds/sb_core.gds build/gds/sb_dac.gds

# every check, as CI runs it
signoff: venv layout
	PATH=$(abspath build/venv/bin):$$PATH signoff run $(CONFIG)

# the core's own configuration: DRC, LVS, extraction and core_rout
core: venv layout
	PATH=$(abspath build/venv/bin):$$PATH signoff run signoff/sb_core.toml

# the DAC's own configuration: DRC, LVS, extraction and dac_lsb
dacarray: venv layout
	PATH=$(abspath build/venv/bin):$$PATH signoff run signoff/sb_dac.toml

# the macro at the typical corner, with every figure it prints
typical: venv layout
	for bench in bank match rout loop dacloop power startup startupword supply linenoise; do $(SIM) $$bench --corner tt || exit 1; done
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
dac:
	$(SIM) dacblock --corner $(CORNER)
ota:
	$(SIM) otablock --corner $(CORNER)
bank match rout loop dacloop power supply linenoise: venv layout
	$(SIM) $@ --corner $(CORNER)
startup: venv layout
	$(SIM) startup --corner $(CORNER)
# the tester's word and range setting 0: two runs, each powering the part up with the word held and
# with it written
startupword: venv layout
	$(SIM) startupword --corner $(CORNER)
trim: venv layout
	$(SIM) trim --corner $(CORNER) --samples 2
# Outside CI: bank mean over -20 to 85 C at 1.08, 1.2 and 1.32 V after the tester's trim at 27 C and
# 1.2 V, at each process corner (about 30 s each)
drift: venv layout
	for corner in tt ss_1v08_m20c ff_1v32_85c; do \
	  $(SIM) drift --corner $$corner --at temp=27 --at vdd=1.2 --out build/drift/$$corner || exit 1; \
	done

# Outside CI: the schematic bank on the drawn vss rail's computed resistance (a few seconds each)
rail:
	for corner in tt ss_1v08_m20c ff_1v32_85c; do $(SIM) rail --corner $$corner || exit 1; done

logic: venv
	$(SIM) logic --corner tt
register: venv layout
	$(SIM) register --corner tt
corerout: venv layout
	PATH=$(abspath build/venv/bin):$$PATH signoff sim signoff/sb_core.toml corerout --corner $(CORNER)

# Outside CI: the trim rows and the start-up with the tester's word at all fifteen MOS and rppd
# corners (27 C, 1.2 V, three trim samples each), then each block's shortest bench where
# temperature and supply cross. The runs share CROSS_JOBS cores, one each, the trim searches first.
# Every printed line, misses included, lands in build/crossings/crossings.log in the order of the
# list.
CROSS := PATH=$(abspath build/venv/bin):$$PATH signoff sim
CROSS_JOBS ?= 8
MOS_RPPD := $(foreach mos,tt ss ff sf fs,$(foreach res,typ bcs wcs,x_$(mos)_r$(res)))
TEMP_SUPPLY := x_ss_1v32_m20c x_ff_1v08_85c
CROSS_BENCHES := refblock refloop sinkblock dacblock otablock match power loop rout bank startup startupword supply linenoise bufloop

# the reference alone at the fifteen MOS and rppd corners, for the range code (about 6 minutes)
refrange: venv
	for corner in $(MOS_RPPD); do \
	  $(CROSS) signoff/crossings/crossings.toml refblock --corner $$corner --out build/crossings/refblock_$$corner || exit 1; \
	done

crossings: venv layout
	mkdir -p build/crossings
	{ for corner in $(MOS_RPPD); do echo "crossings trim $$corner --samples 3"; done; \
	  for corner in $(MOS_RPPD); do echo "crossings startupword $$corner"; done; \
	  for corner in $(TEMP_SUPPLY); do \
	    for bench in $(CROSS_BENCHES); do echo "crossings $$bench $$corner"; done; \
	    echo "sb_core corerout $$corner"; \
	  done; } > build/crossings/jobs
	PATH=$(abspath build/venv/bin):$$PATH xargs -P $(CROSS_JOBS) -L 1 sh -c \
	  'signoff sim signoff/crossings/$$0.toml $$1 --corner $$2 -j 1 $$3 $$4 --out build/crossings/$$1_$$2 \
	   > build/crossings/$$1_$$2.log 2>&1 || echo "$$1 $$2: exit $$?" >> build/crossings/$$1_$$2.log' \
	  < build/crossings/jobs
	while read -r config bench corner rest; do cat build/crossings/$${bench}_$$corner.log || exit 1; done \
	  < build/crossings/jobs > build/crossings/crossings.log
	grep -v "^Not a sign-off" build/crossings/crossings.log
