* Test input of tests/test_characterise.py: a corner header that names a model file that is not there.
.lib /nonexistent/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param ibias=100e-6
