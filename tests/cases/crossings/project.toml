# test case for crossings/table.py: the project's own row
[[spec]]
name = "ibias_margin"
figure = "power.v_ibias_margin_v"
min = 0
unit = "V"
