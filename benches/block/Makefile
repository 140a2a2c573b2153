include ../common.mk

BUILT := $(ROOT)/build
CORNERS := tt slow_hot slow_cold fast_cold
LIMITS := $(ROOT)/signoff/mixer.limits.toml
# the trim controller's ngspice library, which conversion.sp loads through d_cosim
TRIM_LIB := $(BUILT)/trim/trim_ctrl.so

# the block's schematic, or its extraction by signoff (capacitance only, as signoff/mixer.toml extracts it);
# command.py reduces either before it runs a deck
VIEWS := schematic extracted
EXTRACTION := $(RUNS)/extraction
NETLIST_schematic := $(BUILT)/harmonic_mixer.spice
NETLIST_extracted := $(EXTRACTION)/extracted/harmonic_mixer.spice
# the net that the bypass capacitor holds, in each view
BYPASS_NET_schematic := harmonic_gen_S
BYPASS_NET_extracted := harmonic_gen_s
VIEW ?= schematic
JOBS ?= 1
# the RF pair's gates, whose merged groups the reduction writes as 8 cards each so that a mismatch run draws
# their lengths apart (doc/reduction.rst, Split cards on the RF gates); the schematic has no merged groups
CARDS ?= 8
RF_GATES_extracted := mixing_stage_rgp,mixing_stage_rgn
SPLIT_extracted := --split-gates $(RF_GATES_extracted) --cards $(CARDS)
SPLIT_schematic :=

# the post script of the conversion entry of signoff/mixer.toml, run in the project's root
CONVERSION_POST := python3 benches/mixing/conversion.py --f-lo 1.225e9 --tones 2.454e9,2.456e9 --length 5e-7 \
	--window high=1.22e-6 --window low=1.77e-6 --window high:enable_again=3.67e-6 --search run.log --search-tag enable_again \
	if.txt
# the simulated time of each deck, for its CPU time per simulated us
SIMULATED_US_conversion := 4.17
SIMULATED_US_supply := 0.0963265306122449

.PHONY: conversion supply conversion_extracted supply_extracted cpu convergence supply_convergence iip3 step bypass raw_offset kickback startup crossing codestep clean

conversion: $(foreach corner,$(CORNERS),$(RUNS)/schematic/conversion/$(corner)/figures.txt)
	$(PY) ../mixing/conversion.py --limits $(LIMITS) $(foreach run,$^,--corner $(notdir $(patsubst %/,%,$(dir $(run))))=$(run))

supply: $(foreach corner,$(CORNERS),$(RUNS)/schematic/supply/$(corner)/figures.txt)
	@for run in $^; do printf '%-10s ' $$(basename $$(dirname $$run)); grep -h '^idd_ma' $$run; done

conversion_extracted: $(foreach corner,$(CORNERS),$(RUNS)/extracted/conversion/$(corner)/figures.txt)
	$(PY) ../mixing/conversion.py --limits $(LIMITS) $(foreach run,$^,--corner $(notdir $(patsubst %/,%,$(dir $(run))))=$(run))

supply_extracted: $(foreach corner,$(CORNERS),$(RUNS)/extracted/supply/$(corner)/figures.txt)
	@for run in $^; do printf '%-10s ' $$(basename $$(dirname $$run)); grep -h '^idd_ma' $$run; done

# CPU seconds (user and system) of every bench run made so far, and per simulated us; every run but the supply
# runs is a run of conversion.sp
cpu:
	@for figures in $$(find $(RUNS) -name figures.txt | sort); do \
		folder=$$(dirname $$figures); run=$$folder/time.txt; test -f $$run || continue; \
		case $$folder in */supply/*) us=$(SIMULATED_US_supply);; *) us=$(SIMULATED_US_conversion);; esac; \
		awk -v name="$${folder#$(RUNS)/}" -v us=$$us '{ printf "%-32s cpu_s = %7.1f  cpu_s_per_us = %6.1f\n", name, $$1 + $$2, ($$1 + $$2) / us }' $$run; \
	done

$(TRIM_LIB): $(ROOT)/trim/trim_ctrl.v
	$(MAKE) -C $(ROOT)/trim so

$(NETLIST_extracted): $(BUILT)/harmonic_mixer.gds $(BUILT)/harmonic_mixer.spice
	rm -rf $(EXTRACTION) && mkdir -p $(EXTRACTION)
	cd $(ROOT) && signoff extract signoff/mixer.toml harmonic_mixer --out $(abspath $(EXTRACTION))/log --to $(abspath $(EXTRACTION))/extracted
	test -s $@

# command.py on deck $(1) with header $(2) and netlist $(3), its further options $(4), timed; the figures that
# it prints are kept only when it exits with 0
define bench
/usr/bin/time -o $(@D)/time.txt -f '%U %S' $(PY) $(ROOT)/benches/command.py --deck $(1) --header $(2) \
	--netlist $(3) --dir $(abspath $(@D))/run $(4) > $(@D)/figures.partial 2> $(@D)/command.log \
	|| { cat $(@D)/command.log; exit 1; }
mv $(@D)/figures.partial $@
@echo $@; cat $@
endef

define fresh
rm -rf $(@D) && mkdir -p $(@D)
endef

# the corner's header with VDD at 1.2 V, where the supply row is held at every corner
define supply_header
sed 's/^\.param vdd = .*/.param vdd = 1.2/' corner_$*.inc > $(@D)/header.inc
grep -qx '.param vdd = 1.2' $(@D)/header.inc
endef

