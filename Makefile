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

.PHONY: all netlists layouts images crossings false-wakeups packet check test clean flow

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

# TRIM REGISTER NETLISTS
# The register is mapped onto the kit's typical Liberty, and its SPICE places the kit's
# transistor-level cells for the idle bench. Yosys gets TMPDIR=/tmp because abc hangs with a long one.
.PHONY: logic-netlist
logic-netlist: build/logic/arcwake_trim.v build/logic/arcwake_trim.spice

build/logic/arcwake_trim.v: rtl/arcwake_trim.sv flow/synth.tcl
	@mkdir -p build/logic
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth.tcl > /dev/null \
	  || { tail -20 build/logic/synth.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

build/logic/arcwake_trim.spice: build/logic/arcwake_trim.v flow/netlist_spice.py
	python3 flow/netlist_spice.py $< $@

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

# NODESETS
# The operating_point bench at the three corners of distinct supply, then benches/nodesets.py
# fits the settled node voltages into benches/nodesets*.spice, which the benches include so that
# ngspice finds the operating point by plain Newton steps. Remade whenever a cell changes.
NODESET_RUNS := $(foreach corner,tt slow fast,build/records/operating_point.$(corner)/spec/operating_point/$(corner)/operating_point.raw)

.PHONY: nodesets
nodesets: netlists layouts
	rm -rf build/records/operating_point.*
	$(call run_records,records/operating_point.toml,operating_point,tt slow fast)
	python3 benches/nodesets.py $(NODESET_RUNS) --folder benches \
	  --netlists benches/operating_point.sp spice/arcwake_afe.spice spice/arcwake_comparator.spice $(NETLISTS)

# TEMPERATURE COEFFICIENT RECORD
# The idle, bias, loop and delay benches at slow and fast on copies of the cell netlists whose
# res_xhigh_po lengths carry the kit's coefficient at the corner's temperature, and again on the
# netlists as drawn, two at a time; doc/tempco_table.py then prints the table of doc/tempco.md
# (records/tempco.toml).
TEMPCO_BENCHES := idle bias loop delay
TEMPCO_CORNERS := slow fast

.PHONY: tempco
tempco: netlists logic-netlist
	rm -rf build/tempco build/records/tempco.* build/records/no_tempco.*
	python3 flow/tempco_netlists.py --out build/tempco $(TEMPCO_CORNERS:%=--corner %) $(NETLISTS)
	@mkdir -p build/records
	@for bench in $(TEMPCO_BENCHES); do for corner in $(TEMPCO_CORNERS); do \
	  echo "tempco $$bench $$corner build/tempco/$$corner"; echo "no_tempco $$bench $$corner build/xschem"; \
	done; done | xargs -P 2 -L 1 sh -c 'signoff sim records/tempco.toml $$1 --corner $$2 -D netlists=$$3 \
	  --out build/records/$$0.$$1.$$2 > build/records/$$0.$$1.$$2.log 2>&1; echo "$$0 $$1 $$2: exit $$?"'
	git log -1 --format='commit %h' > build/records/tempco.run
	python3 doc/tempco_table.py --records build/records --tempco build/tempco

# MODEL RECORDS
# The long records on the real-number model at tt, run in Icarus by benches/model_records.py
# (doc/model-records.md). The model and noise benches run first, side by side, where their
# folders in build/records are missing.
MODEL_RUN := build/records/model.tt
NOISE_RUN := build/records/noise.tt

.PHONY: model-records
model-records: netlists layouts
	@mkdir -p build/records
	@for bench in model noise; do \
	  [ -d build/records/$$bench.tt ] || ( signoff sim $(CONFIG) $$bench --corner tt --out build/records/$$bench.tt \
	    > build/records/$$bench.tt.log 2>&1; echo "$$bench tt: exit $$?"; \
	    grep -E "^row .*(missed|not measured)" build/records/$$bench.tt.log; true ) & \
	done; wait
	python3 benches/model_records.py --model $(MODEL_RUN)/spec/model/tt --noise $(NOISE_RUN)/spec/noise/tt \
	  --out build/records/model_records.tt

# CURVES
# The step bench over the carrier amplitude at the three corners, outside CI, for doc/plots.py.
# signoff sim exits non-zero here because the small amplitudes miss the 3 mV row, so each
# point is checked for its figure in values.csv instead of the exit status.
CURVE_AMPLITUDES := 1m,1.5m,2m,3m,5m,7m,10m,15m,20m
CURVE_CORNERS := tt,slow,fast
CURVE_JOBS ?= 3

.PHONY: curves
curves: netlists layouts
	@mkdir -p build
	signoff sim -j $(CURVE_JOBS) $(CONFIG) step --corner $(CURVE_CORNERS) --at amp=$(CURVE_AMPLITUDES) \
	  --out build/curves > build/curves.log 2>&1; grep -E '^(step|row) ' build/curves.log; true
	@missing=0; for corner in $$(echo $(CURVE_CORNERS) | tr , ' '); do \
	  for amplitude in $$(echo $(CURVE_AMPLITUDES) | tr , ' '); do \
	    grep -q "^rect_step,$$corner amp=$$amplitude," build/curves/spec/values.csv 2>/dev/null \
	      || { echo "no step figure at $$corner amp=$$amplitude (build/curves.log)"; missing=1; }; \
	  done; done; exit $$missing

# PLOTS
# doc/plots.py draws doc/img from a signoff run (RUNS=folder), build/curves and build/records.
# matplotlib is pinned so that the committed PNGs come out alike when they are remade.
RUNS ?= build/signoff/arcwake

.PHONY: plots
plots: build/venv/installed
	build/venv/bin/python doc/plots.py --runs $(RUNS) --curves build/curves --records build/records \
	  --out doc/img $(if $(PLOT),--only $(PLOT))

build/venv/installed:
	rm -rf build/venv
	python3 -m venv build/venv
	build/venv/bin/pip install matplotlib==3.11.2
	touch $@

# MAIN JOB
packet: netlists layouts
	signoff sim $(CONFIG) packet --corner tt
	@grep -E '^bits (sent|received)' $(PACKET_LOG) || { echo "packet bench printed no bits"; exit 1; }

# TRIM REGISTER FLOW
# The kit's OpenROAD flow from RTL to a routed layout, then the slack at both Liberty corners
# and the router's violations.
flow:
	sh flow/run.sh build/flow

# SIGN-OFF
# Every configuration in signoff/ runs into its own log, and the logs are printed in turn; a
# configuration that ends in SIGNOFF FAIL or ERROR fails the target. signoff runs as many
# simulations at once as it is given cores (-j), so the cores are shared out and never promised
# twice: a run that waits for a busy core comes nearer its time-out. With at least two cores more
# than there are configurations, the main one (arcwake) takes all but one core for each other
# configuration, and those run beside it on one core each. With fewer, they run one after another
# on every core.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/arcwake.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
CORES := $(shell nproc)
BESIDE := $(shell [ $(CORES) -ge $$(( $(words $(CONFIGS)) + 2 )) ] && echo yes)

check: netlists layouts logic-netlist test
	@mkdir -p build/check
	@run() { name=$$(basename $$1 .toml); \
	  signoff run -j $$2 $$1 > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; }; \
	if [ "$(BESIDE)" = yes ]; then \
	  echo "signoff: $(CORES) cores, $(MAIN_CONFIG) on $$(( $(CORES) - $(words $(BLOCK_CONFIGS)) )) and each other configuration on 1 beside it"; \
	  run $(MAIN_CONFIG) $$(( $(CORES) - $(words $(BLOCK_CONFIGS)) )) & \
	  for config in $(BLOCK_CONFIGS); do run $$config 1 & done; wait; \
	else \
	  echo "signoff: $(CORES) cores, the configurations one after another on all of them"; \
	  for config in $(CONFIGS); do run $$config $(CORES); done; \
	fi
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "== signoff run $$config"; cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: netlists
	python3 -m unittest discover -s tests -p 'test_*.py' -v

clean:
	rm -rf build
