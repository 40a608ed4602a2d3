PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LOGIC := build/rtl/bgr_cal

LOGIC_NETLIST := build/rtl/bgr_cal.synth.v

# drawn blocks, one klayout.db script each
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/bgr_core.py layout/ota_pair.py layout/trim_dac.py)))
LAYOUTS := $(patsubst %,build/gds/%.gds,$(LAYOUT_CELLS))
PICTURES := $(patsubst %,doc/%.png,$(LAYOUT_CELLS))

.PHONY: all logic logic-bench synth layout extracted pictures netlists check-netlists flow unit own-rules powerup tc powerup-slow powerup-avdd-late crossings late-supplies mismatch64 model-records plots test clean

all: logic synth check-netlists layout

logic: $(LOGIC)

$(LOGIC): rtl/bgr_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

synth: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): rtl/bgr_cal.sv
	mkdir -p $(dir $@)
	yosys -q -p "read_slang $<; synth -top bgr_cal; write_verilog -noattr $@"

# logic bench and reset test, logs in build/logic
logic-bench:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

layout: $(LAYOUTS)

# each script gets a temporary folder of its own: the kit's PyCell library writes and deletes a file
# of a fixed name in the temporary folder, and two scripts at once (the fault builds) raced on it
build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) $< $@; status=$$?; rm -rf $$tmp; exit $$status

# the drawn blocks reduced for the whole-circuit benches: Magic's extraction through signoff extract,
# then layout/reduce.py (shorted dummies out, fingers merged, selft=0); signoff/bgr.toml does not use
# them yet (signoff/pending, layout)
EXTRACTED := $(patsubst %,build/extracted/%_sim.spice,$(LAYOUT_CELLS))

extracted: $(EXTRACTED)

build/extracted/%_sim.spice: build/gds/%.gds layout/reduce.py spice/%.spice
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

# one small picture of each drawn block for the documents
pictures: $(PICTURES)

doc/%.png: build/gds/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

# the core netlist is typed out by its generator and must match it
check-netlists:
	$(PYTHON) spice/gen_bgr_core.py | cmp - spice/bgr_core.spice

netlists:
	$(PYTHON) spice/gen_bgr_core.py > spice/bgr_core.spice

# the stock OpenROAD flow of the logic, then STA at the slow and fast corners
flow:
	bash flow/run_flow.sh build/flow

unit:
	$(PYTHON) -m unittest discover -s tests -v

# LU.b and wide-metal spacing, measured apart from the kit's deck
own-rules: $(LAYOUTS)
ifeq ($(strip $(LAYOUTS)),)
	@echo "own-rules: no drawn layouts yet, so there is nothing to check"
else
	$(PYTHON) checks/own_rules.py $(LAYOUTS)
endif

powerup: logic
	$(SIGNOFF) sim signoff/bgr.toml powerup --corner tt --samples 0

tc: logic
	$(SIGNOFF) sim signoff/bgr.toml tc --corner tt --samples 0

# both rails on 1 ms ramps, slow and cold silicon at the high supply and the low logic supply
powerup-slow: logic
	$(SIGNOFF) sim signoff/bgr.toml powerup_slow --corner ss_cold --at vdd=3.6 --samples 0

# dvdd and the clock up first, avdd on a 1 ms ramp
powerup-avdd-late: logic
	$(SIGNOFF) sim signoff/bgr.toml powerup_slow --corner tt --at tdvdd=1u --samples 0

# long runs outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot,ff_cold,ss_passives_bcs,ff_passives_wcs
BLOCK_BENCHES := core bias opamp_loop opamp_dac dac calsw latch lvl startup

crossings: logic
	$(SIGNOFF) sim longruns/extra.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/longruns/crossings

late-supplies: logic
	$(SIGNOFF) sim longruns/extra.toml powerup_late_dvdd powerup_late_clock --corner tt --samples 0 --out build/longruns/late

mismatch64: logic
	$(SIGNOFF) sim signoff/bgr.toml powerup --corner tt --samples 64 --at temp=27 --out build/longruns/mismatch64

# every code and offsets 10 uV apart over the DAC's range, through the model with the parameters of its bench at tt
model-records:
	$(SIGNOFF) sim signoff/bgr.toml model --corner tt --out build/longruns/model
	$(PYTHON) benches/model_records.py build/longruns/model/spec/model/tt 3.3 18e-3 10e-6

# the datasheet's plots: doc/plots.py makes its short runs in build/plots and reads make mismatch64
plots: logic
	$(PYTHON) doc/plots.py

# The configurations run side by side. Those of the drawn blocks are short and use few cores at a time,
# and run after signoff/bgr.toml they added about six minutes. Each one's output is printed when all end.
test: all unit own-rules
	@status=0; mkdir -p build/test; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/test/$$name.status; \
	  echo "== signoff run $$config started"; \
	  ( $(SIGNOFF) run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	  rc=$$(cat build/test/$$name.status 2>/dev/null || echo unknown); \
	  [ "$$rc" = 0 ] || { echo "== signoff run $$config exited with status $$rc"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
