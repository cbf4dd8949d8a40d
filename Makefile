# ==============================================================================
# Makefile   Build, simulate and test bosbeatamp
# ==============================================================================

SHELL   := /bin/bash
BUILD   := build
LEAVES  := bba_bias bba_coupling bba_gmr bba_ota bba_filter_rc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

export TMPDIR ?= /tmp

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer views
# ------------------------------------------------------------------------------

SEQ      := $(BUILD)/sequencer
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL      := rtl/bba_sequencer.sv

.PHONY: sequencer
sequencer: $(SEQ)/bba_sequencer_cosim.so $(SEQ)/bba_sequencer_logic.spice
all: sequencer

# vlnggen takes the base name from the first .v file and passes no options through
$(SEQ)/bba_sequencer_cosim.so: rtl/bba_sequencer_cosim.sv $(RTL)
	@rm -rf $(SEQ)/cosim && mkdir -p $(SEQ)/cosim
	cp rtl/bba_sequencer_cosim.sv $(SEQ)/cosim/bba_sequencer_cosim.v
	cd $(SEQ)/cosim && ngspice vlnggen bba_sequencer_cosim.v $(abspath $(RTL)) > vlnggen.log 2>&1
	@test -f $(SEQ)/cosim/bba_sequencer_cosim.so || { tail -20 $(SEQ)/cosim/vlnggen.log; exit 1; }
	cp $(SEQ)/cosim/bba_sequencer_cosim.so $@

$(SEQ)/tt.lib:
	@mkdir -p $(@D)
	cp $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

$(SEQ)/bba_sequencer.json: scripts/synth_sequencer.ys $(RTL) $(SEQ)/tt.lib
	yosys -q -s $< -l $(SEQ)/yosys.log > /dev/null

$(SEQ)/bba_sequencer_logic.spice: $(SEQ)/bba_sequencer.json scripts/cells_to_spice.py
	python3 scripts/cells_to_spice.py $< $(HD_LIB)/spice/sky130_fd_sc_hd.spice bba_sequencer bba_sequencer_logic > $@.tmp
	@grep -q '^\.subckt bba_sequencer_logic vdd vss clk en gain_0_ gain_1_ pd_b fs g24 g18 ready$$' $@.tmp || { echo "unexpected ports in $@"; exit 1; }
	mv $@.tmp $@

# ------------------------------------------------------------------------------
# Leaf layouts
# ------------------------------------------------------------------------------

