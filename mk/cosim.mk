# controller library for d_cosim

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/almslice_cal_cosim.so
COSIM_SOURCES := rtl/almslice_cal.sv rtl/almslice_cal_cosim.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# Copy the wrapper in under a .v name, because vlnggen names its library
# after the first source ending in .v and writes a bare .so from .sv alone.
# Check the library itself, because ngspice exits with 0 when Verilator fails.
$(COSIM_LIB): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/almslice_cal_cosim.sv $(COSIM_DIR)/almslice_cal_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module almslice_cal_cosim ../../rtl/almslice_cal.sv almslice_cal_cosim.v
	test -f $@
