include ../common.mk

CELLS := $(ROOT)/build
CORNERS := tt slow_hot slow_cold fast_cold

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

# the deck is the rule's first prerequisite
define run_deck
cp $< $(@D)/
$(call ngspice,$(<F),$(@F))
endef

$(RUNS)/unit_op_%/unit_op.log: unit_op.sp corner_%.inc $(CELLS)/tail_units.spice
	$(run_folder)
	cp corner_$*.inc $(@D)/corner.inc
	$(run_deck)

$(RUNS)/mirror_op_%/mirror_op.log: mirror_op.sp corner_%.inc $(CELLS)/inj_mirror.spice
	$(run_folder)
	cp corner_$*.inc $(@D)/corner.inc
	$(run_deck)

$(UNIT_MC): unit_mc.sp $(CELLS)/tail_units.spice
	$(run_folder)
	$(run_deck)

$(MIRROR_MC): mirror_mc.sp $(CELLS)/inj_mirror.spice
	$(run_folder)
	$(run_deck)

$(LOAD_MC): load_mc.sp $(CELLS)/load_res.spice
	$(run_folder)
	$(run_deck)

clean:
	rm -rf $(RUNS)

# rf pair input offset on the schematic, the extraction and its reduced copy. the extraction keeps to "c",
# as the larger cells do, because with wire resistance every finger sits on nodes of its own and none merge
RF_EXTRACT := $(RUNS)/rf_offset_extract
RF_NETLISTS := schematic extracted reduced
RF_OFFSET_OP := $(RUNS)/rf_offset_op/rf_offset_op.log
RF_OFFSET_MC := $(foreach netlist,$(RF_NETLISTS),$(RUNS)/rf_offset_$(netlist)/rf_offset_mc.log)

# the reduced copy again with each gate's group of 32 fingers written as k cards of m = 32 / k
RF_CARDS := 4 8 16 32
RF_CARDS_NETLISTS := $(addprefix cards,$(RF_CARDS))
RF_CARDS_MC := $(foreach netlist,$(RF_CARDS_NETLISTS),$(RUNS)/rf_offset_$(netlist)/rf_offset_mc.log)

.PHONY: rf_offset rf_offset_cards

# each run's figures, its MOS cards and its CPU seconds, also over the 201 operating points (200 samples and
# the repeat of sample 0)
define rf_offset_print
@for netlist in $(1); do \
  run=$(RUNS)/rf_offset_$$netlist; \
  printf 'rf_offset_mc %s mos cards %s\n' $$netlist "$$(grep -ciw sg13_lv_nmos $$run/dut.spice)"; \
  sed -n "s/^rf_offset_mc /rf_offset_mc $$netlist /p" $$run/rf_offset_mc.log; \
  awk -v name=$$netlist '{ printf "rf_offset_mc %s cpu_s %.2f per sample %.4f\n", name, $$1 + $$2, ($$1 + $$2) / 201 }' $$run/time.txt; \
done
endef

rf_offset: $(RF_OFFSET_OP) $(RF_OFFSET_MC)
	@grep -h -E '^rf_offset_op ' $(RF_OFFSET_OP)
	$(call rf_offset_print,$(RF_NETLISTS))

rf_offset_cards: $(RF_OFFSET_MC) $(RF_CARDS_MC)
	$(call rf_offset_print,$(RF_NETLISTS) $(RF_CARDS_NETLISTS))

# signoff reads its paths from the project's root
$(RF_EXTRACT)/rf_pair.spice: $(ROOT)/signoff/mixer.toml $(CELLS)/rf_pair.gds $(CELLS)/rf_pair.spice
	rm -rf $(@D) && mkdir -p $(@D)
	{ cat $<; printf '\n[[cell]]\nname = "rf_pair"\nparasitics = "c"\n'; } > $(@D)/extract.toml
	cd $(ROOT) && signoff extract $(abspath $(@D))/extract.toml rf_pair --to $(abspath $(@D))

