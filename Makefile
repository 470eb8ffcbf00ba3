PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := arcwake_bias arcwake_detector arcwake_comp_pair arcwake_comp_stage arcwake_ladder
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := arcwake_detector arcwake_comp_pair
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CONFIG := signoff/arcwake.toml
PACKET_LOG := build/signoff/arcwake.sim.packet/spec/packet/tt/post.log

.PHONY: all netlists layouts images crossings false-wakeups packet check test clean

all: packet

netlists: $(NETLISTS)

# LEAF NETLISTS
# xschem writes the top cell's .subckt and .ends as comments, so they are opened up here.
# Each run gets a HOME of its own and an in-memory undo, because runs that start together
# otherwise exit without a netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/home.$*/.xschem
	HOME=$(abspath build/xschem/home.$*) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath build/xschem) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# LAYOUTS
# Each script draws its cell in Magic and writes CELL.gds into the folder that it runs in.
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@"; tail -20 build/layout/$*.log; exit 1; }

# LAYOUT IMAGES
# The committed PNGs in doc/img are made here from the built layouts.
LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
images: $(DRAWN:%=doc/img/%.png)

doc/img/%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ $(LYP)

# RECORDS
# Runs too long or too many for CI, each bench at each named corner of a configuration outside
# signoff/, three at a time. The logs in build/records are summarised in doc/crossings.md and
# doc/false-wakeups.md.
define run_records
	@mkdir -p build/records
	@for bench in $(2); do for corner in $(3); do echo "$$bench $$corner"; done; done | \
	  xargs -P 3 -L 1 sh -c 'signoff sim $(1) $$0 --corner $$1 --out build/records/$$0.$$1 \
	    > build/records/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"; \
	    grep -E "^row .*(missed|not measured)" build/records/$$0.$$1.log; true'
endef

crossings: netlists layouts
	$(call run_records,records/crossings.toml,bias loop delay trim,\
	  slow_cold_typical_passives fast_hot_low_supply slow_low_passives fast_high_passives)

false-wakeups: netlists layouts
	$(call run_records,records/false_wakeups.toml,noise,tt_code31 tt_code30 tt_code29 tt_code28)

# MAIN JOB
packet: netlists layouts
	signoff sim $(CONFIG) packet --corner tt
	@grep -E '^bits (sent|received)' $(PACKET_LOG) || { echo "packet bench printed no bits"; exit 1; }

# SIGN-OFF
# Every configuration in signoff/ runs at once, each into its own log, and the logs are printed
# in turn; a configuration that ends in SIGNOFF FAIL or ERROR fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists layouts test
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "== signoff run $$config"; cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: netlists
	python3 -m unittest discover -s tests -p 'test_*.py' -v

clean:
	rm -rf build
