# test case for crossings/table.py: a limits file with the two reference corners and four rows
# (nf at most 4.0 dB here, not the specification's 4.5, so that the test shows the limit is read)
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {ibias = 100e-6}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "wcs"
params = {ibias = 100e-6}

[[spec]]
name = "nf"
figure = "noise_se.nf_max_db"
max = 4.0
unit = "dB"

[[spec]]
name = "nf_typ"
figure = "noise_se.nf_max_db"
max = 3.5
unit = "dB"
stretch = true
corners = ["tt"]

[[spec]]
name = "s11_diff"
figure = "ac_diff.s11_max_db"
max = -9
unit = "dB"

[[spec]]
name = "gain_se"
figure = "ac_se.gain_min_db"
min = 15
unit = "dB"
