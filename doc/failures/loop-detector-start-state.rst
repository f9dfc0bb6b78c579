Loop settling run slips a cycle at the start
============================================

The first settling runs began with fb 200 ps behind ref but read a phase error that grew to
2 ns before the loop turned round. The detector's operating point holds dn high with ref
and fb both low, so the first reference edge only cleared it and the fb edge 200 ps later
set dn for a whole reference period. The pump then pulled vctrl from 0.30 V to 0.10 V.

The loop bench now gives the detector one reference edge before the ring starts and enables
the pump after the first fb edge, so the first compared pair starts from the reset state.
The transistor run places reference edge 0 on the first fb edge, which clears every state.
A sequencer that enables the pump before both clocks run would meet the same slip.
