kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -40
params = {vddd = 1.08}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 85
params = {vddd = 1.32}

[[cell]]
name = "quad"
extracted = "build/extracted/quad.merged.spice"

[[bench]]
name = "macro"
deck = "bench/macro.sp"

[[spec]]
name = "gain"
figure = "macro.gain_db"
min = 10
unit = "dB"
about = "conversion gain"

[[spec]]
name = "wake"
figure = "wake.wake_us"
max = 1.0
unit = "us"
about = "wake-up time"

[[spec]]
name = "isolation"
figure = "isolation.iso_db"
min = 35
unit = "dB"
samples = 2
about = "LO-to-IF isolation"

[[spec]]
name = "iip2"
figure = "model_iip2.iip2_dbm"
min = 40
unit = "dBm"

[[spec]]
name = "iip2_stretch"
figure = "model_iip2.iip2_dbm"
min = 50
unit = "dBm"
stretch = true

[[spec]]
name = "bias_startup"
figure = "startup.start_us"
max = 0.3
unit = "us"
about = "bias start-up"

[[spec]]
name = "supply_current_corners"
figure = "supply.idd_ma"
max = 2.6
unit = "mA"
stretch = true
about = "supply current at every corner"
