RUNS := ../../build/passives
SCHEMATIC := ../../build
EXTRACTED := ../../build/signoff/mixer/netlists
CELLS := load_res shunt_res bias_res term_res lo_coupling rf_coupling bypass_cap

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all clean FORCE

# the extracted netlists are signoff's, so `make signoff` runs first
all: $(RUNS)/schematic/values.log $(RUNS)/extracted/values.log
	@for run in schematic extracted; do echo "$$run:"; grep -E '^values_' $(RUNS)/$$run/values.log; done

# a control-script error leaves ngspice's exit status at 0, so the log is searched
# the netlists come from two folders, so the runs are made every time
$(RUNS)/%/values.log: values.sp FORCE
	rm -rf $(@D) && mkdir -p $(@D)/cells
	cp $(SPICEINIT) $(@D)/.spiceinit
	cp $< $(@D)/
	for cell in $(CELLS); do cp $(if $(filter schematic,$*),$(SCHEMATIC),$(EXTRACTED))/$$cell.spice $(@D)/cells/ || exit 1; done
	cd $(@D) && ngspice -b values.sp > values.log.partial 2>&1
	! grep -E '^(Error|PPerror|ERROR)' $(@D)/values.log.partial
	mv $(@D)/values.log.partial $(@D)/values.log

clean:
	rm -rf $(RUNS)

FORCE:
