include ../common.mk

F_LO := 1.225e9
F_STATIC := 1.225e6

# a bad brace expression of the deck fails with a " Formula() error." line, which the usual pattern misses
ERRORS := ^(Error|PPerror|ERROR)|Formula\(\) error

.PHONY: all clean

all: $(RUNS)/run.log
	$(PY) ../harmonic/ratio.py --f-lo $(F_LO) ratio_pct=$(RUNS)/record.txt
	$(PY) ../harmonic/ratio.py --f-lo $(F_STATIC) ratio_static_pct=$(RUNS)/record_static.txt
	$(PY) hand.py $(RUNS)/run.log $(RUNS)/record.txt $(RUNS)/record_static.txt

$(RUNS)/run.log: squarelaw.sp
	$(run_folder)
	cp squarelaw.sp $(@D)/
	$(call ngspice,squarelaw.sp,run.log)

clean:
	rm -rf $(RUNS)