# Every leaf with a script in layout/ is drawn, each in a folder of its own
LAYOUT  := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(filter $(LEAVES),$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout
layout: $(DRAWN:%=$(LAYOUT)/%.gds) $(DRAWN:%=$(LAYOUT)/%.extracted.spice)
all: layout

# Magic exits 0 whatever its script does, so the script runs under catch
# $(call magic,FOLDER,SETUP,SCRIPT,LOG) runs a Tcl script in FOLDER after SETUP
magic = cd $(1) && echo '$(2); if {[catch {source $(abspath $(3))} message]} {puts stderr "$(notdir $(3)): $$message"; exit 1}; exit 0' \
    | magic -dnull -noconsole -rcfile $(MAGICRC) > $(4) 2>&1 || { tail -5 $(4); exit 1; }

$(LAYOUT)/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf $(LAYOUT)/$* && mkdir -p $(LAYOUT)/$*
	$(call magic,$(LAYOUT)/$*,set cell $*,$<,magic.log)
	@test -s $(LAYOUT)/$*/$*.gds || { echo "Magic wrote no $(LAYOUT)/$*/$*.gds"; exit 1; }
	cp $(LAYOUT)/$*/$*.gds $@

# Magic gives every finger as a device; the simulated netlist has the schematic's
$(LAYOUT)/%.extracted.spice: $(LAYOUT)/%.gds layout/extract.tcl scripts/merge_fingers.py $(BUILD)/xschem/%.spice
	@rm -f $(LAYOUT)/$*/$*.magic.spice
	$(call magic,$(LAYOUT)/$*,set cell $*,layout/extract.tcl,extract.log)
	@test -s $(LAYOUT)/$*/$*.magic.spice || { echo "Magic wrote no $(LAYOUT)/$*/$*.magic.spice"; exit 1; }
	python3 scripts/merge_fingers.py $(BUILD)/xschem/$*.spice $(LAYOUT)/$*/$*.magic.spice $@ --cell $*

# ------------------------------------------------------------------------------
# Simulation and tests
# ------------------------------------------------------------------------------

CONFIG := signoff/bosbeatamp.toml

.PHONY: sim test check
sim: all
	signoff sim $(CONFIG) function --corner tt

# the closing line is the plain count that CI reads
test: all
	@python3 -m unittest discover -s tests -p 'test_*.py' 2> $(BUILD)/unittest.log; status=$$?; \
	    cat $(BUILD)/unittest.log; \
	    awk '/^Ran [0-9]+ test/ { run = $$2 } \
	         /^FAILED/ { while (match($$0, /(failures|errors)=[0-9]+/)) { \
	             split(substr($$0, RSTART, RLENGTH), part, "="); failed += part[2]; \
	             $$0 = substr($$0, RSTART + RLENGTH) } } \
	         END { if (run == "") exit 1; print run - failed " passed, " failed + 0 " failed" }' $(BUILD)/unittest.log \
	    || { echo "0 passed, 1 failed"; exit 1; }; \
	    exit $$status

# every configuration in signoff/, then the open items; fails on SIGNOFF FAIL
# A run's time goes from the birth of its log, when it took its core, to the
# last file in its folder. Every run is one thread, so the sum over a bench's
# runs is about its processor time. Where the file system keeps no birth time,
# the run counts from the log's own command file, written while it queued.
check: test
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    log=$(BUILD)/$$name.signoff.log; \
	    start=$$(date +%s); \
	    signoff run $$config -v 2>&1 | tee $$log; \
	    echo "$$config: $$(( $$(date +%s) - start )) s"; \
	    find $(BUILD)/signoff/$$name -name run.log -o -name command.log 2> /dev/null | sort | while read -r runlog; do \
	        folder=$$(dirname $$runlog); born=$$(stat -c %W $$runlog); \
	        case $$born in 0 | -) born=$$(stat -c %Y $$runlog.cmd) ;; esac; \
	        echo "$${folder%/*} $$born $$(find $$folder -type f -printf '%T@\n' | sort -n | tail -n 1)"; \
	    done | awk -v root=$(BUILD)/signoff/$$name/ \
	        '{ bench = substr($$1, length(root) + 1); took = $$3 - $$2; runs[bench]++; total[bench] += took; \
	           if (took > longest[bench]) longest[bench] = took } \
	         END { for (bench in runs) printf "  bench %-40s %3d runs %7.0f s in all, longest %5.0f s\n", \
	               bench, runs[bench], total[bench], longest[bench] }' | sort; \
	    case "$$(tail -n 1 $$log)" in \
	        "SIGNOFF PASS"* | "SIGNOFF OPEN"*) ;; \
	        *) echo "$$config did not end in SIGNOFF PASS or OPEN"; status=1 ;; \
	    esac; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots, committed under doc/plots
# ------------------------------------------------------------------------------

.PHONY: plots venv
plots: all venv
	signoff sim $(CONFIG) ac --corner tt --samples 0 --out $(BUILD)/plots/ac
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out $(BUILD)/plots/noise
	signoff sim $(CONFIG) function --corner tt --samples 0 --out $(BUILD)/plots/function
	@mkdir -p doc/plots
	$(BUILD)/venv/bin/python scripts/plot_results.py gain $(BUILD)/plots/ac/spec/ac/tt/ac_gain.txt doc/plots/gain_tt.png
	$(BUILD)/venv/bin/python scripts/plot_results.py noise $(BUILD)/plots/noise/spec/noise/tt/noise_curve.txt doc/plots/noise_tt.png
	$(BUILD)/venv/bin/python scripts/plot_results.py wakeup $(BUILD)/plots/function/spec/function/tt/function_wave.txt doc/plots/wakeup_tt.png

venv: $(BUILD)/venv/bin/python
$(BUILD)/venv/bin/python:
	python3 -m venv $(BUILD)/venv && $(BUILD)/venv/bin/pip install -q matplotlib

