# LF wake-up receiver build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
JOBS ?= $(shell nproc)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists logic logic-bench flow logic-picture layout pictures schematics decode overload crossings datasheet model-records mismatch-corners test unit clean

all: netlists logic layout

netlists: $(NETLISTS)

# bias, comparator and multiplier schematics are typed out by scripts
schematics:
	python3 tools/schematic/gen_bias.py xschem/bias.sch
	python3 tools/schematic/gen_cmp.py xschem/comparator.sch
	python3 tools/schematic/gen_multiplier.py xschem/multiplier.sch

logic: build/rtl/lfwake_cal.vvp

build/rtl/lfwake_cal.vvp: rtl/lfwake_cal.sv rtl/lfwake_cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s lfwake_cal_cosim $^

# the logic's self-checking bench and reset test
logic-bench: logic
	bash tools/logic_bench.sh build/logic

# stock OpenROAD flow on the logic, timing and leakage per Liberty corner
flow:
	bash flow/run.sh

# the routed logic's picture for the datasheet, committed; after make flow
logic-picture:
	$(PYTHON_EXE) tools/layout_png.py build/flow/results/ihp-sg13g2/lfwake_cal/base/6_final.gds \
	  doc/logic_layout.png --width 600 --layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/multiplier.gds

# Magic leaves nSD and EXTBlock off rhigh: added afterwards
build/layout/multiplier.gds: layout/multiplier.tcl layout/rhigh_layers.py
	@mkdir -p $(dir $@)
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/multiplier.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	$(PYTHON_EXE) layout/rhigh_layers.py build/layout/multiplier_magic.gds $@

# the layout's picture for the datasheet, committed
pictures: build/layout/multiplier.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/multiplier_layout.png \
	  --layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# main job: the burst at the typical corner
# the crossing rows run the same deck elsewhere, so the typical point is named in full
decode: all
	signoff sim --out build/decode signoff/lfwake.toml decode --corner tt --at amp=1m --at vdd=1.2 --at temp=27
	@cat build/decode/spec/decode/*/post.log

# input range, outside CI: the burst at 2 to 100 mV peak at the three corners (the crossing rows
# would add their own points, so each corner is named in full, and the mismatch rows their
# samples, so none are run); bit errors are results here, so only a missing table fails the target
OVERLOAD_AMPLITUDES := 2m,3m,10m,30m,100m
overload: all
	-for point in tt:1.2:27 slow:1.08:-40 fast:1.32:105; do \
	  set -- $$(echo $$point | tr : ' '); \
	  signoff sim -j $(JOBS) --out build/overload/$$1 signoff/lfwake.toml decode --corner $$1 \
	    --at amp=$(OVERLOAD_AMPLITUDES) --at vdd=$$2 --at temp=$$3 --samples 0; \
	done
	@cat build/overload/*/spec/table.md

# every row's shortest bench at the crossings of the specification's ranges, outside CI, without
# mismatch samples; the passives' crossings need corners of their own, so a throw-away
# configuration adds them
CROSSINGS := build/signoff/crossings
CROSSING_BENCHES := bias_startup gain squarer comparator supply powerdown ready quiet threshold \
  uncalibrated decode brownout ramp_threshold
