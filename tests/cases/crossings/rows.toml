kind = "models"

[[bench]]
name = "powerup"
command = "tclsh bench/powerup.tcl"

[[spec]]
name = "ramp_release"
figure = "powerup.release_us"
max = 50
unit = "us"

[[spec]]
name = "hysteresis_low"
figure = "powerup.hyst_mv"
min = 20
max = 50
