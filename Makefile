# Doubal build, tests and sign-off

CELLS := bias rf_input gm_pair quad lo_limiter if_buffer lo_limiter_2x lo_quadrature quad_iq if_buffer_iq
XSCHEMRC := xschem/xschemrc
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= conv
CORNER ?= tt
CONFIG ?= signoff/doubal.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := quad gm_pair bias rf_input if_buffer lo_limiter
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))
EXTRACTED := $(patsubst %,build/layout/%.spice,$(DRAWN))

.PHONY: all netlist layout macro macro_picture picture test model bench signoff pending check crossings extraction_check lo_range iq_cells two_tone nf_grid noise_bands plots clean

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

layout: $(LAYOUTS) $(EXTRACTED)

# Magic exits 0 after a Tcl error in its script, so the log and the file are checked
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.magic.log 2>&1 || true
	@! grep -n "^Error" build/layout/$*.magic.log || { echo "layout/$*.tcl stopped on an error"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.magic.log; exit 1; }

# The project's own extraction: Magic's flat netlist, one device a finger, merged back to the schematic's devices
build/layout/%.spice: build/layout/%.gds layout/extract.tcl layout/merge_fingers.py build/%.spice
	@rm -rf $@ build/layout/extract_$*
	@mkdir -p build/layout/extract_$*
	cd build/layout/extract_$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl </dev/null >extract.log 2>&1 || true
	@! grep -n "^Error" build/layout/extract_$*/extract.log || { echo "layout/extract.tcl stopped on an error in $*"; exit 1; }
	@test -s build/layout/extract_$*/$*_fingers.spice || { echo "magic extracted no $*"; tail -20 build/layout/extract_$*/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/extract_$*/$*_fingers.spice build/$*.spice $* $@

# The macro: the six drawn cells placed and wired by layout/doubal.tcl, which also writes the LEF.
# The pattern rule draws it once the cells are built; its extraction is merged against the top
# level flattened through the six leaf netlists.
MACRO_LEAVES := $(patsubst %,build/%.spice,$(DRAWN))

macro: build/layout/doubal.gds build/layout/doubal.lef build/layout/doubal.spice

build/layout/doubal.gds: $(LAYOUTS)

build/layout/doubal.lef: build/layout/doubal.gds
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/doubal.magic.log; exit 1; }
	@grep -q "^MACRO doubal" $@ || { echo "no MACRO doubal in $@"; exit 1; }

build/layout/doubal.spice: build/layout/doubal.gds layout/extract.tcl layout/merge_fingers.py spice/doubal.spice $(MACRO_LEAVES)
	@rm -rf $@ build/layout/extract_doubal
	@mkdir -p build/layout/extract_doubal
	cd build/layout/extract_doubal && CELL=doubal magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl </dev/null >extract.log 2>&1 || true
	@! grep -n "^Error" build/layout/extract_doubal/extract.log || { echo "layout/extract.tcl stopped on an error in doubal"; exit 1; }
	@test -s build/layout/extract_doubal/doubal_fingers.spice || { echo "magic extracted no doubal"; tail -20 build/layout/extract_doubal/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/extract_doubal/doubal_fingers.spice spice/doubal.spice doubal $@ $(MACRO_LEAVES)

macro_picture: macro
	$(PYTHON_EXE) layout/picture.py --macro build/layout/doubal.gds doc/macro_layout.png

picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUTS) doc/cells_layout.png

test: netlist
	$(PYTHON) -m pytest -q tests

# The model's testbench at its default parameters, which checks itself against its closed forms
model:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/doubal_tb.vvp model/doubal.sv model/doubal_tb.sv
	vvp -n build/model/doubal_tb.vvp

bench: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each configuration's run is timed, with the CPU of every process under it (user and system)
signoff: netlist layout macro
	@mkdir -p build/cpu
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f "%e %U %S" -o build/cpu/$$name.time signoff run $$config || exit 1; \
	done
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  awk -v name=$$name '{ printf "cpu %s: %.1f CPU minutes, %.1f minutes wall\n", name, ($$2 + $$3) / 60, $$1 / 60 }' build/cpu/$$name.time; \
	done

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

