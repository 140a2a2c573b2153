include ../common.mk

NETLISTS := $(RUNS)/netlists
CORNERS := tt slow_hot slow_cold fast_cold
# finger widths tried for the switches, at the spec's bits and l
SIZES := 1u 1.5u 2u 3u 4u
SIZE_CORNERS := slow_hot slow_cold
# the extracted netlist of a sign-off run that lists tail_switches
EXTRACTED := $(ROOT)/build/signoff/mixer/netlists/tail_switches.spice
export PYTHONPATH := $(abspath $(ROOT))

SOURCES := $(addprefix $(ROOT)/,gisqr/blocks/tail_switches.py gisqr/blocks/sources.py gisqr/primitives/units.py \
	gisqr/primitives/unit_array.py specs/mixer_2g45.toml)
ON := $(foreach corner,$(CORNERS),$(RUNS)/on_$(corner)/run.log)
OFF := $(foreach corner,$(CORNERS),$(RUNS)/off_$(corner)/run.log)
SIZE_RUNS := $(foreach size,$(SIZES),$(foreach corner,$(SIZE_CORNERS),$(RUNS)/sizes/$(size)/on_$(corner)/run.log))
EXTRACTED_RUNS := $(foreach corner,$(SIZE_CORNERS),$(RUNS)/extracted/on_$(corner)/run.log)

.PHONY: all figures sizes extracted clean

all: figures sizes

figures: $(ON) $(OFF)
	@grep -H -E '^tail_(on|off) ' $^

sizes: $(SIZE_RUNS)
	@grep -H -E '^tail_on bit (0|5) ' $^

extracted: $(EXTRACTED_RUNS)
	@grep -H -E '^tail_on ' $^

$(NETLISTS)/tail_switches.spice: $(SOURCES) netlist.py
	mkdir -p $(@D)
	cd $(ROOT) && $(PY) benches/tail_switches/netlist.py $(abspath $(@D))

$(RUNS)/sizes/%/tail_switches.spice: $(SOURCES) netlist.py
	mkdir -p $(@D)
	cd $(ROOT) && $(PY) benches/tail_switches/netlist.py $(abspath $(@D)) --w $*

# $(1) is the folder of the netlists, $(2) the corner, $(3) the deck; a run that prints no figure fails too
define run_deck
$(run_folder)
cp $(1)/tail_units.spice $(1)/tail_switches.spice $(1)/tail_reference.spice $(@D)/
cp corner_$(2).inc $(@D)/corner.inc
cp $(3) $(@D)/
$(call ngspice,$(3),run.log,grep -q -E '^tail_(on|off) ' $(@D)/run.log.partial)
endef

$(RUNS)/on_%/run.log: on.sp corner_%.inc $(NETLISTS)/tail_switches.spice
	$(call run_deck,$(NETLISTS),$*,on.sp)

$(RUNS)/off_%/run.log: off.sp corner_%.inc $(NETLISTS)/tail_switches.spice
	$(call run_deck,$(NETLISTS),$*,off.sp)

define size_corner
$(RUNS)/sizes/%/on_$(1)/run.log: on.sp corner_$(1).inc $(RUNS)/sizes/%/tail_switches.spice
	$$(call run_deck,$(RUNS)/sizes/$$*,$(1),on.sp)
endef
$(foreach corner,$(SIZE_CORNERS),$(eval $(call size_corner,$(corner))))

# the schematic's units and reference with the extracted switches
$(RUNS)/extracted/tail_switches.spice: $(EXTRACTED) $(NETLISTS)/tail_switches.spice
	mkdir -p $(@D)
	cp $(NETLISTS)/tail_units.spice $(NETLISTS)/tail_reference.spice $(@D)/
	cp $(EXTRACTED) $@

$(RUNS)/extracted/on_%/run.log: on.sp corner_%.inc $(RUNS)/extracted/tail_switches.spice
	$(call run_deck,$(RUNS)/extracted,$*,on.sp)

.SECONDARY:

clean:
	rm -rf $(RUNS)
