# petal-fold build and checks

CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
PART ?= 1

.PHONY: all rtl stimulus test code signoff clean crossings common_mode_ends strobes_50us paced_window

all: rtl stimulus

rtl: build/rtl/cs_ctrl.vvp

build/rtl/cs_ctrl.vvp: rtl/cs_ctrl.sv rtl/cs_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

STIMULI := bench/code_stimulus.sp bench/ripple_stimulus.sp bench/power_stimulus.sp \
           bench/droop_control.sp bench/weight_control.sp

stimulus: $(STIMULI)

bench/%_stimulus.sp: tests/cases/%_windows.txt scripts/code_stimulus.tcl scripts/cssar/cssar.tcl
	tclsh scripts/code_stimulus.tcl $< $@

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

paced_window: rtl bench/paced_stimulus.sp
	mkdir -p $(RUN_LOGS)
	signoff sim $(RUNS) paced --corner ff_hot --samples 0 --out build/pre/paced_window > $(RUN_LOGS)/paced_window.log 2>&1; \
	    status=$$?; cat $(RUN_LOGS)/paced_window.log; exit $$status

signoff: all
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
