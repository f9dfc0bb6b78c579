# ==========================================================================================
# ring_limits_other.toml : limits that hold no ring row
# ==========================================================================================

[[spec]]
name   = "lock_time"
figure = "model.lock_time_us"
max    = 3.0
