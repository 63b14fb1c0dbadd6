# LF wake-up receiver build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
JOBS ?= $(shell nproc)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists logic schematics decode crossings test unit clean

all: netlists logic

netlists: $(NETLISTS)

# bias and comparator schematics are typed out by scripts
schematics:
	python3 tools/schematic/gen_bias.py xschem/bias.sch
	python3 tools/schematic/gen_cmp.py xschem/comparator.sch

logic: build/rtl/lfwake_cal.vvp

build/rtl/lfwake_cal.vvp: rtl/lfwake_cal.sv rtl/lfwake_cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s lfwake_cal_cosim $^

# main job: the burst at the typical corner
decode: all
	signoff sim signoff/lfwake.toml decode --corner tt
	@cat build/signoff/lfwake.sim.decode/spec/decode/tt/post.log

# each block's shortest bench and the decode deck at the crossings of the specification's
# ranges, outside CI; the passives' crossings need corners of their own, so a throw-away
# configuration adds them
CROSSINGS := build/signoff/crossings
CROSSING_BENCHES := bias_startup gain squarer comparator decode
CROSSING_CONFIG := signoff/dev_crossings.toml
CROSSING_SIM = signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) -j 3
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

# every configuration, then the project's own tests, then what is still open
test: all
	@status=0; \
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
