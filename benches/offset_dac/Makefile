include ../common.mk

BUILT := $(ROOT)/build
CORNERS := tt slow_hot slow_cold fast_cold
SCHEMATIC := $(BUILT)/offset_dac.spice
# the cell as signoff extracts it, with wire resistance as the configuration below asks
EXTRACTION := $(RUNS)/extraction
EXTRACTED := $(EXTRACTION)/extracted/offset_dac.spice
# the differential load per side that turns a sink current into a level: the block's 2.9 kohm in high gain at tt
LOAD := 2900

.PHONY: levels units table capacitance mismatch clean

levels: $(foreach corner,$(CORNERS),$(RUNS)/levels/$(corner)/figures.txt)

units: $(foreach corner,$(CORNERS),$(RUNS)/unit/$(corner)/figures.txt)

# the LSB, the largest step error and the half-LSB shift of every corner, and the end levels
table: levels
	@printf '%-10s %8s %8s %8s %10s %8s %10s %10s %9s %9s\n' corner unit_ua lsb_ua lsb_mv step_lsb code half_lsb hand full_ua level0_mv
	@for corner in $(CORNERS); do \
		file=$(RUNS)/levels/$$corner/figures.txt; \
		value() { sed -n "s/^$$1 = //p" $$file; }; \
		printf '%-10s %8s %8s %8s %10s %8s %10s %10s %9s %9s\n' $$corner $$(value unit_ua) $$(value lsb_ua) $$(value lsb_mv) \
			$$(value step_error_max_lsb) $$(value step_error_code) $$(value half_shift_lsb) $$(value hand_ratio) \
			$$(value full_scale_ua) $$(value level_h0_c00_mv); \
	done

# the capacitance that IFP and IFN see from the extracted cell at tt, at the two end codes
capacitance: $(RUNS)/capacitance/tt/figures.txt

# the largest step error over 200 mismatch samples at tt, OFS_HALF low, on the schematic. The kit draws a bit's
# width and length deviations once for its one card, so this reads the steps no better than the extraction would
mismatch: $(RUNS)/mismatch/tt/figures.txt

$(EXTRACTED): $(BUILT)/offset_dac.gds $(BUILT)/offset_dac.spice
	rm -rf $(EXTRACTION) && mkdir -p $(EXTRACTION)
	printf 'include = "signoff/mixer.limits.toml"\n\n[library]\ncells = ["offset_dac"]\nlayout = "build/{cell}.gds"\nschematic = "build/{cell}.spice"\nparasitics = "rc"\n' > $(EXTRACTION)/extract.toml
	cd $(ROOT) && signoff extract $(abspath $(EXTRACTION))/extract.toml offset_dac --out $(abspath $(EXTRACTION))/log --to $(abspath $(EXTRACTION))/extracted
	test -s $@

# command.py on deck $(1) with header $(2) and netlist $(3), its further options $(4); the figures that it
# prints are kept only when it exits with 0
define bench
rm -rf $(@D) && mkdir -p $(@D)
$(PY) $(ROOT)/benches/command.py --deck $(1) --header $(2) --netlist $(3) --dir $(abspath $(@D))/run $(4) \
	> $(@D)/figures.partial 2> $(@D)/command.log || { cat $(@D)/command.log; exit 1; }
mv $(@D)/figures.partial $@
@echo $@; cat $@ | grep -v '^level_'
endef

# the sink unit's drain current in the schematic's operating point, the hand value's source
$(RUNS)/unit/%/figures.txt: unit_op.sp corner_%.inc $(SCHEMATIC)
	$(call bench,unit_op.sp,corner_$*.inc,$(SCHEMATIC))

$(RUNS)/levels/%/figures.txt: level.sp levels.py corner_%.inc $(EXTRACTED) $(RUNS)/unit/%/figures.txt
	$(call bench,level.sp,corner_$*.inc,$(EXTRACTED),--post '$(PY) benches/offset_dac/levels.py --load $(LOAD) run.log $(abspath $(RUNS))/unit/$*/run/run.log')

$(RUNS)/capacitance/%/figures.txt: capacitance.sp corner_%.inc $(EXTRACTED)
	$(call bench,capacitance.sp,corner_$*.inc,$(EXTRACTED))

$(RUNS)/mismatch/tt/figures.txt: level_mc.sp corner_tt_mismatch.inc $(SCHEMATIC)
	$(call bench,level_mc.sp,corner_tt_mismatch.inc,$(SCHEMATIC))

clean:
	rm -rf $(RUNS)