# First line of each log, and a failure for a log whose first line holds none of the figures named in $(2)
define report_logs
@status=0; for log in $(1); do \
  echo "$$log: $$(head -n 1 $$log)"; \
  head -n 1 $$log | grep -Eq ' ($(2))=-?[0-9]' || { echo "no figures in $$log"; status=1; }; \
done; exit $$status
endef

# Fresh logs in $(1), made $(3) at a time by the pattern rule of $(2), then reported as above
define run_logs
@mkdir -p $(1)
@rm -f $(2)
@$(MAKE) --no-print-directory -j $(3) $(2)
$(call report_logs,$(2),$(4))
endef

# Shortest bench of each block at the crossings that the locked corners leave out, outside CI
CROSSING_CORNERS := ff_low_hot ss_hot_high ss_cold_low
CROSSING_BENCHES := bias_start lo_start lo_loop conv iq_lo_start iq_lo_settled

crossings: netlist layout
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim bench/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    >build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  head -n 1 build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# conv and nf at tt and ss_hot, and bias_start at ss_cold, on both extractions of the drawn cells, outside CI:
# the merged fingers of signoff/doubal.toml and signoff's own, one device a finger (bench/extraction.toml)
EXTRACTION_RUNS := conv.tt conv.ss_hot nf.tt nf.ss_hot bias_start.ss_cold
EXTRACTION_LOGS := $(foreach run,$(EXTRACTION_RUNS),build/extraction_check/merged.$(run).log build/extraction_check/signoff.$(run).log)
EXTRACTION_CONFIG.merged := signoff/doubal.toml
EXTRACTION_CONFIG.signoff := bench/extraction.toml

extraction_check: netlist layout
	$(call run_logs,build/extraction_check,$(EXTRACTION_LOGS),4,gain_db|settle_us|nf_dsb_db)

