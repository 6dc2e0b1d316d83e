[[spec]]
name = "calibration_gain"
figure = "sndr.gain_db"
min = 8
stretch = true