# ------------------------------------------------------------------------------
# Layout views of bba_gmr and of the five leaves, committed under doc/plots
# ------------------------------------------------------------------------------

PYTHON_EXE ?= python3
LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
CHAIN_ORDER      := bba_bias bba_coupling bba_gmr bba_filter_rc bba_ota

.PHONY: layout-plot
layout-plot: $(LAYOUT)/bba_gmr.gds $(CHAIN_ORDER:%=$(LAYOUT)/%.gds)
	@mkdir -p doc/plots
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/plots/bba_gmr_layout.png --layers $(LAYER_PROPERTIES) --width 900 --height 840
	$(PYTHON_EXE) scripts/plot_chain.py $(CHAIN_ORDER:%=$(LAYOUT)/%.gds) --png doc/plots/bba_chain_layout.png \
	    --layers $(LAYER_PROPERTIES) --width 1400 --height 520

# ------------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow, layout view under doc/plots
# ------------------------------------------------------------------------------

FLOW_GDS := $(BUILD)/flow/results/sky130hd/bba_sequencer/base/6_final.gds

.PHONY: flow flow-plot
flow:
	bash flow/run_flow.sh

flow-plot:
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS), run make flow first"; exit 1; }
	@mkdir -p doc/plots
	$(PYTHON_EXE) scripts/plot_layout.py $(FLOW_GDS) doc/plots/bba_sequencer_layout.png --layers $(LAYER_PROPERTIES) --width 640 --height 640

# ------------------------------------------------------------------------------
# Crossed corners, recorded in doc/crossings.md
# ------------------------------------------------------------------------------

CROSSING_CONFIG := design/crossings/crossings.toml
CROSSING_DIR    := $(BUILD)/crossings
CROSSING_RECORD := doc/crossings.md
BENCHES         ?= startup loops ac noise hd3 adc_load function supply wakeup leakage
CROSSINGS       ?= $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(CROSSING_CONFIG))
JOBS            ?= 2
CROSSING_RUNS   := $(foreach bench,$(BENCHES),$(CROSSINGS:%=$(CROSSING_DIR)/$(bench)/%.run))
CROSSING_MAKE   := make crossings BENCHES="$(BENCHES)"$(if $(filter file,$(origin CROSSINGS)),, CROSSINGS="$(CROSSINGS)") JOBS=$(JOBS)

.PHONY: crossings crossing-runs crossing-force

# the record is written even when a run or the sub-make fails, then the target fails
crossings: all
	@status=0; \
	$(MAKE) --no-print-directory -j $(JOBS) crossing-runs || status=1; \
	python3 scripts/crossing_table.py $(CROSSING_DIR) --config $(CROSSING_CONFIG) \
	    --benches "$(BENCHES)" --crossings "$(CROSSINGS)" \
	    --output $(CROSSING_RECORD) || status=1; \
	exit $$status

crossing-runs: $(CROSSING_RUNS)

# signoff sim exits 1 on a missed row, so its status is kept for the record and never stops make
$(CROSSING_DIR)/%.run: crossing-force
	@mkdir -p $(@D)
	@rm -rf $(basename $@) $@ $(basename $@).log
	@bench=$(patsubst %/,%,$(dir $*)); crossing=$(notdir $*); \
	command="signoff sim $(CROSSING_CONFIG) $$bench --corner $$crossing --samples 0 --out $(basename $@)"; \
	echo "$$command"; \
	started=$$(date '+%Y-%m-%d %H:%M'); start=$$(date +%s); \
	$$command > $(basename $@).log 2>&1; status=$$?; \
	printf 'command=%s\nmake=%s\nstarted=%s\nseconds=%s\nstatus=%s\n' "$$command" '$(CROSSING_MAKE)' \
	    "$$started" "$$(( $$(date +%s) - start ))" "$$status" > $@; \
	echo "$$bench $$crossing: exit $$status after $$(( $$(date +%s) - start )) s"

crossing-force:

# ------------------------------------------------------------------------------
# Mismatch samples, recorded in doc/mismatch.md
# ------------------------------------------------------------------------------

MISMATCH := $(BUILD)/mismatch
NOTE     ?=