$(EXTRACTION_LOGS): build/extraction_check/%.log:
	@/usr/bin/time -f "cpu %U %S" -o build/extraction_check/$*.time \
	  signoff sim $(EXTRACTION_CONFIG.$(word 1,$(subst ., ,$*))) $(word 2,$(subst ., ,$*)) --corner $(word 3,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out build/extraction_check/$* >$@ 2>&1 || true

# LO level from -15 to +5 dBm on the locked corners, outside CI.
# The peak EMF of P available from 100 ohm differential is sqrt(8 x 100 ohm x P).
LO_RANGE_BENCHES := lo_start conv nf
LO_RANGE_CORNERS := tt ss_cold ss_hot ff_hot
LO_RANGE_LEVELS := -15dbm -10dbm 0dbm 5dbm
LO_EMF.-15dbm := 0.1591
LO_EMF.-10dbm := 0.2828
LO_EMF.0dbm := 0.8944
LO_EMF.5dbm := 1.5905
LO_RANGE_LOGS := $(foreach bench,$(LO_RANGE_BENCHES),$(foreach corner,$(LO_RANGE_CORNERS),$(foreach level,$(LO_RANGE_LEVELS),build/lo_range/$(bench).$(corner).$(level).log)))

# signoff judges each row at every corner given by --corner, the tt-only power
# row included, so its exit code is not used. A run fails when it prints no figures.
lo_range: netlist layout
	$(call run_logs,build/lo_range,$(LO_RANGE_LOGS),3,gain_db|settle_us|nf_dsb_db)

$(LO_RANGE_LOGS): build/lo_range/%.log:
	@signoff sim signoff/doubal.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 -j 1 \
	  --at lo_emf=$(LO_EMF.$(word 3,$(subst ., ,$*))) --out build/lo_range/$* >$@ 2>&1 || true

# Cell benches of the I/Q variant at the four corners, outside CI
IQ_CELL_BENCHES := lo_limiter_2x_duty lo_quadrature_pulses iq_channel
IQ_CELL_LOGS := $(foreach bench,$(IQ_CELL_BENCHES),$(foreach corner,tt ss_cold ss_hot ff_hot,build/iq_cells/$(bench).$(corner).log))

iq_cells: netlist layout
	$(call run_logs,build/iq_cells,$(IQ_CELL_LOGS),4,settle_us|gain_i_db|order_ok)

$(IQ_CELL_LOGS): build/iq_cells/%.log:
	@signoff sim bench/iq_cells.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 -j 1 \
	  --out build/iq_cells/$* >$@ 2>&1 || true

# Two-tone intercept of the whole mixer with the core extracted, outside CI.
# The two levels run side by side, one ngspice each.
TWO_TONE_CORNER ?= tt
TWO_TONE_LEVELS := -30 -36
TWO_TONE_DIR := build/two_tone/$(TWO_TONE_CORNER)

two_tone: netlist layout
	@mkdir -p $(TWO_TONE_DIR)
	@pids=""; for level in $(TWO_TONE_LEVELS); do \
	  signoff sim bench/two_tone.toml two_tone --corner $(TWO_TONE_CORNER) --at tone_dbm=$$level --out $(TWO_TONE_DIR)/level$$level \
	    >$(TWO_TONE_DIR)/level$$level.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for level in $(TWO_TONE_LEVELS); do \
	  head -n 1 $(TWO_TONE_DIR)/level$$level.log; \
	  grep -q "iip3_dbm=" $(TWO_TONE_DIR)/level$$level.log || { echo "no intercept at $$level dBm"; status=1; }; \
	done; exit $$status
	@awk -F'[=,]' 'BEGIN { n = 0 } /^two_tone $(TWO_TONE_CORNER)/ { for (i = 1; i < NF; i++) { if ($$i ~ /^ *tone_dbm$$/) tone[n] = $$(i + 1); if ($$i ~ /^ *im3_dbv$$/) im3[n] = $$(i + 1) } n++ } \
	  END { printf "im3_slope_db_per_db = %.2f\n", (im3[0] - im3[1]) / (tone[0] - tone[1]) }' \
	  $(patsubst %,$(TWO_TONE_DIR)/level%.log,$(TWO_TONE_LEVELS))

# Convergence of the noise estimate's phase grid at tt and ff_hot, outside CI
NF_GRID_CORNERS := tt ff_hot
NF_GRID_COUNTS := 64 128 256 512
NF_GRID_SHIFTS := 0 0.5
NF_GRID_LOGS := $(foreach corner,$(NF_GRID_CORNERS),$(foreach count,$(NF_GRID_COUNTS),$(foreach shift,$(NF_GRID_SHIFTS),build/nf_grid/nf.$(corner).$(count).$(shift).log)))

nf_grid: netlist layout
	$(call run_logs,build/nf_grid,$(NF_GRID_LOGS),2,nf_dsb_db)

$(NF_GRID_LOGS): build/nf_grid/%.log:
	@signoff sim signoff/doubal.toml nf --corner $(word 2,$(subst ., ,$*)) --samples 0 -j 1 \
	  --at nf_phases=$(word 3,$(subst ., ,$*)) --at nf_shift=$(patsubst $(word 1,$(subst ., ,$*)).$(word 2,$(subst ., ,$*)).$(word 3,$(subst ., ,$*)).%,%,$*) \
	  --out build/nf_grid/$* >$@ 2>&1 || true

# The source's true folding: conv at tt with the RF on the odd LO harmonic bands, outside CI.
# Each band's gain is read against the fundamental pair (k = 1) in doc/noise_estimate.md.
BAND_ORDERS := 1 3 5 7 9 11
BAND_LOGS := $(foreach k,$(BAND_ORDERS),build/noise_bands/conv.$(k).upper.log build/noise_bands/conv.$(k).lower.log)
BAND_F_LO := 423.22e6
BAND_F_IF := 10.7e6

noise_bands: netlist layout
	$(call run_logs,build/noise_bands,$(BAND_LOGS),3,gain_db)

$(BAND_LOGS): build/noise_bands/%.log:
	@k=$(word 2,$(subst ., ,$*)); side=$(word 3,$(subst ., ,$*)); \
	  f_rf=$$(awk -v k=$$k -v side=$$side 'BEGIN { printf "%.8g", k * $(BAND_F_LO) + (side == "upper" ? 1 : -1) * $(BAND_F_IF) }'); \
	  signoff sim signoff/doubal.toml conv --corner tt --samples 0 -j 1 --at f_rf=$$f_rf \
	    --out build/noise_bands/$* >$@ 2>&1 || true

# Datasheet plots from the last whole run of signoff/doubal.toml
plots:
	$(PYTHON) doc/plots.py build/signoff/doubal doc build/signoff/doubal_iq

# CI and the README's test command
check: netlist test model signoff pending

clean:
	rm -rf build
