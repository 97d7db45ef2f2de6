[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 14
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.nf_db"
max = 5
unit = "dB"

[[spec]]
name = "window"
figure = "sp_lg.gain_db"
min = 4
max = 8
unit = "dB"

[[spec]]
name = "compression"
figure = "model.ip1db_dbm"
min = -22
unit = "dBm"

[[spec]]
name = "noise_hot"
figure = "noise.nf_db"
max = 4
unit = "dB"
corners = ["ss_hot"]
reason = "held at the hot corner only"

[[spec]]
name = "gain_mismatch"
figure = "sp.gain_db"
min = 14
unit = "dB"
samples = 30

[[spec]]
name = "noise_typical"
figure = "noise.nf_db"
max = 3.5
unit = "dB"
stretch = true
corners = ["tt"]
reason = "the stretch noise figure is at typical"
