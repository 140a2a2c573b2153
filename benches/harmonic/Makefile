include ../common.mk

NETLIST := $(ROOT)/build/harmonic_gen.spice
CORNERS := tt slow_hot slow_cold fast_cold
CODES := 0 8 16 24 32 40 48 56 63

# the TAIL pins held at the code in shell variable $(1), written into the target's folder
code_inc = for bit in 0 1 2 3 4 5; do echo "vt$$bit tail$$bit 0 {vdd * $$(( ($(1) >> bit) & 1 ))}"; done > $(@D)/code.inc

CODE_RUNS := $(foreach corner,$(CORNERS),$(foreach code,$(CODES),$(RUNS)/codes/$(corner)_$(code)/run.log))

.PHONY: codes clean

# the cell at fixed codes, for the choice of the replica and the tail range
codes: $(CODE_RUNS)
	@for run in $(CODE_RUNS); do \
		folder=$$(dirname $$run); \
		printf '%-16s ' $$(basename $$folder); \
		grep -h '^codes_op' $$run | tr '\n' ' '; \
		$(PY) ratio.py --f-lo 1.225e9 --dc ratio_pct=$$folder/drain.txt | tr "\n" " " || exit 1; echo; \
	done

$(RUNS)/codes/%/run.log: codes.sp $(NETLIST)
	$(run_folder)
	cp codes.sp $(NETLIST) $(@D)/
	corner=$$(echo $* | sed 's/_[0-9]*$$//'); code=$$(echo $* | sed 's/.*_//'); \
	cp corner_$$corner.inc $(@D)/corner.inc; \
	$(call code_inc,$$code)
	$(call ngspice,codes.sp,run.log)

clean:
	rm -rf $(RUNS)

# S's admittance to VSS without the LO, on the extracted cell and on a copy with bypass_removed.patch
# applied (make s_probe PATCHED=<the copy's build/extracted/harmonic_gen.spice>)
S_PROBE_RUNS := $(RUNS)/s_probe
UNPATCHED := $(ROOT)/build/extracted/harmonic_gen.spice
# the code at which the harmonic bench's search ended
S_PROBE_tt := 29
S_PROBE_slow_hot := 27
S_PROBE_LOGS := $(foreach corner,tt slow_hot,$(foreach cell,bypass removed,$(S_PROBE_RUNS)/$(corner)_$(cell)/run.log))

.PHONY: s_probe

s_probe: $(S_PROBE_LOGS)
	@for run in $^; do \
		printf '%-18s ' $$(basename $$(dirname $$run)); \
		grep -h '^s_probe' $$run | cut -d ' ' -f 2- | tr '\n' ' '; echo; \
	done

# S becomes the netlist copy's last port; pair.inc lists the LO pair's 40 fingers for the gm sum
define s_probe_run
$(run_folder)
cp s_probe.sp $(@D)/
sed '/^\.subckt harmonic_gen /s/$$/ S/' $(word 2,$^) > $(@D)/harmonic_gen.spice
grep -q '^\.subckt harmonic_gen .* VSS S$$' $(@D)/harmonic_gen.spice
cp corner_$*.inc $(@D)/corner.inc
code=$(S_PROBE_$*); $(call code_inc,$$code)
awk 'BEGIN { printf ".control\nset pair = (" } \
	$$1 ~ /^X/ && $$6 == "sg13_lv_nmos" && ($$3 == "gp" || $$3 == "gn") { printf " n.xdut.%s.nsg13_lv_nmos", tolower($$1) } \
	END { printf " )\n.endc\n" }' $(@D)/harmonic_gen.spice > $(@D)/pair.inc
test $$(grep -o 'nsg13_lv_nmos' $(@D)/pair.inc | wc -l) -eq 40
$(call ngspice,s_probe.sp,run.log)
endef

$(S_PROBE_RUNS)/%_bypass/run.log: s_probe.sp $(UNPATCHED) corner_%.inc
	$(s_probe_run)

$(S_PROBE_RUNS)/%_removed/run.log: s_probe.sp $(PATCHED) corner_%.inc
	@test -n "$(PATCHED)" || { echo 'PATCHED must name the extracted harmonic_gen of a copy with bypass_removed.patch'; exit 1; }
	$(s_probe_run)
