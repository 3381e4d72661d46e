# megsense-autotrim build

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/autotrim_cal_cosim.so
DUAL_COSIM_LIB := $(COSIM_DIR)/autotrim_dual_cal_cosim.so
CHANNEL_RTL := rtl/autotrim_cal_channel.sv
RTL := $(CHANNEL_RTL) rtl/autotrim_cal.sv rtl/autotrim_cal_cosim.sv
DUAL_RTL := $(CHANNEL_RTL) rtl/autotrim_dual_cal.sv rtl/autotrim_dual_cal_cosim.sv

SPICEINIT := build/spiceinit/.spiceinit
CONFIG := signoff/autotrim.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LAYOUT := build/layout/frontend.gds
BLOCK_LAYOUTS := build/layout/trim_dac.gds build/layout/bias_mirror.gds build/layout/input_mux.gds
STDCELL_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
LAYOUT_PLOT := doc/plots/blocks_layout.png

MODEL_CORNERS := tt slow_cold fast_hot
MODEL_CURVES := $(foreach corner,$(MODEL_CORNERS),build/model/trip_$(corner).txt)
MODEL_RECORDS := build/model/records

.PHONY: all cosim cosim-smoke layout layout-plot logic flow blocks channel dual crossings test signoff clean \
	slot-delay model-curves model-residual model-dnl-mismatch model-drift model-heating model-linearity plots plots-transistors plots-model

all: cosim $(SPICEINIT) $(LAYOUT) $(BLOCK_LAYOUTS) model-curves

# ngspice start-up file for decks run outside signoff
# It loads the kit's compiled PSP models, which signoff loads for its own runs.
$(SPICEINIT):
	mkdir -p $(dir $@)
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set numdgt=10"; \
	  for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done; } > $@

# Cosimulation libraries for d_cosim
# vlnggen names its library after the first source whose name ends in .v, so each
# wrapper is linked in under that name. Verilator reads it as SystemVerilog all the same.
# ngspice exits with 0 even when vlnggen stops early, so the library itself is checked.
# Both libraries share build/cosim, and each rule clears only its own files.
cosim: $(COSIM_LIB) $(DUAL_COSIM_LIB)

# $(call vlnggen,WRAPPER,SOURCES)
define vlnggen
	rm -rf $(COSIM_DIR)/$(1).so $(COSIM_DIR)/$(1).v $(COSIM_DIR)/$(1)_obj_dir $(COSIM_DIR)/$(1).log
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/$(1).sv $(COSIM_DIR)/$(1).v
	cd $(COSIM_DIR) && ngspice -- vlnggen -Wall --top-module $(1) \
		$(addprefix ../../,$(2)) $(1).v < /dev/null > $(1).log 2>&1
	@test -f $(COSIM_DIR)/$(1).so || { tail -n 20 $(COSIM_DIR)/$(1).log; echo "no $(COSIM_DIR)/$(1).so built"; exit 1; }
endef

$(COSIM_LIB): $(RTL)
	$(call vlnggen,autotrim_cal_cosim,$(filter-out %_cosim.sv,$(RTL)))

$(DUAL_COSIM_LIB): $(DUAL_RTL)
	$(call vlnggen,autotrim_dual_cal_cosim,$(filter-out %_cosim.sv,$(DUAL_RTL)))

