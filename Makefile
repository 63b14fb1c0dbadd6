# LF wake-up receiver build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
JOBS ?= $(shell nproc)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists logic schematics decode overload test unit clean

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

# input range, outside CI: the burst at 2 to 100 mV peak at the three corners; bit errors are
# results here, so only a missing table fails the target
OVERLOAD_AMPLITUDES := 2m,3m,10m,30m,100m
overload: all
	-signoff sim -j $(JOBS) --out build/overload signoff/lfwake.toml decode --corner tt,slow,fast \
	  --at amp=$(OVERLOAD_AMPLITUDES)
	@cat build/overload/spec/table.md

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