$(RF_EXTRACT)/rf_pair_reduced.spice: $(RF_EXTRACT)/rf_pair.spice $(ROOT)/benches/reduce.py
	python3 $(ROOT)/benches/reduce.py $< $@

.PRECIOUS: $(RF_EXTRACT)/rf_pair_cards%.spice

$(RF_EXTRACT)/rf_pair_cards%.spice: $(RF_EXTRACT)/rf_pair.spice $(ROOT)/benches/reduce.py
	python3 $(ROOT)/benches/reduce.py $< $@ --split-gates RFP,RFN --cards $*

$(RF_OFFSET_OP): rf_offset_op.sp $(CELLS)/rf_pair.spice
	$(run_folder)
	$(run_deck)

# the netlist is the rule's second prerequisite. ngspice runs as common.mk runs it, timed
define rf_offset_run
$(run_folder)
cp $(word 2,$^) $(@D)/dut.spice
cp $< $(@D)/
cd $(@D) && /usr/bin/time -o time.txt -f '%U %S' ngspice -b $(<F) > $(@F).partial 2>&1
! grep -E '$(ERRORS)' $(@D)/$(@F).partial
mv $(@D)/$(@F).partial $@
endef

$(RUNS)/rf_offset_schematic/rf_offset_mc.log: rf_offset_mc.sp $(CELLS)/rf_pair.spice
	$(rf_offset_run)

$(RUNS)/rf_offset_extracted/rf_offset_mc.log: rf_offset_mc.sp $(RF_EXTRACT)/rf_pair.spice
	$(rf_offset_run)

$(RUNS)/rf_offset_reduced/rf_offset_mc.log: rf_offset_mc.sp $(RF_EXTRACT)/rf_pair_reduced.spice
	$(rf_offset_run)

$(RUNS)/rf_offset_cards%/rf_offset_mc.log: rf_offset_mc.sp $(RF_EXTRACT)/rf_pair_cards%.spice
	$(rf_offset_run)

# the block's supply bench at tt on its extraction (made by benches/block), with the RF pair's gate groups as
# one card and as k cards, timed as benches/block times it
BLOCK_NETLIST := $(ROOT)/build/block/extraction/extracted/harmonic_mixer.spice
BLOCK_GATES := mixing_stage_rgp,mixing_stage_rgn
SUPPLY_CARDS := 1 4 8 16 32
SUPPLY_CARDS_RUNS := $(foreach cards,$(SUPPLY_CARDS),$(RUNS)/supply_cards$(cards)/figures.txt)

.PHONY: supply_cards

supply_cards: $(SUPPLY_CARDS_RUNS)
	@for cards in $(SUPPLY_CARDS); do \
	  run=$(RUNS)/supply_cards$$cards; \
	  printf 'supply_cards %-2s %s %s\n' $$cards "$$(grep -h '^idd_ma' $$run/figures.txt)" \
	    "$$(awk '{ printf "cpu_s = %.2f", $$1 + $$2 }' $$run/time.txt)"; \
	done

$(RUNS)/supply_cards%/figures.txt: $(ROOT)/benches/block/supply.sp $(ROOT)/benches/block/corner_tt.inc $(BLOCK_NETLIST)
	rm -rf $(@D) && mkdir -p $(@D)
	sed 's/^\.param vdd = .*/.param vdd = 1.2/' $(word 2,$^) > $(@D)/header.inc
	grep -qx '.param vdd = 1.2' $(@D)/header.inc
	/usr/bin/time -o $(@D)/time.txt -f '%U %S' $(PY) $(ROOT)/benches/command.py --deck $< --header $(@D)/header.inc \
		--netlist $(BLOCK_NETLIST) --dir $(abspath $(@D))/run --split-gates $(BLOCK_GATES) --cards $* \
		> $(@D)/figures.partial 2> $(@D)/command.log || { cat $(@D)/command.log; exit 1; }
	mv $(@D)/figures.partial $@
