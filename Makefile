# Kavrel read channel.
#   make         the main job: build the logic, then the read bench at the
#                typical corner (prints its figures)
#   make check   the project's tests, then the sign-off of every configuration
#                in signoff/, then the list of open items (signoff/pending)

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/kv_ctrl.sv rtl/kv_ctrl_cosim.sv

.PHONY: all read rtl layout layout-png test column check signoff pending results datasheet clean logic flow

all: read

# the logic for ngspice's d_cosim (Icarus)
rtl: build/rtl/kv_ctrl.vvp
build/rtl/kv_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/kv_ctrl_cosim.sv rtl/kv_ctrl.sv

# the drawn leaves: one Magic Tcl script each in layout/, built into build/layout/
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kv_*.tcl))
layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 </dev/null; \
	  test -f $*.gds || (tail -20 $*.log; exit 1)

# small pictures of the drawn leaves, doc/NAME_layout.png (KLayout's Python module)
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py

read: rtl layout
	$(SIGNOFF) sim signoff/kavrel.toml read --corner tt

# the logic's self-checking bench around the channel model, and its reset test (Icarus)
logic:
	bash benches/logic/run.sh

# the logic through ORFS to route, its slack, violations and current
flow:
	bash flow/run.sh

# the bench model of a bit-line column is generated
column:
	$(PYTHON) benches/cells/gen_column.py

# access time against cell current, 0.5-12 uA (doc/sweep.csv, doc/sweep.png):
# the model at the five corners, its parameters from the model bench's fits
# there, and the transistors at tt; matplotlib from the registry into
# build/pylib when Python has none
PYLIB   := build/pylib
PLOTLIB  = PYTHONPATH=$(PYLIB) $(PYTHON) -c "import matplotlib" 2>/dev/null || \
           $(PYTHON) -m pip install --quiet --target $(PYLIB) matplotlib
SWEEP_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
.PHONY: sweep
sweep: rtl layout
	@$(PLOTLIB)
	rm -rf build/runs/sweep_model build/runs/sweep_tran
	$(SIGNOFF) sim signoff/kavrel.toml sweep_model --corner $(SWEEP_CORNERS) -j 2 --out build/runs/sweep_model
	$(SIGNOFF) sim signoff/kavrel.toml sweep_tran --corner tt --out build/runs/sweep_tran
	PYTHONPATH=$(PYLIB) $(PYTHON) benches/model/sweep_record.py build/runs/sweep_model build/runs/sweep_tran

# the trim taken at one end of the temperature and supply range and used at
# the other, over five fixed mismatch samples at tt (doc/trim_drift.rst); a
# sample that misses the row is recorded, a run that stops fails
.PHONY: drift
drift: rtl layout
	rm -rf build/runs/drift
	-$(SIGNOFF) sim signoff/kavrel.toml drift --corner tt --samples 5 -j 2 --out build/runs/drift
	$(PYTHON) benches/drift/drift_record.py build/runs/drift

# the project's own tests (measurement code, generated files)
test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# every configuration, whole; the open items are printed even when one fails
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# doc/results.rst, generated from the last whole sign-off run's report
results:
	$(PYTHON) doc/results.py

# the datasheet's tables and curves (doc/datasheet.rst between its markers,
# doc/*.png) from the last whole sign-off run, named by LABEL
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
