[[spec]]
name = "gain_10hz"
figure = "twotone.gain_db"
min = 39.0
max = 41.0
unit = "dB"

[[bench]]
name = "cmrr"
deck = "benches/cmrr.sp"

[[spec]]
name = "cmrr_50hz"
figure = "cmrr.cmrr_db"
min = 70.0
unit = "dB"
samples = 30

[[spec]]
name = "model_rejection"
figure = "model.rejection_db"
min = 30.0
unit = "dB"

[[spec]]
name = "noise_irn_stretch"
figure = "noise.irn_uvrms"
max = 15.0
unit = "uVrms"
stretch = true
