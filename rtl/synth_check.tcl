# Controller synthesis check for sky130_fd_sc_hd
# Run from the project's root with: yosys -c rtl/synth_check.tcl
# The OpenROAD flow does the real synthesis; this check only stops on latches,
# unsynthesisable constructs and structural problems.

yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Read the cells' ports, the package and the controller; the package includes the pump table by its path from the root
read_liberty -lib $liberty
read_slang -I . rtl/falix_pkg.sv rtl/falix_ctrl.sv --top falix_ctrl
hierarchy -check -top falix_ctrl

# Refuse latches before and after generic synthesis
yosys proc
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr
yosys synth -top falix_ctrl -flatten
yosys select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*

# Map to the library and refuse its latch cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
yosys check -assert
yosys select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__ebuf* t:\$*
yosys stat -liberty $liberty
puts "synth_check: no latches, every cell mapped"
