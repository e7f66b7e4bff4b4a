# sram16x16: build, tests and sign-off. `make test` is the test command that CI runs.
# Two commands on a fresh machine: `make signoff` (sign-off alone) and `make test` (the unit
# tests, then `signoff run` on each configuration in signoff/). Each installs what it uses.
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlists stim generated unit test signoff column clean
.PHONY: crossings crossings-column crossings-bitcell crossings-rowread dyngain
.PHONY: layout rules layout-png model logic flow seq-netlist ffbank plots area idle seq-sample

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
	$(PYTHON) tools/ffbank.py netlist
	git diff --exit-code -- netlist/sram_array.sp netlist/sram_core.sp netlist/sram_bank.sp netlist/sram16x16.sp \
	  benches/sram16x16_split.inc benches/stim benches/ffbank

unit: deps generated
	$(PYTHON) -m pytest -q tests

# The macro's configuration (about 30 minutes, its pattern runs the critical path) starts first in the
# background with its output in build/logs/; the drawn blocks' configurations (minutes each) run one
# after another beside it; then the macro's output is printed. Any configuration that fails fails the
# target.
BIG := signoff/sram16x16.toml
signoff: deps generated layout rules
	@mkdir -p build/logs; rm -f build/logs/sram16x16.rc; \
	( signoff run $(BIG) > build/logs/sram16x16.log 2>&1; echo $$? > build/logs/sram16x16.rc ) & \
	s=0; for c in $(filter-out $(BIG),$(CONFIGS)); do echo "== signoff run $$c"; signoff run $$c || s=1; done; \
	wait; echo "== signoff run $(BIG)"; cat build/logs/sram16x16.log; \
	[ "$$(cat build/logs/sram16x16.rc 2>/dev/null)" = 0 ] || { echo "signoff run $(BIG) failed or did not finish"; s=1; }; \
	exit $$s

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

# crossings: each block's shortest bench once, nominal devices, at the crossings of the
# specification's ranges (benches/crossings.toml), outside CI; record in doc/runs/crossings.txt,
# written by tools/crossings.py from the runs' own output. A sub-target rewrites its own sections
# and keeps the others. At XJOBS=3: column about 4 min, bitcell under 1 min, rowread about 35 min
# (36 runs of about 2.6 CPU-minutes).
XOUT    ?= build/crossings
XJOBS   ?= 3
XSIM     = signoff sim benches/crossings.toml
XCORNERS := tt_m40,tt_85,ss_m40,ss_85,ff_m40,ff_85,sf_m40,sf_85,fs_m40,fs_85
XCAPS    := ss_m40_capwcs,ss_85_capwcs,ss_m40_capbcs,ss_85_capbcs,ff_m40_capwcs,ff_85_capwcs,ff_m40_capbcs,ff_85_capbcs
crossings: crossings-column crossings-bitcell crossings-rowread
crossings-column:
	s=0; $(PYTHON) tools/crossings.py column $(XOUT)/column -j $(XJOBS) || s=1; \
	$(PYTHON) tools/crossings.py report $(XOUT) column || s=1; exit $$s
crossings-bitcell:
	s=0; $(PYTHON) tools/crossings.py stamp $(XOUT)/snm.stamp.txt; \
	$(XSIM) snm --corner $(XCORNERS) --samples 0 --at vdd=0.9,1.32 --at lowering=0,0.12,0.3 \
	  -j $(XJOBS) --out $(XOUT)/snm || s=1; \
	$(PYTHON) tools/crossings.py stamp $(XOUT)/wtv.stamp.txt; \
	$(XSIM) wtv --corner $(XCORNERS) --samples 0 --at vdd=0.9,1.32 -j $(XJOBS) --out $(XOUT)/wtv || s=1; \
	$(PYTHON) tools/crossings.py report $(XOUT) snm wtv || s=1; exit $$s
crossings-rowread:
	s=0; $(PYTHON) tools/crossings.py stamp $(XOUT)/rowread.stamp.txt; \
	$(XSIM) rowread --corner $(XCORNERS) --samples 0 --at vdd=0.9,1.32 -j $(XJOBS) \
	  --out $(XOUT)/rowread || s=1; \
	$(PYTHON) tools/crossings.py stamp $(XOUT)/rowread_cap.stamp.txt; \
	$(XSIM) rowread --corner $(XCAPS) --samples 0 --at vdd=0.9,1.32 -j $(XJOBS) \
	  --out $(XOUT)/rowread_cap || s=1; \
	$(PYTHON) tools/crossings.py report $(XOUT) rowread rowread_cap || s=1; exit $$s

# dyngain: the read assist's dynamic gain, one sram_bitcell read for one WLA phase
# (benches/dyngain.sp), at ff_hot and fs_hot, 0.9 V; the cell ground at 0 and at the level that
# rowread records for that corner in doc/runs/crossings.txt. Writes doc/runs/dynamic_gain.txt.
DYNOUT  ?= build/dyngain
dyngain:
	$(PYTHON) tools/dyngain.py $(DYNOUT) -j $(XJOBS)