define view_rules
$(RUNS)/$(1)/conversion/%/figures.txt: conversion.sp corner_%.inc $(NETLIST_$(1)) $(TRIM_LIB)
	$$(fresh)
	$$(call bench,conversion.sp,corner_$$*.inc,$(NETLIST_$(1)),$$(SPLIT_$(1)) --output if.txt --post '$$(CONVERSION_POST)')

$(RUNS)/$(1)/supply/%/figures.txt: supply.sp corner_%.inc $(NETLIST_$(1))
	$$(fresh)
	$$(supply_header)
	$$(call bench,supply.sp,$$(@D)/header.inc,$(NETLIST_$(1)),$$(SPLIT_$(1)))
endef
$(foreach view,$(VIEWS),$(eval $(call view_rules,$(view))))

# the conversion bench at slow_hot with its settling doubled and halved, its step halved and its window doubled
convergence: $(NETLIST_$(VIEW)) $(TRIM_LIB)
	$(PY) convergence.py --corner slow_hot --netlist $(NETLIST_$(VIEW)) --out $(RUNS)/$(VIEW)/convergence --jobs $(JOBS)

# the supply bench's study at fast_cold, the corner nearest its limit, with VDD at 1.2 V as the bench holds it
supply_convergence: $(NETLIST_$(VIEW))
	mkdir -p $(RUNS)/$(VIEW)/convergence
	sed 's/^\.param vdd = .*/.param vdd = 1.2/' corner_fast_cold.inc > $(RUNS)/$(VIEW)/convergence/fast_cold_1v2.inc
	grep -qx '.param vdd = 1.2' $(RUNS)/$(VIEW)/convergence/fast_cold_1v2.inc
	$(PY) convergence.py --bench supply --corner fast_cold --header $(RUNS)/$(VIEW)/convergence/fast_cold_1v2.inc \
		--netlist $(NETLIST_$(VIEW)) --out $(RUNS)/$(VIEW)/convergence --jobs $(JOBS)

# IIP3 in high gain at tt from the bench's -25 dBm and from a level 10 dB away (-35 or -15), and the slope of
# the IM3 products, which must be 3 +/- 0.3 dB per dB
IIP3_LEVEL ?= -35
IIP3_OTHER := $(RUNS)/$(VIEW)/iip3/prf$(IIP3_LEVEL)/figures.txt
iip3: $(RUNS)/$(VIEW)/conversion/tt/figures.txt $(IIP3_OTHER)
	$(PY) slope.py --mode high $^

$(IIP3_OTHER): conversion.sp corner_tt.inc $(NETLIST_$(VIEW)) $(TRIM_LIB)
	$(fresh)
	sed 's/^\.param prf = -25$$/.param prf = $(IIP3_LEVEL)/' conversion.sp > $(@D)/conversion.sp
	grep -qx '.param prf = $(IIP3_LEVEL)' $(@D)/conversion.sp
	$(call bench,$(@D)/conversion.sp,corner_tt.inc,$(NETLIST_$(VIEW)),--output if.txt --post '$(CONVERSION_POST)')

# the step at tt against the resistor ratio by hand, with the output conductances of the RF pair, the load
# sources and the gain switch from the operating point in low gain at the bench's code; the devices are read
# by their schematic names, so this runs on the schematic only
STEP_RUN := $(RUNS)/schematic/step
step: $(STEP_RUN)/check.txt

$(STEP_RUN)/check.txt: step.sp step.py $(NETLIST_schematic) $(RUNS)/schematic/conversion/tt/figures.txt
	$(run_folder)
	cp step.sp $(NETLIST_schematic) $(@D)/
	cp corner_tt.inc $(@D)/corner.inc
	code=$$(sed -n 's/^tail_code = //p' $(RUNS)/schematic/conversion/tt/figures.txt | head -1) && \
	test -n "$$code" && \
	for bit in 0 1 2 3 4 5; do echo "vt$$bit tail$$bit 0 {vdd * $$(( (code >> bit) & 1 ))}"; done > $(@D)/code.inc
	$(call ngspice,step.sp,run.log)
	$(PY) step.py --op $(@D)/run.log --figures $(RUNS)/schematic/conversion/tt/figures.txt > $(@D)/check.partial
	mv $(@D)/check.partial $@
	cat $@

