PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LOGIC := build/rtl/bgr_cal

LOGIC_NETLIST := build/rtl/bgr_cal.synth.v

.PHONY: all logic synth netlists check-netlists unit powerup tc test clean

all: logic synth check-netlists

logic: $(LOGIC)

$(LOGIC): rtl/bgr_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

synth: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): rtl/bgr_cal.sv
	mkdir -p $(dir $@)
	yosys -q -p "read_slang $<; synth -top bgr_cal; write_verilog -noattr $@"

# the core netlist is typed out by its generator and must match it
check-netlists:
	$(PYTHON) spice/gen_bgr_core.py | cmp - spice/bgr_core.spice

netlists:
	$(PYTHON) spice/gen_bgr_core.py > spice/bgr_core.spice

unit:
	$(PYTHON) -m unittest discover -s tests -v

powerup: logic
	$(SIGNOFF) sim signoff/bgr.toml powerup --corner tt

tc: logic
	$(SIGNOFF) sim signoff/bgr.toml tc --corner tt

test: all unit
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
