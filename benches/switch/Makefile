include ../common.mk

NETLIST := $(ROOT)/build/gain_switch.spice
CORNERS := tt slow_hot slow_cold fast_cold
# sizes tried for gain_switch: finger width of the NMOS and of the PMOS, fingers of each
SIZES := 2u-4u-8 2u-10u-4 2u-10u-8 2u-10u-24 2u-10u-32 2u-8u-40 5u-10u-32 10u-10u-32

export PYTHONPATH := $(abspath $(ROOT))

SOURCES := $(addprefix $(ROOT)/,gisqr/primitives/switch.py gisqr/primitives/units.py gisqr/blocks/switches.py specs/mixer_2g45.toml)
RON := $(foreach corner,$(CORNERS),$(RUNS)/ron_$(corner)/ron.txt)
OP := $(RUNS)/op_tt/run.log
SIZE_RUNS := $(foreach size,$(SIZES),$(foreach corner,$(CORNERS),$(RUNS)/sizes/$(size)/ron_$(corner)/ron.txt))

.PHONY: all figures hand sizes clean

all: figures hand sizes

figures: $(RON) $(OP)
	$(PY) ron.py $(foreach corner,$(CORNERS),$(corner)=$(RUNS)/ron_$(corner)/ron.txt)
	@grep -E '^switch_op ' $(OP)

hand: $(OP) $(NETLIST)
	$(PY) hand.py $(OP) $(NETLIST)

sizes: $(SIZE_RUNS)
	@set -e; for size in $(SIZES); do \
		echo "size $$size"; \
		$(PY) ron.py $(foreach corner,$(CORNERS),$(corner)=$(RUNS)/sizes/$$size/ron_$(corner)/ron.txt); \
	done

$(NETLIST): $(SOURCES) netlist.py
	cd $(ROOT) && $(PY) benches/switch/netlist.py build/gain_switch.spice

$(RUNS)/sizes/%/gain_switch.spice: $(SOURCES) netlist.py
	mkdir -p $(@D)
	cd $(ROOT) && $(PY) benches/switch/netlist.py $(abspath $@) --size $(subst -,$(comma),$*)

comma := ,

# $(1) is the netlist, $(2) the corner file, $(3) the deck
define run_deck
$(run_folder)
cp $(1) $(@D)/gain_switch.spice
cp $(2) $(@D)/corner.inc
cp $(3) $(@D)/
$(call ngspice,$(3),run.log)
endef

$(RUNS)/ron_%/ron.txt: ron.sp corner_%.inc $(NETLIST)
	$(call run_deck,$(NETLIST),corner_$*.inc,ron.sp)

$(OP): op.sp corner_tt.inc $(NETLIST)
	$(call run_deck,$(NETLIST),corner_tt.inc,op.sp)

define size_corner
$(RUNS)/sizes/%/ron_$(1)/ron.txt: ron.sp corner_$(1).inc $(RUNS)/sizes/%/gain_switch.spice
	$$(call run_deck,$(RUNS)/sizes/$$*/gain_switch.spice,corner_$(1).inc,ron.sp)
endef
$(foreach corner,$(CORNERS),$(eval $(call size_corner,$(corner))))

.SECONDARY:

clean:
	rm -rf $(RUNS)
