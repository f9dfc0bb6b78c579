# ==========================================================================================
# limits.toml : rows of the record test, copied from the configuration
# ==========================================================================================

[[spec]]
name   = "ring_fmin"
figure = "ring.fmin_ghz"
max    = 1.5
unit   = "GHz"

[[spec]]
name   = "supply_jitter"
figure = "supply.sij_pp_ps"
max    = 6
unit   = "ps"

[[spec]]
name   = "logic_bench"
figure = "logic.failures"
max    = 0

[[spec]]
name   = "logic_cases"
figure = "logic.cases"
min    = 10

[[spec]]
name   = "logic_reset"
figure = "logic.reset_unknown_bits"
max    = 0

[[spec]]
name   = "regulator_settle"
figure = "startup.vreg_settle_us"
max    = 20
unit   = "us"

[[spec]]
name   = "preset_charge"
figure = "startup.preset_c1_us"
max    = 0.25
unit   = "us"

[[spec]]
name   = "capacitance"
figure = "capacitance.total_pf"
max    = 500
unit   = "pF"
