include ../common.mk

SCHEMATIC := $(ROOT)/build
EXTRACTED := $(ROOT)/build/signoff/mixer/netlists
CELLS := load_res shunt_res bias_res term_res lo_coupling rf_coupling bypass_cap

.PHONY: all clean FORCE

# the extracted netlists are signoff's, so `make signoff` runs first
all: $(RUNS)/schematic/values.log $(RUNS)/extracted/values.log
	@for run in schematic extracted; do echo "$$run:"; grep -E '^values_' $(RUNS)/$$run/values.log; done

# the netlists come from two folders, so the runs are made every time
$(RUNS)/%/values.log: values.sp FORCE
	$(run_folder)
	mkdir -p $(@D)/cells
	cp $< $(@D)/
	for cell in $(CELLS); do cp $(if $(filter schematic,$*),$(SCHEMATIC),$(EXTRACTED))/$$cell.spice $(@D)/cells/ || exit 1; done
	$(call ngspice,values.sp,values.log)

clean:
	rm -rf $(RUNS)

FORCE:
