include ../common.mk

NETLIST := $(RUNS)/cmp_tail.spice
CORNERS := tt slow_hot slow_cold fast_cold
MISMATCH := all pmos nmos
# the netlist that signoff's pex writes, once cmp_tail is in the library
EXTRACTED ?= $(ROOT)/build/signoff/mixer/netlists/cmp_tail.spice
export PYTHONPATH := $(abspath $(ROOT))

SOURCES := $(addprefix $(ROOT)/,gisqr/primitives/comparator.py gisqr/primitives/compose.py gisqr/primitives/pair.py gisqr/primitives/units.py specs/mixer_2g45.toml)
DECISION := $(foreach corner,$(CORNERS),$(RUNS)/decision_$(corner)/run.log)
KICKBACK := $(foreach corner,$(CORNERS),$(RUNS)/kickback_$(corner)/run.log)
RECOVERY := $(foreach corner,$(CORNERS),$(RUNS)/recovery_$(corner)/run.log)
AMPLIFIER := $(foreach corner,$(CORNERS),$(RUNS)/amplifier_$(corner)/run.log)
OFFSET := $(foreach which,$(MISMATCH),$(RUNS)/offset_$(which)/run.log)

.PHONY: all figures offset extracted clean

all: figures offset

figures: $(DECISION) $(KICKBACK) $(RECOVERY) $(AMPLIFIER)
	$(PY) post.py amplifier $(foreach corner,$(CORNERS),$(corner)=$(RUNS)/amplifier_$(corner)/run.log)
	$(PY) post.py timing $(foreach corner,$(CORNERS),$(corner)=$(RUNS)/decision_$(corner)/run.log)
	$(PY) post.py kickback $(foreach corner,$(CORNERS),$(corner)=$(RUNS)/kickback_$(corner)/run.log)
	$(PY) post.py recovery $(foreach corner,$(CORNERS),$(corner)=$(RUNS)/recovery_$(corner)/run.log)

offset: $(OFFSET) $(NETLIST)
	$(PY) post.py offset --netlist $(NETLIST) $(foreach which,$(MISMATCH),$(which)=$(RUNS)/offset_$(which)/run.log)

# the same decks on the extracted netlist, and the offset of its wiring alone
extracted: $(foreach corner,$(CORNERS),$(RUNS)/extracted/decision_$(corner)/run.log $(RUNS)/extracted/kickback_$(corner)/run.log) $(RUNS)/extracted/offset_none/run.log
	$(PY) post.py timing $(foreach corner,$(CORNERS),$(corner)=$(RUNS)/extracted/decision_$(corner)/run.log)
	$(PY) post.py kickback $(foreach corner,$(CORNERS),$(corner)=$(RUNS)/extracted/kickback_$(corner)/run.log)
	$(PY) post.py offset --netlist $(NETLIST) none=$(RUNS)/extracted/offset_none/run.log

$(NETLIST): $(SOURCES) netlist.py
	mkdir -p $(@D)
	cd $(ROOT) && $(PY) benches/comparator/netlist.py $(abspath $@)

# $(1) is the corner or mismatch file, $(2) the deck, $(3) the netlist
define run_deck
$(run_folder)
cp $(3) $(@D)/cmp_tail.spice
cp $(1) $(@D)/corner.inc
cp $(2) $(@D)/
$(call ngspice,$(2),run.log)
endef

$(RUNS)/decision_%/run.log: decision.sp corner_%.inc $(NETLIST)
	$(call run_deck,corner_$*.inc,decision.sp,$(NETLIST))

$(RUNS)/kickback_%/run.log: kickback.sp corner_%.inc $(NETLIST)
	$(call run_deck,corner_$*.inc,kickback.sp,$(NETLIST))

$(RUNS)/recovery_%/run.log: recovery.sp corner_%.inc $(NETLIST)
	$(call run_deck,corner_$*.inc,recovery.sp,$(NETLIST))

$(RUNS)/amplifier_%/run.log: amplifier.sp corner_%.inc $(NETLIST)
	$(call run_deck,corner_$*.inc,amplifier.sp,$(NETLIST))

$(RUNS)/offset_%/run.log: offset_mc.sp mismatch_%.inc $(NETLIST)
	$(call run_deck,mismatch_$*.inc,offset_mc.sp,$(NETLIST))

$(RUNS)/extracted/decision_%/run.log: decision.sp corner_%.inc $(EXTRACTED)
	$(call run_deck,corner_$*.inc,decision.sp,$(EXTRACTED))

$(RUNS)/extracted/kickback_%/run.log: kickback.sp corner_%.inc $(EXTRACTED)
	$(call run_deck,corner_$*.inc,kickback.sp,$(EXTRACTED))

$(RUNS)/extracted/offset_none/run.log: offset_mc.sp mismatch_none.inc $(EXTRACTED) $(NETLIST)
	$(call run_deck,mismatch_none.inc,offset_mc.sp,$(EXTRACTED))

.SECONDARY:

clean:
	rm -rf $(RUNS)
