[[spec]]
name = "rejection_50hz"
figure = "twotone.rejection_db"
min = 30.0
unit = "dB"

[[spec]]
name = "rejection_60hz"
figure = "twotone.rejection_db"
min = 30.0
unit = "dB"
at = {fclk = 2400, notch_hz = 60}

[[spec]]
name = "model_gain"
figure = "model.gain_db"
min = 39.0
max = 41.0
unit = "dB"

[[spec]]
name = "model_gain_60hz_mode"
figure = "model.gain60_db"
min = 39.0
max = 41.0
unit = "dB"

[[spec]]
name = "mode_switch_settling"
figure = "mode_switch.switch_settle_s"
max = 0.2
unit = "s"

[[spec]]
name = "gain_10hz"
figure = "twotone.gain_db"
min = 39.0
max = 41.0
unit = "dB"

[[spec]]
name = "gain_10hz_60hz_mode"
figure = "mode_switch.gain60_db"
min = 39.0
max = 41.0
unit = "dB"
