PYTHON3 ?= python3
PYTHON := .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/uptide.toml

# Read when a recipe runs, after the venv exists
CELLS = $(shell $(PYTHON) -c 'from uptide.cells import CELLS; print(*CELLS)')

FLOW_HOME ?= /opt/orfs/flow
BLOCK_CORES ?= 2
KIT_REFERENCE := sg13g2_dfrbpq_1
BLOCK_RUN := build/block
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/uptide_regs/base

.PHONY: all venv gds lef extract lib composite verilog kitcheck pinaccess block block-flow block-drc test signoff check clean have-cells

all: extract

# ENVIRONMENT
venv: .venv/installed

.venv/installed: pyproject.toml
	$(PYTHON3) -m venv .venv
	.venv/bin/pip install -e '.[test]'
	touch $@

have-cells: venv
	@test -n "$(CELLS)" || { echo "no cell list: $(PYTHON) could not read uptide.cells.CELLS"; exit 1; }

# CELL VIEWS
# The generator writes GDS and LEF in one run. It runs every time, so that a planted fault in a copy of the sources is always drawn again.
gds: have-cells
	$(PYTHON) -m uptide.build $(CELLS)

lef: gds
	@for cell in $(CELLS); do \
	  test -f build/lef/$$cell.lef || { echo "build/lef/$$cell.lef was not written"; exit 1; }; \
	done

# The kit flop is extracted the same way, for the side-by-side bench
extract: gds lef
	$(SIGNOFF) extract $(CONFIG) $(CELLS) $(KIT_REFERENCE)

# Liberty goes to build/lib; the committed lib/ files are compared with it as rebuilt views
lib: extract
	$(PYTHON) -m uptide.liberty --out build/lib

# Setup plus CLK to Q through D beside the kit's mux2_1 into dfrbpq_1, from the committed Liberty
composite: have-cells
	@for corner in $$($(PYTHON) -c 'from uptide.liberty.spice import corners; print(*(c.name for c in corners()))'); do \
	  for cell in $(CELLS); do \
	    echo "$$cell at $$corner:"; $(PYTHON) -m uptide.composite --cell $$cell --corner $$corner || exit 1; \
	  done; \
	done

# The Verilog timing comes from the committed typical Liberty
verilog: have-cells
	$(PYTHON) -m uptide.verilog --check $(CELLS)

# REGISTER BLOCK
block: lef
	$(MAKE) --no-print-directory block-flow

# Reads the GDS and LEF that are there, so CI can run it beside characterisation.
# The flow starts afresh, since it does not take a cell's new GDS as a change.
block-flow: have-cells
	@for cell in $(CELLS); do \
	  test -f build/gds/$$cell.gds || { echo "build/gds/$$cell.gds is missing: run make gds first"; exit 1; }; \
	done
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)
	$(MAKE) -C $(BLOCK_RUN) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(BLOCK_CORES)
	$(PYTHON) -m uptide.blockcells --top uptide_regs --rtl block/uptide_regs.v \
	  --synthesised $(BLOCK_RESULTS)/1_2_yosys.v --final $(BLOCK_RESULTS)/6_final.v

# The kit's whole deck on the block's GDS, density and antenna rules included
block-drc: venv
	$(PYTHON) -m uptide.blockdrc --gds $(BLOCK_RESULTS)/6_final.gds --top uptide_regs \
	  --run build/block_drc --report block/drc_report.md --mp 2

# CHECKS OF OUR OWN
kitcheck: venv
	$(PYTHON) -m uptide.kitcheck

pinaccess: have-cells
	@for cell in $(CELLS); do \
	  echo "$(PYTHON) -m uptide.pingeometry lef/$$cell.lef"; \
	  $(PYTHON) -m uptide.pingeometry lef/$$cell.lef || exit 1; \
	done
	$(PYTHON) -m uptide.pinaccess $(patsubst %,lef/%.lef,$(CELLS))

test: venv
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: lib verilog block
	$(SIGNOFF) run $(CONFIG)

check: lib verilog block
	$(MAKE) --no-print-directory block-drc
	$(MAKE) --no-print-directory test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
	find uptide tests -name __pycache__ -type d -prune -exec rm -rf {} +
