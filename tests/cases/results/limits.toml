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
