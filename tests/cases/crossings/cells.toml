# test case for crossings/table.py: the cells that the crossings' configuration includes, one drawn
[[cell]]
name = "lna_pair"
layout = "build/gds/lna_pair.gds"
schematic = "spice/lna_pair.sp"

[[cell]]
name = "lna_load"
schematic = "spice/lna_load.sp"
