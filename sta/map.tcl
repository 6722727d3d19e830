# Mapping onto a written library
yosys -import

read_liberty -lib $::env(MAP_LIBERTY)
read_verilog $::env(MAP_DESIGN)

# Map generic logic, then the gates onto the library. The script is Yosys's own for
# -liberty with ABC's classic mapper in place of &nf, which stops with "ABC failed with
# status B" on a library without a buffer, such as xnor3_1, inv_1 and nand2_1.
synth -top $::env(MAP_TOP) -flatten
abc -liberty $::env(MAP_LIBERTY) -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;&get,-n;&dch,-f;&put;map"
opt_clean
check -assert

# Report and write the netlist
stat -liberty $::env(MAP_LIBERTY)
write_json $::env(MAP_NETLIST)

# Prove the mapped netlist equal to the design, each cell taken as its Liberty function.
# The classic mapper writes a netlist without the inversions that a library with no
# inverting cell cannot give, so the proof is what catches such a library. Yosys
# commands whose names Tcl also uses are called through yosys.
yosys design -reset
yosys read_verilog $::env(MAP_DESIGN)
yosys hierarchy -top $::env(MAP_TOP)
yosys proc
yosys flatten
yosys rename $::env(MAP_TOP) gold
yosys design -stash gold
yosys read_json $::env(MAP_NETLIST)
yosys read_liberty -overwrite $::env(MAP_LIBERTY)
yosys hierarchy -top $::env(MAP_TOP)
yosys flatten
yosys rename $::env(MAP_TOP) gate
yosys design -stash gate
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts miter
