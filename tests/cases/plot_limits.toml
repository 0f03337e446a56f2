# ==============================================================================
# plot_limits.toml : two rows of a limits file
# ==============================================================================

[[spec]]
name   = "noise"
figure = "noise.noise_e"
max    = 70
unit   = "e"

[[spec]]
name   = "gain"
figure = "gain.a12"
min    = 50
unit   = "V/V"