CROSSING_CONFIG := signoff/dev_crossings.toml
CROSSING_SIM = signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --samples 0 -j 3
crossings: all
	cp signoff/lfwake.toml $(CROSSING_CONFIG)
	for corner in tt:tt:1.2:27:wcs tt:tt:1.2:27:bcs slow:ss:1.08:-40:bcs fast:ff:1.32:105:wcs; do \
	  set -- $$(echo $$corner | tr : ' '); \
	  printf '\n[[corner]]\nname = "%s_%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\nhbt = "%s"\n' \
	    $$1 $$5 $$2 $$3 $$4 $$5 $$5 $$5 >> $(CROSSING_CONFIG); \
	done
	-$(CROSSING_SIM) --corner tt_wcs,tt_bcs,slow_bcs,fast_wcs --out $(CROSSINGS)/passives
	-$(CROSSING_SIM) --corner slow --at vdd=1.32 --out $(CROSSINGS)/ss_cold_1v32
	-$(CROSSING_SIM) --corner slow --at temp=105 --out $(CROSSINGS)/ss_hot_1v08
	-$(CROSSING_SIM) --corner fast --at vdd=1.08 --out $(CROSSINGS)/ff_hot_1v08
	-$(CROSSING_SIM) --corner fast --at temp=-40 --out $(CROSSINGS)/ff_cold_1v32
	-@cat $(CROSSINGS)/*/spec/table.md

# the datasheet's tables and plots from a finished run, outside CI (the plots need matplotlib):
# make datasheet RUN=build/signoff/lfwake LABEL="clean-clone run of commit abc1234"
RUN ?= build/signoff/lfwake
MULTIPLIER_RUN ?= $(dir $(RUN:/=))multiplier
# with OVERLOAD="build/overload/tt build/overload/slow build/overload/fast" and OVERLOAD_LABEL,
# the edges table adds make overload's amplitudes
OVERLOAD ?=
datasheet:
	@test -n "$(LABEL)" || { echo 'datasheet: name the run with LABEL="..."'; exit 1; }
	python3 tools/datasheet.py $(RUN) --multiplier $(MULTIPLIER_RUN) --label "$(LABEL)" \
	  $(if $(OVERLOAD),--overload $(OVERLOAD) --overload-label "$(OVERLOAD_LABEL)") \
	  --tables doc/datasheet_tables.rst --plots doc

# model records, outside CI (doc/model.rst): block runs at the three corners, at typical at both
# ends of the temperature range and in ten mismatch samples at typical, then the long records
RECORDS := build/records
RECORD_BLOCKS = $(RECORDS)/$(1)/spec/ber/$(2)/blocks.json
MISMATCH_BLOCKS = $(RECORDS)/mismatch/spec/ber/*_sample_*/blocks.json
model-records: all
	-signoff sim -j 3 --out $(RECORDS)/typical signoff/lfwake.toml ber --corner tt --at temp=-40,27,105
	-signoff sim --out $(RECORDS)/slow signoff/lfwake.toml ber --corner slow --at temp=-40
	-signoff sim --out $(RECORDS)/fast signoff/lfwake.toml ber --corner fast --at temp=105
	-signoff sim -j 3 --out $(RECORDS)/mismatch signoff/lfwake.toml ber --corner tt --at temp=27 --samples 10
	python3 model/records.py offsets $(call RECORD_BLOCKS,typical,tt_temp_27.0) \
	  --samples $(MISMATCH_BLOCKS) | tee $(RECORDS)/offsets.txt
	python3 model/records.py frozen $(call RECORD_BLOCKS,typical,tt_temp_-40.0) \
	  $(call RECORD_BLOCKS,typical,tt_temp_105.0) --samples $(MISMATCH_BLOCKS) | tee $(RECORDS)/frozen.txt
	python3 model/records.py range $(call RECORD_BLOCKS,typical,tt_temp_27.0) \
	  $(call RECORD_BLOCKS,slow,slow_temp_-40.0) $(call RECORD_BLOCKS,fast,fast_temp_105.0) | tee $(RECORDS)/range.txt
	python3 model/records.py ber $(call RECORD_BLOCKS,typical,tt_temp_105.0) \
	  --amplitudes-mv 0.6 0.7 0.72 0.75 0.8 1.0 | tee $(RECORDS)/ber.txt

# trim range at the extremes, outside CI: the threshold deck on mismatch samples at slow and at
# fast, their codes and thresholds, and the model's 1,000-draw offset record from the block decks'
# samples at each corner, which gives the trim range in sigma
CORNER_SAMPLES ?= 20
MISMATCH_CORNERS := build/mismatch_corners
mismatch-corners: all
	-signoff sim -j 3 --out $(MISMATCH_CORNERS)/threshold_slow signoff/lfwake.toml threshold --corner slow \
	  --samples $(CORNER_SAMPLES)
	-signoff sim -j 3 --out $(MISMATCH_CORNERS)/threshold_fast signoff/lfwake.toml threshold --corner fast \
	  --samples $(CORNER_SAMPLES)
	-signoff sim -j 3 --out $(MISMATCH_CORNERS)/blocks_slow signoff/lfwake.toml ber --corner slow --at temp=-40 --samples 10
	-signoff sim -j 3 --out $(MISMATCH_CORNERS)/blocks_fast signoff/lfwake.toml ber --corner fast --at temp=105 --samples 10
	-signoff sim -j 3 --out $(MISMATCH_CORNERS)/blocks_typical signoff/lfwake.toml ber --corner tt --at temp=27 --samples 10
	status=0; for corner in typical:tt_temp_27.0 slow:slow_temp_-40.0 fast:fast_temp_105.0; do \
	  set -- $$(echo $$corner | tr : ' '); \
	  python3 model/records.py offsets $(MISMATCH_CORNERS)/blocks_$$1/spec/ber/$$2/blocks.json \
	    --samples $(MISMATCH_CORNERS)/blocks_$$1/spec/ber/$$2_sample_*/blocks.json || status=1; \
	done > $(MISMATCH_CORNERS)/offsets.txt; cat $(MISMATCH_CORNERS)/offsets.txt; \
	python3 model/records.py chain $(MISMATCH_CORNERS)/threshold_slow $(MISMATCH_CORNERS)/threshold_fast \
	  > $(MISMATCH_CORNERS)/thresholds.txt || status=1; cat $(MISMATCH_CORNERS)/thresholds.txt; exit $$status

# the drawn layout's own rules, every configuration, the project's own tests, then what is still open
test: all
	@status=0; \
	$(PYTHON_EXE) tools/layout_rules.py build/layout/multiplier.gds || status=1; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/dev_*.toml) continue;; esac; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	python3 -m pytest -q tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

unit:
	python3 -m pytest -q tests

# xschem needs a ~/.xschem folder and in-memory undo when several run at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q 'IS MISSING' $@ && { echo "missing symbol in $<"; rm -f $@; exit 1; } || true

clean:
	rm -rf build
