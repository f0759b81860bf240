PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := rect_stage limiter bias pgood
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test pytest signoff results cpu clean
.SECONDARY:

all: netlists
	signoff sim signoff/harvest.toml rf_steady --corner tt --at prf_dbm=-16 --at rload=100000

netlists: build/cells/core.spice build/cells/bias.spice build/cells/pgood.spice

# LEAF SCHEMATICS
# xschem comments out the top .subckt and .ends lines and adds .end, so both are undone here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $*' $@

# SIGN-OFF CELLS
build/cells/core.spice: build/xschem/rect_stage.spice netlist/rectifier.spice build/xschem/limiter.spice netlist/core.spice
	@mkdir -p $(@D)
	cat $^ > $@

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	cp $< $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# after a whole run: the README's results and the CPU table of doc/cpu.rst
results:
	$(PYTHON) -m harvest.results --run "$(RUN)"
	$(PYTHON) -m harvest.results --run "$(RUN)" --table build/signoff/crossings/spec/table.md --readme doc/crossings.rst

cpu:
	$(PYTHON) -m harvest.cpu_report --corner slow_cold
	$(PYTHON) -m harvest.cpu_report --corner tt
	@for config in $(RUNS); do $(PYTHON) -m harvest.cpu_report --total --spec build/signoff/$$(basename $$config .toml)/spec || exit 1; done

clean:
	rm -rf build
