# Kavrel read channel.
#   make         the main job: build the logic, then the read bench at the
#                typical corner (prints its figures)
#   make check   the project's tests, then the sign-off of every configuration
#                in signoff/, then the list of open items (signoff/pending)

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/kv_ctrl.sv rtl/kv_ctrl_cosim.sv

.PHONY: all read rtl layout layout-png test column check signoff pending results clean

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

# the bench model of a bit-line column is generated
column:
	$(PYTHON) benches/cells/gen_column.py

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

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
