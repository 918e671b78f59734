# ============================================================================
# synth.tcl   Yosys synthesis of the SAR logic to sky130_fd_sc_hd
# ============================================================================

yosys read_liberty -lib $::env(LIBERTY)
yosys read_verilog -sv rtl/sar_ctrl.sv rtl/almtic_logic.sv
yosys hierarchy -check -top almtic_logic

yosys synth -top almtic_logic -flatten
yosys dfflibmap -liberty $::env(LIBERTY) -dont_use *lpflow*
yosys abc -liberty $::env(LIBERTY) -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge

# constants and port-to-port nets need real cells in a SPICE netlist
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

yosys stat -liberty $::env(LIBERTY)
yosys write_json $::env(OUT)/almtic_logic.json
yosys write_verilog -noattr $::env(OUT)/almtic_logic.v
