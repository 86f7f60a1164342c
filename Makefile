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

# tables and plots of doc/datasheet.rst from a finished signoff run of every configuration
datasheet: build/requirements.stamp
	PYTHONPATH=python $(PYTHON) scripts/datasheet.py $(if $(COMMIT),--commit $(COMMIT))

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

# Sweeps outside CI: configurations in sweeps/, recorded by scripts/record.py below the
# hand-written part of their pages in doc/
COMMA := ,
RECORD = PYTHONPATH=python $(PYTHON) scripts/record.py
toml_names = $(shell $(PYTHON) -c 'import sys, tomllib; print(",".join(item["name"] for path in sys.argv[2:] for item in tomllib.load(open(path, "rb")).get(sys.argv[1], [])))' $(1) $(2))
CROSSINGS = $(call toml_names,corner,signoff/corners/project.toml sweeps/crossings.toml)

# The log begins with the commit and the command and ends with the exit status, which the
# record judges, because signoff sim exits 1 on a missed row too. $(3) is a copy to run in.
SWEEP_JOBS ?= 2
define simulate
	@mkdir -p build/signoff
	echo "commit $$(git describe --always --dirty)" > $(1).log
	echo "signoff sim $(2) -j $(SWEEP_JOBS)" >> $(1).log
	cd $(or $(3),.) && signoff sim $(2) -j $(SWEEP_JOBS) --out $(CURDIR)/$(1) >> $(CURDIR)/$(1).log 2>&1; \
		echo "exit $$?" >> $(CURDIR)/$(1).log
endef

# every row at every crossing corner, held there even where it names fewer corners; rnet is
# left out because signoff refuses a corner's vdd for a deck with no supply
CROSSING_BENCHES = $(filter-out rnet,$(subst $(COMMA), ,$(call toml_names,bench,signoff/eupnea.toml)))

crossings: netlist layout build/requirements.stamp
	$(call simulate,build/signoff/crossings,sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS))
	$(RECORD) doc/crossings.rst crossings sweeps/crossings.toml "build/signoff/crossings=Crossing corners"

# the schematic with Rz1 and Rz2 at 80% and 120%, each in a patched copy of the project
rz-sweep: netlist layout build/requirements.stamp
	$(call simulate,build/signoff/rz-100,sweeps/rz.toml loop step model --schematic)
	for scale in 80 120; do \
		copy=build/rz-sweep/$$scale; rm -rf $$copy; mkdir -p $$copy; \
		git ls-files -z | xargs -0 cp -P --parents -t $$copy && \
		patch -p1 -d $$copy < sweeps/rz_$$scale.patch && \
		$(MAKE) -C $$copy netlist $(LVS_NETLISTS) > $$copy.log 2>&1 || exit 1; \
		grep -q "L=$$(sed -n 's/^+.*name=Rz1 W=[0-9.]* L=\([0-9.]*\) .*/\1/p' sweeps/rz_$$scale.patch) " \
			$$copy/build/lvs/ed_stage2.spice || { echo "$$copy: the netlist misses the patched Rz"; exit 1; }; \
	done
	$(call simulate,build/signoff/rz-80,sweeps/rz.toml loop step model --schematic -D scale=80,build/rz-sweep/80)
	$(call simulate,build/signoff/rz-120,sweeps/rz.toml loop step model --schematic -D scale=120,build/rz-sweep/120)
	$(RECORD) doc/rz_sweep.rst rz-sweep sweeps/rz.toml "build/signoff/rz-80=Rz at 80%" \
		"build/signoff/rz-100=Rz at 100%" "build/signoff/rz-120=Rz at 120%"

# the model bench over load, source resistance and step size
model-sweeps: netlist layout build/requirements.stamp
	$(call simulate,build/signoff/model-sweeps,sweeps/model.toml model)
	$(RECORD) doc/model_sweeps.rst model-sweeps sweeps/model.toml "build/signoff/model-sweeps=Model sweeps" \
		--plot doc/plots/model_load.png=cload=model_load_settling,transistor_load_settling \
		--plot doc/plots/model_source.png=rsource=model_source_settling,transistor_source_settling \
		--plot doc/plots/model_step_size.png=vstep=model_step_settling,transistor_step_settling
