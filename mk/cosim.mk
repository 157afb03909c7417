# ----------------------------------------------------------------------------
# cosim.mk   d_cosim library of the controller
# ----------------------------------------------------------------------------

BUILD ?= build

cosim_root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
cosim_dir  := $(BUILD)/cosim
cosim_lib  := $(cosim_dir)/damsac_ctrl_cosim.so
cosim_rtl  := $(cosim_root)/rtl/damsac_ctrl_cosim.sv $(cosim_root)/rtl/damsac_ctrl.sv

.PHONY: cosim
cosim: $(cosim_lib)

# vlnggen names its output after the first argument ending in .v and quits
# with status 0 on any error. The wrapper is therefore copied under a .v name,
# and success is judged by the library being there afterwards.
# --x-initial-edge lets the asynchronous reset act at time 0. Without it
# Verilator sees no edge on an rst_n that starts low, and the flip-flops stay
# at zero until the first clock edge.
$(cosim_lib): $(cosim_rtl) $(lastword $(MAKEFILE_LIST))
	rm -rf $@ $(cosim_dir)/damsac_ctrl_cosim_obj_dir
	mkdir -p $(cosim_dir)
	cp $(cosim_root)/rtl/damsac_ctrl_cosim.sv $(cosim_dir)/damsac_ctrl_cosim.v
	cd $(cosim_dir) && ngspice vlnggen -- -sv --x-initial-edge --top-module damsac_ctrl_cosim \
	    damsac_ctrl_cosim.v $(cosim_root)/rtl/damsac_ctrl.sv > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -n 30 $(cosim_dir)/vlnggen.log; echo "cosim: $@ was not built" >&2; exit 1; }
