export PDK_ROOT ?= /opt/pdk
# the machine's environment names another kit, so this one is forced
override PDK := ihp-sg13g2
export PDK
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CORNER ?= tt
RATE ?= 40

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CORE_PARTS := spice/core.spice spice/ring.spice spice/line.spice build/xschem/delaycell.spice build/xschem/tuning.spice

.PHONY: all netlist check test sim cal system clean
.DELETE_ON_ERROR:

all: netlist

netlist: $(LEAF_NETLISTS) build/spice/core.spice

# xschem wants a writable home with its own folder, and separate undo buffers when runs overlap
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@test -s $@ && echo >> $@
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing"; rm -f $@; exit 1; fi

# the drawn core and everything below it, as one schematic view
build/spice/core.spice: $(CORE_PARTS)
	@mkdir -p $(@D)
	cat $^ > $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: build/rtl/sar_tb
	$(PYTHON) -m pytest -q tests
	vvp -n build/rtl/sar_tb | tee build/rtl/sar_tb.log
	grep -q '^failures = 0$$' build/rtl/sar_tb.log

build/rtl/sar_tb: rtl/qshift_sar.sv tests/rtl/sar_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

check: netlist test
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# main job: PRBS through the demodulator at one corner and rate
# prbs10 and cal are too long for CI, so they sit in their own configuration
SIM_CONFIG = $(if $(filter 40,$(RATE)),signoff/qshift.toml,benches/long.toml)
SIM_NAME = $(if $(filter 40,$(RATE)),qshift,qshift_long)

sim: netlist
	signoff sim $(SIM_CONFIG) prbs$(RATE) --corner $(CORNER)
	$(PYTHON) benches/eye.py build/signoff/$(SIM_NAME).sim.prbs$(RATE)/spec/prbs$(RATE) doc/eye_prbs$(RATE)_$(CORNER).png

cal: netlist
	signoff sim benches/long.toml cal --corner $(CORNER) --samples 0

# whole sequence from enable, too long for CI; its result is recorded in the README
# OPTIONS sets the run's integration, for example OPTIONS="method=trap reltol=1e-3"
system: netlist
	$(PYTHON) benches/system.py --corner $(CORNER) $(if $(OPTIONS),--options "$(OPTIONS)")