# bench:corner:samples, each in its own folder
MISMATCH_RUNS := hd3:tt:30 wakeup:tt:30 hd3:ss_cold:10 wakeup:ss_cold:10

.PHONY: mismatch
mismatch: all
	@rm -rf $(MISMATCH) && mkdir -p $(MISMATCH); status=0; \
	for run in $(MISMATCH_RUNS); do \
	    IFS=: read -r bench corner samples <<< "$$run"; \
	    echo "signoff sim $(CONFIG) $$bench --corner $$corner --samples $$samples"; \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples $$samples -j $(JOBS) \
	        --out $(MISMATCH)/$${bench}_$$corner > $(MISMATCH)/$${bench}_$$corner.log 2>&1 \
	        || { echo "  exited with $$?, see $(MISMATCH)/$${bench}_$$corner.log"; status=1; }; \
	done; \
	python3 scripts/mismatch.py doc/mismatch.md --command "make mismatch" --note "$(NOTE)" \
	    --netlists "the extracted layouts of the five leaves" \
	    --note "Each bench ran as signoff sim $(CONFIG) BENCH --corner CORNER --samples N -j $(JOBS)." \
	    --note "The standard deviation of the differential output DC offset is the figure for the datasheet." \
	    --figure "HD3 at 1 MHz, 1.0 Vpp differential"         dBc max       $(MISMATCH)/hd3_tt         hd3    hd3_dbc          tt      30 \
	    --figure "Output offset 3 us after en, from final"    mV  max       $(MISMATCH)/wakeup_tt      wakeup offset_error_mv  tt      30 \
	    --figure "Gain 3 to 4 us after en, from steady state" dB  max       $(MISMATCH)/wakeup_tt      wakeup gain_error_db    tt      30 \
	    --figure "Differential output DC offset, run state"   mV  magnitude $(MISMATCH)/hd3_tt         hd3    output_offset_mv tt      30 \
	    --figure "HD3 at 1 MHz, 1.0 Vpp differential"         dBc max       $(MISMATCH)/hd3_ss_cold    hd3    hd3_dbc          ss_cold 10 \
	    --figure "Output offset 3 us after en, from final"    mV  max       $(MISMATCH)/wakeup_ss_cold wakeup offset_error_mv  ss_cold 10 \
	    --figure "Gain 3 to 4 us after en, from steady state" dB  max       $(MISMATCH)/wakeup_ss_cold wakeup gain_error_db    ss_cold 10 \
	    --figure "Differential output DC offset, run state"   mV  magnitude $(MISMATCH)/hd3_ss_cold    hd3    output_offset_mv ss_cold 10 \
	    || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# HD3 against output swing for each code, recorded in doc/hd3_swing.md
# ------------------------------------------------------------------------------

SWING       := $(BUILD)/swing
SWINGS      ?= 0.2,0.3,0.4,0.5,0.6,0.8,1.0,1.2
SWING_CODES := 30 24 18

.PHONY: swing
# signoff sim exits 1 where the lower codes miss the 30 dB code's HD3 row,
# so the record itself fails when a run gave no figure
swing: all venv
	@rm -rf $(SWING) && mkdir -p $(SWING); \
	for code in $(SWING_CODES); do \
	    command="signoff sim $(CONFIG) hd3 --corner tt,ss_cold,ff_hot --samples 0 --at gain_code=$$code --at swing=$(SWINGS) -j $(JOBS) --out $(SWING)/code$$code"; \
	    echo "$$command"; $$command > $(SWING)/code$$code.log 2>&1; \
	    echo "  exit $$?"; \
	done; \
	python3 scripts/swing_table.py $(SWING) --codes "$(SWING_CODES)" --swings $(SWINGS) \
	    --output doc/hd3_swing.md --csv $(SWING)/hd3_swing.csv --command "make swing" \
	    --note "Each code ran as signoff sim $(CONFIG) hd3 --corner tt,ss_cold,ff_hot --samples 0 --at gain_code=CODE --at swing=$(SWINGS), with the five leaves extracted. The rows moved to 1.62 V and 85 C come from the project's hd3 row at that crossing." \
	    && $(BUILD)/venv/bin/python scripts/plot_results.py swing $(SWING)/hd3_swing.csv doc/plots/hd3_swing.png

