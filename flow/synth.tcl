yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# KIT CELLS
yosys read_liberty -lib $liberty

# RTL
yosys read_slang rtl/arcwake_trim.sv
yosys hierarchy -check -top arcwake_trim

# GENERIC SYNTHESIS
yosys synth -top arcwake_trim -flatten
yosys opt_clean -purge

# KIT MAPPING
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# NETLIST
yosys write_verilog -noattr -noexpr build/logic/arcwake_trim.v