# the conversion gain at slow_hot with and without the bypass capacitor, on a copy of the netlist without its cards
BYPASS_RUN := $(RUNS)/$(VIEW)/bypass
bypass: $(RUNS)/$(VIEW)/conversion/slow_hot/figures.txt $(BYPASS_RUN)/slow_hot/figures.txt
	@printf 'with the bypass     '; grep -hE '^(tail_code|gain_high_db|gain_low_db) = ' $(word 1,$^) | sort -u | tr '\n' ' '; echo
	@printf 'without the bypass  '; grep -hE '^(tail_code|gain_high_db|gain_low_db) = ' $(word 2,$^) | sort -u | tr '\n' ' '; echo

$(BYPASS_RUN)/netlist.spice: drop_bypass.py $(NETLIST_$(VIEW))
	mkdir -p $(@D)
	$(PY) drop_bypass.py $(NETLIST_$(VIEW)) $@ --net $(BYPASS_NET_$(VIEW))

$(BYPASS_RUN)/slow_hot/figures.txt: conversion.sp corner_slow_hot.inc $(BYPASS_RUN)/netlist.spice $(TRIM_LIB)
	$(fresh)
	$(call bench,conversion.sp,corner_slow_hot.inc,$(BYPASS_RUN)/netlist.spice,--output if.txt --post '$(CONVERSION_POST)')

# the raw IF offset over 50 fixed-seed samples at tt with every mismatch (all), only the NMOS's or the PMOS's
# (nmos, pmos) or only the resistors' (resistors), with the RF pair's merged groups written as CARDS cards
RAW_KINDS := all nmos pmos resistors
RAW_RUNS := $(RUNS)/$(VIEW)/raw_offset_cards$(CARDS)
raw_offset: $(foreach kind,$(RAW_KINDS),$(RAW_RUNS)/$(kind)/figures.txt)
	@for run in $^; do printf '%-10s ' $$(basename $$(dirname $$run)); grep -h '^raw_offset_sigma_mv' $$run; done

$(RAW_RUNS)/%/figures.txt: raw_offset.sp raw_offset_%.inc $(NETLIST_$(VIEW))
	$(fresh)
	$(call bench,raw_offset.sp,raw_offset_$*.inc,$(NETLIST_$(VIEW)),$(SPLIT_$(VIEW)))

# the IF nodes' disturbance from the comparators' decisions at tt, with the IF comparator's preamplifier on
kickback: $(RUNS)/$(VIEW)/kickback/figures.txt

$(RUNS)/$(VIEW)/kickback/figures.txt: kickback.sp corner_tt.inc $(NETLIST_$(VIEW))
	$(fresh)
	$(call bench,kickback.sp,corner_tt.inc,$(NETLIST_$(VIEW)),$(SPLIT_$(VIEW)))

# the bias's start-up: with EN raised 20 ns after the supply is in its range and the first trial code forced, each
# node's settling within 1 mV in STROBE periods and the start count that it gives; then a tail search with reset
# released as the supply reaches its range
STARTUP_POST := python3 benches/block/startup.py --f-lo 1.225e9 --enable 30e-9 nodes.txt
startup: $(foreach corner,$(CORNERS),$(RUNS)/$(VIEW)/startup/$(corner)/figures.txt)
	@for run in $^; do printf '%-10s ' $$(basename $$(dirname $$run)); \
		grep -hE '^(settle_periods_worst|start_periods|tail_code|tail_fail) = ' $$run | tr '\n' ' '; echo; done

$(RUNS)/$(VIEW)/startup/%/figures.txt: startup.sp startup.py corner_%.inc $(NETLIST_$(VIEW)) $(TRIM_LIB)
	$(fresh)
	$(call bench,startup.sp,corner_$*.inc,$(NETLIST_$(VIEW)),$(SPLIT_$(VIEW)) --output nodes.txt --post '$(STARTUP_POST)')

# SF less REP at codes 16 to 60 in steps of 4 with the LO on, from which the settled crossing of the tail search
# is read
crossing: $(foreach corner,$(CORNERS),$(RUNS)/$(VIEW)/crossing/$(corner)/figures.txt)
	@for run in $^; do printf '%-10s ' $$(basename $$(dirname $$run)); grep -h '^sf_rep_mv_code' $$run | tr '\n' ' '; echo; done

$(RUNS)/$(VIEW)/crossing/%/figures.txt: crossing.sp corner_%.inc $(NETLIST_$(VIEW))
	$(fresh)
	$(call bench,crossing.sp,corner_$*.inc,$(NETLIST_$(VIEW)),$(SPLIT_$(VIEW)))

# SF less REP 10 ns and 70 ns after each code step of a search's path (0, 32, 48, 40, 36, 34, 35) and its final value
codestep: $(foreach corner,$(CORNERS),$(RUNS)/$(VIEW)/codestep/$(corner)/figures.txt)
	@for run in $^; do echo $$(basename $$(dirname $$run)); grep -h '^sf_rep_mv' $$run; done

$(RUNS)/$(VIEW)/codestep/%/figures.txt: codestep.sp corner_%.inc $(NETLIST_$(VIEW))
	$(fresh)
	$(call bench,codestep.sp,corner_$*.inc,$(NETLIST_$(VIEW)),$(SPLIT_$(VIEW)))

clean:
	rm -rf $(RUNS)