# ------------------------------------------------------------------------------
# Gain drop against leakage amplitude, recorded in doc/leakage_sweep.md
# ------------------------------------------------------------------------------

LEAKAGE_SWEEP      := $(BUILD)/leakage_sweep
LEAKAGE_RECORD     ?= doc/leakage_sweep.md
LEAKAGE_CORNERS    ?= tt,ss_cold,ff_hot
LEAKAGE_AMPLITUDES ?= 40,50,60,70,80,90,100,120
LEAKAGE_MAKE       := make leakage-sweep$(if $(filter file,$(origin LEAKAGE_CORNERS)),, LEAKAGE_CORNERS=$(LEAKAGE_CORNERS))$(if $(filter file,$(origin LEAKAGE_AMPLITUDES)),, LEAKAGE_AMPLITUDES=$(LEAKAGE_AMPLITUDES))

.PHONY: leakage-sweep
# The leakage bench runs at each corner and amplitude (mVpp differential), JOBS
# runs at a time, and the record gives the amplitude at which each beat's 1 MHz
# gain drops by 1 dB. signoff sim exits 1 wherever a drop passes the 1 dB row,
# so its status is only printed. The record marks a run without figures as
# failed, and the target then fails. signoff refuses an --out folder that holds
# files it did not write, so the log stands beside the folder.
leakage-sweep: all
	@rm -rf $(LEAKAGE_SWEEP) $(LEAKAGE_SWEEP).log && mkdir -p $(BUILD); \
	command="signoff sim $(CONFIG) leakage --corner $(LEAKAGE_CORNERS) --samples 0 --at leakage_mvpp=$(LEAKAGE_AMPLITUDES) -j $(JOBS) --out $(LEAKAGE_SWEEP)"; \
	echo "$$command"; $$command > $(LEAKAGE_SWEEP).log 2>&1; echo "  exit $$?, see $(LEAKAGE_SWEEP).log"; \
	python3 scripts/leakage_sweep.py $(LEAKAGE_SWEEP) --corners $(LEAKAGE_CORNERS) --amplitudes $(LEAKAGE_AMPLITUDES) \
	    --output $(LEAKAGE_RECORD) --command "$(LEAKAGE_MAKE)" \
	    --note "The runs were made by $$command, with the five leaves extracted and the 30 dB code. Each run holds a 2 mVpp and a full-scale 1 MHz beat beside a 5 kHz leakage tone that starts at its peak as the chirp starts, and gives the drop of each beat's gain against the same beat without leakage, the worst over leakage from either peak and over 1-period windows that start 0, 1, 2, 3 and 4 us after the chirp."

# ------------------------------------------------------------------------------
# Chirp records of the model, recorded in doc/records.md
# ------------------------------------------------------------------------------

RECORDS       := $(BUILD)/records
RECORD_CORNER ?= tt
RECORD_PARAMS := $(RECORDS)/signoff/spec/model/$(RECORD_CORNER)/params/model_params.txt
RECORD_SIGNAL := +beat_hz=1.3333333e6 +beat_vpp=10e-3 +leakage_hz=5e3 +model_seed=1

