# pawgap

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/pawgap.toml
CORNER ?= tt
TEMP ?= 27
SEED ?= 7

CELLS := mirror npn res trim slope start ready lvshift preamp latch
NETLISTS := $(foreach cell,$(CELLS),build/netlist/pawgap_$(cell).spice)
GENERATED := xschem/pawgap_trim.sch xschem/pawgap_slope.sch
COSIM := build/rtl/pawgap_cal_cosim.vvp
DRAWN := npn mirror res trim slope
GDS := $(foreach cell,$(DRAWN),build/gds/pawgap_$(cell).gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# xschem keeps its settings under HOME, so give it a folder of its own
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist schematics layout rules test-rules pictures pex sch sch-corners cal corners mc npn-term test-tcl logic flow gates datasheet test clean crossing-sweep

all: netlist

netlist: $(NETLISTS) $(COSIM)

# Type out the trim array
schematics:
	tclsh scripts/gen_schematics.tcl

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ has no .subckt $*"; exit 1; }

$(COSIM): rtl/pawgap_cal_cosim.sv rtl/pawgap_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s pawgap_cal_cosim rtl/pawgap_cal_cosim.sv rtl/pawgap_cal.sv

# Draw the core blocks
layout: $(GDS)

build/gds/pawgap_npn.gds: layout/pawgap_npn.tcl
	@mkdir -p build/gds
	PDK_ROOT=$(PDK_ROOT) $(MAGIC) $<

# Magic leaves the rhigh markers out, so add them to the GDS
build/gds/pawgap_%.gds: layout/pawgap_%.tcl layout/draw.tcl layout/rhigh_markers.py
	@mkdir -p build/gds
	PDK_ROOT=$(PDK_ROOT) $(MAGIC) $<
	$(PYTHON_EXE) layout/rhigh_markers.py $@ || { rm -f $@; exit 1; }

# Measure the latch-up and wide-metal rules on the drawn blocks
rules: $(GDS)
	$(PYTHON_EXE) layout/rules.py $(GDS)

test-rules:
	$(PYTHON_EXE) tests/test_rules.py

# Render the drawn blocks for the documentation
pictures: $(GDS)
	$(PYTHON_EXE) layout/render.py $(foreach cell,$(DRAWN),pawgap_$(cell))

# Extract the drawn blocks and simulate the whole reference on them
# The npn13G2 lines get selft=0 as in the schematic, because the model's
# self-heating stalls the solver at zero current and when cold.
pex: build/pex/pawgap_npn.spice
	signoff sim $(CONFIG) startup --corner tt

build/pex/pawgap_npn.spice: build/gds/pawgap_npn.gds build/netlist/pawgap_npn.spice
	@mkdir -p build/pex
	signoff extract signoff/pawgap_npn.toml pawgap_npn
	sed -e '/ npn13g2 /s/$$/ selft=0/' build/extracted/pawgap_npn.spice > $@

# Whole reference on the schematics at typical
sch: netlist
	signoff sim $(CONFIG) startup --schematic --corner tt

# Main benches on the schematics at the three corners, for the schematic column of the results
SCH_BENCHES := startup drift trim psrr line coreup loop headroom
sch-corners: netlist
	@mkdir -p build/sch
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) $(SCH_BENCHES) --schematic --corner $$corner --out build/sch/$$corner -j 3 \
	    > build/sch-$$corner.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat build/sch-tt.log build/sch-ss_cold.log build/sch-ff_hot.log; exit $$status

# Calibration with the logic in the loop at one corner and temperature
cal: netlist
	signoff sim $(CONFIG) startup --corner $(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(CORNER))) --at temp=$(TEMP)

# Every plain bench at the three corners
corners: netlist
	@mkdir -p build/corners
	for bench in coreup drift line psrr startup; do \
	  for corner in tt ss_cold ff_hot; do \
	    echo "== $$bench at $$corner"; \
	    signoff sim $(CONFIG) $$bench --corner $$corner 2>&1 | tee build/corners/$$bench.$$corner.log; \
	  done; \
	done

