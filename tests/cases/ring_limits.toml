# ==========================================================================================
# ring_limits.toml : ring rows among rows of other benches
# ==========================================================================================

kind = "models"

[[spec]]
name   = "ring_fmin"
figure = "ring.fmin_ghz"
max    = 1.5

[[spec]]
name   = "band_overlap"
figure = "ring.overlap_min_pct"
min    = 5

[[spec]]
name   = "lock_time"
figure = "model.lock_time_us"
max    = 3.0
