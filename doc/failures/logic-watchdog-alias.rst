Watchdog read a search trial near fref/2 as a stopped reference
===============================================================

Once the watchdog was added, the model bench at ss_hot did not lock at N = 12 (plant table
from the 2 ps ring step) or locked only after 4.236 µs (1 ps table). The logic before it
locked the same plants in 1.316 and 1.324 µs. The acquisition limit was not involved, since
those locks need four windows after the search.

The first bisection trial is band 8, which runs at 1.495 GHz at the preset at ss_hot, so fb
is 124.6 MHz, within 0.4 % of fref/2. The watchdog sampled a single flop that toggles on
every ref cycle, and fb sampling a 125 MHz square wave at 124.6 MHz sees a level that holds
for about 140 edges. After 16 of them ref_stopped rose, the sequencer set ref_lost and
restarted the search, and the next search met the same trial.

The watchdog now samples a 3-bit Gray count of ref cycles through two fb flops. The count
holds still only when fb is near fref/8 or slower, far below any band at N = 12. STOP_EDGES
stays at 16 and the reference_stopped case still passes. With the change the ss_hot plant
locks at N = 12 in 1.316 µs.

The logic case half_reference_trial puts the first trial at N = 12 on fb = 124.6 MHz. With
the toggle it never locks within the bench's 4 µs, and with the Gray count it locks in
1.448 µs.
