kind = "models"

[[spec]]
name   = "lock_time"
figure = "model.lock_time_us"
max    = 3.0

[[spec]]
name   = "bandwidth_low"
figure = "model.bw_min_mhz"
min    = 3

[[spec]]
name   = "bandwidth_high"
figure = "model.bw_max_mhz"
max    = 20

[[spec]]
name   = "phase_margin"
figure = "model.pm_min_deg"
min    = 50

[[spec]]
name   = "random_jitter"
figure = "jitter.rj_rms_ps"
max    = 4

[[spec]]
name   = "duty_low"
figure = "duty.duty_low_pct"
min    = 48.5
