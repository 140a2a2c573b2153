RUNS := ../../build/mismatch
CELLS := ../../build
CORNERS := tt slow_hot slow_cold fast_cold

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

UNIT_OP := $(foreach corner,$(CORNERS),$(RUNS)/unit_op_$(corner)/unit_op.log)
MIRROR_OP := $(foreach corner,$(CORNERS),$(RUNS)/mirror_op_$(corner)/mirror_op.log)
UNIT_MC := $(RUNS)/unit_mc/unit_mc.log
MIRROR_MC := $(RUNS)/mirror_mc/mirror_mc.log
LOAD_MC := $(RUNS)/load_mc/load_mc.log

.PHONY: all unit_op mirror_op unit_mc mirror_mc load_mc figures clean

all: figures

unit_op: $(UNIT_OP)

mirror_op: $(MIRROR_OP)

unit_mc: $(UNIT_MC)

mirror_mc: $(MIRROR_MC)

load_mc: $(LOAD_MC)

figures: $(UNIT_OP) $(MIRROR_OP) $(UNIT_MC) $(MIRROR_MC) $(LOAD_MC)
	@grep -E '^(unit|mirror|load)_(op|mc) ' $^

# a control-script error leaves ngspice's exit status at 0, so the log is searched
define run_deck
cp $(SPICEINIT) $(@D)/.spiceinit
cp $< $(@D)/
cd $(@D) && ngspice -b $(<F) > $(@F).partial 2>&1
! grep -E '^(Error|PPerror|ERROR)' $@.partial
mv $@.partial $@
endef

$(RUNS)/unit_op_%/unit_op.log: unit_op.sp corner_%.inc $(CELLS)/tail_units.spice
	rm -rf $(@D) && mkdir -p $(@D)
	cp corner_$*.inc $(@D)/corner.inc
	$(run_deck)

$(RUNS)/mirror_op_%/mirror_op.log: mirror_op.sp corner_%.inc $(CELLS)/inj_mirror.spice
	rm -rf $(@D) && mkdir -p $(@D)
	cp corner_$*.inc $(@D)/corner.inc
	$(run_deck)

$(UNIT_MC): unit_mc.sp $(CELLS)/tail_units.spice
	rm -rf $(@D) && mkdir -p $(@D)
	$(run_deck)

$(MIRROR_MC): mirror_mc.sp $(CELLS)/inj_mirror.spice
	rm -rf $(@D) && mkdir -p $(@D)
	$(run_deck)

$(LOAD_MC): load_mc.sp $(CELLS)/load_res.spice
	rm -rf $(@D) && mkdir -p $(@D)
	$(run_deck)

clean:
	rm -rf $(RUNS)
