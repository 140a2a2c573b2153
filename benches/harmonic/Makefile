ROOT := ../..
RUNS := $(ROOT)/build/harmonic
NETLIST := $(ROOT)/build/harmonic_gen.spice
CORNERS := tt slow_hot slow_cold fast_cold
CODES := 0 8 16 24 32 40 48 56 63
PY := $(abspath $(ROOT)/.venv/bin/python)

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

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

# a control-script error leaves ngspice's exit status at 0, so the log is searched
$(RUNS)/codes/%/run.log: codes.sp $(NETLIST)
	rm -rf $(@D) && mkdir -p $(@D)
	cp $(SPICEINIT) $(@D)/.spiceinit
	cp codes.sp $(NETLIST) $(@D)/
	corner=$$(echo $* | sed 's/_[0-9]*$$//'); code=$$(echo $* | sed 's/.*_//'); \
	cp corner_$$corner.inc $(@D)/corner.inc; \
	for bit in 0 1 2 3 4 5; do \
		echo "vt$$bit tail$$bit 0 {vdd * $$(( (code >> bit) & 1 ))}"; \
	done > $(@D)/code.inc
	cd $(@D) && ngspice -b codes.sp > run.log.partial 2>&1
	! grep -E '^(Error|PPerror|ERROR)' $(@D)/run.log.partial
	mv $(@D)/run.log.partial $(@D)/run.log

clean:
	rm -rf $(RUNS)
