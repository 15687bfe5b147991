* Test input of tests/test_characterise.py: a board model that sets its choke DCR twice (refused).
.param dcr=1.5
.param dcr=3