# Trim search and drift on 20 mismatch samples drawn from seed SEED, every corner
MC_GROUPS ?= all
mc: netlist
	@mkdir -p build/mc/$(MC_GROUPS)_$(SEED)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) trim --corner $$corner --seed $(SEED) --samples 20 -j 4 \
	    | tee build/mc/$(MC_GROUPS)_$(SEED)/$$corner.log || exit 1; \
	  cp build/signoff/pawgap.sim.trim/spec/values.csv build/mc/$(MC_GROUPS)_$(SEED)/$$corner.csv; \
	done

# Npn term of the trimmed error: only the npn mismatch drawn
npn-term:
	PAWGAP_MISMATCH=hbt $(MAKE) mc MC_GROUPS=hbt

# Verilog-A model of the reference, fitted at one corner
# The fit runs inside the model bench, so that the sign-off and this target share one code path.
.PHONY: model model-records
MODEL_RUN := build/model/run-$(CORNER)

model: build/model/pawgap.osdi netlist
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUN)
	cp $(MODEL_RUN)/spec/model/$(CORNER)/model.params build/model/$(CORNER).params

build/model/pawgap.osdi: model/pawgap.va
	@mkdir -p build/model
	openvaf $< -o $@

# Trimmed Vref and drift over 1,000 model samples at each corner, with the mismatch
# of model/mismatch.txt; too long for CI, so its results are recorded in the notes
RECORD_SAMPLES ?= 1000
model-records:
	for corner in tt ss_cold ff_hot; do $(MAKE) model CORNER=$$corner || exit 1; done
	$(MAKE) build/model/pawgap.osdi
	tclsh scripts/model_records.tcl -samples $(RECORD_SAMPLES)
	tclsh scripts/records_plot.tcl

# Datasheet from the sign-off tables of make test, or from runs of its own on a fresh tree
# RUN names the run in the datasheet's header, for example RUN="CI on commit 0123abc".
DATASHEET_BENCHES := drift line psrr startup trim coreup comp noise compnoise
DATASHEET_RUN = $(if $(RUN),-run "$(RUN)")
datasheet:
	@if [ -f build/signoff/pawgap/spec/values.csv ]; then \
	  tclsh scripts/datasheet.tcl $(DATASHEET_RUN) build/signoff/pawgap; \
	else \
	  echo "no sign-off tables in build/signoff/pawgap, running the benches of the datasheet"; \
	  $(MAKE) netlist layout build/pex/pawgap_npn.spice && \
	  signoff sim $(CONFIG) $(DATASHEET_BENCHES) --out build/datasheet/run && \
	  tclsh scripts/datasheet.tcl $(DATASHEET_RUN) build/datasheet/run; \
	fi

test-tcl:
	tclsh tests/run.tcl

logic:
	bash tb/run_logic.sh

# Route the FSM with OpenROAD-flow-scripts and time it at the slow and fast corners
flow:
	bash flow/run.sh

# Start-up at every crossing of the corner ranges (32 runs), too long for CI
# Its table is recorded in the note on the crossed corners.
SWEEP_JOBS ?= 4
crossing-sweep: netlist layout build/pex/pawgap_npn.spice
	tclsh scripts/crossing_sweep.tcl -jobs $(SWEEP_JOBS)

# Whole-circuit start-up at typical with the routed FSM in place of the RTL
gates: netlist
	signoff sim $(CONFIG) gates --corner tt

# Run the tests and sign off the drawn blocks, the whole reference and its crossings side by side,
# reporting each part as it ends. The crossings write outside the tree, because the planted
# faults of the whole reference copy the tree while it runs.
test: netlist layout build/pex/pawgap_npn.spice
	bash scripts/test.sh

clean:
	rm -rf build
