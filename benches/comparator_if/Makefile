include ../common.mk

# the netlist that signoff's pex writes once comparator_if is in the library, with capacitance only
EXTRACTED ?= $(abspath $(ROOT)/build/signoff/mixer/netlists/comparator_if.spice)
COMMAND := $(PY) $(abspath $(ROOT)/benches/command.py)
WORKERS := first second

.PHONY: all decision capacitance offset kickback gain clean

all: decision capacitance offset kickback gain

# $(1) the deck, $(2) the header; the reduced copy of the extracted netlist
define bench
cd $(ROOT) && $(COMMAND) --deck benches/comparator_if/$(1) --header benches/comparator_if/$(2) --netlist $(EXTRACTED) --dir $(abspath $(@D))
endef

decision: $(RUNS)/decision_slow_cold/run.log $(RUNS)/decision_tt/run.log
	$(PY) post.py decision $(RUNS)/decision_slow_cold/run.log
	$(PY) post.py decision $(RUNS)/decision_tt/run.log

capacitance: $(RUNS)/capacitance/run.log
	$(PY) post.py capacitance $<

kickback: $(RUNS)/kickback/run.log
	$(PY) post.py kickback $<

gain: $(RUNS)/gain_tt/run.log $(RUNS)/gain_slow_cold/run.log
	$(PY) post.py gain $(RUNS)/gain_tt/run.log
	$(PY) post.py gain $(RUNS)/gain_slow_cold/run.log

# the samples split between two workers of 25 each, on the unreduced netlist: a merged group of the reduced copy
# draws its mismatch once for all its fingers
offset: $(foreach worker,$(WORKERS),$(RUNS)/offset_$(worker)/run.log)
	$(PY) post.py offset $^

$(RUNS)/decision_%/run.log: decision.sp corner_%.inc $(EXTRACTED)
	$(call bench,decision.sp,corner_$*.inc)

$(RUNS)/gain_%/run.log: gain.sp corner_%.inc $(EXTRACTED)
	$(call bench,gain.sp,corner_$*.inc)

$(RUNS)/capacitance/run.log: capacitance.sp corner_tt.inc $(EXTRACTED)
	$(call bench,capacitance.sp,corner_tt.inc)

$(RUNS)/kickback/run.log: kickback.sp corner_tt.inc $(EXTRACTED)
	$(call bench,kickback.sp,corner_tt.inc)

$(RUNS)/offset_%/run.log: offset.sp mismatch_%.inc $(EXTRACTED)
	$(call bench,offset.sp,mismatch_$*.inc) --unreduced

.SECONDARY:

clean:
	rm -rf $(RUNS)
