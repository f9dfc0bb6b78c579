==========================================================================================
Control logic
==========================================================================================

The control logic (ctrl) starts the bias and the regulator, chooses the ring's band with
the loop filter preset, closes the loop and watches it for loss of lock. It is synthesisable
SystemVerilog in ``rtl/``, one module a file, clocked by the 250 MHz reference. Nothing in it
runs at ring rate. The only other clock is fb, the divided ring. A Gray counter of its
rising edges and a watchdog that sees a stopped reference run on it.

1. Ports
========

The reference input is named ref_clk because ref is a reserved word in SystemVerilog. Every
output comes from a flop, except lock and out_en, which the watchdog of section 6 also gates.
The table gives each output's value while rst_n is low.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 10 60

   * - port
     - dir
     - width
     - reset
     - function
   * - ref_clk
     - in
     - 1
     -
     - 250 MHz reference, clocks everything but the feedback counter
   * - fb
     - in
     - 1
     -
     - divided ring, stopped while ring_en is low
   * - rst_n
     - in
     - 1
     -
     - asynchronous reset, released through two flops on ref_clk
   * - vreg_ok
     - in
     - 1
     -
     - regulator power-good, synchronised by two flops on ref_clk
   * - wide
     - in
     - 1
     -
     - detector's wide-pulse flag, synchronised by two flops on ref_clk
   * - reg_we, reg_addr, reg_wdata
     - in
     - 1, 3, 8
     -
     - register write, sampled on the rising edge of ref_clk
   * - reg_rdata
     - out
     - 8
     - 0x0c
     - register read, combinational from reg_addr (the reset value is RATIO's)
   * - bias_en, ldo_en
     - out
     - 1
     - 0
     - bias and regulator enable
   * - ring_en
     - out
     - 1
     - 0
     - ring enable, low until the regulator is ready
   * - l
     - out
     - 4
     - 0
     - band code, 0 is the fastest band
   * - n
     - out
     - 4
     - 12
     - feedback ratio N in binary, also the number of pump legs
   * - m
     - out
     - 2
     - 0
     - output divider select, 0 to 3 for 2, 4, 8 and 16
   * - cp_en
     - out
     - 1
     - 0
     - pump enable
   * - preset
     - out
     - 1
     - 1
     - ties C1 and vctrl to vpre
   * - out_en
     - out
     - 1
     - 0
     - output clock enable, forced low while ref is stopped
   * - lock, cal_fail, band, reg_ready, reg_fail
     - out
     - 1, 1, 4, 1, 1
     - 0
     - status, also readable in the STATUS register (lock is forced low while ref is stopped)
   * - lock_late, ref_lost, vreg_lost
     - out
     - 1, 1, 1
     - 0
     - events, also readable in the EVENTS register

2. Registers
============

Five registers are written and read on ref_clk. A write to RATIO or BAND after regulator
ready restarts the sequence from the preset wait of section 4 and clears cal_fail,
lock_late, ref_lost and vreg_lost. A write during the regulator wait is taken up when the
first search starts, and a write after reg_fail has no effect until reset.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 10 62

   * - addr
     - name
     - bits
     - reset
     - function
   * - 0
     - RATIO
     - [3:0]
     - 12
     - feedback ratio N. A value below 6 is stored as 6 and one above 12 as 12.
   * - 1
     - DIVIDE
     - [1:0]
     - 0
     - output divider select m. It reaches the m port only while out_en is low.
   * - 2
     - BAND
     - [4], [3:0]
     - 0, 0
     - band override enable and band. With the enable set, search is skipped and this band
       is used.
   * - 3
     - STATUS
     - [7:4], [3], [2], [1], [0]
     - 0
     - chosen band, reg_fail, reg_ready, cal_fail and lock (read only)
   * - 4
     - EVENTS
     - [2], [1], [0]
     - 0
     - vreg_lost, ref_lost and lock_late (read only). Each holds until RATIO or BAND is
       written.

3. Parameters
=============

The counts are parameters of ctrl, in reference cycles unless the table says otherwise.
Their values follow the startup bench's rows and the 3 µs lock-time budget in section 5 of
the plan, which gives 1 µs to the search and 0.5 µs to the lock count.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - parameter
     - value
     - basis
   * - REGULATOR_WAIT
     - 10000
     - 40 µs, twice the 20 µs limit of the regulator_settle row, the least wait before
       vreg_ok is looked at
   * - REGULATOR_TIMEOUT
     - 10000
     - 40 µs more for vreg_ok, so reg_fail comes 80 µs after ldo_en
   * - PRESET_WAIT
     - 128
     - 0.512 µs, twice the 0.25 µs limit of the preset_charge row
   * - WINDOW
     - 32
     - reference cycles in a counting window (W)
   * - LOCK_WINDOWS
     - 4
     - clean windows in a row that assert lock (K). K·W is 0.512 µs, the plan's lock count.
   * - LOCK_HOLD
     - 8
     - windows (1.024 µs) that lock must hold before a loss stops counting as a failed
       acquisition and the failure count clears
   * - VREG_OK_CYCLES
     - 16
     - consecutive cycles of the synchronised vreg_ok that count as power good
   * - LOCK_BUDGET
     - 750
     - 3 µs from regulator ready to lock, past which lock_late is set
   * - SEARCH_BUDGET
     - 250
     - 1 µs for the band search
   * - ACQUIRE_WINDOWS
     - 11 (derived)
     - (LOCK_BUDGET − SEARCH_BUDGET − K·W) / W rounded down, 1.408 µs. An acquisition fails
       when it has not locked after ACQUIRE_WINDOWS + K = 15 windows.
   * - START_TIMEOUT
     - 64
     - reference cycles a window waits for the ring before it reads a count of 0
   * - STOP_EDGES
     - 16
     - fb edges without a change of the reference count that mean ref has stopped

4. Sequence
===========

After reset the sequencer enables bias and regulator and counts REGULATOR_WAIT reference
cycles with preset held and the ring off. It then waits until the synchronised vreg_ok has
been high for VREG_OK_CYCLES cycles in a row, so a single pulse from a comparator that
chatters as vreg rises does not start the search. The first cycle with both is regulator
ready, and reg_ready is asserted. The sequencer then latches N from RATIO onto n and
searches the band as section 5 describes, with preset still held. The regulator's power-good
comparator is part of its rebuild, and until then the plant of section 8 drives vreg_ok.

When the band is chosen, ring_en is pulsed low once more while L takes the band, preset is
released and the pump is enabled in the same cycle. Windows then run back to back. A window
is clean when it counts exactly W and the synchronised wide flag stayed low all through it,
and lock is asserted after LOCK_WINDOWS clean windows in a row. The count alone would pass a
ring running free within 1/(K·W) of N·fref, whose phase drifts through the detector's
threshold of about 0.2 ns long before K windows have passed. out_en follows one cycle later.
In lock, a write to DIVIDE drops out_en for one cycle, moves m, and raises out_en again.

From regulator ready to lock the plant of section 8 takes 1.57 µs at N = 12 and 1.70 µs at
N = 6 with its typical band table. The search takes about 0.8 µs of that. Because an
acquisition ends after 15 windows (1.92 µs), a lock from a search within its 1 µs always
comes inside the 3 µs budget.

A timer starts at regulator ready, and at the start of the search that follows a write to
RATIO or BAND, a loss of lock after lock has held LOCK_HOLD windows, a stopped reference or
a loss of vreg_ok. A failed acquisition does not restart it. When lock is asserted more than LOCK_BUDGET cycles after the timer started, lock_late is
set. A late lock therefore comes from a search that overran its budget, or from a lock that
needed a second or third acquisition.

Any window that is not clean while locked is a loss of lock. lock and out_en fall, the pump
is disabled and preset is asserted, and the next search starts after PRESET_WAIT cycles so
that C1 has charged to vpre. An acquisition that has not seen LOCK_WINDOWS clean windows in
a row within ACQUIRE_WINDOWS + LOCK_WINDOWS windows has failed and starts over the same way.
A loss of lock within LOCK_HOLD windows of lock also counts as a failed acquisition, and the
failure count clears only once lock has held that long. After three failed acquisitions, or
when no band brackets the target, cal_fail is set, the ring and the pump are turned off with
preset held, and out_en stays low until RATIO or BAND is written.

If vreg_ok has not held REGULATOR_TIMEOUT cycles after the counted wait, reg_fail is set
and the sequencer stops as it does on cal_fail, with the ring never started and reg_ready
low. Only a reset starts it again.

After regulator ready vreg_ok is watched in every state. Its loss stops the ring and the
pump, asserts preset, drops lock and out_en, clears reg_ready and cal_fail and sets
vreg_lost. The sequence then waits out PRESET_WAIT and waits for vreg_ok to hold again. That
wait has no timeout, so a brown-out of any length ends in a new search and never in FAIL,
and STATUS blames the regulator (reg_ready 0) rather than calibration.

5. Band search
==============

Each trial is a window at the preset voltage. ring_en is pulsed low for one reference cycle
before every trial, the first trial and an override included. The pulse clears a ring that
was switched or started while running. L is loaded on the falling edge of ref_clk in the
middle of the pulse, so it never changes while the ring runs. Before the first trial
ring_en has been low since reset.

The feedback edges are counted in an 8-bit Gray counter clocked by fb and reset
asynchronously, because fb is stopped during reset. The count crosses into the reference
domain through two flops, and the window logic runs on the falling edge of ref_clk. In lock
the rising edges of ref_clk and fb coincide, and a count sampled there would read W - 1, W
or W + 1 as the edges drift. A window opens on the second change of the synchronised count,
taken after two baseline samples that may still hold edges from before the ring stopped.
It closes WINDOW cycles later, and its count is the difference of the two samples.

The search bisects on L from the top bit down. A band that counts at least W keeps its bit,
since a higher code is slower. The last bisection trial is then compared with its neighbour
on the other side of the target, which is counted once, and the band whose count is nearer W
is kept (the faster one on a tie). The pair brackets the target when the faster band counts
at least W - 1 and the slower at most W + 1, which leaves one count for the quantisation of a
window. If bisection ends on band 15 and it counts more than W + 1, or the pair does not
bracket the target, no band brackets it and cal_fail is set.

6. Watchdog
===========

Every flop of the sequencer runs on ref_clk, so a stopped reference would freeze lock and
out_en high while the detector pumps vctrl to its rail. A 3-bit Gray counter on ref_clk
advances every cycle, and the watchdog on fb synchronises it and counts fb edges since it last
changed. After STOP_EDGES edges without a change it raises ref_stopped, which forces the lock
and out_en outputs low at once. At the fastest search rate of fb (about 854 MHz) the count
changes every 3.4 fb edges, so 16 edges leave a wide margin.

A single toggle would not do, because fb sampling it near fref/2 sees a level that holds for
many edges. A search trial at N = 12 with the ring near 1.5 GHz would then read as a stopped
reference. The Gray count holds still only when fb is near fref/8 (31 MHz) or slower, which
is well below the slowest band at N = 12.

ref_stopped is synchronised back into the ref_clk domain. When ref runs again, the rising
edge of that flag sets ref_lost and restarts the sequence as a loss of lock does, and the
flag is then acknowledged back to the watchdog, which clears it. The forced-low outputs
therefore stay low until the sequencer's own lock and out_en have been cleared. If the
sequencer has meanwhile reached FAIL with the ring off, the flag clears once a write to RATIO
or BAND has started the ring again.

7. Timing
=========

The window logic and the L register run on the falling edge of ref_clk, and everything else
on the rising edge. The paths from the window counter's done and count to the sequencer, and
from ring_en and the trial band to L, have half a reference period (2 ns). The Gray count
from the fb domain is asynchronous to ref_clk and ends at the first synchroniser flop.

The constraints for the OpenROAD flow are in ``rtl/ctrl.sdc``, in the ASAP7 units of ps and
fF. The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - constraint
     - value
     - reason
   * - clock ref on ref_clk
     - 4000 ps
     - 250 MHz reference
   * - clock fb on fb
     - 1170 ps
     - fastest search rate, 5.124 GHz (fastest band at ff_hot) over N = 6
   * - ref and fb asynchronous groups
     - -allow_paths
     - a plain group would outrank the bound below in OpenSTA and drop it
   * - max delay from fb to ref, clock latency ignored
     - 1000 ps
     - the Gray bus settles within one fb period, so a sample is off by one count at most.
       It also covers ref_stopped into its synchroniser.
   * - false path, hold from fb to ref
     -
     - asynchronous crossing
   * - false path from ref to the asynchronous pins of the fb flops
     -
     - the reset changes only while fb is stopped
   * - false path from ref to the data pins of the fb flops
     -
     - reference count and acknowledge into the watchdog's synchronisers
   * - clock fb_lock on fb, added to fb
     - 4000 ps, rise at 0
     - fb in lock, at the reference period and aligned with ref
   * - source latency of fb_lock
     - 50 ps, 52.5 late and 47.5 early
     - the feedback divider's ring-to-fb delay, 46.5 ps at ss_hot (the worst CI corner of
       the divider bench's fb_delay_ps), rounded up. OpenSTA does not derate an ideal
       latency, so the 5 % is applied to it directly.
   * - fb and fb_lock physically exclusive
     -
     - the two are one port in different modes
   * - false path from fb_lock to the rising edge of ref, and from ref to fb_lock
     -
     - only the Gray bus into the falling-edge synchroniser is an in-lock path
   * - timing derate
     - 1.05 late, 0.95 early
     - the specification's 5 % derate
   * - false path from rst_n, vreg_ok and wide
     -
     - all three are synchronised on entry
   * - input delay of reg_we, reg_addr, reg_wdata
     - 800 ps
     - register port driven from a master on ref

The half-cycle paths of the falling-edge windows keep their 2000 ps, and no exception
relaxes them. ``tests/test_sdc.py`` maps the RTL with Yosys onto the ASAP7 RVT cells at TT
(not the flow's own synthesis) and reads it into OpenSTA with these constraints. It checks
that the nine crossing endpoints (eight Gray bits and ref_stopped) are timed against
1000 ps, that no hold check from fb to ref and no path from ref to fb is timed, that a
falling-edge window path is timed over half a period, and that plain asynchronous groups
would leave the crossing untimed.

In lock a Gray change launched by fb's rising edge must reach the first synchroniser flop
before the falling edge of ref_clk, 2 ns after the rising one, so fb's latency counts
against that half cycle. The test checks that the in-lock path meets at the 50 ps latency on
the TT and SS cells, that its slack falls by 1.05 times any added latency, and that a
latency of 1.8 ns fails on the SS cells and one of 2.0 ns on the TT cells. The slack is
1840.0 ps at 50 ps, 2.5 ps at 1.8 ns and -207.5 ps at 2.0 ns on the TT cells, and 1786.0 ps,
-51.5 ps and -261.5 ps on the SS cells, so the window closes at a latency of about 1.80 ns
(TT) and 1.75 ns (SS). The logic bench prints the slack at the measured latency as
in_lock_slack_ps (TT) and in_lock_slack_ss_ps (SS). The flow itself, with its setup and hold
rows, has not been run on the logic yet.

8. Verification
===============

The logic bench (``make logic``, ``benches/logic.py``) runs the RTL in Icarus through
cocotb, closed around a reference-cycle plant. The plant holds the ring's frequency table,
the divider, a tri-state detector and the pump into R, C1 and C2, whose state it updates
exactly over each pump pulse. The band tables come from f = 1/(2(L·de + fs)) with de and fs
at 0.15, 0.30 and 0.45 V given in ``tests/cases/logic_cases.json``, so the bench simulates
no transistor. The detector's wide flag is sampled 0.2 ns (wide_threshold_s) after each
pulse starts and reads high when the pulse is still on, so it is high in every reference
cycle whose phase error exceeds the threshold. A dead pump is a pump current of 0, which
leaves the ring running free at its band's frequency at the preset. The same plant gives the
model's lock time through ``ringclock.logicrun``.

Every case checks the edges as well. L changes only while ring_en has been low, ring_en is
low before every trial and every pulse lasts one reference cycle, and m changes only while
out_en is low. A locked case checks the lock time of at most 3 µs from regulator ready and
that lock_late matches it, and, after 2 µs of settling, that lock held, vctrl lies within
0.15 to 0.45 V and fb is within 20 ps of ref.

The kept band is checked against the plant's own table, not against the logic's counts. The
expected band is the one whose frequency at the preset is nearest N·fref. A window reads the
floor of a band's count W·f/(N·fref) or one more, and a tie goes to the faster band, so a
neighbour of that band is also accepted when some pair of readings puts it ahead. The cases
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - case
     - what it shows
   * - cold_start_n6, cold_start_n12
     - lock from reset at the ratio extremes
   * - ring_enable_pulses
     - five trials and the acquisition, each after ring_en was low (N = 9)
   * - end_band_fast, end_band_slow
     - band 0 at 0.2 % below 3.0 GHz and band 15 at 0.2 % above 1.5 GHz lock in range
   * - neighbour_below, neighbour_above
     - band 2 at 0.2 % below and above 3.0 GHz with its other neighbour 14 % away
   * - half_reference_trial
     - first trial at N = 12 with fb at 124.6 MHz, 0.4 % below fref/2, as at ss_hot. The
       watchdog must not read it as a stopped reference.
   * - ratio_change
     - lock at N = 8, write 11, preset held for PRESET_WAIT, relock
   * - band_override
     - no search, one window to lock in the written band
   * - loss_and_relock
     - ring table stepped 15 % up in lock, loss of lock, preset wait, relock in another band
   * - out_of_range_cal_fail
     - table 20 % up at N = 6, cal_fail with the output never enabled
   * - failed_acquisitions
     - dead pump, three acquisitions of 15 windows each, then cal_fail with the output never
       enabled
   * - edge_skew_m20ps to edge_skew_p20ps
     - fb at -20, -5, 0, 5 and 20 ps from ref with 3 ps rms of seeded jitter, 1000 windows
       each without loss of lock
   * - off_frequency
     - ring held 1/W above the target in lock, loss of lock within three windows
   * - output_divider_change
     - DIVIDE written in lock, m moved behind out_en, lock held
   * - register_access
     - read-back, RATIO held within 6 to 12, STATUS before ready and in lock
   * - fast_end_cal_fail
     - table 20 % down at N = 12, so band 0 counts 29.8. The search ends on bands 1 and 0 and
       sets cal_fail with the output never enabled.
   * - dead_feedback
     - fb held low at the logic's input in lock. The next window reads 0 and drops lock, every
       search window then times out with a count of 0, and cal_fail is set.
   * - reset_while_running
     - rst_n low for four cycles in lock. Every output takes its reset value, vreg_ok falls
       with ldo_en, and the logic waits for the regulator again and relocks.
   * - reference_stopped
     - ref held low for 1 µs in lock. lock and out_en fall within 0.2 µs while the detector
       pumps vctrl to its rail, neither rises again before the relock, and EVENTS reads
       ref_lost.
   * - regulator_never_ready
     - vreg_ok never rises. reg_fail is set 20000 cycles after ldo_en, the ring never starts,
       a RATIO write is ignored and STATUS reads 0x08.
   * - regulator_late
     - vreg_ok rises 60 µs after ldo_en, past the counted wait. reg_ready follows it within
       four cycles and lock comes within 3 µs of reg_ready.
   * - slow_acquisition
     - pump at 0.8 µA a leg at N = 10, the setting of the earlier lock test. The phase does
       not settle within the wide flag's threshold in 15 windows, every acquisition gives
       up and no lock comes by 15 µs, so its three checks of a late lock are listed misses.
   * - slow_acquisition_late
     - pump at 2.2 µA a leg at N = 10. The first acquisition gives up after 15 windows, the
       second locks 5.96 µs after regulator ready, and lock_late is set. At 2.1 µA and at
       2.3 µA all three acquisitions fail, so the late lock is reached only near this
       setting.
   * - dead_pump_n6 to dead_pump_n12
     - pump current 0, so the ring runs free at its band's frequency at the preset. Three
       acquisitions fail, cal_fail is set, and lock and out_en never rise.
   * - kept_band_off_0p1pct to kept_band_off_2pct
     - pump current 0 at N = 12 with the band table scaled so that the kept band runs 0.1,
       0.5, 1 and 2 % above N·fref at the preset. The search keeps that band, then cal_fail
       as above.
   * - vreg_ok_single_pulse
     - one 4 ns vreg_ok pulse 45 µs after ldo_en. No search starts and reg_fail is set at
       the end of the timeout.
   * - brown_out_1us, brown_out_100us
     - vreg_ok low in lock for 1 µs and 100 µs with the ring table at 0.75. lock and out_en
       fall within four cycles, reg_ready stays low with cal_fail and reg_fail clear, STATUS
       reads no calibration failure, and the logic relocks within 3 µs of reg_ready once
       vreg_ok has held. EVENTS reads vreg_lost.

The cases from dead_pump on, and regulator_never_ready, keep their end state and print it
as name = number lines (case_cal_fail, case_reg_fail, case_out_en, case_lock,
case_reg_ready and case_false_locks), with logic_false_locks as their sum. A false lock is a
lock assertion while the ring is not phase-locked: every assertion with the pump dead, and
otherwise one during which the detector's wide flag rises while vreg_ok has stayed high.

A check that misses counts as a failure unless its case and check are listed under
listed_misses in ``tests/cases/logic_cases.json`` with a reason. The bench prints a listed
miss with its reason and prints the whole list, and a listed miss that no longer occurs
counts as a failure. The three late-lock checks of slow_acquisition are listed, with the
reason given in the table above.

The reset test runs from reset through ring_en rising and one whole search, and counts every
output bit that is ever X or Z. The results below are from one run of ``benches/logic.py``
(RTL in Icarus 13 around the plant, model).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure
     - limit
     - result
     - CPU
   * - failures
     - at most 0
     - 0
     - 49.9 s for the whole bench, its timing runs included
   * - cases
     - at least 10
     - 46
     -
   * - reset_unknown_bits
     - at most 0
     - 0
     -
   * - logic_false_locks
     -
     - 0
     -
   * - in_lock_slack_ps, in_lock_slack_ss_ps
     -
     - 1840.0, 1786.0 ps
     -

The planted fault ``tests/faults/logic_window_rising_edge.patch`` moves the window logic to
the rising edge of ref_clk. With it the bench reports 86 failures in 24 cases in 41.5 s of
CPU, because the locked fb edges land on that edge and windows read W - 1 or W + 1. One of
the 86 is the timing run, which no longer finds an in-lock path into the falling edge.