# Smoke decks, with $ROOT put in as signoff does
cosim-smoke: $(COSIM_LIB) $(DUAL_COSIM_LIB) $(SPICEINIT)
	sed 's|$$ROOT|$(CURDIR)|g' benches/blocks/cosim_smoke.sp > $(COSIM_DIR)/cosim_smoke.sp
	cd $(COSIM_DIR) && SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit \
		ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -E '^(code|cal_us|cal_to_done_ns|decision_after_done|valid_after_done|hold_seen) = [-+.0-9e]+$$' \
		$(COSIM_DIR)/cosim_smoke.log | tee $(COSIM_DIR)/cosim_smoke.figures
	@test $$(wc -l < $(COSIM_DIR)/cosim_smoke.figures) -eq 6
	@for figure in 'code = 19' 'valid_after_done = 1' 'hold_seen = 0'; do \
		grep -qx "$$figure" $(COSIM_DIR)/cosim_smoke.figures || { echo "cosim-smoke: no '$$figure'"; exit 1; }; \
	done
	sed 's|$$ROOT|$(CURDIR)|g' benches/blocks/cosim_dual_smoke.sp > $(COSIM_DIR)/cosim_dual_smoke.sp
	cd $(COSIM_DIR) && SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit \
		ngspice -b cosim_dual_smoke.sp > cosim_dual_smoke.log 2>&1
	@grep -E '^(code_a|code_b|cal_us|slot_b_after_done_us|slot_a_after_done_us|sel_follows_hold|valid_held) = [-+.0-9e]+$$' \
		$(COSIM_DIR)/cosim_dual_smoke.log | tee $(COSIM_DIR)/cosim_dual_smoke.figures
	@test $$(wc -l < $(COSIM_DIR)/cosim_dual_smoke.figures) -eq 7
	@for figure in 'code_a = 19' 'code_b = 41' 'slot_b_after_done_us = 3.2' 'slot_a_after_done_us = 6.4' \
			'sel_follows_hold = 1' 'valid_held = 1'; do \
		grep -qx "$$figure" $(COSIM_DIR)/cosim_dual_smoke.figures || { echo "cosim-smoke: no '$$figure'"; exit 1; }; \
	done

# Drawn analog blocks, each written by its klayout.db script
layout: $(LAYOUT) $(BLOCK_LAYOUTS)

$(LAYOUT): layout/frontend.py layout/draw.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/frontend.py $@

# The DAC's array follows the generator's device list, so a change there redraws it.
build/layout/trim_dac.gds: layout/trim_dac.py cells/trim_dac.py layout/draw.py $(STDCELL_GDS)
	mkdir -p $(dir $@)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/trim_dac.py $@

build/layout/bias_mirror.gds: layout/bias_mirror.py layout/draw.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/bias_mirror.py $@

# The kit's inverter is placed from its library GDS, never copied.
build/layout/input_mux.gds: layout/input_mux.py layout/draw.py $(STDCELL_GDS)
	mkdir -p $(dir $@)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/input_mux.py $@

# Picture of the drawn blocks for the documents
layout-plot: $(LAYOUT) $(BLOCK_LAYOUTS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_PLOT) $(LAYOUT) $(BLOCK_LAYOUTS)

# Logic benches
logic: model-curves
	@benches/logic/run_logic.sh

# Stock OpenROAD flow on the calibration logic, from scratch in build/flow
flow:
	@flow/run.sh

# Whole channel at typical: code, trip error and calibration time
channel: all build/requirements.stamp
	signoff sim $(CONFIG) channel --corner tt --samples 0 | tee build/channel.log
	@grep -E "^channel tt:" build/channel.log

# Two-channel macro at typical: both codes, trip errors and supply current
dual: all build/requirements.stamp
	signoff sim $(CONFIG) dual --corner tt --samples 0 | tee build/dual.log
	@grep -E "^dual tt:" build/dual.log

# Tests of the measurement code and the logic benches
# The logic benches run beside pytest, each on its own core, in a folder of their own so
# that a sign-off running at the same time keeps build/logic.
test: build/requirements.stamp
	mkdir -p build
	LOGIC_BUILD=$(CURDIR)/build/test_logic $(MAKE) -s logic > build/test_logic.log 2>&1 & logic=$$!; \
	python3 -m pytest -q tests; status=$$?; \
	wait $$logic || status=1; cat build/test_logic.log; exit $$status

build/requirements.stamp: requirements.txt
	mkdir -p build
	python3 -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Block characterisation decks at tt, outside sign-off
blocks: $(SPICEINIT)
	for deck in frontend_dc trim_dac_dc input_mux_check; do \
		SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b benches/blocks/$$deck.sp > build/$$deck.log 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ += ' build/$$deck.log; \
	done

# Crossing runs, outside CI: the block benches once at each crossing of the
# specification's ranges that the three corners do not hold, nominal devices.
# Each case is CORNER:SETTING; its log lands in build/crossings/. Then slow_cold and fast_hot
# rerun with the resistor and capacitor sections of the other extreme, and with the fs and sf
# MOS sections (CORNER:SKEWS[:SETTING], skews joined by +). Recorded in doc/crossings.rst.
CROSSINGS := slow_cold:temp=105 fast_hot:temp=-20 fast_hot:vdd=1.08 slow_cold:vdd=1.32 \
	tt:vthr=0.2 tt:vthr=0.3 slow_cold:vthr=0.2 fast_hot:vthr=0.3
