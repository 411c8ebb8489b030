###############################################################################
# Makefile  Build, benches and sign-off of arivec
###############################################################################
CORNER     ?= tt
DIE        ?= mc1
SAMPLES    ?= 32
PYTHON     ?= python3
PYTHON_EXE ?= python3
OPENVAF    ?= openvaf
SIGNOFF    ?= signoff

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS        := build/layout/vga_core.gds
GEOMETRY   := build/layout/vga_core.json
EXTRACTED  := build/extracted/vga_core_selft0.spice
PPF_GDS    := build/layout/ppf.gds
PPF_NET    := build/extracted/ppf.spice
OSDI       := build/model/arivec.osdi
MODEL_RUN  := build/model/$(CORNER)/spec/model/$(CORNER)
PLOTS      := build/plots

.PHONY: all build sim trim logic test check crossings budget layout model plots clean

#---- build -------------------------------------------------------------------

all: build

build: $(EXTRACTED) $(PPF_GDS) $(OSDI)
	$(PYTHON) scripts/gen_table.py --check
	$(PYTHON) scripts/gen_code_pwl.py --check
	bash scripts/build_logic.sh

# PYTHON_EXE is KLayout's Python
$(GDS): layout/vga_core.py
	$(PYTHON_EXE) layout/vga_core.py $@

# signoff extracts the PPF itself wherever a configuration names its layout
$(PPF_GDS): layout/ppf.py layout/vga_core.py
	$(PYTHON_EXE) layout/ppf.py $@

# core_netlist is emptied so that signoff extracts with Magic. Then selft=0 as in the schematic,
# the tail switches' parallel fingers as one device each, and the steering straps and base lines
# as resistor ladders from the geometry that vga_core.py writes beside the GDS.
$(EXTRACTED): $(GDS) circuits/vga_core.spice layout/selft0.py layout/fingers.py layout/strips.py
	$(SIGNOFF) extract -D core_netlist= signoff/vga_core.toml vga_core --to build/extracted/magic
	$(PYTHON) layout/selft0.py build/extracted/magic/vga_core.spice build/extracted/magic/vga_core_selft0.spice
	$(PYTHON) layout/fingers.py build/extracted/magic/vga_core_selft0.spice build/extracted/magic/vga_core_merged.spice
	$(PYTHON) layout/strips.py ladder $(GEOMETRY) build/extracted/magic/vga_core_merged.spice $@

$(OSDI): model/arivec.va
	mkdir -p $(dir $@)
	$(OPENVAF) model/arivec.va -o $@

#---- benches ------------------------------------------------------------------
sim: build
	$(SIGNOFF) sim signoff/arivec.toml sim --corner $(CORNER)

trim: build
	$(PYTHON) -m arivec.acbench trim --die $(DIE)

logic:
	bash benches/decoder.sh
	bash benches/reset.sh
	bash flow/run.sh

test: build
	$(PYTHON) -m pytest -q tests

check: build test
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; $(SIGNOFF) run $$c || status=1; \
	done; \
	echo "== signoff/pending (the unmet and unbuilt items)"; cat signoff/pending; exit $$status

# Each block's shortest bench at the corner crossings that the supply, temperature and process
# ranges allow (outside CI; the figures are recorded in doc/crossings.md).
CROSSINGS := ss_cold,ff_hot_low,ss_fastrc,ff_slowrc
crossings: build
	$(SIGNOFF) sim benches/crossings/arivec_crossings.toml words gain ppf_load bias level_shifter \
	  base_driver --corner $(CROSSINGS) -j 1 --out build/crossings

# The mismatch budget of the I/Q imbalance at tt (outside CI; the figures are recorded in
# doc/budget.md): the nominal die, then SAMPLES fixed-seed samples, each trimmed once with every
# device group mismatched alone and once with all of them.
BUDGET := build/budget
budget: build
	$(SIGNOFF) sim benches/budget/budget.toml budget --corner tt --samples 0 -j 1 \
	  --out $(BUDGET)/nominal
	$(SIGNOFF) sim benches/budget/budget.toml budget --corner tt --samples $(SAMPLES) -j 2 \
	  --out $(BUDGET)/mc
	$(PYTHON) -m arivec.budget report $(BUDGET) $(SAMPLES)

# Both drawn blocks: drawn, checked and extracted, then the extracted capacitance of the core's
# inputs and summing nodes and of the PPF's four outputs, which must agree within 2 fF.
layout:
	$(PYTHON_EXE) layout/vga_core.py $(GDS)
	$(PYTHON_EXE) layout/ppf.py $(PPF_GDS)
	$(MAKE) -B $(EXTRACTED)
	$(SIGNOFF) run signoff/vga_core.toml
	$(SIGNOFF) run signoff/ppf.toml
	$(PYTHON) layout/netcap.py build/extracted/magic/vga_core.spice ip in qp qn outp outn \
	  xvip_sp xvip_sn xvip_sp:outp xvip_sp:outn xvip_sn:outn xvip_sn:outp
	$(PYTHON) layout/strips.py drop $(GEOMETRY) $(EXTRACTED) --out build/strips
	$(SIGNOFF) extract signoff/ppf.toml ppf --to $(dir $(PPF_NET))
	$(PYTHON) layout/netcap.py $(PPF_NET) ip in qp qn > $(PPF_NET:.spice=.caps)
	@awk '{ print; if (NR == 1 || $$2 < lo) lo = $$2; if (NR == 1 || $$2 > hi) hi = $$2 } \
	  END { printf "PPF outputs within %.2f fF of each other (at most 2)\n", hi - lo; \
	  exit (NR != 4 || hi - lo > 2) }' $(PPF_NET:.spice=.caps)

# The model bench at one corner, its 64 states beside the transistors', then the model alone at
# every trim word (build/model/touchstone/trimNN/codeKK.ts). A missed row still prints the table
# and writes the record, and fails the target.
model: build
	@status=0; \
	$(SIGNOFF) sim signoff/arivec.toml model --corner $(CORNER) --out build/model/$(CORNER) -j 1 \
	  || status=$$?; \
	$(PYTHON) -m arivec.modelbench table $(MODEL_RUN) && \
	$(PYTHON) -m arivec.modelbench record $(MODEL_RUN) build/model/touchstone && exit $$status

# The datasheet's curves at tt: trim, trimsweep and ip1db, then doc/plot_*.png
plots: build
	for bench in trim trimsweep ip1db; do \
	  $(SIGNOFF) sim signoff/arivec.toml $$bench --corner tt --samples 0 --out $(PLOTS)/$$bench -j 1 \
	    || exit 1; \
	done
	$(PYTHON) scripts/datasheet_plots.py $(PLOTS)

clean:
	rm -rf build
