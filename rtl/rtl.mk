# ============================================================================
# rtl.mk  cosimulation library of the trim logic
# ============================================================================
COSIM      := $(BUILD)/cosim
COSIM_SO   := $(COSIM)/trim_cosim.so
RTL        := rtl/trim_ctrl.sv rtl/trim_cosim.sv

# ----------------------------------------------------------------------------
# Verilator library for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after the first argument ending in .v, so the
# wrapper is linked in under that name. It also refuses to run where an
# inputs.h lies in the working folder, hence the clean folder.
.PHONY: cosim
cosim: $(COSIM_SO)

$(COSIM_SO): $(RTL)
	rm -rf $(COSIM)/trim_cosim_obj_dir $(COSIM_SO)
	mkdir -p $(COSIM)
	ln -sf $(abspath rtl/trim_cosim.sv) $(COSIM)/trim_cosim.v
	cd $(COSIM) && ngspice vlnggen -- --top-module trim_cosim \
	  trim_cosim.v $(abspath rtl/trim_ctrl.sv) > vlnggen.log 2>&1
	@test -f $(COSIM_SO) || { tail -20 $(COSIM)/vlnggen.log; exit 1; }

# ----------------------------------------------------------------------------
# Top level with the project root filled in
# ----------------------------------------------------------------------------
# Decks run outside sign-off include this copy, in which $ROOT is replaced
# as sign-off replaces it.
$(COSIM)/hammer_slice.spice: spice/hammer_slice.spice $(COSIM_SO)
	sed 's|\$$ROOT|$(CURDIR)|g' $< > $@
