PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := rect_stage limiter bias pgood
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test pytest signoff results cpu clean layout layout-png rules extracted osdi
.SECONDARY:

# One steady-state run at tt, -16 dBm delivered into 100 kohm, on the drawn core, with signoff
# sim's whole output in build/make_run.log. signoff sim exits 1 whenever a row it judged misses,
# and match_delivered_share misses at these conditions, so its status is handed to run_summary,
# which prints each figure with signoff's judgement and fails only on a log that is missing,
# garbled or without figures.
all: MAKE_RUN = rf_steady --corner tt --at prf_dbm=-16 --at rload=100000
all: netlists extracted osdi
	@mkdir -p build
	@echo "signoff sim signoff/harvest.toml $(MAKE_RUN) > build/make_run.log 2>&1"
	@status=0; signoff sim signoff/harvest.toml $(MAKE_RUN) > build/make_run.log 2>&1 || status=$$?; \
	  $(PYTHON) -m harvest.run_summary build/make_run.log --config signoff/harvest.toml --sim-status $$status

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

# BEHAVIOURAL MODEL
osdi: build/harvester.osdi

build/harvester.osdi: model/harvester.va
	@mkdir -p $(@D)
	openvaf $< -o $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn core first, then the other three side by side: the cold starts at the extreme corners
# (two runs of most of the CI time), the crossings and the main configuration share the cores.
CORES := $(shell nproc)
COLD_CORES := 2
SIDE_CORES := $(shell echo $$(( $(CORES) > 5 ? 2 : 1 )))
MAIN_CORES := $(shell echo $$(( $(CORES) - $(SIDE_CORES) - 1 > 0 ? $(CORES) - $(SIDE_CORES) - 1 : 1 )))

signoff: netlists extracted osdi
	@test "$(sort $(RUNS))" = "signoff/coldstart.toml signoff/core.toml signoff/crossings.toml signoff/harvest.toml" || \
	  { echo "signoff: the configurations are $(RUNS), not those this target runs"; exit 1; }
	@echo "== signoff run signoff/core.toml"
	signoff run signoff/core.toml
	@echo "== signoff run signoff/coldstart.toml (-j $(COLD_CORES)) and signoff/crossings.toml (-j $(SIDE_CORES)) beside signoff/harvest.toml (-j $(MAIN_CORES))"
	@mkdir -p build
	signoff run -j $(COLD_CORES) signoff/coldstart.toml > build/coldstart.log 2>&1 & cold=$$!; \
	  signoff run -j $(SIDE_CORES) signoff/crossings.toml > build/crossings.log 2>&1 & side=$$!; \
	  signoff run -j $(MAIN_CORES) signoff/harvest.toml; main=$$?; \
	  wait $$side; crossings=$$?; wait $$cold; coldstart=$$?; \
	  echo "== signoff run signoff/crossings.toml"; cat build/crossings.log; \
	  echo "== signoff run signoff/coldstart.toml"; cat build/coldstart.log; \
	  test $$main -eq 0 && test $$crossings -eq 0 && test $$coldstart -eq 0

# LAYOUT
# Magic leaves the rhigh implants out of its GDS, so rhigh_layers.py adds them after it.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@mkdir -p build
	rm -f build/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/magic.log 2>&1 < /dev/null
	@test -s build/core.gds || { tail -20 build/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/rhigh_layers.py build/core.gds

# Magic's extraction of the core, and the same with parallel fingers merged for simulation
extracted: netlists layout
	signoff extract signoff/core.toml core
	$(PYTHON) layout/reduce.py build/extracted/core.spice build/extracted/core_sim.spice

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/picture.py build/core.gds doc/core_layout.png

rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py build/core.gds

# after a whole run: the README's results and the CPU table of doc/cpu.rst
results:
	$(PYTHON) -m harvest.results --run "$(RUN)" --config signoff/harvest.toml
	$(PYTHON) -m harvest.results --run "$(RUN)" --table build/signoff/coldstart/spec/table.md --marker coldstart --config signoff/coldstart.toml
	$(PYTHON) -m harvest.results --run "$(RUN)" --table build/signoff/crossings/spec/table.md --readme doc/crossings.rst --config signoff/crossings.toml

cpu:
	@for corner in slow_cold tt fast_hot; do echo "== $$corner"; $(PYTHON) -m harvest.cpu_report --rst --corner $$corner || exit 1; done
	@for corner in slow_cold fast_hot; do echo "== coldstart $$corner"; $(PYTHON) -m harvest.cpu_report --rst --corner $$corner --spec build/signoff/coldstart/spec || exit 1; done
	@for config in $(RUNS); do $(PYTHON) -m harvest.cpu_report --total --spec build/signoff/$$(basename $$config .toml)/spec || exit 1; done

clean:
	rm -rf build