SKEW_CROSSINGS := slow_cold:fs+sf fast_hot:fs+sf slow_cold:fs:bench_bias=19.55u
CROSSING_BENCHES := trim delay supply ripple noise

crossings: all build/requirements.stamp
	mkdir -p build/crossings
	failed=""; \
	for case in $(CROSSINGS); do \
		corner=$${case%%:*}; setting=$${case#*:}; tag=$$corner-$$(echo $$setting | tr '=.' '__'); \
		echo "== $$case"; \
		signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $$corner --at $$setting --samples 0 -j 2 \
			--out build/crossings/$$tag > build/crossings/$$tag.log 2>&1 || failed="$$failed $$case"; \
		grep -E '^row ' build/crossings/$$tag.log; \
	done; \
	for pair in slow_cold:bcs fast_hot:wcs; do \
		corner=$${pair%%:*}; section=$${pair#*:}; \
		echo "== $$corner with res and cap $$section"; \
		benches/crossing_sections.sh $$corner build/crossings/$$corner-res_$$section "trim supply delay" res_$$section \
			|| failed="$$failed $$pair"; \
	done; \
	for case in $(SKEW_CROSSINGS); do \
		corner=$${case%%:*}; rest=$${case#*:}; sections=$$(echo mos_$${rest%%:*} | sed 's/+/ mos_/g'); \
		setting=""; [ "$$rest" = "$${rest#*:}" ] || setting=$${rest#*:}; \
		tag=$$corner-mos_$$(echo $${rest%%:*} | tr '+' '_')$$(echo $${setting:+-$$setting} | tr '=.' '__'); \
		echo "== $$corner with $$sections $$setting"; \
		benches/crossing_sections.sh $$corner build/crossings/$$tag "$(CROSSING_BENCHES)" "$$sections" $$setting \
			|| failed="$$failed $$case"; \
	done; \
	[ -z "$$failed" ] || { echo "crossing runs that failed:$$failed"; exit 1; }

# Delay from a rail at the small overdrives of a slot's test, outside CI, which sizes the
# slot's waits (doc/slot_waits.rst)
SLOT_DELAY_CORNERS ?= fast_hot

slot-delay: all build/requirements.stamp
	mkdir -p build/slot_delay
	signoff sim signoff/records.toml slot_delay --corner $(SLOT_DELAY_CORNERS) --samples 0 -j 1 \
		--out build/slot_delay > build/slot_delay/sweep.log 2>&1 || { tail -n 20 build/slot_delay/sweep.log; exit 1; }
	grep -E '^slot_delay ' build/slot_delay/sweep.log

# Model trip points against code for the logic testbench, schematic blocks at each corner
model-curves: $(MODEL_CURVES)

build/model/trip_%.txt: $(SPICEINIT) $(wildcard cells/*.spice model/*.py) benches/common/trip.ngs \
		signoff/autotrim.limits.toml signoff/autotrim.toml
	python3 model/curves.py --out build/model $*

# Records too long for CI, from the model with schematic blocks (doc/model_records.rst)
model-residual: $(SPICEINIT)
	python3 model/records.py residual --draws 10000 --out $(MODEL_RECORDS)

model-dnl-mismatch: $(SPICEINIT)
	python3 model/records.py dnl_mismatch --draws 2000 --out $(MODEL_RECORDS)

model-drift: $(SPICEINIT)
	python3 model/records.py drift --out $(MODEL_RECORDS)

model-heating: $(SPICEINIT) build/requirements.stamp
	mkdir -p doc/plots
	python3 model/records.py heating --out $(MODEL_RECORDS) --png doc/plots/model_heating.png

# The transistor side comes from the model bench's own 64-code run at each corner.
model-linearity: all
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 \
			--out $(MODEL_RECORDS)/bench/$$corner > $(MODEL_RECORDS)/bench_$$corner.log 2>&1 || exit 1; \
	done
	python3 model/records.py linearity --out $(MODEL_RECORDS) --bench-runs $(MODEL_RECORDS)/bench

# Datasheet plots, outside CI
# plots-transistors reruns the delay bench over the overdrives and the supply bench at
# every corner, and the channel bench, the recalibration bench's case 2 and the pair
# bench at tt, then draws from those runs. plots-model draws from the model bench's runs
# and the model's residual records. Either can be pointed at a recorded run by its folder
# variables, with PLOT_RUNS= to skip the reruns.
# The delay rows miss their 40 ns below 10 mV of overdrive, so signoff sim exits with 1
# on the sweep. That exit is taken when every run printed both delays.
PLOTS := build/plots
PLOT_CORNERS := tt,slow_cold,fast_hot
OVERDRIVES := 0.002,0.005,0.01,0.02,0.05
PLOT_JOBS ?= 2
comma := ,
CORNER_COUNT := $(words $(subst $(comma), ,$(PLOT_CORNERS)))
OVERDRIVE_COUNT := $(words $(subst $(comma), ,$(OVERDRIVES)))
PLOT_RUNS ?= yes
DELAY_RUNS ?= $(PLOTS)/delay/spec/delay
SUPPLY_RUNS ?= $(PLOTS)/supply/spec/supply
CHANNEL_RUN ?= $(PLOTS)/channel/spec/channel/tt
RECAL_RUN ?= $(PLOTS)/recal/spec/recal/tt_case_2
PAIR_RUN ?= $(PLOTS)/pair/spec/pair/tt
MODEL_RUNS ?= $(PLOTS)/model/spec/model
RESIDUALS ?= build/model/records
DRAW := python3 benches/datasheet_plots.py

plots: plots-transistors plots-model

plots-transistors: all build/requirements.stamp layout-plot
	mkdir -p $(PLOTS) doc/plots
ifeq ($(PLOT_RUNS),yes)
	signoff sim $(CONFIG) delay --corner $(PLOT_CORNERS) --at overdrive=$(OVERDRIVES) --samples 0 \
		-j $(PLOT_JOBS) --out $(PLOTS)/delay > $(PLOTS)/delay.log 2>&1; status=$$?; \
	runs=$$(grep -cE '^delay [a-z_]+ overdrive=[0-9.]+: .*rise_ns=[0-9.]+, fall_ns=[0-9.]+$$' $(PLOTS)/delay.log); \
	[ $$status -le 1 ] && [ $$runs -eq $$(( $(CORNER_COUNT) * $(OVERDRIVE_COUNT) )) ] || { tail -n 20 $(PLOTS)/delay.log; exit 1; }
	signoff sim $(CONFIG) supply --corner $(PLOT_CORNERS) --samples 0 -j $(PLOT_JOBS) \
		--out $(PLOTS)/supply > $(PLOTS)/supply.log 2>&1
	signoff sim $(CONFIG) channel --corner tt --samples 0 --out $(PLOTS)/channel > $(PLOTS)/channel.log 2>&1
	signoff sim $(CONFIG) recal --corner tt --at case=2 --samples 0 --out $(PLOTS)/recal > $(PLOTS)/recal.log 2>&1
	signoff sim $(CONFIG) pair --corner tt --samples 0 --out $(PLOTS)/pair > $(PLOTS)/pair.log 2>&1
endif
	$(DRAW) delay $(DELAY_RUNS) doc/plots/delay_overdrive.png
	$(DRAW) supply $(SUPPLY_RUNS) doc/plots/supply_trip_point.png
	$(DRAW) channel $(CHANNEL_RUN) doc/plots/calibration_tt.png
	$(DRAW) recal $(RECAL_RUN) doc/plots/recal_slot_tt.png
	$(DRAW) pair $(PAIR_RUN) doc/plots/pair_tt.png

plots-model: build/requirements.stamp
	mkdir -p $(PLOTS) doc/plots
ifeq ($(PLOT_RUNS),yes)
	signoff sim $(CONFIG) model --corner $(PLOT_CORNERS) --samples 0 -j $(PLOT_JOBS) \
		--out $(PLOTS)/model > $(PLOTS)/model.log 2>&1
	$(MAKE) model-residual
endif
	$(DRAW) trip_points $(MODEL_RUNS) doc/plots/model_trip_points.png
	$(DRAW) residual $(RESIDUALS) doc/plots/model_residual.png

# Every check, as CI runs it
signoff: all build/requirements.stamp
	signoff run $(CONFIG)

clean:
	rm -rf $(COSIM_DIR) build/logic build/test_logic build/spiceinit build/layout build/flow build/model
