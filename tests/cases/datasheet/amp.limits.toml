kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "low_first"
figure = "gain.gain_db"
min = 12
unit = "dB"

[[spec]]
name = "low_last"
figure = "gain.gain_db"
min = 12
unit = "dB"

[[spec]]
name = "high_first"
figure = "gain.nf_db"
max = 4
unit = "dB"

[[spec]]
name = "high_last"
figure = "gain.nf_db"
max = 4
unit = "dB"

[[spec]]
name = "gain_mm"
figure = "gain.gain_db"
min = 12
unit = "dB"
samples = 3

[[spec]]
name = "agree"
figure = "model.gain_error_db"
max = 1
unit = "dB"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
stretch = true

[[spec]]
name = "match_stretch"
figure = "gain.s11_db"
max = -10
unit = "dB"
stretch = true
