ROOT := ../..
RUN := $(ROOT)/build/squarelaw
PY := $(abspath $(ROOT)/.venv/bin/python)
F_LO := 1.225e9
F_STATIC := 1.225e6

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all clean

all: $(RUN)/run.log
	$(PY) ../harmonic/ratio.py --f-lo $(F_LO) ratio_pct=$(RUN)/record.txt
	$(PY) ../harmonic/ratio.py --f-lo $(F_STATIC) ratio_static_pct=$(RUN)/record_static.txt
	$(PY) hand.py $(RUN)/run.log $(RUN)/record.txt $(RUN)/record_static.txt

# a control-script error leaves ngspice's exit status at 0, so the log is searched
$(RUN)/run.log: squarelaw.sp
	rm -rf $(@D) && mkdir -p $(@D)
	cp $(SPICEINIT) $(@D)/.spiceinit
	cp squarelaw.sp $(@D)/
	cd $(@D) && ngspice -b squarelaw.sp > run.log.partial 2>&1
	! grep -E '^(Error|PPerror|ERROR)|Formula\(\) error' $(@D)/run.log.partial
	mv $(@D)/run.log.partial $(@D)/run.log

clean:
	rm -rf $(RUN)
