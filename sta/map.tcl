# Mapping onto a written library
yosys -import

read_liberty -lib $::env(MAP_LIBERTY)
read_verilog $::env(MAP_DESIGN)

# Map generic logic, then the gates onto the library
synth -top $::env(MAP_TOP) -flatten
abc -liberty $::env(MAP_LIBERTY)
opt_clean
check -assert

# Report and write the netlist
stat -liberty $::env(MAP_LIBERTY)
write_json $::env(MAP_NETLIST)
