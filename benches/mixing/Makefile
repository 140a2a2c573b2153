include ../common.mk

BUILT := $(ROOT)/build
NETLISTS := $(BUILT)/harmonic_gen.spice $(BUILT)/injection.spice $(BUILT)/mixing_stage.spice $(BUILT)/term_res.spice
CORNERS := tt slow_hot slow_cold fast_cold
MODES := high low
LIMITS := $(ROOT)/signoff/mixer.limits.toml
# the windows of study.sp, on its time axis
WINDOWS := --window high=1.28e-6 --window low=1.88e-6
TONES := --f-lo 1.225e9 --tones 2.454e9,2.456e9 --length 5e-7

STUDY_RUNS := $(foreach corner,$(CORNERS),$(RUNS)/study/$(corner)/figures.txt)
# the trim controller's ngspice library, which study.sp loads through d_cosim
TRIM_LIB := $(BUILT)/trim/trim_ctrl.so
# the TAIL pins held at the code in shell variable $(1), written into the target's folder
code_inc = for bit in 0 1 2 3 4 5; do echo "vt$$bit tail$$bit 0 {vdd * $$(( ($(1) >> bit) & 1 ))}"; done > $(@D)/code.inc

LOOP_RUNS := $(foreach corner,$(CORNERS),$(foreach mode,$(MODES),$(RUNS)/loop/$(corner)_$(mode)/run.log))

.PHONY: study loop margin op op_table core share gaincheck clean

# conversion gain, step and IIP3 of harmonic_gen, injection and mixing_stage on their schematics
study: $(STUDY_RUNS)
	$(PY) conversion.py --limits $(LIMITS) $(foreach corner,$(CORNERS),--corner $(corner)=$(RUNS)/study/$(corner)/figures.txt)

$(TRIM_LIB): $(ROOT)/trim/trim_ctrl.v
	$(MAKE) -C $(ROOT)/trim so

$(RUNS)/study/%/figures.txt: study.sp $(NETLISTS) $(TRIM_LIB)
	$(run_folder)
	cp study.sp $(NETLISTS) $(@D)/
	cp corner_$*.inc $(@D)/corner.inc
	sed -i 's|\$$ROOT|$(abspath $(ROOT))|' $(@D)/study.sp
	$(call ngspice,study.sp,run.log)
	grep -E '^(tail_code|tail_fail|x_v|if_cm_v) = ' $(@D)/run.log > $(@D)/figures.partial
	grep -q '^tail_fail = 0$$' $(@D)/figures.partial
	$(PY) conversion.py $(TONES) $(WINDOWS) $(@D)/if.txt >> $(@D)/figures.partial
	mv $(@D)/figures.partial $@
	cat $@

# loop gain of the common-mode loop, broken at the amplifier's CM input, at the study's tail code
loop: $(LOOP_RUNS)
	@for run in $(LOOP_RUNS); do printf '%-20s ' $$(basename $$(dirname $$run)); grep -hE '^(loop_)' $$run | tr '\n' ' '; echo; done

$(RUNS)/loop/%/run.log: loop.sp $(NETLISTS) break_loop.py $(STUDY_RUNS)
	$(run_folder)
	cp loop.sp $(NETLISTS) $(@D)/
	corner=$$(echo $* | sed 's/_[a-z]*$$//'); mode=$$(echo $* | sed 's/.*_//'); \
	cp corner_$$corner.inc $(@D)/corner.inc; \
	echo ".param gain_high = $$([ $$mode = high ] && echo 1 || echo 0)" > $(@D)/mode.inc; \
	code=$$(sed -n 's/^tail_code = //p' $(RUNS)/study/$$corner/figures.txt); \
	$(call code_inc,$$code)
	$(PY) break_loop.py $(BUILT)/mixing_stage.spice $(@D)/mixing_stage.spice --card Xcm_amp_pair_M1 --node 2 --old CM --new CMIN
	$(call ngspice,loop.sp,run.log)

clean:
	rm -rf $(RUNS)

# the switches and the clocked comparator, which work in triode or off and are left out of the least margin
SWITCHES := switch|inverter|comparator

# vds less vdsat of every MOS at slow_cold, the largest code and the largest IF swing within a 0.5 us window
margin: $(RUNS)/margin/margin.txt

$(RUNS)/margin/margin.txt: margin.sp margin.py $(NETLISTS)
	$(run_folder)
	cp margin.sp $(NETLISTS) $(@D)/
	cp corner_slow_cold.inc $(@D)/corner.inc
	cd $(@D) && $(PY) $(CURDIR)/margin.py --deck margin.sp --netlist harmonic_gen.spice --netlist injection.spice \
		--netlist mixing_stage.spice --instance xhg=harmonic_gen --instance xinj=injection --instance xms=mixing_stage \
		--switches '$(SWITCHES)' --start 1e-7 --stop 6e-7 --step 25.510204081632654e-12 > margin.partial
	mv $(@D)/margin.partial $@
	cat $@

# every MOS's operating point at the study's tail code, LO and RF sources at DC
OP_RUNS := $(foreach corner,$(CORNERS),$(RUNS)/op/$(corner)/op.txt)
op: $(OP_RUNS)

