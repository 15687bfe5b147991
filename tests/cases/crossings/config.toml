# test case for crossings/table.py: two crossings
include = "tests/cases/crossings/cells.toml"

[[corner]]
name = "cold_x"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
params = {ibias = 100e-6}

[[corner]]
name = "tt_dcr3"
process = "tt"
vdd = 1.2
temp = 27
params = {ibias = 100e-6, dcr = 3.0}
