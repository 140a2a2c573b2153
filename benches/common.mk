ROOT := ../..
# each bench's runs under build/, in a folder named as the bench's own
RUNS := $(ROOT)/build/$(notdir $(CURDIR))
PY := $(abspath $(ROOT)/.venv/bin/python)

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

# lines of a log that mark a failed run
ERRORS := ^(Error|PPerror|ERROR)

# a fresh folder for the target, with the kit's .spiceinit
define run_folder
rm -rf $(@D) && mkdir -p $(@D)
cp $(SPICEINIT) $(@D)/.spiceinit
endef

# ngspice -b on deck $(1) in the target's folder, logged to $(2) there, with $(3) as an optional further
# check of the log. A control-script error leaves ngspice's exit status at 0, so the log is searched and
# only then renamed from $(2).partial.
define ngspice
cd $(@D) && ngspice -b $(1) > $(2).partial 2>&1
! grep -E '$(ERRORS)' $(@D)/$(2).partial
$(3)
mv $(@D)/$(2).partial $(@D)/$(2)
endef
