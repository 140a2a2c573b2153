ROOT := ..
BUILD := $(ROOT)/build/trim
PY := $(abspath $(ROOT)/.venv/bin/python)
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
LIBRARY := $(BUILD)/trim_ctrl.so
TESTBENCH := $(BUILD)/tb_trim_ctrl.vvp
THRESHOLD ?= 37

export PDK := ihp-sg13g2

.PHONY: all lint so sim smoke check clean

all: lint so

lint:
	verilator --lint-only -Wall trim_ctrl.v

so: $(LIBRARY)

# vlnggen ends with quit even when Verilator or g++ fails, so the library itself is the proof;
# it refuses to run beside a stale inputs.h, so the object folder is removed first
$(LIBRARY): trim_ctrl.v
	rm -rf $(BUILD)/trim_ctrl_obj_dir $@
	mkdir -p $(BUILD)
	cd $(BUILD) && ngspice $(VLNGGEN) $(abspath trim_ctrl.v) < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { cat $(BUILD)/vlnggen.log; echo "trim: vlnggen made no $@" >&2; exit 1; }

$(TESTBENCH): tb_trim_ctrl.v trim_ctrl.v
	mkdir -p $(BUILD)
	iverilog -g2005 -Wall -Wno-timescale -o $@ tb_trim_ctrl.v trim_ctrl.v

sim: $(TESTBENCH)
	vvp -n $(TESTBENCH) $(PLUSARGS)

# a control-script error leaves ngspice's exit status at 0, so the log is searched
smoke: $(LIBRARY) dcosim_smoke.sp
	@test -n "$(PDK_ROOT)" || { echo "trim: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(BUILD)/smoke_$(THRESHOLD) && mkdir -p $(BUILD)/smoke_$(THRESHOLD)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit dcosim_smoke.sp $(LIBRARY) $(BUILD)/smoke_$(THRESHOLD)/
	echo ".param threshold=$(THRESHOLD)" > $(BUILD)/smoke_$(THRESHOLD)/threshold.inc
	cd $(BUILD)/smoke_$(THRESHOLD) && ngspice -b dcosim_smoke.sp > run.log 2>&1
	! grep -E '^(Error|PPerror|ERROR)' $(BUILD)/smoke_$(THRESHOLD)/run.log
	@grep -E '^(tail_code|tail_fail|tail_done|ofs_code|ofs_half|gain) = ' $(BUILD)/smoke_$(THRESHOLD)/run.log

check:
	cd $(ROOT) && $(PY) -m pytest -q tests/test_trim.py

clean:
	rm -rf $(BUILD)
