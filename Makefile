PYTHON3 ?= python3
PYTHON := .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/uptide.toml

# Read when a recipe runs, after the venv exists
CELLS = $(shell $(PYTHON) -c 'from uptide.cells import CELLS; print(*CELLS)')

.PHONY: all venv gds lef extract lib verilog kitcheck pinaccess test signoff check clean have-cells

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

extract: gds lef
	$(SIGNOFF) extract $(CONFIG) $(CELLS)

# Liberty goes to build/lib; the committed lib/ files are compared with it as rebuilt views
lib: extract
	$(PYTHON) -m uptide.liberty --out build/lib

# The Verilog timing comes from the committed typical Liberty
verilog: have-cells
	$(PYTHON) -m uptide.verilog --check $(CELLS)

# CHECKS OF OUR OWN
kitcheck: venv
	$(PYTHON) -m uptide.kitcheck

pinaccess: have-cells
	@for cell in $(CELLS); do \
	  echo "$(PYTHON) -m uptide.pingeometry lef/$$cell.lef"; \
	  $(PYTHON) -m uptide.pingeometry lef/$$cell.lef || exit 1; \
	  echo "$(PYTHON) -m uptide.pinaccess lef/$$cell.lef"; \
	  $(PYTHON) -m uptide.pinaccess lef/$$cell.lef || exit 1; \
	done

test: venv
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: lib verilog
	$(SIGNOFF) run $(CONFIG)

check: lib verilog
	$(MAKE) --no-print-directory test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
	find uptide tests -name __pycache__ -type d -prune -exec rm -rf {} +