# layout: the drawn array (layout/sram_array.py), column periphery (layout/sram_col.py: sram_col and
# the mirrored pair sram_col_pair) and row driver (layout/sram_rowdrv.py), KLayout with the kit's
# PCells, into build/gds/, and last the bank (layout/sram_bank.py: the array, columns and row drivers
# by abutment, from their GDS); rules: the project's own LU.a, LU.b and wide-metal spacing
# measurement on them (tools/layout_rules.py, KLayout's Python module; the driver alone and a stack
# of four rows with the gap cell); layout-png: doc/img/sram_array.png, sram_bitcell.png,
# sram_col_pair.png, sram_rowdrv_pair.png and sram_bank.png from those GDS (layout/png.py,
# KLayout's LayoutView in batch mode).
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= /opt/eda/bin/python3
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/sram_array.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/sram_col.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/sram_rowdrv.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/sram_bank.py
rules: layout
	$(PYTHON_EXE) tools/layout_rules.py build/gds/sram_array.gds
	$(PYTHON_EXE) tools/layout_rules.py build/gds/sram_col.gds
	$(PYTHON_EXE) tools/layout_rules.py build/gds/sram_col_pair.gds
	$(PYTHON_EXE) tools/layout_rules.py build/gds/sram_rowdrv.gds --top sram_rowdrv
	$(PYTHON_EXE) tools/layout_rules.py build/gds/sram_rowdrv.gds --top sram_rowdrv_stack
	$(PYTHON_EXE) tools/layout_rules.py build/gds/sram_bank.gds --top sram_bank
layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/png.py

clean:
	rm -rf build

# model: the real-number model's bench at the five corners, outside the sign-off
# (tools/model_bench.py: block simulations, the model in Icarus, the extracted core; about 90 s a corner)
model: deps layout
	signoff sim signoff/sram16x16.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 --out build/model

# logic: sram_seq's Icarus benches (the self-checking bench around the core model; the reset test)
logic:
	bash tests/logic/run.sh build/logic
# flow: sram_seq through the stock ORFS flow into build/flow; fails if netlist/sram_seq.sp differs
flow:
	bash flow/run.sh build/flow netlist/sram_seq.sp
# seq-netlist: netlist/sram_seq.sp from the last `make flow`
seq-netlist:
	$(PYTHON) tools/seq_spice.py build/flow/results/ihp-sg13g2/sram_seq/base/6_final.v \
	  build/flow/results/ihp-sg13g2/sram_seq/base/6_final.spef netlist/sram_seq.sp

# ffbank: the flip-flop bank that the macro replaces (recorded, not CI; about 40 min at 2 jobs):
# doc/runs/ffbank.txt
FFOUT ?= build/ffbank
ffbank:
	$(PYTHON) tools/ffbank.py netlist
	$(PYTHON) tools/ffbank.py selftest
	$(PYTHON) tools/ffbank.py run $(FFOUT) -j 2
# plots: the datasheet's plots (doc/img) from their runs
PLOTOUT ?= build/plots
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --user --quiet matplotlib
	signoff sim signoff/sram16x16.toml snm --corner ff_hot --at vdd=0.9 --at lowering=0,0.1331,0.3 --samples 0 -j 1 --out $(PLOTOUT)/snm
	signoff sim signoff/sram16x16.toml wtv --corner sf_cold --at vdd=0.9 --samples 0 -j 1 --out $(PLOTOUT)/wtv
	signoff sim benches/plots/plots.toml rowread_wave --corner tt --at vdd=0.9 -j 1 --out $(PLOTOUT)/rowread_wave
	signoff sim benches/plots/plots.toml access_wave --corner tt --at vdd=0.9 -j 1 --out $(PLOTOUT)/access_wave
	$(PYTHON) tools/plots.py all $(PLOTOUT)
# area: the area table into doc/datasheet.md (the sequencer from the routed DEF of `make flow`)
area: layout
	$(PYTHON_EXE) tools/area.py --doc doc/datasheet.md --seq-def build/flow/results/ihp-sg13g2/sram_seq/base/6_final.def
# idle: the whole macro's idle supply current, CLK4 running and stopped (recorded, for the datasheet)
idle:
	signoff sim benches/records.toml idle --corner tt,ff_hot --at vdd=1.2,1.32 -j 2 --out build/idle

# seq-sample: setup and hold of CS, WE, A and DIN on the sequencer's gate netlist alone
# (benches/seq_sample.sp, tools/seq_sample.py), five corners at 0.9 V and ff_hot at 1.32 V, two
# runs at a time; record doc/runs/seq_sampling.txt (about 11 runs a condition)
seq-sample:
	$(PYTHON) tools/seq_sample.py build/seq_sample -j 2 --tmax 0.1n --guards 8 --record doc/runs/seq_sampling.txt
