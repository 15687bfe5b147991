* test case for crossings/table.py: the board's default choke DCR
.param dcr=1.5
