# Rows for the crossings cases: the sparam, noise, pins and inductors rows they read.
[[spec]]
name = "s21_typ"
figure = "sparam.s21_db"
min = 12
unit = "dB"
corners = ["tt"]

[[spec]]
name = "s21"
figure = "sparam.s21_band_db"
min = 10
unit = "dB"

[[spec]]
name = "s11"
figure = "sparam.s11_band_db"
max = -8
unit = "dB"

[[spec]]
name = "mu"
figure = "sparam.mu_min"
min = 1

[[spec]]
name = "nf"
figure = "noise.nf_band_db"
max = 4.5
unit = "dB"

[[spec]]
name = "noise_source"
figure = "noise.src_temp_k"
min = 289.5
max = 290.5
unit = "K"

[[spec]]
name = "power_down"
figure = "pins.pd_max_ua"
max = 1
unit = "uA"

[[spec]]
name = "lg_q"
figure = "inductors.lg_q"
min = 10
stretch = true

[[spec]]
name = "testmode_mismatch"
figure = "inductors.lg_q"
max = 1.5
samples = 16
