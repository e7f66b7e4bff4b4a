# sram16x16: build, tests and sign-off. `make test` is the test command that CI runs.
# Two commands on a fresh machine: `make signoff` (sign-off alone) and `make test` (the unit
# tests, then `signoff run` on each configuration in signoff/). Each installs what it uses.
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlists stim generated unit test signoff column clean

all: netlists stim

# what the project uses beyond the machine's tools: numpy and pytest for the Python tools
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# generated netlists and stimulus (committed; remade here so a stale copy cannot pass)
netlists:
	$(PYTHON) tools/gen_netlists.py
stim:
	$(PYTHON) tools/stimgen.py

# the committed generated files must equal what their generators type out now
generated: all
	git diff --exit-code -- netlist/sram_array.sp netlist/sram_core.sp benches/stim

unit: deps generated
	$(PYTHON) -m pytest -q tests

signoff: deps generated
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: unit signoff

# the column bench (benches/column.sp, a standalone deck used while designing the column): five
# corners, about 35 s in all; prints each corner's figures. Not part of the sign-off.
COLUMN_CORNERS := tt:tt:0.9:27 ss_cold:ss:0.9:-40 ff_hot:ff:1.32:85 sf_cold:sf:0.9:-40 fs_hot:fs:0.9:85
column:
	mkdir -p build/column
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/column/
	for c in $(COLUMN_CORNERS); do set -- $$(echo $$c | tr : ' '); \
	  sed -e "s|\.\./netlist/|$(CURDIR)/netlist/|" -e "s/mos_tt/mos_$$2/" -e "s/^\.param vdd=0\.9/.param vdd=$$3/" \
	      -e "s/^\.temp 27/.temp $$4/" benches/column.sp > build/column/column_$$1.sp; \
	  (cd build/column && PDK=ihp-sg13g2 ngspice -b column_$$1.sp > column_$$1.log 2>&1) || exit 1; \
	  echo "$$1:"; grep -E '^[a-z_]+ = ' build/column/column_$$1.log; done

clean:
	rm -rf build
