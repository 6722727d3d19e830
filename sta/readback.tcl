# Liberty read-back
read_liberty $::env(LIBERTY_FILE)

# List every cell the library holds
foreach cell [get_lib_cells */*] {
  puts "readback cell [get_name $cell]"
}
