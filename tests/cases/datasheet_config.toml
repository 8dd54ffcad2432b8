# rows for the datasheet table tests
kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 50
unit = "dB"
about = "loop gain at low frequency"

[[spec]]
name = "noise"
figure = "loop.noise_uv"
max = 10
unit = "uV"
about = "output noise | integrated"

[[spec]]
name = "errors"
figure = "loop.errors"
max = 0
about = "bit errors"

[[spec]]
name = "window"
figure = "loop.window_mv"
min = 25
max = 150
unit = "mV"
stretch = true
about = "rail window"
