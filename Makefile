# Doubal build, tests and sign-off

CELLS := bias rf_input gm_pair quad lo_limiter if_buffer
XSCHEMRC := xschem/xschemrc
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= conv
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/quad.gds build/layout/gm_pair.gds

.PHONY: all netlist layout picture test model bench signoff pending check crossings two_tone plots clean

all: netlist layout

netlist: $(NETLISTS)

# xschem's exit code carries no meaning in batch mode, so the netlist itself is checked
build/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p build $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $< >build/$*.xschem.log 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/$*.xschem.log; exit 1; }
	@! grep -n "IS MISSING" $@ || { echo "missing symbol in $*"; rm -f $@; exit 1; }
	@grep -q "^\.subckt $* " $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@grep -q "^\.ends" $@ || { echo "netlist of $* is cut off"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error in its script, so the log and the files are checked
$(LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1 || true
	@! grep -n "^Error" build/layout/magic.log || { echo "layout/core.tcl stopped on an error"; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "magic wrote no $$gds"; tail -20 build/layout/magic.log; exit 1; }; done

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/quad.gds build/layout/gm_pair.gds doc/core_layout.png

test: netlist
	$(PYTHON) -m pytest -q tests

# The model's testbench at its default parameters, which checks itself against its closed forms
model:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/doubal_tb.vvp model/doubal.sv model/doubal_tb.sv
	vvp -n build/model/doubal_tb.vvp

bench: netlist layout
	signoff sim signoff/doubal.toml $(BENCH) --corner $(CORNER)

signoff: netlist layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

# Shortest bench of each block at the crossings that the locked corners leave out, outside CI
CROSSING_CORNERS := ff_low_hot ss_hot_high ss_cold_low
CROSSING_BENCHES := bias_start lo_start lo_loop conv

crossings: netlist layout
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim bench/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    >build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  head -n 1 build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# Two-tone intercept of the whole mixer at tt with the core extracted, outside CI.
# The two levels run side by side, one ngspice each.
TWO_TONE_LEVELS := -30 -36

two_tone: netlist layout
	@mkdir -p build/two_tone
	@pids=""; for level in $(TWO_TONE_LEVELS); do \
	  signoff sim bench/two_tone.toml two_tone --corner tt --at tone_dbm=$$level --out build/two_tone/level$$level \
	    >build/two_tone/level$$level.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for level in $(TWO_TONE_LEVELS); do \
	  head -n 1 build/two_tone/level$$level.log; \
	  grep -q "iip3_dbm=" build/two_tone/level$$level.log || { echo "no intercept at $$level dBm"; status=1; }; \
	done; exit $$status
	@awk -F'[=,]' 'BEGIN { n = 0 } /^two_tone tt/ { for (i = 1; i < NF; i++) { if ($$i ~ /^ *tone_dbm$$/) tone[n] = $$(i + 1); if ($$i ~ /^ *im3_dbv$$/) im3[n] = $$(i + 1) } n++ } \
	  END { printf "im3_slope_db_per_db = %.2f\n", (im3[0] - im3[1]) / (tone[0] - tone[1]) }' \
	  $(patsubst %,build/two_tone/level%.log,$(TWO_TONE_LEVELS))

# Datasheet plots from the last whole run of signoff/doubal.toml
plots:
	$(PYTHON) doc/plots.py build/signoff/doubal doc

# CI and the README's test command
check: netlist test model signoff pending

clean:
	rm -rf build
