SHELL := /bin/bash
IVERILOG ?= iverilog -g2012
BUILD := build
CONFIG := signoff/rudlow.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_VVP := $(BUILD)/rtl/rudlow_ctrl.vvp
LOOP_VVP := $(BUILD)/tb/loop_cosim.vvp
CTRL_TB_VVP := $(BUILD)/tb/rudlow_ctrl_tb.vvp
MARGIN_VVP := $(BUILD)/model/rudlow_margin.vvp
RETENTION_TB_VVP := $(BUILD)/model/retention_tb.vvp
CORE_GDS := $(BUILD)/gds/rudlow_canary_core.gds
CORE_LVS := $(BUILD)/lvs/rudlow_canary_core.spice
PYTHON_EXE ?= python3

.PHONY: all loop crossed check tests signoff clean

all: $(RTL_VVP) $(LOOP_VVP) $(CTRL_TB_VVP) $(MARGIN_VVP) $(RETENTION_TB_VVP) $(CORE_GDS) $(CORE_LVS) spice/rudlow_array.spice benches/array_power_up.spice

$(RTL_VVP): rtl/rudlow_ctrl_cosim.sv rtl/rudlow_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(LOOP_VVP): tb/loop_cosim.sv tb/loop_sequencer.sv rtl/rudlow_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(CTRL_TB_VVP): rtl/rudlow_ctrl.sv tb/rudlow_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(MARGIN_VVP): model/rudlow_retention.sv model/rudlow_margin.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(RETENTION_TB_VVP): model/rudlow_retention.sv tests/model/retention_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# klayout.db is in the interpreter that $(PYTHON_EXE) names
$(CORE_GDS): layout/rudlow_canary_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

$(CORE_LVS): layout/lvs_netlist.py spice/rudlow_canary_core.spice spice/rudlow_canary.spice spice/rudlow_ladder.spice
	@mkdir -p $(@D)
	python3 $< $@

spice/rudlow_array.spice: spice/make_array.py
	python3 $< > $@

benches/array_power_up.spice: spice/make_array.py
	python3 $< --power-up > $@

# both patterns at the typical corner, nominal devices
loop: all
	signoff sim $(CONFIG) loop --corner tt --samples 0

# each block's short benches and the loop at the crossed corners, outside CI; every line runs,
# and the target fails if any of them missed a row, as the listed misses do
CROSSED := ff_hot_low,sf_cold_low,sf_cold_high,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_low,ff_hot_res_high,ss_cold_res_low
crossed: all
	status=0; \
	signoff sim benches/crossed.toml stability startup canary_sweep --corner $(CROSSED) --out build/crossed/blocks || status=1; \
	signoff sim benches/crossed.toml detector --corner $(CROSSED),ff_hot_low_050,ff_hot_res_high_050 --out build/crossed/detector || status=1; \
	signoff sim benches/crossed.toml margin --corner $(CROSSED) --samples 2 --out build/crossed/margin || status=1; \
	signoff sim benches/crossed_core.toml release --corner $(CROSSED) --out build/crossed/release || status=1; \
	signoff sim benches/crossed.toml loop --corner $(CROSSED) --at pattern=0 --out build/crossed/loop || status=1; \
	exit $$status

tests: all
	python3 -m pytest -q tests

# every configuration runs whole, and the target fails if any of them failed
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: tests signoff

clean:
	rm -rf $(BUILD) spec
