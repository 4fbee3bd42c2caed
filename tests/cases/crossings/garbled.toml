[[spec]]
name = "ramp_release"
figure = "powerup.release_us"
max = "fifty"
