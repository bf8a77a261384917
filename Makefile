# laith-residue: 10-bit SAR ADC hard macro, IHP SG13G2.
#   make            the main job: the sequencer RTL, then one whole-ADC run at
#                   typical (adc_dc through signoff sim), printing its codes
#   make test       the measurement code's tests
#   make signoff    the whole sign-off (what CI runs: every configuration in signoff/)
#   make gds        the drawn blocks' layouts (layout/CELL.py -> build/gds/CELL.gds)
#   make pngs       their pictures in docs/ (tools/layout_png.py)
#   make BENCH      one bench at typical (CORNER=... for another corner)
#   make logic      the sequencer's self-checking bench around the model, in Icarus (bench logic)
#   make crossings  each block's shortest bench at the crossings of the ranges
#   make flow       the sequencer through the stock OpenROAD flow (bench flow: violations, slack, power)
SHELL := /bin/bash
CONFIG ?= signoff/adc.toml
CORNER ?= tt_27C_1v20
JOBS ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUTS := dac switches opamp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := adc_dc adc_trim osr_carry integ_step bit_cycle \
           opamp_ac opamp_ug bias_start vth_l switch_ron switch_stress \
           cmp_delay cmp_noise cmp_offset cmp_offset_src trim_steps noise_table model

.PHONY: all rtl logic gds netlists pngs test signoff crossings adc_osr flow clean $(BENCHES)

all: rtl gds netlists
	signoff sim $(CONFIG) adc_dc --corner $(CORNER) --out build/sim/adc_dc -j 1

rtl: build/rtl/sar_seq.vvp

build/rtl/sar_seq.vvp: rtl/sar_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# The sequencer's self-checking bench and reset test around the model (tests/logic/sar_seq_tb.sv,
# tools/logic_bench.py); the sign-off runs the same command as bench logic.
logic:
	python3 -m tools.logic_bench

gds: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py analog/%.spice
	$(PYTHON_EXE) $<

# The op-amp's and the switches' extracted netlists with their parallel fingers merged (the op-amp's 217
# fingers as 14 MOS), which the whole-converter benches simulate (signoff/parts/*.toml, extracted): Magic's
# own netlist from signoff extract, then tools/merge_fingers.py.
MERGED := opamp switches
netlists: $(MERGED:%=build/netlists/%.spice)

build/netlists/%.spice: build/gds/%.gds analog/%.spice signoff/layout_%.toml tools/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/layout_$*.toml $*
	python3 -m tools.merge_fingers build/extracted/$*.spice $@

pngs: gds
	for c in $(LAYOUTS); do python3 -m tools.layout_png build/gds/$$c.gds docs/layout_$$c.png || exit 1; done

test:
	python3 -m pytest -q tests

signoff: rtl gds netlists
	for c in $(CONFIGS); do signoff run $$c -j $(JOBS) || exit 1; done

$(BENCHES): rtl gds netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@ -j 1

# The sequencer through the stock OpenROAD flow (flow/, signoff/parts/flow.toml), in build/sim/flow.
flow:
	signoff sim $(CONFIG) flow --corner $(CORNER) --samples 0 --out build/sim/flow -j 1

# The sixteen-frame run of MODE = 1 at typical, outside CI (extra/osr16.toml, about 40 minutes):
# the mean step of eight codes for a 0.5 LSB step of the input.
adc_osr: rtl
	signoff sim extra/osr16.toml adc_osr --corner tt_27C_1v20 --out build/sim/adc_osr -j 1

# The crossings that the ranges allow, outside CI (extra/crossings.toml):
# slow and cold at 1.32 V, fast and hot at 1.08 V, and passives against
# transistors. The locked slow-cold corner ss_m40C_1v08 runs in CI.
CROSS_BENCHES := opamp_ac opamp_ug bias_start switch_ron switch_stress cmp_delay trim_steps integ_step bit_cycle
CROSS_CORNERS := ss_m40C_1v32,ff_85C_1v08,ss_m40C_1v08_pbcs,ff_85C_1v32_pwcs
crossings: rtl
	signoff sim extra/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 --out build/crossings -j $(JOBS)

clean:
	rm -rf build
