SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/kv_ctrl.sv rtl/kv_ctrl_cosim.sv

.PHONY: all read rtl layout layout-png test column check signoff pending results datasheet clean logic flow sweep

all: read

# the logic for ngspice's d_cosim (Icarus)
rtl: build/rtl/kv_ctrl.vvp
build/rtl/kv_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/kv_ctrl_cosim.sv rtl/kv_ctrl.sv

# drawn leaves, each from its own script and the shared procs
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kv_*.tcl))
layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 </dev/null; \
	  test -f $*.gds || (tail -20 $*.log; exit 1)

# layout pictures, doc/NAME_layout.png
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py

read: rtl layout
	$(SIGNOFF) sim signoff/kavrel.toml read --corner tt

# logic bench and reset test
logic:
	bash benches/logic/run.sh

# logic through ORFS
flow:
	bash flow/run.sh

# bench column model
column:
	$(PYTHON) benches/cells/gen_column.py

# access time against cell current (doc/sweep.csv, doc/sweep.png)
# matplotlib is installed into build/pylib when Python has none.
PYLIB   := build/pylib
PLOTLIB  = PYTHONPATH=$(PYLIB) $(PYTHON) -c "import matplotlib" 2>/dev/null || \
           $(PYTHON) -m pip install --quiet --target $(PYLIB) matplotlib
SWEEP_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
sweep: rtl layout
	@$(PLOTLIB)
	rm -rf build/runs/sweep_model build/runs/sweep_tran
	$(SIGNOFF) sim signoff/kavrel.toml sweep_model --corner $(SWEEP_CORNERS) -j 2 --out build/runs/sweep_model
	$(SIGNOFF) sim signoff/kavrel.toml sweep_tran --corner tt --out build/runs/sweep_tran
	PYTHONPATH=$(PYLIB) $(PYTHON) benches/model/sweep_record.py build/runs/sweep_model build/runs/sweep_tran

# trim drift over five mismatch samples (doc/trim_drift.rst)
# A sample that misses its row is recorded; a run that stops fails the record.
.PHONY: drift
drift: rtl layout
	rm -rf build/runs/drift
	-$(SIGNOFF) sim signoff/kavrel.toml drift --corner tt --samples 5 -j 2 --out build/runs/drift
	$(PYTHON) benches/drift/drift_record.py build/runs/drift

# project tests
test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# every configuration; the open items are printed even when one fails
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# doc/results.rst from the last sign-off run
results:
	$(PYTHON) doc/results.py

# datasheet tables and curves from the last sign-off run
LABEL ?= the last sign-off run in build/signoff
datasheet:
	@$(PLOTLIB)
	PYTHONPATH=$(PYLIB) $(PYTHON) doc/datasheet.py build/signoff/kavrel "$(LABEL)"

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
