# the variables are set by icwear.mapping before this file is sourced

# the cells are read as black boxes so that check knows their pin directions
yosys read_liberty -lib $library
yosys read_verilog $source
yosys synth -top $top -flatten
yosys abc -liberty $library
yosys opt_clean -purge
yosys check -assert
yosys write_verilog -noattr $netlist