$(RUNS)/op/%/op.txt: margin.sp margin.py $(NETLISTS) $(RUNS)/study/%/figures.txt
	$(run_folder)
	cp $(NETLISTS) $(@D)/
	cp corner_$*.inc $(@D)/corner.inc
	code=$$(sed -n 's/^tail_code = //p' $(RUNS)/study/$*/figures.txt); \
	sed -E "s/^(vt[0-5] tail[0-5] 0) .*/\1 0/" margin.sp > $(@D)/margin.sp; \
	$(call code_inc,$$code); \
	sed -i 's/^\* the largest code, high gain/.include code.inc/' $(@D)/margin.sp; \
	sed -i '/^vt[0-5] tail[0-5] 0 0$$/d' $(@D)/margin.sp
	cd $(@D) && $(PY) $(CURDIR)/margin.py --op --deck margin.sp --netlist harmonic_gen.spice --netlist injection.spice \
		--netlist mixing_stage.spice --instance xhg=harmonic_gen --instance xinj=injection --instance xms=mixing_stage \
		--switches '$(SWITCHES)' --start 0 --stop 0 --step 0 > op.partial
	mv $(@D)/op.partial $@

# the operating-point table of doc/mixing.rst, written from the op runs
op_table: $(ROOT)/doc/mixing_op.inc

$(ROOT)/doc/mixing_op.inc: op_table.py $(OP_RUNS)
	$(PY) op_table.py $(foreach corner,$(CORNERS),--corner $(corner)=$(RUNS)/op/$(corner)/op.txt) --out $@

# conversion gain at tt of the RF core (lo_pair, rf_pair, load_res) extracted with wire resistance ("rc", as
# signoff/mixer.toml extracts them) against capacitance only ("c", core_c.toml), the rest ideal
CORE_RUNS := $(RUNS)/core/rc/figures.txt $(RUNS)/core/c/figures.txt
core: $(CORE_RUNS)
	@for run in $(CORE_RUNS); do printf '%-4s ' $$(basename $$(dirname $$run)); grep -h '^gain_high_db' $$run; done

$(RUNS)/core/rc/netlists: $(BUILT)/lo_pair.gds $(BUILT)/rf_pair.gds $(BUILT)/load_res.gds
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(ROOT) && signoff extract signoff/mixer.toml lo_pair rf_pair load_res --out $(abspath $(@D))/log --to $(abspath $(@D))/extracted
	touch $@

$(RUNS)/core/c/netlists: core_c.toml $(BUILT)/lo_pair.gds $(BUILT)/rf_pair.gds $(BUILT)/load_res.gds
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(ROOT) && signoff extract benches/mixing/core_c.toml lo_pair rf_pair load_res --out $(abspath $(@D))/log --to $(abspath $(@D))/extracted
	touch $@

$(RUNS)/core/%/figures.txt: core.sp $(RUNS)/core/%/netlists
	cp $(SPICEINIT) $(@D)/
	cp core.sp $(@D)/extracted/*.spice $(@D)/
	cp corner_tt.inc $(@D)/corner.inc
	$(call ngspice,core.sp,run.log)
	$(PY) conversion.py $(TONES) --window high=1e-7 $(@D)/if.txt > $(@D)/figures.partial
	mv $(@D)/figures.partial $@

# injection share at codes 0, 32 and 63 with X held at 0.5 V
SHARE_CODES := 0 32 63
SHARE_RUNS := $(foreach corner,$(CORNERS),$(foreach code,$(SHARE_CODES),$(RUNS)/share/$(corner)_$(code)/run.log))
share: $(SHARE_RUNS)
	@for run in $(SHARE_RUNS); do printf '%-16s ' $$(basename $$(dirname $$run)); grep -hE '^(tail_ma|injection_ma|share) = ' $$run | tr '\n' ' '; echo; done

$(RUNS)/share/%/run.log: share.sp $(BUILT)/harmonic_gen.spice $(BUILT)/injection.spice
	$(run_folder)
	cp share.sp $(BUILT)/harmonic_gen.spice $(BUILT)/injection.spice $(@D)/
	corner=$$(echo $* | sed 's/_[0-9]*$$//'); code=$$(echo $* | sed 's/.*_//'); \
	cp corner_$$corner.inc $(@D)/corner.inc; \
	$(call code_inc,$$code)
	$(call ngspice,share.sp,run.log)

# the study's gain at tt against I2 RL (dgm/dID) / 4 from the same run's operating point
gaincheck: $(RUNS)/gaincheck/check.txt

$(RUNS)/gaincheck/check.txt: gaincheck.sp gaincheck.py $(NETLISTS) $(RUNS)/study/tt/figures.txt
	$(run_folder)
	cp gaincheck.sp $(NETLISTS) $(@D)/
	cp corner_tt.inc $(@D)/corner.inc
	code=$$(sed -n 's/^tail_code = //p' $(RUNS)/study/tt/figures.txt); $(call code_inc,$$code)
	$(call ngspice,gaincheck.sp,run.log)
	$(PY) conversion.py $(TONES) --window high=2e-7 $(@D)/if.txt > $(@D)/figures.txt
	cd $(@D) && $(PY) $(CURDIR)/gaincheck.py --log run.log --source source.txt --channel channel.txt \
		--gain-db $$(sed -n 's/^gain_high_db = //p' figures.txt) > check.partial
	mv $(@D)/check.partial $@
	cat $@
