* Test input of tests/test_characterise.py: a board model with its choke DCR as a parameter.
.param dcr=2.2
.subckt board_choke pin vss
rdcr pin vss {dcr}
.ends board_choke
