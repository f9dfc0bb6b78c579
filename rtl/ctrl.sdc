# ==========================================================================================
# ctrl.sdc : timing constraints of the control logic, ASAP7 units (ps, fF)
# ==========================================================================================

# ------------------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------------------

# 250 MHz reference
create_clock -name ref -period 4000 [get_ports ref_clk]

# fb at its fastest search rate, 5.124 GHz (fastest band at ff_hot) over N = 6
create_clock -name fb -period 1170 [get_ports fb]

# OpenSTA ranks a plain asynchronous group above set_max_delay and would drop the bound on
# the Gray bus, so the groups allow paths and the crossings are cut or bounded below.
set_clock_groups -asynchronous -allow_paths -group [get_clocks ref] -group [get_clocks fb]

# ------------------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------------------

# A Gray sample is off by at most one count only while the bus settles within one fb
# period, so its path into the first synchroniser flop is bounded to 1 ns without the
# clock latencies. The same bound covers the watchdog flag into its synchroniser.
set_max_delay -ignore_clock_latency 1000 -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# reset into the fb flops, released while fb is stopped
set_false_path -from [get_clocks ref] -to [all_registers -clock fb -async_pins]

# ref Gray count and acknowledge into the watchdog's synchronisers
set_false_path -from [get_clocks ref] -to [all_registers -clock fb -data_pins]

# The window counter and the L register run on the falling edge of ref, so their paths to
# and from the rising-edge flops are timed over half a period (2000 ps). No exception may
# relax them.

# ------------------------------------------------------------------------------------------
# In-lock window
# ------------------------------------------------------------------------------------------

# In lock fb runs at the reference period with its rising edge on ref's, so a Gray change
# must settle before the falling edge of ref, where the window counter samples it. fb_lock
# times that half-cycle path as a synchronous one. Its source latency is the feedback
# divider's ring-to-fb delay, 46.5 ps at ss_hot in the divider bench (the worst CI corner),
# rounded up to 50 ps. OpenSTA does not derate an ideal latency, so the 5 % is applied here.
set fb_latency 50
create_clock -name fb_lock -period 4000 -waveform {0 2000} -add [get_ports fb]
set_clock_latency -source -late  [expr {$fb_latency * 1.05}] [get_clocks fb_lock]
set_clock_latency -source -early [expr {$fb_latency * 0.95}] [get_clocks fb_lock]
set_clock_groups -physically_exclusive -group [get_clocks fb] -group [get_clocks fb_lock]

# Only the Gray bus into the falling-edge synchroniser is an in-lock path. The watchdog
# flag into its rising-edge synchroniser keeps its asynchronous bound above.
set_false_path -from [get_clocks fb_lock] -rise_to [get_clocks ref]
set_false_path -from [get_clocks ref] -to [get_clocks fb_lock]

# ------------------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------------------

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------

# register port, driven from a master on ref
set_input_delay 800 -clock ref [get_ports {reg_we reg_addr* reg_wdata*}]

# synchronised on entry
set_false_path -from [get_ports {rst_n vreg_ok wide}]