.PHONY: records
records: all venv
	@rm -rf $(RECORDS) && mkdir -p $(RECORDS)
	signoff sim $(CONFIG) model --corner $(RECORD_CORNER) --samples 0 --out $(RECORDS)/signoff
	@test -s $(RECORD_PARAMS) || { echo "no model parameters in $(RECORD_PARAMS)"; exit 1; }
	iverilog -g2012 -o $(RECORDS)/records.vvp model/records_tb.sv model/bosbeatamp_model.sv $(RTL)
	cd $(RECORDS) && vvp -n records.vvp +model_params=$(abspath $(RECORD_PARAMS)) $(RECORD_SIGNAL) \
	    +wave=chirp.txt +leakage_vpp=40e-3 +chirps=1 +chirp_ns=50000 > chirp.log
	cd $(RECORDS) && vvp -n records.vvp +model_params=$(abspath $(RECORD_PARAMS)) $(RECORD_SIGNAL) \
	    +wave=clean.txt +leakage_vpp=0 +chirps=1 +chirp_ns=50000 > clean.log
	sed 's/^\(input_noise_[0-9]*\) *=.*/\1 = 0/' $(RECORD_PARAMS) > $(RECORDS)/quiet_params.txt
	cd $(RECORDS) && vvp -n records.vvp +model_params=quiet_params.txt $(RECORD_SIGNAL) \
	    +wave=quiet.txt +leakage_vpp=40e-3 +chirps=1 +chirp_ns=50000 > quiet.log
	cd $(RECORDS) && vvp -n records.vvp +model_params=$(abspath $(RECORD_PARAMS)) $(RECORD_SIGNAL) \
	    +wave=train.txt +leakage_vpp=40e-3 +chirps=4 +chirp_ns=30000 +gap_ns=20000 > train.log
	python3 model/records.py --chirp $(RECORDS)/chirp.txt --clean $(RECORDS)/clean.txt \
	    --quiet $(RECORDS)/quiet.txt --train $(RECORDS)/train.txt \
	    --params $(RECORD_PARAMS) --output doc/records.md --spectrum $(RECORDS)/spectrum.txt \
	    --corner $(RECORD_CORNER) --command "make records" \
	    --params-command "signoff sim $(CONFIG) model --corner $(RECORD_CORNER) --samples 0" \
	    --beat-hz 1.3333333e6 --beat-vpp 10e-3 --leakage-hz 5e3 --train-chirp-us 30 --gap-us 20 \
	    --netlists "the extracted layouts of the five leaves"
	@mkdir -p doc/plots
	$(BUILD)/venv/bin/python model/plot_records.py $(RECORDS)/chirp.txt $(RECORDS)/train.txt \
	    $(RECORDS)/spectrum.txt $(RECORD_CORNER) doc/plots

# ------------------------------------------------------------------------------
# Held values against track time, recorded in doc/track_sweep.md
# ------------------------------------------------------------------------------

TRACK_SWEEP   := $(BUILD)/track_sweep
TRACK_RECORD  ?= doc/track_sweep.md
TRACK_CORNERS ?= tt,ss_cold,ff_hot
TRACK_TIMES   ?= 12.5,25,50
TRACK_MAKE    := make track-sweep$(if $(filter file,$(origin TRACK_CORNERS)),, TRACK_CORNERS=$(TRACK_CORNERS))$(if $(filter file,$(origin TRACK_TIMES)),, TRACK_TIMES=$(TRACK_TIMES))

.PHONY: track-sweep
# The adc_load bench runs at each corner and track time (ns), JOBS runs at a
# time. The bench has no rows of its own, so the status of signoff sim is only
# printed, and the record marks a run without figures as failed, which then
# fails the target. The log stands beside the --out folder, which signoff
# refuses to share.
track-sweep: all venv
	@rm -rf $(TRACK_SWEEP) $(TRACK_SWEEP).log && mkdir -p $(BUILD); \
	command="signoff sim $(CONFIG) adc_load --corner $(TRACK_CORNERS) --samples 0 --at track_ns=$(TRACK_TIMES) -j $(JOBS) --out $(TRACK_SWEEP)"; \
	echo "$$command"; $$command > $(TRACK_SWEEP).log 2>&1; echo "  exit $$?, see $(TRACK_SWEEP).log"; \
	python3 scripts/track_sweep.py $(TRACK_SWEEP) --corners $(TRACK_CORNERS) --tracks $(TRACK_TIMES) \
	    --output $(TRACK_RECORD) --csv $(TRACK_SWEEP).csv --command "$(TRACK_MAKE)" \
	    --note "The runs were made by $$command, with the five leaves extracted, the 30 dB code and 1.0 Vpp differential output at 1 MHz. The ADC of the bench holds 2 pF a side through a 100 ohm switch and returns it to vdd/2 in a cut-off phase of 25 ns, so the clock period is the track time and 25 ns. Each figure is fitted to the differential values held where the track switch opens, from 6 to 9 us, and the gain is taken against the macro's differential input. The source is scaled by a 1 MHz .ac in which the ADC's mean load stands beside its tracking capacitors, which puts the held values near 1.02 Vpp." \
	    && $(BUILD)/venv/bin/python scripts/plot_results.py track $(TRACK_SWEEP).csv doc/plots/track_sweep.png
