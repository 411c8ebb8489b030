# arivec: the specification's commands (specification, section 1).
#   make sim CORNER=tt   AC over all 64 states at a corner: RMS phase and amplitude error, 8 to 11 GHz
#   make trim DIE=mc3    the production trim on fixed-seed mismatch die 3 (typical corner)
#   make logic           the decoder bench and the reset test (Icarus), then the OpenROAD flow
#   make layout          draw the VGA core, `signoff run` on signoff/vga_core.toml (DRC, LVS,
#                        extraction, the core bench), then the extracted net capacitances
#   make model           the Verilog-A model against the transistors at a corner, then the model's
#                        Touchstone record over 8 to 11 GHz at every trim word
#   make test            the measurement code's tests (pytest)
#   make check           build everything from source, pytest, `signoff run` on each configuration,
#                        then print signoff/pending
# `signoff` is the project's sign-off tool (installed apart, see README.md).
CORNER ?= tt
DIE ?= mc1
PYTHON ?= python3
PYTHON_EXE ?= python3
OPENVAF ?= openvaf
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
GDS := build/layout/vga_core.gds
EXTRACTED := build/extracted/vga_core_selft0.spice
OSDI := build/model/arivec.osdi
MODEL_RUN := build/model/$(CORNER)/spec/model/$(CORNER)

.PHONY: all build sim trim logic test check crossings layout model clean

all: build

# Everything the benches need, from source: the logic's Icarus image for d_cosim, the
# generated files checked against their generators, the VGA core's GDS and the compiled model.
build: $(EXTRACTED) $(OSDI)
	$(PYTHON) scripts/gen_table.py --check
	$(PYTHON) scripts/gen_code_pwl.py --check
	bash scripts/build_logic.sh

# PYTHON_EXE is KLayout's Python, with the klayout module
$(GDS): layout/vga_core.py
	$(PYTHON_EXE) layout/vga_core.py $@

# Magic's extraction through signoff (core_netlist emptied, so it is Magic's and not the copy
# below), then selft=0 on its HBTs as in the schematic
$(EXTRACTED): $(GDS) circuits/vga_core.spice layout/selft0.py
	$(SIGNOFF) extract -D core_netlist= signoff/vga_core.toml vga_core --to build/extracted/magic
	$(PYTHON) layout/selft0.py build/extracted/magic/vga_core.spice $@

$(OSDI): model/arivec.va
	mkdir -p $(dir $@)
	$(OPENVAF) model/arivec.va -o $@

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

layout:
	$(PYTHON_EXE) layout/vga_core.py $(GDS)
	$(MAKE) -B $(EXTRACTED)
	$(SIGNOFF) run signoff/vga_core.toml
	$(PYTHON) layout/netcap.py build/extracted/magic/vga_core.spice ip in qp qn outp outn

# The model bench at one corner, its 64 states beside the transistors', then the model alone at
# every trim word (build/model/touchstone/trimNN/codeKK.s2p). A missed row still prints the table
# and writes the record, and fails the target.
model: build
	@status=0; \
	$(SIGNOFF) sim signoff/arivec.toml model --corner $(CORNER) --out build/model/$(CORNER) -j 1 \
	  || status=$$?; \
	$(PYTHON) -m arivec.modelbench table $(MODEL_RUN) && \
	$(PYTHON) -m arivec.modelbench record $(MODEL_RUN) build/model/touchstone && exit $$status

clean:
	rm -rf build
