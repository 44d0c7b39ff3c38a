# petal-fold build and checks

CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
PART ?= 1

.PHONY: all rtl stimulus test code signoff clean crossings crossing_channel common_mode_ends common_mode_high_tight common_mode_middle strobes_50us paced_window shifter_flip crossings_split powerup_core

all: rtl stimulus

rtl: build/rtl/cs_ctrl.vvp

build/rtl/cs_ctrl.vvp: rtl/cs_ctrl.sv rtl/cs_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

STIMULI := bench/code_stimulus.sp bench/ripple_stimulus.sp bench/power_stimulus.sp \
           bench/powerup_stimulus.sp bench/droop_control.sp bench/weight_control.sp
RUN_STIMULI := bench/paced_stimulus.sp bench/strobes_stimulus.sp \
               bench/common_mode_low_stimulus.sp bench/common_mode_mid_stimulus.sp \
               bench/common_mode_high_stimulus.sp

stimulus: $(STIMULI) $(RUN_STIMULI)

bench/%_stimulus.sp: tests/cases/%_windows.txt scripts/code_stimulus.tcl scripts/cssar/cssar.tcl
	tclsh scripts/code_stimulus.tcl $< $@

bench/common_mode_low_stimulus.sp: tests/cases/common_mode_windows.txt scripts/code_stimulus.tcl scripts/cssar/cssar.tcl
	tclsh scripts/code_stimulus.tcl -common-mode 0.45 $< $@

bench/common_mode_mid_stimulus.sp: tests/cases/common_mode_windows.txt scripts/code_stimulus.tcl scripts/cssar/cssar.tcl
	tclsh scripts/code_stimulus.tcl -common-mode 0.5 $< $@

bench/common_mode_high_stimulus.sp: tests/cases/common_mode_windows.txt scripts/code_stimulus.tcl scripts/cssar/cssar.tcl
	tclsh scripts/code_stimulus.tcl -common-mode 0.55 $< $@

# reset released 3.25 us after the end of the power-up bench's 100 us supply ramp
bench/powerup_stimulus.sp: tests/cases/powerup_windows.txt scripts/code_stimulus.tcl scripts/cssar/cssar.tcl
	tclsh scripts/code_stimulus.tcl -reset-release 103.25e-6 $< $@

bench/%_control.sp: scripts/control_stimulus.tcl
	tclsh scripts/control_stimulus.tcl $* $@

test: stimulus
	tclsh tests/all.tcl

# main job: the code bench at one corner, each window's code against its ideal
code: rtl stimulus
	signoff sim signoff/cssar.toml code --corner $(CORNER) --at part=$(PART)

# runs outside CI, each logged under build/runs
RUNS := runs/outside_ci.toml
RUN_LOGS := build/runs
JOBS ?= 2
CROSSED := ss_hot,ff_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs
SPLIT := ss_cold_res_bcs,ss_cold_cap_bcs
comma := ,

# Run signoff sim on RUNS with the given benches and options, into
# build/pre/TARGET, and keep its output in build/runs/TARGET.log.
define run_outside
	mkdir -p $(RUN_LOGS)
	signoff sim $(RUNS) $(1) --samples 0 --out build/pre/$@ > $(RUN_LOGS)/$@.log 2>&1; \
	    status=$$?; cat $(RUN_LOGS)/$@.log; exit $$status
endef

# block benches at corners whose supply, temperature or passives are crossed
crossings:
	$(call run_outside,startup comparator switch leakage gain --corner $(CROSSED) -j $(JOBS))

# the switch bench at ss_cold with only the resistors or only the capacitors at bcs
crossings_split:
	$(call run_outside,switch --corner $(SPLIT) -j $(JOBS))

# code part 1 and droop at ff, 1.08 V, 85 C, where the PMOS off-gate sits closest to VREF
crossing_channel: rtl stimulus
	$(call run_outside,code droop --corner ff_hot_low -j $(JOBS))

# full-scale windows at both ends of the input common-mode range
common_mode_ends: rtl bench/common_mode_low_stimulus.sp bench/common_mode_high_stimulus.sp
	$(call run_outside,common_mode_low common_mode_high --corner ff_hot$(comma)ss_cold -j $(JOBS))

# the high end again at reltol=1e-4, for a run that stops at the default tolerance
common_mode_high_tight: rtl bench/common_mode_high_stimulus.sp
	$(call run_outside,common_mode_high_tight --corner ff_hot)

# the same windows at 0.50 V, the reference for the ends and the paced window
common_mode_middle: rtl bench/common_mode_mid_stimulus.sp
	$(call run_outside,common_mode_mid --corner ff_hot$(comma)ss_cold -j $(JOBS))

# last strobe of a window 50 us after the one before
strobes_50us: rtl bench/strobes_stimulus.sp
	$(call run_outside,strobes --corner ff_hot)

# one full-scale window paced at 20 kS/s, about 35 min of CPU
paced_window: rtl bench/paced_stimulus.sp
	$(call run_outside,paced --corner ff_hot)

# analog core from 100 us and 1 ms supply ramps with reset held through them
powerup_core:
	$(call run_outside,powerup_core --corner tt$(comma)ss_cold$(comma)ff_hot --at ramp=100u$(comma)1m -j $(JOBS))

# one group shifter and the top reset toggling, for the "timestep too small" stops
shifter_flip:
	$(call run_outside,shifter_flip --corner tt)

signoff: all
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
