# ==========================================================================================
# ring_limits_garbled.toml : a limits file cut short in a row
# ==========================================================================================

[[spec]]
name   = "ring_fmin"
figure = "ring.fmin_ghz
max    = 1.5
