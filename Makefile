# Eupnea-drive build: xschem netlists, testbenches and sign-off

LEAVES := ed_stage1 ed_stage2 ed_cmfb ed_bias ed_rnet
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlist test unit signoff crossings rz-sweep model-sweeps sampling-plot datasheet tools clean

all: netlist layout build/requirements.stamp
	signoff sim signoff/eupnea.toml step --corner tt

netlist: $(NETLISTS)

# xschem exits 1 now and then when runs start together without ~/.xschem
build/netlist/%.spice: xschem/%.sch | tools
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* to $@"; rm -f $@; exit 1; }

tools:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds sky130A"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "no sky130A xschemrc under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@command -v xschem >/dev/null || { echo "xschem is not on PATH"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@command -v yosys >/dev/null || { echo "yosys is not on PATH"; exit 1; }

test: unit signoff

unit: netlist build/requirements.stamp | tools
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff: netlist build/requirements.stamp
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# every bench at the crossing corners, outside CI, into doc/crossings.rst
crossings: netlist build/requirements.stamp
	$(PYTHON) scripts/crossings.py

# outside CI: loop, step and the model bench with Rz1 and Rz2 at 80% and 120%, written to doc/rz_sweep.rst
rz-sweep: tools build/requirements.stamp
	$(PYTHON) scripts/rz_sweep.py

# tables and plots of doc/datasheet.rst from a finished signoff run of every configuration
datasheet: build/requirements.stamp
	PYTHONPATH=python $(PYTHON) scripts/datasheet.py $(if $(COMMIT),--commit $(COMMIT))

# outside CI: the model bench over load and source resistance, and the model over step size,
# written to doc/model_sweeps.rst and doc/plots/
model-sweeps: netlist layout build/requirements.stamp
	PYTHONPATH=python $(PYTHON) scripts/model_sweeps.py

# outside CI: one track phase of the sampling testbench, both reset cases, into doc/plots/sampling_track.png
SAMPLING_CORNER ?= slow
SAMPLING_RUN = signoff sim signoff/eupnea.toml sample --corner $(SAMPLING_CORNER) --at reset=0,1 -j 2
sampling-plot: netlist layout build/requirements.stamp
	$(SAMPLING_RUN) --out build/signoff/sampling_plot
	PYTHONPATH=python $(PYTHON) -m eupnea.sampling_plot build/signoff/sampling_plot/spec/sample \
		doc/plots/sampling_track.png --corner $(SAMPLING_CORNER) \
		--label "$(SAMPLING_RUN) at commit $$(git rev-parse --short HEAD), drawn cells extracted"

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build

# Drawn cells: their layouts, the netlists that LVS reads, and pictures
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ed_core ed_bias ed_rnet eupnea_drive
LVS_NETLISTS := $(addprefix build/lvs/,ed_stage1.spice ed_stage2.spice ed_cmfb.spice ed_bias.spice ed_rnet.spice)

.PHONY: layout picture lef
lef: lef/eupnea_drive.lef
layout: $(DRAWN:%=build/layout/%.gds) $(LVS_NETLISTS)
signoff: layout

# the macro reads the GDS of the cells it places and a table of their pins
build/layout/eupnea_drive.gds: build/layout/pins.tcl

build/layout/pins.tcl: layout/pins.py build/layout/ed_core.gds build/layout/ed_rnet.gds build/layout/ed_bias.gds build/requirements.stamp
	$(PYTHON) layout/pins.py $@ $(filter %.gds,$^)

# the committed abstract, from the last macro build
lef/eupnea_drive.lef: build/layout/eupnea_drive.gds
	@mkdir -p lef
	cp build/lef/eupnea_drive.lef $@

# magic exits 0 even when the script fails, so the GDS is the proof of a clean run
build/layout/%.gds: layout/%.tcl | tools
	@command -v magic >/dev/null || { echo "magic is not on PATH"; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { grep -i -A3 error build/layout/$*.log; echo "$< wrote no $@"; exit 1; }

# the leaves less their estimated wire loads (Cw), which no layout holds
build/lvs/%.spice: build/netlist/%.spice
	@mkdir -p build/lvs
	awk 'tolower($$0) ~ /^cw/ {skip = 1; next} skip && /^\+/ {next} {skip = 0; print}' $< > $@

picture: doc/ed_core_layout.png doc/eupnea_drive_layout.png

doc/%_layout.png: build/layout/%.gds layout/picture.py build/requirements.stamp
	$(PYTHON) layout/picture.py $< $@
