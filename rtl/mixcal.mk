# mixcal shared object for d_cosim, built by ngspice's vlnggen script

MIXCAL_BUILD ?= build
MIXCAL_SO := $(MIXCAL_BUILD)/mixcal_cosim.so
MIXCAL_SOURCES := rtl/mixcal_cosim.v rtl/mixcal.sv

.PHONY: mixcal-cosim mixcal-clean

mixcal-cosim: $(MIXCAL_SO)

# vlnggen writes into the working folder and names the library after the first .v file. It can
# end with a zero status after a failed compile, so we delete the old library first and check
# that a new one appeared.
$(MIXCAL_SO): $(MIXCAL_SOURCES) rtl/mixcal.mk
	mkdir -p $(MIXCAL_BUILD)
	rm -f $@
	cd $(MIXCAL_BUILD) && ngspice vlnggen -- -j 2 --top-module mixcal_cosim $(abspath $(MIXCAL_SOURCES))
	test -f $@

mixcal-clean:
	rm -rf $(MIXCAL_SO) $(MIXCAL_BUILD)/mixcal_cosim_obj_dir
