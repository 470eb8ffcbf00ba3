PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := arcwake_bias arcwake_detector arcwake_comp_pair arcwake_comp_stage arcwake_ladder
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/arcwake.toml
PACKET_LOG := build/signoff/arcwake.sim.packet/spec/packet/tt/post.log

.PHONY: all netlists packet check test clean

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

# MAIN JOB
packet: netlists
	signoff sim $(CONFIG) packet --corner tt
	@grep -E '^bits (sent|received)' $(PACKET_LOG) || { echo "packet bench printed no bits"; exit 1; }

# SIGN-OFF
check: netlists test
	signoff run $(CONFIG)

test: netlists
	python3 -m unittest discover -s tests -p 'test_*.py' -v

clean:
	rm -rf build
